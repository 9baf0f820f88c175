# ---------------------------------------------------------------------------
# Makefile  erisc build, test and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
ERISC   ?= $(PYTHON) -m erisc
DESIGN  := design/ecg_lpf.toml
CELLS   := miller_ota tgate
SIGNOFF := signoff/ecg_lpf.toml
TESTS   ?= tests

.PHONY: all build synth netlist layout views-commit test test-synth signoff clean

all: build signoff

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------

build: synth netlist layout

synth:
	$(ERISC) synth $(DESIGN) --out build/ecg_lpf

netlist: synth
	$(ERISC) netlist $(DESIGN) --out build/netlist --synth build/ecg_lpf/synth.json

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

# Make turns every failing exit into 2, so pytest's 5 (no test collected) is
# named here, where it can still be told apart.
test:
	@status=0; $(PYTHON) -m pytest -q $(TESTS) || status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no test in $(TESTS)" >&2; fi; \
	exit $$status

test-synth:
	$(PYTHON) -m pytest -q tests/test_synth.py tests/test_synth_netlist.py tests/test_scnet.py tests/test_verify.py

signoff:
	signoff run $(SIGNOFF)

clean:
	rm -rf build
