# Nanosense: set-up, sign-off, tests and records

PYTHON ?= python3
CONFIG := signoff/nanosense.toml
STAMP := build/.setup

.PHONY: setup generate generate-check signoff test demo slow-ramps offset-terms ripple-codes range-option-a range-option-c crossings stress clean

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
	git diff --exit-code -- ip benches/nodeset.inc benches/nodeset_sparse.inc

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
# with a 20-sample mismatch check; about 11 min on two ngspice processes
offset-terms: setup
	$(PYTHON) scripts/offset_terms.py

# record outside CI: the ripple bench at tt and ff_hot for inductors at the ends and middle of
# each range (tanks 1 to 6 of benches/ripple.sp), tabulated in docs/ripple-codes.md; a run that
# fails is part of the record
ripple-codes: setup
	@mkdir -p build/records
	-signoff sim $(CONFIG) ripple --corner tt,ff_hot --at tank=1,2,3,4,5,6 \
	  --out build/signoff/ripple-codes 2>&1 | tee build/records/ripple-codes.log
	$(PYTHON) scripts/ripple_codes.py build/signoff/ripple-codes/spec/ripple "make ripple-codes"

# range 1's candidates on their critical cases (docs/offset.md): option (a), every current a
# quarter with strings four times longer (about 40 min, two runs at a time); option (c), a
# class-AB divider by four after the subtraction (about 35 min)
range-option-a: setup
	$(PYTHON) benches/range/option_a_strings.py
	$(PYTHON) benches/range/option_a_run.py

range-option-c: setup
	@mkdir -p build/option_c/main build/option_c/mc
	@for d in main mc; do cp $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/option_c/$$d/; done
	(cd build/option_c/main && PDK_ROOT=$${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 \
	  ngspice -b ../../../benches/range/option_c.sp > option_c.log 2> option_c.err) & \
	(cd build/option_c/mc && PDK_ROOT=$${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 \
	  ngspice -b ../../../benches/range/option_c_mc.sp > option_c_mc.log 2> option_c_mc.err); wait
	@grep -hE "^(dvos|standing|mean_in|shift|ripple_gain|vin_range|lf_gain|f3db|gain_dev|phase|mc_)" \
	  build/option_c/main/option_c.log build/option_c/mc/option_c_mc.log

# record outside CI: the excess lag and gain shelf at 1 MHz of every group's end codes, both ranges,
# three corners, and at each corner each part's share from diagnostic copies (docs/lag.md, about
# 16 min on two ngspice processes)
.PHONY: lag
lag: setup
	$(PYTHON) scripts/lag.py --split-corners tt,ss_cold,ff_hot

# record outside CI: each block's shortest bench at the corners where the ranges cross
# (records/crossings.toml), tabulated in docs/crossings.md; a case that fails is part of the record
crossings: setup
	$(PYTHON) scripts/records.py run crossings
	$(PYTHON) scripts/records.py write crossings "make crossings"

# record outside CI: R3's dead time at code 63, the code and trim at either end, a negative
# inductor current (docs/stress.md); a case that fails is part of the record
stress: setup
	$(PYTHON) scripts/records.py run stress
	$(PYTHON) scripts/records.py write stress "make stress"

clean:
	rm -rf build
