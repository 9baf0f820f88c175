# ---------------------------------------------------------------------------
# Makefile  erisc build, test and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
ERISC   ?= $(PYTHON) -m erisc
DESIGN  := design/ecg_lpf.toml
CELLS   := miller_ota tgate
SIGNOFF := signoff/ecg_lpf.toml

.PHONY: all build netlist layout views-commit test signoff clean

all: build signoff

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------

build: netlist layout

netlist:
	$(ERISC) netlist $(DESIGN) --out build/netlist

layout: netlist
	@for cell in $(CELLS); do \
	  $(ERISC) layout $(DESIGN) --cell $$cell || exit 1; \
	done

# Copy the fresh render over the committed views; signoff's rebuilt check
# holds the two equal.
views-commit: netlist
	cp build/netlist/cells/*.spice cells/
	cp build/netlist/benches/*.sp benches/

# ---------------------------------------------------------------------------
# test and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF)

clean:
	rm -rf build
