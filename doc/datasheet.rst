.. ----------------------------------------------------------------------------
.. datasheet.rst   bridge modulator datasheet
.. ----------------------------------------------------------------------------

==========================================
Bridge modulator, SKY130, 1.8 V: datasheet
==========================================

1. Description
==============

The bridge modulator is the readout ADC of a piezoresistive pressure-sensor
chip. It digitises the differential output of a 2 kOhm Wheatstone bridge over
+-10 mV (full scale, FS, is 10 mV) in a 1 kHz band, with a chopped
second-order continuous-time sigma-delta loop clocked at 2 MHz (OSR 1000) and
a 1-bit return-to-zero capacitive DAC. The loop's summing node is a
capacitively coupled instrumentation amplifier (CCIA). The CCIA and the first
integrator are chopped at 200 kHz, and every chopper edge is placed inside
the RZ phase, about 120 ns after the DAC plates have returned to vcm. The
CCIA has by then settled the DAC's return to 0.1% or less at every corner,
so shaped quantization noise is not folded into the band. A 5-bit
capacitive offset DAC on the CCIA input cancels up to +-11.25 mV of bridge
offset, and a successive-approximation search in the controller sets its
code at start-up.

The 2 MHz clock and the references come from outside the IP. The output is
the bitstream, which is decimated outside the IP.

2. Block diagram
================

::

   bridge -> input chopper -> Cin --+                        +-- feedback DAC (RZ, 1 bit) <- bit xor chop
                                    +-> CCIA virtual ground <+
          offset DAC (5 bit) -------+   folded cascode, CMFB +-- Cfb, pseudo-resistor DC path
                                          | output chopper
                                          v
                          integrator 1  (R1, C1, two-stage Miller OTA, chopped)
                                          v
                          integrator 2  (R2, C2 + Rz zero, folded-cascode OTA)
                                          v
                          quantizer     (StrongARM + SR latch) --> bitstream
                                          |
          controller: chop and RZ phases, CCIA reset, offset search
          phase generator: clock buffer, te delay, chop retimed at the RZ start, td delay, non-overlap
          bias: beta multiplier with start-up, one mirrored current per block

3. Pins
=======

The IP is the analog modulator and its controller. The table lists the pins
of the pair as the chip sees them.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog in
     - bridge outputs, +-10 mV differential about a 0.7 to 1.0 V common mode
   * - refp, refn, vcm
     - analog in
     - DAC references, 1.35 V, 0.45 V and 0.90 V
   * - clk
     - digital in
     - 2 MHz clock with a 50% duty cycle. The quantizer decides on the
       rising edge and the controller runs on the falling edge. The DAC
       pulse spans the clock's high time, so the DAC's full scale is
       proportional to the duty cycle, and the gain from input to bitstream
       is inversely proportional to it.
   * - rst_n
     - digital in
     - asynchronous reset, active low. It holds the CCIA and integrators in
       reset and clears the offset code.
   * - search
     - digital in
     - sampled once as the reset hold ends, high to run the offset search
   * - bitstream
     - digital out
     - 1-bit output, valid at the falling clock edge. A mean m over whole
       chop periods, a 1 counted as +1 and a 0 as -1, reads as
       Vin = m x (Cdac/Cin) x (refp - vcm), where Cdac/Cin = 3/80 is the
       ratio of the CCIA's DAC and input capacitors. That is
       16.875 mV x m at the nominal references and a 50% clock.
   * - done
     - digital out
     - high once the search has ended (or at once with search low), held
       until rst_n
   * - offset_code[4:0]
     - digital out
     - offset code found by the search. code[4] is the sign (1 cancels a
       positive bridge offset) and code[3:0] the magnitude in LSBs of
       0.75 mV.

The modulator and the controller are joined inside the IP by chop, rz, reset
and code[4:0], which have no pins of their own.

4. Operating conditions
=======================

The IP is specified over the conditions below. The three sign-off corners
are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C)
and fast_hot (ff, 1.98 V, 85 C, low R and C).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 10

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 2
     -
     - MHz
   * - Clock duty cycle
     -
     - 50
     -
     - %
   * - Bridge resistance (each arm)
     -
     - 2
     -
     - kOhm
   * - Differential input
     - -10
     -
     - 10
     - mV
   * - Bridge offset cancelled by the search
     - -11.25
     -
     - 11.25
     - mV

