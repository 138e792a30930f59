.option klu reltol=1e-4 trtol=15 pivrel=0.1
.include ../../netlist/column.spice

* the charge that bench/model.tcl sets, in a 5 ns trapezoid
.param current={charge / 5n}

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

* csa on its bitline, with its bias cell and the comparator as its load
xbitline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 plate_lo plate_hi bl vdd 0 bitline
xbias ibias vbn vbp vcn vcp vbc vdd 0 bias
xcsa bl bl vsum_ref out rst hold wide vbn vbp vcn vcp vdd 0 csa
xcmp out vthresh vsum_ref rst clk vbc dec vdd 0 comparator
xload dec 0 0 vdd vdd dec_b sky130_fd_sc_hd__inv_1

* Switch controls follow the control's signal table from kit buffers. Cycle 0
* is the lead-in, 1 to 3 are fine, 4 to 7 are one wide group with hold set
* after the decisions of vectors 0 to 2.
vphase_rst phase_rst 0 pulse(0 {vdd} 0 1n 1n 149n 500n)
rphase_rst phase_rst phi_rst 500
xrst phi_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
vclk clk_source 0 pulse(0 {vdd} 920n 1n 1n 79n 500n)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
vwide wide_source 0 pwl(0 0 2000.5n 0 2001.5n {vdd})
xwide wide_source 0 0 vdd vdd wide sky130_fd_sc_hd__buf_1
vhold hold_source 0 pwl(0 0 2480n 0 2481n {vdd} 2670n {vdd} 2671n 0
+ 2980n 0 2981n {vdd} 3170n {vdd} 3171n 0 3480n 0 3481n {vdd} 3670n {vdd} 3671n 0)
xhold hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

* charge into bl as drive rises in cycles 2, 3, 6 and 7
iinj 0 bl pwl(0 0
+ 1171n 0 1172n {current} 1176n {current} 1177n 0 1671n 0 1672n {current} 1676n {current} 1677n 0
+ 3171n 0 3172n {current} 3176n {current} 3177n 0 3671n 0 3672n {current} 3676n {current} 3677n 0)

.control
save v(out)
tran 5n 4u
meas tran out_1 find v(out) at=918n
meas tran out_2 find v(out) at=1418n
meas tran out_3 find v(out) at=1918n
meas tran out_4 find v(out) at=2418n
meas tran out_5 find v(out) at=2918n
meas tran out_6 find v(out) at=3418n
meas tran out_7 find v(out) at=3918n
meas tran reset_1 find v(out) at=645n
meas tran reset_2 find v(out) at=1145n
meas tran reset_3 find v(out) at=1645n
meas tran reset_4 find v(out) at=2145n
meas tran reset_5 find v(out) at=2645n
meas tran reset_6 find v(out) at=3145n
meas tran reset_7 find v(out) at=3645n
.endc
