# ---------------------------------------------------------------------------
# standby_synth.tcl: the logic mapped to kit cells (yosys)
# ---------------------------------------------------------------------------
yosys -import

set lib $::env(STANDBY_LIB)
set out $::env(STANDBY_OUT)
# The kit's own flow leaves out the lpflow cells (for multiple power domains) and the probe
# cells (metal on every layer), so this mapping does too.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# ---- read ----
read_liberty -lib $lib
read_slang {*}[lsort [glob $::env(STANDBY_ROOT)/rtl/*.sv]]
hierarchy -check -top txpll_logic

# ---- map ----
synth -top txpll_logic -flatten
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ---- write ----
tee -q -o $out/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/txpll_logic_mapped.v