5. Timing
=========

One clock period is 500 ns. The DAC pulse is framed by the phase generator's
delayed clock, so its width does not depend on the quantizer's delay. The
chop output of the controller is retimed at the RZ start and delayed by td,
so every chopper edge lands in the RZ phase. The table gives the measured
phase generator figures over the three corners (``phase`` bench, schematic,
in the sign-off run named in section 6; the model bench's own phase run
gives the same figures).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 10

   * - Interval
     - typical
     - slow_cold
     - fast_hot
     - Unit
   * - Clock rise to DAC phase (te)
     - 28.0
     - 39.4
     - 21.9
     - ns
   * - DAC pulse width
     - 249.7
     - 249.8
     - 249.8
     - ns
   * - RZ start to first chopper edge
     - 123.3
     - 126.5
     - 121.9
     - ns
   * - Last chopper edge to next DAC phase
     - 120.3
     - 115.7
     - 122.3
     - ns

6. Electrical characteristics
=============================

Every row of the specification and of the project is listed below with its
smallest, typical-corner and largest value over the three corners. Rows on
transistors hold the CCIA as Magic's extraction of its layout; the other
blocks are simulated on their schematics with estimated wire loads. Model
rows come from the real-number model with parameters taken from transistor
benches at the same corner. The noise density is an estimate from .noise with
the choppers held static, since ngspice has no periodic noise analysis.

.. rows: begin

The figures come from ``signoff run signoff/modulator.toml`` in the ``.ci/run`` on a clean clone of commit cf42295 with an empty HOME (verdict SIGNOFF PASS), written by scripts/datasheet_table.py.

