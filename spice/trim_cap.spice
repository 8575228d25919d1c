* trim_cap: 5-bit trimmed feedback capacitor, 0.75 to 1.3 of 2.5 pF

.subckt trim_cap out x b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss

* Fixed part, split in two plates because a MIM side may not exceed 30 um
xf1 out x sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ 937 fF, two make 0.75 Cnom
xf2 out x sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ as xf1

* Bit 4, 16 units
xu4_1 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ 44.35 fF at tt with the 0.15 um edge term
xu4_2 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_3 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_4 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_5 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_6 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_7 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_8 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_9 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_10 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_11 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_12 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_13 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_14 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_15 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu4_16 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xs4 plate4 b4 x vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 190 ohm at slow_cold, 0.15 ns with the 0.82 pF bit
xn4 plate4 b4b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the plate parasitic current
xp4 plate4 b4 out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the upper out swing

* Bit 3, 8 units
xu3_1 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ 44.35 fF at tt with the 0.15 um edge term
xu3_2 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu3_3 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu3_4 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu3_5 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu3_6 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu3_7 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu3_8 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xs3 plate3 b3 x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of bit 4
xn3 plate3 b3b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the plate parasitic current
xp3 plate3 b3 out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the upper out swing

* Bit 2, 4 units
xu2_1 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ 44.35 fF at tt with the 0.15 um edge term
xu2_2 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu2_3 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xu2_4 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xs2 plate2 b2 x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of bit 3
xn2 plate2 b2b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the plate parasitic current
xp2 plate2 b2 out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the upper out swing

* Bit 1, 2 units
xu1_1 out plate1 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ 44.35 fF at tt with the 0.15 um edge term
xu1_2 out plate1 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ unit
xs1 plate1 b1 x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ above half of bit 2, narrow devices lose drive
xn1 plate1 b1b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the plate parasitic current
xp1 plate1 b1 out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the upper out swing

* Bit 0, 1 unit
xu0_1 out plate0 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ 44.35 fF at tt with the 0.15 um edge term
xs0 plate0 b0 x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ above half of bit 1, narrow devices lose drive
xn0 plate0 b0b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the plate parasitic current
xp0 plate0 b0 out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the upper out swing

* Wire loads
cw_x x vss 30f $ bus across the whole array
cw_plate4 plate4 vss 20f $ route over 16 units to the switches
cw_plate3 plate3 vss 10f $ route over 8 units to the switches
cw_plate2 plate2 vss 6f $ route over 4 units to the switches
cw_plate1 plate1 vss 4f $ route over 2 units to the switches
cw_plate0 plate0 vss 3f $ route over 1 unit to the switches
.ends trim_cap
