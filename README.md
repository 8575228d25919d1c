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
wire loads, no layout yet), from the run named beside it. "CI run" is
`signoff run signoff/siamesebiquad.toml` as `.ci/run` calls it.

RESULTS_TABLE

## Using it

The main job runs the tester trim search and the filter figures at typical:

    make trim

The tests are the unit tests of the trim procedure and the measurements,
then the whole sign-off run. `.ci/run` calls this command:

    make test

`make bench BENCH=loopgain CORNER=tt` runs one bench at one corner while
designing.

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
