* integrator: opamp, two trim_cap, phase-lead Rz
.subckt integrator sp sn outp outn vcm ib b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss rz=800

* amplifier, inverting on both sides
xamp sn sp outp outn vcm ib b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss opamp

* feedback capacitors
xcfp outp xp b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss trim_cap
xcfn outn xn b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss trim_cap

* phase lead, 24 parallel units so the contact head stays near 2%
.param rz_unit_l = {(24*rz - 221)/230.7 - 0.247}
xrzp0 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp1 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp2 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp3 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp4 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp5 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp6 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp7 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp8 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp9 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp10 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp11 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp12 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp13 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp14 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp15 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp16 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp17 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp18 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp19 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp20 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp21 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp22 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzp23 xp sp vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn0 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn1 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn2 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn3 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn4 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn5 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn6 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn7 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn8 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn9 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn10 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn11 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn12 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn13 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn14 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn15 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn16 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn17 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn18 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn19 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn20 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn21 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn22 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}
xrzn23 xn sn vss sky130_fd_pr__res_high_po w=1.41 l={rz_unit_l}

* wire loads, bus x and output
cwxp xp vss 15f
cwxn xn vss 15f
cwop outp vss 30f
cwon outn vss 30f
.ends integrator
