# ---------------------------------------------------------------------------
# Makefile: build, tests and signoff runs of txpll
# ---------------------------------------------------------------------------
PY      := .venv/bin/python
# Every sign-off configuration, named: a missing one fails `make configs`.
CONFIGS := signoff/txpll.toml

.PHONY: venv tools build test configs signoff pending check loop ring-table tune tune-held tables relock drift pn-plot

venv: .venv/ok
.venv/ok: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# The machine's EDA tools; a missing one fails here rather than skipping a check later.
tools:
	@for t in ngspice iverilog vvp yosys sta signoff patch; do \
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

# The model bench's design-time form at each corner (outside CI): its ring, block and wake
# runs, two ngspice runs at a time, the fit and the relock; then the relock's plot at ss_hot.
relock: venv
	mkdir -p build/relock
	for c in tt ss_hot ff_cold; do \
	  $(PY) bench/loop.py --model --corner $$c --dir build/relock > build/relock/$$c.log; rc=$$?; \
	  cat build/relock/$$c.log; [ $$rc -eq 0 ] || exit $$rc; done
	$(PY) model/relock.py build/relock/ss_hot/model_fit.json --plot doc/plots/relock_ss_hot.png

# The ring over every band at three codes and two temperatures, at each corner (outside CI).
ring-table: venv
	mkdir -p build/ring_table
	for c in tt ss_hot ff_cold; do \
	  $(PY) bench/loop.py --table --corner $$c --dir build/ring_table | tee build/ring_table/$$c.log || exit 1; done

tune: venv
	signoff sim signoff/txpll.toml tune --corner tt
	$(PY) tools/plot_tune.py build/signoff/txpll.sim.tune/spec/tune/tt/run.log doc/plots/tune_tt.png

# L(f) by source from the pn bench's last run at tt; PN_RUN names that run in the title.
PN_RUN ?= signoff sim of $(shell git rev-parse --short HEAD), schematic
pn-plot: venv
	$(PY) tools/plot_pn.py build/signoff/txpll.sim.pn/spec/pn/tt/pn.json doc/plots/pn_tt.png --run "$(PN_RUN)"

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
