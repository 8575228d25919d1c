Design review
=============

The plan was reviewed before design work by reading and by arithmetic on small
network models of its values; no circuit was simulated for the review. A second
reading of the plan and the specification added the cases S1 and S2. Each
finding below was fixed in the plan or in the design, and no limit was eased.
The last column names the test or run that covers it, and the notes under the
table say what each run has shown so far.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A finite-GBW opamp adds Gsum/(2 pi GBW) across each Cf. That is about
       +16% at lowpass int1 and +5% at int2 but only +2.5% and +1.7% in
       polyphase mode, so a lowpass trim would leave the polyphase centre near
       2.2 MHz and the lowpass corner at the edge of its window.
     - high
     - Lowpass resistors scaled per summing node for the GBW term and the
       summing-node capacitance, so that one code centres both modes at tt;
       loaded GBW held within 15% of 150 MHz.
     - ``function`` and ``trimmed`` at tt; ``opamp`` bench (``gbw_mhz``).
   * - R2
     - The lowpass Q came out 6 to 10% high from the int1/int2 asymmetry of R1,
       Rz sized for Cnom, the summing-node capacitance and switch resistance,
       which moves the -3 dB point after trim to about 8 MHz.
     - high
     - Rq compensated for the asymmetry, Rz sized with Cin, Q budget counts all
       four terms.
     - ``trimmed`` (``lp_f3db_mhz``); ``integrator`` bench at codes 0, 14, 31.
   * - R3
     - Bits switched at the summing node and parked at vcm put Rz in series
       with the whole array, so the lead was Rz x 1.3 Cnom at every code and
       int2 lost phase margin in polyphase mode at code 0.
     - high
     - ``trim_cap`` with every top plate on ``out``, on bits to the bus ``x``,
       off bits shorted back to ``out``, and Rz from ``x`` to the summing node.
     - ``integrator`` bench; ``loopgain`` per position at codes 0 and 31.
   * - R4
     - Clearing a bit whenever the lag exceeds 90 degrees ends up to one whole
       step from the target, 2.4% at code 0.
     - high
     - The search ends by measuring the next code up and keeping the nearer.
     - ``tests/test_trim.py`` (crossings at k+0.2 and k+0.8, both orders);
       ``trimmed`` (``trim_error_lsb``).
   * - R5
     - With CMFB on the output stage alone, the first-stage common mode is a
       difference of two currents, and a 2% imbalance moves the output current
       by a factor of five or cuts it off.
     - high
     - The CMFB error amplifier drives the first-stage NMOS loads at ``cmfb``;
       output PMOS sources biased from the local diode.
     - ``opamp`` bench (``stage1_cm_v``, ``iout_p_ua``, ``iout_n_ua``);
       ``power``; ``startup``; ``loopgain`` (``pm_cm_deg``).
   * - R6
     - A common-mode probe at the output pins leaves the CMFB loop closed inside
       the opamp, so it finds no crossing or measures another loop.
     - high
     - The common-mode Tian probe opens the loop at the net ``cmfb``.
     - ``loopgain``; ``make r6-check`` (loopgain on a copy with the CMFB
       compensation removed).
   * - R7
     - The margin was sized at lowpass int1, but int2 in polyphase mode at
       code 0 with the bench load is the worst position.
     - medium
     - Margin budget at every position, both modes, codes 0 and 31.
     - ``loopgain`` prints every position's margin.
   * - R8
     - At fast_hot the array had under one code to spare at the top.
     - medium
     - Resistors centred on the corner spread with two codes spare at each end;
       the res-low/cap-low and res-high/cap-high crossings are run.
     - ``trimmed`` at slow_cold and fast_hot (``trim_code``,
       ``trim_saturated``); ``trimmed`` at the crossings of
       ``signoff/crossings.toml``.
   * - R9
     - The drawn opamp's configuration had no locked limits of its own.
     - low
     - Its limits are locked when the layout step starts.
     - ``signoff/opamp.toml`` includes the locked ``signoff/opamp.limits.toml``
       (DRC, LVS, ``opamp_loop``).
   * - R10
     - With the 1 kOhm bench source the thermal noise is near 155 uVrms, not
       135, before flicker noise.
     - low
     - Noise budget counts the source; the stretch row is marginal.
     - ``noise`` at tt.
   * - S1
     - A second stable state with every opamp output at VDD: the resistors hold
       the input gates high, the PMOS pair is off, and the CMFB can only turn
       the NMOS loads off. One supply ramp need not find it.
     - high
     - A start-up path in ``opamp`` raises the first-stage outputs when the
       pair is off; ``startup`` also pulls every input to VDD for 2 us after
       power-up and checks recovery, in both modes.
     - ``startup`` (``cm_error_*`` per mode and event); ``opamp`` bench
       (``startup_cm_error_mv``).
   * - S2
     - The image and frequency figures did not say which output they judge,
       so a Q channel with a 6% gain error could pass on outI alone.
     - medium
     - ``image_db`` is the worse of outI and outQ, never the complex
       component, and the lowpass corner and polyphase centre come from the
       channel farther from its target.
     - ``tests/test_response.py`` (worse channel in both orders); ``function``
       and ``trimmed`` print both channels, and ``siamesebiquad/model.py``
       computes its figures with the same functions; ``tests/test_model.py``.
   * - D0
     - The first opamp's loaded GBW ran from 121 to 238 MHz over the corners
       and crossings, which failed both loop margins, the lowpass corner and
       the polyphase centre at the crossings and left 2 degrees for extraction.
     - high
     - GBW held after trim (D1); 60 degrees in both loops on the schematic at
       every position, both modes, codes 0 and 31, at the corners and
       crossings.
     - ``loopgain`` in ``signoff/siamesebiquad.toml`` and
       ``signoff/crossings.toml``; ``opamp_loop`` in ``signoff/opamp.toml``.
   * - D1
     - A GBW that tracks 1/(Rs Cc) of the passives is not fixed after trim
       unless Cc is trimmed with Cf.
     - high
     - Miller capacitors as a 0.8 replica of ``trim_cap`` on the same code,
       and a tail current in proportion to T/R from a local weak-inversion
       generator, so gm follows 1/R (another way than the plan's degeneration,
       which failed offset, noise and the common-mode margin; see the design
       notes).
     - ``opamp`` bench (``gbw_mhz``) with ``--at code=N`` at the code each
       corner trims to; the ``model`` bench prints the extracted opamp's GBW.
   * - D2
     - Split tails put their current mismatch into the offset.
     - high
     - No split tails in the final design: the pair has one tail.
     - ``offset`` with 30 samples.
   * - D3
     - The common-mode probe moved every gate on ``cmfb`` whose first
       terminal is not ``cmfb``, so an extracted diode finger written source
       first would be moved too.
     - high
     - A gate moves only when neither drain nor source is ``cmfb``, and the
       moved and kept widths must equal the schematic's loads and diode.
     - ``tests/test_loopgain.py`` (diode written source first, fingers in both
       orders, wrong widths); ``loopgain`` on the extracted opamp; ``make
       r6-check`` patches the schematic and the layout.
   * - D4
     - The trim centring left out the GBW term and the spread of the small
       unit plates.
     - medium
     - Resistors re-centred from the codes at the three corners and the two
       passive crossings.
     - ``trimmed`` in both configurations; the passive crossings stay in
       ``signoff/pending`` with their arithmetic.
   * - D5
     - A split-source PMOS pair cannot share one n-well.
     - medium
     - The main pair has one tail and its well on it; the common-mode pair keeps
       its well on the centre tap of its degeneration. Both wells later moved to
       vdd (T1).
     - LVS in ``signoff/opamp.toml``.
   * - D6
     - The output common mode sat 34 to 39 mV from vcm from a current-ratio
       error at ``cmfb``.
     - medium
     - Loads in whole diode units, bleeds drawn from the tail, every mirror
       drawn in one finger width, a wider error-amplifier pair and a smaller
       load degeneration (design notes).
     - ``startup`` at the corners and crossings; one 30-sample ``startup`` at
       tt (open item under mismatch).
   * - T1
     - At ss, 1.71 V, -40 C the tails have 116 to 150 mV of Vsd against about
       110 mV of saturation voltage, so an input common mode raised by the
       previous integrator's common-mode error takes them out of saturation
       and GBW falls.
     - high
     - Low-Vt input and error-amplifier pairs, the main pair's well on vdd for
       its headroom at fast_hot; the budget at 50 mV of input shift (U2).
     - ``opamp`` bench, ``tail_margin_mv``, at slow_cold and ss_cold_low
       (schematic).
   * - T2
     - The output common mode under mismatch (21.2 to 108.7 mV over 30 samples
       at tt) exceeds the locked 50 mV, because each current error between the
       tails and the loads passes through the error amplifier's 12.5 kOhm
       degeneration.
     - high
     - About 0.3 kOhm of degeneration with the crossover set by the CMFB
       capacitors and the Miller arrays, a low-Vt error amplifier and loads;
       at least four times the correction at every corner and crossing.
     - ``opamp`` bench, ``cm_shift_mv_per_ua``; the project row
       ``cm_startup_mismatch`` (30 samples at each locked corner);
       ``make cm-mismatch-crossing`` (30 samples at ss_cold_low, recorded).
   * - T3
     - The model reads Cf out of the driven plate and counts some bus wiring
       twice, so its frequencies sit about 3% below the transistors'.
     - medium
     - Cf read into the bus through a 0 V source, each capacitance counted
       once.
     - The ``model`` bench prints ``lp_f3db_error_pct`` and
       ``pp_centre_error_pct``; project rows ``model_lp_f3db_error`` and
       ``model_pp_centre_error`` (within 1% at every corner).
   * - T4
     - The tester trims at one temperature, and no run shows that a part
       trimmed at 27 C stays within 5% over -40 to 85 C.
     - medium
     - A budget for trim at 27 C and operation at -40 and 85 C.
     - The ``room_trim`` bench; project rows ``lp_f3db_room_trim`` and
       ``pp_centre_room_trim`` at every corner of both configurations; the
       datasheet's table of the trim at 27 C.
   * - T5
     - The Miller arrays switched their bits on ``zp`` with NMOS switches,
       which open near the top of the swing.
     - high
     - The arrays turned round, so that the switches sit on the stage-1
       outputs.
     - The ``swing_thd`` row at slow_cold and the crossing rows at
       ss_cold_low and ff_lowv_hot, each at its own code (extracted opamp).
   * - U1
     - ``loopgain`` ran its four decks one after another, about 5 minutes each
       at slow_cold, which set CI's wall time and would pass the 600 s limit
       with the cascade.
     - high
     - One deck a mode, code and position, side by side from a checked shared
       operating point, sweeps around the crossovers only, the bench first in
       its configurations.
     - The README's run-time table, from the CI run it names.
   * - U2
     - A tail budget at 110 mV of input shift would need vcm near 0.575 V and
       cut the linear swing to 0.85 V peak differential.
     - high
     - The tail budget at the locked 50 mV of shift, and a swing budget of
       1.0 V peak differential at every corner.
     - ``opamp`` bench, ``tail_margin_mv``; the ``swing`` bench.
   * - U3
     - The weak nonlinearity sits in the input pairs, whose input grows as
       f/GBW, so an in-band fit under-predicts the out-of-band IM3.
     - high
     - The tanh term at each opamp input in the model, and a transistor
       two-tone run out of band.
     - The ``twotone`` bench at tt and the ``iip3_model_error`` row; the
       ``model`` bench's four IIP3 rows at every corner (below).
   * - U4
     - Default tolerances would let the IM3 slope measure solver error.
     - medium
     - Tight tolerances, whole cycles, a DFT with a pytest on a known cubic.
     - The ``swing`` bench and the ``twotone`` bench, whose fit has a pytest
       on a known cubic (``tests/test_twotone.py``); the ``iip3_im3_slope``
       row.
   * - U5
     - A second section with the first section's Ri has 1.3 dB of lowpass
       gain, and the first int1 then drives 2.5 kOhm.
     - medium
     - The second section's Ri equal to its Rw, and the DC-gain budget at
       2.5 kOhm.
     - Not built yet, listed as ``cascade_biquad`` in ``signoff/pending``.
   * - V1
     - The low-Vt pair's threshold mismatch is about 1.9 times the standard
       device's, which gives 1.41 mV of input offset an opamp, 16 mV of
       output offset at 3 sigma in the pair and about 22 mV in the cascade.
       The model types the standard coefficient and an old pair size.
     - high
     - Standard devices only, input offset sigma at most 1.0 mV an opamp,
       the model's offset from the kit's coefficients and the drawn sizes.
     - The ``lp_offset_i`` and ``lp_offset_q`` rows against the 11.4 mV
       budget; ``make offset-split`` (recorded in the design notes); the
       ``model`` bench's ``model_offset_mv`` beside the ``offset`` bench's
       figure in the README.
   * - V2
     - A part trimmed at 27 C at tt reads its polyphase centre near
       1.892 MHz at 85 C, below 1.9 MHz.
     - medium
     - Centring within 1% after trim at tt, and rows for a trim at 27 C then
       operation at -40 and 85 C.
     - ``trimmed`` at tt (centring); the ``room_trim`` rows of T4.
   * - V3
     - Polyphase out-of-band tones on the wanted side put IM3 on the image
       side, where the filter suppresses it, so IIP3 would read about 18 dB
       too good.
     - medium
     - Out-of-band tones on the image side, and a model that refuses an IM3
       bin outside the passband.
     - ``tests/test_twotone.py`` on the tone plan; the ``iip3_outband_pp``
       row.
   * - W1
     - On standard devices the tail has 72 to 81 mV of margin at
       ss_cold_low with the input 50 mV high, against 100 mV.
     - high
     - A 1600/0.15 um pair with its well on the tail, tails eight times as
       wide and vcm at 11/29 of VDD.
     - ``opamp`` bench, ``tail_margin_mv`` at slow_cold and ss_cold_low.
   * - W2
     - Each way to close the last 20 to 30 mV costs swing, error-amplifier
       range or noise.
     - high
     - vcm lowered to 3/8 of VDD and raised again to 11/29 for the swing at
       ff, 1.71 V, 85 C, with the swing, the error amplifier and the noise
       run again.
     - ``swing_thd`` at slow_cold and the crossing rows at ss_cold_low and
       ff_lowv_hot, with the output devices' Vds - Vdsat; ``noise``;
       ``opamp`` bench at every corner and crossing.
   * - W3
     - With ten standard output fingers the DC gain at ff, 1.71 V, 85 C is
       58.9 dB into 3 kOhm.
     - medium
     - Twenty output fingers, and the bench reads the gain into 2.5 kOhm.
     - ``opamp`` bench, ``dc_gain_db`` at every corner and crossing.
   * - W4
     - A wider pair adds input capacitance, residual lag and a shift of the
       frequencies after trim.
     - medium
     - The pair no wider than the tail budget needs, Rz and the summing
       nodes redone for its capacitance.
     - ``integrator`` residual lag at every code, read at the code each
       corner trims to; ``trimmed``.
   * - W5
     - The decks take each device's coefficient from the kit, but the model
       types one that matches neither design.
     - medium
     - The model reads each device's coefficient and size from the kit and
       the netlist.
     - ``offset`` and ``cm_mismatch`` over 30 samples; the ``model``
       bench's ``model_offset_mv`` and ``opamp_offset_sigma_mv``.

