# tampad: `make ibis` writes the IBIS files, `make test` runs every check.
PYTHON ?= python3
PADS   ?= sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA \
          sg13g2_IOPadInOut30mA sg13g2_IOPadIn
IOVDD  ?= 3.3
VDD    ?= 1.2
TEMP   ?= 25
OUT    ?= out
STAMP  := .cache/setup.stamp
.DEFAULT_GOAL := ibis

.PHONY: setup ibis test clean

# Installs the packages tampad imports (again when requirements.txt changes).
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

setup: $(STAMP)

ibis: $(STAMP)
	PYTHON=$(PYTHON) bin/tampad ibis $(foreach p,$(PADS),--pad $(p)) --corner typ \
	  --iovdd $(IOVDD) --vdd $(VDD) --temp $(TEMP) -o $(OUT)
	PYTHON=$(PYTHON) bin/tampad lint $(OUT)/*.ibs

# KNOWN_GAPS.md first, the report last, whatever the tests say.
test: $(STAMP)
	@cat KNOWN_GAPS.md
	@$(PYTHON) -m pytest -q -rs tests; rc=$$?; \
	  echo; cat reports/playback.md 2>/dev/null; exit $$rc

clean:
	rm -rf .cache $(OUT)
