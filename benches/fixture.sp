* fixture of the whole VGA
.include $ROOT/benches/cells.sp
* supply, and IBIAS with its shunt drawn from VDD, so that the power counts it
vdd vdd 0 {vdd}
vss vss 0 0
.param ibias=10u
ibias vdd ibias {ibias}
rbias ibias vss 10meg
* VCTRL through 10 kohm; each deck adds its source at vctrl_src
rctl vctrl_src vctrl 10k
xdut vinp vinn voutp voutn vctrl ibias vdd vss vga
* DC-offset canceller's gate
cloadp voutp vss 2p
cloadn voutn vss 2p
