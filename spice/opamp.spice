* siamesebiquad two-stage fully differential opamp with trimmed Miller capacitors

* Miller capacitor, a 0.8 scale replica of trim_cap switched by the same code
.subckt miller_cap out x b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss

* fixed part
xf1 out x sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22 $ 750 fF, 0.8 of a trim_cap fixed plate
xf2 out x sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22 $ as xf1

* bit 4, 16 units
xu4_1 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07 $ 35.5 fF, 0.8 of the trim_cap unit
xu4_2 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_3 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_4 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_5 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_6 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_7 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_8 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_9 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_10 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_11 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_12 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_13 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_14 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_15 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu4_16 out plate4 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xs4 plate4 b4 x vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 0.8 of the trim_cap switch, the same Ron C
xn4 plate4 b4b out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ties an off bit to out, no current
xp4 plate4 b4 out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ covers the upper swing

* bit 3, 8 units
xu3_1 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu3_2 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu3_3 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu3_4 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu3_5 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu3_6 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu3_7 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu3_8 out plate3 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xs3 plate3 b3 x vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ half of bit 4
xn3 plate3 b3b out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 plate3 b3 out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xu2_1 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu2_2 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu2_3 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu2_4 out plate2 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xs2 plate2 b2 x vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ half of bit 3
xn2 plate2 b2b out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 plate2 b2 out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
xu1_1 out plate1 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xu1_2 out plate1 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xs1 plate1 b1 x vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ half of bit 2
xn1 plate1 b1b out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 plate1 b1 out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xu0_1 out plate0 sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07
xs0 plate0 b0 x vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ half of bit 1
xn0 plate0 b0b out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 plate0 b0 out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends miller_cap

.subckt opamp inp inn outp outn vcm ib b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss

