# Bridge modulator

Readout ADC of a piezoresistive pressure-sensor chip on SKY130 at 1.8 V. It
digitises the +-10 mV differential output of a 2 kOhm Wheatstone bridge in a
1 kHz band with a chopped second-order continuous-time sigma-delta modulator,
clocked at 2 MHz with a 1-bit return-to-zero capacitive DAC. The loop's summing
node is a capacitively coupled instrumentation amplifier (CCIA). The CCIA and
the first integrator are chopped at fs/10, and every chopper transition falls
inside the RZ phase, after the DAC charge has returned and the CCIA has
settled, so shaped quantization noise is not folded into the band. A 5-bit
capacitive offset DAC on the CCIA input cancels bridge offset, set by a
successive-approximation search at start-up.

## Block diagram

```
 bridge -> input chopper -> Cin --+                        +-- feedback DAC (RZ, 1 bit) <- bit xor chop
                                  +-> CCIA virtual ground <+
        offset DAC (5 bit) -------+   folded cascode, CMFB +-- Cfb, DC feedback
                                        | output chopper
                                        v
                        integrator 1  (R1, C1, two-stage Miller OTA, chopped)
                                        v
                        integrator 2  (R2, C2 + Rz zero, folded-cascode OTA)
                                        v
                        quantizer     (StrongARM + SR latch) --> bitstream
                                        |
        controller (SystemVerilog): chop and RZ phases, CCIA reset, offset search
        phase generator: clock buffer, te delay, chop retimed at the RZ start, td delay, non-overlap
        bias: beta multiplier with start-up, one mirrored current per block
```

## Results

Every figure below comes from the sign-off run named above each table. The
CCIA is simulated as Magic's extraction of its layout (capacitance only, with
parallel fingers and capacitor units merged by scripts/merge_parallel.py) in
every bench that holds it; the other blocks are simulated on their schematic
netlists with estimated wire loads. Model rows come from the real-number
model in `model/`, with its parameters measured by transistor benches at the
same corner. The noise density is an estimate from .noise with the choppers
held static, since ngspice has no periodic noise analysis. The datasheet,
`doc/datasheet.rst`, gives every row over the corners, the pins, the timing,
the model's parameters and the main curves; design reviews and failures are
also in `doc/`.

<!-- results: begin -->
Figures of `signoff run signoff/modulator.toml` in the `.ci/run` on a clean clone of commit cf42295 with an empty HOME (verdict SIGNOFF PASS), written by scripts/results_table.py.

| Row | Limit | Worst | Where | Status | Simulated on |
|---|---|---|---|---|---|
| residual_transistors | -0.5 to 0.5 mV | -0.0211 mV | typical | met | transistors, CCIA extracted, other blocks schematic |
| function_typical | 4.75 to 5.25 mV | 4.941 mV | typical | met | transistors, CCIA extracted, other blocks schematic |
| function | 4.75 to 5.25 mV | 4.928 mV | slow_cold | met | transistors, CCIA extracted, other blocks schematic |
| power | at most 2.5 mW | 0.9808 mW | typical | met | transistors, CCIA extracted, other blocks schematic |
| noise_density | at most 30 nV/rtHz | 16.54 nV/rtHz | typical | met | transistors, CCIA extracted, other blocks schematic |
| offset | -100 to 100 uV | -44.4 uV | fast_hot, 3sigma of 10 samples | met | transistors, CCIA extracted, other blocks schematic |
| residual_model | -0.5 to 0.5 mV | -0.232 mV | typical bridge_offset_mv=-10 | met | model |
| offset_span | at least 10.5 mV | 11.27 mV | fast_hot | met | transistors, CCIA extracted, other blocks schematic |
| qnoise_rz | at most 9.48 nV/rtHz | 1.845 nV/rtHz | fast_hot | met | model |
| qnoise_dac_phase | printed only | 482.7 to 712.4 nV/rtHz | all corners | stretch, printed | model |
| sndr | at least 72 dB | 80.72 dB | typical | met | model |
| agreement | -1 to 1 % FS | -0.3503 % FS | slow_cold | met | model against transistors, CCIA extracted, other blocks schematic |
| inl | at most 50 ppm FS | 6.75 to 14.18 ppm FS | all corners | stretch, printed | model |
| ccia_pm | at least 50 deg | 103.3 deg | typical | met | transistors, CCIA extracted, other blocks schematic |
| ccia_cm_pm | at least 45 deg | 67.14 deg | fast_hot | met | transistors, CCIA extracted, other blocks schematic |
| integrator1_pm | at least 50 deg | 74.84 deg | fast_hot | met | transistors, schematic |
| integrator1_cm_pm | at least 45 deg | 61.4 deg | fast_hot | met | transistors, schematic |
| integrator2_pm | at least 50 deg | 55.31 deg | fast_hot | met | transistors, schematic |
| integrator2_cm_pm | at least 45 deg | 70.85 deg | fast_hot | met | transistors, schematic |
| startup_current | at least 2 uA | 6.942 uA | slow_cold | met | transistors, schematic |
| startup_time | at most 20 us | 1.986 us | slow_cold | met | transistors, schematic |
| logic_bench | at most 0  | 0  | typical | met | logic |
| logic_reset | at most 0  | 0  | typical | met | logic |
| logic_setup_slack | at least 0  | 1.36  | typical | met | logic |
| logic_hold_slack | at least 0  | 0.25  | typical | met | logic |
| logic_route | at most 0  | 0  | typical | met | logic |
| phase_gap_rz | 85 to 150 ns | 130.3 ns | slow_cold | met | transistors, schematic |
| phase_gap_dac | at least 100 ns | 111.7 ns | slow_cold | met | transistors, schematic |
| phase_te | 20 to 40 ns | 39.35 ns | slow_cold | met | transistors, schematic |
| phase_dac_width | 247.5 to 252.5 ns | 249.8 ns | typical | met | transistors, schematic |
| phase_nonoverlap | 5 to 10 ns | 5.892 ns | fast_hot | met | transistors, schematic |
| quantizer_delay | at most 15 ns | 3.19 ns | slow_cold | met | transistors, schematic |
| chopper_ron | at most 500 Ohm | 371.9 Ohm | slow_cold | met | transistors, CCIA extracted, other blocks schematic |
| ccia_settle | at most 21.4 ns | 18.71 ns | slow_cold | met | transistors, CCIA extracted, other blocks schematic |
| ccia_dc | -20 to 20 mV | 3.039 mV | slow_cold sample 1 | met | transistors, CCIA extracted, other blocks schematic |
| ccia_chopped_gain | -13.1 to -9.7 V/V | -10.24 V/V | slow_cold | met | transistors, CCIA extracted, other blocks schematic |
| integrator1_eps | at most 0.1 % | 0.04905 % | fast_hot | met | transistors, schematic |
| integrator1_swing | at least 0.35 V | 0.5306 V | slow_cold | met | transistors, schematic |
| integrator2_swing | at least 0.25 V | 0.4734 V | fast_hot | met | transistors, schematic |

