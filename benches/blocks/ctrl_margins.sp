* ctrl_margins: headroom of vga_bias and vga_ctrl alone (design review R8)
* Run: python3 tools/spice.py benches/blocks/ctrl_margins.sp --corner ss_cold --out build/work_ctrl/cm_ss_cold
* Operating points at VCTRL = 0.3 V (r_min) and 1.5 V (r_max) with the output pins at 0.7 V,
* as in the ctrl sign-off bench; `show` writes Vds, Vdsat, Vgs and Id of every MOS to
* margins_VCTRL.txt, in the listing that tools/review.py reads.  The whole-VGA figures come
* from benches/blocks/vga_margins.sp.
.include $ROOT/ip/vga_bias.sp
.include $ROOT/ip/vga_ctrl.sp
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias ibias 0 10meg
vctl vctrl_src 0 dc 0.3
rctl vctrl_src vctrl 10k
xbias ibias ibn ibp il1 il2 ib1 ib2 ibd vdd 0 vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd 0 vga_ctrl
vil1 il1 0 1.0
vil2 il2 0 1.0
vib1 ib1 0 0.6
vib2 ib2 0 0.6
vibd ibd 0 0.6
vpin vpin 0 0.7
vn1 vpin inum1 0
vd1 vpin iden1 0
vn2 vpin inum2 0
vd2 vpin iden2 0
.control
set width=400
foreach vset 0.3 1.5
  alter vctl dc = $vset
  op
  let r = 4*i(vn1)/i(vd1)
  echo "r at $vset V: $&r"
  show m : vds vdsat vgs id gm > margins_{$vset}.txt
  destroy all
end
.endc
.end