.. list-table::
   :header-rows: 1
   :widths: 18 16 10 10 10 22 14

   * - Row
     - Limit
     - Min
     - Typical
     - Max
     - Judged
     - Simulated on
   * - residual_transistors
     - -0.5 to 0.5 mV
     - -0.0211
     - -0.0211
     - -0.0211
     - -0.0211 mV (at least -0.5, at most 0.5) at typical (met)
     - transistors, CCIA extracted, other blocks schematic
   * - function_typical
     - 4.75 to 5.25 mV
     - 4.941
     - 4.941
     - 4.941
     - 4.941 mV (at least 4.75, at most 5.25) at typical (met)
     - transistors, CCIA extracted, other blocks schematic
   * - function
     - 4.75 to 5.25 mV
     - 4.928
     - 4.941
     - 4.941
     - 4.9275 mV (at least 4.75, at most 5.25) at slow_cold (met)
     - transistors, CCIA extracted, other blocks schematic
   * - power
     - at most 2.5 mW
     - 0.9808
     - 0.9808
     - 0.9808
     - 0.9808 mW (at most 2.5) at typical (met)
     - transistors, CCIA extracted, other blocks schematic
   * - noise_density
     - at most 30 nV/rtHz
     - 16.06
     - 16.54
     - 16.54
     - 16.5414 nV/rtHz (at most 30) at typical (met)
     - transistors, CCIA extracted, other blocks schematic
   * - offset
     - -100 to 100 uV
     - -44.4
     - -27.39 to -9.061
     - 4.158
     - -44.40265 uV (at least -100, at most 100) at fast_hot, 3sigma of 10 samples (met)
     - transistors, CCIA extracted, other blocks schematic
   * - residual_model
     - -0.5 to 0.5 mV
     - -0.232
     - -0.232 to 0.2109
     - 0.232
     - -0.232 mV (at least -0.5, at most 0.5) at typical bridge_offset_mv=-10 (met)
     - model
   * - offset_span
     - at least 10.5 mV
     - 11.27
     - 11.27 to 11.27
     - 11.27
     - 11.265 mV (at least 10.5) at fast_hot (met)
     - transistors, CCIA extracted, other blocks schematic
   * - qnoise_rz
     - at most 9.48 nV/rtHz
     - 0.9125
     - 1.064
     - 1.845
     - 1.8446 nV/rtHz (at most 9.48) at fast_hot (met)
     - model
   * - qnoise_dac_phase
     - printed only
     - 482.7
     - 638.7
     - 712.4
     - stretch, printed
     - model
   * - sndr
     - at least 72 dB
     - 80.72
     - 80.72
     - 81.28
     - 80.724 dB (at least 72) at typical (met)
     - model
   * - agreement
     - -1 to 1 % FS
     - -0.3503
     - -0.1748
     - -0.056
     - -0.3503 % FS (at least -1, at most 1) at slow_cold (met)
     - model against transistors, CCIA extracted, other blocks schematic
   * - inl
     - at most 50 ppm FS
     - 6.75
     - 6.75
     - 14.18
     - stretch, printed
     - model
   * - ccia_pm
     - at least 50 deg
     - 103.3
     - 103.3
     - 104.5
     - 103.31 deg (at least 50) at typical (met)
     - transistors, CCIA extracted, other blocks schematic
   * - ccia_cm_pm
     - at least 45 deg
     - 67.14
     - 70.19
     - 77.95
     - 67.145 deg (at least 45) at fast_hot (met)
     - transistors, CCIA extracted, other blocks schematic
   * - integrator1_pm
     - at least 50 deg
     - 74.84
     - 78.34
     - 84.03
     - 74.842 deg (at least 50) at fast_hot (met)
     - transistors, schematic
   * - integrator1_cm_pm
     - at least 45 deg
     - 61.4
     - 65.75
     - 73.85
     - 61.396 deg (at least 45) at fast_hot (met)
     - transistors, schematic
   * - integrator2_pm
     - at least 50 deg
     - 55.31
     - 59.66
     - 64.73
     - 55.306 deg (at least 50) at fast_hot (met)
     - transistors, schematic
   * - integrator2_cm_pm
     - at least 45 deg
     - 70.85
     - 75.53
     - 80.56
     - 70.848 deg (at least 45) at fast_hot (met)
     - transistors, schematic
   * - startup_current
     - at least 2 uA
     - 6.942
     - 9.93
     - 13.75
     - 6.94241 uA (at least 2) at slow_cold (met)
     - transistors, schematic
   * - startup_time
     - at most 20 us
     - 0.7991
     - 1.152
     - 1.986
     - 1.9865 us (at most 20) at slow_cold (met)
     - transistors, schematic
   * - logic_bench
     - at most 0
     - 0
     - 0
     - 0
     - 0 (at most 0) at typical (met)
     - logic
   * - logic_reset
     - at most 0
     - 0
     - 0
     - 0
     - 0 (at most 0) at typical (met)
     - logic
   * - logic_setup_slack
     - at least 0
     - 1.36
     - 1.36
     - 1.36
     - 1.36 (at least 0) at typical (met)
     - logic
   * - logic_hold_slack
     - at least 0
     - 0.25
     - 0.25
     - 0.25
     - 0.25 (at least 0) at typical (met)
     - logic
   * - logic_route
     - at most 0
     - 0
     - 0
     - 0
     - 0 (at most 0) at typical (met)
     - logic
   * - phase_gap_rz
     - 85 to 150 ns
     - 122.9
     - 125 to 125.1
     - 130.3
     - 130.294 ns (at least 85, at most 150) at slow_cold (met)
     - transistors, schematic
   * - phase_gap_dac
     - at least 100 ns
     - 111.7
     - 118.5 to 118.6
     - 121.5
     - 111.677 ns (at least 100) at slow_cold (met)
     - transistors, schematic
   * - phase_te
     - 20 to 40 ns
     - 21.92
     - 27.88
     - 39.35
     - 39.3503 ns (at least 20, at most 40) at slow_cold (met)
     - transistors, schematic
   * - phase_dac_width
     - 247.5 to 252.5 ns
     - 249.8
     - 249.8
     - 249.9
     - 249.841 ns (at least 247.5, at most 252.5) at typical (met)
     - transistors, schematic
   * - phase_nonoverlap
     - 5 to 10 ns
     - 5.892
     - 6.522 to 6.527
     - 8.161
     - 5.89153 ns (at least 5, at most 10) at fast_hot (met)
     - transistors, schematic
   * - quantizer_delay
     - at most 15 ns
     - 1.135
     - 1.385
     - 3.19
     - 3.19011 ns (at most 15) at slow_cold (met)
     - transistors, schematic
   * - chopper_ron
     - at most 500 Ohm
     - 64.68
     - 106.1
     - 371.9
     - 371.91 Ohm (at most 500) at slow_cold (met)
     - transistors, CCIA extracted, other blocks schematic
   * - ccia_settle
     - at most 21.4 ns
     - 12.54
     - 15.54
     - 18.71
     - 18.70767 ns (at most 21.4) at slow_cold (met)
     - transistors, CCIA extracted, other blocks schematic
   * - ccia_dc
     - -20 to 20 mV
     - -3.022
     - -2.772 to 3.037
     - 3.039
     - 3.039 mV (at least -20, at most 20) at slow_cold sample 1 (met)
     - transistors, CCIA extracted, other blocks schematic
   * - ccia_chopped_gain
     - -13.1 to -9.7 V/V
     - -10.4
     - -10.36
     - -10.24
     - -10.2394 V/V (at least -13.1, at most -9.7) at slow_cold (met)
     - transistors, CCIA extracted, other blocks schematic
   * - integrator1_eps
     - at most 0.1 %
     - 0.002886
     - 0.01701
     - 0.04905
     - 0.0490542 % (at most 0.1) at fast_hot (met)
     - transistors, schematic
   * - integrator1_swing
     - at least 0.35 V
     - 0.5306
     - 0.6491
     - 0.6491
     - 0.530648 V (at least 0.35) at slow_cold (met)
     - transistors, schematic
   * - integrator2_swing
     - at least 0.25 V
     - 0.4734
     - 0.5231
     - 0.5269
     - 0.473366 V (at least 0.25) at fast_hot (met)
     - transistors, schematic

