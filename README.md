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
row of `signoff/siamesebiquad.toml` simulates its extracted netlist, with
Magic's fingers merged (`layout/merge_fingers.py`), in all four positions.
The schematic column is one run of `signoff run signoff/siamesebiquad.toml` on
the working tree that became commit ff5efe7, before the opamp's wire loads left
its schematic and its `[[cell]]` entry was added. The extracted column is the
run of `.ci/run` on a clean clone of commit 6e190fa; where it says "see CI"
the figure is the one that run prints, and it was not copied here.

| Row | Limit | Schematic | Extracted opamp | Bench |
|---|---|---|---|---|
| image attenuation, nominal code 14 | at least 30 dB | 36.43 dB (tt) | 36.56 dB (tt, `signoff sim`) | `function` |
| lowpass -3 dB frequency, nominal code 14 | 7.125 to 7.875 MHz | 7.315 MHz (tt) | 7.343 MHz (tt, `signoff sim`) | `function` |
| trim code found by the search | | 13, 3, 27 | 12 at tt (`signoff sim`) | `trimmed` |
| image attenuation after trim | at least 30 dB | 36.06 dB worst (fast_hot) | see CI | `trimmed` |
| image attenuation, 30 mismatch samples | at least 27 dB | 35.41 dB worst | see CI | `trimmed` |
| lowpass -3 dB frequency after trim | 7.125 to 7.875 MHz | 7.36 to 7.70 MHz | 7.627 MHz at tt (`signoff sim`), see CI | `trimmed` |
| polyphase centre after trim | 1.9 to 2.1 MHz | 1.934 to 2.016 MHz | 1.991 MHz at tt (`signoff sim`), see CI | `trimmed` |
| search error | at most 1 LSB | 0.45 LSB (slow_cold) | see CI | `trimmed` |
| output offset I, Q (3 sigma, 30 samples) | at most 20 mV | 8.8 mV, 12.6 mV | see CI | `offset` |
| opamp loop phase margin | at least 55 deg | 69.8 deg (fast_hot) | see CI | `loopgain` |
| CMFB loop phase margin | at least 55 deg | 70.4 deg (fast_hot) | see CI | `loopgain` |
| opamp alone in int2, polyphase (own row) | at least 55 deg | | 71.5 deg at tt (`signoff sim`), see CI | `opamp_loop` |
| output common-mode error after start-up | at most 50 mV | 32.8 mV (slow_cold) | see CI | `startup` |
| power, both channels | at most 16 mW | 10.37 mW | see CI | `power` |
| input-referred noise (stretch) | at most 150 uV | 117.6 uV | see CI | `noise` |
| model against transistors | at most 1.5 dB | not built yet | | `model` |

Image figures are the worse of outI and outQ, and the lowpass corner and
polyphase centre are read from the channel farther from its target. The
crossings are rows of `signoff/crossings.toml`; on the schematic (one
`trimmed` run each and one `signoff run` of that configuration, before the
last re-centring for loopgain and startup) the search finds codes 26, 31
(saturated, 3.6 LSB short) and 0 (saturated, 1.7 LSB short) at ff_lowv_hot,
ss_cold_low and ff_hot_high, with the lowpass corner at 7.81, 7.81 and
7.38 MHz, the polyphase centre at 2.042, 2.059 and 1.923 MHz, loop margins of
65.2 degrees or more and common-mode margins of 63.9 degrees or more. The
rows that are not met and the parts not built yet are in `signoff/pending`,
which CI prints.

The opamp's loaded GBW (gain times frequency at 10 MHz, `opamp` bench with
`--at code=N` at the code the search finds) is 130.1, 140.4 and 115.0 MHz at
tt, slow_cold and fast_hot on the schematic (codes 12, 2 and 27 of an earlier
centring), within 15% of the typical value. Its wiring capacitance is
2456 fF in all (`signoff run` of the cell, pex figure).

## Run time

Measured on this machine (8 cores), one ngspice thread a run.

| Run | CPU time |
|---|---|
| one trim transient with the schematic opamp | 10 s |
| one trim transient with Magic's netlist, fingers unmerged | 100 s |
| one `trimmed` point, extracted and merged | 50 s |
| the `function` deck | 13 s |

Magic's netlist has about 470 MOS fingers and 600 capacitors an opamp, and each
ngspice run then needs 1.9 GB; the merge brings the MOS to 54 an opamp. The
whole CI run is measured in the closing records of the CI run itself.

## Using it

The main job runs the tester trim search and the filter figures at typical:

    make trim

The tests are the unit tests of the trim procedure and the measurements,
then the layout, its extraction, and the whole sign-off run of every
configuration in `signoff/` (the macro, the crossings and the drawn opamp).
`.ci/run` calls this command:

    make test

`make bench BENCH=loopgain CORNER=tt` runs one bench at one corner while
designing, and `make crossing BENCH=trimmed CORNER=ss_cold_low` the same at a
crossing. `make layout` draws the opamp and extracts it, and `make layout-png`
redraws `doc/opamp_layout.png` from it. `make blocks` runs the block benches that no row uses (`opamp`,
`switches`, `integrator`), and `make r6-check` runs `loopgain` at tt on a copy
whose CMFB compensation is removed from the schematic and the layout. That run is expected to miss the
common-mode margin row, so the target ends with an error.

## What it needs

- `signoff`, the project's sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run
  ends in `SIGNOFF OPEN`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest, which `.ci/run` installs, and a Python
  with the `klayout` module (`$PYTHON_EXE`, else `.ci/run` installs it).

## Files

| Path | Holds |
|---|---|
| `spice/` | one block a file: `opamp`, `bias`, `vcm_ref`, `trim_cap`, `tgate`, `ctrl` (leaf cells) and `integrator`, `channel`, `siamesebiquad` (levels) |
| `benches/` | ngspice testbenches and the shared bench fixture |
| `siamesebiquad/` | the tester trim search, the response and loop-gain measurements, the command benches |
| `layout/` | the opamp's layout script, the finger merge, the picture script |
| `signoff/` | the macro, crossing and opamp configurations, the copies of the locked limits, the open items |
| `tests/` | pytest, the planted fault patches, test inputs in `tests/cases/` |
| `doc/` | the design review table, the design notes, the layout picture |
