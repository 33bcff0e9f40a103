* ----------------------------------------------------------------------------
* startup.sp   reference start-up from a slow and a fast supply ramp
* ----------------------------------------------------------------------------
* Two copies of the bias cell in one transient. The slow copy sees a 1 ms
* ramp and gives the start-up current; the fast copy sees a ramp that
* reaches 95% of vdd at 1 us and gives the settling time, counted against
* the slow copy's final current so that a copy stuck at zero never settles.

* supplies: 0 to vdd in 1 ms, and in 1.05 us
vslow  vdd_slow  0  pwl(0 0 1m {vdd} 1.1m {vdd})
vfast  vdd_fast  0  pwl(0 0 1.05u {vdd} 1.1m {vdd})
vground  vss  0  0

xslow vdd_slow vss slow_ccia slow_ota1 slow_ota2 slow_phase bias
xfast vdd_fast vss fast_ccia fast_ota1 fast_ota2 fast_phase bias

* consumers, each a diode-connected PMOS from its supply like the blocks' own inputs
vsense_slow  slow_load  slow_ccia  0
xload1  slow_load   slow_load   vdd_slow  vdd_slow  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload2  slow_ota1   slow_ota1   vdd_slow  vdd_slow  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload3  slow_ota2   slow_ota2   vdd_slow  vdd_slow  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload4  slow_phase  slow_phase  vdd_slow  vdd_slow  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

vsense_fast  fast_load  fast_ccia  0
xload5  fast_load   fast_load   vdd_fast  vdd_fast  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload6  fast_ota1   fast_ota1   vdd_fast  vdd_fast  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload7  fast_ota2   fast_ota2   vdd_fast  vdd_fast  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload8  fast_phase  fast_phase  vdd_fast  vdd_fast  sky130_fd_pr__pfet_01v8  L=2  W=8  nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

.control
tran 0.05u 1.1m 0 0.5u

* final current of the slow copy, last 20 us
let islow   = i(vsense_slow)
let window  = time ge 1.08m
let final   = mean(islow * window) / mean(window)

* fast copy: last time outside 5% of that current, from 95% of vdd at 0.9975 us
let ifast   = i(vsense_fast)
let outside = abs(ifast - final) gt (0.05 * final)
let settle  = (vecmax(outside * time) - 0.9975u) * 1e6
let ifinal  = mean(ifast * window) / mean(window)

* current drawn by the slow copy itself, outputs excluded
let isupply = -i(vslow)
let drawn   = mean(isupply * window) / mean(window) - 4 * final

let iref_ua      = final * 1e6
let iref_fast_ua = ifinal * 1e6
let settle_us    = settle
let supply_ua    = drawn * 1e6
echo iref_ua = $&iref_ua
echo iref_fast_ua = $&iref_fast_ua
echo settle_us = $&settle_us
echo supply_ua = $&supply_ua
.endc

.end