Figures of `signoff run signoff/ccia.toml` in the `.ci/run` on a clean clone of commit cf42295 with an empty HOME (verdict SIGNOFF PASS), written by scripts/results_table.py.

| Row | Limit | Worst | Where | Status | Simulated on |
|---|---|---|---|---|---|
| noise_density | at most 30 nV/rtHz | 16.54 nV/rtHz | typical | met | transistors, CCIA extracted, other blocks schematic |
<!-- results: end -->

The offset bench and the whole-circuit benches fail any run whose chop output
does not toggle every half chop period once chopping has started; the design
failures (section 3.10) give the latch-state jumps that this catches.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machine, with ngspice 45 (with d_cosim and Icarus Verilog's libvvp), xschem,
Icarus Verilog 13, Magic, netgen, KLayout, Yosys and OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, and the SKY130 PDK under
`PDK_ROOT`. `signoff run` ends
with one verdict line; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending` with its reason.
Python measurements use numpy, scipy and pytest from PyPI, and the
datasheet's plots matplotlib, pinned in `requirements.txt`.

## Use

From a fresh clone, the main conversion (+5 mV at the typical corner, whole
circuit on transistors, printing the reading and the power, then the
model's reading at the same corner):

    make function

Its 124 clocks of the whole circuit take 4 to 9 minutes of ngspice at 2 to
4 s a clock, depending on the machine and its load, and the model's
characterisation about one more (the build before it, with the CCIA's
layout and extraction, takes a few minutes). The model alone, with its parameters measured at the typical
corner, prints its +5 mV reading in a few minutes:

    make model_function

The tests (unit tests of the measurements, then `signoff run` on each
configuration in `signoff/`, the time and CPU of the sign-offs, then the
pending list):

    make test

Machines of one kind differ in speed by more than two times, so `make test`
also prints the function deck's ngspice time a clock at typical from the
same run, and the CPU-minutes scaled to 5.7 s a clock, the speed of the
slowest machine seen. CI's budget is 200 CPU-minutes on that scale, so that
it ends within 120 minutes on two cores; a run over it fails unless the row
`ci_cost` stands in `signoff/pending`.

`make sim BENCH=name CORNER=typical` runs one bench at one corner while
designing. `make layout` draws the CCIA into `build/layout/`, and
`make records` writes its net capacitances and picture into `doc/`.
`make crossed` runs each block's shortest bench at the crossed corners, and
`make ramp_search` the whole circuit at slow_cold from a supply ramp through
the offset search; both stay out of CI and their results are recorded in
`doc/design_review.rst`. `make model_long` runs the model's long records
(the CCIA's chopped-domain DC over 2^20 clocks at fast_hot, a 201-point INL
sweep and a 2^18-clock spectrum), recorded in the datasheet.
`make solver_check` runs the 30 offset samples, the search and a
304-clock function window with the adopted solver setting and with trtol 1,
side by side (several CPU-hours, outside CI), and `make run_length` the
function deck from two starts at several settling times; both are recorded in
`doc/design_review.rst`. `.ci/run` installs what is missing and runs
`make test` on a clean build.

## Contents

The repository is laid out as the table shows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias, ccia (with its choppers), ota_miller, ota_folded, quantizer, feedback_dac, offset_dac, phase_generator |
| `layout/` | the drawn CCIA in Magic Tcl: transistor core, capacitor array and top cell |
| `spice/` | integrator1, integrator2 and the modulator, hand-written SPICE |
| `rtl/` | the controller, synthesisable SystemVerilog |
| `model/` | the real-number SystemVerilog model, one module a block, and its nominal parameters |
| `flow/` | the controller's flow settings, its SDC, and the Tcl that checks the routed block |
| `benches/` | ngspice decks and the command benches that run them |
| `measure/` | measurements that .meas cannot make (bitstream mean, loop gain, offset ramp, spectra and INL, flow reports), and CI's cost on the slow machine's scale |
| `signoff/` | the sign-off configurations (modulator, and the drawn CCIA alone), their locked limits and the pending list |
| `corners/` | configurations run outside CI: crossed corners, the slow_cold ramp and search, the model's long records, the solver comparison and the function bench's settling study |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review table, design failures and their plots |
| `scripts/` | the generators of the results table above, the datasheet's table and plots and the layout records, the crossed-corner runs, and each bench's run minutes in a sign-off |