.. rows: end

7. Noise efficiency factor
==========================

The noise efficiency factor compares the input-referred white noise with
that of a single bipolar transistor drawing the same current,
NEF = vn * sqrt(2 I / (pi UT 4kT)) for a density vn. With the CCIA's
16.54 nV/rtHz (noise row, extracted, typical, CI run of commit fb6bfb5) and
the CCIA's own 322 uA (ccia_settle bench, typical), NEF is 11.4 at 27 C.
Counted against the whole IP's supply current at typical (0.98 mW at 1.8 V,
544 uA), NEF is 14.9.

8. Model
========

The real-number model (model/) runs in Icarus with the controller's RTL
unchanged, one module a block. Each block is advanced on the clock, DAC and
chop edges and on a 50 ns grid between them. The CCIA is a chopped gain with
a two-part settling, each part solved exactly over a step, an output clip, a
pseudo-resistor DC path in its chopped domain, a charge kick at each input
chopper edge that gives the residual offset, and the front end's white noise
as a seeded Gaussian source. Integrator 1 is an inverting RC integrator with
the OTA's finite gain and bandwidth, clip level and the state lost at each
chop edge; integrator 2 adds the Rz zero. The quantizer has an offset and a
delay, and the DAC is framed by the phase generator's measured te and pulse
width. The chop edge sits at the measured RZ gap, and the characterisation
fails when the two measured gaps and the pulse leave no break of 0 to 20 ns
between the chopper phases in the period. The input chopper's loss is carried
by the measured return of the CCIA, whose bench holds the bridge and the
chopper, so no separate (1 kOhm + Ron) Cin is added on top of it.

Characterisation
----------------

Every model bench simulates its parameters at its own corner before the
model runs, through the same header and netlist as the transistor rows, and
prints the CPU seconds that this took. The groups and the decks that give
them are listed below. The integrator swing decks are walked outward from
zero in 40 mV steps and stopped past the half-gain point, each point solved
once in its AC run (integrator 1's clip level reads 0.5305 V at slow_cold
against 0.5306 V in 20 mV steps), and the quantizer's delay is read with a
50 ps print step, 0.3 to 1.1% short of a 10 ps run at the three corners
(quantizer bench at both steps, schematic, on the code of commit ccb0716),
which no model figure can see.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Group
     - Parameters
     - Deck
   * - phase
     - te, DAC pulse width, both gaps around the chop edge
     - phase generator bench, to its first chop edge
   * - settling
     - CCIA time constants, slow share, DAC gain
     - CCIA settling bench
   * - front_end
     - CCIA signal gain, front-end white noise, pseudo-resistor
     - CCIA noise bench, integrator 1 noise deck
   * - chop_loss
     - integrator 1 state lost per chop edge
     - integrator 1 eps bench
   * - passives
     - R1 C1, R2 C2, Rz / R2
     - model_passives.cir
   * - integrator1, integrator2
     - OTA gain, loop crossover, swing per side
     - integrator swing benches, integrator loop benches (differential)
   * - ccia_clip
     - CCIA output clip
     - ccia_swing.sp (bridge ramp, chop held, integrator 1 in reset as its load)
   * - residual
     - residual offset
     - offset DAC bench at code 0, to the end of its 5 mV step
   * - offset_span
     - offset DAC span and residual offset
     - offset DAC bench
   * - quantizer_delay, quantizer_offset
     - quantizer delay at 1 mV, quantizer offset
     - quantizer bench, quantizer_offset.sp (0.1 mV a clock ramps)

