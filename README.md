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

The opamp is drawn (`layout/opamp.py`, 217.8 x 195.9 um, 42,657 um2) and every
row of `signoff/siamesebiquad.toml` simulates its extracted netlist in all
four positions, with Magic's fingers merged into instances of the finger's
width and a multiplier (`layout/merge_fingers.py`). The extracted column is
`signoff run signoff/siamesebiquad.toml` in the CI run of commit acf3d4b on a
clean clone on this machine. The schematic column is `signoff sim` of
`trimmed`, `loopgain` and `opamp` with `--schematic` on the sources of commit
6ea4255, whose circuits are those of acf3d4b; a row marked "not run" was not
run on the schematic. The datasheet (`doc/datasheet.md`) gives every row with
its corner. Corners are listed as tt / slow_cold / fast_hot. Both columns come
from the low-Vt opamp. The opamp on standard devices, drawn at commit 023769f,
has so far been run only through `signoff run signoff/opamp.toml`.

| Row | Limit | Schematic | Extracted opamp | Bench |
|---|---|---|---|---|
| image attenuation, nominal code 14 | at least 30 dB | not run | 36.38 dB (tt) | `function` |
| lowpass -3 dB frequency, nominal code 14 | 7.125 to 7.875 MHz | not run | 7.260 MHz (tt) | `function` |
| trim code found by the search | | 13 / 3 / 29 | 13 / 2 / 28 | `trimmed` |
| image attenuation after trim | at least 30 dB | 36.11 dB worst (tt) | 36.08 dB worst (slow_cold) | `trimmed` |
| image attenuation, 30 mismatch samples | at least 27 dB | not run | 35.37 dB worst (tt, sample 2) | `trimmed` |
| lowpass -3 dB frequency after trim | 7.125 to 7.875 MHz | 7.25 to 7.40 MHz | 7.40 to 7.54 MHz | `trimmed` |
| polyphase centre after trim | 1.9 to 2.1 MHz | 1.928 to 1.961 MHz | 1.956 to 1.988 MHz | `trimmed` |
| search error | at most 1 LSB | 0.44 LSB (tt) | 0.40 LSB (slow_cold) | `trimmed` |
| output offset I, Q (3 sigma, 30 samples) | at most 20 mV | not run | 15.70 mV, 13.59 mV | `offset` |
| opamp loop phase margin | at least 55 deg | 77.6 deg (fast_hot) | 75.7 deg (fast_hot) | `loopgain` |
| CMFB loop phase margin | at least 55 deg | 69.6 deg (fast_hot) | 69.7 deg (fast_hot) | `loopgain` |
| opamp alone in int2, polyphase (own row) | at least 55 deg | | 69.7 deg (fast_hot, `signoff/opamp.toml` in the same CI run) | `opamp_loop` |
| output common-mode error after start-up | at most 50 mV | not run | 3.40 mV (tt) | `startup` |
| the same, 30 mismatch samples at each corner (own row) | at most 50 mV | not run | 18.96 mV (tt, sample 1) | `cm_mismatch` |
| power, both channels | at most 16 mW | not run | 11.28 mW | `power` |
| input-referred noise (stretch) | at most 150 uV | not run | 117.6 uV | `noise` |
| model against transistors, image | at most 1.5 dB | | 0.23 dB worst (slow_cold) | `model` |

Image figures are the worse of outI and outQ, and the lowpass corner and
polyphase centre are read from the channel farther from its target. The
`model` row compares the Python model (`siamesebiquad/model.py`), fed by
block simulations at the corner, with the transistors at the code their own
search finds. The model's lowpass corner and polyphase centre run about 3%
below the transistors' (design notes).

