.include ../build/logic/column_control.spice

* 8 unused rows of the bitline, bottom plates parked on the low plate level
.subckt rows8 bl plate
xc1 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc2 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc3 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc4 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc5 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc6 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc7 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc8 bl plate sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
* top-plate straps of the 8 units, 0.33 fF each as the drawn feedback units extract
cstrap bl plate 2.64f
.ends rows8

.subckt bitline in0 in1 in2 in3 in4 in5 in6 in7 w0 w1 w2 w3 w4 w5 w6 w7
+ drive plate_lo plate_hi bl vdd vss

* synapses
xsyn0 in0 w0 drive plate_lo plate_hi bl vdd vss synapse
xsyn1 in1 w1 drive plate_lo plate_hi bl vdd vss synapse
xsyn2 in2 w2 drive plate_lo plate_hi bl vdd vss synapse
xsyn3 in3 w3 drive plate_lo plate_hi bl vdd vss synapse
xsyn4 in4 w4 drive plate_lo plate_hi bl vdd vss synapse
xsyn5 in5 w5 drive plate_lo plate_hi bl vdd vss synapse
xsyn6 in6 w6 drive plate_lo plate_hi bl vdd vss synapse
xsyn7 in7 w7 drive plate_lo plate_hi bl vdd vss synapse

* other 56 rows
xrows1 bl plate_lo rows8
xrows2 bl plate_lo rows8
xrows3 bl plate_lo rows8
xrows4 bl plate_lo rows8
xrows5 bl plate_lo rows8
xrows6 bl plate_lo rows8
xrows7 bl plate_lo rows8

* wire estimate, 64 rows of metal 3 at about 0.8 fF a row
cwire bl vss 50f

.ends bitline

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
