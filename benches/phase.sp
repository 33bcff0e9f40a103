* ----------------------------------------------------------------------------
* phase.sp   DAC framing, chop delay and non-overlap of the phase generator
* ----------------------------------------------------------------------------

vsupply  vdd        0          {vdd}
vground  vss        0          0
vsense   vdd        vdd_phase  0

* clock, 2 MHz, first rising edge at 100 ns
vclock   clock_source  0        pulse(0 {vdd} 100n 1.5n 1.5n 248.5n 500n)
rclock   clock_source  clk_in   200

* rz high while the clock is low, and high throughout the first two periods (idle)
vrz_run   rz_run     0  pulse({vdd} 0 102n 1.5n 1.5n 248.5n 500n)
vrz_idle  rz_idle    0  pwl(0 {vdd} 1.1u {vdd} 1.1015u 0)
brz       rz_source  0  v = max(v(rz_run), v(rz_idle))
rrz       rz_source  rz_in  200

* chop toggles 3 ns after every fifth falling clock edge
vchop    chop_source  0        pulse(0 {vdd} 2.353u 1.5n 1.5n 2.4985u 5u)
rchop    chop_source  chop_in  200

* bias, spare outputs sink into vdd
xbias vdd vss vdd vdd vdd ibias bias

xdut vdd_phase vss clk_in chop_in rz_in ibias clk dac_phase chop chopb phase_generator

* loads: the quantizer clock, the feedback DAC, and on each chopper phase four
* chopper cells plus the offset DAC logic, about 280 fF beside the feedback DAC
vinp     quantizer_inp  0  0.8005
vinn     quantizer_inn  0  0.7995
xquant   vdd vss quantizer_inp quantizer_inn clk bit bit_n quantizer
vrefp    refp  0  1.35
vrefn    refn  0  0.45
vvcm     vcm   0  0.9
xdac     vdd vss bit chop dac_phase refp refn vcm dacp dacn feedback_dac
cdacp    dacp   vss  300f
cdacn    dacn   vss  300f
cchop    chop   vss  280f
cchopb   chopb  vss  280f

.control
tran 0.5n 5.6u
let half = vecmax(v(vdd)) / 2

* chop rising after the clock falls at 2.35 us
meas tran rz_rise   trig v(dac_phase) val=$&half fall=1 td=2.3u targ v(chopb)     val=$&half fall=1 td=2.3u
meas tran gap_rise  trig v(chopb)     val=$&half fall=1 td=2.3u targ v(chop)      val=$&half rise=1 td=2.3u
meas tran dac_rise  trig v(chop)      val=$&half rise=1 td=2.3u targ v(dac_phase) val=$&half rise=1 td=2.3u

* chop falling after the clock falls at 4.85 us
meas tran rz_fall   trig v(dac_phase) val=$&half fall=1 td=4.8u targ v(chop)      val=$&half fall=1 td=4.8u
meas tran gap_fall  trig v(chop)      val=$&half fall=1 td=4.8u targ v(chopb)     val=$&half rise=1 td=4.8u
meas tran dac_fall  trig v(chopb)     val=$&half rise=1 td=4.8u targ v(dac_phase) val=$&half rise=1 td=4.8u

* DAC pulse in a running period
meas tran delay_run trig v(clk_in)    val=$&half rise=1 td=3.5u targ v(dac_phase) val=$&half rise=1 td=3.5u
meas tran width_run trig v(dac_phase) val=$&half rise=1 td=3.5u targ v(dac_phase) val=$&half fall=1 td=3.5u

* idle periods and supply
meas tran idle_peak max v(dac_phase) from=0 to=1.1u
meas tran idd avg i(vsense) from=0.35u to=5.35u

let gap_rz_ns = rz_rise * 1e9
echo gap_rz_ns = $&gap_rz_ns
let gap_rz_ns = rz_fall * 1e9
echo gap_rz_ns = $&gap_rz_ns
let gap_dac_ns = dac_rise * 1e9
echo gap_dac_ns = $&gap_dac_ns
let gap_dac_ns = dac_fall * 1e9
echo gap_dac_ns = $&gap_dac_ns
let nonoverlap_ns = gap_rise * 1e9
echo nonoverlap_ns = $&nonoverlap_ns
let nonoverlap_ns = gap_fall * 1e9
echo nonoverlap_ns = $&nonoverlap_ns
let te_ns = delay_run * 1e9
echo te_ns = $&te_ns
let dac_width_ns = width_run * 1e9
echo dac_width_ns = $&dac_width_ns
let idle_dac_mv = idle_peak * 1e3
echo idle_dac_mv = $&idle_dac_mv
let supply_ua = idd * 1e6
echo supply_ua = $&supply_ua
.endc

.end