At the crossings of `signoff/crossings.toml` (the same CI run, extracted
opamp) the search finds codes 27, 31 (saturated, 2.56 LSB short) and 0
(saturated, 0.72 LSB) at ff_lowv_hot, ss_cold_low and ff_hot_high, with the
lowpass corner at 7.65, 7.73 and 7.29 MHz, the polyphase centre at 2.012,
2.051 and 1.923 MHz, loop margins of 77.6 degrees or more, common-mode margins
of 70.2 degrees or more and a common-mode error of 3.3 mV or less. The rows
not met and the parts not built yet are in `signoff/pending`, which CI prints.

Schematic and extracted opamp side by side at the three corners:

| Figure | Schematic tt / slow_cold / fast_hot | Extracted tt / slow_cold / fast_hot |
|---|---|---|
| loaded GBW after trim (MHz) | 137.0 / 141.8 / 126.4 | 127.7 / 135.7 / 118.9 |
| opamp DC gain, 3 kOhm load (dB) | 69.3 / 72.0 / 65.0 | 69.3 / 72.0 / 65.1 |
| loop_pm (deg) | 83.6 / 88.6 / 77.6 | 81.0 / 85.1 / 75.7 |
| cm_loop_pm (deg) | 75.5 / 80.7 / 69.6 | 75.2 / 80.2 / 69.7 |
| image after trim (dB) | 36.11 / 36.20 / 36.15 | 36.21 / 36.08 / 36.12 |
| lp_f3db after trim (MHz) | 7.372 / 7.254 / 7.404 | 7.396 / 7.454 / 7.537 |
| pp_centre after trim (MHz) | 1.956 / 1.928 / 1.961 | 1.956 / 1.973 / 1.988 |

The schematic GBW and DC gain are from the `opamp` bench at the code each
corner trims to on the schematic (13, 3 and 29); the extracted ones are
printed by the `model` bench from `benches/model_blocks.sp` with the int1
lowpass load at the extracted run's codes (13, 2 and 28). The low-Vt opamp's
wiring capacitance was 2299 fF in all (`signoff run signoff/opamp.toml`, pex
figure). The opamp on standard devices has 4194 fF, and `opamp_loop` reads
60.0 deg at fast_hot, its worst corner, and up to 63.4 deg at the others, in
one `signoff run signoff/opamp.toml` of commit 023769f, which passed.

Records too long for CI use the model: `make model-records` writes
`doc/model_records.md`. Its figures are from commit b7eac61, with the opamp
before this repair, and have not been made again since. 1000 mismatch samples
at tt, each trimmed by the search on itself, gave 100% yield against both 27
and 30 dB (worst 35.38 dB).

### Common mode and tail headroom

The opamp's common-mode loop corrects a current error between its tails and
its loads through a lightly degenerated low-Vt error amplifier. The `opamp`
bench (schematic, commit 6ea4255, `make blocks` and the same bench from
`signoff/crossings.toml`) injects 1 uA into both stage-1 outputs and reads
the output shift, and it reads each tail's Vsd - Vdsat with the input common
mode 50 mV above vcm:

| Figure | tt | slow_cold | fast_hot | ss_cold_low | Before the repair (commit 2c4240e) |
|---|---|---|---|---|---|
| output shift for 1 uA (mV) | -1.86 | -1.93 | -1.85 | -1.59 | -13.46, -9.48, -13.78, -6.57 |
| correction against commit 2c4240e | 7.2x | 4.9x | 7.4x | 4.1x | |
| least tail margin, input 50 mV high (mV) | 325 | 139 | 484 | 119 | 202, -101, 417, -111 |
| DC gain, 3 kOhm loads (dB) | 69.3 | 72.0 | 65.0 | 71.5 | 70.0, 76.3, 61.9, 75.8 |

The input pair keeps at least 108 mV above saturation at every corner and
crossing (ff_lowv_hot is the least). Over mismatch, the output common-mode
error of each opamp (the `cm_mismatch` bench, extracted opamp, 30 samples,
one opamp's figure against the sample's vcm) spreads as follows:

