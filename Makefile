# ---------------------------------------------------------------------------
# Makefile  erisc build, test and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
ERISC   ?= $(PYTHON) -m erisc
DESIGN  := design/ecg_lpf.toml
CELLS   := miller_ota_a miller_ota_b tgate
SIGNOFF := signoff/ecg_lpf.toml
TESTS   ?= tests

.PHONY: all build synth lut size netlist layout kit-rules crossings probe views-commit test test-synth signoff clean

all: build kit-rules signoff

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------

build: synth lut size netlist layout

synth:
	$(ERISC) synth $(DESIGN) --out build/ecg_lpf

# The tables and the sizing record are files, remade when an input changes,
# because the sizer takes minutes and a fault's copy of the build keeps them.
TABLES := build/lut/tt/nmos.npz
SIZED  := build/ecg_lpf/sized.json

lut: $(TABLES)

$(TABLES): erisc/lut.py signoff/ecg_lpf.limits.toml
	$(ERISC) lut --out build/lut

size: $(SIZED)

$(SIZED): synth $(TABLES) erisc/size.py $(DESIGN)
	@if [ -f $@ ] && cmp -s build/ecg_lpf/synth.json build/ecg_lpf/synth.sized.json \
	    && [ $@ -nt $(TABLES) ] && [ $@ -nt erisc/size.py ] && [ $@ -nt $(DESIGN) ]; then \
	  echo "size: $@ is up to date"; \
	else \
	  $(ERISC) size $(DESIGN) --out build/ecg_lpf --synth build/ecg_lpf/synth.json --lut build/lut \
	    && cp build/ecg_lpf/synth.json build/ecg_lpf/synth.sized.json; \
	fi

netlist: size
	$(ERISC) netlist $(DESIGN) --out build/netlist --synth build/ecg_lpf/synth.json --sized $(SIZED)

layout: netlist
	@for cell in $(CELLS); do \
	  $(ERISC) layout $(DESIGN) --cell $$cell || exit 1; \
	done

# LU.b and the wide-line spacing rules, measured again on every cell. A GDS
# that is missing fails, so build first.
kit-rules:
	$(ERISC) kit-rules $(CELLS:%=build/gds/%.gds)

# Copy the fresh render over the committed views; signoff's rebuilt check
# holds the two equal.
views-commit: netlist
	cp build/netlist/cells/*.spice cells/
	cp build/netlist/benches/*.sp benches/
	cp $(SIZED) cells/sized.json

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
	$(PYTHON) -m pytest -q tests/test_synth.py tests/test_synth_search.py tests/test_synth_noise.py \
	  tests/test_synth_netlist.py tests/test_synth_grid.py tests/test_synth_area.py tests/test_scnet.py tests/test_verify.py

signoff:
	signoff run $(SIGNOFF)

# Corner crossings of the first cells on extracted netlists, outside CI
# (doc/crossings.md). One run holds the three testbenches, because each run
# empties its folder, and that folder is not the sign-off run's.
crossings: build
	signoff sim signoff/crossings.toml tgate ota_a ota_b --out build/crossings

# Simulation cost of the two-integrator probe, outside CI (doc/budget.md).
# The extracted netlists are those of the last sign-off run.
PERIODS        ?= 80
PROBE_VARIANTS ?= plain save klu breakpoints loose step fast strict

probe:
	rm -rf build/probe
	@for netlists in schematic extracted; do \
	  if [ $$netlists = schematic ]; then cells=cells; else cells=build/signoff/ecg_lpf/netlists; fi; \
	  out=build/probe/$$netlists; \
	  echo "probe: $$netlists tight"; \
	  $(PYTHON) -m erisc.probe --netlists $$cells --variant tight --periods $(PERIODS) --out $$out/tight || exit 1; \
	  for variant in $(PROBE_VARIANTS); do \
	    echo "probe: $$netlists $$variant"; \
	    $(PYTHON) -m erisc.probe --netlists $$cells --variant $$variant --periods $(PERIODS) \
	      --out $$out/$$variant --tight $$out/tight || exit 1; \
	  done; \
	done

clean:
	rm -rf build
