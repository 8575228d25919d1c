# siamesebiquad

siamesebiquad is an analog baseband filter macro on SKY130 for a dual-mode
Bluetooth and 802.11b receiver. It is one I/Q pair of fully differential
active-RC Tow-Thomas biquads. In polyphase mode each I integrator is coupled to
its Q twin through Rc, which makes it a complex integrator and moves a 500 kHz
Butterworth prototype up to a 2 MHz centre for low-IF reception, with the image
at -2 MHz rejected. In lowpass mode a transmission gate opens every Rc and the
resistor sets switch to a 7.5 MHz second-order Butterworth lowpass for
zero-IF. One 5-bit code on all eight feedback capacitors is set on the tester.

```
            +------------- Rw, crossed (-outI) ---------------+
            |                                                 |
            v                                                 |
 inI --Ri--(S1)--[int1 I]--+--Rw-->(S2)--[int2 I]-------------+--> outI
            ^      |       |        ^
            |      +--Rq---+        |
            +--Rc-- +int1 Q         +--Rc-- +int2 Q

 inQ --Ri--(S1)--[int1 Q]--+--Rw-->(S2)--[int2 Q]-------------+--> outQ
            the same, with Rc from -int1 I and -int2 I

 integrator: opamp with CMFB, two trim_cap, two Rz     ctrl: mode, trim4..0 to gate drives
 bias: ibias to the four opamps                         vcm_ref: vcm to every CMFB and the vcm pin
```

## Results

The opamp is drawn (`layout/opamp.py`, 217.8 x 195.9 um, 42,657 um2) on the
specification's four devices only (`nfet_01v8`, `pfet_01v8`, `res_high_po`,
`cap_mim_m3_1`; `tests/test_devices.py` reads every netlist in `spice/`), and
every row of `signoff/siamesebiquad.toml` simulates its extracted netlist in
all four positions, with Magic's fingers merged into instances of the
finger's width and a multiplier (`layout/merge_fingers.py`). The extracted
column is the CI run of commit 802d212, whose rows read the same in the CI
run of commit 19de880 (`.ci/run` on a clean clone with an
empty HOME, SIGNOFF PASS for the macro and the opamp, SIGNOFF OPEN for the
crossings on their arithmetic row only). The schematic column is
`signoff sim` of `trimmed` and `loopgain` with `--schematic` on the sources
of commit 802d212 and of `opamp` at commit 6540a3e, whose opamp is
today's; a row marked "not run" was not run on the schematic. The datasheet
(`doc/datasheet.md`) gives every row with its corner. Corners are listed as
tt / slow_cold / fast_hot.

