.. ----------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
Design failures
=====================

Each entry names what failed, why, and what was changed. Figures in
sections 1 to 4 are from schematic simulations at the corner named, run with
``make sim``; section 5 names its own runs.

1. Front end
============

1.1 Virtual grounds at 0.10 V in the operating point
   The pseudo-resistors of the DC feedback are above 1e13 Ohm, so the
   junction leakage of a reset switch whose body sat on vss (ngspice's gmin
   across each junction, about 1e-12 S) pulled both virtual grounds from
   0.19 V to 0.10 V. Every junction on a virtual ground now faces its own
   level-shifted node: the pseudo-resistor wells sit on their sources and the
   reset switches are tees with the p-well on the middle node.

1.2 CCIA noise of 33 nV/rtHz in the first cut
   Flicker noise of the NMOS fold sinks (W 24, L 1) dominated at 200 kHz,
   where the choppers are static in .noise. The sinks became 4/4 um units and
   the input pair 400/0.25 um; the figure is 15.1 nV/rtHz at typical.

1.3 CCIA output common mode at 0.54 V, then collapsing under swing
   The CMFB tail was in triode; after resizing, the weak-inversion sensing
   pairs saturated beyond about 0.1 V of differential swing at slow_cold and
   the common mode fell to 0.71 V. The common mode is now sensed from the
   level-shifted outputs through 1 MOhm poly resistors with two capacitor
   units from the outputs, and compared by a PMOS pair with a replica follower
   of vcm.

1.4 CCIA loop gain of 1.3 dB in the loop bench
   The common-mode sense node was held only by a pseudo-resistor, and the
   operating point of the AC run converged with it 35 mV off and the outputs
   near 1.6 V. The resistive DC path of 1.3 fixed it; the figures no longer
   move with gmin from 1e-13 to 1e-11 or with the KLU solver.

1.5 Slow settling of the DAC return with 100 fF capacitor units
   With the bridge (1 kOhm a side) and the input chopper connected, Cin adds a
   slow pole: the slowest time constant after a DAC return was 22.0 ns and
   1.5% of the pulse was left at 85 ns, so the chop edge would reverse a tail
   of every fifth pulse. The unit is now 50 fF with every ratio kept (VDFS and
   the offset LSB unchanged): 12.8 ns at typical, noise 14.9 against
   14.2 nV/rtHz, unit mismatch 0.094% against 0.066%.

1.6 Output chopper body junctions
   The chopper cell keeps each NMOS body on its input side, which suits the
   bridge. In the CCIA's output chopper an open crossed gate then has a body
   junction between the two OTA outputs, which conducts once they differ by
   about 0.45 V at 85 C and cut the fast_hot swing to 0.22 V a side. The
   output chopper is now its own cell (chopper_output) with the bodies on vss.

1.7 Fold sinks 26 mV above saturation, offset DAC gates overlapping
   MB5 was lengthened to L 3 (0.1 V of margin at every corner). The offset
   DAC's NAND drivers were slow into their gate loads and let the gates
   overlap by 70 ps at a chop edge; larger drivers fixed it.

1.8 Offset DAC settling through a common-mode tail
   With PMOS-only switches the two plates of a group move at slightly
   different rates, and that difference can drain only through the tap string
   (15 to 20 ns). The first sizing settled a chop edge to 0.1% in 78 ns at
   slow_cold; shared switches of W 20 um and group switches of 1.5, 2, 4 and
   7 um bring it to 40 to 49 ns. The first buffer skew also left no gap
   between the code switches on a code change; a longer NMOS in the first
   inverter gives at least 0.10 ns.

1.9 Feedback DAC make delay unequal at the two ends of the pulse
   A 1.5 um NAND pull-up into 24 um of enable gates made the end of the pulse
   1.0 ns late against 0.56 ns at its start at slow_cold, which shortens the
   pulse. Wider NAND and NOR pull-ups and vcm drivers give 0.62 and 0.80 ns,
   and the equivalent pulse width is 249.97 ns.

