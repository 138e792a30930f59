* at the default reltol the StrongARM latch regenerates to the wrong side, even from a
* 200 mV preamplifier output; klu wins back part of the cost, and so does a trtol of 15,
* whose trips match those of the default 7 at tt, ss_cold and ff_hot_lowvdd (40 moved
* them by 0.5 mV and once lost an act_valid strobe)
* a 1 ns print step put a 0.7 mV error on the output that 0.5, 2, 5 and 20 ns steps
* did not, so the decks use 5 ns
* klu refactors with the pivots of its last full factorization and picks new ones only
* at an exact zero; at the default pivrel of 1e-3 the extracted comparator, whose input
* pair lists half its fingers with drain and source swapped, then takes 20 to 30 newton
* iterations a time point wherever one side carries the whole tail current, and 0.1 ends it
.option klu reltol=1e-4 trtol=15 pivrel=0.1

.include ../netlist/column.spice

xcol vdd 0 ibias vsum_ref vplate_lo vplate_hi vthresh
+ phi_rst phi_int phi_dec range_wide rst_n
+ in0 in1 in2 in3 in4 in5 in6 in7 w0 w1 w2 w3 w4 w5 w6 w7
+ act act_valid column

* supply; the bias current comes from a bench rail so that it stays out of the supply power
vdd vdd 0 {vdd}
vbench vbench 0 3.3
ibias vbench ibias 10u

* references: a buffered level with on-chip decoupling
vref ref_source 0 1.15
rref ref_source vsum_ref 1k
cref vsum_ref 0 10p
vplo plate_lo_source 0 0.10
rplo plate_lo_source vplate_lo 50
cplo vplate_lo 0 100p
vphi plate_hi_source 0 0.60
rphi plate_hi_source vplate_hi 50
cphi vplate_hi 0 100p

* phases, 2 MHz, 1 ns edges through 500 ohm
vphase_rst phase_rst 0 pulse(0 {vdd} 0 1n 1n 149n 500n)
rphase_rst phase_rst phi_rst 500
vphase_int phase_int 0 pulse(0 {vdd} 170n 1n 1n 229n 500n)
rphase_int phase_int phi_int 500
vphase_dec phase_dec 0 pulse(0 {vdd} 420n 1n 1n 59n 500n)
rphase_dec phase_dec phi_dec 500

* outputs drive a logic input each
xload_act act 0 0 vdd vdd act_b sky130_fd_sc_hd__inv_1
xload_valid act_valid 0 0 vdd vdd act_valid_b sky130_fd_sc_hd__inv_1
