* ----------------------------------------------------------------------------
* offset.sp   input offset of the chopped CCIA and integrator 1
* ----------------------------------------------------------------------------
* One transient on one mismatch sample: the bridge balanced, then 50 uV across
* it, with integrator 1 reset in between. What chopping leaves of the offset
* ramps integrator 1; measure.offset reads the ramps between whole chop
* periods and refers them to the input through the step. No loop is closed,
* so the bench drives clock, chop, rz and reset itself, as the controller
* does with search off, and the DAC plates sit at vcm.

.include ../spice/integrator1.spice
* Truncation error held to trtol=3. Against trtol 1 on the 30 mismatch
* samples it moved no offset by more than 2.3 uV and no CCIA DC by more than
* 0.43 mV, at about 0.6 of the CPU time (design review, section 2). That DC
* followed the tolerance only while the CCIA was released before its virtual
* grounds had settled from the bias start-up, which its reset sinks now
* prevent. measure.offset fails a run whose chop edges are not half a chop
* period apart.
.options method=trap klu trtol=3

* ----------------------------------------------------------------------------
* Segment timing
* ----------------------------------------------------------------------------
.param reset_end  = 3.25u
.param chop_start = 5.75u
.param zero_end   = 21.5u
.param step_at    = 23.5u
.param step_end   = 24.0u

* supply from 0 V over 1 us, so that the operating point is taken unpowered
* and converges at every corner and sample; common mode
vsupply vdd        0 pwl(0 0 1u {vdd})
vvcm    vcm_source 0 0.90
rvcm    vcm_source vcm 50

* balanced bridge of 2 kOhm arms; each half's excitation steps by 50 uV in
* opposite senses, which puts 50 uV across the outputs at the same common mode
vexcitep excitep 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 2n} {vdd + 50u})
vexciten exciten 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 2n} {vdd - 50u})
rtopp    excitep inp 2k
rbottomp inp     0   2k
rtopn    exciten inn 2k
rbottomn inn     0   2k

* 2 MHz clock with 1 ns edges through 100 Ohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clk 100

* Reset is high at the operating point and falls on a falling clock edge. The
* controller's outputs are low in ngspice's operating point and rz sits at
* half the supply until its first clock edge, which left the CCIA out of reset
* there.
vreset reset_source 0 pwl(0 {vdd} {reset_end + 0.5n} {vdd} {reset_end + 1.5n} 0)
rreset reset_source reset 100

* rz high while the clock is low and throughout reset
vrz rz_source 0 pulse({vdd} 0 {reset_end + 250n} 1n 1n 249n 500n)
rrz rz_source rz 100

* chop toggles after every fifth falling clock edge once reset is released
vchop chop_source 0 pulse(0 {vdd} {chop_start + 0.5n} 1n 1n {2.5u - 1n} 5u)
rchop chop_source chop 100

* bias, phases, CCIA and integrator 1
xbias  vdd 0 ibias_ccia ibias_ota1 ibias_ota2 ibias_phase bias
xphase vdd 0 clk chop rz ibias_phase clk_q dac_phase chop_p chopb_p phase_generator
xccia  vdd 0 inp inn ccia_outp ccia_outn dacp dacn
+ offp3 offp2 offp1 offp0 offn3 offn2 offn1 offn0 chop_p chopb_p reset ibias_ccia vcm ccia
xint1  vdd 0 ccia_outp ccia_outn int1_outp int1_outn chop_p chopb_p vcm ibias_ota1 int1_reset integrator1

* integrator 2's bias output sinks from vdd, as its folded cascode would
ribias_ota2 vdd ibias_ota2 50k

* integrator 1 held with the CCIA, then reset again around the step
vint1reset int1_reset_source 0 pwl(0 {vdd} {reset_end + 50n} {vdd} {reset_end + 52n} 0
+ {zero_end} 0 {zero_end + 2n} {vdd} {step_end} {vdd} {step_end + 2n} 0)
rint1reset int1_reset_source int1_reset 1k

* feedback and offset DAC plates parked at vcm through their switches and taps
rdacp  dacp  vcm 1k
rdacn  dacn  vcm 1k
roffp3 offp3 vcm 6k
roffp2 offp2 vcm 6k
roffp1 offp1 vcm 6k
roffp0 offp0 vcm 6k
roffn3 offn3 vcm 6k
roffn2 offn2 vcm 6k
roffn1 offn1 vcm 6k
roffn0 offn0 vcm 6k

* integrator 2's input resistors into its virtual ground at vcm
xr2p int1_outp vcm 0 sky130_fd_pr__res_high_po_0p35 L=401 mult=1 m=1
xr2n int1_outn vcm 0 sky130_fd_pr__res_high_po_0p35 L=401 mult=1 m=1

.save v(int1_outp) v(int1_outn) v(chop_p) v(xccia.oap) v(xccia.oan)

.control
tran 10n 36.5u
wrdata offset.txt v(int1_outp) v(int1_outn) v(chop_p) v(xccia.oap) v(xccia.oan)
.endc
.end
