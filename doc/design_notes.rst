Design notes
============

Each entry is a failure met while building the macro, with its cause and the
fix. Figures are from the schematic, at tt unless a corner is named, from
single ``signoff sim`` runs of the bench named, unless an entry says they come
from the extracted opamp. Figures of earlier versions of a block come from
development runs of the same bench on that version, whose outputs were not
kept. The crossings are the corners of ``signoff/crossings.toml``:
ff_lowv_hot (ff, 1.71 V, 85 C, passives low), ss_cold_low (ss, 1.71 V,
-40 C, passives low) and ff_hot_high (ff, 1.89 V, 85 C, passives high).

GBW that holds after trim
-------------------------

The first opamp ran its input pair in weak inversion from a constant bench
current, so gm fell as 1/T and the loaded GBW moved from 121 to 238 MHz over
the corners and crossings. After trim R Cf is fixed, so the lowpass
compensation, the Rz lead and the one-code trim of both modes need GBW fixed
in absolute terms.

Degenerated pair, the plan's way
   We first built the plan's opamp: the pair split between two tails with
   res_high_po degeneration, its well on the centre tap, and each Miller
   capacitor a scaled replica of ``trim_cap`` on the same code. With
   gm Rs/2 near 1 the GBW after trim (codes 4, 14 and 29) was 111, 89 and
   65 MHz at slow_cold, tt and fast_hot. Two things kept it from holding.
   The cascodes had their bodies on the centre tap, which raised their |Vt|
   and left the pair 0.13 V, and the effective degeneration is
   (gm + gmb + gds) Rs/2, which moves with the corner as much as gm does,
   because the passives are high where the pair is cold. With the cascodes
   in wells of their own and Rs/2 from 770 to 1200 Ohm the spread over the
   three corners and the crossings came down to 1.30 to 1.34 (max over min),
   but the full sign-off run on that version failed the offset rows
   (25.4 and 22.1 mV at 3 sigma, from the tail mismatch through Rs/2), the
   common-mode margin (41.7 degrees at slow_cold) and gave 183 uVrms of noise,
   because the degeneration and the loads referred through the smaller
   gm_eff add noise.

Tail current in proportion to T/R
   The opamp now makes its own tail bias from the bench current. ``xmw``
   runs at 1/20 of the bias diode's current density with ``xrw`` in its
   source, so it carries about n Ut ln 20 / R. The tail and the
   common-mode tails copy that current. In weak inversion the pair's gm is
   I/(n Ut), which then follows 1/R of the filter's own resistor material,
   and with the Miller capacitors switched as a 0.8 replica of Cf, GBW = gm/Cc
   is fixed after trim like R Cf. No degeneration is needed, so the pair has a
   single tail again and its well sits on its common source. The generator
   is fed forward from the bias diode and has no second state, so it needs
   no start-up circuit. The ``opamp`` bench now reads GBW as gain times
   frequency at 10 MHz, on the -20 dB/decade slope, because the nulling zero
   lifts the unity-gain crossover well above it (279 MHz at tt) while the
   integrators see the slope.

Miller replica sizing
   At a 0.36 scale the GBW after trim was 218 to 268 MHz with no
   degeneration, and the int2 position had only 48 degrees in the ``opamp``
   bench at code 0. At 0.8 (0.75 pF fixed part and 35.5 fF units) the GBW
   sits near 130 MHz and both margins are above 60 degrees in the filter.

Pair cascode width
   At 300 um the cascode's drain capacitance on the first-stage output cost
   4 degrees of margin at code 0, and at 100 um the pair lost headroom at
   fast_hot. The cascodes are 200 um.

Common-mode loop
----------------

Bleed current in the common-mode balance
   The start-up bleeds came from VDD, so the loads carried the tail current
   plus 2.9 uA, which the error amplifier could not supply at balance. The
   output common mode sat 52 mV below vcm at tt. The bleeds now draw from the
   tail, so the loads carry exactly the tail current. In normal operation a
   bleed passes under 0.1 uA, and with the pair off it passes about 3 uA.

Common-mode margin at code 0
   With Cc trimmed, code 0 gives the common-mode loop its least Miller
   capacitance and its highest crossover, and the pole of ``cmfb`` (the diode
   and six load gates, 2 um long) came near it. ``loopgain`` read 53.4
   degrees at ss_cold_low, code 0. Loads of 5.5/1.5 um with the same
   degeneration moved that pole up, and the margin there is now 63.9 degrees
   (``signoff run signoff/crossings.toml`` on the schematic). Loads at 1 um
   gave more margin but a diode-to-load current error of 2.4% at
   ff_lowv_hot from their different drain voltages, worth 99 mV of
   common-mode error.