What the runs have shown
------------------------

The R entries below describe the first design (commit d584b2b), from its CI
run and from ``make blocks`` and ``make r6-check`` on it. The D entries are
from the second design, on the schematic unless they say extracted, from the
runs named in the design notes and the README. The T and U entries are from
the repaired and redrawn opamp (commit 6ea4255 and the CI run of commit
acf3d4b, whose circuits are the same).

R1
   The ``opamp`` bench reads a loaded GBW of 161 MHz at tt. ``function`` at
   code 14 gives 7.499 MHz and ``trimmed`` centres the polyphase mode at
   2.000 MHz at tt with the same code. At slow_cold and fast_hot the GBW is
   238 and 134 MHz, outside the 15% budget. The polyphase centre after trim
   still lands at 1.966 and 2.041 MHz, so the rows hold, and the budget miss
   is listed in ``signoff/pending`` for the corner work.

R2, R3
   The ``integrator`` bench gives -34.7, -10.5 and +14.2 mrad of phase error at
   7.5 MHz at codes 0, 14 and 31. The spread follows Rz times the switched-in
   capacitance, which the R3 topology makes proportional to the code, so the
   0.01 rad criterion cannot hold at every code of one corner (see the design
   notes). The lowpass corner after trim is 7.32 to 7.70 MHz over the three
   corners. The integrator run at slow_cold and fast_hot belongs to the
   corner work.

