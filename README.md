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

The opamp is drawn (`layout/opamp.py`, 217.8 x 182.4 um, 39,717 um2) and every
row of `signoff/siamesebiquad.toml` simulates its extracted netlist in all
four positions, with Magic's fingers merged into instances of the finger's
width and a multiplier (`layout/merge_fingers.py`). The extracted column is
`signoff run signoff/siamesebiquad.toml` at commit b7eac61 on this machine.
The schematic column is `signoff sim` of `trimmed`, `loopgain` and `opamp`
with `--schematic` on the sources of commit b500044, whose circuits are those
of b7eac61; a row marked "not run" was not run on the schematic at those
sources. The datasheet (`doc/datasheet.md`) gives every row with its corner.

| Row | Limit | Schematic | Extracted opamp | Bench |
|---|---|---|---|---|
| image attenuation, nominal code 14 | at least 30 dB | not run | 36.44 dB (tt) | `function` |
| lowpass -3 dB frequency, nominal code 14 | 7.125 to 7.875 MHz | not run | 7.320 MHz (tt) | `function` |
| trim code found by the search | | 13, 3, 28 | 13, 3, 27 | `trimmed` |
| image attenuation after trim | at least 30 dB | 36.11 dB worst (fast_hot) | 36.08 dB worst (fast_hot) | `trimmed` |
| image attenuation, 30 mismatch samples | at least 27 dB | not run | 35.28 dB worst (tt, sample 8) | `trimmed` |
| lowpass -3 dB frequency after trim | 7.125 to 7.875 MHz | 7.32 to 7.56 MHz | 7.36 to 7.71 MHz | `trimmed` |
| polyphase centre after trim | 1.9 to 2.1 MHz | 1.932 to 1.989 MHz | 1.932 to 2.017 MHz | `trimmed` |
| search error | at most 1 LSB | 0.40 LSB (tt) | 0.46 LSB (slow_cold) | `trimmed` |
| output offset I, Q (3 sigma, 30 samples) | at most 20 mV | not run | 8.07 mV, 10.45 mV | `offset` |
| opamp loop phase margin | at least 55 deg | 69.4 deg (fast_hot) | 68.5 deg (fast_hot) | `loopgain` |
| CMFB loop phase margin | at least 55 deg | 74.4 deg (slow_cold) | 73.6 deg (slow_cold) | `loopgain` |
| opamp alone in int2, polyphase (own row) | at least 55 deg | | 68.5 deg (fast_hot, `signoff/opamp.toml` run at b7eac61) | `opamp_loop` |
| output common-mode error after start-up | at most 50 mV | 14.6 mV (tt only) | 15.7 mV (tt) | `startup` |
| power, both channels | at most 16 mW | not run | 11.24 mW | `power` |
| input-referred noise (stretch) | at most 150 uV | not run | 119.7 uV | `noise` |
| model against transistors, image | at most 1.5 dB | | 0.18 dB worst (slow_cold) | `model` |

Image figures are the worse of outI and outQ, and the lowpass corner and
polyphase centre are read from the channel farther from its target. The
`model` row compares the Python model (`siamesebiquad/model.py`), fed by
block simulations at the corner, with the transistors at the code their own
search finds. The model's lowpass corner and polyphase centre run about 3%
below the transistors' (design notes).

At the crossings of `signoff/crossings.toml` (run at commit b7eac61,
extracted opamp) the search finds codes 26, 31 (saturated, 3.39 LSB short) and
0 (saturated, 1.58 LSB short) at ff_lowv_hot, ss_cold_low and ff_hot_high, with
the lowpass corner at 7.82, 7.80 and 7.39 MHz, the polyphase centre at 2.043,
2.057 and 1.924 MHz, loop margins of 63.4 degrees or more, common-mode margins
of 63.4 degrees or more and a common-mode error of 18.6 mV or less. The rows
not met and the parts not built yet are in `signoff/pending`, which CI prints.

Schematic and extracted opamp side by side at the three corners:

| Figure | Schematic tt / slow_cold / fast_hot | Extracted tt / slow_cold / fast_hot |
|---|---|---|
| loaded GBW after trim (MHz) | 138.7 / 148.0 / 123.1 | 128.8 / 138.1 / 115.4 |
| opamp DC gain, 3 kOhm load (dB) | 70.0 / 76.3 / 61.9 | 70.0 / 76.3 / 62.1 |
| loop_pm (deg) | 72.5 / 75.5 / 69.4 | 71.2 / 74.2 / 68.5 |
| cm_loop_pm (deg) | 78.6 / 74.4 / 76.8 | 79.1 / 73.6 / 77.2 |
| image after trim (dB) | 36.16 / 36.24 / 36.11 | 36.26 / 36.34 / 36.08 |
| lp_f3db after trim (MHz) | 7.426 / 7.324 / 7.563 | 7.458 / 7.357 / 7.706 |
| pp_centre after trim (MHz) | 1.958 / 1.932 / 1.989 | 1.957 / 1.932 / 2.017 |

The schematic GBW and DC gain are from the `opamp` bench at the code each
corner trims to (13, 3 and 28); the extracted ones are printed by the `model`
bench from `benches/model_blocks.sp` with the int1 lowpass load at the
extracted run's codes (13, 3 and 27). The opamp's wiring capacitance is
2456 fF in all (`signoff run signoff/opamp.toml`, pex figure).

