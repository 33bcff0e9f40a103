* ----------------------------------------------------------------------------
* offset_dac.sp   input-referred span of the offset DAC, chopping
* ----------------------------------------------------------------------------
* Code +15 is code[4] = 0 with magnitude 15, which acts as a positive bridge
* voltage (inp above inn). Code -15 is code[4] = 1. The span is referred to
* the input through a known 5 mV bridge step, so no nominal gain is assumed,
* and every average covers whole chop periods. With code 0 the plates must
* stay at vcm through every chop edge, so code0_uv reads zero.

* supply, references and the bias cell
vsupply  vdd         0 {vdd}
vvcm     vcm_source  0 0.9
rvcm     vcm_source  vcm 50
vrefp    refp_source 0 1.35
rrefp    refp_source refp 50
vrefn    refn_source 0 0.45
rrefn    refn_source refn 50
xbias    vdd 0 ibias spare_ota1 spare_ota2 spare_phase bias

* bridge, 1 kOhm a side, 5 mV step from 21 us to 36 us
vbridgep bridgep 0 pwl(0 {vdd/2} 21u {vdd/2} 21.002u {vdd/2+2.5m} 36u {vdd/2+2.5m} 36.002u {vdd/2})
vbridgen bridgen 0 pwl(0 {vdd/2} 21u {vdd/2} 21.002u {vdd/2-2.5m} 36u {vdd/2-2.5m} 36.002u {vdd/2})
rbridgep bridgep inp 1k
rbridgen bridgen inn 1k

* reset for the operating point, released at 200 ns
vreset   reset_source 0 pwl(0 {vdd} 200n {vdd} 202n 0)
rreset   reset_source reset 1k

* chop at 200 kHz from 1 us, 1 ns edges, 5 ns gaps between the phases
vchop    chop_source  0 pulse(0 {vdd} 1u 1n 1n 2.493u 5u)
rchop    chop_source  chop 100
vchopb   chopb_source 0 pulse({vdd} 0 0.994u 1n 1n 2.505u 5u)
rchopb   chopb_source chopb 100

* code 0, then +15 from 36 us, then -15 from 51 us
vcode4   code4_source 0 pwl(0 0 51u 0 51.002u {vdd})
vcode3   code3_source 0 pwl(0 0 36u 0 36.002u {vdd})
rcode4   code4_source code4 1k
rcode3   code3_source code3 1k
rcode2   code3_source code2 1k
rcode1   code3_source code1 1k
rcode0   code3_source code0 1k

* feedback DAC plates parked at vcm through its switches
rdacp    vcm dacp 1k
rdacn    vcm dacn 1k

* R1 of integrator 1 into its virtual ground at 0.9 V
vsum     sum 0 0.9
xr1p     outp sum 0 sky130_fd_pr__res_high_po_0p35 l=200
xr1n     outn sum 0 sky130_fd_pr__res_high_po_0p35 l=200

xdac vdd 0 code4 code3 code2 code1 code0 chop refp refn vcm
+ offp3 offp2 offp1 offp0 offn3 offn2 offn1 offn0 offset_dac
xdut vdd 0 inp inn outp outn dacp dacn offp3 offp2 offp1 offp0 offn3 offn2 offn1 offn0
+ chop chopb reset ibias vcm ccia

.save v(outp) v(outn)

.control
tran 1n 66u 0 5n
let out = v(outp) - v(outn)

* windows of two chop periods, each after one period of settling
meas tran zero     avg out from=11u to=21u
meas tran step     avg out from=26u to=36u
meas tran positive avg out from=41u to=51u
meas tran negative avg out from=56u to=66u

let gain = (step - zero) / 5m
let code0_uv = 1e6 * zero / gain
let span_positive = 1e3 * (positive - zero) / gain
let span_negative = -1e3 * (negative - zero) / gain
set span_positive = "$&span_positive"
set span_negative = "$&span_negative"
echo "gain = $&gain"
echo "code0_uv = $&code0_uv"
echo "span_mv = $span_positive"
echo "span_mv = $span_negative"
.endc
.end
