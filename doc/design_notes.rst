Design notes
============

Each entry is a failure met while building the first cut at transistor level,
with its cause and the fix. Figures are from the schematic, at tt unless a
corner is named, from single ``signoff sim`` runs of the bench named. Figures
of earlier versions of a block come from development runs of the same bench on
that version, whose outputs were not kept.

Opamp
-----

Input pair headroom
   The kit's ``pfet_01v8`` has a threshold near 1.0 V at tt and 1.1 V at
   slow_cold for lengths of 0.5 um and up, so a pair of ordinary length at
   vcm = 0.67 V would need its source above VDD at slow_cold. We use a
   1000/0.15 um pair per side in weak inversion, which leaves about 0.19 V for
   the single tail device rather than the 0.29 V the plan assumed.

First-stage gain
   A bare 0.15 um pair has gm/gds near 7 and gave about 41 dB of DC gain.
   A PMOS cascode on each pair drain, gate at vss, brings the opamp to
   70.5 dB (``opamp`` bench).

Noise
   The first cut gave 15 nV/rtHz at 1 MHz, mostly flicker noise of small
   6/1 um loads. The loads are now 16/2 um with 2.6 kOhm of degeneration, and
   the bench reads 5.7 nV/rtHz at tt and 7.3 nV/rtHz at fast_hot, which is
   still over the 7 nV/rtHz budget there.

Common-mode loop margin
   The larger loads put a pole near 40 MHz at ``cmfb`` and the CMFB margin
   fell to 36 to 53 degrees. The error amplifier pair is now degenerated
   between two tails, and 0.2 pF across each sensing resistor cancels the
   sense pole. In the filter, ``loopgain`` then read 54.98 degrees for int2 at
   slow_cold. The capacitors went from 0.2 to 0.3 pF and the degeneration
   from 9.5 to 18.7 kOhm, which gives 57.1 degrees there. At 35 kOhm the margin
   was 58.5 degrees, but the output common-mode error rose to 61 mV at
   fast_hot, over the 50 mV row, so 18.7 kOhm (39 mV) was kept.

Common-mode error
   With a plain diode at ``cmfb`` the output common mode moved by about
   25 mV for a 25% change in diode size. The diode is now a scaled copy of a
   load with its degeneration, and the error stays within 26 mV of vcm at the
   three corners.

Second stable state with every output at VDD
   With the outputs high, the filter resistors pull the inputs up, the pair
   and the loads turn off, and nothing lifts the first-stage outputs. At
   slow_cold the opamp stayed at VDD. A 2 uA PMOS bleed into each
   first-stage output turns the output devices on again. An earlier attempt
   that moved part of the error amplifier onto vcm kept the loads on with the
   outputs at VDD, which is another latched state, so it was dropped.

Loop margin at the worst position
   ``loopgain`` put the worst margin at int2 in polyphase mode at code 31
   (52 degrees at tt), not at code 0. A larger Cf raises the feedback factor
   and the crossover. The nulling resistors went from 510 to 800 Ohm, which
   raised that position to 59.7 degrees at the same crossover in a single
   ``loopgain`` deck. After the later Rz and CMFB changes it reads 57.9
   degrees at tt and 57.0 degrees at slow_cold in the CI run.

Rz against margin
   Raising the integrator Rz from 420 to 560 Ohm cancelled the integrator lag
   at code 14 but cost 3 degrees of loop margin, because Rz and the 1 pF or
   so of input-pair capacitance form a pole in the feedback factor near
   200 MHz. Rz is 480 Ohm as a compromise. A smaller input pair would ease
   both, and is left for the corner work.

Filter and trim
---------------

Lowpass corner with the ideal values
   With Rw, Ri and Rq from the ideal formulas, the lowpass corner at code 14
   came out at 7.26 MHz and the polyphase centre at 1.97 MHz, from the GBW
   term, the summing-node capacitance of the switches and the pair, and the
   1 kOhm source. The resistors were iterated at tt against the 90-degree
   frequency, the Q and the gain in lowpass mode and the centre and width in
   polyphase mode, so one code centres both.

Residual lag over the code range
   The phase lead is Rz times the switched-in capacitance, which spans 1.73:1
   over the code range, while the opamp lag hardly moves with the code. With
   one Rz the integrator phase error at 7.5 MHz is -34.7, -10.5 and +14.2 mrad
   at codes 0, 14 and 31 at tt (``integrator`` bench), so the 0.2 ns budget
   (about 10 mrad) cannot hold at every code of one corner. It only has to
   hold at the code each corner trims to, because Rz and the resistors track
   and the trim keeps R Cf constant. The ``trimmed`` runs at slow_cold
   (code 4) and fast_hot (code 29) carry that check.

Switches and capacitors
-----------------------

MIM plate size
   One 1.875 pF square would be 30.5 um on a side, over the 30 um limit of the
   kit's MIM. The fixed part of ``trim_cap`` is two 21.5 um plates.

Trim bit time constants
   Halving the switch width down to bit 0 gave 0.25 ns for the low bits at
   slow_cold, because narrow NMOS lose drive. Bits 1 and 0 use 2.5 and 1.5 um,
   and the worst bit is 0.17 ns.

Transmission gate PMOS
   With its body at VDD the PMOS half of ``tgate`` is off at vcm at every
   corner, so the NMOS sets the on-resistance (170 Ohm at tt, 251 Ohm at
   slow_cold) and the PMOS is kept at 2 um.

Benches and measurements
------------------------

Loop-gain formula
   The first ``loopgain`` run read 67 degrees at some positions and found no
   crossing at others. The current return ratio had been taken as the
   inverse of what Middlebrook's combination needs, which only went unnoticed
   on a test loop whose driver and load impedances were alike. A test loop
   with a 10 Ohm driver showed the error, and ``tests/test_loopgain.py`` now
   holds both.

Common-mode probe at the output pins
   A probe at the outputs reads about -130 dB of common-mode loop gain,
   because the sensing resistors sit inside the opamp. The common-mode probe
   opens the loop at ``cmfb``, between the error amplifier and the load gates.

Operating point
   Every deck's operating point converges only through ngspice's gmin
   stepping, which costs about 4 s a run. Node sets on the opamp outputs and
   summing nodes did not avoid it. It is left as it is for now.
