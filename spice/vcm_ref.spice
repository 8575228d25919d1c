* vcm_ref: common-mode reference at 3/8 of vdd

.subckt vcm_ref vcm vdd vss

* Divider of 16 equal 5.6 kohm units, 10 above vcm and 6 below. Equal units
* keep the ratio independent of sheet and head resistance.
xr1 vdd u1 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ 5.6 kohm unit, 90 kohm string draws 20 uA
xr2 u1 u2 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr3 u2 u3 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr4 u3 u4 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr5 u4 u5 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr6 u5 u6 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr7 u6 u7 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr8 u7 u8 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr9 u8 u9 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr10 u9 vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr11 vcm d1 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr12 d1 d2 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr13 d2 d3 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr14 d3 d4 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr15 d4 d5 vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit
xr16 d5 vss vss sky130_fd_pr__res_high_po w=1.41 l=23.18 $ unit

* Bypass
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest plate the kit allows, 1.8 pF
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xc1
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 5.5 pF with 21 kohm source puts the pole near 1.4 MHz
.ends vcm_ref