| Row | Limit | Schematic | Extracted opamp | Bench |
|---|---|---|---|---|
| image attenuation, nominal code 14 | at least 30 dB | not run | 36.52 dB (tt) | `function` |
| lowpass -3 dB frequency, nominal code 14 | 7.125 to 7.875 MHz | not run | 7.309 MHz (tt) | `function` |
| trim code found by the search | | 14 / 3 / 29 | 13 / 3 / 27 | `trimmed` |
| image attenuation after trim | at least 30 dB | 36.27 dB worst (fast_hot) | 36.16 dB worst (fast_hot) | `trimmed` |
| image attenuation, 30 mismatch samples | at least 27 dB | not run | 35.55 dB worst (tt, sample 27) | `trimmed` |
| lowpass -3 dB frequency after trim | 7.125 to 7.875 MHz | 7.238 to 7.402 MHz | 7.345 to 7.702 MHz | `trimmed` |
| polyphase centre after trim | 1.9 to 2.1 MHz | 1.948 to 1.987 MHz | 1.958 to 2.045 MHz | `trimmed` |
| search error | at most 1 LSB | 0.37 LSB (tt) | 0.42 LSB (slow_cold) | `trimmed` |
| output offset I, Q (3 sigma, 30 samples) | at most 20 mV | not run | 7.49 mV, 7.20 mV | `offset` |
| the model's output offset (3 sigma, no limit) | | | 7.05 / 6.84 / 7.35 mV | `model` |
| opamp loop phase margin | at least 55 deg | 68.2 deg (fast_hot) | 64.8 deg (fast_hot) | `loopgain` |
| CMFB loop phase margin | at least 55 deg | 69.3 deg (fast_hot) | 64.4 deg (fast_hot) | `loopgain` |
| opamp alone in int2, polyphase (own row) | at least 55 deg | | 64.4 deg (fast_hot, `signoff/opamp.toml` in the same run) | `opamp_loop` |
| output common-mode error after start-up | at most 50 mV | not run | 3.97 mV (tt) | `startup` |
| the same, 30 mismatch samples at each corner (own row) | at most 50 mV | not run | 13.53 mV (fast_hot, sample 12) | `cm_mismatch` |
| THD at 1.0 V peak differential (own row) | at most -80 dB | not run | -81.56 dB (slow_cold) | `swing` |
| lowpass -3 dB frequency at -40 and 85 C, trimmed at 27 C (own row) | 7.125 to 7.875 MHz | not run | 7.227 to 7.812 MHz | `room_trim` |
| polyphase centre at -40 and 85 C, trimmed at 27 C (own row) | 1.9 to 2.1 MHz | not run | 1.920 to 2.090 MHz | `room_trim` |
| power, both channels | at most 16 mW | not run | 11.32 mW | `power` |
| input-referred noise (stretch) | at most 150 uV | not run | 119.7 uV | `noise` |
| model against transistors, image | at most 1.5 dB | | 0.009 dB worst (slow_cold) | `model` |
| model against transistors, lowpass corner (own row) | within 1% | | +0.09 to +0.15% | `model` |
| model against transistors, polyphase centre (own row) | within 1% | | -0.02 to +0.02% | `model` |
| two-tone IIP3, polyphase in band, transistors at tt (own row) | at least 20 dBV | | 26.92 dBV | `twotone` |
| two-tone IIP3, lowpass out of band, transistors at tt (own row) | at least 15 dBV | | 19.08 dBV | `twotone` |
| model against transistors, IIP3 (own row) | within 2 dB | | 1.51 dB (polyphase in band) | `twotone` |
| two-tone IIP3 on the model, in band (own rows) | at least 20 dBV | | 26.77 dBV (polyphase, slow_cold) | `model` |
| two-tone IIP3 on the model, out of band (own rows) | at least 15 dBV | | 16.48 dBV (lowpass, slow_cold) | `model` |

Image figures are the worse of outI and outQ, and the lowpass corner and
polyphase centre are read from the channel farther from its target. The
`model` rows compare the Python model (`siamesebiquad/model.py`), fed by
block simulations at the corner, with the transistors at the code their own
search finds; the model's own search finds the same code at every corner.
The model reads Cf as the current into the bus, and places the switches,
the resistor ends and the bus that the block run measures, each once
(design notes). The model's output offset takes the kit's threshold and
resistor coefficients from its `models_global.spice`, the drawn sizes of the
opamp's pair, cascodes, loads and degeneration from `spice/opamp.spice`, and
their gm, gds and currents from an operating point of the schematic opamp
at the corner (`benches/offset_op.sp`). Its input offset sigma is 0.620,
0.600 and 0.650 mV an opamp, against the plan's 1.0 mV.

The tester trims once, at 27 C. The `room_trim` bench trims each corner's
process, supply and passives at 27 C and then measures at -40 C and 85 C
with that code; the datasheet tables every corner and crossing. In the same
run the six corners read 7.227 MHz (tt, 85 C) to 7.851 MHz (ff_hot_high,
-40 C) for the lowpass corner and 1.920 MHz (tt, 85 C) to 2.090 MHz
(fast_hot, -40 C) for the polyphase centre, with the image at 35.74 dB or
more. Each deck of the bench prints a res_high_po probe, which reads 12101,
12450 and 12860 Ohm at -40, 27 and 85 C at tt, and the bench fails unless it
rises by more than 1% from each temperature to the next.

