* ----------------------------------------------------------------------------
* whole_circuit.cir   modulator, controller, bridge and reference
* ----------------------------------------------------------------------------
* Parameters set by the command that includes this body: vin_mv (bridge
* signal), offset_mv (bridge offset), search (1 runs the offset search),
* supply_ramp (s, 0 for a supply that is up from the start), tstop. The
* bridge, references and clock are the bench's.

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/modulator.spice

* supply and reference, each through a source impedance; a supply_ramp above
* zero ramps the supply from 0 V over that time and delays the controller's
* release by as much
vsupply vdd_source  0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1n)} {vdd})
rsupply vdd_source  vdd 0.5
vrefp   refp_source 0 1.35
rrefp   refp_source refp 50
vrefn   refn_source 0 0.45
rrefn   refn_source refn 50
vvcm    vcm_source  0 0.90
rvcm    vcm_source  vcm 50

* bridge of four 2 kOhm arms, excited from its own source
.param imbalance = {(vin_mv + offset_mv) * 1e-3 / vdd}
vbridge excitation 0 {vdd}
rtopp    excitation inp {2k * (1 - imbalance)}
rbottomp inp        0   {2k * (1 + imbalance)}
rtopn    excitation inn {2k * (1 + imbalance)}
rbottomn inn        0   {2k * (1 - imbalance)}

* 2 MHz clock with 1 ns edges through 100 Ohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clk 100

* controller in Icarus; it is released at 2 us
vrst    rst_source    0 pwl(0 0 {2u + supply_ramp} 0 {2.002u + supply_ramp} {vdd})
vsearch search_source 0 {search * vdd}
atodigital [clk rst_source search_source bitstream] [dclk drst dsearch dbit] todigital
.model todigital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
acontroller [dclk drst dsearch dbit] [dchop drz dreset dcode4 dcode3 dcode2 dcode1 dcode0 ddone] null controller
.model controller d_cosim simulation="ivlng" sim_args=["./controller.vvp"]
atoanalog [dchop drz dreset dcode4 dcode3 dcode2 dcode1 dcode0 ddone] [chop rz reset code4 code3 code2 code1 code0 done] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
rdone done 0 1meg

* the IP
xmodulator vdd 0 inp inn clk reset refp refn vcm chop rz code4 code3 code2 code1 code0 bitstream modulator
