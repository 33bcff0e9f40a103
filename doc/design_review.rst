.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the plan and what covers them
.. ----------------------------------------------------------------------------

====================
Design review
====================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it,
and again later from the plan and the specification alone. The table lists
every finding with its failing case, its severity, the fix taken, and the
bench, row or run that covers it. Rows named in the last column are rows of
the sign-off configuration; a row still open stands in the pending list with
its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - CCIA DC point: with 1 mV of OTA offset and only capacitors on the
       virtual grounds, the operating point runs the OTA open loop and its
       output sits on a rail; a static-chop operating point also stores the
       bridge voltage on Cin.
     - high
     - Level-shifted pseudo-resistor DC feedback from each OTA output to its
       virtual ground. Reset joins the Cin input plates and ties each
       virtual ground to its own level-shifted output, so the OTA sits at
       unity gain in reset (tying the virtual grounds to a fixed vcmi, as
       first planned, leaves the OTA open loop). Every transient bench takes
       its operating point in reset.
     - Offset bench, ``ccia_dc`` row (chopped-domain DC output of every
       sample within 20 mV), the slow_cold run from a supply ramp through
       reset and the search (section 4), and the long model run at fast_hot
       (``make model_long`` on commit 0dc1a67: with the pseudo-resistor and
       Cfb at 30.4 ms from the CCIA's gain, the chopped-domain DC stays
       within 8.18 mV over 2^20 clocks; datasheet, section 11).
   * - 2
     - Chop edges timed from the clock: with te = 40 ns and td = 60 ns the
       CCIA had 20 to 80 ns to settle the DAC return before the output
       chopper flipped it; the residue folds to 22 to 190 nV/rtHz.
     - high
     - The phase generator retimes chop on the te-delayed falling edge (the
       RZ start), then adds a ratiometric td, 85 to 150 ns, leaving at least
       100 ns before the next DAC phase.
     - ``phase_gap_rz``, ``phase_gap_dac``, ``phase_te``,
       ``phase_dac_width``, ``phase_nonoverlap`` rows, and the model's
       ``qnoise_rz`` row, whose bench takes the gaps from the phase bench at
       its corner.
   * - 3
     - Integrator 1 chopped at the OTA's pins: its output slews by twice the
       state at each edge and loses 1.4 to 3.3% of it, which folds shaped
       noise into the band.
     - high
     - ota_miller is chopped around its first stage only; the Miller loop and
       the integrator output never reverse.
     - ``integrator1_eps`` row (state lost per edge, at most 0.1%). The
       model bench measures eps at its corner and carries it into the
       ``qnoise_rz`` and ``sndr`` runs.
   * - 4
     - Integrator swings scaled for a clean 10 mV input: with ripple and
       residual, integrator 2 needs +0.84 V where a folded cascode has
       +0.3 V.
     - high
     - Both integrators scaled for 0.75 VDFS of instantaneous input
       (R1 C1 = 0.32 us, R2 C2 = 2.4 us).
     - ``integrator1_swing`` and ``integrator2_swing`` rows, whose worst
       figures (integrator 1 at slow_cold, integrator 2 at fast_hot) are the
       model's clip levels, and the ``sndr`` row.
   * - 5
     - Search decisions on four chop periods err by up to 0.17 to 0.25 mV, so
       a +10 mV bridge can end at -0.50 to -0.56 mV.
     - medium
     - Each decision uses a triangular window of eight chop periods (two
       boxcars of 40 clocks) compared with half an LSB.
     - ``residual_transistors`` row (search bench, +9 mV),
       ``residual_model`` at -10, 0 and +10 mV at every corner, and the
       ``logic_bench`` row, whose sweep holds 45 offsets, 19 of them within
       0.05 mV of a half-LSB boundary.
   * - 6
     - Input chopper at the bridge common mode: at 1.62 V and -40 C a
       standard transmission gate at 0.81 V has under 50 mV of overdrive and
       +5 mV reads 4.76 mV.
     - medium
     - LVT transmission gates, the NMOS body on the bridge side, W 20/40 um.
     - ``chopper_ron`` row (worst over 0.7 to 1.0 V, 390 Ohm at slow_cold),
       and the ``function`` and ``agreement`` rows at slow_cold.
   * - 7
     - CI time: about 420 MOSFETs and 250 time points a period give 0.6 to
       1.3 s of ngspice a period, more than the first budget.
     - medium
     - One transistor run per corner serves the function, power and
       agreement rows.
     - The function bench prints ``cpu_s_per_clock``; section 2 records it
       with the CI wall time.
   * - 8
     - Cfb chopped at its virtual-ground end: each chop edge moves the output
       by 2 G Vin in the same direction (114 mV at 5 mV), so the CCIA
       integrates and leaves its range in five edges; static .ac, .noise and
       loop benches still pass.
     - high
     - The output chopper follows the OTA outputs, so Cfb and the DC feedback
       sit wholly in the chopped domain and no chopper touches Cfb.
     - ``ccia_chopped_gain`` row (gain with chopping running, from a 5 mV
       step), and the function rows.
   * - 9
     - The bridge resistance slows the DAC return: Cin through 1.5 kOhm adds a
       slow pole, 1% of the pulse remains at the chop edge and the reversed
       tail folds to about 13 nV/rtHz; a model with tau_in only in the
       signal path shows under 1 nV/rtHz.
     - high
     - Measured with the bridge and the input chopper connected: 22 ns with
       100 fF units. The unit became 50 fF (ratios kept), giving 6.7 to
       13.9 ns over the three corners.
     - ``ccia_settle`` row (slowest time constant, at most 21.4 ns so that
       seven fit in 150 ns). The model takes both time constants of the
       return from that bench at its corner, so the tail left at the chop
       edge enters ``qnoise_rz``.
   * - 10
     - Folded-noise figure: with the DC bins in the band and no window
       named, the model's own residual offset (10 uV reads about
       320 nV/rtHz) or a rectangular window's leakage of the shaped noise
       (50 to 76 nV/rtHz for an ideal loop) fails the row on a clean design.
     - high
     - The figure is defined with a Hann window, the DC bins (0 to 2) and
       every tone or harmonic bin (plus or minus 2) left out, and the density
       taken over the bandwidth left; the ideal loop's floor is printed
       beside it.
     - ``qnoise_rz`` row at every corner (model bench, 0.90, 1.06 and
       2.43 nV/rtHz at typical, slow_cold and fast_hot in the CI run of
       commit 97aacd2, with the ideal loop's floor of 0.07 to 0.14 nV/rtHz
       beside it); the td fault, caught in that run at every corner (557
       to 933 nV/rtHz, with a measured gap of 0.76 ns at typical); the unit
       tests of measure/spectrum.py on an ideal loop's bitstream, with and
       without a DC offset.
   * - 11
     - Benches after extraction: the extracted CCIA is flat with new device
       names, so a loop break that keeps the schematic's XMN3 and XMP5 on
       the driver side, or a chopper taken from the CCIA's schematic
       netlist, fails rows that are met.
     - high
     - ccia_loop picks its drivers by connection (every transistor whose
       channel joins oap or oan to an inner node, so the output chopper and
       every gate and capacitor stay on the load side). ccia_ron holds the
       CCIA in reset, drives 10 uA from inp to inn, and reads each switch's
       drop between a port and its plate net (xp, xn).
     - ``ccia_pm``, ``ccia_cm_pm`` and ``chopper_ron`` rows on the extracted
       CCIA at every corner, and the unit tests of the driver choice
       (tests/test_loopgain.py).
   * - 12
     - CI time with the fault stage: the transistor search alone takes
       23 minutes, and the faults run after the main stage on a share of
       the cores.
     - medium
     - Run lengths shortened within their error budgets and the cost per
       clock lowered (section 2); ``make test`` prints the wall time and
       CPU-minutes of every configuration's sign-off.
     - The timing lines that ``.ci/run`` prints, recorded in section 2. The
       model bench characterises only what its three figures need (the
       phase generator's gaps, the CCIA's return and front-end noise,
       integrator 1's chop loss and the loop-filter passives), about 85 s of
       CPU at a corner, then three model runs of 2^16 clocks at about 42 s
       each.
   * - 13
     - Function bench and the model: a model failure inside the function
       bench would void mean_mv and power_mw, which are met.
     - medium
     - The function bench prints mean_mv and power_mw before any model part
       starts, and a model failure must show as a failure of
       ``agreement_pct_fs`` alone.
     - ``function``, ``power`` and ``agreement`` rows. The bench prints
       mean_mv, power_mw and the CPU time a clock, then characterises and
       runs the model; a failed characterisation, compile or model run is
       printed as a comment with its cause, and the bench ends without
       ``agreement_pct_fs``, so that row alone fails.
   * - 14
     - Search request held or dropped: the user raises search, waits for
       done, then lowers it. If search were an enable, the offset code
       would return to 0 and the full bridge offset (9 mV) would come back;
       a bench that keeps search high passes either way.
     - medium
     - The controller samples search once, as the reset hold ends; the
       code and done then hold until rst_n, whatever search does, and a new
       search needs rst_n.
     - ``logic_bench`` row: after the +9 mV search the bench drops search
       for 200 clocks and raises it again for 520 without rst_n, and the
       code and done must not move; the next rst_n must start a new search.
       A controller that re-runs the search when search drops, or uses
       search as an enable, fails it.
   * - 15
     - Well junctions that the layout adds on high-impedance nodes: the
       n-wells of the pseudo-resistors on vgp and vgn face the substrate,
       and the reset tees' p-wells sit in a deep n-well on vdd. At fast_hot
       the kit's diode models give 170 fA and 365 fA, which move the virtual
       grounds by -25 and +20 mV against the follower outputs, and a 20%
       leakage mismatch moves the CCIA output by 5.6 mV.
     - medium
     - Every pseudo-resistor well and both tee deep n-wells sit on the
       follower output (lsp or lsn) of their side, so each junction is held
       near zero bias; the simulated shift falls below 0.1 mV.
     - Estimated once with the kit's diode models added to a DC run of the
       noise bench at typical and fast_hot. Magic's C-only extraction
       carries no well junction, so no row covers it.

2. CPU time
===========

The whole-circuit benches dominate the sign-off. The ``.ci/run`` on a clean
clone of commit 97aacd2, with an empty HOME on an 8-core machine, took 61.1
minutes of wall time and 269.1 CPU-minutes for the two sign-offs (the CCIA's
own sign-off 0.6 minutes of wall time), and 62.3 minutes for the whole run,
with the model, logic and flow benches and the two new faults (the fault
stage 293 s). Before them, the run on commit fb6bfb5 took 69.5 minutes and
287.7 CPU-minutes for the two sign-offs, and 70.3 minutes in all; the
transistor search alone ran 58 minutes in the 97aacd2 run against about 69,
since ngspice's time a clock moves with the load on the machine. Both are above the 30-minute and 200-CPU-minute budget, and the overrun
stands in the pending list. The transistor search is one ngspice run of 574
clocks at the typical corner and took about 69 minutes on its own, so it sets
the wall time; the function bench printed 7.2 to 8.2 s of ngspice per clock
in that run. A first run on commit fc1cf51 stopped the search at its
60-minute bench time-out, now 100 minutes. The latch storage capacitors of
design failures, section 3.10, added about 10% to the offset bench's CPU
time.

The offset bench was shortened from 68 to 36.5 us and driven from bench
sources, and the function bench from 110 to 80 us, each checked against its
error budget (design failures, sections 4.4 to 4.6). The drawn CCIA is
simulated with parallel fingers and capacitor units merged, which brings a
20-clock whole-circuit run from 191 s (Magic's netlist as extracted) to
100 s, against 99 s on the schematic. Solver settings that were measured and
rejected: xtrtol=7 (the +5 mV input read 4.461 mV; with the latch
capacitors 4.914 mV against 4.9545 mV, with chop glitches, at 2.5 times the
speed), xtrtol=2 (supply current off by 1.4%) and bypass=1 (-0.058 mV on the
+5 mV reading).

A 12-clock whole-circuit run at typical (commit 0ac1e99's function deck,
shortened, with ``rusage all``) spent 58.2 s in 3310 time points, 787 of
them rejected, and 15,008 Newton iterations: 210 accepted points and 4.5
iterations each a clock, with 75% of the time in device evaluation of the
544 MOSFETs and 11% in factoring. A print step of 10, 25 and 50 ns gave 302,
302 and 295 s of CPU for 42 clocks, since the step is set by the truncation
error at the trtol of 1 that ngspice sets beside XSPICE devices, not by the
print step. reltol=2e-3 took the 12 clocks from 58.2 to 47.6 s, and gear to
87.8 s. None of these brings the transistor search near the 25 minutes that
the budget leaves it, so the budget stays open in the pending list.

3. Crossed corners
==================

The locked corners pair slow transistors with high R and C and fast
transistors with low R and C. The specification's ranges also allow the
crossings in the table below, and each block's shortest bench was run there
once, outside CI, by ``make crossed`` (scripts/crossed.py, which also runs sf
and fs for the blocks whose NMOS and PMOS must balance).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, V
     - Temperature, C
     - R and C
   * - fast_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - slow_cold_low_rc
     - ss
     - 1.62
     - -40
     - low
   * - fast_hot_high_rc
     - ff
     - 1.98
     - 85
     - high
   * - sf_cold_low_supply
     - sf
     - 1.62
     - -40
     - typical
   * - fs_cold_low_supply
     - fs
     - 1.62
     - -40
     - typical

The first run, on the schematic before the CCIA was drawn, failed six
figures: the phase generator's RZ gap (152.8 ns, above 150), DAC gap (86 ns,
below 100) and non-overlap (11.45 ns, above 10) with fast transistors and high
R and C, its RZ gap (81 ns, below 85) with slow transistors and low R and C,
integrator 2's swing (0.246 V, below 0.25) at ff, 1.62 V and 85 C, and the
CCIA settling measurement, which found no value at that corner. Sections 2.7,
3.8, 3.9 and 1.12 of the design failures give the causes and fixes. The
table gives the second run, on commit 0b4f5d7, with every block on its
schematic and the CCIA extracted from its layout. Every figure is met. The
CCIA's pseudo-resistor wells and reset-tee deep n-wells moved to the follower
outputs after this run (commit ef5becb), and its loop and offset DAC benches
were run again at the three locked corners only. The phase
generator's bench was run again at the three crossings after its latch
storage nodes gained 20 fF each (design failures, section 3.10), on its
schematic at commit 3f9ac9a, and the table holds those figures.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - fast_hot_low_supply
     - slow_cold_low_rc
     - fast_hot_high_rc
     - sf_cold_low_supply
     - fs_cold_low_supply
   * - bias
     - startup_current
     - at least 2 uA
     - 13.15
     - 10.05
     - 9.479
     - 
     - 
   * - bias
     - startup_time
     - at most 20 us
     - 1.345
     - 1.81
     - 0.8528
     - 
     - 
   * - ccia
     - chopper_ron
     - at most 500 Ohm
     - 161.5
     - 374.7
     - 64.59
     - 275.8
     - 210.6
   * - ccia
     - ccia_pm
     - at least 50 deg
     - 103.7
     - 105.3
     - 103
     - 103.7
     - 104
   * - ccia
     - ccia_cm_pm
     - at least 45 deg
     - 74.9
     - 73.53
     - 76.82
     - 86.77
     - 78.61
   * - ccia
     - ccia_settle
     - at most 21.4 ns
     - 13.17
     - 12.23
     - 18.98
     - 
     - 
   * - ccia
     - noise_density
     - at most 30 nV/rtHz
     - 16.45
     - 14.26
     - 18.25
     - 
     - 
   * - integrator1
     - integrator1_pm
     - at least 50 deg
     - 73.82
     - 79.8
     - 80.25
     - 81.92
     - 77.86
   * - integrator1
     - integrator1_cm_pm
     - at least 45 deg
     - 60.96
     - 66.73
     - 68.59
     - 71.95
     - 65.05
   * - integrator1
     - integrator1_eps
     - at most 0.1 %
     - 0.05487
     - 0.002787
     - 0.03989
     - 0.001777
     - 0.01841
   * - integrator1
     - integrator1_swing
     - at least 0.35 V
     - 0.4664
     - 0.5156
     - 0.6687
     - 
     - 
   * - integrator2
     - integrator2_pm
     - at least 50 deg
     - 56.12
     - 60.67
     - 59.81
     - 63.51
     - 61.08
   * - integrator2
     - integrator2_cm_pm
     - at least 45 deg
     - 70.86
     - 76.86
     - 75.52
     - 78.35
     - 76.67
   * - integrator2
     - integrator2_swing
     - at least 0.25 V
     - 0.3041
     - 0.4857
     - 0.5115
     - 
     - 
   * - quantizer
     - quantizer_delay
     - at most 15 ns
     - 1.091
     - 3.192
     - 1.137
     - 1.557
     - 3.445
   * - phase_generator
     - phase_gap_rz
     - at least 85, at most 150 ns
     - 123.3
     - 127.6
     - 124.8
     - 
     - 
   * - phase_generator
     - phase_gap_dac
     - at least 100 ns
     - 120.9
     - 117.1
     - 115.7
     - 
     - 
   * - phase_generator
     - phase_te
     - at least 20, at most 40 ns
     - 22.43
     - 24.33
     - 37.3
     - 
     - 
   * - phase_generator
     - phase_dac_width
     - at least 247.5, at most 252.5 ns
     - 249.8
     - 249.8
     - 249.8
     - 
     - 
   * - phase_generator
     - phase_nonoverlap
     - at least 5, at most 10 ns
     - 5.952
     - 5.438
     - 9.683
     - 
     - 
   * - offset_dac
     - offset_span
     - at least 10.5 mV
     - 11.26
     - 11.26
     - 11.29
     - 
     - 
   * - offset_dac
     - ccia_chopped_gain
     - at least -13.1, at most -9.7 V/V
     - -10.36
     - -10.33
     - -10.36
     - 
     - 

4. Whole circuit from a supply ramp at slow_cold
=================================================

``make ramp_search`` runs the whole circuit at slow_cold (ss, 1.62 V,
-40 C, high R and C) with the CCIA extracted: the supply ramps from 0 V to
1.62 V in 10 us, the controller is released 2 us later, and the +9 mV bridge
offset is searched and its residual read as in the search bench. The run on
commit 1c32b09 (the CCIA's netlist then merged its transistor fingers but not
yet its capacitor units) converged in its operating point by dynamic gmin
stepping and gave the figures below. It took 54 minutes of wall time as one
ngspice process on an 8-core machine that was not saturated, so about 54
CPU-minutes (5.5 s a clock).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Residual after the search
     - -0.063 mV (limit 0.5 mV)
   * - Offset code
     - +12 (9.0 mV)
   * - Search done
     - 246.75 us after the start of the ramp
   * - Failures
     - none
