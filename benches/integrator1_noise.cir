* ----------------------------------------------------------------------------
* integrator1_noise.cir   input-referred noise of integrator 1, choppers static
* ----------------------------------------------------------------------------
* The figure is an estimate from .noise with chop held high and chopb low,
* since ngspice has no periodic noise analysis. Do not set KLU here, because
* it breaks .noise. Runs beside benches/ccia_noise.sp, whose poly noise check
* covers both.
.include ../spice/integrator1.spice

* supply, common mode and the bias cell
vsupply vdd        0 {vdd}
vvcm    vcm_source 0 0.9
rvcm    vcm_source vcm 50
xbias   vdd 0 spare_ccia ibias_ota1 spare_ota2 spare_phase bias

* choppers held in the chop phase
vchop   chop_source  0 {vdd}
rchop   chop_source  chop 100
vchopb  chopb_source 0 0
rchopb  chopb_source chopb 100

* CCIA output, 300 Ohm a side like its output chopper. The source resistors
* are noiseless because the CCIA's own noise figure already holds them.
vccia    ccia_source 0 0.9
vsignal  signal      0 dc 0 ac 1
esignalp sourcep ccia_source signal 0 0.5
esignaln sourcen ccia_source signal 0 -0.5
rsourcep sourcep ccia_outp 300 noisy=0
rsourcen sourcen ccia_outn 300 noisy=0

* The integrator has no DC feedback, so for the operating point each input
* gets vcm plus or minus half the output through 1e9 H, open at 200 kHz. The
* 1 F couplers keep the sources out of that DC path.
ccouplep ccia_outp inp 1
ccouplen ccia_outn inn 1
edcp     dcp 0 vol='v(vcm) + (v(outp) - v(outn)) / 2'
edcn     dcn 0 vol='v(vcm) - (v(outp) - v(outn)) / 2'
ldcp     dcp inp 1e9
ldcn     dcn inn 1e9
xdut     vdd 0 inp inn outp outn chop chopb vcm ibias_ota1 0 integrator1

* Integrator 2 input, R2 to its summing node near vcm. R2 is noiseless here
* because its noise is integrator 2's, divided by the gain of integrator 1.
rloadp   outp vcm 400k noisy=0
rloadn   outn vcm 400k noisy=0

.control
op

* output noise at 200 kHz, referred to the differential CCIA output
noise v(outp, outn) vsignal lin 3 190k 210k
setplot previous
let vn_nv = 1e9 * inoise_spectrum[1]
let gain = onoise_spectrum[1] / inoise_spectrum[1]
set vn_nv = "$&vn_nv"
set gain = "$&gain"

echo "estimate from .noise with chop and chopb held static, CCIA source and R2 noiseless"
echo "vn_int1_nv = $vn_nv"
echo "gain_200khz = $gain"
.endc
