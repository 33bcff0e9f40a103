* ----------------------------------------------------------------------------
* ccia_swing.sp   output swing of the CCIA before its gain halves
* ----------------------------------------------------------------------------
* Capacitors set no DC level, so the swing comes from a slow bridge ramp in
* transient with the choppers held: up to +120 mV, then down to -120 mV.
* The ramp is fast against the pseudo-resistor (hundreds of ms) and slow
* against the CCIA's settling, so the incremental gain is the slope of the
* output over the slope of the input.

.include ../spice/integrator1.spice

* supply, references and the bias cell
vsupply  vdd        0 {vdd}
vvcm     vcm_source 0 0.9
rvcm     vcm_source vcm 100
xbias    vdd 0 ibias ibias_ota1 spare_ota2 spare_phase bias

* bridge, 1 kOhm a side, differential ramp from 0.5 us
vbridge  bridge 0 {vdd/2}
vsignal  signal 0 pwl(0 0 0.5u 0 4.5u 120m 12.5u -120m)
esignalp bridgep bridge signal 0 0.5
esignaln bridgen bridge signal 0 -0.5
rbridgep bridgep inp 1k
rbridgen bridgen inn 1k

* input and output choppers held in the chop phase
vchop    chop_source  0 {vdd}
rchop    chop_source  chop 100
vchopb   chopb_source 0 0
rchopb   chopb_source chopb 100

* reset for the operating point, released at 200 ns
vreset   reset_source 0 pwl(0 {vdd} 200n {vdd} 202n 0)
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

* integrator 1 as the load, held in reset so that its OTA keeps the
* virtual grounds near vcm while the CCIA's output ramps through R1
xint1    vdd 0 outp outn int1_outp int1_outn chop chopb vcm ibias_ota1 vdd integrator1

xdut vdd 0 inp inn outp outn dacp dacn offp3 offp2 offp1 offp0 offn3 offn2 offn1 offn0
+ chop chopb reset ibias vcm ccia

.save v(outp) v(outn) v(signal)

.control
tran 5n 12.5u 0 10n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let slope = 120m / 4u
let gain = abs(deriv(out)) / slope

* small-signal gain near zero input, then the first output level on each
* ramp where the gain has halved
meas tran gain_zero find gain at=2.5u
let half = gain_zero / 2
meas tran at_up   when gain=$&half fall=1 td=2.5u
meas tran at_down when gain=$&half fall=1 td=8.5u
meas tran out_up   find out at=$&at_up
meas tran out_down find out at=$&at_down
let swing_up_v   = abs(out_up) / 2
let swing_down_v = abs(out_down) / 2
let swing_v = min(swing_up_v, swing_down_v)
echo gain_zero = $&gain_zero
echo swing_up_v = $&swing_up_v
echo swing_down_v = $&swing_down_v
echo swing_v = $&swing_v
.endc
.end
