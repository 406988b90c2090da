# ==============================================================================
# Makefile : benches, tests and sign-off of the phase multiplier
# ==============================================================================

CORNER     ?= tt
WIRE_SCALE ?= 1
KIT        := build/kit/asap7sc7p5t_28_R.sp
BENCHES    := line pump pfd comb model pumpstart transfer refloss mismatch noise biasmismatch monitor spacemon

.PHONY: kit $(BENCHES) lock lock-full recovery logic flow corner-params crossings unit signoff test plots margins clean
.NOTPARALLEL:

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

kit: $(KIT)

$(KIT): tools/kitcells.py
	python3 tools/kitcells.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# A bench with its own script runs that, a plain deck goes through the runner.
$(BENCHES): $(KIT)
	if [ -f bench/$@.py ]; then \
	    python3 bench/$@.py --corner $(CORNER) --wire-scale $(WIRE_SCALE); \
	else \
	    python3 -m phasemult.spice bench/$@.sp $(CORNER) $(WIRE_SCALE); \
	fi

lock: $(KIT)
	python3 bench/lock.py --corner $(CORNER) --wire-scale $(WIRE_SCALE)

# The logic inside the transistor deck from reset to lock, about an hour of CPU
lock-full: $(KIT)
	python3 bench/lock.py --full --corner $(CORNER) --wire-scale $(WIRE_SCALE)

# Lock, a reference stopped for 50 periods and the relock, logic in the deck,
# about 1.5 CPU-hours
recovery: $(KIT)
	python3 bench/recovery.py --corner $(CORNER) --wire-scale $(WIRE_SCALE)

logic:
	python3 bench/logic.py

# The control logic routed in the stock OpenROAD flow, results in build/run/flow
flow:
	python3 bench/flow.py

# The logic bench's model parameters, remade from a model bench run at tt
corner-params: $(KIT)
	python3 bench/model.py --corner tt --wire-scale 1 --save model/corners/records/tt.json
	python3 tools/corner_params.py model/corners/records/tt.json model/corners/tt.json

# Each block's shortest bench at the crossings of the specification's ranges
crossings: $(KIT)
	python3 bench/crossings.py

plots: $(KIT)
	python3 bench/line.py --corner tt --points 5 --jobs 4 --json build/plots/line_tt.json
	python3 bench/lock.py --corner tt --json build/plots/lock_tt.json
	python3 bench/noise.py --corner tt --plot doc/phase_noise_tt.png
	python3 doc/plots.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: $(KIT)
	python3 -m pytest -q tests

# The datasheet's wire-load margin table from a sign-off run, for example
# make margins RUN="the sign-off run of commit abc1234"
VALUES ?= build/signoff/phasemult/spec/values.csv
margins:
	python3 tools/margins.py $(VALUES) --run "$(RUN)"

signoff: $(KIT)
	signoff run signoff/phasemult.toml

test: unit signoff
	@if [ -f signoff/pending ]; then cat signoff/pending; fi

clean:
	rm -rf build
