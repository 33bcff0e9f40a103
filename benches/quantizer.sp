* ----------------------------------------------------------------------------
* quantizer.sp   decision delay of the quantizer at 1 mV
* ----------------------------------------------------------------------------

.param vin    = 1m
.param vinput = 0.8

vsupply  vdd  0          {vdd}
vground  vss  0          0
vsense   vdd  vdd_quant  0

* clock, 2 MHz, first rising edge at 100 ns
vclock   clock_source  0    pulse(0 {vdd} 100n 1.5n 1.5n 248.5n 500n)
rclock   clock_source  clk  100

* input about 0.8 V, sign flipped at every falling clock edge so that every
* decision reverses the previous one
vcommon  common       0  {vinput}
vdiff    difference   0  pulse({-vin/2} {vin/2} 350n 1n 1n 499n 1000n)
bplus    inp_source   0  v = v(common) + v(difference)
bminus   inn_source   0  v = v(common) - v(difference)
rinp     inp_source   inp  1k
rinn     inn_source   inn  1k

xquant vdd_quant vss inp inn clk q qb quantizer

* next stage, the feedback DAC
vrefp    refp  0  1.35
vrefn    refn  0  0.45
vvcm     vcm   0  0.9
xdac     vdd vss q vss vss refp refn vcm dacp dacn feedback_dac
cdacp    dacp  vss  300f
cdacn    dacn  vss  300f

.control
* A 30 ps print step caps the internal step and reads the delay within 0.25%
* of a 10 ps run, at the three corners and four crossed ones, at a quarter of
* its cost. A 40 ps step stopped on a timestep too small at the 350 ns input
* edge, and 50 ps read 1.1% short at fast_hot.
tran 0.03n 1.4u
let half = vecmax(v(vdd)) / 2

* +1 mV after -1 mV, then -1 mV after +1 mV
meas tran positive trig v(clk) val=$&half rise=1 td=590n targ v(q) val=$&half rise=1 td=590n
meas tran negative trig v(clk) val=$&half rise=1 td=1.09u targ v(q) val=$&half fall=1 td=1.09u

* kickback at the input, one period of constant input
meas tran kick_max max v(inp) from=360n to=840n
meas tran kick_min min v(inp) from=360n to=840n
meas tran idd avg i(vsense) from=350n to=1.35u

let delay_ns = max(positive, negative) * 1e9
echo delay_ns = $&delay_ns
let kickback_mv = (kick_max - kick_min) * 1e3
echo kickback_mv = $&kickback_mv
let supply_ua = idd * 1e6
echo supply_ua = $&supply_ua
.endc

.end