R4
   ``tests/test_trim.py`` passes, with crossings at k+0.2 and k+0.8 for
   thirteen values of k. The search error after trim is 0.04, 0.01 and 0.38 LSB
   at tt, slow_cold and fast_hot.

R5
   The ``opamp`` bench prints a first-stage common mode of 0.734 V and 448 uA
   in each output stage at tt (within 20% of 500 uA), 493 uA at slow_cold and
   452 uA at fast_hot. The runs over mismatch samples and crossings belong to
   the corner work.

R6
   Each probe's loop gain crosses 0 dB once in ``loopgain`` at the three
   corners (``crossings_*`` figures). On a copy with the CMFB compensation
   removed (``make r6-check``), ``pm_cm_deg`` falls to 45.2 degrees at tt,
   against 60.6 degrees on the design.

R7
   The worst position is int2 in polyphase mode at code 31, not code 0: 57.0
   degrees at slow_cold, 57.9 at tt and 57.9 at fast_hot.

R8
   The search finds codes 14, 4 and 29 at tt, slow_cold and fast_hot, so there
   are 4 codes spare at the bottom and 2 at the top. The crossing runs are not
   done yet.

R10
   ``noise`` reads 121 uVrms at tt, below the 150 uVrms stretch goal.

S1
   ``startup`` runs the supply ramp and a start from every opamp output at VDD
   in both modes, and every case settles within 40 mV of vcm (39.3 mV worst,
   fast_hot).

