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

* bias diode
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cell, 10 uA from bias

* tail bias, proportional to absolute temperature over R
* xmw runs at 1/20 of the diode's current density, so its source resistor carries about
* n Ut ln 20 / R. In weak inversion the pair's gm is I/(n Ut), which makes gm follow 1/R of the
* filter's own resistor material, and GBW = gm/Cc then holds after trim like R Cf.
xmw nb ib ws vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ 20 units at 12 uA, deep weak inversion
xrw vdd ws vss sky130_fd_pr__res_high_po w=1.41 l=46.04 $ 10.9 kOhm, 0.11 V at 12 uA
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for mirror accuracy
xmnm pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one tail unit

* tail
xmtail0 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 4 x 6 units, 130 uA at tt
xmtail1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmtail2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmtail3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* input pair
* Minimum length keeps the pair's |Vt| low enough for a 0.67 V input at 1.71 V and -40 C.
xminp0 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ 600/0.15 per side, weak inversion
xminp1 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminp2 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminp3 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminp4 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminp5 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminn0 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ 600/0.15 per side, weak inversion
xminn1 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminn2 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminn3 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminn4 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xminn5 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* pair cascodes
* The gates sit at vss. Each sits in its own well on its source, and its width keeps |Vgs| low,
* so the pair keeps its drain-source headroom at fast_hot.
xmcasp d1p vss c1p c1p sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ the bare 0.15 um pair gives a stage-1 gain below 10
xmcasn d1n vss c1n c1n sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ the bare 0.15 um pair gives a stage-1 gain below 10

* stage-1 loads
* Three cmfb diode units each, so the loads carry three times the error amplifier's current.
xmloadp0 d1p cmfb degp vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ unit, 1.5 um keeps the cmfb pole above the common-mode crossover
xmloadp1 d1p cmfb degp vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmloadp2 d1p cmfb degp vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
xrdegp0 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76 $ unit, 5.76 kOhm, halves the load noise
xrdegp1 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76
xrdegp2 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76
xmloadn0 d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ unit, 1.5 um keeps the cmfb pole above the common-mode crossover
xmloadn1 d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmloadn2 d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
xrdegn0 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76 $ unit, 5.76 kOhm, halves the load noise
xrdegn1 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76
xrdegn2 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76

* start-up bleed
* With every output at VDD the pair and the loads are off, and these lift the stage-1 outputs so
* that the output devices turn on. They draw from the tail, so the loads still carry exactly the
* tail current and the output common mode keeps no bleed error.
xmbleedp d1p ib tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens when the pair is off
xmbleedn d1n ib tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens when the pair is off

* output stage
xmoutp outp d1p vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.58 ps=200.58 $ gm about 8 mS at 500 uA, 0.25 um for gain into 3 kOhm
xmoutn outn d1n vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.58 ps=200.58 $ gm about 8 mS at 500 uA, 0.25 um for gain into 3 kOhm
xmsrcp0 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 10 x 5 units, 500 uA
xmsrcp1 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp2 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp3 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp4 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp5 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp6 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp7 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp8 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcp9 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn0 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 10 x 5 units, 500 uA
xmsrcn1 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn2 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn3 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn4 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn5 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn6 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn7 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn8 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmsrcn9 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Miller compensation, trimmed with Cf
xccp d1p zp b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss miller_cap
xrzp zp outp vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 800 Ohm, left half plane zero near the loaded crossover
xccn d1n zn b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss miller_cap
xrzn zn outn vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 800 Ohm

* common-mode sense
xravgp outp avg vss sky130_fd_pr__res_high_po w=1.41 l=433 $ 100 kOhm, light load on the outputs
xravgn outn avg vss sky130_fd_pr__res_high_po w=1.41 l=433 $ 100 kOhm

* common-mode loop compensation
* These cancel the pole of the sense resistors with the error amplifier input at about 40 MHz.
xccmp outp avg sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF
xccmn outn avg sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF

* common-mode error amplifier
* Degenerated between two tails, with its well on the centre tap. Its tails follow the main
* tail's bias, and 4.15 rather than 4 units centres the output common mode over the corners.
xmcmtaila cmsa pb vdd vdd sky130_fd_pr__pfet_01v8 w=41.5 l=0.5 ad=12.035 as=12.035 pd=83.58 ps=83.58 $ 4.15 units
xmcmtailb cmsb pb vdd vdd sky130_fd_pr__pfet_01v8 w=41.5 l=0.5 ad=12.035 as=12.035 pd=83.58 ps=83.58 $ 4.15 units
xrcma cmsa cmsc vss sky130_fd_pr__res_high_po w=1.41 l=52.98 $ 12.5 kOhm a half, sets the common-mode crossover
xrcmb cmsb cmsc vss sky130_fd_pr__res_high_po w=1.41 l=52.98 $ 12.5 kOhm a half
xmcma cmfb avg cmsa cmsc sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion at the same headroom as the main pair
xmcmb cmdum vcm cmsb cmsc sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion at the same headroom as the main pair

* cmfb diode, one load unit
xmcmdiode cmfb cmfb degd vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmcmdummy cmdum cmdum degu vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ balances the error amplifier
xrdegd degd vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76 $ one load unit
xrdegu degu vss vss sky130_fd_pr__res_high_po w=1.41 l=23.76 $ one load unit

.ends opamp
