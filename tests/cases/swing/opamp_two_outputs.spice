* written for test_swing: two nfets drive outp from d1p, so the bench cannot tell
* which is the output device and must refuse
.subckt opamp inp inn outp outn vcm ib vdd vss
xma outp d1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 mult=10 m=10
xmb outp d1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 mult=10 m=10
xmoutn outn d1n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 mult=20 m=20
.ends opamp