Each bench characterises the groups that its own figures use, and takes
the remaining parameters at their typical values from model/nominal.params
only where the sweep below exempts them. A parameter that is neither measured
nor exempted stops the bench, and the function bench then prints the cause
and leaves the agreement figure out. The model search, INL and +5 mV benches
run shorter decks of four groups, each moving its parameters by less than
those benches can resolve (design review, section 2): the phase bench at a
5 ns step (phase_short), the CCIA settling at twice its step
(settling_short), the chop loss over its first two edges at a 2 ns step
(chop_loss_short) and the offset DAC's span at a 10 ns internal step
(offset_span_short). The model bench keeps the full decks, because its
folded-noise figures move with any parameter change. The table gives each
bench's groups and the CPU seconds of its characterisation in the sign-off
run named in section 6.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - Groups
     - Characterisation, CPU-s (typical, slow_cold, fast_hot)
   * - model
     - phase, settling, front_end, chop_loss, residual, passives,
       integrator1, integrator2, ccia_clip, quantizer_delay,
       quantizer_offset
     - 132.6, 166.6, 150.5
   * - model_search
     - phase_short, settling_short, front_end, chop_loss_short,
       offset_span_short, passives
     - 50.1 to 54.7 at the nine points
   * - model_inl
     - phase_short, settling_short, front_end, chop_loss_short, passives,
       integrator1, integrator2, ccia_clip
     - 45.6, 75.7, 43.2
   * - function
     - phase, settling_short, front_end, chop_loss_short, residual, passives
     - 60.3, 63.5, 59.7

Parameters
----------

The table lists every parameter at each corner. Each column comes from one
run of ``signoff sim corners/model_function.toml model_parameters``, which
characterises every group at that corner (schematic blocks, CCIA extracted),
made for this table on the code of commit fdda984 and written into it by
scripts/datasheet_parameters.py; the model benches print the same values for
the groups that they measure.

.. parameters: begin

.. Generated by scripts/datasheet_parameters.py from the model_parameters runs; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - From
   * - te, ns
     - 27.9
     - 39.4
     - 21.9
     - phase generator bench
   * - DAC pulse width, ns
     - 249.84
     - 249.91
     - 249.84
     - phase generator bench
   * - RZ start to chop edge, ns
     - 125.1
     - 130.3
     - 122.9
     - phase generator bench
   * - last chop edge to DAC phase, ns (check only)
     - 118.5
     - 111.7
     - 121.4
     - phase generator bench
   * - CCIA slow time constant, ns
     - 15.41
     - 18.57
     - 12.43
     - CCIA settling bench
   * - share of the slow part
     - 0.907
     - 0.919
     - 0.899
     - CCIA settling bench
   * - CCIA fast time constant, ns
     - 5.79
     - 3.40
     - 5.57
     - CCIA settling bench (error area)
   * - DAC gain, V/V of plate step
     - 0.3942
     - 0.3920
     - 0.3946
     - CCIA settling bench
   * - CCIA signal gain, V/V
     - 10.51
     - 10.40
     - 10.52
     - CCIA noise bench, 200 kHz
   * - front-end white noise, nV/rtHz
     - 18.36
     - 17.98
     - 18.08
     - CCIA and integrator 1 .noise
   * - pseudo-resistor and Cfb, ms
     - 269.6
     - 319.3
     - 30.4
     - CCIA gain's low corner
   * - CCIA output clip, V differential
     - 1.045
     - 0.973
     - 1.017
     - CCIA swing deck
   * - residual offset, uV
     - -17.8
     - -17.0
     - -19.1
     - offset DAC bench, code 0
   * - offset DAC span, mV
     - 11.27
     - 11.27
     - 11.27
     - offset DAC bench
   * - integrator 1 state lost per chop edge, %
     - 0.0170
     - 0.0029
     - 0.0491
     - integrator 1 eps bench
   * - R1 C1, ns
     - 319.9
     - 384.2
     - 257.8
     - kit resistors and MIM capacitors
   * - integrator 1 OTA gain, dB
     - 67.3
     - 66.7
     - 58.7
     - integrator 1 swing bench
   * - integrator 1 loop crossover, MHz
     - 17.4
     - 14.0
     - 21.9
     - integrator 1 loop bench
   * - integrator 1 swing per side, V
     - 0.649
     - 0.530
     - 0.639
     - integrator 1 swing bench
   * - R2 C2, ns
     - 2399
     - 2872
     - 1940
     - kit resistors and MIM capacitors
   * - Rz / R2
     - 0.2728
     - 0.2729
     - 0.2728
     - kit resistors
   * - integrator 2 OTA gain, dB
     - 48.3
     - 46.8
     - 49.1
     - integrator 2 swing bench
   * - integrator 2 loop crossover, MHz
     - 26.8
     - 20.4
     - 34.5
     - integrator 2 loop bench
   * - integrator 2 swing per side, V
     - 0.523
     - 0.527
     - 0.473
     - integrator 2 swing bench
   * - quantizer delay at 1 mV, ns
     - 1.38
     - 3.18
     - 1.12
     - quantizer bench, 50 ps step
   * - quantizer offset, mV
     - 0.00
     - 0.00
     - +0.05
     - quantizer offset deck