At the crossings of `signoff/crossings.toml` (the same run, extracted
opamp) the search finds codes 27, 31 (saturated, 3.74 LSB short) and 0
(saturated, 1.64 LSB short) at ff_lowv_hot, ss_cold_low and ff_hot_high,
with the lowpass corner at 7.706, 7.750 and 7.411 MHz, the polyphase centre
at 2.042, 2.083 and 1.952 MHz and the image at 35.74 dB or more. The loop
margins are 60.7 degrees or more (ss_cold_low), the common-mode margins
59.1 degrees or more (ss_cold_low), the common-mode error after start-up
3.71 mV or less, and THD at full swing -83.03 dB at ss_cold_low and
-76.18 dB at ff_lowv_hot (limits -80 and -75 dB). The rows not met and the
parts not built yet are in `signoff/pending`, which CI prints.

Schematic and extracted opamp side by side at the three corners:

| Figure | Schematic tt / slow_cold / fast_hot | Extracted tt / slow_cold / fast_hot |
|---|---|---|
| loop_pm (deg) | 70.6 / 72.8 / 68.2 | 66.7 / 68.7 / 64.8 |
| cm_loop_pm (deg) | 73.3 / 76.1 / 69.3 | 68.1 / 70.9 / 64.4 |
| image after trim (dB) | 36.37 / 36.28 / 36.27 | 36.35 / 36.43 / 36.16 |
| lp_f3db after trim (MHz) | 7.238 / 7.271 / 7.402 | 7.451 / 7.345 / 7.702 |
| pp_centre after trim (MHz) | 1.948 / 1.957 / 1.987 | 1.985 / 1.958 / 2.045 |

The loaded GBW after trim, printed by the `model` bench from
`benches/model_blocks.sp` with the int1 lowpass load at the extracted run's
codes (13, 3 and 27), is 128.6, 137.6 and 117.1 MHz, within 8.5% of their
mean against the plan's 15%, and the DC gain into that load 69.8, 74.9 and
63.0 dB (extracted opamp, same run). On the schematic the search finds
codes 14 and 29 at tt and fast_hot, where the extracted opamp finds 13 and
27, and the lowpass corner after trim sits 1 to 4% lower, so the centring
is set on the extracted opamp. The opamp's wiring capacitance is 4193 fF in
all (`signoff run signoff/opamp.toml`, pex figure, same run).

At the code each corner trims to, the int2 residual lag at 7.5 MHz (the
`integrator` bench at every code, extracted opamp, commit 6540a3e) is
-0.06 mrad at tt (code 13), +2.84 mrad at slow_cold (code 3) and
-7.51 mrad at fast_hot (code 27), inside the plan's 10 mrad. Over all 32
codes it runs from -11.4 to +15.1 mrad at tt, -1.1 to +36.5 mrad at
slow_cold and -22.5 to -5.4 mrad at fast_hot; those ends are codes the
search does not reach at those corners. The integrator bench holds no Rc
and its opamp is today's, so Rc's change since does not move it.

Records too long for CI use the model: `make model-records` writes
`doc/model_records.md`, made at commit ebb11d5 with the design of this
README. 1000 mismatch samples at tt, each trimmed by the search on itself,
gave 100% yield against both 27 and 30 dB (worst 35.45 dB, median
36.17 dB), and their drawn opamp offsets give 7.06 and 6.75 mV of output
offset at 3 sigma on I and Q, beside the model's own 7.05 mV. Their two-tone
intercepts at their own codes are no lower than 28.42, 35.89, 50.49 and
17.75 dBV (polyphase and lowpass in band, polyphase and lowpass out of
band). Over all 32 codes the lowest intercepts are 25.56 dBV in band
(polyphase, code 8) and 15.61 dBV out of band (lowpass, code 31, where the
Miller replicas give the lowest GBW), both at slow_cold, whose search finds
code 3.

### Common mode and tail headroom

