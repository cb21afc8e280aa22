PYTHON := build/venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/altone.toml
LOOP_RUN := build/signoff/altone.sim.loop/spec/loop/typical
MODEL_RUN := build/signoff/altone.sim.model/spec/model/typical

.PHONY: all venv test lint lock lock-corners model osc pfdcp margins signoff clean

all: test

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# UNIT TESTS
# Two workers, so that the logic synthesis test runs beside the others on a 2-core machine
test: venv
	$(PYTHON) -m pytest -q -n 2

# LOGIC LINT AND SYNTHESIS
RTL := $(sort $(wildcard rtl/*.sv))

lint:
	@for tool in verilator yosys iverilog; do \
	  command -v $$tool >/dev/null || { echo "lint: $$tool not found" >&2; exit 1; }; \
	done
	verilator --lint-only -Wall --top-module altone_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top altone_logic; synth -top altone_logic; check -assert"
	mkdir -p build/lint
	iverilog -g2012 -s altone_logic -o build/lint/altone_logic.vvp $(RTL)

# The bench's log is followed while signoff runs it, so each deck shows as it starts and ends.
define follow
rm -rf $(dir $(1))
$(SIGNOFF) sim $(CONFIG) $(2) --corner typical > build/$(2)_typical.txt & pid=$$!; \
while [ ! -f $(1) ] && kill -0 $$pid 2>/dev/null; do sleep 1; done; \
tail -n +1 -f --pid=$$pid $(1) 2>/dev/null | grep --line-buffered '^# deck'; \
wait $$pid; status=$$?; cat build/$(2)_typical.txt; exit $$status
endef

# TRANSISTOR LOOP AT TYPICAL
lock: venv
	$(call follow,$(LOOP_RUN)/command.log,loop)
	mkdir -p doc/plots
	cp $(LOOP_RUN)/lock_typical.png doc/plots/lock_typical.png

# WHOLE TRANSISTOR LOOP AT EVERY CORNER
# Outside CI. The loop bench runs the whole loop from its presets with a 100 ps step for at least
# 500 ns, two to three CPU-hours a corner, so the corners run side by side. The bench's time-out of
# 110 minutes is tripled through a configuration of the target's own. LOCK_CORES pins each corner to
# one core of the list (LOCK_CORES="5 6 7"). The table reads every corner's record and fails on a
# missing one, whatever signoff said of the rows that only CI's runs print.
LOCK_DIR := build/lock_corners
LOCK_CORNERS := typical slow_hot fast_cold
LOCK_CORES ?=

lock-corners: venv
	rm -rf $(LOCK_DIR)
	mkdir -p $(LOCK_DIR)
	printf 'include = "$(CONFIG)"\npatience = 3\n' > $(LOCK_DIR)/altone.toml
	set -- $(LOCK_CORES); pids=""; \
	for corner in $(LOCK_CORNERS); do \
	  pin=""; if [ $$# -gt 0 ]; then pin="taskset -c $$1"; shift; fi; \
	  LOOP_LOCK_CYCLES=151 LOOP_LOCK_STEP=100e-12 $$pin $(SIGNOFF) sim $(LOCK_DIR)/altone.toml loop \
	    --corner $$corner --out $(LOCK_DIR)/$$corner > $(LOCK_DIR)/$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done
	PYTHONPATH=model $(PYTHON) -m altone.lock_corners $(LOCK_DIR) $(LOCK_CORNERS) --plot $(LOCK_DIR)/lock_corners.png \
	  > $(LOCK_DIR)/table.md; status=$$?; cat $(LOCK_DIR)/table.md; exit $$status
	mkdir -p doc/plots
	cp $(LOCK_DIR)/lock_corners.png doc/plots/lock_corners.png

# MODEL AT TYPICAL
model: venv
	$(call follow,$(MODEL_RUN)/command.log,model)
	mkdir -p doc/plots
	cp $(MODEL_RUN)/phase_noise_typical.png doc/plots/phase_noise_typical.png

osc: venv
	$(SIGNOFF) sim $(CONFIG) osc --corner typical

pfdcp: venv
	$(SIGNOFF) sim $(CONFIG) pfdcp --corner typical

# WIRE MARGINS
# Every spec bench again with the route load on every local net doubled. Each run keeps its exit
# code in its own status file, so that a failed run still reaches the table, and the table's script
# ends non-zero when any run failed. Two runs at a time: make -j2 margins. Delete build/margins to
# run everything again.
MARGIN_WIRE := 0.3e-15
MARGIN_DIR := build/margins
MARGIN_BENCHES := loop model pfdcp osc osc_steps osc_fastest osc_slowest mmd mmd_steady mmd_stream pump
MARGIN_CORNERS := typical slow_hot fast_cold
corners_osc_steps := fast_cold
at_osc_steps := --at temp=125 --at vdd=0.665
corners_osc_fastest := slow_hot
at_osc_fastest := --at temp=-40
corners_osc_slowest := fast_cold slow_hot
at_osc_slowest_fast_cold := --at temp=125
at_osc_slowest_slow_hot := --at rscale=0.8 --at cscale=0.8
margin_bench = $(firstword $(subst /, ,$*))
MARGIN_RUNS := $(foreach bench,$(MARGIN_BENCHES),$(foreach corner,$(or $(corners_$(bench)),$(MARGIN_CORNERS)),$(MARGIN_DIR)/$(bench)/$(corner).status))

margins: $(MARGIN_RUNS)
	$(PYTHON) model/altone/margin_table.py gather $(MARGIN_RUNS) \
	  --no-wire logic reset --csv $(MARGIN_DIR)/values.csv --table $(MARGIN_DIR)/table.md

$(MARGIN_DIR)/%.status:
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) $(margin_bench) -j 1 --corner $(notdir $*) $(at_$(margin_bench)) $(at_$(margin_bench)_$(notdir $*)) \
	  --at cwire=$(MARGIN_WIRE) --out $(MARGIN_DIR)/$* > $(MARGIN_DIR)/$*.txt 2>&1; echo $$? > $@

# SIGN-OFF
signoff: venv
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build/signoff build/tests
