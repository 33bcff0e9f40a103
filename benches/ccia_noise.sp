* ----------------------------------------------------------------------------
* ccia_noise.sp   input-referred noise of the CCIA, choppers static
* ----------------------------------------------------------------------------
* The figure is an estimate from .noise with chop held high and chopb low,
* since ngspice has no periodic noise analysis and is silent in transient.
* Do not set KLU here, because it breaks .noise.

* supply, references and the bias cell
vsupply  vdd        0 {vdd}
vvcm     vcm_source 0 0.9
rvcm     vcm_source vcm 100
xbias    vdd 0 ibias spare_ota1 spare_ota2 spare_phase bias

* bridge, 1 kOhm a side, noiseless so that only the CCIA is counted
vbridge  bridge 0 {vdd/2}
vsignal  signal 0 dc 0 ac 1
esignalp bridgep bridge signal 0 0.5
esignaln bridgen bridge signal 0 -0.5
rbridgep bridgep inp 1k noisy=0
rbridgen bridgen inn 1k noisy=0

* choppers static, reset released
vchop    chop_source  0 {vdd}
rchop    chop_source  chop 100
vchopb   chopb_source 0 0
rchopb   chopb_source chopb 100
vreset   reset_source 0 0
rreset   reset_source reset 1k

* DAC plates parked at vcm through their switches
rdacp    vcm dacp 1k
rdacn    vcm dacn 1k
roffp3   vcm offp3 3k
roffp2   vcm offp2 3k
roffp1   vcm offp1 3k
roffp0   vcm offp0 3k
roffn3   vcm offn3 3k
roffn2   vcm offn2 3k
roffn1   vcm offn1 3k
roffn0   vcm offn0 3k

* R1 of integrator 1 into its virtual ground at 0.9 V
vsum     sum 0 0.9
xr1p     outp sum 0 sky130_fd_pr__res_high_po_0p35 l=200
xr1n     outn sum 0 sky130_fd_pr__res_high_po_0p35 l=200

xdut vdd 0 inp inn outp outn dacp dacn offp3 offp2 offp1 offp0 offn3 offn2 offn1 offn0
+ chop chopb reset ibias vcm ccia

* poly noise check, 200 kOhm of poly against an ideal 200 kOhm
vprobe   probe_source 0 dc 0.9 ac 0
xrprobe  probe_source probe 0 sky130_fd_pr__res_high_po_0p35 l=200
cprobe   probe 0 1f
rideal   probe_source ideal 200k
cideal   ideal 0 1f

.control
op

* gain at 200 kHz
ac lin 1 200k 200k
let gain = mag(v(outp) - v(outn))
set gain = "$&gain"

* output noise at 200 kHz, referred to the input by that gain
noise v(outp, outn) vsignal lin 3 190k 210k
setplot previous
let vn_nv = 1e9 * onoise_spectrum[1] / $gain
set vn_nv = "$&vn_nv"

* a poly resistor must make thermal noise, or every poly figure reads low
noise v(probe) vprobe lin 3 190k 210k
setplot previous
let poly = onoise_spectrum[1]
set poly = "$&poly"
noise v(ideal) vprobe lin 3 190k 210k
setplot previous
let ratio = $poly / onoise_spectrum[1]
set ratio = "$&ratio"

echo "estimate from .noise with chop and chopb held static, bridge noiseless"
echo "vn_nv = $vn_nv"
echo "gain_200khz = $gain"
echo "poly_noise_ratio = $ratio"
.endc
.end