The opamp's common-mode loop corrects a current error between its tails and
its loads through an error amplifier of 32 standard 5/0.15 um fingers a side
with about 1.4 kOhm of degeneration a half. The `opamp` bench (schematic,
commit 6540a3e, `make blocks` and the same bench from
`signoff/crossings.toml`) injects 1 uA into both stage-1 outputs and reads
the output shift, reads each tail's Vsd - Vdsat with the input common mode
50 mV above vcm (now 11/29 of VDD), and reads the DC gain into 2.5 kOhm:

| Figure | tt | slow_cold | fast_hot | ss_cold_low | ff_lowv_hot | ff_hot_high |
|---|---|---|---|---|---|---|
| output shift for 1 uA (mV) | -2.72 | -2.70 | -2.84 | -2.10 | -2.93 | -3.63 |
| least tail margin, input 50 mV high (mV) | 359.8 | 116.3 | 591.6 | 102.3 | 472.7 | 610.0 |
| input pair above saturation (mV) | 278.9 | 346.3 | 199.9 | 344.8 | 143.0 | 201.1 |
| DC gain, 2.5 kOhm loads (dB) | 68.8 | 73.9 | 61.9 | 73.7 | 61.5 | 61.9 |
| output common-mode error (mV) | 3.95 | 2.95 | 3.19 | 2.58 | 2.90 | 3.63 |
| input noise at 1 MHz (nV/rtHz) | 5.22 | 4.57 | 5.91 | 4.39 | 6.04 | 6.18 |
| supply current of one opamp (mA) | 1.47 | 1.34 | 1.60 | 1.42 | 1.58 | 1.50 |

The tail margins meet the plan's 100 mV at slow_cold and at ss_cold_low,
the DC gain its 60 dB and the noise its 7 nV/rtHz at every corner and
crossing, and the pair draws 11.32 mW at tt (`power` row) against the plan's
12 mW. Before the repair
(commit 2c4240e, the standard-device opamp before the low-Vt one) the same bench read
-101 and -111 mV of tail margin at slow_cold and ss_cold_low.

