# Gain-cell eDRAM macro

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup stimulus test pattern signoff numerics crossed mismatch reference reads-corners switching decision clean

# Install the Python packages the measurement code imports
setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# Regenerate the committed stimulus include files
stimulus:
	$(PYTHON) -m edram.stimulus --out bench/stimulus

# Run the measurement-code tests
test:
	$(PYTHON) -m pytest -q tests

# Run the checkerboard pattern at the typical corner and print its bit errors
pattern: layout
	signoff sim signoff/edram.toml pattern --corner typical

# Draw the memory column into build/layout
.PHONY: layout
layout:
	$(PYTHON) layout/gc_column.py --out build/layout/gc_column.gds

# Run the whole sign-off on every configuration
signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Rerun the pattern and the read sequence at slow and fs_cold with the step, trtol and reltol each
# tightened once (about 3 CPU-hours); results go to notes/numerical-settings.md by hand
numerics: layout
	$(PYTHON) sweeps/numerics.py pattern --deck bench/pattern.sp --corner slow --at vdd=1.6
	$(PYTHON) sweeps/numerics.py pattern --deck bench/pattern.sp --corner fs_cold --at vdd=3.6
	$(PYTHON) sweeps/numerics.py reads --deck bench/reads.sp --corner slow
	$(PYTHON) sweeps/numerics.py reads --deck bench/reads.sp --corner fs_cold

# Run the short benches of each block at the crossed corners of sweeps/crossed.toml, one run a
# target, so that make -jN runs N at once
CROSSED_CORNERS := ss_hot ff_cold_low ff_rc_high ss_rc_low ff_hot_low
CROSSED_BENCHES := limiter_ac detector burst supply_sweep startup cell_vth park_burst sa_kick sa_ref \
                   control_timing input_levels column_rw core_read
CROSSED_RUNS := $(foreach c,$(CROSSED_CORNERS),$(foreach b,$(CROSSED_BENCHES),crossed-$(b).$(c)))
.PHONY: $(CROSSED_RUNS)
crossed: $(CROSSED_RUNS)

# The burst's mismatch samples run at the corner's VEXT unless told, and at 1.6 V the limiter is off
CROSSED_AT_burst := --at vdd=1.9,3.6

$(CROSSED_RUNS): crossed-%: layout
	signoff sim sweeps/crossed.toml $(basename $*) --corner $(subst .,,$(suffix $*)) $(CROSSED_AT_$(basename $*)) \
	    --out build/crossed/$*

# Read through the replica timing and two columns over mismatch at slow and fs_cold, ten samples each
mismatch: layout
	signoff sim signoff/edram.toml read_mismatch --out build/mismatch

# Run the sense reference's block bench at every corner (a few CPU-minutes)
reference:
	signoff sim signoff/edram.toml sa_ref --out build/reference

# Run the read sequence at the four corners that CI leaves out (about 5 CPU-hours; make -j2 runs two at once)
READS_CORNERS := slow fast sf_cold fs_cold
reads-corners: $(addprefix reads-corner-,$(READS_CORNERS))

reads-corner-%: layout
	signoff sim signoff/edram.toml reads --corner $* --out build/reads-corners/$*

# Run the March sequence and continuous access through both switching points at every corner
# (about 25 CPU-minutes at typical), which CI leaves out for its time
switching: layout
	signoff sim sweeps/switching.toml switching --out build/switching

# Step the drawn column's read bitline through VREF_SA with SAE rising in 0.3 and 1.2 ns, at
# typical, slow and fast (a few CPU-minutes)
decision: layout
	signoff sim sweeps/column_decision.toml decision --at trise=0.3,1.2 --out build/decision

clean:
	rm -rf build
