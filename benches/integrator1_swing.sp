* ----------------------------------------------------------------------------
* integrator1_swing.sp   output swing of integrator 1 before its gain halves
* ----------------------------------------------------------------------------
.include spice/integrator1.spice

* supply, common mode and the bias cell
vsupply vdd        0 {vdd}
vvcm    vcm_source 0 0.9
rvcm    vcm_source vcm 50
xbias   vdd 0 spare_ccia ibias_ota1 spare_ota2 spare_phase bias

* choppers held in the chop phase
vchop   chop_source  0 {vdd}
rchop   chop_source  chop 100
vchopb  chopb_source 0 0
rchopb  chopb_source chopb 100

* DC amplifier of gain -1 around the integrator. 10 MOhm from the source and
* 10 MOhm from each output back to the input hold the operating point with
* R1, C1 and the summing nodes in place, and load the OTA far less than R2.
vinp    inp_source 0 dc 0.9 ac 0.5
vinn    inn_source 0 dc 0.9 ac -0.5
rinp    inp_source inp 10meg
rinn    inn_source inn 10meg
rfeedp  outp inp 10meg
rfeedn  outn inn 10meg
xdut    vdd 0 inp inn outp outn chop chopb vcm ibias_ota1 0 integrator1

* integrator 2 input, R2 to its summing node near vcm
rloadp  outp vcm 400k
rloadn  outn vcm 400k

* DC sweep, with the incremental gain of the OTA from a 10 Hz AC run at
* each point. The AC run keeps its operating point as a plot of its own, so
* each point is solved once. An op before it solved the same point a second
* time, from zero.
.options keepopinfo

.control
let steps = 80
let count = 2 * steps + 1
let gain = vector(count)
let output = vector(count)
let middle = vector(count)
let k = 0
while k < count
  let level = (k - steps) * 0.02
  alter vinp dc = 0.9 + level / 2
  alter vinn dc = 0.9 - level / 2
  ac lin 1 10 10
  let a = real(mag((v(outp) - v(outn)) / (v(xdut.sumn) - v(xdut.sump))))
  set gain_text = $&a
  setplot previous
  let vod = v(outp) - v(outn)
  let vcm_out = (v(outp) + v(outn)) / 2
  set vod_text = $&vod
  set cm_text = $&vcm_out
  setplot const
  let gain[k] = $gain_text
  let output[k] = $vod_text
  let middle[k] = $cm_text
  destroy all
  let k = k + 1
end

* half-gain points either side of zero, interpolated
* The end of the sweep stands in where the gain never halves.
let half = gain[steps] / 2
let swing_up = abs(output[count - 1]) / 2
let k = steps + 1
while k < count
  if gain[k] < half
    let share = (gain[k - 1] - half) / (gain[k - 1] - gain[k])
    let swing_up = abs(output[k - 1] + share * (output[k] - output[k - 1])) / 2
    break
  end
  let k = k + 1
end
let swing_down = abs(output[0]) / 2
let k = steps - 1
while k >= 0
  if gain[k] < half
    let share = (gain[k + 1] - half) / (gain[k + 1] - gain[k])
    let swing_down = abs(output[k + 1] + share * (output[k] - output[k + 1])) / 2
    break
  end
  let k = k - 1
end
let swing = min(swing_up, swing_down)
let gain_db = db(gain[steps])
let cm = middle[steps]
echo ota_gain_db = $&gain_db
echo cm_v = $&cm
echo swing_up_v = $&swing_up
echo swing_down_v = $&swing_down
echo swing_v = $&swing
.endc
.end
