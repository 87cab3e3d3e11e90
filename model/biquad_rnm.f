model/biquad_rnm_typical.sv
model/ddcc_rnm.sv
model/rppd_line_rnm.sv
model/biquad_rnm.sv
