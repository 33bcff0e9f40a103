* ----------------------------------------------------------------------------
* startup.sp   reference start-up from a slow supply ramp
* ----------------------------------------------------------------------------

* supply ramp, 0 to vdd in 1 ms, then held
vsupply  vdd  0  pwl(0 0 1m {vdd} 1.1m {vdd})
vground  vss  0  0

xbias vdd vss ccia_pin ota1_pin ota2_pin phase_pin bias

* consumers, each a diode-connected PMOS from vdd like the blocks' own inputs
vsense  ccia_load  ccia_pin  0
xload1  ccia_load  ccia_load  vdd  vdd  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload2  ota1_pin   ota1_pin   vdd  vdd  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload3  ota2_pin   ota2_pin   vdd  vdd  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload4  phase_pin  phase_pin  vdd  vdd  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

.control
tran 0.2u 1.1m 0 0.5u

* final current, last 20 us
let iref    = i(vsense)
let window  = time ge 1.08m
let final   = mean(iref * window) / mean(window)

* settling, counted from the supply reaching 95% at 0.95 ms
let outside = abs(iref - final) gt (0.05 * final)
let settle  = (vecmax(outside * time) - 0.95m) * 1e6
if settle < 0
  let settle = 0
end

* current drawn by the reference itself, outputs excluded
let isupply = -i(vsupply)
let drawn   = mean(isupply * window) / mean(window) - 4 * final

let iref_ua   = final * 1e6
let settle_us = settle
let supply_ua = drawn * 1e6
echo iref_ua = $&iref_ua
echo settle_us = $&settle_us
echo supply_ua = $&supply_ua
.endc

.end
