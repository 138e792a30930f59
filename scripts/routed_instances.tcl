read_db $::env(ROUTED_DATABASE)
write_verilog $::env(ROUTED_VERILOG)
