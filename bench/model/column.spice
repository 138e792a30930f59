.include ../column_fixture.spice

* bench/model.tcl adds the input, weight and range sources of the model's
* sequence and the measures
vth thresh_source 0 0.9
rth thresh_source vthresh 1k
cth vthresh 0 2p
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