1.10 CCIA common-mode feedback at its limit at slow_cold
   At ss, 1.62 V and -40 C the tail mirror delivers 8% less and the fold
   sinks more than their ratios, so the top sources must carry 28.5 uA while
   the CMFB at balance gives about 16 uA. The CMFB saturated and the output
   common mode sat at 0.78 V on the schematic. On the extracted CCIA the
   operating point then found a second solution with the outputs at 0.24 V
   and the virtual grounds at 0 V, and the chopped gain read -5.8 against
   -10.4. MC5 went from W 2 to 2.5 and the sinks from W 48 to 44: the
   common mode now sits at 0.907 V with 7 mV of CMFB error, and the
   operating point converges in dynamic gmin stepping.

1.11 Virtual grounds coupled through a checkerboard array
   The first capacitor array interleaved Cin+ and Cin- unit by unit, which
   put 392 fF between vgp and vgn. Each row of the array now holds one side
   only (rows P N N P), with its own metal5 track to its trunk, and the
   coupling is 43 fF.

1.12 CCIA settling figure lost at fast and hot with low supply
   The settling bench took the time constant from the error 40 and 85 ns
   after the DAC return. At fast corners the error had reached its final
   level of 18 uV by then and changed sign, and the logarithm failed. The
   error is now referred to its level 200 ns after the return, and the slow
   time constant is read where it falls from 1% to 0.1% of the pulse.

1.13 Well junctions on the virtual grounds and reset tees
   The first layout put each pseudo-resistor on a virtual ground in an
   n-well on that virtual ground, which adds a diode to the substrate, and
   the reset tees' isolated p-wells in a deep n-well on vdd, which feeds
   leakage into the tee node. With the kit's diode models at fast_hot the
   two move the virtual grounds by -25 and +20 mV and nearly cancel, which
   holds only while their leakages match. The wells now sit on the follower
   outputs lsp and lsn, and the tees are two deep n-wells, one on each.

1.14 CCIA released before its virtual grounds had settled
   The chopped-domain DC of slow_cold sample 5 read 10.2 mV at trtol 1 and
   26 to 29 mV at trtol 2 and 3 (section 4.7). At slow_cold the bias starts
   2.2 to 2.7 us into the offset bench, and reset fell at 3.25 us while the
   followers, with 2.5 uA sinks, were still slewing the 4.5 pF virtual
   grounds through the reset tees. The OTA's output then swung by about
   30 mV, and the release froze whatever value it had onto Cfb, where the
   319 ms pseudo-resistor path keeps it. The bias start-up moves by about
   0.1 us with the tolerance, so each tolerance froze another phase of the
   swing (15.9, 28.7 and 30.0 mV just before the release at trtol 1, 2 and
   3). Released at 5.0 us on the old circuit, the same sample read 0.83 mV
   at every tolerance, and the release step itself from a settled state is
   -0.27 mV. Switched sinks (MS7 to MS10) now add 7.5 uA to each follower
   while reset is high, so the CCIA settles within about 0.4 us of the bias
   start, and the sample reads -0.53, -0.51 and -0.49 mV at trtol 1, 2
   and 3 on the extracted cell. A later second release, timed by chop,
   was not taken: the controller runs the DAC from the first clock after
   reset, and a release in a DAC phase would freeze about 0.19 V a side.

2. Integrators
==============

2.1 Loop bench operating point latched at 0 V
   Inductors from each OTA output to its virtual ground, meant as the bench's
   DC feedback, closed a positive common-mode loop through the input pair. The
   benches now feed back the differential part only, through controlled
   sources and 1e9 H.

2.2 ota_folded phase margin of 23 degrees at 48 MHz
   The summing-node capacitance of a W 20 / L 1 input pair, with R2 in
   parallel with Rz, made a feedback pole near 9 MHz, and the output load was
   small. The pair became W 6 / L 0.5 and each output got 0.58 pF of MIM:
   58 to 60 degrees at every corner.

2.3 ota_folded output common mode at 0.22 V at slow_cold, then 55 mV low
   The PMOS cascode bias left the top sources 0.18 V, in triode; MB5 and MB6
   were lengthened to L 3. The L 2 sinks mirrored an L 1 diode and carried
   6.8 uA instead of 5 uA; every NMOS mirror is now L 2.

