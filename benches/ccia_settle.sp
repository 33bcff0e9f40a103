* ----------------------------------------------------------------------------
* ccia_settle.sp   CCIA settling after a DAC return, bridge connected
* ----------------------------------------------------------------------------

* supply, references and the bias cell
vsupply  vdd        0 {vdd}
vvcm     vcm_source 0 0.9
rvcm     vcm_source vcm 100
xbias    vdd 0 ibias spare_ota1 spare_ota2 spare_phase bias

* bridge, 1 kOhm a side, no signal
vbridge  bridge 0 {vdd/2}
rbridgep bridge inp 1k
rbridgen bridge inn 1k

* input and output choppers held in the chop phase
vchop    chop_source  0 {vdd}
rchop    chop_source  chop 100
vchopb   chopb_source 0 0
rchopb   chopb_source chopb 100

* reset for the operating point, released at 200 ns
vreset   reset_source 0 pwl(0 {vdd} 200n {vdd} 202n 0)
rreset   reset_source reset 1k

* DAC phase from 1 us to 1.25 us, 1.5 ns edges through 1 kOhm of switch
vdacp    dacp_source 0 pwl(0 0.9 1u 0.9 1.0015u 1.35 1.25u 1.35 1.2515u 0.9)
vdacn    dacn_source 0 pwl(0 0.9 1u 0.9 1.0015u 0.45 1.25u 0.45 1.2515u 0.9)
rdacp    dacp_source dacp 1k
rdacn    dacn_source dacn 1k

* offset DAC plates parked at vcm through their switches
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

.save v(outp) v(outn) i(vsupply)

.control
tran 0.1n 1.45u 0 0.2n
let out = v(outp) - v(outn)
meas tran supply avg i(vsupply) from=0.7u to=0.95u
meas tran base   find out at=0.99u
meas tran pulse  find out at=1.249u

* error after the return edge at 1.25 us, against the level 200 ns later; the
* slow time constant is read where the error falls from 1% to 0.1% of the
* pulse, after the fast one has died and before the final level's noise. The
* error's area, in ns of the pulse, gives the model its fast time constant.
meas tran final  find out at=1.45u
let error = out - final
let one_pct = 0.01 * (pulse - final)
let tenth_pct = 0.001 * (pulse - final)
meas tran at_one_pct   when error=$&one_pct   cross=1 td=1.25u
meas tran at_tenth_pct when error=$&tenth_pct cross=1 td=1.25u
meas tran late find error at=1.335u
meas tran area integ error from=1.25u to=1.45u
let tau_ns = 1e9 * (at_tenth_pct - at_one_pct) / ln(10)
let residual_pct = 100 * late / (pulse - final)
let area_ns = 1e9 * area / (pulse - final)
let i_ccia_ua = -1e6 * supply
let pulse_mv = 1e3 * (pulse - base)
print tau_ns residual_pct area_ns pulse_mv i_ccia_ua
.endc
.end
