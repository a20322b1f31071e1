# Gain-cell eDRAM macro

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup stimulus test pattern signoff clean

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
pattern:
	signoff sim signoff/edram.toml pattern --corner typical

# Draw the memory column into build/layout
.PHONY: layout
layout:
	$(PYTHON) layout/gc_column.py --out build/layout/gc_column.gds

# Run the whole sign-off on every configuration
signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
