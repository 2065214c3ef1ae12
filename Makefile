# rescaling-combiner-pa: each target runs the project's Python (see README.md).
# A fresh machine of this kind: `make test` and `make typical` set up their own Python first.
PY ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python3

.PHONY: setup tables drive netlist layout layout-plot extract osdi test typical corners crossed mismatch model logic datasheet clean

# A virtual environment with the pinned packages, beside the machine's numpy-less interpreters too.
$(VENV)/.done: requirements.txt
	$(PY) -m venv --system-site-packages $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# The kit's device tables (build/tables/*.csv) that the sizes in cells/ cite.
tables: setup
	$(VPY) -m rcpa.tables -j 4
	$(VPY) -m rcpa.tables_supply -j 4

# The clock path's timing table (build/tables/drive.csv) that the clock-path cells cite: one section
# on its primary's load at each corner, for the cells as they are and for scaled key widths (about 28 runs).
drive: setup
	$(VPY) -m rcpa.tables_drive -j 2

# The enable mapper's transistor netlist, regenerated from rtl/ and compared with the committed one.
netlist: setup
	$(VPY) -m rcpa.synth --check

# The drawn core, build/layout/pa_core.gds, from its gdstk script (never committed).
layout: setup
	$(VPY) layout/pa_core.py

# The picture of the drawn core in doc/plots.
layout-plot: layout
	$(VPY) layout/plot.py

# The drawn core extracted with capacitance, build/extracted/pa_core.spice, and the same with its
# fingers merged, which the macro's benches simulate (neither is committed); then the wiring on its
# output gate nets, printed.
extract: layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff extract signoff/pa_core.toml pa_core
	$(VPY) -m rcpa.fingers build/extracted/pa_core.spice build/extracted/pa_core_merged.spice
	$(VPY) -m rcpa.gate_nets build/extracted/pa_core.spice

# The envelope model compiled by OpenVAF, build/model/combiner_envelope.osdi (never committed).
osdi: setup
	$(VPY) -m rcpa.model build

# The test command: the project's tests, then `signoff run` whole on each configuration in signoff/, and
# the committed datasheet compared with that run.
test: setup tables netlist extract osdi
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m pytest -q
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; done
	$(VPY) -m rcpa.datasheet --check

# doc/datasheet.md and its plots from the last sign-off run (make test), make typical and make model
datasheet: setup
	$(VPY) -m rcpa.datasheet

# Output power and system efficiency against all 32 codes at tt, on transistors (32 runs, TYPICAL_JOBS
# at a time, about 2.2 GB each)
TYPICAL_JOBS ?= 3
typical: extract
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m rcpa.typical --jobs $(TYPICAL_JOBS)

# Every transistor bench at every corner, into doc/corners.csv and the README's corner table.
corners: extract
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m rcpa.corners

# Each block's shortest bench once at the crossed corners, outside CI, into doc/crossed_corners.csv
# (about 300 runs); CROSSED_JOBS at a time, and code_point's ten hold about 2.2 GB each
CROSSED_JOBS ?= 3
crossed: extract
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m rcpa.crossed --jobs $(CROSSED_JOBS)

# Seeded mismatch samples of the unit cell's on-resistance, into doc/mismatch_tt.csv.
mismatch: extract
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m rcpa.mismatch

# The envelope model fitted at every corner: AM-AM and AM-PM over the 32 codes into doc/model_sweeps.csv
# and doc/plots/model_am_pm.png (bench model through `signoff sim`, four runs).
model: osdi extract
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m rcpa.model sweep

# The enable mapper's testbenches in Icarus and Verilator, then its run through the kit's stock
# OpenROAD flow under build/logic/ (about 2.5 minutes).
logic: setup
	$(VPY) -m rcpa.logic bench
	$(VPY) -m rcpa.logic flow

clean:
	rm -rf build
