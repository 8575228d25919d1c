* siamesebiquad two-stage fully differential opamp

.subckt opamp inp inn outp outn vcm ib vdd vss

* bias diode
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cell, 10 uA, weak inversion so every copy saturates at 0.15 V

* tail
xmtail0 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 4 x 5 units, 200 uA nominal (177 uA at tt), 0.19 V left at slow_cold
xmtail1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmtail2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmtail3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* input pair
* Minimum length keeps the pair's |Vt| low enough for a 0.67 V input at 1.71 V and -40 C.
* Longer devices leave the tail no headroom, so the pair drains are cascoded instead.
xminp0 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ 1000/0.15 per side, offset sigma below 1 mV
xminp1 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp2 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp3 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp4 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp5 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp6 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp7 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp8 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminp9 c1p inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn0 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ 1000/0.15 per side, offset sigma below 1 mV
xminn1 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn2 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn3 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn4 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn5 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn6 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn7 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn8 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xminn9 c1n inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6

* pair cascodes
* The gates sit at vss. |Vgs| of a 0.5 um device sets the pair drains about 0.2 V below the tail at every corner.
xmcasp d1p vss c1p tail sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ the bare 0.15 um pair gives a stage-1 gain below 10
xmcasn d1n vss c1n tail sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ the bare 0.15 um pair gives a stage-1 gain below 10

* stage-1 loads
xmloadp d1p cmfb degp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for flicker noise, 2 um keeps the cmfb pole high
xmloadn d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for flicker noise, 2 um keeps the cmfb pole high
xrdegp degp vss vss sky130_fd_pr__res_high_po w=1.41 l=10 $ 2.6 kOhm, halves the load noise
xrdegn degn vss vss sky130_fd_pr__res_high_po w=1.41 l=10 $ 2.6 kOhm, halves the load noise

* start-up bleed
* With every output at VDD the pair and the loads are off. This 2 uA lifts the stage-1 outputs so that the
* output devices turn on, and without it the opamp stays at VDD at slow_cold.
xmbleedp d1p ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 unit, 2 uA
xmbleedn d1n ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 unit, 2 uA

* output stage
xmoutp outp d1p vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.6 ps=200.6 $ gm about 8 mS at 500 uA, 0.25 um for gain into 3 kOhm
xmoutn outn d1n vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.6 ps=200.6 $ gm about 8 mS at 500 uA, 0.25 um for gain into 3 kOhm
xmsrcp0 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 10 x 5 units, 500 uA nominal
xmsrcp1 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp2 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp3 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp4 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp5 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp6 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp7 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp8 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcp9 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn0 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 10 x 5 units, 500 uA nominal
xmsrcn1 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn2 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn3 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn4 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn5 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn6 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn7 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn8 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmsrcn9 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* Miller compensation
xccp d1p zp sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, gm1 is about 1.3 mS
xrzp zp outp vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 800 Ohm, zero in the left half plane near the loaded crossover
xccn d1n zn sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, gm1 is about 1.3 mS
xrzn zn outn vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 800 Ohm, zero in the left half plane near the loaded crossover

* common-mode sense
xravgp outp avg vss sky130_fd_pr__res_high_po w=1.41 l=433 $ 100 kOhm, light load on the outputs
xravgn outn avg vss sky130_fd_pr__res_high_po w=1.41 l=433 $ 100 kOhm, light load on the outputs

* common-mode loop compensation
* These cancel the pole of the sense resistors with the error amplifier input at about 40 MHz.
* Without them the common-mode phase margin falls below 50 degrees at every corner, and 0.3 pF
* rather than 0.2 pF keeps int2 above 55 degrees at slow_cold.
xccmp outp avg sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF
xccmn outn avg sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF

* common-mode error amplifier
* The pair is degenerated between two tails. This lowers the loop gain without a DC drop in the
* 0.15 V of tail headroom.
xmcmtaila cmsa ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 units, 40 uA
xmcmtailb cmsb ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 units, 40 uA
xrcm cmsa cmsb vss sky130_fd_pr__res_high_po w=1.41 l=80 $ 18.7 kOhm, common-mode crossover near 26 MHz in the filter, 40 mV worst CM error
xmcma cmfb avg cmsa cmsa sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion at the same headroom as the main pair
xmcmb cmdum vcm cmsb cmsb sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion at the same headroom as the main pair

* cmfb diode
* The diode is a scaled copy of a load with its degeneration, so the load current tracks the
* error amplifier current at every corner.
xmcmdiode cmfb cmfb degd vss sky130_fd_pr__nfet_01v8 w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ loads are about 2.6 times this
xmcmdummy cmdum cmdum degu vss sky130_fd_pr__nfet_01v8 w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ balances the error amplifier
xrdegd degd vss vss sky130_fd_pr__res_high_po w=1.41 l=28 $ 6.7 kOhm, 2.6 times the load degeneration
xrdegu degu vss vss sky130_fd_pr__res_high_po w=1.41 l=28 $ 6.7 kOhm

* wire loads
cwp outp vss 20f
cwn outn vss 20f

.ends opamp
