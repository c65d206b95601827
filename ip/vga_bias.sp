* vga_bias: bias current mirrors
.subckt vga_bias IBIAS IBN IBP ILREF1 ILREF2 IB1 IB2 IBD VDD VSS
* NMOS master, 10 uA
* wide-swing resistor: 0.3 V at 10 uA, 92 squares
xrn IBIAS ng1 VSS sky130_fd_pr__res_high_po w=1 l=92
xmn0c ng1 IBIAS nn0 VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=10 ad=1.74 as=2.088 pd=14.9 ps=17.88  $ cascode, same density as the main device: 10 uA, 10 fingers
xmn0 nn0 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=10 ad=1.74 as=2.088 pd=14.9 ps=17.88     $ main: 10 uA, 10 fingers, L = 2 um for output resistance
* NMOS sinks, one finger per uA
* Every output is a whole number of the master's fingers, so that narrow-width effects cancel.
xmn1c IBP IBIAS nn1 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94   $ 5 uA cascode
xmn1 nn1 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94      $ 5 uA to vga_ctrl
xmn2c ILREF1 IBIAS nn2 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96  $ 2 uA cascode
xmn2 nn2 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96     $ 2 uA stage-1 load replica
xmn3c ILREF2 IBIAS nn3 VSS sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94  $ 4 uA cascode
xmn3 nn3 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94     $ 4 uA stage-2 load replica
xmn4c pg1 IBIAS nn4 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94     $ 5 uA cascode
xmn4 nn4 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94        $ 5 uA feeding the PMOS master
* PMOS master, 5 uA
* Main and cascode share one gate node: the lvt cascode's lower threshold leaves the
* regular-Vt main device its Vsd, where a wide-swing resistor left too little at ff_hot.
xmp0c pg1 pg1 np0 VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=2 nf=5 ad=2.227 as=2.227 pd=17.1 ps=17.1  $ cascode, 5 uA at gm/ID 10
xmp0 np0 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=51.2 l=2 nf=5 ad=8.909 as=8.909 pd=63.18 ps=63.18      $ main: 5 uA, regular Vt, wide for a low Vsg (NMOS feed headroom at ss_cold)
* PMOS sources, one finger per uA
xmp1c IBN pg1 np1 VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=2 nf=5 ad=2.227 as=2.227 pd=17.1 ps=17.1  $ 5 uA cascode
xmp1 np1 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=51.2 l=2 nf=5 ad=8.909 as=8.909 pd=63.18 ps=63.18      $ 5 uA to vga_ctrl
xmp2c IB1 pg1 np2 VDD sky130_fd_pr__pfet_01v8_lvt w=10.24 l=2 nf=4 ad=1.485 as=2.227 pd=11.4 ps=17.1  $ 4 uA cascode
xmp2 np2 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=40.96 l=2 nf=4 ad=5.939 as=8.909 pd=42.12 ps=63.18     $ 4 uA CMFB 1 tail
xmp3c IB2 pg1 np3 VDD sky130_fd_pr__pfet_01v8_lvt w=10.24 l=2 nf=4 ad=1.485 as=2.227 pd=11.4 ps=17.1  $ 4 uA cascode
xmp3 np3 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=40.96 l=2 nf=4 ad=5.939 as=8.909 pd=42.12 ps=63.18     $ 4 uA CMFB 2 tail
xmp4c IBD pg1 np4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=2 nf=1 ad=0.742 as=0.742 pd=6.7 ps=6.7  $ 1 uA cascode
xmp4 np4 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=10.24 l=2 nf=1 ad=2.97 as=2.97 pd=21.06 ps=21.06      $ 1 uA DC-offset canceller
.ends vga_bias
