.include ../../netlist/column.spice

* supply, bias current and references as the column fixture sets them
vdd vdd 0 {vdd}
vbench vbench 0 3.3
ibias vbench ibias 10u
vref ref_source 0 1.15
rref ref_source vsum_ref 1k
cref vsum_ref 0 10p
vplo plate_lo_source 0 0.10
rplo plate_lo_source plate_lo 50
cplo plate_lo 0 100p
vphi plate_hi_source 0 0.60
rphi plate_hi_source plate_hi 50
cphi plate_hi 0 100p
vth thresh_source 0 0.9
rth thresh_source vthresh 1k
cth vthresh 0 2p

* integrating in the fine range
vrst rst_source 0 0
rrst rst_source rst 500
vhold hold_source 0 0
rhold hold_source hold 500
vwide wide_source 0 0
rwide wide_source wide 500
vclk clk_source 0 0
rclk clk_source clk 500

* csa on its bitline, with its bias cell and the comparator as its load
xbitline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 plate_lo plate_hi bl vdd 0 bitline
xbias ibias vbn vbp vcn vcp vbc vdd 0 bias
xcsa bl gate vsum_ref out rst hold wide vbn vbp vcn vcp vdd 0 csa
xcmp out vthresh vsum_ref rst clk vbc dec vdd 0 comparator
rbl bl vsum_ref 1g

* slow servo from out to the gate sets out to 0.9 V and opens the loop at 0.1 Hz
vshift out out_shifted -0.25
lservo out_shifted servo 1e9
cservo servo 0 1
vgate gate servo dc 0 ac 1

.control
op
let out_v = v(out)
echo "gain_out_v = $&out_v"
ac lin 1 0.1 0.1
let gain_db = db(v(out) / v(gate))
echo "gain_db = $&gain_db"
ac lin 1 1meg 1meg
let input_cap_ff = -1e15 * imag(i(vgate)) / (2 * pi * 1e6)
echo "input_cap_ff = $&input_cap_ff"
.endc
