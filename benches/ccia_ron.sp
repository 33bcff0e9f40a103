* ----------------------------------------------------------------------------
* ccia_ron.sp   on-resistance of the CCIA input chopper
* ----------------------------------------------------------------------------
* The channels of the input chopper cannot be reached inside the CCIA, so the
* chopper is placed on its own, once in each phase. A parked CCIA is placed as
* well, because the chopper subcircuit comes with its netlist.

* supply, references and the bias cell
vsupply   vdd        0 {vdd}
vhigh     high       0 {vdd}
vvcm      vcm_source 0 0.9
rvcm      vcm_source vcm 100
xbias     vdd 0 ibias spare_ota1 spare_ota2 spare_phase bias

* a side at the swept common mode, 1 uA drawn from every b terminal
vcommon   common 0 0.85
istraightp straightp 0 1u
istraightn straightn 0 1u
icrossp   crossp 0 1u
icrossn   crossn 0 1u
xchop     vdd 0 common common straightp straightn high 0 chopper
xchopb    vdd 0 common common crossn crossp 0 high chopper

* parked CCIA, held in reset
rbridgep  common inp 1k
rbridgen  common inn 1k
xdut vdd 0 inp inn outp outn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ high 0 high ibias vcm ccia

.control
dc vcommon 0.7 1.0 0.01
let worst = vecmax(v(common) - v(straightp))
let worst = max(worst, vecmax(v(common) - v(straightn)))
let worst = max(worst, vecmax(v(common) - v(crossp)))
let worst = max(worst, vecmax(v(common) - v(crossn)))
let ron_ohm = worst / 1u
print ron_ohm
.endc
.end
