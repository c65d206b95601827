* The VGA as its neighbours see it, shared by the benches that drive the whole `vga`:
* supply, the bias reference (.param ibias, 10 uA) with its 10 Mohm shunt (drawn from
* VDD, so that the supply current counts it), VCTRL through 10 kohm, and 2 pF from each
* output to VSS (the DC-offset canceller's gate).  Each deck adds its own input sources
* (200 ohm per side from vinp_src/vinn_src) and its VCTRL source at vctrl_src.
.include $ROOT/benches/cells.sp
vdd vdd 0 {vdd}
vss vss 0 0
.param ibias=10u
ibias vdd ibias {ibias}
rbias ibias vss 10meg
rctl vctrl_src vctrl 10k
xdut vinp vinn voutp voutn vctrl ibias vdd vss vga
cloadp voutp vss 2p
cloadn voutn vss 2p
