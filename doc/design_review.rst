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
   * - 16
     - Wire-load estimates: the CCIA's schematic carried 100 fF on each
       virtual ground. Its extraction puts 511 and 522 fF there, of which
       254 and 257 fF couple to the net's own Cin input plate and add to
       Cin, and 257 and 265 fF are parasitic, 2.6 times the estimate. The
       noise row moved from 14.5 to 16.5 nV/rtHz.
     - medium
     - None for the drawn CCIA, whose rows all hold on the extraction. The
       estimated wire loads of the blocks still on their schematics
       (integrators, quantizer, phase generator, DACs, bias) are of the same
       kind and are trusted only to about a factor of 3, so the rows that
       rest on them with little margin (integrator 2's differential phase
       margin of 55.3 degrees at fast_hot, integrator 1's swing of 0.53 V at
       slow_cold) stay provisional until those blocks are drawn.
     - The layout records (``make records``, from Magic's extraction) list
       each virtual ground's split; each block's extraction, once drawn,
       replaces its estimate in every bench that holds it.
   * - 17
     - Resolution of the solver comparison: the function bench keeps 106
       clocks (M of 50), so one bit moved at a window end changes the
       reading by 0.0135 mV, and two correct runs whose bitstreams part
       differ by about 0.014 mV rms. A correct setting would fail one corner
       in three at 0.02 mV, and a setting biased by 0.01 mV would pass.
     - medium
     - The comparison uses a window of 304 clocks (M of 152, about 1 uV
       rms), bounded by 0.02 mV or three times the difference of two trtol 1
       runs that differ only in their start, whichever is larger.
     - ``make solver_check`` (corners/solver_check.toml), recorded in
       section 2.
   * - 18
     - Latch jumps depend on the mismatch sample: before the latch
       capacitors, Gear at trtol 7 glitched in one fast_hot offset sample in
       five. A setting judged on three nominal runs passes with a
       probability near 0.5 and then voids offset runs, where the locked
       offset row fails.
     - high
     - A setting is judged on every run that it serves: the 30 offset
       samples at their seeds (each within 3 uV of its trtol 1 offset, chop
       edges clean), the search (same code, residual within 0.02 mV) and
       the function deck at each corner.
     - ``make solver_check``, recorded in section 2, and the chop-edge
       check that voids every whole-circuit and offset run.
   * - 19
     - Speed that the search needs: the fault stage takes about 5 minutes
       after the search, so the 574-clock search must end within 25
       minutes, 2.6 s a clock under full load, against 6 to 7 s at trtol 1.
     - high
     - The phase generator's storage nodes carry 100 fF (design failures,
       section 3.11), so the latches keep their states at a looser
       tolerance. The whole circuit runs at xtrtol=2 (1.8 to 2.1 s a clock
       under load, against 5.2 to 5.4 s at trtol 1, a figure that finding 21
       puts in doubt). The offset bench runs at trtol 3 since the CCIA's
       reset release was fixed (design failures, section 1.14); before
       that, one sample's CCIA DC moved by 18 mV at trtol 3 (section 2).
     - ``cpu_s_per_clock`` of the function bench and the wall time and
       CPU-minutes that ``.ci/run`` prints.
   * - 20
     - Cost of characterising at every corner: about 85 s a corner, pushed
       past 120 s by the integrator and quantizer benches, in about 18
       benches of each CI run. A typical-value exemption judged against a
       tenth of residual_model's margin (0.023 mV) cannot pass, since two
       readings of the search's window already differ by 0.024 mV.
     - medium
     - Up to 2.5 CPU-minutes of characterisation, counted in CI's budget;
       each bench characterises only the groups its figures use, and an
       exemption is judged against the figure's own scatter between two
       runs that differ only in their start.
     - The datasheet's parameter table per corner and its exemption sweep
       (section 8), and the CPU-minutes that ``.ci/run`` prints.
   * - 21
     - CPU time of runs side by side: a whole-circuit run took its ngspice
       time as the change in its process's total over finished children.
       Where two runs start from one process in threads (the solver
       comparison's function and search benches), the run that ends second
       also counts the first. Two runs of the settling study, side by side,
       printed 4.33 and 8.67 s a clock at typical.
     - medium
     - Each run waits for its own ngspice and counts that process alone.
       The trtol 1 costs of 5.2 to 5.4 s a clock in section 2 came from
       such pairs, so they may hold the adopted run's time as well; they
       were not measured again.
     - A unit test runs two whole-circuit runs side by side on a stand-in
       simulator and checks that each counts only its own time.
   * - 22
     - CI cost on machines of one kind: the same commit took 130 and 336
       CPU-minutes on two machines whose function decks ran at 2.33 and
       5.68 s a clock, so a budget in CPU-minutes holds on one machine and
       fails on the other.
     - high
     - ``make test`` prints the function deck's s a clock at typical from the
       same run and the CPU-minutes scaled by 5.7 over it, and fails above
       200 on that scale unless ``ci_cost`` stands in the pending list. A
       change of solver or extraction is judged by running the function
       deck before and after side by side.
     - measure/ci_cost.py and its unit tests, and the figures that
       ``.ci/run`` prints.

2. Solver setting and CPU time
==============================

The whole-circuit benches run with trapezoidal integration, KLU and
``xtrtol=2`` (whole.SOLVER), and the offset bench with ``trtol=3``. ngspice
sets trtol to 1 beside the controller's d_cosim unless xtrtol is given, and
at 1 the whole circuit cost 5.2 to 5.4 s of ngspice a clock, so the 574-clock
search set the CI's wall time. Every setting was first run on the circuit as
it stood, then judged on every run that it serves against trtol 1 runs of the
same decks. The phase generator's storage nodes were raised from 20 to
100 fF first, because at trtol 7 its latches jumped (design failures,
section 3.11), and the offset bench's 1.5 ns lag of rz then went (design
failures, section 4.6).