Common-mode error at the cold corners
   The error amplifier's tails have less headroom than the main tail (0.12 V
   against 0.20 V at slow_cold), because the 40 um error-amplifier pair runs
   at five times the main pair's current density. Their per-unit current
   then falls 4% below the tail's, and the output common mode moves about
   60 mV more at the cold corners than at the warm ones. Sizing the
   error-amplifier tails at 4.15 units centres it. Three ways to remove the
   difference were tried and recorded: an error-amplifier pair at the main
   pair's current density (120 to 230 um), which gave a second stable state
   with the outputs 556 mV above vcm after a start from VDD at tt; tails of
   1 and 2 um for all mirrors from the tail bias, which left the cold
   corners 40 to 58 mV below vcm; and a smaller degeneration of the error
   amplifier, which the common-mode margin does not allow.

   With the opamp written as its drawn fingers (see the layout entry on
   merged fingers) the error went to -48 and -71 mV at slow_cold and
   fast_hot, and ff_lowv_hot settled with the outputs 520 mV low. There the
   load stack (the diode's Vgs and 0.3 V across its degeneration) reached
   the error amplifier's source, which sits at vcm plus its Vsg, so the
   amplifier had no range left. Two changes mended both ends: the load
   degeneration went from 5.76 to 3.4 kOhm a unit (0.2 V), which gives the
   hot corners their range back, and the error-amplifier pair went from 40
   to 80 um at the same current, which lowers its Vsg at -40 C and gives its
   tails the headroom they lacked. The tails are 4.12 units. On the
   extracted opamp the ``startup`` rows read 15.7, 7.4 and 0.2 mV at tt,
   slow_cold and fast_hot (run of ``signoff/siamesebiquad.toml`` at commit
   b500044) and 2.4, 18.6 and 7.7 mV at ff_lowv_hot, ss_cold_low and
   ff_hot_high (run of ``signoff/crossings.toml`` at the same commit), all
   within the plan's 25 mV. The input-referred noise rose from 116.7 to
   119.7 uV with the smaller degeneration.

Common-mode error under mismatch
   One 30-sample ``startup`` run at tt on the extracted opamp (commit
   b500044) read 21.2 to 108.7 mV with a sigma of 20.7 mV, against the
   locked 50 mV that the corners meet without mismatch. With the kit's
   mismatch scaled away from one group of devices at a time (by their
   ``mult``), the error-amplifier tail on the ``cmfb`` side brought the
   opamp's own sigma from 31 to 16 mV and all the tail mirrors together to
   10 mV. Each current error between the tails and the loads has to be
   taken up by the error amplifier, whose transconductance sat behind a
   12.5 kOhm degeneration a half. The ``opamp`` bench now injects 1 uA into
   both stage-1 outputs and prints the output shift: -13.46, -9.48, -13.78
   and -6.57 mV/uA at tt, slow_cold, fast_hot and ss_cold_low (commit
   2c4240e, schematic).

   The degeneration is now about 0.3 kOhm a half, and the common-mode
   crossover is left to the CMFB capacitors and the Miller arrays. The
   error-amplifier pair is low-Vt, 40/0.5 um with its well on vdd, the loads
   and the CMFB diode are low-Vt with 5.5/1 um fingers, and the bench reads
   -1.86, -1.93, -1.85 and -1.59 mV/uA, 7.2, 4.9, 7.4 and 4.1 times less
   (commit 6ea4255, schematic). The figures over mismatch, from the
   ``cm_startup_mismatch`` row and the 30 samples at ss_cold_low, are in the
   README.

Tail headroom at the cold corners
   With the input common mode 50 mV above vcm the ``opamp`` bench's least
   tail margin (Vsd - Vdsat of the main tail and both error-amplifier tails)
   was -101 mV at slow_cold and -111 mV at ss_cold_low (commit 2c4240e): the
   standard-Vt pair needs about 0.89 V of Vsg at 1.71 V and -40 C, and the
   tail left saturation. A low-Vt pair gives the tails 139 and 119 mV
   (commit 6ea4255).

   The first low-Vt pair had its well on the tail, as before, and lost the
   other end. At fast_hot its Vsg fell to 0.29 V, so the tail sat at 1.02 V
   while the cascodes' Vsg kept their sources at 0.84 V, and the pair was
   left 37 mV above saturation. With low-Vt output devices and loads of
   2.75 um fingers the loads were 56 mV above saturation too, and the DC
   gain at fast_hot fell to 54.7 dB against the 60 dB budget. The pair's
   well is now on vdd, so the body effect lifts the tail by about 0.14 V at
   fast_hot and by less at the cold corners, and the loads have 5.5 um
   fingers. With the 360/0.5 um pair of commit 2d1941e the DC gain read
   72.0, 75.3, 65.5 and 74.8 dB at tt, slow_cold, fast_hot and ss_cold_low
   (3 kOhm loads).

Pair headroom at ff, 1.71 V, 85 C
   The first CI run of the redrawn opamp (commit 1013186) failed
   ``crossing_lp_f3db`` with 8.05 MHz at ff_lowv_hot, though the search
   converged there (code 24, 0.27 LSB). At 1.71 V the body effect lifts the
   tail less, the tail sat at 1.12 V while the 0.5 um cascodes held their
   sources at 0.95 V, and the pair was 14 mV above saturation. Its gm and
   the GBW fell to 126 MHz, and the excess phase raised the lowpass Q. The
   cascodes are now 0.3 um long, which lowers their Vsg by about 0.1 V, and
   the pair keeps 108 mV there. On the schematic the search then finds code
   28 at ff_lowv_hot with 7.514 MHz and 1.984 MHz. The ``opamp`` bench
   prints ``pair_margin_mv`` now.

Common-mode margin with wide loads
   With the loads and the CMFB diode at 5.5/1.5 um the gate capacitance on
   ``cmfb`` doubled, and its pole came down near the stronger common-mode
   loop's crossover. ``loopgain`` read 58.6 degrees at fast_hot and 58.8 at
   ss_cold_low (polyphase int2, code 0, schematic), under the plan's
   60 degrees, and 59.2 degrees at fast_hot with the extracted opamp. Larger
   CMFB capacitors (0.4 pF) changed nothing. At 1 um the loads give
   69.6 degrees at fast_hot on the schematic, and the correction and the DC
   gain barely move (65.0 dB at fast_hot).

Output offset of the low-Vt opamp
   The 3 sigma output offset in lowpass mode rose from 8.07 and 10.45 mV
   (commit b7eac61) to 15.70 and 13.59 mV for outI and outQ with the low-Vt
   opamp (CI run of commit acf3d4b), over the plan's 1.2 mV of input offset
   sigma an opamp. The low-Vt PMOS has about 1.9 times the standard device's
   threshold mismatch. With the standard 1600/0.15 um pair the ``offset``
   bench reads 7.03 and 5.92 mV at 3 sigma at tt on the schematic.

   ``make offset-split`` splits that figure by device group. It removes one
   group's mismatch at a time by scaling its ``mult`` by 1e8 in a copy of the
   opamp netlist, which the kit's models use only in their mismatch terms,
   and runs the 30 fixed-seed samples of ``offset`` at tt on the schematic
   (commit b013a24, whose opamp differs from today's only in the nulling
   resistors and the written diffusion areas, neither of which moves the DC
   offset):

   ===========================================  ==========  ==========
   Mismatch removed from                        3 sigma I   3 sigma Q
   ===========================================  ==========  ==========
   nothing                                      7.03 mV     5.92 mV
   input pair                                   3.88 mV     4.95 mV
   pair cascodes                                6.46 mV     5.22 mV
   stage-1 loads and their degeneration         5.20 mV     4.97 mV
   main tail and its bias                       7.02 mV     5.93 mV
   common-mode error amplifier                  7.03 mV     5.92 mV
   output stage                                 7.02 mV     5.91 mV
   Miller arrays and the rest                   7.03 mV     5.92 mV
   every opamp device                           0.014 mV    0.015 mV
   ===========================================  ==========  ==========

   The pair and the loads carry the offset, the cascodes a little, and the
   rest nothing measurable. With every opamp device matched almost nothing is
   left, so the filter's resistors and switches do not matter here. Thirty
   samples do not split the pair from the loads well: by variance the pair
   takes 41 and 61% and the loads 24 and 50% on I and Q.

Error amplifier of short low-Vt devices
   A 40/0.35 um low-Vt error-amplifier pair would have fitted the old cell
   pitch at 80 um, but its threshold at fast_hot is only 0.12 V. The pair
   went into triode with 0.11 V across it, and the output common mode sat
   31 mV high there. At 0.5 um with its well on vdd it keeps 0.35 V.

Opamp on the standard devices
-----------------------------

The low-Vt opamp met its rows, but its pair, loads, error amplifier and output
devices were outside the specification's four devices, so it was re-sized on
``nfet_01v8`` and ``pfet_01v8``.

Plain swap to the standard devices
   The same netlist with each low-Vt device swapped for its standard twin
   reads a tail margin of -101.6 mV and an output common-mode error of
   -164.5 mV at slow_cold (``opamp`` bench, as the design review records).
   The standard PMOS needs about 0.85 V of Vsg at 1.71 V and -40 C even at
   0.15 um, so the tail runs out of room long before the pair does.

Tail headroom on the standard pair
   A 1200/0.15 um pair with its well on the tail, tails four times as wide
   and vcm at 0.39 VDD gave 76 and 60 mV of tail margin at slow_cold and
   ss_cold_low with the input 50 mV high (``opamp`` bench, schematic, one run
   each). Each of the levers the review named gained about what it predicted
   at ss_cold_low: tails eight times as wide 13 mV (their Vdsat fell from 68
   to 55 mV), vcm at 0.375 VDD 23 mV, a 1600 um pair 13 mV, tails sixteen
   times as wide 8 mV more. We took the 1600/0.15 um pair, tails eight times
   as wide and vcm at 3/8 of VDD, which read 124.9 and 110.8 mV. A vcm of
   0.3704 VDD with the 1200 um pair gave 103.9 mV at ss_cold_low, too close,
   and sixteen-fold tails cost more area than the wider pair. The
   error-amplifier pair is 32 fingers of 5/0.15 um, each side in its own well
   on its source, and its tails follow the main tail's width.

Margins at ss_cold_low, code 0
   The first ``loopgain`` run of the re-sized opamp read 53.8 degrees of
   common-mode margin and 60.2 degrees of differential margin at
   ss_cold_low, code 0, where the low-Vt opamp had about 75 and 79
   (schematic). The schematic wrote every finger with its own drain and
   source diffusion, twice what the drawn fingers share, and with the
   1600 um pair that put about 0.8 pF on each cascode source. Its pole near
   440 MHz cost about 18 degrees at the 141 MHz crossover. The fingers are
   now written with the diffusion they share in the layout (the areas Magic
   extracts), and the nulling resistors went from 800 Ohm to 1 kOhm. The
   ``opamp`` bench at ss_cold_low, code 0, then read 64.2 and 70.3 degrees
   against 58.9 and 62.2, and ``loopgain`` reads 65.1 and 62.2 degrees at
   ss_cold_low and 69.1 and 68.9 degrees at fast_hot (schematic). Halving the
   error-amplifier pair or raising its degeneration threefold also helped the
   common-mode margin (3.5 and 2 degrees), but the first cost 25 mV of its
   tails' headroom and the second some of the correction.

Residual lag with the larger pair
   With Rz at 620 Ohm the ``integrator`` bench read -12.2 mrad at code 14 at
   tt, -22.4 at fast_hot and -2.1 at slow_cold, because the larger pair adds
   input capacitance to each summing node. Rz is now 740 Ohm, which gives
   -7.5, +3.7 and +16.7 mrad at codes 0, 14 and 31 at tt, +1.7 and +17.7 at
   codes 0 and 14 at slow_cold and -10.0 and -1.6 at codes 14 and 31 at
   fast_hot (schematic), so the codes each corner trims to are within the
   10 mrad budget.

Crossings after the first full run
   The first full ``make signoff`` of the re-sized, redrawn opamp (commit
   0199402, extracted opamp) met every row of ``signoff/siamesebiquad.toml``
   but one, and ``signoff/crossings.toml`` missed three rows beside its
   arithmetic one: ``crossing_lp_f3db`` read 7.888 MHz at ff_lowv_hot
   (code 26, limit 7.875), ``crossing_cm_loop_pm`` 54.97 degrees at
   ss_cold_low (polyphase int2, code 0, limit 55) and
   ``crossing_swing_thd_hot`` -74.93 dB at ff_lowv_hot (limit -75). The
   ``integrator`` bench read -26.6, -20.1 and -12.4 mrad at codes 0, 14 and
   31 at fast_hot, so the residual lag at the code fast_hot trims to was
   about -14 mrad against the 10 mrad budget. Three changes, each run at the
   one crossing it concerns (extracted opamp, ``signoff sim ... --samples
   0``), mend them:

   * Rz from 740 to 800 Ohm: lowpass corner 7.706 MHz at ff_lowv_hot
     (code 27) and -22.5, -14.6 and -5.3 mrad at codes 0, 14 and 31 at
     fast_hot; the common-mode margin at ss_cold_low moved only to 55.09
     degrees.
   * The error amplifier's degeneration from l = 1 to l = 6 um, about 0.3
     to 1.4 kOhm a half: 56.93 degrees at l = 3 and 59.34 at l = 6 at
     ss_cold_low. Its correction of a tail-to-load current error falls
     (``opamp`` bench, -2.10 mV/uA at ss_cold_low on the schematic).
   * vcm from 3/8 to 11/29 of VDD (0.379, 7 mV more at 1.71 V): THD at
     ff_lowv_hot -75.96 dB alone. An output NMOS of 30 fingers instead of
     20 gave -76.10 dB on the same run, but needs the nfet row redrawn.
     At the bottom of the swing the output device is not far into triode
     (a DC sweep of the device alone at ff, 85 C, 700 uA reads 17 mV more
     Vgs at 0.133 V than at 0.6 V), but its output conductance rises
     there, and the stage's gain with it falls; a few millivolts of Vds
     are worth about a decibel.

   With all three the ``swing`` bench reads -76.18 dB at ff_lowv_hot, the
   loop margins at ss_cold_low read 60.69 and 59.12 degrees, the search
   finds code 27 at ff_lowv_hot with 7.706 MHz and 2.014 MHz, and the
   ``opamp`` bench's least tail margin is 102.3 mV at ss_cold_low and
   116.3 mV at slow_cold with the input 50 mV high (schematic).

Opamp, earlier entries
----------------------

Input pair headroom
   The kit's ``pfet_01v8`` has a threshold near 1.0 V at tt and 1.1 V at
   slow_cold for lengths of 0.5 um and up, so a pair of ordinary length at
   vcm = 0.67 V would need its source above VDD at slow_cold. The pair is
   600/0.15 um per side in weak inversion.

First-stage gain
   A bare 0.15 um pair has gm/gds near 7 and gave about 41 dB of DC gain.
   A PMOS cascode on each pair drain, gate at vss, brings the opamp to about
   71 dB at tt (``opamp`` bench), 59.6 dB at fast_hot.

Second stable state with every output at VDD
   With the outputs high, the filter resistors pull the inputs up, the pair
   and the loads turn off, and nothing lifts the first-stage outputs. At
   slow_cold the first opamp stayed at VDD. The bleeds described above turn
   the output devices on again. An earlier attempt that moved part of the
   error amplifier onto vcm kept the loads on with the outputs at VDD, which
   is another latched state, so it was dropped.

Rz against the trim
   With the opamp lag now following the trim like Rz Cf, the integrator
   phase error at 7.5 MHz is nearly flat over the code. Rz went from 480 to
   620 Ohm, which gives -7.1, -0.5 and +6.5 mrad at codes 0, 14 and 31 at tt
   (``integrator`` bench), against -34.7, -10.5 and +14.2 mrad with the first
   opamp.

Filter and trim
---------------

Lowpass corner with the ideal values
   With Rw, Ri and Rq from the ideal formulas, the lowpass corner at code 14
   came out at 7.26 MHz and the polyphase centre at 1.97 MHz, from the GBW
   term, the summing-node capacitance of the switches and the pair, and the
   1 kOhm source. The resistors were iterated at tt against the 90-degree
   frequency, the Q and the gain in lowpass mode and the centre and width in
   polyphase mode, so one code centres both.

Re-centring for the new opamp
   With the opamp above, the search found codes 12, 2 and 27 at tt,
   slow_cold and fast_hot and the lowpass corner came out 2 to 4% high. Rz
   and the search's 90-degree point moved it; the lowpass set was then scaled
   by 0.987, the polyphase set and Rc by 1.0125, Rq by a further 1.5% to
   bring the Q back to 0.707, and every resistor by 1.008 and 1.015 to
   balance the two passive crossings. The search now finds codes 13, 3 and
   27, and 31 (saturated, 3.6 LSB short) at ss_cold_low and 0 (saturated,
   1.7 LSB short) at ff_hot_high (``trimmed``, one run each). The passives
   there need 0.76 to 1.375 of the typical capacitance against the array's
   0.75 to 1.3, a ratio of 1.81 against 1.733, so no centring covers both.

Polyphase centre low after trim
   The search locks the lowpass 90-degree point, and the lowpass resistors
   carry about 9% of compensation for the opamp's finite GBW, its input
   capacitance and Rz, which the polyphase resistors hardly need (in the
   model at tt a hundred times faster opamp moves the lowpass corner by 9%
   and the polyphase centre by 0.2%). Every error of that compensation
   therefore reaches the polyphase centre after trim. With the
   standard-device opamp the centre read 1.958 MHz at tt, 2.1% low, with
   the lowpass corner 0.65% low (``trimmed``, extracted opamp, commit
   b276564). A part trimmed at 27 C then drifts about 3% at -40 C and 85 C,
   so the centre has to start within 1%. Rc went from 32451 to 32004 Ohm,
   which puts the centre at 1.985 MHz at tt and leaves the lowpass corner
   at 7.451 MHz. We placed the centre 0.75% below 2.0 MHz rather than on it,
   because the room-temperature trim's extremes sit at fast_hot and -40 C
   (2.090 MHz, 0.5% under the limit) and at tt and 85 C (1.920 MHz), and
   the ss_cold_low crossing, saturated at code 31, reads 2.083 MHz
   (``room_trim`` at the six corners and ``trimmed`` at tt and ss_cold_low,
   one ``signoff sim`` each, extracted opamp, commit 1d84960).

Trim at one temperature
   The search and the sweeps had always run at the corner's own
   temperature, while the tester trims once, at 27 C. The ``room_trim``
   bench trims at 27 C at each corner's process, supply and passives and
   then sweeps at -40 C and 85 C with that code. signoff's header sets the
   corner's temperature, so each deck adds its own ``.temp`` line after the
   header (the last one wins in ngspice) and prints a res_high_po probe,
   which the bench requires to rise by more than 1% from each temperature
   to the next. The spread over the six corners is 7.227 to 7.851 MHz for
   the lowpass corner and 1.920 to 2.090 MHz for the polyphase centre,
   inside both windows but with 24 kHz and 10 kHz left at the top, at the
   fast corners at -40 C, where the opamps' Q error adds to the resistors'
   drift.

Residual lag over the code range
   The phase lead is Rz times the switched-in capacitance. With the first
   opamp, whose lag hardly moved with the code, one Rz could not hold the
   0.2 ns budget (about 10 mrad) over the code range. With the trimmed Miller
   capacitors it holds at every code at tt, and at the codes each corner
   trims to; slow_cold reads 19.8 mrad at code 31 and fast_hot -13.7 mrad at
   code 0, codes the search does not reach there.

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

Miller bit switches on the swinging node
   The Miller arrays were first wired with their bit switches (``x`` of
   ``miller_cap``) on ``zp`` and ``zn``, which follow the output through Rz.
   Each on bit's NMOS switch then loses its drive near the top of the swing
   and modulates the Miller capacitance. The ``swing`` bench read THD of
   -55.8 dB (polyphase, +2 MHz) and -59.0 dB (lowpass, 1 MHz) at ss_cold_low,
   code 31, and -69.4 and -73.9 dB at slow_cold, code 3, with 1.015 to
   1.020 V peak differential out (commit bb3e3a8 with the old ``opamp``,
   schematic). Its polyphase deck run by hand with the drive scaled to 0.86 V
   out gave HD3 -60.3 dB at ss_cold_low. The arrays are now turned round, so
   that the switches sit on ``d1p`` and ``d1n`` (about 0.80 V at ss_cold_low,
   and nearly still) and the transmission-gate ties of the off bits take the
   output side. The same runs then read -82.3 and -82.8 dB at ss_cold_low and
   -83.5 and -84.3 dB at slow_cold, and 0.86 V gives HD3 -93.8 dB. With the
   redrawn opamp, extracted, the bench reads -84.6 and -85.3 dB at slow_cold
   (code 2) and -85.0 and -84.5 dB at ss_cold_low (code 31), at 1.02 V peak
   differential out (the ``make blocks`` runs at commit acf3d4b).

Layout
------

Pair size and the centring after trim
   A 360/0.5 um low-Vt pair a side has twice the gate area of the old
   600/0.15 um pair, and the extra summing-node capacitance moved the
   lowpass corner and polyphase centre after trim to 7.26 MHz and 1.923 MHz
   at tt (schematic, ``trimmed``), 1.2% above the polyphase window's lower
   edge. A 360/0.35 um pair centred them (7.54 and 1.99 MHz) but gave 60.0 dB
   of DC gain at fast_hot, at the edge of the budget. The pair is now
   240/0.5 um: 7.39 and 1.956 MHz on the schematic, 7.556 and 1.992 MHz with
   the extracted opamp (code 12), with 116 mV of tail margin left at
   ss_cold_low and 65.1 dB of DC gain at fast_hot.

Risers beside source columns
   After the pair and the cascodes changed size, some source and c1 risers no
   longer sat on a source column of their cell, and each via stack left a
   met1 slot of 0.04 to 0.12 um beside a column (KLayout m1.2, Magic
   met1.2). The risers are now placed on a source column, found from the
   finger pitch, and the cascodes keep their old place.

Implants of the error amplifier's cells
   At 0.5 um the four cells of the error-amplifier pair stand 0.525 um apart,
   which leaves less than the 0.38 um spacing between their lvtn, psdm and
   nsdm regions. One region of each now covers the four cells.

Load rows after a size change
   The layout script places the risers of the load row for a fixed unit
   length. When the loads went from 7.3/2 to 5.5/1.5 um the shorter units
   left risers of different nets 0.25 um apart (12 metal3 spacing errors)
   and shorted ``cmfb`` to ``d1n``. Each unit is now centred in a fixed
   9.45 um slot and its source bar is extended to its riser.

Merged fingers and mirror finger widths
   The extracted opamp read an output common mode 62 mV above vcm at tt
   (``startup``, CI run of commit 6ad7654) against 23 mV on the schematic.
   The cause was ours, in two parts. ``layout/merge_fingers.py`` merged
   Magic's fingers into one device of the summed width, but the kit's models
   are binned and shift the threshold with width, so one 16.5 um load passed
   10% more current than six 2.75 um fingers (one operating point, both
   written out). With the fingers kept, each as ``w`` of one finger and
   ``m`` their count, the operating point of the merged netlist equals
   Magic's own to the microvolt. That run then showed the layout's fault:
   the pb diode was drawn as two 5 um fingers and the bias diode as four
   2.5 um fingers, while the tails, sources and ``xmw`` they mirror to are
   10 um fingers, so the tail current came out 14% below the schematic's
   and the supply current 20%. Both diodes are now 10 um fingers (two for
   pb, with ``xmnm`` two of ``xmnb``; four for the bias diode, fed 40 uA
   from ``bias``), and the schematic writes every device as its drawn
   fingers. The output common-mode error at tt is then 4.2 mV on the
   schematic and 5.4 mV extracted (the operating point of the ``opamp``
   bench's circuit in a deck of its own, one run each).

Wire-load capacitors
   The schematic's estimated output wire loads (20 fF a side) are ideal
   capacitors that LVS refuses, and the layout replaces them, so they left
   ``spice/opamp.spice`` once the cell was drawn.

Error-amplifier risers in the standard-device redraw
   In the redraw the error-amplifier pair became three arrays (A, the two
   middle cells as one B array, A), each in its own well on its source, and
   the A cells moved out to 9.4 um from the axis. The right A cell's cmfb
   drain riser then came down at 13.5 um, on the cmdum gate riser of the load
   unit below it, which would have shorted cmfb to cmdum. A one-off script
   that compared the risers and trunks net by net caught it before the first
   extraction (the script is not kept in the project). The A drain risers now
   come down 1.75 um nearer the axis. The first ``make layout`` of the redraw
   (``signoff extract``) still counted 27 pfet_01v8 in the layout against 26
   in the schematic, with cmsa and cmsb unmatched, because the left A cell's
   gate was left floating. Its riser ended on the avg track beyond the trunk,
   which was still drawn from the old riser at -8.3 um. The trunk now runs
   over both A cells.

Met1 slots in the standard-device redraw
   The first DRC of the redraw (``signoff run signoff/opamp.toml --only
   drc`` on the same draft) found 4 KLayout m1.2 and 12 Magic met1.2 errors
   of two kinds. The error-amplifier tails had moved to the row above, so the
   tail row's vdd rail shrank to the 0.4 um source bar, and the vdd riser's
   0.5 um via at 64 um stuck out beside the tail's source columns. Each
   current-source row's rail now reaches at least 0.3 um below the source
   bar of a 10 um array. The A cells' source risers sat on their first source
   column, beside the dummy column, which is on the same net and reaches the
   source bar as well. At the 0.44 um pitch of a 0.15 um finger the via left
   a 0.06 um slot to it. These risers now sit on the second source column
   from the B side.

The model
---------

Opamp phase lead
   The ``model`` bench first fitted a second pole from the opamp's excess
   phase at 10 MHz, but the extracted opamp reads -88.3 degrees there at tt,
   1.7 degrees of lead from its nulling zero, and no positive pole gives a
   lead. The model's second pole may now be negative, which stands for that
   net lead near the integrators' frequencies (-381 MHz with the lowpass
   load and -242 MHz with the polyphase load at tt).

Frequencies against the transistors
   At the transistors' code the model put the lowpass corner and the
   polyphase centre 2 to 5% low (7.198 against 7.451 MHz and 1.911 against
   1.958 MHz at tt, 1.7 to 4.9% and 0.8 to 3.7% over the three corners,
   ``make signoff`` at commit b276564). Two causes, both capacitances. The
   block run read Cf as the current out of the driven plate, which also
   charges the off plates and their switches to ground: 1.967 pF at code 0
   and 41.7 fF a unit, against 1.875 pF and 44.4 fF into the bus. And the
   model's summing node held only the opamp's input and 20 fF of wire,
   while each one also carries the transmission gates of both modes
   (33.0 fF a closed gate with its far side, 9.7 fF an open one), the near
   ends of the resistors that conduct, and one end of Rz, whose 24 units
   put 151 fF on each side. That is 0.68 pF more at int1 in lowpass mode.
   The block run now reads Cf through a 0 V source into the bus, and
   measures an open and a closed gate, the kit's poly capacitance at one end
   of a resistor unit (0.0747 fF per um of length) and ``trim_cap``'s bus
   at code 0 (53.5 fF). The model places each once, from the drawn unit
   lengths. It now agrees within 0.15% on the lowpass corner and 0.02% on
   the polyphase centre at the three corners, finds the transistors' code
   at each, and its image agrees within 0.01 dB (``signoff sim`` of
   ``model`` at each corner, extracted opamp, commit 1d84960).

Offset with a typed-in pair
   The model took the standard PMOS coefficient and a 60 x 10/0.15 um pair,
   typed into the model bench, and read 9.92 mV of output offset at 3 sigma
   at tt against the ``offset`` bench's 7.49 mV. It now reads each
   device's coefficient from the kit's ``models_global.spice`` and each
   group's drawn size from ``spice/opamp.spice``: the pair, its cascodes,
   the stage-1 loads and their degeneration resistors, the groups that
   ``make offset-split`` shows to carry the offset. A load's threshold and
   its degeneration move its current through gm / (1 + gm Rdeg), and a
   cascode's threshold moves the pair's drain and so its current through
   the pair's gds; both are referred to the input through the pair's gm,
   taken with the load's current and the degeneration voltage from an
   operating point of the schematic opamp at the corner
   (``benches/offset_op.sp``; the drawn opamp has the same devices and
   differs only in capacitance). At tt the input offset sigma is 0.620 mV,
   of whose variance the pair takes 74%, the loads 11%, their
   degeneration 9% and the cascodes 5%, and the output offset 7.05 mV at
   3 sigma (``signoff sim`` of ``model`` at tt, commit 1d84960).

Intercept from the pair's tanh
   The model puts the cubic term of the input pair's tanh at each opamp's
   input, with the tanh scale 2 Id / gm of one pair device from an operating
   point of the schematic opamp (``benches/offset_op.sp``). At tt that scale
   is 134 mV, not the 52 to 70 mV of a pair in weak inversion: each side
   carries 143 uA, so the pair runs in moderate inversion (gm/Id of
   14.9 per volt). A DC sweep of the drawn pair alone at tt, with an ideal
   tail of 286 uA and its drains at the operating point's 0.974 V, fitted
   with odd terms to the 7th over +-30, +-50 and +-100 mV, gives a cubic
   coefficient of 19.5 per volt squared against the tanh's 18.5, so the
   tanh term is right to 5% (0.2 dB of intercept). This sweep was run by
   hand once and is not part of CI. The linear network also holds: at the
   tones and products of both transistor runs, the model's summing-node
   voltages at every opamp lie within 0.4 dB of the transistors' AC run
   (commit b6708c8, tt, code 13). What is left is the rest of the
   circuit's weak nonlinearity, which the model does not carry (the output
   stage, the even-order common-mode terms, the pair's capacitances). It
   lowers the transistors' intercept in band by about 1.5 dB against the
   model's and raises it out of band by about 1.3 dB, where it partly
   cancels the pair's term. It was not split further.

Loop-gain probe files
   ``loopgain`` wrote the probe files of every mode and code under the same
   names, so only the last case was left for the datasheet's loop-gain plot.
   The files now carry the mode and code.

Benches and measurements
------------------------

Loop-gain run time
   ``loopgain`` at slow_cold was the longest single run of CI, four decks of
   16 AC sweeps one after another (7 min 23 s and 445 s of CPU here, commit
   2c4240e). The sweep points cost little. Every AC analysis solved its
   operating point from scratch, and at slow_cold that takes about 9 s,
   because dynamic and true gmin stepping both fail before source stepping
   converges. We now solve each mode and code once in an operating-point
   deck and write it as a ``.nodeset`` for one probe deck a position, which
   then converges without stepping. The 20 decks run side by side, each in
   its own folder. Each probe deck writes its own operating point first,
   and the bench refuses it if any node is more than 1 mV from its case's
   (the decks agreed within 10 uV). The same run now takes 42 to 60 s and
   about 210 s of CPU, and every margin agrees with the old run's within
   0.03 degrees.

   The sweeps were narrowed after a full sweep at every corner and crossing.
   The differential loops cross at 65 to 165 MHz and the common-mode loops
   at 3 to 23 MHz, so we sweep 1 MHz to 1 GHz and 300 kHz to 300 MHz at 40
   points a decade. The differential sweep keeps the dips that the
   polyphase poles cut into the loop gain at 1 to 5 MHz, down to 17 dB, so
   that a dip through 0 dB would count as a crossing (a shallower one, 27 dB
   or more, sits at 0.9 MHz at code 31). The reader refuses a loop gain that
   is not above 0 dB at the start of its sweep and below it at the end.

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

Common-mode probe on an extracted netlist
   Magic does not keep drain and source order, so a diode finger written
   source first would have been moved with the loads. The probe now moves a
   gate on ``cmfb`` only when neither drain nor source is ``cmfb``, and checks
   the moved and kept widths against the schematic's loads and diode.

Integrator bench at fast_hot
   The ``integrator`` bench read -250 to -603 mrad at fast_hot. Its drive
   sources and 7.6 kOhm loads returned to the ``vcm`` pin, whose 21 kOhm
   source let the operating point settle with both outputs near ground. The
   drive and the loads now return to a buffered copy of vcm.

Operating point
   Every deck's operating point converges only through ngspice's gmin
   stepping, which costs about 4 s a run. Node sets on the opamp outputs and
   summing nodes did not avoid it. It is left as it is for now.

Operating point at tight tolerances
   With reltol 1e-5 or below, gmin and source stepping both fail and ngspice
   takes a pseudo-transient operating point. The ``swing`` bench writes the
   default-tolerance operating point of its gain run as ``.nodeset`` lines,
   from which the tight run converges directly, and refuses a tight run that
   still falls back. ``loopgain`` shares the same path (``run_steady``,
   ``read_nodes`` and ``nodeset_text`` in ``siamesebiquad/spice.py``).

Common-mode settling under mismatch
   The first ``cm_startup_mismatch`` run of the re-sized opamp (full run of
   commit 0199402) gave no value for 12 of its 90 samples: at the default
   reltol (1e-3, about 0.6 mV on these nodes) the outputs wandered by up to
   2.6 mV from step to step at slow_cold, and the bench's 1 mV settling test
   refused them. ``benches/cm_mismatch.sp`` now runs at reltol 1e-4, where
   they hold within 0.15 mV from 2 to 8 us, and all 30 samples at
   slow_cold settle (worst 5.84 mV, one run at commit 07d907e).

Trim tone step
   The full run of commit b276564 took 917 s for
   ``signoff/siamesebiquad.toml``, 302 s for the crossings and 29 s for the
   opamp, which with the layout and the unit tests came near the 20 minutes
   that CI may take. The 33 trim searches of the macro's configuration
   (three corners and 30 samples, about 90 s each) filled its first 390 s,
   and ``swing``, queued last, ran from 623 to 799 s. Each tone transient
   ran 0.9 us at a 1 ns maximum step, and ngspice took every step at that
   maximum (909 points). At 2 ns the lag of one tone run (tt, sample 5,
   code 12, extracted opamp) moved from 88.734 to 88.779 degrees for outI,
   0.045 degrees or about 0.03 LSB, and the run took 7.0 s instead of
   10.9 s; at 4 ns it moved 0.23 degrees. ``benches/trim_tone.sp`` now
   steps 2 ns; ``trimmed`` at tt then found code 13 with 7.4509 MHz,
   1.9578 MHz and 36.251 dB, as before, and 0.332 against 0.300 LSB.

Row order and wall time
   With the 2 ns trim tone the CI run of commit 97d6734 took 17 min 45 s on
   a clean clone: the macro's trim searches now ended at 212 s, but its
   ``swing`` run started at 398 s and ran 187 s, and the crossings' two
   started at 107 and 113 s and ran 202 and 160 s. signoff queues runs in
   the order of the rows, and the swing rows stood last. They now stand first
   among the project rows of both configurations.

Two-tone step
   The first two-tone runs capped the step at 1 ns. In band the step then
   stayed at the cap, but out of band (10 and 22 MHz) ngspice's truncation
   control took 0.3 to 0.7 ns steps that followed the signal, and its error
   became intermodulation: the lowpass case read 20.05 and 20.29 dBV on outI
   and outQ at the lower level, where fixed steps of 0.25 and 0.125 ns both
   read 19.08 dBV on each (commit b6708c8, tt, by hand in the run folder).
   The lowpass case now steps 0.25 ns, the polyphase case 1 ns (0.5 ns reads
   within 0.02 dB), and the bench refuses a capture in which any step after
   settling departs from the set step by more than 1%, the last step to the
   stop time excepted. With fixed steps the lowpass window could shrink to
   two periods of 2 MHz after 1 us of settling, which reads the same as four
   periods after 2 us.

Two-tone levels
   The upper level first put the largest opamp output at 0.9 V peak
   differential in both cases. Out of band the pair's input at int1 reaches
   0.17 of int1's output at 22 MHz, about 50 mV there against the pair's
   134 mV tanh scale, so fifth-order terms bent the IM3 slope to 3.27 dB per
   dB between the levels. The out-of-band case now runs 6 dB lower (0.45 V
   at the largest output), and the intercept is read at the lower level of
   each case, the upper one giving the slope. The in-band polyphase products
   at the lower level lie near -117 dBV at the output, and two windows 0.5 us
   apart read them within 2.5%, so the settling check allows 5%.

Harmonics above those fitted
   The first ``swing`` fit carried 15 harmonics and refused any capture whose
   misfit exceeded -90 dB of the tone. With the old Miller wiring, the odd
   harmonics reach the 11th within 12 dB of the 3rd, so the misfit read
   -71 dB on a capture that was settled to -140 dB (schematic, ss_cold_low,
   the first version of the bench, commit c82eced, old wiring). The fit now
   carries 31 harmonics, THD counts 2 to 15, and settling is judged from the
   two halves of the window instead.
