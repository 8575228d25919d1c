* channel: one Tow-Thomas biquad, lowpass and polyphase resistor sets
.subckt channel inp inn outp outn o1p o1n s1p s1n s2p s2n vcm ib1 ib2 pp ppb
+ b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss
+ ri_lp=6235 rq_lp=4885 rw1_lp=7248 rw2_lp=7819 ri_pp=131480 rq_pp=91430 rw_pp=129322

* integrators
xint1 s1p s1n o1p o1n vcm ib1 b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss integrator
xint2 s2p s2n outp outn vcm ib2 b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss integrator

* drawn unit lengths, w = 1.41 um, head 221 Ohm, body 230.7 Ohm/um at tt
.param l_ri_lp = {(2*ri_lp - 221)/230.7 - 0.247}
.param l_rq_lp = {(3*rq_lp - 221)/230.7 - 0.247}
.param l_rw1_lp = {(2*rw1_lp - 221)/230.7 - 0.247}
.param l_rw2_lp = {(2*rw2_lp - 221)/230.7 - 0.247}
.param l_ri_pp = {(1*ri_pp - 221)/230.7 - 0.247}
.param l_rq_pp = {(1*rq_pp - 221)/230.7 - 0.247}
.param l_rw_pp = {(1*rw_pp - 221)/230.7 - 0.247}

* input, lowpass
xrrilpp0 inp mrilpp vss sky130_fd_pr__res_high_po w=1.41 l={l_ri_lp}
xrrilpp1 inp mrilpp vss sky130_fd_pr__res_high_po w=1.41 l={l_ri_lp}
xsrilpp0 mrilpp s1p ppb pp vdd vss tgate
xsrilpp1 mrilpp s1p ppb pp vdd vss tgate
xsrilpp2 mrilpp s1p ppb pp vdd vss tgate
xsrilpp3 mrilpp s1p ppb pp vdd vss tgate
xrrilpn0 inn mrilpn vss sky130_fd_pr__res_high_po w=1.41 l={l_ri_lp}
xrrilpn1 inn mrilpn vss sky130_fd_pr__res_high_po w=1.41 l={l_ri_lp}
xsrilpn0 mrilpn s1n ppb pp vdd vss tgate
xsrilpn1 mrilpn s1n ppb pp vdd vss tgate
xsrilpn2 mrilpn s1n ppb pp vdd vss tgate
xsrilpn3 mrilpn s1n ppb pp vdd vss tgate

* input, polyphase
xrrippp0 inp mrippp vss sky130_fd_pr__res_high_po w=1.41 l={l_ri_pp}
xsrippp0 mrippp s1p pp ppb vdd vss tgate
xrrippn0 inn mrippn vss sky130_fd_pr__res_high_po w=1.41 l={l_ri_pp}
xsrippn0 mrippn s1n pp ppb vdd vss tgate

* damping, lowpass
xrrqlpp0 o1p mrqlpp vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_lp}
xrrqlpp1 o1p mrqlpp vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_lp}
xrrqlpp2 o1p mrqlpp vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_lp}
xsrqlpp0 mrqlpp s1p ppb pp vdd vss tgate
xsrqlpp1 mrqlpp s1p ppb pp vdd vss tgate
xsrqlpp2 mrqlpp s1p ppb pp vdd vss tgate
xsrqlpp3 mrqlpp s1p ppb pp vdd vss tgate
xsrqlpp4 mrqlpp s1p ppb pp vdd vss tgate
xsrqlpp5 mrqlpp s1p ppb pp vdd vss tgate
xrrqlpn0 o1n mrqlpn vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_lp}
xrrqlpn1 o1n mrqlpn vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_lp}
xrrqlpn2 o1n mrqlpn vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_lp}
xsrqlpn0 mrqlpn s1n ppb pp vdd vss tgate
xsrqlpn1 mrqlpn s1n ppb pp vdd vss tgate
xsrqlpn2 mrqlpn s1n ppb pp vdd vss tgate
xsrqlpn3 mrqlpn s1n ppb pp vdd vss tgate
xsrqlpn4 mrqlpn s1n ppb pp vdd vss tgate
xsrqlpn5 mrqlpn s1n ppb pp vdd vss tgate

