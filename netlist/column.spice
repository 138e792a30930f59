.include ../build/logic/column_control.spice

.subckt column vdd vss ibias vsum_ref vplate_lo vplate_hi vthresh
+ phi_rst phi_int phi_dec range_wide rst_n
+ in0 in1 in2 in3 in4 in5 in6 in7 w0 w1 w2 w3 w4 w5 w6 w7
+ act act_valid

xbitline in0 in1 in2 in3 in4 in5 in6 in7 w0 w1 w2 w3 w4 w5 w6 w7
+ drive vplate_lo vplate_hi bl vdd vss bitline

* the input gate is its own pin so that a loop probe can open this link
xcsa bl bl vsum_ref out rst hold wide vbn vbp vcn vcp vdd vss csa
xbias ibias vbn vbp vcn vcp vbc vdd vss bias
xcmp out vthresh vsum_ref rst clk vbc dec vdd vss comparator

xctl phi_rst phi_int phi_dec range_wide rst_n dec rst hold wide drive clk act act_valid vdd vss column_control

.ends column
