* vga: top cell, wiring only
.subckt vga VINP VINN VOUTP VOUTN VCTRL IBIAS VDD VSS
xbias IBIAS IBN IBP ILREF1 ILREF2 IB1 IB2 IBD VDD VSS vga_bias
xctrl VCTRL IBN IBP INUM1 IDEN1 INUM2 IDEN2 VDD VSS vga_ctrl
xgs1 VINP VINN O1P O1N CORP CORN INUM1 IDEN1 ILREF1 VC1 VCM1 VREF1 VDD VSS vga_gs1
xcm1 VCM1 VREF1 VC1 IB1 VDD VSS vga_cmfb
xgs2 O1P O1N VOUTP VOUTN INUM2 IDEN2 ILREF2 VC2 VCM2 VREF2 VDD VSS vga_gs2
xcm2 VCM2 VREF2 VC2 IB2 VDD VSS vga_cmfb
xdcoc VOUTP VOUTN CORP CORN IBD VDD VSS vga_dcoc
.ends vga
