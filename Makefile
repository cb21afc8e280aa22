PYTHON := build/venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/altone.toml
LOOP_RUN := build/signoff/altone.sim.loop/spec/loop/typical

.PHONY: all venv test lock osc signoff corners clean

all: test

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# UNIT TESTS
test: venv
	$(PYTHON) -m pytest -q

# TRANSISTOR LOOP AT TYPICAL
lock: venv
	$(SIGNOFF) sim $(CONFIG) loop --corner typical
	mkdir -p doc/plots
	cp $(LOOP_RUN)/lock_typical.png doc/plots/lock_typical.png

osc: venv
	$(SIGNOFF) sim $(CONFIG) osc --corner typical

# SIGN-OFF
signoff: venv
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build/signoff build/tests