Speed
-----

The table gives ngspice's CPU time a clock of the function deck at typical
(360 clocks, CCIA extracted, other blocks schematic, 100 fF storage nodes),
with seven to twenty other ngspice runs sharing the eight cores. The search
needs 2.6 s or less to end within about 25 minutes under a full CI load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - s a clock
     - Outcome
   * - trap, trtol 1 (what d_cosim forces)
     - 5.24
     - reference
   * - trap, xtrtol=7
     - 1.59
     - +5 mV reading 0.035 mV off, search residual one bit off
   * - trap, xtrtol=3
     - 1.80
     - +5 mV reading 0.018 mV off at typical, not run further
   * - trap, xtrtol=2
     - 2.12
     - adopted
   * - trap, xtrtol=7, xmu=0.3
     - not timed apart
     - clean chop edges in one 120-clock run, not judged further

Before the storage nodes were raised, 62-clock runs at typical (four side by
side on an idle machine) gave 7.8 s a clock at trtol 1, 3.2 s at xtrtol=7
with two chop glitches, 3.5 s with xmu=0.3 and six glitches, and 5.7 s with
Gear at xtrtol=7 and six glitches. Neither damping nor Gear moved the jumps,
which sat in quiet parts of the RZ phase with 10 ns steps. Earlier attempts
on the trtol 1 circuit: bypass=1 moved the +5 mV reading by 0.058 mV,
reltol=2e-3 saved 18%, gear cost 50% more, and a print step of 10 to 50 ns
changed nothing, since the truncation error sets the step.

Comparison
----------