| Corner | Worst sample of the four opamps | 3 sigma of one opamp, worst position | Mean | Run |
|---|---|---|---|---|
| tt | 18.96 mV | 16.1 mV | 2.6 mV | `cm_startup_mismatch` in the CI run of acf3d4b |
| slow_cold | 18.79 mV | 16.2 mV | 2.3 mV | the same |
| fast_hot | 18.79 mV | 16.6 mV | 2.1 mV | the same |
| ss_cold_low | 18.37 mV | 15.9 mV | 2.2 mV | `make cm-mismatch-crossing` at commit acf3d4b |

Every sample holds the locked 50 mV and each 3 sigma spread the plan's
25 mV. Before the repair one 30-sample run at tt read 21.2 to 108.7 mV
(commit b500044).

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the
project; each must fail the check named, and in the CI run of commit acf3d4b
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

With the drawn opamp extracted in all four positions (`signoff sim ... swing
--samples 0` at slow_cold and, from `signoff/crossings.toml`, at ss_cold_low,
commit acf3d4b, as `make blocks` runs them), the worse of outI and outQ:

| Corner | Code | Polyphase, +2 MHz | Lowpass, 1 MHz | Output, pp / lp | Wall time |
|---|---|---|---|---|---|
| slow_cold | 2 | -84.63 dB | -85.34 dB | 1.021 / 1.020 V | 1 min 54 s |
| ss_cold_low (crossings) | 31, saturated | -85.00 dB | -84.49 dB | 1.021 / 1.020 V | 2 min 0 s |

On the schematic of commit bb3e3a8, which had the turned Miller arrays but
the earlier standard-Vt devices, the same bench read -83.50 and -84.34 dB at slow_cold and
-82.26 and -82.83 dB at ss_cold_low, and again the same at ss_cold_low with the
maximum step halved (`SWING_MAX_STEP_NS=0.5`). With the Miller switches still
on `zp` it read -55.80 and -59.01 dB at ss_cold_low (design notes). The distortion left
is odd and rises much faster than the square of the level: at 1.02 V the
single-ended outputs come down to about 0.12 V at the cold corners, near the
0.15 V that the NMOS output stages need.

## Run time

The whole of `.ci/run` on a clean clone of commit acf3d4b, alone on this
machine (8 cores) with an empty HOME, took 8 min 59 s of wall time and
62.2 min of CPU time (`/usr/bin/time -v`). `make signoff` writes each
configuration's share to `build/run-times.txt`:

| Configuration | Wall | CPU (user and system of its runs) |
|---|---|---|
| `signoff/siamesebiquad.toml` (spec check 353 s, planted faults 47 s) | 401 s | 48.4 min |
| `signoff/crossings.toml` | 110 s | 12.2 min |
| `signoff/opamp.toml` | 20 s | 1.4 min |

The rest, about 8 s, is the unit tests and the layout with its extraction.
Two cores would need at least 31 min, half the CPU time. The CI run before
this repair (commit 3cc4fdf) took 25 min 20 s with 112.7 min of CPU time,
when `loopgain` ran its four decks one after another at each corner. It now
runs 20 decks a corner, up to eight at once, from one checked operating point
a mode and code, and stands first in both of its configurations.

Other runs, one ngspice thread each:

| Run | Time |
|---|---|
| one trim transient with the schematic opamp (an earlier session's opamp) | 10 s CPU |
| one trim transient with Magic's netlist, fingers unmerged (the same) | 100 s CPU |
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
that no row uses (`opamp`, `switches`, `integrator`, and `swing` at slow_cold
and at the ss_cold_low crossing), and `make cm-mismatch-crossing` runs the 30
mismatch samples of `cm_mismatch` at ss_cold_low. `make r6-check` runs
`loopgain` at tt on a copy whose CMFB compensation is removed from the
schematic and the layout. At commit acf3d4b that copy reads 27.7 degrees of
common-mode margin at tt against 75.2 with the compensation, so the row fails
without it and the target ends in an error.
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
