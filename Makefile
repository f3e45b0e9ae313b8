# Nanosense: set-up, sign-off, tests and records

PYTHON ?= python3
CONFIG := signoff/nanosense.toml
STAMP := build/.setup

.PHONY: setup generate generate-check signoff test demo slow-ramps offset-terms clean

# set-up: Debian tools and the Python packages that the scripts import
$(STAMP): requirements.txt
	@command -v make >/dev/null && command -v ngspice >/dev/null && command -v signoff >/dev/null \
	  || { echo "setup: ngspice and signoff must be on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

# generated netlists and operating-point guesses, from their scripts
generate: setup
	$(PYTHON) scripts/gen_dec3.py
	$(PYTHON) scripts/gen_vref.py
	$(PYTHON) scripts/gen_strings.py
	$(PYTHON) scripts/gen_nodeset.py

# the committed files must be what their scripts write
generate-check: generate
	git diff --exit-code -- ip benches/nodeset.inc

signoff: setup
	signoff run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

# the whole sensor at typical: tank 1 on its power stage, vsense against K*R_ESR*i_L
demo: setup
	signoff sim $(CONFIG) ripple --corner tt --at tank=1
	$(PYTHON) scripts/plot_ripple.py build/signoff/nanosense.sim.ripple/spec/ripple build/demo/ripple_tank1.png

# record outside CI: bias start-up on 100 us and 1 ms AVDD ramps at every corner; a failed run
# is part of the record, so the target prints it and goes on
slow-ramps: setup
	@mkdir -p build/records
	-signoff sim $(CONFIG) startup_slow --corner tt,ss_cold,ff_hot --out build/signoff/slow-ramps \
	  2>&1 | tee build/records/slow-ramps.log

# the offset at zero current split into matched groups: typical, both ranges, 27/-40/85 C,
# with a 20-sample mismatch check; about 6 min on two ngspice processes
offset-terms: setup
	$(PYTHON) scripts/offset_terms.py

clean:
	rm -rf build