Over mismatch, the output common-mode error of each opamp (the `cm_mismatch`
bench, extracted opamp, 30 samples, one opamp's figure against the sample's
vcm; 3 sigma from the samples' standard deviation) spreads as follows:

| Corner | Worst sample of the four opamps | 3 sigma of one opamp, worst position | Largest mean | Run |
|---|---|---|---|---|
| tt | 12.79 mV | 12.2 mV | 4.3 mV | `cm_startup_mismatch` in the CI run of 802d212 |
| slow_cold | 10.67 mV | 11.1 mV | 3.3 mV | the same |
| fast_hot | 13.53 mV | 13.9 mV | 3.6 mV | the same |
| ss_cold_low | 10.01 mV | 10.7 mV | 2.9 mV | `make cm-mismatch-crossing` on the sources of 6540a3e |

Every sample holds the locked 50 mV and each 3 sigma spread the plan's
25 mV.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the
project; each must fail the check named, and in the CI run of commit 802d212
each did.

| Patch | Slip | Caught by |
|---|---|---|
| `rc_polarity.patch` | the Q second integrator takes +I through Rc | `function_image` (outQ) |
| `trim_cap_fixed_plate.patch` | one of the two fixed plates of `trim_cap` left out | `trim_converged`; the `model` bench's `cf_fixed_ff` falls from 1967 to 1029 fF at tt |
| `miller_switch_short.patch` | the riser of each Miller bit's switch gate stops on the complement's trunk in the layout | LVS of `signoff/opamp.toml` |

The `cf_fixed_ff` figures are from `benches/model_blocks.sp` run at tt with
the extracted opamp of an earlier design (commit b7eac61), with and without
the patch, outside signoff.

## Full-swing distortion

The `swing` bench (`siamesebiquad/swing.py`) checks the output swing: THD at
most -70 dB with 1.0 V peak differential at each output, in polyphase mode
with a quadrature tone at +2 MHz (Q lagging I) and in lowpass mode at 1 MHz.
It runs the tester's search at the corner, sets the drive 2% above what the
small-signal gain at the tone needs, and then runs one transient a mode, side
by side. The transients use reltol 1e-6, vntol 1 nV, abstol 1 fA and a fixed
1 ns step, settle for 6 us (polyphase) or 2 us (lowpass) and then run 8 whole
cycles. A Fourier series to the 31st harmonic is fitted by weighted least
squares to the simulator's own points, and THD counts harmonics 2 to 15 of
outI and outQ. The bench exits non-zero above -70 dB. It refuses a capture
that is short, clipped, silent or not finite, or whose two half windows
disagree by more than -90 dB of the tone in any counted harmonic (not
settled).

At reltol 1e-5 and below, ngspice's gmin and source stepping fail on this
netlist and the operating point falls back to a pseudo-transient one. So the
gain run's operating point, found at the default tolerances, is written as
`.nodeset` lines for the tight run, and a tight run that still falls back is
refused.

The bench also prints `room_pp_mv` and `room_lp_mv`, the least Vds - Vdsat
of the output NMOS of both int2 opamps over the settled window, read from
the simulated devices (the bench finds them in the netlist it runs as the
nfet with drain `outp` or `outn` and gate `d1p` or `d1n`). With the drawn
opamp extracted in all four positions (the CI run of commit 802d212: the
`swing_thd` row at slow_cold and the two crossing rows of
`signoff/crossings.toml`), the worse of outI and outQ:

| Corner | Code | Polyphase, +2 MHz | Lowpass, 1 MHz | Lowest output, pp / lp | Above Vdsat, pp / lp | Wall time |
|---|---|---|---|---|---|---|
| slow_cold | 3 | -81.56 dB | -84.46 dB | 0.141 / 0.142 V | 76.9 / 75.6 mV | 3 min 12 s |
| ss_cold_low (crossings) | 31, saturated | -83.03 dB | -84.75 dB | 0.141 / 0.141 V | 76.3 / 74.5 mV | 4 min 16 s |
| ff_lowv_hot (crossings) | 27 | -76.18 dB | -78.31 dB | 0.142 / 0.142 V | 45.6 / 42.8 mV | 3 min 56 s |

The limits are -80 dB at the cold corners and -75 dB at ff, 1.71 V, 85 C.
The wall times are from the run folders of that run, with other benches
beside them. Each output reached 1.020 or 1.021 V peak differential. The
distortion left is mostly odd (HD3 -85.5 dB at slow_cold and -78.5 dB at
ff_lowv_hot, polyphase) and comes from the bottom of the swing, where the
output NMOS keeps only 43 to 46 mV above its Vdsat at ff_lowv_hot and its
output conductance rises. Before vcm went from 3/8 to 11/29 of VDD,
ff_lowv_hot read -74.85 dB with 0.133 V at the bottom (design notes).

## Two-tone intercept

IIP3 is given per tone as a differential level at the macro's pins in dBV
rms, for the worse of the two third-order products and of outI and outQ,
with each product referred to the pins by the gain at its own frequency.
The model (`siamesebiquad/model.py`) puts the cubic term of each input
pair's tanh at its opamp's input, with the tanh scale 2 Id / gm of one pair
device from the operating point at the corner, solves the network at both
tones, forms each opamp input's cube at the product's frequency and solves
again there. Its tone plans are in band at 1.9 and 2.1 MHz (products at 1.7
and 2.3 MHz; in polyphase mode complex tones with Q lagging I) and out of
band at 10 and 22 MHz (product at 2 MHz), where the polyphase tones sit on
the image side at -10 and -22 MHz so that the product lands at +2 MHz. The
model refuses a product outside the passband. The `model` bench prints the
four figures at each corner at the transistors' code (`signoff sim` of
`model` on the sources of commit b6708c8, extracted opamp):

| Corner | Polyphase in band | Lowpass in band | Polyphase out of band | Lowpass out of band | Tanh scale |
|---|---|---|---|---|---|
| tt | 28.43 dBV | 35.94 dBV | 50.49 dBV | 17.77 dBV | 134 mV |
| slow_cold | 26.77 dBV | 34.54 dBV | 48.99 dBV | 16.48 dBV | 104 mV |
| fast_hot | 29.17 dBV | 36.30 dBV | 50.84 dBV | 17.93 dBV | 161 mV |