.. parameters: end

The quantizer's offset is resolved to half a ramp step (0.05 mV); with no
mismatch the schematic's StrongARM trips within that at every corner.

Exemptions
----------

A parameter stays at its typical value in a bench only where the bench's own
figures, run on the typical corner's parameters with that one parameter set
to the smallest and then the largest value of the table above, move by no
more than the figure's scatter. The scatter is the largest difference between
runs that differ only in their start: a longer settle before the window, or
another noise seed. The quantizer's offset is swept over its resolution
(-0.05 to +0.05 mV). The sweeps ran the benches' own figure functions in
Icarus, outside signoff, on the parameters of the typical model_parameters
run of commit d002ff3 (``scripts/model_sweep.py``). That run predates the
phase generator's 100 fF storage nodes, which moved the RZ gap from 123.3 to
125.1 ns and te from 28.0 to 27.9 ns at typical; the sweeps were not
repeated on the new values.

The function bench's model reading (the agreement figure, and
``make model_function``) reads 4.92649 mV at +5 mV on the typical parameters.
Settles of 250, 300, 350 and 400 clocks and noise seeds 20260102 and
20260103 read 4.92537 to 4.92642 mV, so its scatter is 0.00112 mV
(0.011% FS). Every sweep stays inside it, and the ten parameters below stay
at typical in that bench. The model_function bench itself read 4.9240 mV at
typical (``signoff sim corners/model_function.toml model_function`` on
commit d002ff3) from its parameters at full precision, against the
five-digit values that the sweeps start from. In mV:

.. list-table::
   :header-rows: 1
   :widths: 30 20 17 17 16

   * - Parameter
     - Range
     - At the smallest
     - At the largest
     - Largest move
   * - integrator 1 OTA gain, dB
     - 58.678 to 67.275
     - 4.92595
     - 4.92649
     - 0.00054
   * - integrator 1 crossover, MHz
     - 13.978 to 21.95
     - 4.92625
     - 4.92649
     - 0.00024
   * - integrator 1 swing, V
     - 0.53065 to 0.64914
     - 4.92649
     - 4.92649
     - 0.00000
   * - integrator 2 OTA gain, dB
     - 46.806 to 49.053
     - 4.92598
     - 4.92608
     - 0.00051
   * - integrator 2 crossover, MHz
     - 20.434 to 34.496
     - 4.92649
     - 4.92649
     - 0.00000
   * - integrator 2 swing, V
     - 0.47337 to 0.52687
     - 4.92649
     - 4.92649
     - 0.00000
   * - CCIA clip, V
     - 1.012 to 1.0476
     - 4.92649
     - 4.92649
     - 0.00000
   * - quantizer offset, mV
     - -0.05 to 0.05
     - 4.92571
     - 4.92625
     - 0.00078
   * - quantizer delay, ns
     - 1.1246 to 3.1826
     - 4.92639
     - 4.92635
     - 0.00013
   * - offset DAC span, mV
     - 11.265 to 11.272
     - 4.92649
     - 4.92649
     - 0.00000

