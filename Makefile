# =====================================================================
#  Makefile -- SAHRA residue stage builds, main job and tests
# =====================================================================

PYTHON  ?= /usr/bin/python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/sahra.toml
DEVICES := nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt
TABLES  := $(foreach d,$(DEVICES),build/gmid/$(d).done)

.PHONY: all venv tables layout flow run test signoff crossings plots datasheet pending clean

all: tables layout

# ---------------------------------------------------------------------
#  Environment and generated tables
# ---------------------------------------------------------------------
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

build/gmid/%.done: sahra/gmid.py $(VENV)/.done
	$(PY) -m sahra.gmid --devices $*
	touch $@

tables: $(TABLES)

# ---------------------------------------------------------------------
#  Drawn core, written by its gdstk script
# ---------------------------------------------------------------------
layout: build/gds/sahra_core.gds

build/gds/sahra_core.gds: layout/core.py | $(VENV)/.done
	$(PY) layout/core.py $@

# ---------------------------------------------------------------------
#  Logic through the stock OpenROAD flow
# ---------------------------------------------------------------------
flow:
	$(PYTHON) flow/run.py build/flow

# ---------------------------------------------------------------------
#  Main job: the whole stage at typical through the function bench
# ---------------------------------------------------------------------
run: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) function --corner tt

# ---------------------------------------------------------------------
#  Tests of the product measurements
# ---------------------------------------------------------------------
test: venv tables
	$(PY) -m pytest -q tests

# ---------------------------------------------------------------------
#  Sign-off, whole
# ---------------------------------------------------------------------
signoff: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/sahra_core.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# each block's shortest bench at the crossings of the corner ranges
crossings: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/crossings/sahra_crossings.toml \
	    function loop cmloop settle startup --samples 0 \
	    --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --out build/crossings

# datasheet plots from the last whole sign-off run, and the drawn core
plots: venv layout
	$(PY) -m sahra.plots build/signoff/sahra/spec --out doc
	$(PY) layout/plot.py build/gds/sahra_core.gds --out doc/core_layout.png

# datasheet table of characteristics from the last whole sign-off run
RUN ?= the last sign-off run
datasheet: venv
	$(PY) -m sahra.datasheet build/signoff/sahra/spec --name "$(RUN)" --out doc/characteristics.rst
	$(PY) -m sahra.datasheet build/signoff/sahra/spec --name "$(RUN)" --markdown --out build/characteristics.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
