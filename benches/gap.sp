* gap: gain with the canceller against the open chain
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
* the open chain: vga's wiring without vga_dcoc, its correction gates held together at the
* closed chain's correction CM
.subckt vga_open VINP VINN VOUTP VOUTN VCTRL IBIAS CORCM VDD VSS
xbias IBIAS IBN IBP ILREF1 ILREF2 IB1 IB2 IBD VDD VSS vga_bias
xctrl VCTRL IBN IBP INUM1 IDEN1 INUM2 IDEN2 VDD VSS vga_ctrl
xgs1 VINP VINN O1P O1N CORCM CORCM INUM1 IDEN1 ILREF1 VC1 VCM1 VREF1 VDD VSS vga_gs1
xcm1 VCM1 VREF1 VC1 IB1 VDD VSS vga_cmfb
xgs2 O1P O1N VOUTP VOUTN INUM2 IDEN2 ILREF2 VC2 VCM2 VREF2 VDD VSS vga_gs2
xcm2 VCM2 VREF2 VC2 IB2 VDD VSS vga_cmfb
vibd IBD VSS 0.6
.ends vga_open
ibias2 vdd ibias2 {ibias}
rbias2 ibias2 vss 10meg
rctl2 vctrl_src vctrl2 10k
vcor corcm vss 1.2
xopen vinp2 vinn2 voutp2 voutn2 vctrl2 ibias2 corcm vdd vss vga_open
cloadp2 voutp2 vss 2p
cloadn2 voutn2 vss 2p
vctl vctrl_src 0 dc 0.3
* starting guesses for both chains (tools/nodesets.py), as in the gain bench
.include $ROOT/benches/nodeset.inc
.include $ROOT/benches/nodeset_open.inc
.options reltol=1e-5
* 1 V differential, 200 ohm a side, into each chain
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
rsp2 vinp_src vinp2 200
rsn2 vinn_src vinn2 200
.control
echo "vctrl closed_db open_db" > gap.txt
* 13 points, 100 mV apart
let k = 0
while k < 13
  let vset = 0.3 + 0.1 * k
  alter vctl dc = vset
  op
  let cm = (v(xdut.corp) + v(xdut.corn)) / 2
  set cms = "$&cm"
  destroy all
  alter vcor dc = $cms
  ac lin 1 1meg 1meg
  let gc = db(mag(v(voutp) - v(voutn)))
  let go = db(mag(v(voutp2) - v(voutn2)))
  echo "$&vset $&gc $&go" >> gap.txt
  destroy all
  let k = k + 1
end
.endc
.end