The search bench's residual reads -0.2531, -0.0211 and +0.2109 mV at -10, 0
and +10 mV on the typical parameters. With noise seed 20260102 the +10 mV
point reads +0.1898 mV, so its scatter is one bit of the 80-clock window
(0.0211 mV). No sweep moves a point by more than that bit, and the nine
parameters below stay at typical in that bench. In mV, at -10, 0 and +10 mV:

.. list-table::
   :header-rows: 1
   :widths: 26 18 20 20 16

   * - Parameter
     - Range
     - At the smallest
     - At the largest
     - Largest move
   * - integrator 1 OTA gain, dB
     - 58.678 to 67.275
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / -0.0211 / 0.2109
     - 0.0000
   * - integrator 1 crossover, MHz
     - 13.978 to 21.95
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / -0.0211 / 0.2109
     - 0.0000
   * - integrator 1 swing, V
     - 0.53065 to 0.64914
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / -0.0211 / 0.2109
     - 0.0000
   * - integrator 2 OTA gain, dB
     - 46.806 to 49.053
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / 0.0000 / 0.2109
     - 0.0211
   * - integrator 2 crossover, MHz
     - 20.434 to 34.496
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / -0.0211 / 0.2109
     - 0.0000
   * - integrator 2 swing, V
     - 0.47337 to 0.52687
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / -0.0211 / 0.2109
     - 0.0000
   * - CCIA clip, V
     - 1.012 to 1.0476
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / -0.0211 / 0.2109
     - 0.0000
   * - quantizer offset, mV
     - -0.05 to 0.05
     - -0.2531 / -0.0422 / 0.2109
     - -0.2531 / -0.0211 / 0.2109
     - 0.0211
   * - quantizer delay, ns
     - 1.1246 to 3.1826
     - -0.2531 / -0.0211 / 0.2109
     - -0.2531 / -0.0211 / 0.2320
     - 0.0211

The INL bench reads 11.14 ppm on the typical parameters, and 6.24, 11.48,
12.82 and 10.97 ppm with settles of 250, 300, 350 and 400 clocks, so its
scatter is 6.58 ppm. The four parameters below stay at typical in that
bench. The same bench also moved by up to 5.6 ppm over the phase generator's
timing and integrator 1's state loss, which it nevertheless measures, since
they fit its characterisation time. In ppm:

.. list-table::
   :header-rows: 1
   :widths: 30 20 17 17 16

   * - Parameter
     - Range
     - At the smallest
     - At the largest
     - Largest move
   * - residual offset, uV
     - -19.139 to -16.951
     - 8.10
     - 7.76
     - 3.37
   * - offset DAC span, mV
     - 11.265 to 11.272
     - 11.14
     - 11.14
     - 0.00
   * - quantizer offset, mV
     - -0.05 to 0.05
     - 11.14
     - 11.14
     - 0.00
   * - quantizer delay, ns
     - 1.1246 to 3.1826
     - 11.14
     - 16.20
     - 5.06

The folded-noise bench reads 1.0107 and 977.7 nV/rtHz and 81.047 dB on the
typical parameters, and 1.0062 and 975.7 nV/rtHz and 81.005 dB with a settle
of 2,500 clocks in place of 2,000, so its scatters are 0.0045 nV/rtHz,
2.05 nV/rtHz and 0.041 dB. The bench keeps the offset DAC's span at typical
because it never searches: the code stays 0, so the span multiplies zero
(the function and INL sweeps of the span read bit for bit alike). The
residual offset failed its sweep: at -19.1 and -16.95 uV the bench read 0.868
and 0.607 nV/rtHz of folded noise in the RZ phase, 691.8 and 699.6 nV/rtHz
with the edges in the DAC phase, and 81.000 and 81.024 dB, far outside the
scatter, so the bench measures it (the residual group, about 13 CPU-s). The
quantizer's offset and delay failed theirs too, so the bench measures both
(quantizer_delay and quantizer_offset groups, about 20 CPU-s). In nV/rtHz,
nV/rtHz and dB (``scripts/model_sweep.py model``, on the same typical
parameters):