``make solver_check`` (corners/solver_check.toml, benches/solver_check.py)
runs each deck with the adopted setting and with trtol 1 side by side. The
+5 mV function deck keeps a window of 304 clocks (M of 152). Two trtol 1
runs at typical whose supply ramps differ (1.0 and 1.5 us) read 4.9215 and
4.9230 mV, so three times their difference (0.0045 mV) stays below
0.02 mV, which is the bound. The xtrtol=2 runs of the function decks at
slow_cold and fast_hot and of the search were made by hand from the decks
that solver_check wrote, with the setting line changed, against the trtol 1
runs of that make target; the typical function run likewise. Every run in
the table had clean chop edges.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Run
     - trtol 1
     - xtrtol=2
     - Difference
     - Bound
   * - function, typical, mV
     - 4.9215
     - 4.9305
     - +0.0090
     - 0.02
   * - function, slow_cold, mV
     - 4.9185
     - 4.9230
     - +0.0045
     - 0.02
   * - function, fast_hot, mV
     - 4.9455
     - 4.9350
     - -0.0105
     - 0.02
   * - supply and reference power
     - 0.98075, 0.64108, 1.47183 mW
     - 0.98084, 0.64111, 1.47201 mW
     - +0.009, +0.005, +0.012%
     - 0.5%
   * - search, typical, 120 us window
     - code -12, -0.0469 mV
     - code -12, -0.0375 mV
     - same code, +0.0094 mV
     - same code, 0.02 mV
   * - search, typical, the bench's 40 us window
     - -0.0422 mV
     - -0.0211 mV
     - +0.0211 mV
     - reads in steps of 0.0105 mV

At xtrtol=7 the same comparison read +0.0345, -0.0180 and +0.0060 mV on
the function decks (typical, slow_cold, fast_hot), with the power within
0.031%, and the search ended on the same code with a residual of
-0.0211 mV, one bit of its 80-clock window from trtol 1's -0.0422 mV. At
xtrtol=3 the typical function deck read 4.9035 mV (-0.0180 mV).

The search bench's own residual window (40 us, M of 40) reads in steps of
0.0105 mV, so one moved bit already reaches the 0.02 mV bound: at both
xtrtol=7 and xtrtol=2 it read -0.0211 mV against -0.0422 mV at trtol 1,
with the same code. ``make solver_check`` therefore runs the search 80 us
longer and also reads a 120 us window (M of 120, steps of 0.0012 mV), on
which the table judges it.

The offset bench was judged on its 30 mismatch samples at their seeds. At
trtol 7 the fast_hot samples moved by -4.98 to +3.60 uV from their trtol 1
offsets, two of ten beyond 3 uV, and slow_cold samples run by hand at trtol
7 (with the rz lag still in the deck) read +37 to -49 uV against -14 to -28 uV
at trtol 1, and sample 6 read its calibration step the wrong way. Four trial
settings on the four fast_hot samples furthest off (3, 7, 8 and 10) stayed
within 3 uV: trtol 2 (0.36 uV), trtol 3 (1.61 uV), chgtol=1e-16 (1.31 uV)
and Gear (2.10 uV). At trtol 3 every one of the 30 samples had clean chop
edges and an offset within 1.8 uV of trtol 1, as the table gives, for 49 to
80 CPU-s a sample against 85 to 123 s. It was adopted, and the CI run on
commit 0f3cc66 then failed the ccia_dc row: slow_cold sample 5 read
28.67 mV against 10.18 mV at trtol 1 in the same deck, while the other 29
samples stayed within 0.8 mV. The comparison had judged the offset alone.
The chopped-domain DC is what the reset release leaves on the CCIA's
pseudo-resistor path (319 ms at slow_cold), so it keeps any error made
at that edge. The offset bench went back to trtol 1, which costs about
25 CPU-minutes more in CI and no wall time, since the search is longer;
``make solver_check`` now also compares the CCIA's DC of every sample, and
keeps trtol 3 as its offset candidate, so it repeats this rejection
(commit 83c2dfe, slow_cold: +18.49 mV in sample 5, the others within
0.18 mV). Trtol 2 was then run by hand on all 30 samples from the same
decks: the offsets stayed within 0.92 uV of trtol 1 but for slow_cold
sample 5 (+2.39 uV), whose CCIA DC read 26.38 mV, so trtol 2 is rejected
too. That sample is not settled at trtol 1 either: its CCIA DC read
6.90 mV at trtol 0.5, 6.17 mV at trtol 1 with reltol 1e-4 and 7.87 mV at
trtol 1 with chgtol 1e-16, against 10.18 mV at trtol 1, and its offset
-19.2 to -19.5 uV against -18.69 uV. The ccia_dc row therefore reads about
4 mV high on that sample, on the safe side of its 20 mV limit, and the
offset row's figures carry about 1 uV of solver error.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - trtol 1 offsets, uV
     - trtol 3 minus trtol 1, uV
     - CCIA DC, trtol 3 minus trtol 1, mV
   * - typical
     - -24.36 to -16.33
     - -1.27 to +1.78
     - -0.80 to +0.10
   * - slow_cold
     - -27.79 to -14.18
     - -0.73 to +2.26
     - -0.18 to +18.49 (sample 5)
   * - fast_hot
     - -31.46 to -9.37
     - -0.82 to +1.61
     - -0.05 to +0.04