S2
   The planted fault ``rc_polarity`` shows the case: with the Rc of the Q
   second integrator reversed, outI still reads 36.2 dB of image attenuation
   while outQ reads -22.2 dB, and ``function_image`` fails on the outQ figure.

D0, D1
   The schematic figures are from ``signoff sim`` runs of ``trimmed``,
   ``loopgain`` and ``opamp`` on the sources of commit b500044, and the
   extracted ones from ``signoff run signoff/siamesebiquad.toml`` and
   ``signoff/crossings.toml`` at commit b7eac61 (the same circuits). On the
   schematic the loop margins are 69.4 degrees or more and the common-mode
   margins 74.4 degrees or more at the three corners; extracted, 68.5 and
   73.6 degrees or more, and 63.4 and 63.4 degrees or more at the crossings.
   The loaded GBW after trim is 138.7, 148.0 and 123.1 MHz at tt, slow_cold
   and fast_hot on the schematic (``opamp`` bench at codes 13, 3 and 28),
   within 11% of the tt figure.

D2
   ``offset`` reads 8.07 and 10.45 mV at 3 sigma with the extracted opamp.

D3
   ``tests/test_loopgain.py`` passes. ``make r6-check`` on the extracted opamp
   (commit b500044) reads a common-mode margin of 62.5 degrees at tt with the
   CMFB compensation capacitors removed, against 79.1 degrees with them, so
   the probe sees the common-mode loop. The row still holds without them, so
   that run no longer ends in an error.

