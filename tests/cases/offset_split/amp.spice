* amplifier for the mismatch rewrite tests

.subckt cap_array out x vss
xc1 out x sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xs1 out g x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cap_array

.subckt amp inp inn outp outn tail bias vdd vss
xpairp outn inp tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=8 m=8 $ eight fingers
xpairn outp inn tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=8 m=8
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=4 m=4
xdeg outp vss vss sky130_fd_pr__res_high_po w=1.41 l=14
xcomp outp outn vss cap_array
.ends amp