The `twotone` bench (`siamesebiquad/twotone.py`) runs the tester's search at
tt and then two-tone transients of the whole macro at two levels 10 dB apart,
polyphase in band and lowpass out of band, side by side with the block runs
that feed the model at the same code. The upper level puts the largest opamp
output at 0.9 V (polyphase) or 0.45 V (lowpass) peak differential with the
tones in phase. The transients use reltol 1e-6, vntol 1 nV and a fixed step
of 1 ns (polyphase) or 0.25 ns (lowpass) that every step after settling must
take, settle 6 us or 1 us, and fit every multiple of the tones' common
frequency (100 kHz or 2 MHz) over whole periods by least squares on the
simulator's points. The intercept is read at the lower level, and the slope
between the levels must lie within 0.3 dB per dB of 3. On the sources of the
commit after b6708c8 (`signoff sim` of `twotone` at tt, code 13, extracted
opamp):

| Case | Upper level | Lower level | IM3 slope | Model | Transient wall time |
|---|---|---|---|---|---|
| polyphase, +1.9 and +2.1 MHz | 26.24 dBV | 26.92 dBV | 3.10 to 3.14 | 28.43 dBV | 212 s a level |
| lowpass, 10 and 22 MHz | 18.84 dBV | 19.08 dBV | 3.05 | 17.77 dBV | 107 to 112 s a level |

The tones sit at -9.8 and -19.8 dBV at the pins in band, and -10.8 and
-20.8 dBV out of band. The model reads 1.51 dB above the transistors in band
and 1.31 dB below out of band; the linear network agrees within 0.4 dB at
every opamp input, and the pair's cubic from a DC sweep within 5% of the
tanh, so the rest is nonlinearity the model does not carry (design notes).
The reference paper gives 1.7 and 3.3 dBV in band and 9.8 and 11.2 dBV out
of band. `make model-records` adds IIP3 over every code at each corner and
over 1000 mismatch samples at tt.

## Run time

The whole of `.ci/run` on a clean clone of commit 19de880 with an empty
HOME, alone on this machine (8 cores), took 11 min 60 s of wall time and
76.1 min of CPU time (4332.0 s user and 234.5 s system, `/usr/bin/time -v`)
and ended with exit status 0. `make signoff` writes each configuration's
share to `build/run-times.txt`:

| Configuration | Wall | CPU (user and system of its runs) |
|---|---|---|
| `signoff/siamesebiquad.toml` | 484 s | 53.2 min |
| `signoff/crossings.toml` | 192 s | 20.8 min |
| `signoff/opamp.toml` | 29 s | 1.6 min |

The `twotone` bench stands first in the macro's configuration, and its four
transients took 155, 157, 116 and 111 s in that run, side by side. The run
took 14 min less CPU time than the CI run of commit 802d212 (90.2 min, 14 min
24 s wall) with the `twotone` bench added, and every row's worst figure that both runs
give is the same; the machine's speed between the two runs was not measured.

The rest, about 15 s, is the unit tests and the layout with its extraction.
Two cores would need at least 45 min, half the CPU time. The six
`room_trim` runs took 65 to 155 s of wall time each in this run, with other
runs beside them. The whole run took 6.9 min more CPU time than the CI run
of commit b3fb474 (83.3 min) and the same wall time. signoff queues its
runs in the order of the rows. In the CI run of commit 97d6734 (17 min 45 s)
each `swing` run (a trim search and two 10 us transients, about 3 minutes)
started last and set the wall time of its configuration: at 398 s of the
macro's spec check (690 s in all) and at 107 s of the crossings' (320 s).
The swing rows now stand first among the project rows of both
configurations, with the `room_trim` rows after them. The CI run of commit
acf3d4b, with the low-Vt opamp, took 8 min 59 s; why the standard-device
opamp's runs take longer has not been broken down beyond the table below.
The trim tone now steps 2 ns instead of 1 ns (design notes).

