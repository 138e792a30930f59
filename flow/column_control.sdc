current_design column_control

# phase clocks
create_clock -name phi_rst -period 500 -waveform {0 150} [get_ports phi_rst]
create_clock -name phi_int -period 500 -waveform {170 400} [get_ports phi_int]
create_clock -name phi_dec -period 500 -waveform {420 480} [get_ports phi_dec]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# The phase levels also reach the flip-flop clears as data, so each release
# gets recovery and removal checks against the next phase edge (phi_rst falling
# to phi_int rising is the tightest, 20 ns). They need no exception.

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# range_wide and rst_n change between 10 ns after and 4 ns before the phi_rst
# rising edge that takes them, the latest being the range-change bench's
# release of rst_n. Its release of start and wide is then a recovery and
# removal check against that edge.
set_input_delay -clock phi_rst -max 496 {range_wide rst_n}
set_input_delay -clock phi_rst -min 10 {range_wide rst_n}

# dec settles within 40 ns of phi_dec rising, through clk and the comparator
set_input_delay -clock phi_dec -max 40 dec
set_input_delay -clock phi_dec -min 1 dec

# Each output must settle within 10 ns of the phase edge that sets it. It is
# timed against the next phase edge, with an output delay of the distance
# between the two edges less 10 ns. The blocks act on the outputs at those
# edges, so there is no hold requirement.
set settle 10
foreach {clock edge ports distance} {
    phi_int {} rst 20
    phi_rst -clock_fall wide 150
    phi_int -clock_fall drive 230
    phi_dec -clock_fall clk 60
    phi_rst {} {hold act act_valid} 20
} {
    set_output_delay -clock $clock {*}$edge -max [expr {$distance - $settle}] $ports
    set_output_delay -clock $clock {*}$edge -min 0 $ports
}

# A rst_n release reaches the phi_int and phi_dec flip-flops while start is
# still low, so each keeps its cleared value (act alone takes dec, under a low
# act_valid) and a release near their edges can't disturb the sequence.
set_false_path -from [get_ports rst_n] -to [get_clocks {phi_int phi_dec}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