D4
   Codes 13, 3 and 27 at the corners with the extracted opamp (13, 3 and 28 on
   the schematic); 26 at ff_lowv_hot, and 31 and 0, saturated by 3.39 and
   1.58 LSB, at the passive crossings.

D5
   ``signoff run signoff/opamp.toml`` passes DRC and LVS.

D6
   ``startup`` with the extracted opamp reads 15.7, 7.4 and 0.2 mV at tt,
   slow_cold and fast_hot and 2.4, 18.6 and 7.7 mV at the three crossings.
   The 30-sample ``startup`` run at tt (commit b500044) reads 21.2 to
   108.7 mV with a sigma of 20.7 mV, which is listed as an open item.

T1, U2
   With the input common mode 50 mV above vcm the ``opamp`` bench reads a
   least tail margin of 139 mV at slow_cold and 119 mV at ss_cold_low
   (schematic), against -101 and -111 mV before the repair (commit 2c4240e).
   The pair keeps at least 108 mV above saturation, at ff_lowv_hot.

T2
   The bench's correction against 1 uA of current error at the stage-1
   outputs is 7.2, 4.9 and 7.4 times today's at tt, slow_cold and fast_hot
   and 4.1 times at ss_cold_low. ``cm_startup_mismatch`` holds every one of
   its 90 samples within the locked 50 mV with the extracted opamp, and the
   README gives the 3 sigma spreads at each corner and at ss_cold_low.

T5
   With the extracted opamp the ``swing`` bench reads THD of -84.5 dB or
   less in both modes at slow_cold and at ss_cold_low, at 1.02 V peak
   differential out; with the Miller switches still on ``zp`` it read
   -55.8 dB at ss_cold_low (schematic, design notes).

U1
   ``loopgain`` runs 20 decks a corner side by side from a checked shared
   operating point. The whole ``.ci/run`` on a clean clone takes under
   10 minutes of wall time on 8 cores (README, run-time table).

