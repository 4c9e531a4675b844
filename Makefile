# pgsh: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pgsh.toml
TYPICAL := tt_27C_1v20
BENCHES := function settle settle20 gain sfdr power startup clockgap stress \
	stability noise openloop switches clkgen

.PHONY: all deps typical test signoff crossings $(addprefix bench-,$(BENCHES)) clean

all: test signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The stage at the typical corner, both ranges, with its results
STAGE := function settle gain sfdr power noise stability
typical: deps
	$(SIGNOFF) sim $(CONFIG) $(STAGE) --corner $(TYPICAL) --samples 0 -j 4

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	$(SIGNOFF) run $(CONFIG)

# One bench at the typical corner, e.g. make bench-settle
$(addprefix bench-,$(BENCHES)): bench-%: deps
	$(SIGNOFF) sim $(CONFIG) $* --corner $(TYPICAL)

# Crossings that the locked corners leave out, in plain ngspice, one run a core
CROSSINGS := "sf -40 1.08" "fs -40 1.08" "ff 125 1.08" "ff 125 1.32" \
	"ss -40 1.08 bcs bcs" "ff -40 1.32 wcs wcs"
CROSSING_DECKS := benches/switches.sp benches/openloop.sp benches/stability.sp benches/clkgen.sp
JOBS ?= 6

crossings:
	@for deck in $(CROSSING_DECKS); do \
	  for corner in $(CROSSINGS); do echo "$$deck $$corner"; done; \
	done | xargs -P $(JOBS) -L 1 sh -c 'tools/crossing.sh "$$@" > /dev/null || echo "crossing failed: $$*"' crossing
	@$(PYTHON) tools/crossings_table.py build/crossings

clean:
	rm -rf build