The cause of that tolerance was then found in the CCIA: its reset fell while
the virtual grounds were still slewing from the bias start-up, so each
tolerance froze another phase of a 30 mV swing onto Cfb (design failures,
section 1.14). With the reset sinks that settle the CCIA before the release,
slow_cold sample 5 reads -0.527, -0.514 and -0.491 mV at trtol 1, 2 and 3,
and the offset bench was judged again at trtol 3 on all 30 samples at their
seeds, each pair side by side, with the CCIA extracted and the other blocks
on their schematics (``signoff sim corners/solver_check.toml solver_offset``
at typical and slow_cold; at fast_hot the same deck body and header run by a
scratch script, which reproduced solver_check's slow_cold sample 5 exactly).
Every run had clean chop edges. The offsets moved by at most 2.27 uV (fast_hot
sample 3) against the 3 uV bound and the CCIA DC by at most 0.43 mV
(slow_cold sample 7) against 1 mV, for 91 to 124 CPU-s a sample against 160 to
216 s at trtol 1 on a shared machine, about 0.6 of the time. Trtol 3 was
adopted; looser settings were not tried, since fast_hot sample 3 is already
0.7 uV from its bound. The table gives every sample.

.. list-table::
   :header-rows: 1
   :widths: 16 8 19 19 19 19

   * - Corner
     - Sample
     - Offset, trtol 1, uV
     - trtol 3 minus trtol 1, uV
     - CCIA DC, trtol 1, mV
     - trtol 3 minus trtol 1, mV
   * - typical
     - 1
     - -20.542
     - +0.254
     - +3.0384
     - -0.0014
   * - typical
     - 2
     - -14.773
     - +0.024
     - +0.1651
     - +0.0516
   * - typical
     - 3
     - -19.227
     - +0.700
     - -2.7003
     - -0.0719
   * - typical
     - 4
     - -19.364
     - +0.766
     - +1.1665
     - +0.0591
   * - typical
     - 5
     - -21.228
     - +0.524
     - -0.7025
     - +0.0463
   * - typical
     - 6
     - -16.795
     - -0.167
     - +0.4258
     - +0.0057
   * - typical
     - 7
     - -23.649
     - +0.436
     - -2.5151
     - +0.0120
   * - typical
     - 8
     - -20.522
     - +1.845
     - -0.2803
     - +0.0121
   * - typical
     - 9
     - -20.213
     - +1.993
     - -0.4646
     - +0.0726
   * - typical
     - 10
     - -12.939
     - +0.599
     - +1.3516
     - -0.0197
   * - slow_cold
     - 1
     - -19.442
     - +0.798
     - +3.1586
     - -0.1196
   * - slow_cold
     - 2
     - -18.478
     - +0.281
     - +0.0209
     - -0.0989
   * - slow_cold
     - 3
     - -18.170
     - -1.151
     - -2.6543
     - -0.1057
   * - slow_cold
     - 4
     - -23.397
     - -0.410
     - +1.3658
     - +0.1675
   * - slow_cold
     - 5
     - -21.647
     - +0.465
     - -0.5273
     - +0.0366
   * - slow_cold
     - 6
     - -19.214
     - +0.766
     - +0.5327
     - +0.0330
   * - slow_cold
     - 7
     - -19.611
     - +0.596
     - -1.8028
     - +0.4253
   * - slow_cold
     - 8
     - -24.316
     - +0.169
     - -0.0160
     - +0.0473
   * - slow_cold
     - 9
     - -21.738
     - +0.283
     - -0.5280
     - -0.0771
   * - slow_cold
     - 10
     - -10.591
     - +0.520
     - +1.2591
     - -0.1533
   * - fast_hot
     - 1
     - -22.934
     - -0.327
     - +2.6580
     - -0.0506
   * - fast_hot
     - 2
     - -9.772
     - -0.458
     - +0.1971
     - +0.0663
   * - fast_hot
     - 3
     - -19.177
     - +2.265
     - -2.8407
     - -0.0666
   * - fast_hot
     - 4
     - -15.072
     - -0.383
     - +1.0796
     - +0.0454
   * - fast_hot
     - 5
     - -26.741
     - +1.868
     - -0.7350
     - +0.0505
   * - fast_hot
     - 6
     - -19.380
     - +1.339
     - +0.3599
     - +0.0179
   * - fast_hot
     - 7
     - -32.952
     - -0.178
     - -2.9252
     - -0.0973
   * - fast_hot
     - 8
     - -28.551
     - +0.906
     - -0.4744
     - +0.0103
   * - fast_hot
     - 9
     - -25.369
     - +0.578
     - -0.4622
     - +0.0502
   * - fast_hot
     - 10
     - -8.629
     - +1.745
     - +1.1885
     - -0.0209

On the same deck at trtol 3, a print step of 20 ns in place of 10 ns, or a
40 ns maximum step, saved 0 to 12% of the CPU time and moved the offsets of
two slow_cold samples (seeds 40001 and 40002) by up to 2.0 uV, so the step
stays at 10 ns; the truncation error, not the print step, sets the step.

Run lengths
-----------

Each run was shortened only as far as its figures move within their own
scatter between two runs that differ only in their start. The function
bench reads a triangular window of 100 clocks (M of 50) after a settling
time counted from the supply ramp. ``make run_length`` (corners/run_length.toml,
benches/run_length.py) runs the +5 mV deck from two starts (supply ramps of
1.0 and 1.5 us) at each corner, each as long as the bench was before (30 us of
settling and the window), and reads the window after each candidate
settling time. The readings step by 0.0135 mV, one bit at a window end. The
table gives each start's move from its reading at 30 us, schematic blocks with
the CCIA extracted, run before the CCIA's reset sinks (commit c1450f5 set
the bench from it).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner, start
     - 25 us, mV
     - 20 us, mV
     - 15 us, mV
     - 12 us, mV
     - 8 us, mV
   * - typical, 1.0 us
     - +0.0135
     - +0.0270
     - 0
     - 0
     - +0.0270
   * - typical, 1.5 us
     - -0.0135
     - -0.0135
     - -0.0135
     - +0.0135
     - 0
   * - slow_cold, 1.0 us
     - -0.0135
     - -0.0135
     - 0
     - 0
     - -0.0135
   * - slow_cold, 1.5 us
     - 0
     - +0.0135
     - +0.0135
     - +0.0135
     - 0
   * - fast_hot, 1.0 us
     - +0.0270
     - +0.0135
     - 0
     - -0.0135
     - 0
   * - fast_hot, 1.5 us
     - -0.0135
     - 0
     - -0.0270
     - -0.0270
     - -0.0135

