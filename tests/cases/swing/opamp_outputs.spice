* written for test_swing: an opamp whose output devices the swing bench must find,
* one as the schematic names it and one as an extraction names it (written over
* a continuation line), beside a look-alike in another subcircuit and a pfet on
* the same nodes
.subckt other outp d1p vss
xmoutp outp d1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 mult=20 m=20
.ends other
.subckt opamp inp inn outp outn vcm ib vdd vss
xmsrcp outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=50 m=50
xmoutp outp d1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 mult=20 m=20
XM11 OUTN D1N VSS VSS
+ sky130_fd_pr__nfet_01v8 w=10 l=0.25 mult=20 m=20 $ output
xm12 outn d1n d1n vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends opamp
