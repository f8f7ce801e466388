# Unsigned top-level ports
# OpenSTA's Verilog reader refuses `output signed` in the netlist that Yosys writes, so the
# ports (vote) lose their signedness flag; cells keep their own, so the logic is unchanged.
set rtlil $::env(RESULTS_DIR)/1_0_unsigned_ports.rtlil
write_rtlil $rtlil
exec sed -i -E {s/^( *wire .*(input|output) [0-9]+) signed /\1 /} $rtlil
design -reset
read_rtlil $rtlil
hierarchy -check -top $::env(DESIGN_NAME)
