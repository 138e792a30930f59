vdd vdd 0 {vdd}
vplo plate_lo_source 0 0.10
rplo plate_lo_source plate_lo 50
cplo plate_lo 0 100p
vphi plate_hi_source 0 0.60
rphi plate_hi_source plate_hi 50
cphi plate_hi 0 100p

* every synapse idle; the source drives bl at the summing-node level
vbl bl 0 dc 1.15 ac 1
xbitline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 plate_lo plate_hi bl vdd 0 bitline

.control
ac lin 1 1meg 1meg
let bitline_cap_ff = -1e15 * imag(i(vbl)) / (2 * pi * 1e6)
echo "bitline_cap_ff = $&bitline_cap_ff"
.endc