D3 on the standard-device opamp
   ``make r6-check`` at commit 6540a3e reads a common-mode margin of
   24.0 degrees at tt with the CMFB compensation capacitors removed, against
   68.1 degrees with them.

D3 on the low-Vt opamp
   ``make r6-check`` at commit acf3d4b reads a common-mode margin of
   27.7 degrees at tt with the CMFB compensation capacitors removed, against
   75.2 degrees with them, so the probe sees the loss and the row fails
   without them.

V1 to V3 and W1 to W5, on the standard devices
   From ``make signoff`` on the sources of commit b276564 (extracted opamp)
   and the bench runs named in the README (``opamp`` bench on the
   schematic). V1: ``lp_offset_i`` and ``lp_offset_q`` read 7.49 and
   7.20 mV at 3 sigma, inside the 11.4 mV budget; the split by device group
   is in the design notes (``make offset-split`` at commit b013a24, the same
   pair and loads). V2 is covered below with T4, and V3 below with
   U3 and U4. W1: least tail margin 116.3 mV at
   slow_cold and 102.3 mV at ss_cold_low. W2: THD at full swing -81.59,
   -83.06 and -76.18 dB at slow_cold, ss_cold_low and ff_lowv_hot, with 77,
   76 and 46 mV above the output devices' Vdsat; noise 119.7 uV. W3: DC gain
   61.5 dB or more into 2.5 kOhm at every corner and crossing (ff_lowv_hot
   the least). W4: residual lag -0.06, +2.84 and -7.51 mrad at the codes tt,
   slow_cold and fast_hot trim to (13, 3, 27). W5: ``cm_startup_mismatch``
   13.55 mV worst of 90 samples; the model's offset is covered below with
   V1.

T3, T4, V1 and V2, from the CI run of commit 802d212
   All on the extracted opamp. T3: the ``model`` bench reads the lowpass
   corner 0.09 to 0.15% and the polyphase centre -0.02 to +0.02% off the
   transistors' at the three corners, and the image within 0.01 dB.
   T4 and V2: after trim at tt the lowpass corner reads 7.451 MHz and the
   polyphase centre 1.985 MHz; trimmed at 27 C and run at -40 and 85 C, the
   six corners and crossings read 7.227 to 7.851 MHz and 1.920 to
   2.090 MHz (``lp_f3db_room_trim`` and ``pp_centre_room_trim``, the
   datasheet's table). V1 and W5: the model's output offset at tt is
   7.05 mV at 3 sigma, from an input offset sigma of 0.620 mV read from the
   kit's coefficients and the netlist's sizes, beside the ``offset``
   bench's 7.49 and 7.20 mV over 30 samples.

U3, U4 and V3, two-tone intercept
   U3: the model puts the pair's tanh term at each opamp input, with a tanh
   scale of 134, 104 and 161 mV (2 Id / gm) at tt, slow_cold and fast_hot,
   and reads IIP3 of 28.4 / 26.8 / 29.2 dBV in band in polyphase mode,
   35.9 / 34.5 / 36.3 dBV in band in lowpass mode, 50.5 / 49.0 / 50.8 dBV
   out of band in polyphase mode and 17.8 / 16.5 / 17.9 dBV out of band in
   lowpass mode (``signoff sim`` of ``model`` at each corner, extracted
   opamp, the sources of commit b6708c8). The ``twotone`` bench at tt reads
   26.9 dBV in band (polyphase) and 19.1 dBV out of band (lowpass), so the
   model is 1.51 dB above and 1.31 dB below the transistors
   (``iip3_model_error``, ``signoff sim`` of ``twotone`` at tt on the
   sources of the commit after b6708c8). U4: both transistor cases use
   reltol 1e-6, vntol 1 nV, fixed steps of 1 ns (polyphase) and 0.25 ns
   (lowpass), and whole periods of the tones' common frequency, and the IM3
   slope between the levels is 3.10 to 3.14 (polyphase) and 3.05 (lowpass)
   dB per dB. The step had to be fixed below the truncation control's own
   choice out of band (design notes). V3: the polyphase out-of-band tones are
   blockers at -10 and -22 MHz, and the model refuses the wanted-side plan,
   whose product lies at -2 MHz (``tests/test_twotone.py``). The model's
   out-of-band polyphase figure is high (about 50 dBV) because the blockers
   reach int1 through the 131 kOhm polyphase Ri and are attenuated before
   the pairs see them.

U5
   Not built yet, and listed in ``signoff/pending`` (``cascade_biquad``).
