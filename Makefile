PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG = signoff/zamterm.toml
BLOCKS = lna_core bias_amp bypass bias_mirror
LAYOUTS = $(addprefix layout-,$(BLOCKS))
CORNERS = typ slow_cold slow_hot fast_cold fast_hot
comma = ,
space = $(empty) $(empty)
SWEEP = signoff sim $(CONFIG) sweep --corner typ -j 1 --samples 0 --out build/signoff/sweep

.PHONY: deps test typ sweep touchstone model datasheet signoff pending layout $(LAYOUTS) extract \
	stepcheck stepcheck-iip3-typ stepcheck-iip3-worst stepcheck-resbias stepcheck-lgiip3 \
	stepcheck-sweep

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# Run every bench that a row reads, at typ, in one call on every core.
TYP_BENCHES = job sparam noise iip3 lgiip3 resbias stress loop startup power model
typ: deps extract
	signoff sim $(CONFIG) $(TYP_BENCHES) --corner typ -j $(shell nproc) --out build/signoff/typ

# Extract only when the core has no netlist or its sources are newer, since
# the two-port runs take seconds.
touchstone: deps build/layout/lna_core.spice
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) touchstone --corner $$corner -j 1 --samples 0 --out build/signoff/touchstone-$$corner || exit 1; \
		$(PYTHON) -m zamterm.touchstone build/signoff/touchstone-$$corner $$corner || exit 1; \
	done

# Record the model's sweeps even when a corner fails, then report the failure.
MODEL_RUNS = signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 5 --samples 0 --out build/signoff/model
POINT_RUNS = signoff sim $(CONFIG) iip3 resbias --corner typ --at cport=10p -j 2 --samples 0 --out build/signoff/model-points
SECOND_TYP = signoff sim $(CONFIG) second --corner typ --at cport=10p --at band=0 --at r2w=100,300,500,700 --at x2w=-100,100,300 -j 2 --samples 0 --out build/signoff/model-second-typ
SECOND_WORST = signoff sim $(CONFIG) second --corner typ,fast_cold --at cport=8p --at band=0 --at r2w=150,450 --at x2w=-100,200 -j 2 --samples 0 --out build/signoff/model-second-worst
SECOND_BAND = signoff sim $(CONFIG) second --corner typ,fast_cold --at cport=10p,8p --at band=1 --at r2w=200,500 --at x2w=100 -j 2 --samples 0 --out build/signoff/model-second-band
model: deps build/layout/lna_core.spice
	@$(MODEL_RUNS); model=$$?; \
	$(POINT_RUNS); points=$$?; \
	second=0; \
	$(SECOND_TYP) || second=1; \
	$(SECOND_WORST) || second=1; \
	$(SECOND_BAND) || second=1; \
	$(PYTHON) -m zamterm.modelsweep build/signoff/model build/signoff/model-points \
		--second build/signoff/model-second-typ --second build/signoff/model-second-worst \
		--second build/signoff/model-second-band \
		--run "'$(MODEL_RUNS)', '$(POINT_RUNS)', '$(SECOND_TYP)', '$(SECOND_WORST)' and '$(SECOND_BAND)'"; sweeps=$$?; \
	test $$model -eq 0 -a $$points -eq 0 -a $$second -eq 0 -a $$sweeps -eq 0

build/layout/lna_core.spice: $(foreach block,$(BLOCKS),layout/$(block).py circuits/$(block).sp) layout/primitives.py zamterm/fingers.py
	$(MAKE) extract