Other runs, one ngspice thread each:

| Run | Time |
|---|---|
| one trim transient with the schematic opamp (an earlier session's opamp) | 10 s CPU |
| one trim transient with Magic's netlist, fingers unmerged (the same) | 100 s CPU |
| one trim tone run, extracted standard-device opamp, tt sample 5, code 12, alone (commit b276564) | 13.5 s wall, of which 7.6 s transient |
| the same at a 1 ns, 2 ns and 4 ns step, three side by side | 10.9 s, 7.0 s and 7.2 s wall |
| `signoff sim signoff/siamesebiquad.toml loopgain --corner slow_cold --samples 0`, four decks one after another (commit 2c4240e, other runs beside it) | 7 min 23 s, 445 s CPU |
| the same, one deck a position side by side (commit d47a197, other runs beside it) | 42 s and 60 s, 206 s and 218 s CPU |
| `swing` bench, one corner, extracted opamp (commit acf3d4b, two runs side by side) | 1 min 54 s and 2 min 0 s |
| one `swing` tone transient (10 us, 1 ns step), schematic (commit bb3e3a8) | 72 to 97 s |
| `make cm-mismatch-crossing`, 30 samples (timed at commit 2a167cc, the same opamp but for its cascodes and loads) | 16 s, 1.5 min CPU |

Magic's netlist has about 470 MOS fingers and 600 capacitors an opamp, and each
ngspice run then needs 1.9 GB; the merge brings the MOS to 54 instances an
opamp.

## Using it

The main job runs the tester trim search and the filter figures at typical:

    make trim

The tests are the unit tests of the trim procedure, the measurements, the
model and the datasheet scripts,
then the layout, its extraction, and the whole sign-off run of every
configuration in `signoff/` (the macro, the crossings and the drawn opamp).
`.ci/run` calls this command:

    make test

`make bench BENCH=loopgain CORNER=tt` runs one bench at one corner while
designing, and `make crossing BENCH=trimmed CORNER=ss_cold_low` the same at a
crossing. `make layout` draws the opamp and extracts it, and `make layout-png`
redraws `doc/opamp_layout.png` from it. `make blocks` runs the block benches
that no row uses (`opamp` on the schematic, `switches` and `integrator`) at one
corner, and `make cm-mismatch-crossing` runs the 30
mismatch samples of `cm_mismatch` at ss_cold_low. `make r6-check` runs
`loopgain` at tt on a copy whose CMFB compensation is removed from the
schematic and the layout. At commit 6540a3e that copy reads 24.0 degrees of
common-mode margin at tt against 68.1 with the compensation (the run of
b276564), so the row fails without it and the target ends in an error.
`make model-records` writes the model's long records to
`doc/model_records.md`, and `make datasheet RUN="name of the run"` makes the
datasheet's table and plots from the last sign-off runs in `build/signoff/`.

## What it needs

- `signoff`, the project's sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run
  ends in `SIGNOFF OPEN`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest, which `.ci/run` installs, and a Python
  with the `klayout` module (`$PYTHON_EXE`, else `.ci/run` installs it).
  `make datasheet` installs matplotlib for the plots.

## Files

| Path | Holds |
|---|---|
| `spice/` | one block a file: `opamp`, `bias`, `vcm_ref`, `trim_cap`, `tgate`, `ctrl` (leaf cells) and `integrator`, `channel`, `siamesebiquad` (levels) |
| `benches/` | ngspice testbenches and the shared bench fixture |
| `siamesebiquad/` | the tester trim search, the response and loop-gain measurements, the Python model, the command benches |
| `layout/` | the opamp's layout script, the finger merge, the picture script |
| `signoff/` | the macro, crossing and opamp configurations, the copies of the locked limits, the open items |
| `tests/` | pytest, the planted fault patches, test inputs in `tests/cases/` |
| `doc/` | the datasheet, its generator and plot scripts and plots, the design review table, the design notes, the model records, the layout picture |