2.4 ota_miller phase margin of 41 degrees
   The Miller capacitor (1 pF) and its zero resistor (1.3 kOhm) were too
   small and the CMFB diode carried large gates: now 1.6 pF, 3.0 kOhm and
   smaller loads, 77 degrees differential and 78 common mode.

2.5 State lost per chop edge of 0.093% at fast_hot
   The charge on the input pair's gates and the first stage's finite gain take
   a share of the state at every edge. A W 10 / L 0.5 pair, L 2 loads and
   2 MOhm sense resistors bring it to 0.060%.

2.6 No operating point for the integrators in the whole circuit
   An active-RC integrator has no DC feedback, so the operating point of the
   whole circuit put the integrators against a rail. Each integrating
   capacitor is now shorted by an NMOS switch while reset is high, so every run
   starts from the common mode.

2.7 Integrator 2 swing of 0.246 V at ff, 1.62 V and 85 C
   The PMOS cascode gate (MB6, W 0.8) sat low enough that the output
   cascode left saturation at +0.22 V while the top sources kept 0.2 V of
   margin. MB6 is now W 1.2: 0.304 V at that crossing and 0.473 to 0.527 V
   at the three corners.

3. Bias and timing
==================

3.1 Bias stuck at 0.17 uA at slow_cold
   The first start-up device shorted the two core gates and its pull-down was
   too weak. It now injects from vdd into the reference node, and the
   pull-down is four units.

3.2 Mirror and diode headroom
   A core PMOS of 8/2 um left the diode side at 0.29 V at slow_cold, and the
   phase generator's 16/4 um diode left its ibias pin at 0.28 V. They are now
   40/2 um and 32/4 um. A PMOS of W 0.42, L 20 is outside the kit's model
   (Pclm not positive) and became W 0.5.

3.3 Quantizer offset towards its previous decision
   The NAND latch loaded the two StrongARM nodes differently with its state,
   so +1 mV after a -1 mV decision did not flip the output. Both nodes now
   drive identical inverters.

3.4 te and non-overlap spread over corners
   Ramp-sensing inverters that also drove the next resistor gave te = 47 ns
   and a 245.3 ns pulse at slow_cold; two identical inverting stages give
   250.0 ns at every corner. A symmetric sense inverter gave a 4.1 to 11.3 ns
   non-overlap; PMOS-heavy ones give 6.9 to 8.5 ns.

3.5 dac_phase glitch when the loop goes idle
   With the run flip-flop clocked by the te-delayed edge, the gate opened
   before the flip-flop output changed and dac_phase glitched to 1.65 V at
   slow_cold. The flip-flop is clocked halfway through te.

3.6 Feedback DAC return to vcm in 14.3 ns at slow_cold
   The vcm switches became LVT W 8/16 and the reference switches W 4/8:
   4.2 ns.

3.7 td spread
   A plain bias-starved delay would spread about 1.9 times from slow_cold to
   fast_hot, more than the 85 to 150 ns window allows. td is ratiometric: the
   ramp, fed by the bias current, is compared with the same current through a
   resistor, so it depends on a resistor and a capacitor only.

3.8 td followed R times C across crossed corners
   The td ramp was compared with the same current through a poly resistor,
   so td was R times C. With fast transistors and high R and C the RZ gap was
   152.8 ns and the DAC gap 86 ns; with slow transistors and low R and C the
   RZ gap was 81 ns. A reference capacitor is now charged by the same current
   for exactly half a clock period (clk_late high) and holds through the RZ
   phase, so td is Cramp / Cref * T/2 (6 / 13 * 250 ns). The RZ gap is 121 to
   127 ns and the DAC gap 116 to 123 ns at all six corners run.

3.9 Non-overlap of 11.45 ns with fast transistors and high R and C
   The sense inverters were PMOS-heavy (W 3) to lengthen the gap at fast
   corners, which are low R and C at fast_hot. When fast transistors meet
   high R and C both effects add. At W 1 the gap is 5.37 to 9.69 ns at all
   six corners run.