* Each device is written as it is drawn: w is one finger and m its count (mult, the same count,
* scales the kit's mismatch), and neighbouring fingers share their source and drain diffusions.
* The kit's models are binned and shift the threshold with width, so a mirror's diode has the
* finger of the devices it mirrors to.

* bias diode
* Four 10 um units, the sources' finger, for 40 uA from bias: a diode of narrower fingers sits
* on another model bin, and two 2.5 um fingers a side set the output current 15% low.
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=4 m=4 $ four 10 um fingers, 10 uA each

* tail bias, proportional to absolute temperature over R
* xmw runs at 1/20 of the diode's current density, so its source resistor carries about
* n Ut ln 20 / R. In weak inversion the pair's gm is I/(n Ut), which makes gm follow 1/R of the
* filter's own resistor material, and GBW = gm/Cc then holds after trim like R Cf.
xmw nb ib ws vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=20 m=20 $ 20 fingers at 12 uA, deep weak inversion
xrw vdd ws vss sky130_fd_pr__res_high_po w=1.41 l=46.04 $ 10.9 kOhm, 0.11 V at 12 uA
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 mult=2 m=2 $ two 2 um fingers, 2 um long for mirror accuracy
* The pb diode is sixteen tail fingers at twice the current.
xmnm pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 mult=4 m=4 $ twice xmnb
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=16 m=16 $ sixteen tail fingers

* tail
* Wide and lightly run, so its Vdsat is near the weak-inversion floor (55 mV at 1.71 V, -40 C).
xmtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=192 m=192 $ 192 fingers, 130 uA at tt

* input pair
* Standard devices need about 0.85 V of Vsg at 1.71 V and -40 C. The minimum length, the well on
* the common source and the lower vcm leave the tail 100 mV of headroom there with the input 50 mV
* above vcm.
xminp c1p inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=160 m=160 $ 1600/0.15 per side, weak inversion
xminn c1n inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=160 m=160 $ 1600/0.15 per side, weak inversion

* pair cascodes
* The gates sit at vss. Each sits in its own well on its source, and its width keeps |Vgs| low,
* so the pair keeps its drain-source headroom at fast_hot.
xmcasp d1p vss c1p c1p sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=20 m=20 $ the pair alone gives too little stage-1 gain into the loads, 0.3 um for the pair's headroom at ff, 1.71 V, 85 C
xmcasn d1n vss c1n c1n sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=20 m=20 $ the pair alone gives too little stage-1 gain into the loads, 0.3 um for the pair's headroom at ff, 1.71 V, 85 C

* stage-1 loads
* Three cmfb diode units each, so the loads carry three times the error amplifier's current.
xmloadp d1p cmfb degp vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.0 ad=0.7975 as=0.7975 pd=5.79 ps=5.79 mult=6 m=6 $ three units of two 5.5 um fingers, 1 um keeps the cmfb pole above the common-mode crossover
xrdegp0 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=14 $ unit, 3.4 kOhm; 0.2 V leaves the error amplifier range at ff_lowv_hot
xrdegp1 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=14
xrdegp2 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=14
xmloadn d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.0 ad=0.7975 as=0.7975 pd=5.79 ps=5.79 mult=6 m=6 $ three units of two 5.5 um fingers, 1 um keeps the cmfb pole above the common-mode crossover
xrdegn0 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=14 $ unit, 3.4 kOhm; 0.2 V leaves the error amplifier range at ff_lowv_hot
xrdegn1 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=14
xrdegn2 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=14

* start-up bleed
* With every output at VDD the pair and the loads are off, and these lift the stage-1 outputs so
* that the output devices turn on. They draw from the tail, so the loads still carry exactly the
* tail current and the output common mode keeps no bleed error.
xmbleedp d1p ib tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 mult=2 m=2 $ two 1 um fingers, opens when the pair is off
xmbleedn d1n ib tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 mult=2 m=2 $ two 1 um fingers, opens when the pair is off

* output stage
xmoutp outp d1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=20 m=20 $ twenty fingers hold the stage-1 outputs low enough for the cascodes at ff, 1.71 V, 85 C
xmoutn outn d1n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=20 m=20 $ twenty fingers hold the stage-1 outputs low enough for the cascodes at ff, 1.71 V, 85 C
xmsrcp outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=50 m=50 $ 50 fingers, 500 uA
xmsrcn outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 mult=50 m=50 $ 50 fingers, 500 uA

* Miller compensation, trimmed with Cf
* The arrays' bit switches sit on the stage-1 side, which barely moves, and the top plates
* on the output side; switches on zp open near the top of the output swing.
xccp zp d1p b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss miller_cap
xrzp zp outp vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kOhm, left half plane zero near the loaded crossover
xccn zn d1n b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss miller_cap
xrzn zn outn vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kOhm

* common-mode sense
xravgp outp avg vss sky130_fd_pr__res_high_po w=1.41 l=433 $ 100 kOhm, light load on the outputs
xravgn outn avg vss sky130_fd_pr__res_high_po w=1.41 l=433 $ 100 kOhm

* common-mode loop compensation
* These cancel the pole of the sense resistors with the error amplifier input at about 40 MHz.
xccmp outp avg sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF
xccmn outn avg sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF

* common-mode error amplifier
* Two tails with a degeneration between them. The loop's correction of a current error between
* the tails and the loads is its gain, so the degeneration is kept to about the pair's own 1/gm,
* just enough for the common-mode margin at ss_cold_low, code 0 (design notes). Short pair
* devices, each in its own well on its source, keep the tails in saturation at ss, 1.71 V, -40 C.
* The tails follow the main tail's bias, and 4.12 rather than 4 units centres the output common
* mode over the corners.
xmcmtaila cmsa pb vdd vdd sky130_fd_pr__pfet_01v8 w=10.3 l=0.5 ad=1.4935 as=1.4935 pd=10.59 ps=10.59 mult=32 m=32 $ 4.12 tail units, 32 fingers
xmcmtailb cmsb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10.3 l=0.5 ad=1.4935 as=1.4935 pd=10.59 ps=10.59 mult=32 m=32 $ 4.12 tail units, 32 fingers
xrcma cmsa cmsc vss sky130_fd_pr__res_high_po w=1.41 l=6 $ about 1.4 kOhm a half, 4 deg of common-mode margin at ss_cold_low
xrcmb cmsb cmsc vss sky130_fd_pr__res_high_po w=1.41 l=6
xmcma cmfb avg cmsa cmsa sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=32 m=32 $ 160/0.15 in 32 fingers, weak inversion
xmcmb cmdum vcm cmsb cmsb sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=32 m=32 $ 160/0.15 in 32 fingers, weak inversion

* cmfb diode, one load unit
xmcmdiode cmfb cmfb degd vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.0 ad=0.7975 as=0.7975 pd=5.79 ps=5.79 mult=2 m=2 $ one load unit, two 5.5 um fingers
xmcmdummy cmdum cmdum degu vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.0 ad=0.7975 as=0.7975 pd=5.79 ps=5.79 mult=2 m=2 $ balances the error amplifier
xrdegd degd vss vss sky130_fd_pr__res_high_po w=1.41 l=14 $ one load unit
xrdegu degu vss vss sky130_fd_pr__res_high_po w=1.41 l=14 $ one load unit

.ends opamp
