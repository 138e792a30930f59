csa offset at out in reset, and the threshold shifts of its matched pairs

* supply and bias current
vdd vdd 0 {vdd}
vbench vbench 0 3.3
ibias vbench ibias 10u

* reference
vref ref_source 0 1.15
rref ref_source ref 1k
cref ref 0 10p

* cells, switches open, unity feedback at DC as in reset
xbias ibias vbn vbp vcn vcp vbc vdd 0 bias
xdut bl gate ref out rst hold wide vbn vbp vcn vcp vdd 0 csa
cbl bl 0 1.33p
rrst rst 0 500
rhold vdd hold 500
rwide wide 0 500
lfeedback out gate 1e9
cground gate 0 1

.control
op
let offset_mv = 1000 * (v(out) - v(ref))
let pair_mv = 1000 * (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vth])
let gm_pair = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let source_gain = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gm] / gm_pair
let sink_gain = @m.xdut.xm9.msky130_fd_pr__nfet_01v8[gm] / gm_pair
let sources_mv = 1000 * source_gain * (@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vth])
let sinks_mv = 1000 * sink_gain * (@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vth])
let rest_mv = offset_mv - pair_mv - sources_mv - sinks_mv
echo "offset_mv = $&offset_mv"
echo "pair_mv = $&pair_mv"
echo "sources_mv = $&sources_mv"
echo "sinks_mv = $&sinks_mv"
echo "rest_mv = $&rest_mv"
echo "source_gain = $&source_gain"
echo "sink_gain = $&sink_gain"
.endc
.end
