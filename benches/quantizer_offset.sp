* ----------------------------------------------------------------------------
* quantizer_offset.sp   input offset of the quantizer, slow ramps
* ----------------------------------------------------------------------------
* The offset is the input (inp - inn) at which the bit turns, taken from two
* ramps of 0.1 mV a clock, up and then down, so that a memory of the last
* decision cancels in their mean. Each trip lies between the levels at the
* two clock edges around the turn, and the figure takes the middle.

.param ramp   = 0.8m
.param vinput = 0.8

vsupply  vdd  0  {vdd}
vground  vss  0  0

* clock, 2 MHz, first rising edge at 100 ns
vclock   clock_source  0  pulse(0 {vdd} 100n 1.5n 1.5n 248.5n 500n)
rclock   clock_source  clk  100

* differential input about 0.8 V: -0.8 mV held to 0.6 us, up to +0.8 mV at
* 8.6 us, held to 9.1 us, back to -0.8 mV at 17.1 us
vcommon  common      0  {vinput}
vdiff    difference  0  pwl(0 {-ramp/2} 0.6u {-ramp/2} 8.6u {ramp/2} 9.1u {ramp/2} 17.1u {-ramp/2})
bplus    inp_source  0  v = v(common) + v(difference)
bminus   inn_source  0  v = v(common) - v(difference)
rinp     inp_source  inp  1k
rinn     inn_source  inn  1k

xquant vdd vss inp inn clk q qb quantizer

* next stage, the feedback DAC
vrefp    refp  0  1.35
vrefn    refn  0  0.45
vvcm     vcm   0  0.9
xdac     vdd vss q vss vss refp refn vcm dacp dacn feedback_dac
cdacp    dacp  vss  300f
cdacn    dacn  vss  300f

.save v(vdd) v(clk) v(q) v(inp) v(inn)

.control
tran 0.5n 17.2u
let half = vecmax(v(vdd)) / 2
let input = v(inp) - v(inn)

* first decision of each sign on its ramp, and the clock edge that made it
meas tran turn_up   when v(q)=$&half rise=1 td=0.6u
meas tran turn_down when v(q)=$&half fall=1 td=9.1u
let edge_up   = 100n + 500n * floor((turn_up - 100n) / 500n)
let edge_down = 100n + 500n * floor((turn_down - 100n) / 500n)
let before_up   = edge_up - 500n
let before_down = edge_down - 500n
meas tran at_up          find input at=$&edge_up
meas tran at_before_up   find input at=$&before_up
meas tran at_down        find input at=$&edge_down
meas tran at_before_down find input at=$&before_down

let trip_up_mv   = 1e3 * (at_up + at_before_up) / 2
let trip_down_mv = 1e3 * (at_down + at_before_down) / 2
let offset_mv    = (trip_up_mv + trip_down_mv) / 2
echo trip_up_mv = $&trip_up_mv
echo trip_down_mv = $&trip_down_mv
echo offset_mv = $&offset_mv
.endc

.end
