* cells of the IP
* signoff replaces the listed leaf cells by the netlists it simulates.
.include $ROOT/ip/vga_bias.sp
.include $ROOT/ip/vga_ctrl.sp
.include $ROOT/ip/vga_gs1.sp
.include $ROOT/ip/vga_gs2.sp
.include $ROOT/ip/vga_cmfb.sp
.include $ROOT/ip/vga_dcoc.sp
.include $ROOT/ip/vga.sp
