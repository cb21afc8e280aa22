PYTHON := build/venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/altone.toml
LOOP_RUN := build/signoff/altone.sim.loop/spec/loop/typical
MODEL_RUN := build/signoff/altone.sim.model/spec/model/typical

.PHONY: all venv test lint lock model osc pfdcp signoff clean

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

# MODEL AT TYPICAL
model: venv
	$(call follow,$(MODEL_RUN)/command.log,model)
	mkdir -p doc/plots
	cp $(MODEL_RUN)/phase_noise_typical.png doc/plots/phase_noise_typical.png

osc: venv
	$(SIGNOFF) sim $(CONFIG) osc --corner typical

pfdcp: venv
	$(SIGNOFF) sim $(CONFIG) pfdcp --corner typical

# SIGN-OFF
signoff: venv
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build/signoff build/tests