At 30 us the two starts read 4.9140 and 4.9275 mV at typical and slow_cold
and 4.9410 and 4.9545 mV at fast_hot, one step apart, and their difference
over the last 10 us of window positions is 0.016, 0.021 and 0.016 mV rms.
The moves are of the same size at every settling time from 25 us down to
8 us (0.0165 mV rms over the six runs at 12 us, 0.0135 mV at 8 us), so they
are the window's own scatter and no settling shows. The bench now settles
for 12 us, two chop periods more than the shortest tried, and runs 124 clocks
in place of 162. Its reading at typical stayed 4.9140 mV and its power
0.9808 mW (``signoff sim signoff/modulator.toml function --corner typical``
before and after).

The offset bench's segments were tried 5 us shorter at trtol 3 on slow_cold
sample 5: the first chop period after the release dropped, and the zero and
step windows moved to 5.0 to 16.5 and 19.5 to 31.5 us. Two starts (supply
ramps of 1.0 and 1.1 us) read -21.182 and -21.197 uV as the bench is and
-21.327 and -21.382 uV shortened, so the offset moved by 0.15 to 0.19 uV
against 0.015 uV between the starts, and the segments stayed as they are.
The CCIA DC moved by 0.005 mV against 0.27 mV between the starts. The reset
segment cannot shrink, since the bias starts only 2.2 to 2.7 us into the run
at slow_cold. The shortened run cost 91 to 99 CPU-s against 108 to 128 s.

