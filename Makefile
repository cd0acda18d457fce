# ---------------------------------------------------------------------
# Makefile  benches at typical, layout, tests, sign-off and datasheet
# ---------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := gain clamp supply pd carrier compression

export PYTHONPATH := $(CURDIR)

.PHONY: all results test pytest signoff layout picture datasheet crossings montecarlo clean

all: results

# main benches at tt, one table. Every bench runs whatever its rows read,
# a missed row is marked under its table, and make fails after the table
# is written.
results: layout
	mkdir -p build
	echo "# Schivo results at typical (every block extracted)" > build/results.md
	status=0; \
	for bench in $(BENCHES); do \
	  corner=tt; [ $$bench = pd ] && corner=ff_hot; [ $$bench = compression ] && corner=ss_hot; \
	  table=build/signoff/schivo.sim.$$bench/spec/table.md; \
	  rm -f $$table; \
	  signoff sim signoff/schivo.toml $$bench --corner $$corner || status=1; \
	  printf '\n## %s at %s\n\n' $$bench $$corner >> build/results.md; \
	  if [ -f $$table ]; then \
	    cat $$table >> build/results.md; \
	    missed=$$(grep -c '| missed |' $$table); \
	    [ $$missed -gt 0 ] && printf '\n**%s row(s) missed.**\n' $$missed >> build/results.md; \
	  else \
	    printf 'No table: signoff sim failed, see build/signoff/schivo.sim.%s.\n' $$bench >> build/results.md; \
	  fi; \
	done; \
	echo "wrote build/results.md"; \
	exit $$status

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn blocks; signoff judges the GDS and builds nothing
layout:
	$(PYTHON_EXE) layout/bias_core.py build/gds/bias_core.gds
	$(PYTHON_EXE) layout/ref.py build/gds/ref.gds
	$(PYTHON_EXE) layout/rf_stage.py build/gds/rf_stage.gds

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# layout pictures for the datasheet, from the GDS of `make layout`
DRAWN := bias_core ref rf_stage

picture: layout
	for block in $(DRAWN); do \
	  klayout -zz -r doc/plot_layout.py -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; \
	done

# datasheet plots and table, from a finished sign-off run; nothing is simulated
RUN   ?= build/signoff/schivo
PLOTS := gain drive linearity alpha wake amam spectrum

datasheet:
	@test -f $(RUN)/spec/values.csv || \
	  { echo "datasheet: $(RUN)/spec/values.csv is missing. Run make signoff first or set RUN." >&2; exit 1; }
	for plot in $(PLOTS); do $(PYTHON) doc/plot_$$plot.py $(RUN) doc/$$plot.png || exit 1; done
	$(PYTHON) doc/characteristics.py $(RUN) doc/characteristics.rst

# Crossings outside CI. R2 is scaled in copies of ip/ so that R1 and R2
# sit at opposite resistor extremes. Each run is a target of its own, so
# `make -j8 crossings` runs them side by side.
CROSSINGS := ff_hot_lowvdd ss_hot_passive_low ff_cold_passive_high ss_cold_passive_low
SKEW      := build/kskew
XRUNS     := $(foreach corner,$(CROSSINGS),$(foreach bench,gain clamp wake,x_$(bench)_$(corner)))
KRUNS     := $(foreach corner,k_low_hot k_low_cold k_high_hot k_high_cold,$(foreach bench,gain wake,x_$(bench)_$(corner)))

.PHONY: skew $(XRUNS) $(KRUNS)

crossings: $(XRUNS) $(KRUNS)

skew:
	rm -rf $(SKEW) && mkdir -p $(SKEW)/low $(SKEW)/high
	cp ip/*.spice $(SKEW)/low/ && cp ip/*.spice $(SKEW)/high/
	sed -i 's/^\(XR2[AB][12] .*res_generic_nd w=1\) l=48.84$$/\1 l=39.96/' $(SKEW)/low/exp_gen.spice
	sed -i 's/^\(XR2[AB][12] .*res_generic_nd w=1\) l=48.84$$/\1 l=59.68/' $(SKEW)/high/exp_gen.spice
	test $$(grep -c 'l=39.96$$' $(SKEW)/low/exp_gen.spice) = 4
	test $$(grep -c 'l=59.68$$' $(SKEW)/high/exp_gen.spice) = 4

$(XRUNS) $(KRUNS): skew
	bench=$(word 2,$(subst _, ,$@)); corner=$(patsubst x_$(word 2,$(subst _, ,$@))_%,%,$@); \
	case $$corner in k_low_*) netlists=$(SKEW)/low;; k_high_*) netlists=$(SKEW)/high;; *) netlists=ip;; esac; \
	signoff sim bench/crossings.toml $$bench --corner $$corner -D netlists=$$netlists --out build/signoff/$@

# 300 fixed-seed mismatch samples of the clamp bench at tt, outside CI
MONTECARLO := build/signoff/montecarlo

montecarlo: layout
	signoff sim signoff/schivo.toml clamp --corner tt --samples 300 --out $(MONTECARLO)
	$(PYTHON) doc/montecarlo.py $(MONTECARLO) | tee $(MONTECARLO)/summary.txt

clean:
	rm -rf build
