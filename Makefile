# tampad: `make ibis` writes the merged IBIS files, `make test` runs every check.
#
# One rule per pad x corner file (out/<pad>_<corner>.ibs) and one per merged
# file (out/<pad>.ibs), so `make -j3 ibis` runs three tampad processes side
# by side and an unchanged file is not rebuilt.  A file is rebuilt when the
# settings below or tampad's own sources change.
PYTHON    ?= python3
PADS      ?= sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA \
             sg13g2_IOPadInOut30mA sg13g2_IOPadIn
IOVDD     ?= 3.3
VDD       ?= 1.2
TEMP      ?= 25
TOL       ?= 0.1
TEMP_HOT  ?= 125
TEMP_COLD ?= -40
OUT       ?= out
# a netlist to characterise instead of the kit's sg13g2_io.spi (same cells and pins)
NETLIST   ?=
STAMP     := .cache/setup.stamp
.DEFAULT_GOAL := ibis

# Cores: make -jN runs N tampad processes; each runs its ngspice jobs on
# cores/N workers (at least one), so together they fill the machine once.
# An explicit TAMPAD_JOBS wins.
NCORES := $(shell nproc)
MAKE_J := $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
TAMPAD_JOBS ?= $(shell n=$$(( $(NCORES) / $(or $(MAKE_J),1) )); echo $$(( n > 0 ? n : 1 )))
export TAMPAD_JOBS

LPADS   := $(shell echo $(PADS) | tr A-Z a-z)
MERGED  := $(LPADS:%=$(OUT)/%.ibs)
SOURCES := $(shell find tampad -name '*.py' -o -name '*.j2')
SETTINGS := iovdd=$(IOVDD) vdd=$(VDD) temp=$(TEMP) tol=$(TOL) hot=$(TEMP_HOT) cold=$(TEMP_COLD) netlist=$(NETLIST)
CONFIG  := $(OUT)/.settings

.PHONY: setup ibis liberty iq test verify bench fit mc clean spec-rows FORCE
# the single-corner files are products too: make must not delete them
.SECONDARY:

# Installs the packages tampad imports (again when requirements.txt changes).
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

setup: $(STAMP)

# Rewritten only when a setting changes, so its date tells make what to rebuild.
$(CONFIG): FORCE
	@mkdir -p $(OUT)
	@echo '$(SETTINGS)' | cmp -s - $@ || echo '$(SETTINGS)' > $@

define corner_rule
$(OUT)/%_$(1).ibs: $(CONFIG) $(SOURCES) $(NETLIST) | $(STAMP)
	PYTHON=$(PYTHON) bin/tampad ibis --pad $$* --corner $(1) --iovdd $(IOVDD) \
	  --vdd $(VDD) --temp $(TEMP) --supply-tol $(TOL) --temp-hot $(TEMP_HOT) \
	  --temp-cold $(TEMP_COLD) $(if $(NETLIST),--netlist $(abspath $(NETLIST))) -o $(OUT)
endef
$(foreach c,typ min max,$(eval $(call corner_rule,$(c))))

$(OUT)/%.ibs: $(OUT)/%_typ.ibs $(OUT)/%_min.ibs $(OUT)/%_max.ibs
	PYTHON=$(PYTHON) bin/tampad merge $^ -o $(OUT)

ibis: $(MERGED)
	PYTHON=$(PYTHON) bin/tampad lint $(MERGED)

# Liberty: one library per corner, named as the kit names its own (tampad
# liberty --name-only says the names); the five pads of PADS, at the settings
# above.  One rule makes the three (a grouped target): one tampad process
# runs the three corners' decks in one pool of workers, so the cheapest
# corner never runs alone at the end on one core (README, the benchmark).  It
# takes one job slot of make -jN and the workers of three (at most every
# core); an explicit TAMPAD_JOBS wins.
LIB_CORNERS := typ min max
LIBERTY_ARGS = --iovdd $(IOVDD) --vdd $(VDD) --temp $(TEMP) --supply-tol $(TOL) \
  --temp-hot $(TEMP_HOT) --temp-cold $(TEMP_COLD) $(PADS:%=--pad %) \
  $(LIB_CORNERS:%=--corner %) $(if $(NETLIST),--netlist $(abspath $(NETLIST)))
LIB_JOBS := $(if $(filter file,$(origin TAMPAD_JOBS)),$(shell \
  n=$$(( 3 * $(TAMPAD_JOBS) )); echo $$(( n < $(NCORES) ? n : $(NCORES) ))),$(TAMPAD_JOBS))
ifneq ($(filter liberty,$(MAKECMDGOALS)),)
LIB_NAMES := $(shell PYTHON=$(PYTHON) bin/tampad liberty $(LIBERTY_ARGS) --name-only 2>&1)
$(if $(filter 0,$(.SHELLSTATUS)),,$(error $(LIB_NAMES)))
LIBS := $(LIB_NAMES:%=$(OUT)/%)
$(LIBS) &: $(CONFIG) $(SOURCES) $(NETLIST) | $(STAMP)
	PYTHON=$(PYTHON) TAMPAD_JOBS=$(LIB_JOBS) bin/tampad liberty $(LIBERTY_ARGS) -o $(OUT)
