* ----------------------------------------------------------------------------
* integrator1_eps.sp   state of integrator 1 lost at each chop edge
* ----------------------------------------------------------------------------
.include spice/integrator1.spice

* supply, common mode and the bias cell
vsupply vdd        0 {vdd}
vvcm    vcm_source 0 0.9
rvcm    vcm_source vcm 50
xbias   vdd 0 spare_ccia ibias_ota1 spare_ota2 spare_phase bias

* chop and chopb, static up to 5 us, then 200 kHz with 1 ns edges and 5 ns gaps
vchop   chop_source  0 pulse({vdd} 0 5u 1n 1n 2.505u 5u)
rchop   chop_source  chop 100
vchopb  chopb_source 0 pulse(0 {vdd} 5.006u 1n 1n 2.493u 5u)
rchopb  chopb_source chopb 100

* CCIA output through 300 Ohm. A -64 mV differential pulse of 2 us sets the
* state near 0.2 V a side, and the input is zero from then on.
vinp    inp_source 0 pwl(0 0.9 0.5u 0.9 0.502u 0.868 2.5u 0.868 2.502u 0.9)
vinn    inn_source 0 pwl(0 0.9 0.5u 0.9 0.502u 0.932 2.5u 0.932 2.502u 0.9)
rinp    inp_source ccia_outp 300
rinn    inn_source ccia_outn 300

* The integrator has no DC feedback, so for the operating point each input
* gets vcm plus or minus half the output through 1e9 H. That path carries no
* current afterwards, and the 1 F couplers keep the sources out of it.
ccouplep ccia_outp inp 1
ccouplen ccia_outn inn 1
edcp    dcp 0 vol='v(vcm) + (v(outp) - v(outn)) / 2'
edcn    dcn 0 vol='v(vcm) - (v(outp) - v(outn)) / 2'
ldcp    dcp inp 1e9
ldcn    dcn inn 1e9
xdut    vdd 0 inp inn outp outn chop chopb vcm ibias_ota1 0 integrator1

* integrator 2 input, R2 to its summing node near vcm
rloadp  outp vcm 400k
rloadn  outn vcm 400k

.save v(outp) v(outn)

.control
tran 0.5n 20u 0 0.5n
let vd = v(outp) - v(outn)
linearize vd

* Straight lines through two points before and two after each edge are
* extrapolated to the edge, so the drift of the state is not counted.
let step = 0.5n
let worst = 0
let worst_chopb = 0
let worst_chop = 0
let edge = 0
while edge < 6
  let at = 5u + edge * 2.5u
  let ia = floor((at - 1.0u) / step + 0.5)
  let ib = floor((at - 0.2u) / step + 0.5)
  let ic = floor((at + 0.5u) / step + 0.5)
  let id = floor((at + 1.3u) / step + 0.5)
  let before = vd[ib] + (vd[ib] - vd[ia]) * 0.2 / 0.8
  let after = vd[ic] - (vd[id] - vd[ic]) * 0.5 / 0.8
  let share = 100 * abs(after - before) / abs(before)
  if edge = 0
    let state = before / 2
  end
  if share > worst
    let worst = share
  end
  if edge % 2 = 0
    if share > worst_chopb
      let worst_chopb = share
    end
  else
    if share > worst_chop
      let worst_chop = share
    end
  end
  let edge = edge + 1
end
echo state_v = $&state
echo eps_to_chopb_pct = $&worst_chopb
echo eps_to_chop_pct = $&worst_chop
echo eps_pct = $&worst
.endc
.end