The quantizer bench printed every 10 ps, which caps ngspice's step. At 30 ps
its delay reads 0.05 to 0.14% short of 10 ps at the three corners (1.3855,
3.1901 and 1.1352 ns) and at most 0.25% at the crossed corners, for 18 to
20 CPU-s a corner against 74 to 81 s (``signoff sim`` runs of the bench at
each step, schematic, on the code of commit ccb0716). At 50 ps fast_hot read
1.07% short,
and at 40 ps every corner stopped on a step too small at the input's 1 ns
edge, so 30 ps was taken. The printed kickback moves by about 10% with the
step.

The integrator swing benches solved every point of their sweep twice, once in
an operating point and again in the AC run, each from zero with gmin or
source stepping. The AC run now keeps its operating point, and the output is
read from it. Every printed figure stayed the same (integrator 1: 0.6491,
0.5306 and 0.6394 V; integrator 2: 0.5231, 0.5269 and 0.4734 V), and
integrator 1's bench fell from 30.5, 157.4 and 33.5 to 15.5, 79.4 and
19.1 CPU-s at typical, slow_cold and fast_hot (integrator 2's from 15.5,
35.0 and 14.0 to 8.9, 17.7 and 8.6), old and new decks side by side on the
schematic, on the code of commit dd0b29c. Why the Miller OTA's operating point
needs stepping at all was narrowed but not removed: with every node set to
its solution, Newton converges in 7 to 21 iterations, every variant found the
same solution, and the bare OTA with its CMFB still needs gmin stepping
without the choppers and the bias cell, so no second state or missing DC
path was found.

The model benches share no results, so every one characterises its own
corner. The model search, INL and +5 mV benches now run shorter decks of the
groups whose parameters their figures cannot resolve: the phase bench at a
5 ns step (search and INL only), the CCIA settling at twice its step, the
chop loss over its first two edges at a 2 ns step, and the offset DAC's span
at a 10 ns internal step (search only). Each parameter moved by less than
its bench can see: the +5 mV model reading by at most 0.4 uV (its scatter
over eight seeds is 0.48 uV rms), the search residual by at most one step of
its 80-clock window (0.0211 mV), and the INL (11.14, 14.18 and 11.81 ppm
before, 9.79, 10.80 and 12.15 after) within the range that starts alone
give (5.6 to 14.2 ppm over settles of 196 to 205 clocks at slow_cold). The characterisations fell from about 118 to 45
to 52 CPU-s (search), from 97 and 148 to 40 to 71 (INL) and from 96 to 60
(+5 mV), in runs of the model benches and of scratch copies of
characterise.py on the code of commit b5ca468 (schematic blocks, CCIA
extracted, before its reset sinks). The model bench keeps the full decks: its noise-free folded-noise
figures barely move with the seed or the start (qnoise_rz 0.6588 to
0.6540 nV/rtHz over four settles), yet moved by up to 40% when one parameter
changed by 0.09%, so no shortening stays inside their scatter.

