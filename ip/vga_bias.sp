* vga_bias: cascode mirror tree from the 10 uA bench current (IBIAS flows into the pin).
* Only currents leave this block; each consumer makes its own bias voltages.
*   IBN    5 uA sourced into vga_ctrl        IBP    5 uA sunk from vga_ctrl
*   ILREF1 2 uA sunk from vga_gs1 (replica)  ILREF2 4 uA sunk from vga_gs2 (replica)
*   IB1    4 uA sourced into CMFB 1          IB2    4 uA sourced into CMFB 2
* The NMOS mirror is a self-biased wide-swing cascode: the master current flows through a
* res_high_po between the cascode gate and the main gate, so the cascode gate sits I*R
* (0.3 V) above the main gate and the main device keeps about 0.25 V of Vds.
* The PMOS mirror is a threshold-offset cascode: regular-Vt main devices under lvt cascodes,
* all gates on one node, so each main device keeps Vsg(main) - Vsg(cascode), 0.30 to 0.42 V
* over the corners.  An lvt main device with the wide-swing resistor had too little Vsg at
* ff_hot (0.43 V) for its own Vdsat and its cascode's (0.23 V each).
* One branch each: no second operating point, no start-up circuit needed.
* Sizes: tools/size_bias.py.  NMOS nfet_01v8 L = 2 um, fingers of 1.2 um per uA (gm/ID about 15,
* Vdsat 0.12 V); PMOS main pfet_01v8 L = 2 um, fingers of 10.24 um per uA (gm/ID about 17,
* Vdsat 0.07 to 0.10 V), cascodes pfet_01v8_lvt L = 2 um, fingers of 2.56 um per uA.
* Every output is a whole number of the master's fingers, so narrow-width effects cancel.
.subckt vga_bias IBIAS IBN IBP ILREF1 ILREF2 IB1 IB2 VDD VSS
* --- NMOS master: 10 uA ---------------------------------------------------------
* R = 0.3 V / 10 uA = 30 kohm = 92 squares of 325 ohm
xrn IBIAS ng1 VSS sky130_fd_pr__res_high_po w=1 l=92
xmn0c ng1 IBIAS nn0 VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=10 ad=1.74 as=2.088 pd=14.9 ps=17.88  $ cascode, same density as the main device: 10 uA, 10 fingers
xmn0 nn0 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=10 ad=1.74 as=2.088 pd=14.9 ps=17.88     $ main: 10 uA, 10 fingers, L = 2 um for output resistance
* --- NMOS outputs (sinks): W scaled to the current, 1.2 um (one finger) per uA ----------------
xmn1c IBP IBIAS nn1 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94   $ 5 uA cascode
xmn1 nn1 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94      $ 5 uA to vga_ctrl
xmn2c ILREF1 IBIAS nn2 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96  $ 2 uA cascode
xmn2 nn2 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96     $ 2 uA stage-1 load replica
xmn3c ILREF2 IBIAS nn3 VSS sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94  $ 4 uA cascode
xmn3 nn3 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94     $ 4 uA stage-2 load replica
xmn4c pg1 IBIAS nn4 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94     $ 5 uA cascode
xmn4 nn4 ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94        $ 5 uA feeding the PMOS master
* --- PMOS master: 5 uA ----------------------------------------------------------
* Cascode gate on the main gate: the cascode's lower threshold leaves the main device its Vsd
xmp0c pg1 pg1 np0 VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=2 nf=5 ad=2.227 as=2.227 pd=17.1 ps=17.1  $ cascode, 5 uA at gm/ID 10
xmp0 np0 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=51.2 l=2 nf=5 ad=8.909 as=8.909 pd=63.18 ps=63.18      $ main: 5 uA, regular Vt, wide for a low Vsg (NMOS feed headroom at ss_cold)
* --- PMOS outputs (sources): 10.24 um main and 2.56 um cascode per uA -----------------
xmp1c IBN pg1 np1 VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=2 nf=5 ad=2.227 as=2.227 pd=17.1 ps=17.1  $ 5 uA cascode
xmp1 np1 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=51.2 l=2 nf=5 ad=8.909 as=8.909 pd=63.18 ps=63.18      $ 5 uA to vga_ctrl
xmp2c IB1 pg1 np2 VDD sky130_fd_pr__pfet_01v8_lvt w=10.24 l=2 nf=4 ad=1.485 as=2.227 pd=11.4 ps=17.1  $ 4 uA cascode
xmp2 np2 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=40.96 l=2 nf=4 ad=5.939 as=8.909 pd=42.12 ps=63.18     $ 4 uA CMFB 1 tail
xmp3c IB2 pg1 np3 VDD sky130_fd_pr__pfet_01v8_lvt w=10.24 l=2 nf=4 ad=1.485 as=2.227 pd=11.4 ps=17.1  $ 4 uA cascode
xmp3 np3 pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=40.96 l=2 nf=4 ad=5.939 as=8.909 pd=42.12 ps=63.18     $ 4 uA CMFB 2 tail
.ends vga_bias
