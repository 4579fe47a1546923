PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG = signoff/zamterm.toml
SWEEP = signoff sim $(CONFIG) sweep --corner typ -j 1 --samples 0 --out build/signoff/sweep

.PHONY: deps test typ sweep signoff pending layout extract

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

typ: deps extract
	@for bench in job sparam noise iip3 lgiip3 resbias stress loop startup power; do \
		signoff sim $(CONFIG) $$bench --corner typ || exit 1; \
	done

# Record the sweep even when its slope check fails, then fail the target.
sweep: deps extract
	@status=0; \
	$(SWEEP) || status=1; \
	$(PYTHON) -m zamterm.sweep_record build/signoff/sweep --command "$(SWEEP)" || status=1; \
	exit $$status

signoff: deps extract
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/lna_core.py

# Add the self-heating switch to Magic's extraction, so that the loop bench
# can run the extracted core with selft=0. Name the replica units as in the
# schematic, because Magic numbers them and the power bench probes each
# XQr_k by name.
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	sed -e '1s/.*/* lna_core, Magic extraction with the selft switch and replica names added by make extract/' -e '/^\.subckt lna_core /s/$$/ selft=1/' -e '/ npn13g2 /s/$$/ selft={selft}/' \
		build/extracted/lna_core.spice | \
		awk '$$2 == "rep_c" && $$3 == "rep_b" && $$4 == "rep_e" && $$6 == "npn13g2" { $$1 = "XQr_" ++units } { print }' > build/layout/lna_core.spice

pending:
	@cat signoff/pending
