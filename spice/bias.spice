* siamesebiquad bias distribution, one cascoded 40 uA sink per opamp

.subckt bias ibias ib1 ib2 ib3 ib4 vdd vss

* input branch
* The resistor puts the cascode gate 0.26 V above the mirror gate, which leaves the mirror
* devices about 0.25 V. The outputs must stay above about 0.45 V (ib is 0.51 V at slow_cold).
xrbias ibias gate vss sky130_fd_pr__res_high_po w=1.41 l=112 $ 26 kOhm
xmcasin gate ibias src0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vov about 0.1 V
xmmirin src0 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for matching, Vov about 0.2 V

* outputs
xmmir1 src1 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ four copies of the input device, 40 uA for the opamp's four-unit ib diode
xmcas1 ib1 ibias src1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ four copies of the input cascode
xmmir2 src2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xmcas2 ib2 ibias src2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xmmir3 src3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xmcas3 ib3 ibias src3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xmmir4 src4 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xmcas4 ib4 ibias src4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4

.ends bias