3.10 Latch states jumping at clock edges in the offset bench
   In the offset bench at fast_hot, mismatch sample 7, the td latch output
   (chop_late) dropped to 0 as clk_late fell while its input (chop_sync) was
   high and fire was low, so the chop output flipped for one td and the
   offset measurement of that sample failed. Saving every phase generator
   node showed the latch nodes (hold, its keeper output and chop_late) moving
   from 1.98 V to 0 inside one 0.56 ns time step, with chop_sync, fire and
   both supplies still, and trap's alternating-sign ringing on the nodes
   around them. The same jump, at other clock edges, was found in sample 1,
   whose offset figure had passed with a 20 ns chop glitch in its window.
   Each latch node was a few fF, so a full swing carried less charge than
   ngspice's charge tolerance (10 fC) and truncation-error control never
   rejected the step. Measured by hand on signoff's offset decks of fast_hot
   samples 1, 3, 4, 5 and 7 (CCIA extracted, other blocks schematic), with
   the solver options or netlist changed as listed, before commit 3f9ac9a:

   - full-strength keepers (L 0.15) in all five latches: glitches in samples
     4, 5 and 7 at other edges (sample 4 with gear too);
   - trap, trtol 7: 14 glitch edges in sample 1;
   - trap, trtol 7, chgtol 1e-16: glitches in samples 1 and 7;
   - trap, trtol 1, chgtol 1e-16: sample 7 clean, about twice the CPU time;
   - gear, trtol 7: glitches in sample 1;
   - gear, trtol 1: 1.3 times the CPU; samples 1, 2, 4, 5 and 7 clean,
     sample 3 glitched at 21.52 us;
   - an ideal 20 fF on each of the ten latch nodes, trap, trtol 1: samples
     1, 3 and 7 clean, 1.1 times the CPU.

   Fix: each node that a transmission gate writes and a keeper holds (the td
   latch and both flip-flops) carries a 3 x 3 um MIM capacitor of about
   20 fF; the keeper outputs stay small, so the weak keepers follow a new
   state before their gate closes again. measure.offset now fails any run
   whose chop edges are not half a chop period apart, so a glitch can no
   longer pass as a figure.

   After the fix, ``signoff sim`` of the offset bench on commit 3f9ac9a at
   the three locked corners (30 runs) gave every run clean chop edges; eight
   slow_cold runs first failed on edges during the supply ramp, so the check
   now starts with chopping (commit 395d2fd) and their measurement was
   repeated by hand. The CI run on commit fb6bfb5 gave all 30 a figure.

3.11 Latch states jumping at trtol 7 with 20 fF storage nodes
   With ngspice's default trtol of 7 (xtrtol=7 beside d_cosim), the whole
   circuit at typical (120 clocks, CCIA extracted) showed seven chop edges
   off their half period, and the offset bench glitched in four of five
   fast_hot mismatch samples (1, 3, 5 and 7; sample 4 clean). Saving the
   td latch's nodes showed the jump in a quiet part of the RZ phase, with
   10 ns steps and every clocked node ringing by 10 to 25 mV from step to
   step, as trapezoidal integration does on stiff nodes. In one 10 ns step
   hold went from 0 to 0.94 V and chop_late_n from 1.8 to 0.5 V, with
   fire, clk_late and chop_sync still, and the latch then fell back within
   15 ns. The solver had taken a solution near the latch's metastable point
   and its truncation check passed it, because the charge moved on a 20 fF
   node was small. Fix: the five storage nodes carry a 7 x 7 um MIM (about
   100 fF) in place of 3 x 3 um. On the same decks at trtol 7 the whole
   circuit ran with clean chop edges at all three corners (120 clocks
   each), and so did the offset bench in all ten fast_hot and all ten
   slow_cold samples run by hand (the typical ones were stopped for the
   solver comparison of the design review, section 2, which runs all 30).
   The slow_cold offsets themselves were far off at trtol 7 (+37 to -49 uV,
   and sample 6 read its calibration step the wrong way), so the offset
   bench stays at a tighter tolerance (section 4.7). Weaker keepers (L 2) were also clean in
   one whole-circuit run at typical, but were not taken, because the jump
   needs no disturbance from the keeper.

