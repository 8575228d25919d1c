* vcm_ref: common-mode reference at 11/29 of vdd

.subckt vcm_ref vcm vdd vss

* Divider of 29 equal 3.1 kohm units, 18 above vcm and 11 below. Equal units
* keep the ratio independent of sheet and head resistance. 11/29 (0.379) rather
* than 3/8 gives the output devices 7 mV more at the bottom of the swing at
* ff, 1.71 V, 85 C and leaves the tails 100 mV at ss, 1.71 V, -40 C (design notes).
xr1 vdd u1 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ 3.1 kohm unit, 90 kohm string draws 20 uA
xr2 u1 u2 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr3 u2 u3 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr4 u3 u4 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr5 u4 u5 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr6 u5 u6 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr7 u6 u7 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr8 u7 u8 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr9 u8 u9 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr10 u9 u10 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr11 u10 u11 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr12 u11 u12 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr13 u12 u13 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr14 u13 u14 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr15 u14 u15 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr16 u15 u16 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr17 u16 u17 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr18 u17 vcm vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr19 vcm d1 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr20 d1 d2 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr21 d2 d3 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr22 d3 d4 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr23 d4 d5 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr24 d5 d6 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr25 d6 d7 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr26 d7 d8 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr27 d8 d9 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr28 d9 d10 vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit
xr29 d10 vss vss sky130_fd_pr__res_high_po w=1.41 l=12.3 $ unit

* Bypass
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest plate the kit allows, 1.8 pF
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xc1
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 5.5 pF with the 21 kohm source puts the pole near 1.4 MHz
.ends vcm_ref
