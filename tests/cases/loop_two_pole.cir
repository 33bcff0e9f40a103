* ----------------------------------------------------------------------------
* loop_two_pole.cir   behavioural loop with a known phase margin
* ----------------------------------------------------------------------------
.subckt transconductor out in
gdrive out 0 in 0 1m
.ends

.subckt amp inp inn outp outn
xdrivep outp inp transconductor
xdriven outn inn transconductor
routp   outp 0 100k
routn   outn 0 100k
coutp   outp 0 1p
coutn   outn 0 1p
.ends

xdut inp inn outp outn amp
rfbp outp inp 10k
rfbn outn inn 10k
cfbp inp 0 2p
cfbn inn 0 2p
