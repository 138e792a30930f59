yosys -import

set cells $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v

# kit cells as blackboxes, kept where used, so that the writer finds their pin directions
read_verilog -lib $cells
read_verilog build/logic/column_control_routed.v
hierarchy -check -top column_control -purge_lib
check -assert
stat

write_json build/logic/column_control_routed.json
