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

Every figure below comes from the sign-off run named in the table's first
line. Transistor figures are simulated on the schematic netlists with
estimated wire loads; no block is drawn yet, and the model is not built yet.

<!-- results: begin -->
<!-- results: end -->

## Tools

The project needs `signoff`, the sign-off command installed on the design
machine, with ngspice 45 (with d_cosim and Icarus Verilog's libvvp), xschem,
Icarus Verilog 13 and the SKY130 PDK under `PDK_ROOT`. `signoff run` ends
with one verdict line; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending` with its reason.
Python measurements use numpy, scipy and pytest from PyPI, pinned in
`requirements.txt`.

## Use

From a fresh clone, the main conversion (+5 mV at the typical corner, whole
circuit on transistors, printing the reading and the power):

    make function

The tests (unit tests of the measurements, then `signoff run` on each
configuration in `signoff/`, then the pending list):

    make test

`make sim BENCH=name CORNER=typical` runs one bench at one corner while
designing. `.ci/run` installs what is missing and runs `make test` on a clean
build.

## Contents

The repository is laid out as the table shows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias, ccia (with its choppers), ota_miller, ota_folded, quantizer, feedback_dac, offset_dac, phase_generator |
| `spice/` | integrator1, integrator2 and the modulator, hand-written SPICE |
| `rtl/` | the controller, synthesisable SystemVerilog |
| `benches/` | ngspice decks and the command benches that run them |
| `measure/` | measurements that .meas cannot make (bitstream mean, loop gain, offset ramp) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review table and design failures |
| `scripts/` | the generator of the results table above |
