* ----------------------------------------------------------------------------
* offset.sp   input offset of the chopped CCIA and integrator 1
* ----------------------------------------------------------------------------
* One transient on one mismatch sample: the bridge balanced, then 50 uV across
* it from 38.5 us, with integrator 1 reset in between. What chopping leaves of
* the offset ramps integrator 1; measure.offset reads the ramps between whole
* chop periods and refers them to the input through the step. The controller
* runs the chop phases (search off), and the DAC plates sit at vcm, so no loop
* is closed. d_cosim cannot be run twice in one session, so there is one run.

.include ../spice/integrator1.spice
.options method=trap klu

* supply and common mode
vsupply vdd        0 {vdd}
vvcm    vcm_source 0 0.90
rvcm    vcm_source vcm 50

* balanced bridge of 2 kOhm arms; each half's excitation steps by 50 uV in
* opposite senses, which puts 50 uV across the outputs at the same common mode
vexcitep excitep 0 pwl(0 {vdd} 38.5u {vdd} 38.502u {vdd + 50u})
vexciten exciten 0 pwl(0 {vdd} 38.5u {vdd} 38.502u {vdd - 50u})
rtopp    excitep inp 2k
rbottomp inp     0   2k
rtopn    exciten inn 2k
rbottomn inn     0   2k

* 2 MHz clock with 1 ns edges through 100 Ohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clk 100

* controller, released at 2 us, search off
vrst rst_source 0 pwl(0 0 2u 0 2.002u {vdd})
atodigital [clk rst_source 0 0] [dclk drst dsearch dbit] todigital
.model todigital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
acontroller [dclk drst dsearch dbit] [dchop drz dreset dc4 dc3 dc2 dc1 dc0 ddone] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]
atoanalog [dchop drz dreset] [chop rz reset] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

* bias, phases, CCIA and integrator 1
xbias  vdd 0 ibias_ccia ibias_ota1 ibias_ota2 ibias_phase bias
xphase vdd 0 clk chop rz ibias_phase clk_q dac_phase chop_p chopb_p phase_generator
xccia  vdd 0 inp inn ccia_outp ccia_outn dacp dacn
+ offp3 offp2 offp1 offp0 offn3 offn2 offn1 offn0 chop_p chopb_p reset ibias_ccia vcm ccia
xint1  vdd 0 ccia_outp ccia_outn int1_outp int1_outn chop_p chopb_p vcm ibias_ota1 int1_reset integrator1

* integrator 1 held with the CCIA, then reset again between the segments
vint1reset int1_reset_source 0 pwl(0 {vdd} 6.8u {vdd} 6.802u 0 36.5u 0 36.502u {vdd} 39u {vdd} 39.002u 0)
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
tran 10n 68u
wrdata offset.txt v(int1_outp) v(int1_outn) v(chop_p) v(xccia.oap) v(xccia.oan)
.endc
.end