CI time
-------

The ``.ci/run`` on a clean clone of commit cf42295, with an empty HOME on an
8-core machine, signed both configurations off (SIGNOFF PASS, all 37 rows
and all four faults) in 57.2 minutes of wall time and 204.7 CPU-minutes for
the two sign-offs. Its function bench printed 5.07, 5.39 and 5.11 s of
ngspice a clock at typical, slow_cold and fast_hot, so this was a slow
machine, and the cost on the slow machine's scale is 230.1 CPU-minutes
against the budget of 200. During its search and its fault stage the
machine also ran the whole-circuit solver trials told below, up to eight
runs more, so its wall time reads long. The table gives each bench's
run-minutes (scripts/run_minutes.py, wall time of its run folders) beside
those of the review CI of commit 7cd8c8f on a machine at 5.68 s a clock,
and the same figures scaled to 5.7 s a clock.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - 7cd8c8f, minutes
     - cf42295, minutes
     - 7cd8c8f at 5.7 s
     - cf42295 at 5.7 s
   * - offset (30 samples)
     - 152
     - 70.6
     - 153
     - 79.3
   * - search
     - 59
     - 46.3
     - 59.2
     - 52.0
   * - function (3 corners)
     - 65
     - 37.3
     - 65.2
     - 41.9
   * - model
     - 17
     - 13.6
     - 17.1
     - 15.3
   * - model_search (9 points)
     - 19
     - 7.9
     - 19.1
     - 8.9
   * - model_inl
     - 8
     - 4.1
     - 8.0
     - 4.6
   * - logic_flow
     - 5
     - 4.3
     - 5.0
     - 4.8
   * - quantizer
     - 4
     - 1.2
     - 4.0
     - 1.3
   * - integrator1_swing
     - 4
     - 1.9
     - 4.0
     - 2.1
   * - every other bench
     - about 11
     - 8.0
     - about 11
     - 9.0
   * - all benches
     - 344
     - 195.2
     - 345
     - 219.4

The benches now cost 36% less on one scale; the rest of the 230.1
CPU-minutes is the fault stage (605 s of wall time: the td fault re-runs the
model bench at three corners), the CCIA's own sign-off (about 1 CPU-minute)
and the overhead of the runs. What was tried, each against its own bound:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Cost
     - Outcome
   * - offset bench at trtol 3, after the CCIA's reset fix
     - 0.6 of trtol 1
     - adopted, 30 samples within 2.27 uV and 0.43 mV
   * - function bench settling 12 us in place of 30 us
     - 124 in place of 162 clocks
     - adopted, moves within the scatter of two starts
   * - quantizer at 30 ps, swing sweeps solved once, shorter
       characterisation groups for the model search, INL and +5 mV
     - a quarter, a half, about a half
     - adopted
   * - offset bench at a 20 ns print step or a 40 ns maximum step
     - 0 to 12% less
     - refused, offsets moved by up to 2.0 uV
   * - offset segments 5 us shorter
     - about 15% less
     - refused, 0.17 uV against 0.015 uV between starts
   * - offset bench at trtol 3 with reltol=2e-3
     - 0.7 of trtol 3
     - refused, typical sample 4 moved 3.65 uV from trtol 1
   * - offset bench at trtol 5
     - 0.8 of trtol 3
     - not judged, two fast_hot samples moved 0.95 and 1.32 uV from trtol 3
   * - whole circuit at xtrtol=2 with a 20 ns print step
     - 6% less
     - same reading and power over 100 clocks at typical, not judged further
   * - whole circuit at xtrtol=2 with reltol=2e-3
     - 0.69 of xtrtol=2
     - same reading and power within 0.005% over 100 clocks at typical;
       judged against trtol 1 below, not adopted yet
   * - whole circuit at xtrtol=3, or xtrtol=2 with bypass=1
     - 0.80 and 0.76 of xtrtol=2
     - the +5 mV reading moved by -0.054 and -0.027 mV over 100 clocks, not
       judged further