4. Whole circuit
================

4.1 10.5 s of ngspice per clock period
   The first whole-circuit run took 10.5 s a clock: the transient step of
   1 ns also capped the internal step, the gear method and the sparse solver
   were in use, and the two DACs held 260 MOSFETs of logic. The whole-circuit
   decks now run trap with KLU and a 10 ns print step, and the DACs were
   redrawn with 86 MOSFETs (shared polarity and non-overlap in the offset
   DAC, single-polarity stacks in the feedback DAC). A 12 us run of the whole
   circuit went from 102.6 s to 63.0 s of CPU with the same supply current.

4.2 Loop margin off by 360 degrees
   The loop-gain measurement unwrapped the phase from 1 Hz, where the return
   ratio of an integrator is a difference of nearly equal numbers; at
   fast_hot it read -299.6 degrees for a margin near 60. The phase is now
   taken from the two points around each crossing and the margin wrapped.

4.3 Controller run twice in one ngspice session
   The offset bench first ran its calibration as a second transient after
   ``reset``; Icarus refuses to restart a finished simulation ("This VVP
   simulation has already run"), so both segments now share one transient.

4.4 Chop output toggling at clock edges in the offset bench
   Driven from the bench instead of the controller, the offset deck holds no
   XSPICE device, so ngspice kept its default truncation tolerance (trtol 7)
   instead of the 1 that it sets beside XSPICE. In mismatch sample 1 at
   slow_cold the phase generator's chop output then also toggled te and
   te + td after falling clock edges inside a chop period. The deck sets
   trtol=1, which gives one edge a half period. The whole-circuit deck at the
   XSPICE override xtrtol=7 read 4.461 mV instead of 5.005 mV at typical, so
   no deck loosens it.

4.5 Controller outputs low at the operating point
   ngspice evaluates no d_cosim model in the operating point, and the
   controller's asynchronous reset sees no falling edge of rst_n at time zero.
   Reset and chop therefore stayed low, and rz at half the supply, until the
   first falling clock edge at 250 ns. The operating point of the offset
   bench thus had the CCIA out of reset and integrator 1 at a 0.19 V
   differential state at slow_cold. The offset bench closes no loop and now
   drives clock, chop, rz and reset itself, with reset high at the operating
   point.

4.6 Chop output flipping back at a clock edge in the offset bench
   With rz from the bench switching at the same instant as the clock, the
   phase generator's chop output flipped back te after a rising clock edge
   and returned td later in three of ten fast_hot mismatch samples. The
   controller's rz lags the clock by its bridge delay. The bench's rz now
   lags the clock edges by 1.5 ns, and fast_hot samples 1 and 2 show one chop
   edge a half period.
   With the 100 fF storage nodes of section 3.11 the lag was removed again:
   all ten fast_hot samples at trtol 7 ran clean with rz switching at the
   clock's instant, so the flip-back was the latch jump of section 3.11
   and not a race in the phase generator.

4.7 CCIA DC of 28.7 mV at trtol 3 in the offset bench
   With the offset bench at trtol 3, which had kept every offset within
   1.8 uV of trtol 1 over the 30 mismatch samples, the CI run on commit
   0f3cc66 failed the ccia_dc row: slow_cold sample 5 read 28.67 mV against
   10.18 mV at trtol 1 on the same deck, and the other 29 samples stayed
   within 0.8 mV. The CCIA's chopped-domain DC is set by the charge that the
   reset release leaves on its pseudo-resistor path, whose time constant is
   319 ms at slow_cold, so an error made at that one edge stays for the
   whole run, while the offset, read from ramp slopes, does not see it. The
   offset bench is back at trtol 1, and the solver comparison now also
   judges the CCIA's DC of every sample. Trtol 2 read 26.38 mV on the same
   sample, and tighter settings than trtol 1 read 6.2 to 7.9 mV (design
   review, section 2), so the row's 10.18 mV errs high. Section 1.14 gives
   the cause and the fix, after which the offset bench runs at trtol 3.

5. Model
========

5.1 Icarus at 3 ms a clock
   The first model stepped every block on a fixed 10 ns grid. Icarus spends
   about 0.4 us on each real operation, so 2^16 clocks would have taken
   200 s against one CPU-minute. Every block now advances on the clock,
   DAC and chop edges and on a 50 ns grid between them, with the CCIA's two
   settling parts solved exactly over each step. In model runs by hand
   (2,000 clocks on model/nominal.params, then 2^16 clocks on the typical
   parameters of the model bench), a +5 mV input read
   4.9273, 4.9276 and 4.9269 mV with 10, 50 and 100 ns grids, and
   qnoise_rz at typical read 0.907, 0.846 and 0.702 nV/rtHz, so the 50 ns
   grid stays within 7% of the 10 ns one at 0.5 ms a clock.

5.2 Fast time constant of the CCIA's return below zero
   The two settling parts were first fitted to the error 10 ns after the DAC
   return (``signoff sim`` of the model bench at typical, before commit
   0dc1a67). The return starts with the DAC's 1.5 ns edge and a delay of about
   2 ns, so at 10 ns the error already sat below the slow part alone, and the
   fit gave a negative fast part at typical. The CCIA settling bench now
   also prints the area of the error (14.50 ns of the pulse at typical), and
   the fast time constant is the one that makes the two parts give that area
   (5.8 ns beside a slow 15.4 ns, which carries 91% of the step).

5.3 Folded noise of 13.1 nV/rtHz from a guessed pseudo-resistor
   With the pseudo-resistor and Cfb set to 1 ms, a guess, qnoise_rz read
   13.10 nV/rtHz at typical against 9.48 (``signoff sim`` of the model bench
   before commit 0dc1a67, then model runs by hand on its parameters), and
   15.7 with integrator 1's chop loss set to zero, so neither the DAC return
   nor eps was the cause.
   With the DC path removed it read 0.92 nV/rtHz. At 1 ms the DC path
   follows the chopped DAC charge, whose low-frequency part is the
   bitstream's content near fchop, and the output chopper puts it back into
   the loop as a ripple at fchop. The quantizer then folds it into the band,
   as far as these runs show. The time constant is now measured at each corner
   from the low corner of the CCIA's gain with the choppers static (0.27 s
   at typical), and qnoise_rz reads 0.90 nV/rtHz there.