.. list-table::
   :header-rows: 1
   :widths: 26 18 20 20 16

   * - Parameter
     - Range
     - At the smallest
     - At the largest
     - Largest move
   * - residual offset, uV
     - -19.139 to -16.951
     - 0.868 / 691.8 / 81.000
     - 0.607 / 699.6 / 81.024
     - 0.404 / 286 / 0.047
   * - quantizer offset, mV
     - -0.05 to 0.05
     - 1.004 / 621.2 / 80.837
     - 1.100 / 740.7 / 81.107
     - 0.089 / 357 / 0.209
   * - quantizer delay, ns
     - 1.1246 to 3.1826
     - 0.983 / 745.2 / 80.760
     - 1.324 / 488.5 / 81.597
     - 0.314 / 489 / 0.550

The folded noise of the shaped bitstream near fchop depends on these small
asymmetries, so the figures move although they stay far inside their rows
(design failures, section 5.4).

9. Curves
=========

The plots are drawn by scripts/datasheet_plots.py from the model bench and
the INL bench of the sign-off run named in section 6, at the typical corner,
and each names its run.

.. image:: spectrum.png

The bitstream spectrum of the 9 mV tone with the front end's thermal noise
(Hann window, 2^16 clocks), with the 1 kHz band marked.

.. image:: folded_noise.png

The in-band noise of the bitstream without thermal noise, with the chopper
edges in the RZ phase (the design) and moved to the middle of the DAC pulse.
The contrast is the folding that the placement of the chopper edges avoids.

.. image:: inl.png

The deviation from the end-point line over the +-10 mV range, 21 points of
2,000 clocks each, without thermal noise.

.. image:: ccia_layout.png

The drawn CCIA with its common-centroid capacitor array (198.5 by 285.3 um).

10. Simulation cost
===================

The whole circuit on transistors, with the CCIA extracted, runs at xtrtol=2
with trapezoidal integration and KLU. The offset bench runs at trtol=3, since
the CCIA's reset release no longer depends on the tolerance, in 91 to
124 CPU-s a mismatch sample on a shared machine (design review, section 2)
and about 141 s of wall time a sample in the sign-off run named in section 6.
The model runs 2^16 clocks in 35 to 42 s of Icarus, and in that run the model
bench characterised a corner in 133 to 167 CPU-s (section 8).

Machines of one kind differ in speed by more than two times, so CI's cost is
judged on one scale: the CPU-minutes of all sign-offs times 5.7 over the
function deck's ngspice time a clock at typical in the same run. The budget
is 200 CPU-minutes on that scale, so that CI ends within 120 minutes on two
cores. The sign-off run named in section 6 took 204.7 CPU-minutes and
57.2 minutes of wall time on eight cores of a slow machine, with the function
deck at 5.07, 5.39 and 5.11 s a clock at typical, slow_cold and fast_hot,
which is 230.1 CPU-minutes on the scale and over the budget; the pending
list carries it as ``ci_cost``. The transistor search ran 46 minutes for its
574 clocks, and the offset bench's 30 samples 71 run-minutes.

11. Long records
================

The model's long records run outside CI with ``make model_long``, each with
its parameters measured at its corner in the same run. The table gives the
records of a run on commit 0dc1a67.

.. list-table::
   :header-rows: 1
   :widths: 36 14 50

   * - Record
     - Corner
     - Result
   * - CCIA chopped-domain DC, 2^20 clocks (525 ms) of the 9 mV tone on a
       +1 mV offset, pseudo-resistor and Cfb 30.4 ms from the CCIA's gain
     - fast_hot
     - at most 8.18 mV from zero, 8.52 mV peak to peak over the last half,
       against 20 mV for the ``ccia_dc`` row; it stays bounded
   * - INL, 201 points of 4,000 clocks over +-10 mV, thermal noise off
     - typical
     - 9.96 ppm of 10 mV
   * - Spectrum, 2^18 clocks of the 9 mV tone
     - typical
     - SNDR 79.9 dB with thermal noise; 1.00 nV/rtHz of folded noise
       without it

12. Open items
==============

Everything not yet met stands in the pending list of the sign-off, which
``.ci/run`` prints. At this release it holds CI's cost on the slow
machine's scale (230.1 against 200 CPU-minutes) and the cells that are not
drawn yet: the two integrators, the bias, the quantizer, the two DACs, the
phase generator and the macro.
