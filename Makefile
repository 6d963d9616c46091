# ---------------------------------------------------------------------------
# Makefile: build, tests and signoff runs of txpll
# ---------------------------------------------------------------------------
PY      := .venv/bin/python
# Every sign-off configuration, named: a missing one fails `make configs`.
CONFIGS := signoff/txpll.toml

.PHONY: venv tools build test configs signoff pending check loop ring-table tune tune-held tables relock drift

venv: .venv/ok
.venv/ok: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# The machine's EDA tools; a missing one fails here rather than skipping a check later.
tools:
	@for t in ngspice iverilog vvp yosys signoff patch; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }

# What is built from source: the logic, compiled by Icarus with the kit's own Verilog model
# of its clock gate and read by Yosys with the kit's Liberty for it.
KIT_HD  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_V   := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
KIT_LIB := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# FUNCTIONAL selects the models without timing or power pins; UNIT_DELAY is left empty.
KIT_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

build: tools
	mkdir -p build/rtl
	iverilog -g2012 $(KIT_DEFINES) -s txpll_logic -o build/rtl/txpll_logic.vvp rtl/*.sv $(KIT_V)
	yosys -q -p "read_liberty -lib $(KIT_LIB); read_slang rtl/*.sv; hierarchy -top txpll_logic; proc; check -assert"

test: venv build
	$(PY) -m pytest -q tests

configs:
	@test -n "$(strip $(CONFIGS))" || { echo "no sign-off configuration named"; exit 1; }
	@for c in $(CONFIGS); do test -f $$c || { echo "missing configuration: $$c"; exit 1; }; done

# Each run's wall time and the CPU minutes its benches printed, summed from its report.
signoff: configs venv build
	@for c in $(CONFIGS); do echo "== signoff run $$c"; t0=$$(date +%s); \
	  signoff run $$c; rc=$$?; \
	  $(PY) tools/cpu_report.py build/signoff/$$(basename $$c .toml)/report.json $$(( $$(date +%s) - t0 )) \
	    || rc=$$(( rc ? rc : 1 )); \
	  [ $$rc -eq 0 ] || exit $$rc; done

pending:
	@echo "== signoff/pending (open rows)"; cat signoff/pending

check: test signoff pending

# The whole transistor lock at tt from the preset with the 1 ns step, as long as the model
# says (outside CI), with its plot.
loop: venv build
	mkdir -p build/loop
	$(PY) bench/loop.py --loop --whole --corner tt --dir build/loop | tee build/loop/tt.log
	cp build/loop/tt/lock.png doc/plots/lock_tt.png

# The model's relock after a 10 C drift at each corner (outside CI): the loop bench's ring and
# block runs once a corner, one ngspice run at a time, then the model on the measured drift
# and on 250 LSB, with the DAC's wake error as the dac bench reads it (time in us:LSB).
RELOCK_WAKE := tt=0.02:445.9,0.05:164.6,0.1:46.2,0.2:8.3,0.5:1.7,1:1.36,2:0.91 \
               ss_hot=0.02:513.9,0.05:192.6,0.1:40.6,0.2:7.1,0.5:-2.56,1:-1.08,2:-0.81 \
               ff_cold=0.02:204.9,0.05:74.1,0.1:6.3,0.2:3.8,0.5:1.77,1:1.35,2:0.81

relock: venv
	mkdir -p build/relock
	for cw in $(RELOCK_WAKE); do c=$${cw%%=*}; \
	  test -f build/relock/$$c/model_fit.json || \
	    $(PY) model/relock.py --measure $$c --dir build/relock > build/relock/$$c.fit.log || exit 1; \
	  $(PY) model/relock.py --fit build/relock/$$c/model_fit.json --wake $${cw#*=} \
	    | tee build/relock/$$c.relock.log || exit 1; done

# The ring over every band at three codes and two temperatures, at each corner (outside CI).
ring-table: venv
	mkdir -p build/ring_table
	for c in tt ss_hot ff_cold; do \
	  $(PY) bench/loop.py --table --corner $$c --dir build/ring_table | tee build/ring_table/$$c.log || exit 1; done

tune: venv
	signoff sim signoff/txpll.toml tune --corner tt
	$(PY) tools/plot_tune.py build/signoff/txpll.sim.tune/spec/tune/tt/run.log doc/plots/tune_tt.png

# Held band and code settings, each from its own operating point, to compare with the tune
# bench's slots at each corner (outside CI).
tune-held: venv
	mkdir -p build
	printf 'include = "signoff/txpll.toml"\n\n[[bench]]\nname = "tune_held"\ndeck = "bench/tune_held.sp"\nminutes = 30\n' > build/tune_held.toml
	for c in tt ss_hot ff_cold; do signoff sim build/tune_held.toml tune_held --corner $$c || exit 1; done

# Sizing tables (generated, committed with their generator).
tables: venv
	for c in tt ss_hot ff_cold; do $(PY) tools/sizing.py --corner $$c || exit 1; done

# The ring's drift per 10 C at held band and code, at the locking band and at the design
# review's band, at each corner (outside CI).
drift: venv
	mkdir -p build
	printf 'include = "signoff/txpll.toml"\n\n[[bench]]\nname = "drift"\ndeck = "bench/drift.sp"\nminutes = 15\n' > build/drift.toml
	signoff sim build/drift.toml drift --corner tt,ss_hot,ff_cold -j 2 --out build/signoff/drift
