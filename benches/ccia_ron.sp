* ----------------------------------------------------------------------------
* ccia_ron.sp   on-resistance of the CCIA input chopper
* ----------------------------------------------------------------------------
* The CCIA is held in reset, which joins the Cin input plates xp and xn, so a
* small current from inp to inn passes one chopper switch, the reset switch
* and the other chopper switch. Each switch's drop is read between a port
* and its plate net, which the drawn cell keeps by name. The chop phase picks
* the straight or the crossed pair.

* supply, references and the bias cell
vsupply  vdd        0 {vdd}
vvcm     vcm_source 0 0.9
rvcm     vcm_source vcm 100
xbias    vdd 0 ibias spare_ota1 spare_ota2 spare_phase bias

* inp at the swept common mode, 10 uA drawn from inn
vcommon  inp 0 0.85
iprobe   inn 0 10u

* chop phase set by alter, reset held
vchop    chop  0 {vdd}
vchopb   chopb 0 0
vreset   reset 0 {vdd}

xdut vdd 0 inp inn outp outn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ chop chopb reset ibias vcm ccia

.control
dc vcommon 0.7 1.0 0.01
let straight_p = vecmax(v(inp) - v(xdut.xp))
let straight_n = vecmax(v(xdut.xn) - v(inn))
let straight = max(straight_p, straight_n)
let straight_best = min(straight_p, straight_n)
set straight = $&straight
set straight_best = $&straight_best

alter vchop  dc = 0
alter vchopb dc = {vdd}
dc vcommon 0.7 1.0 0.01
let cross_p = vecmax(v(inp) - v(xdut.xn))
let cross_n = vecmax(v(xdut.xp) - v(inn))

let cross = max(cross_p, cross_n)
let cross_best = min(cross_p, cross_n)
let ron_ohm      = max(cross, $straight) / 10u
let ron_best_ohm = min(cross_best, $straight_best) / 10u
print ron_ohm ron_best_ohm
.endc
.end