Records too long for CI use the model: `make model-records` writes
`doc/model_records.md` (commit b7eac61). 1000 mismatch samples at tt, each
trimmed by the search on itself, give 100% yield against both 27 and 30 dB
(worst 35.38 dB). Over the whole code range the untrimmed image falls to
31.6, 23.2 and 25.9 dB at tt, slow_cold and fast_hot at the far ends of the
array.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the
project; each must fail the check named, and in the runs at commit b7eac61
each did.

| Patch | Slip | Caught by |
|---|---|---|
| `rc_polarity.patch` | the Q second integrator takes +I through Rc | `function_image` (outQ) |
| `trim_cap_fixed_plate.patch` | one of the two fixed plates of `trim_cap` left out | `trim_converged`; the `model` bench's `cf_fixed_ff` falls from 1967 to 1029 fF at tt |
| `miller_switch_short.patch` | the riser of each Miller bit's switch gate stops on the complement's trunk in the layout | LVS of `signoff/opamp.toml` |

The `cf_fixed_ff` figures are from `benches/model_blocks.sp` run at tt with
the extracted opamp, with and without the patch, outside signoff.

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

Figures on the schematic at commit bb3e3a8 (`signoff sim ... swing
--schematic`), the worse of outI and outQ, which agree within 0.01 dB:

| Corner | Code | Polyphase, +2 MHz | Lowpass, 1 MHz | Output, pp / lp | Wall time |
|---|---|---|---|---|---|
| slow_cold | 3 | -83.50 dB | -84.34 dB | 1.021 / 1.020 V | 2 min 56 s |
| ss_cold_low (crossings) | 31, saturated | -82.26 dB | -82.83 dB | 1.021 / 1.020 V | 2 min 45 s |

With the maximum step halved (`SWING_MAX_STEP_NS=0.5`, which can only make
the step finer) the ss_cold_low figures are again -82.26 and -82.83 dB, and
with the old Miller wiring again -55.80 and -59.01 dB (design notes). The
distortion is odd (HD2 below -140 dB) and rises much faster than the square of
the level. At 1.02 V the single-ended outputs come down to 0.116 V at
ss_cold_low and 0.130 V at slow_cold, near the 0.15 V that the NMOS output
stages need. The bench's polyphase deck at ss_cold_low, run by hand with its
drive scaled to 0.86 V peak differential out, reads -92.5 dB (HD3 -93.8 dB).

## Run time

Measured on this machine (8 cores), one ngspice thread a run. The two
single-transient figures are from development runs of an earlier session on
the opamp of that time, whose outputs were not kept; the others are from the
runs at commit b7eac61 named above.

| Run | Time |
|---|---|
| one trim transient with the schematic opamp | 10 s CPU |
| one trim transient with Magic's netlist, fingers unmerged | 100 s CPU |
| `signoff run signoff/siamesebiquad.toml`, spec check, alone on the machine | 825 s |
| the same run's planted faults (two) | 139 s |
| `make model-records` (three corners, 1000 samples at tt), after the layout | 30 s |
| `signoff sim signoff/siamesebiquad.toml loopgain --corner slow_cold --samples 0`, four decks one after another (commit 2c4240e) | 7 min 23 s, 445 s CPU |
| the same, one deck a position side by side from a shared operating point (two runs) | 42 s and 60 s, 206 s and 218 s CPU |
| `swing` bench, one corner, schematic, commit bb3e3a8: trim search, then both modes side by side | 2 min 45 s to 2 min 56 s |
| one `swing` tone transient (10 us, 1 ns step), schematic, commit bb3e3a8 | 72 to 97 s |

Magic's netlist has about 470 MOS fingers and 600 capacitors an opamp, and each
ngspice run then needs 1.9 GB; the merge brings the MOS to 54 instances an
opamp.

The whole of `.ci/run` on a clean clone of commit 3cc4fdf took 25 min 20 s on
8 cores, with 112.7 min of CPU time. Two cores would need at least 56 min,
half the CPU time. The macro's spec check dominates (1019 s in that run): the
trim search with its 30 mismatch samples, and the `loopgain` runs, which then
went one after another at each corner. The crossings took 325 s, the macro's
planted faults 109 s and the opamp's configuration about a minute.

`loopgain` now runs 20 decks at each corner, up to eight at once, and stands
first in both of its configurations. The two `loopgain` rows in the table
above are single runs made while other work ran ngspice on the same machine
(up to eight runs beside the old one for part of its time, two and five
beside the new ones), so they are indicative only. No CI run has been timed with the
change yet.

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
redraws `doc/opamp_layout.png` from it. `make blocks` runs the block benches that no row uses (`opamp`,
`switches`, `integrator`, and `swing` at slow_cold and at the ss_cold_low crossing), and `make r6-check` runs `loopgain` at tt on a copy
whose CMFB compensation is removed from the schematic and the layout. On the
extracted opamp that copy reads 62.5 degrees of common-mode margin against
79.1 with the compensation (commit b500044), so the row still holds there.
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
