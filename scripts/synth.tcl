yosys -import

set liberty $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# cells outside the ordinary digital set
set avoid {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow* sky130_fd_sc_hd__clkdly* sky130_fd_sc_hd__dlygate*} {
    lappend avoid -dont_use $pattern
}

read_liberty -lib $liberty
read_slang rtl/column_control.sv
synth -top column_control -flatten

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_merge -share_all
opt_clean -purge

# constants and feedthroughs become kit cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty $liberty

file mkdir build/logic
write_json build/logic/column_control.json
write_verilog -noattr build/logic/column_control.v