5.4 Folded-noise figures moved by parameters kept at typical
   The model bench first kept the residual offset and the quantizer's
   offset and delay at their typical values. Swept over their measured
   ranges across the three corners on the typical parameters (model runs in
   Icarus on the parameters of the model_parameters runs), the residual
   offset (-19.1 to -17.0 uV) moved qnoise_rz from 1.011 to 0.868 and
   0.607 nV/rtHz, the quantizer delay (1.12 to 3.18 ns) to 0.983 and 1.324,
   and the quantizer offset (-0.05 to +0.05 mV) to 1.004 and 1.100, against
   a scatter of 0.0045 nV/rtHz between two starts. qnoise_dac moved from 978
   to between 488 and 745 nV/rtHz. The shaped-noise pattern near fchop, which
   the chopper folds, depends on these small asymmetries, so the figure moves
   with them although it stays far inside its row. The model bench now
   measures all three at its corner, and its characterisation grew to
   150.6 CPU-s at slow_cold (under load), of which 62 s were the integrator
   1 swing walk in 20 mV steps. Walking in 40 mV steps halves that cost and
   moves the clip level by 0.2 mV.

5.5 CCIA clip measured into an ideal virtual ground
   The first deck for the CCIA's clip level fed R1 into an ideal 0.9 V
   source in place of integrator 1, a stand-in between two blocks of the IP.
   With integrator 1 itself as the load, held in reset so that its OTA keeps
   the virtual grounds near vcm, the clip level reads 0.973 V at slow_cold
   against 1.012 V, and 1.045 and 1.017 V at typical and fast_hot against
   1.048 and 1.018 V (model_inl benches by ``signoff sim`` on commit
   56c43e4 with the deck changed). The INL figures did not move.

