* RF core: input stage, gain stage with GCT branch, output buffer and supply decoupling
.subckt lna_core gate src1 d1 d2 rfout vctrl ib1 ib3 ibuf vcas pd vdd vss
xin gate src1 d1 ib1 vcas vdd vss lna_input_stage
xgain d1 d2 vctrl ib3 vcas pd vdd vss lna_gain_stage
xbuf d2 rfout ibuf vdd vss lna_output_buffer
xdecap vdd vss lna_decoupling
.ends lna_core