The reltol=2e-3 candidate was then run through ``make solver_check``'s
function and search comparisons, with whole.SOLVER set to it in a scratch
copy of commit b1a4326, whose code is that of cf42295 (CCIA extracted,
other blocks schematic, each run counting its own CPU time). Over 304 clocks the +5 mV reading moved from
trtol 1 by +0.0090, -0.0105 and -0.0030 mV at typical, slow_cold and
fast_hot, against the bound of 0.02 mV, and the power by at most 0.009%, with
clean chop edges in every run. It cost 3.21, 3.51 and 3.39 s a clock against
6.15, 6.55 and 6.26 s at trtol 1, side by side on a machine shared with
eight runs. The +9 mV search ended on the same code (-12) with both
settings, and its 120 us residual read -0.0352 mV against -0.0492 mV at
trtol 1 (+0.0141 mV, bound 0.02), at 3.04 against 5.85 s a clock; the
bench's own 40 us window read -0.0211 against -0.0844 mV, six of its
0.0105 mV steps apart. The setting thus meets every bound on every run that
it serves. It was not adopted in this release, because the sign-off
above had already run and the change would need another; it is the next lever on the cost, worth about a third of the
function and search runs, or some 25 CPU-minutes on the slow scale.

The ``.ci/run`` on a clean clone of commit bf162be, with an empty HOME on an
8-core machine, signed both configurations off (SIGNOFF PASS) in 24.6
minutes of wall time and 130.4 CPU-minutes for the two sign-offs, and 25.4
minutes in all. The spec stage took 1186 s and the fault stage 260 s, and the
search ran 1179 s for its 574 clocks. The function bench printed 2.33, 2.29
and 2.41 s of ngspice a clock at typical, slow_cold and fast_hot beside seven
other runs. The run before it, on commit 942f43c, passed in 30.5 minutes
and 143.1 CPU-minutes; there each function corner took about 6.3 minutes
with its model part, each offset sample about 2.1 minutes, the search 1437 s
and the model bench 4.2 minutes at slow_cold (wall times of the run
folders). The run on commit 0f3cc66, with the offset bench at trtol 3, took
18.9 minutes and 82.7 CPU-minutes and failed ccia_dc, as told above. The
last run at trtol 1, on commit 97aacd2, took 61.1 minutes and 269.1
CPU-minutes.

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
storage nodes grew to 100 fF each (design failures, section 3.11), on its
schematic at commit 8a93ae8, and the table holds those figures; the RZ gap
grew by 1.4 to 3.1 ns and the DAC gap shrank by as much.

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
     - 124.7
     - 130.7
     - 126.2
     - 
     - 
   * - phase_generator
     - phase_gap_dac
     - at least 100 ns
     - 119.5
     - 114.1
     - 114.4
     - 
     - 
   * - phase_generator
     - phase_te
     - at least 20, at most 40 ns
     - 22.52
     - 24.24
     - 37.46
     - 
     - 
   * - phase_generator
     - phase_dac_width
     - at least 247.5, at most 252.5 ns
     - 249.6
     - 249.9
     - 249.7
     - 
     - 
   * - phase_generator
     - phase_nonoverlap
     - at least 5, at most 10 ns
     - 6.018
     - 5.46
     - 9.671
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