# Give every bench and corner its own run folder, because zamterm.curves
# reads them by name.
datasheet: deps build/layout/lna_core.spice
	@for bench in curves loop startup; do \
		for corner in $(CORNERS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner -j 1 --samples 0 --out build/signoff/sheet-$$bench-$$corner || exit 1; \
		done; \
	done
	$(PYTHON) -m zamterm.curves

# Record the sweep even when its slope check fails, then fail the target.
sweep: deps build/layout/lna_core.spice
	@status=0; \
	$(SWEEP) || status=1; \
	$(PYTHON) -m zamterm.sweep_record build/signoff/sweep --command "$(SWEEP)" || status=1; \
	exit $$status

# Step check of the two-tone benches (design review E1), run by hand and not
# in CI: every signed-off two-tone figure at its deck's step (tstep), half of
# it and a quarter of it, at typ and at the worst corner. It fails if a figure
# at the deck's step lies 0.1 dB or more from the quarter step's. iip3,
# resbias and the sweep extrapolate each run to zero step from a second run
# at half of tstep; lgiip3 runs at its step alone. Every run is recorded even
# when one fails; the table then shows what is missing and fails.
# make -j 2 stepcheck runs two of the five sim commands at once.
STEP_RUNS = 35.5p,17.75p,8.875p
STEP_LG_RUNS = 17.75p,8.875p,4.4375p
STEP_SWEEP_RUNS = 28.4p,14.2p,7.1p
STEP_WORST = fast_cold
STEP_LG_WORST = slow_hot
STEP_SIM = signoff sim $(CONFIG)
STEP_JOBS = -j 3 --samples 0
stepcheck: stepcheck-iip3-typ stepcheck-iip3-worst stepcheck-resbias stepcheck-lgiip3 \
		stepcheck-sweep
	$(PYTHON) -m zamterm.stepcheck build/stepcheck --decks benches \
		--record build/stepcheck/stepcheck.txt \
		--expect iip3:typ:8p --expect iip3:typ:10p --expect iip3:$(STEP_WORST):8p \
		--expect resbias:typ --expect lgiip3:typ --expect lgiip3:$(STEP_LG_WORST) \
		--expect sweep:typ

stepcheck-iip3-typ: deps build/layout/lna_core.spice
	-$(STEP_SIM) iip3 --corner typ --at cport=8p,10p --at tstep=$(STEP_RUNS) $(STEP_JOBS) --out build/stepcheck/iip3-typ
stepcheck-iip3-worst: deps build/layout/lna_core.spice
	-$(STEP_SIM) iip3 --corner $(STEP_WORST) --at cport=8p --at tstep=$(STEP_RUNS) $(STEP_JOBS) --out build/stepcheck/iip3-worst
stepcheck-resbias: deps build/layout/lna_core.spice
	-$(STEP_SIM) resbias --corner typ --at tstep=$(STEP_RUNS) $(STEP_JOBS) --out build/stepcheck/resbias
stepcheck-lgiip3: deps build/layout/lna_core.spice
	-$(STEP_SIM) lgiip3 --corner typ,$(STEP_LG_WORST) --at tstep=$(STEP_LG_RUNS) $(STEP_JOBS) --out build/stepcheck/lgiip3
# The sweep runs at typ alone, as in sign-off. Each point is eleven ngspice
# runs side by side, so the points run one at a time.
stepcheck-sweep: deps build/layout/lna_core.spice
	-$(STEP_SIM) sweep --corner typ --at tstep=$(STEP_SWEEP_RUNS) -j 1 --samples 0 --out build/stepcheck/sweep

signoff: deps extract
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

layout: $(LAYOUTS)

$(LAYOUTS): layout-%:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/$*.py

# Add the self-heating switch to Magic's extraction, so that the loop bench
# can run the extracted core with selft=0. Name the replica units as in the
# schematic, because Magic numbers them and the power bench probes each
# XQr_k by name. zamterm.fingers drops the 28 dummy units, whose four
# terminals all sit on gnd: they carry no current and load no net, and they cost a third of each
# transient's run time. Nominal runs are unchanged, but the mismatch samples
# draw other values, because the dummies no longer take draws.
# Merge the MOS blocks' fingers, which Magic writes one a device: with the
# bypass's 222 fingers apart the job bench ran 3.5 times slower.
# Leave out the MOS dummies and dummy resistor strips whose every terminal
# sits on one net: they carry no current, and each costs a model evaluation
# at every time step. The mismatch samples again draw other values.
# The bypass's straps are estimates from its drawn geometry, because the
# extraction is capacitance only: 0.49 ohm on the series arm from the base
# pin through the switch, the arm's feet and the stack into Xcs, lumped at
# the switch's base side; 0.1 ohm on the emitter branch from the emit pin
# through the MIMs' plates and the tune bus to the tuning switch's ground,
# lumped at its source. Each is the squares of every strip and bus times
# its metal's sheet resistance plus the via arrays.
BYPASS_STRAPS = --series gseries:base:0.49 --series gtune:gnd:0.1
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) -m zamterm.fingers build/extracted/lna_core.spice build/layout/lna_core.one.spice
	sed -e '1s/.*/* lna_core, Magic extraction with the selft switch and replica names added and the grounded dummy units left out by make extract/' -e '/^\.subckt lna_core /s/$$/ selft=1/' -e '/ npn13g2 /s/$$/ selft={selft}/' \
		build/layout/lna_core.one.spice | \
		awk '$$2 == "rep_c" && $$3 == "rep_b" && $$4 == "rep_e" && $$6 == "npn13g2" { $$1 = "XQr_" ++units } { print }' > build/layout/lna_core.spice
	signoff extract signoff/bias_amp.toml bias_amp
	$(PYTHON) -m zamterm.fingers build/extracted/bias_amp.spice build/layout/bias_amp.spice
	signoff extract signoff/bypass.toml bypass
	$(PYTHON) -m zamterm.fingers build/extracted/bypass.spice build/layout/bypass.spice $(BYPASS_STRAPS)
	signoff extract signoff/bias_mirror.toml bias_mirror
	$(PYTHON) -m zamterm.fingers build/extracted/bias_mirror.spice build/layout/bias_mirror.spice

pending:
	@cat signoff/pending
