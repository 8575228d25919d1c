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

Every figure below is from the schematic (transistor level with estimated
wire loads, no layout yet).

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| image attenuation, nominal code 14 | at least 30 dB | 36.17 dB | tt | `function` |
| lowpass -3 dB frequency, nominal code 14 | 7.125 to 7.875 MHz | 7.499 MHz | tt | `function` |
| trim code found by the tester search | | 14, 4, 29 | tt, slow_cold, fast_hot | `trimmed` |
| image attenuation after trim | at least 30 dB | 36.04 to 36.24 dB | worst at fast_hot | `trimmed` |
| image attenuation after trim, 30 mismatch samples | at least 27 dB | 35.65 dB worst | tt, sample 2 | `trimmed` |
| lowpass -3 dB frequency after trim | 7.125 to 7.875 MHz | 7.32 to 7.70 MHz | 7.70 at fast_hot | `trimmed` |
| polyphase centre after trim | 1.9 to 2.1 MHz | 1.966 to 2.041 MHz | 2.041 at fast_hot | `trimmed` |
| search error | at most 1 LSB | 0.38 LSB | fast_hot | `trimmed` |
| output offset I, Q (3 sigma, 30 samples) | at most 20 mV | 8.8 mV, 10.8 mV | tt | `offset` |
| opamp loop phase margin | at least 55 deg | 56.99 deg | slow_cold, int2 polyphase code 31 | `loopgain` |
| CMFB loop phase margin | at least 55 deg | 57.12 deg | slow_cold | `loopgain` |
| output common-mode error after start-up | at most 50 mV | 39.3 mV | fast_hot | `startup` |
| power, both channels | at most 16 mW | 9.52 mW | tt | `power` |
| input-referred noise, 10 kHz to 7.5 MHz (stretch) | at most 150 uV | 121.4 uV | tt | `noise` |
| model against transistors | at most 1.5 dB | not built yet | | `model` |

All of these come from one CI run of `signoff run signoff/siamesebiquad.toml`
on the design of commit d584b2b, on the schematic. Image figures are the worse
of outI and outQ, and the lowpass corner and polyphase centre are read from the
channel farther from its target. The rows that are not met, and the parts not
built yet, are listed in `signoff/pending`, which CI prints.

## Run time

Measured on this machine (8 cores) for commit d584b2b, one ngspice thread a
run.

| Run | CPU time |
|---|---|
| one trim transient (0.9 us of the whole macro) | 10 s |
| one AC sweep of the whole macro, 248 points | 0.7 s, after 4.3 s to load the models and find the operating point |
| the `function` deck (two operating points, three AC sweeps) | 13 s |
| one `trimmed` point (five or six transients and one `function` deck) | about 65 s |
| one `loopgain` corner (four decks, 64 AC sweeps) | about 4 min |
| the whole `signoff run` | 55 min of CPU, 9.4 min on 8 cores |

On 2 cores the whole run should take about 30 minutes. The 33 `trimmed` points
(3 corners and 30 samples) take about 36 CPU minutes and dominate, followed by
`loopgain`. Every operating point converges only through gmin stepping, which
costs about 4 s a deck.

## Using it

The main job runs the tester trim search and the filter figures at typical:

    make trim

The tests are the unit tests of the trim procedure and the measurements,
then the whole sign-off run. `.ci/run` calls this command:

    make test

`make bench BENCH=loopgain CORNER=tt` runs one bench at one corner while
designing. `make blocks` runs the block benches that no row uses (`opamp`,
`switches`, `integrator`), and `make r6-check` runs `loopgain` at tt on a copy
whose CMFB compensation is removed. That run is expected to miss the
common-mode margin row, so the target ends with an error.

## What it needs

- `signoff`, the project's sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run
  ends in `SIGNOFF OPEN`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest, which `.ci/run` installs.

## Files

| Path | Holds |
|---|---|
| `spice/` | one block a file: `opamp`, `bias`, `vcm_ref`, `trim_cap`, `tgate`, `ctrl` (leaf cells) and `integrator`, `channel`, `siamesebiquad` (levels) |
| `benches/` | ngspice testbenches and the shared bench fixture |
| `siamesebiquad/` | the tester trim search, the response and loop-gain measurements, the command benches |
| `signoff/` | the configuration, the copy of the locked limits, the open items |
| `tests/` | pytest, the planted fault patches, test inputs in `tests/cases/` |
| `doc/` | the design review table and the design notes |