* damping, polyphase
xrrqppp0 o1p mrqppp vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_pp}
xsrqppp0 mrqppp s1p pp ppb vdd vss tgate
xrrqppn0 o1n mrqppn vss sky130_fd_pr__res_high_po w=1.41 l={l_rq_pp}
xsrqppn0 mrqppn s1n pp ppb vdd vss tgate

* feedback, crossed, lowpass
xrrw1lpp0 outn mrw1lpp vss sky130_fd_pr__res_high_po w=1.41 l={l_rw1_lp}
xrrw1lpp1 outn mrw1lpp vss sky130_fd_pr__res_high_po w=1.41 l={l_rw1_lp}
xsrw1lpp0 mrw1lpp s1p ppb pp vdd vss tgate
xsrw1lpp1 mrw1lpp s1p ppb pp vdd vss tgate
xsrw1lpp2 mrw1lpp s1p ppb pp vdd vss tgate
xsrw1lpp3 mrw1lpp s1p ppb pp vdd vss tgate
xrrw1lpn0 outp mrw1lpn vss sky130_fd_pr__res_high_po w=1.41 l={l_rw1_lp}
xrrw1lpn1 outp mrw1lpn vss sky130_fd_pr__res_high_po w=1.41 l={l_rw1_lp}
xsrw1lpn0 mrw1lpn s1n ppb pp vdd vss tgate
xsrw1lpn1 mrw1lpn s1n ppb pp vdd vss tgate
xsrw1lpn2 mrw1lpn s1n ppb pp vdd vss tgate
xsrw1lpn3 mrw1lpn s1n ppb pp vdd vss tgate

* feedback, crossed, polyphase
xrrw1ppp0 outn mrw1ppp vss sky130_fd_pr__res_high_po w=1.41 l={l_rw_pp}
xsrw1ppp0 mrw1ppp s1p pp ppb vdd vss tgate
xrrw1ppn0 outp mrw1ppn vss sky130_fd_pr__res_high_po w=1.41 l={l_rw_pp}
xsrw1ppn0 mrw1ppn s1n pp ppb vdd vss tgate

* forward, lowpass
xrrw2lpp0 o1p mrw2lpp vss sky130_fd_pr__res_high_po w=1.41 l={l_rw2_lp}
xrrw2lpp1 o1p mrw2lpp vss sky130_fd_pr__res_high_po w=1.41 l={l_rw2_lp}
xsrw2lpp0 mrw2lpp s2p ppb pp vdd vss tgate
xsrw2lpp1 mrw2lpp s2p ppb pp vdd vss tgate
xsrw2lpp2 mrw2lpp s2p ppb pp vdd vss tgate
xsrw2lpp3 mrw2lpp s2p ppb pp vdd vss tgate
xrrw2lpn0 o1n mrw2lpn vss sky130_fd_pr__res_high_po w=1.41 l={l_rw2_lp}
xrrw2lpn1 o1n mrw2lpn vss sky130_fd_pr__res_high_po w=1.41 l={l_rw2_lp}
xsrw2lpn0 mrw2lpn s2n ppb pp vdd vss tgate
xsrw2lpn1 mrw2lpn s2n ppb pp vdd vss tgate
xsrw2lpn2 mrw2lpn s2n ppb pp vdd vss tgate
xsrw2lpn3 mrw2lpn s2n ppb pp vdd vss tgate

* forward, polyphase
xrrw2ppp0 o1p mrw2ppp vss sky130_fd_pr__res_high_po w=1.41 l={l_rw_pp}
xsrw2ppp0 mrw2ppp s2p pp ppb vdd vss tgate
xrrw2ppn0 o1n mrw2ppn vss sky130_fd_pr__res_high_po w=1.41 l={l_rw_pp}
xsrw2ppn0 mrw2ppn s2n pp ppb vdd vss tgate

* wire loads, summing nodes and long output runs
cws1p s1p vss 20f
cws1n s1n vss 20f
cws2p s2p vss 20f
cws2n s2n vss 20f
cwo1p o1p vss 40f
cwo1n o1n vss 40f
cwoutp outp vss 40f
cwoutn outn vss 40f
.ends channel
