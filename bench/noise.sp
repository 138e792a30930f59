decision noise, an estimate from .noise: bitline in reset, output while integrating, comparator input

.include ../netlist/column.spice

* fine range, every plate on the low level
xbitline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vplate_lo vplate_hi line vdd 0 bitline
xcsa bl gate vsum_ref out rst hold wide vbn vbp vcn vcp vdd 0 csa

* 0 V sources give the currents into the bitline and into the input gate
vline bl line dc 0
vgate bl gate dc 0
ibl 0 bl dc 0 ac 0

* one feedback unit on its own, for cf at this corner
vprobe probe 0 dc 0 ac 0
xunit probe probe_sense sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
vunit probe_sense 0 dc 0

* one storage capacitor of the comparator, 9 x 10.5 um as drawn, for its kT/C
vstore store 0 dc 0 ac 0
xstore store store_sense sky130_fd_pr__cap_mim_m3_1 W=9 L=10.5 MF=1 m=1
vstore_sense store_sense 0 dc 0

* circuit temperature for kT
btemp temp_c 0 v=temper
xbias ibias vbn vbp vcn vcp vbc vdd 0 bias
xcmp out vthresh vsum_ref rst clk vbc dec vdd 0 comparator
xload dec 0 0 vdd vdd dec_b sky130_fd_sc_hd__inv_1

* a second comparator between quiet levels gives the comparator's own noise
xquiet quiet_inp vthresh vsum_ref 0 clk vbc quiet_dec vdd 0 comparator
xquiet_load quiet_dec 0 0 vdd vdd quiet_dec_b sky130_fd_sc_hd__inv_1
vquiet quiet_source 0 1.15
rquiet quiet_source quiet_inp 1k noisy=0
cquiet quiet_inp 0 1p

vdd vdd 0 {vdd}
vbench vbench 0 3.3
ibias vbench ibias 10u

* bench resistors are kept silent, so that only the column's own noise is counted
vref ref_source 0 1.15
rref ref_source vsum_ref 1k noisy=0
cref vsum_ref 0 10p
vplo plate_lo_source 0 0.10
rplo plate_lo_source vplate_lo 50 noisy=0
cplo vplate_lo 0 100p
vphi plate_hi_source 0 0.60
rphi plate_hi_source vplate_hi 50 noisy=0
cphi vplate_hi 0 100p
vth thresh_source 0 dc 1.15 ac 1
rth thresh_source vthresh 1k noisy=0
cth vthresh 0 2p

* controls; the integrating loop has no dc path, so a silent 1 Gohm sets its operating point
* (its 1 kHz pole lies below the band)
vrst rst_source 0 {vdd}
rrst rst_source rst 1k noisy=0
vhold hold_source 0 0
rhold hold_source hold 1k noisy=0
vwide wide_source 0 0
rwide wide_source wide 1k noisy=0
vclk clk_source 0 0
rclk clk_source clk 1k noisy=0
rdc out bl 1e9 noisy=0

.control
set sqrnoise = 0

* Gain of a bitline voltage frozen by reset: (cdet + cgate) / cf at out, with cf the
* 8 fine units, and 1 more because the comparator stored the same voltage at out
* while the reset was still closed. cdet and cgate are taken in the circuit from a current fed into bl at
* 1 MHz, so they follow the corner's capacitors and hold the wiring of a drawn csa. The
* input pair's common source follows bl by about half, so cgate is near cgs / 2 + cgd,
* the share that the frozen sample moves when the loop pulls bl back after reset.

* bitline capacitances and noise in reset
op
let temperature_k = v(temp_c) + 273.15
set temperature_now = "$&temperature_k"
alter ibl acmag = 1
alter vprobe acmag = 1
alter vstore acmag = 1
ac lin 1 1meg 1meg
let cdet = imag(i(vline) / v(bl)) / (2 * pi * 1e6)
let cgate = imag(i(vgate) / v(bl)) / (2 * pi * 1e6)
let cf = 8 * imag(i(vunit) / v(probe)) / (2 * pi * 1e6)
let storage = imag(i(vstore_sense) / v(store)) / (2 * pi * 1e6)
let reset_gain = (cdet + cgate + cf) / cf
let cdet_ff = 1e15 * cdet
let cgate_ff = 1e15 * cgate
let cf_ff = 1e15 * cf
echo "cdet_ff = $&cdet_ff"
echo "cf_ff = $&cf_ff"
echo "cgate_ff = $&cgate_ff"
echo "reset_gain = $&reset_gain"
let storage_ff = 1e15 * storage
echo "storage_ff = $&storage_ff"
echo "temperature_k = $temperature_now"
alter ibl acmag = 0
alter vprobe acmag = 0
alter vstore acmag = 0
noise v(bl) vth dec 20 10k 10g
setplot noise1
wrdata reset_bl.txt onoise_spectrum

* output while integrating
alter vrst dc = 0
op
noise v(out) vth dec 20 10k 10g
setplot noise3
wrdata integrate_out.txt onoise_spectrum

* comparator preamplifier, output noise over its gain
ac dec 1 1k 1k
let preamp_gain = abs(v(xquiet.pre_n, xquiet.pre_p))
echo "preamp_gain = $&preamp_gain"
noise v(xquiet.pre_n, xquiet.pre_p) vth dec 20 10k 10g
setplot noise5
wrdata comparator_out.txt onoise_spectrum
.endc
.end
