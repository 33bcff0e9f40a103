* ----------------------------------------------------------------------------
* modulator.spice   the bridge modulator, analog part
* ----------------------------------------------------------------------------
* code[4] is the sign of the offset code, code[3:0] its magnitude.

.subckt modulator vdd vss inp inn clk reset refp refn vcm chop rz
+ code[4] code[3] code[2] code[1] code[0] bitstream

* bias and phases
xbias  vdd vss ibias_ccia ibias_ota1 ibias_ota2 ibias_phase bias
xphase vdd vss clk chop rz ibias_phase clk_q dac_phase chop_p chopb_p phase_generator

* front end
xccia vdd vss inp inn ccia_outp ccia_outn dacp dacn
+ offp[3] offp[2] offp[1] offp[0] offn[3] offn[2] offn[1] offn[0]
+ chop_p chopb_p reset ibias_ccia vcm ccia
xoffset vdd vss code[4] code[3] code[2] code[1] code[0] chop_p refp refn vcm
+ offp[3] offp[2] offp[1] offp[0] offn[3] offn[2] offn[1] offn[0] offset_dac
xdac vdd vss bitstream chop_p dac_phase refp refn vcm dacp dacn feedback_dac

* loop filter
xint1 vdd vss ccia_outp ccia_outn int1_outp int1_outn chop_p chopb_p vcm ibias_ota1 reset integrator1
xint2 vdd vss int1_outp int1_outn int2_outp int2_outn vcm ibias_ota2 reset integrator2

* quantizer; the chain ahead of it inverts three times, so its inputs are crossed
xquant vdd vss int2_outn int2_outp clk_q bitstream bitstream_b quantizer

.ends modulator
