model/parameters.sv
model/phase_generator.sv
model/feedback_dac.sv
model/offset_dac.sv
model/ccia.sv
model/integrator1.sv
model/integrator2.sv
model/quantizer.sv
model/modulator.sv