endif
liberty: $(LIBS)

# IBISCHK (IQ 3.0 check 2.1) on every file of $(OUT), where it is installed
# (ibischk7, ibischk6, ibischk5 or ibischk on PATH, or IBISCHK=program): each
# file records the run in [Notes] and states its score anew (README, "lint and
# IBIS Quality"); errors fail.  No IBISCHK: one line and a failure, never a
# pass.  It runs on the files as they are; it builds nothing.
iq:
	@PYTHON=$(PYTHON) bin/tampad ibischk $(wildcard $(OUT)/*.ibs)

# KNOWN_GAPS.md first, the report last, whatever the tests say.
test: $(STAMP)
	@cat KNOWN_GAPS.md
	@$(PYTHON) -m pytest -q -rs tests; rc=$$?; \
	  echo; cat reports/playback.md 2>/dev/null; exit $$rc

# The whole matrix (issue 37), outside CI, on every core of the machine: every
# test load on every driver in every corner at 1.8, 2.5 and 3.3 V, conftest's
# EXTRA beside it, the whole step study (tests/ci_sample.py says what CI plays
# instead).  Every test runs, every KNOWN_GAPS figure it measures held exactly;
# CI's ledger (the test marked last) is CI's and is left out.  Writes
# reports/verify.md, naming the run; reports/playback.md stays CI's.
verify: $(STAMP)
	@TAMPAD_MATRIX=verify $(PYTHON) -m pytest -q -rs -m "not last" tests

# Use case 2 (issue 29): each pad's fit in (iovdd, T) in each corner, one rule
# a pad and corner (make -k -j3 fit runs three side by side and goes on past a
# fit that misses or whose runs fail), then reports/fit_matrix.md and the
# error histograms under $(FIT_OUT)/plots.
FIT_OUT     ?= $(OUT)/fit
FIT_CORNERS ?= typ min max
FITS := $(foreach c,$(FIT_CORNERS),$(LPADS:%=$(FIT_OUT)/%_$(c)_heldout.json))
define fit_rule
$(FIT_OUT)/%_$(1)_heldout.json: $(SOURCES) | $(STAMP)
	PYTHON=$(PYTHON) bin/tampad fit --pad $$* --corner $(1) -o $(FIT_OUT)
endef
$(foreach c,typ min max,$(eval $(call fit_rule,$(c))))

fit: $(STAMP)
	-$(MAKE) -k $(FITS)
	$(PYTHON) studies/fit_report.py --fits $(FIT_OUT) --report reports/fit_matrix.md \
	  --pads $(PADS) --corners $(FIT_CORNERS)

# Use case 3 (issue 39): MC_SAMPLES Monte Carlo samples of each driver at
# IOVDD's typ conditions (its merged file from `make ibis`), the split of each
# table point, and the merged file widened by the random part into $(MC_OUT);
# one rule a pad (make -j2 mc runs two side by side), then reports/mc.md.
MC_OUT     ?= $(OUT)/mc
MC_SAMPLES ?= 100
MC_PADS    := $(filter-out sg13g2_iopadin,$(LPADS))
$(MC_OUT)/%.ibs: $(OUT)/%.ibs | $(STAMP)
	PYTHON=$(PYTHON) bin/tampad mc --ibis $< --samples $(MC_SAMPLES) -o $(MC_OUT)

mc: $(MC_PADS:%=$(MC_OUT)/%.ibs)
	$(PYTHON) studies/mc_report.py --mc $(MC_OUT) --report reports/mc.md

# A benchmark, never a timed test: make -j3 ibis at IOVDD against its floor
# (ngspice CPU / cores), make -j2 liberty at IOVDD on the two cores
# BENCH_CORES (taskset; default the first two make may use) against its floor,
# TAMPAD_JOBS unset and then 2 as CI's make test exports it, and with
# SUITE_CACHE=<a test session's cache0 folder> the suite's ngspice CPU per
# group against reports/bench_baseline.json.
SUITE_CACHE ?=
BENCH_CORES ?=
bench: $(STAMP)
	$(PYTHON) studies/bench.py --ibis $(IOVDD) --liberty $(IOVDD) \
	  $(if $(BENCH_CORES),--cores $(BENCH_CORES)) \
	  $(if $(SUITE_CACHE),--suite-cache $(SUITE_CACHE)) \
	  $(if $(wildcard $(FIT_OUT)/*_fit.json),--fit $(FIT_OUT))

# The specification's rows (../shared, beside the clone) into the tests' copy; .ci/run
# fails when the two differ, a user's `make test` needs only the copy.
SPEC_ROWS ?= ../shared/spec-rows.md
spec-rows:
	cp $(SPEC_ROWS) tests/fixtures/spec-rows.md

clean:
	rm -rf .cache $(OUT)
