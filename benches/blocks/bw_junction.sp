* bw_junction: whole-VGA bandwidth with the load p-well junction that extraction misses
* Magic carries each load's p-well to deep n-well junction as overlap capacitance, about a
* quarter of the kit diode pw2dn at 0.6 V reverse bias.  This deck adds the rest to the top
* wiring (a copy of ip/vga.sp) as kit cap_p2ps to VDD (0.107 fF per um of l): 33 fF on each
* stage-1 output, 30 fF on each stage-2 output, 24 fF and 22 fF on VREF1 and VREF2.  Run by
* `make junction` through benches/junction.toml at ss_hot, outside CI.  Otherwise as bw.sp.
.include $ROOT/benches/cells.sp
.subckt vga_junction VINP VINN VOUTP VOUTN VCTRL IBIAS VDD VSS
xbias IBIAS IBN IBP ILREF1 ILREF2 IB1 IB2 IBD VDD VSS vga_bias
xctrl VCTRL IBN IBP INUM1 IDEN1 INUM2 IDEN2 VDD VSS vga_ctrl
xgs1 VINP VINN O1P O1N CORP CORN INUM1 IDEN1 ILREF1 VC1 VCM1 VREF1 VDD VSS vga_gs1
xcm1 VCM1 VREF1 VC1 IB1 VDD VSS vga_cmfb
xgs2 O1P O1N VOUTP VOUTN INUM2 IDEN2 ILREF2 VC2 VCM2 VREF2 VDD VSS vga_gs2
xcm2 VCM2 VREF2 VC2 IB2 VDD VSS vga_cmfb
xdcoc VOUTP VOUTN CORP CORN IBD VDD VSS vga_dcoc
xj1p O1P VDD sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=308
xj1n O1N VDD sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=308
xj2p VOUTP VDD sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=280
xj2n VOUTN VDD sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=280
xj1r VREF1 VDD sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=224
xj2r VREF2 VDD sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=205
.ends vga_junction
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
rctl vctrl_src vctrl 10k
xdut vinp vinn voutp voutn vctrl ibias vdd vss vga_junction
cloadp voutp vss 2p
cloadn voutn vss 2p
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
ac dec 40 10k 1g
let gdb = db(mag(v(voutp) - v(voutn)))
let g2db = db(mag(v(voutp) - v(voutn)) / mag(v(xdut.o1p) - v(xdut.o1n)))
wrdata bw.txt gdb g2db
.endc
.end
