# ---------------------------------------------------------------------------
# standby_power.tcl: the logic's standby power (OpenSTA)
# ---------------------------------------------------------------------------
set out $::env(STANDBY_OUT)

read_liberty $::env(STANDBY_LIB)
read_verilog $out/txpll_logic_mapped.v
read_verilog $out/standby_top.v
link_design txpll_logic_standby

create_clock -name ref -period $::env(STANDBY_PERIOD_NS) [get_ports ref_clk]

# ---- activity of the standby window ----
read_vcd -scope tb/dut $out/standby.vcd
puts "== annotation"
report_activity_annotation

# ---- power ----
puts "== total"
report_power -digits 8
puts "== cells"
foreach cell [get_cells -hierarchical *] {
  puts "cell [get_full_name $cell] [get_property $cell ref_name]"
}
puts "== instances"
report_power -instances [get_cells -hierarchical *] -digits 8
puts "== end"
