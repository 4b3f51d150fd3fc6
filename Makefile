# noatak-clock

CORNER ?= tt
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: all venv cosim gds layout layout-picture loop loop-phase loop-substitute loop-profile blocks bench model logic spacing sampler test pytest signoff clean

all: cosim venv

# pinned Python environment
$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

# lock detector for d_cosim
cosim:
	bash tb/build_cosim.sh

# interpolator layout and its rhigh markers
gds:
	mkdir -p build/layout
	rm -f build/layout/interpolator.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/interpolator.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/rhigh_marks.py build/layout/interpolator.gds

# the layout, then the match and extraction
layout: gds
	signoff extract signoff/interpolator.toml interpolator

# the layout picture in doc/
layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/interpolator.gds doc/interpolator_layout.png

# the whole loop on transistors, phase step then reference step (hours)
loop: venv cosim layout
	$(PY) -m noatak.loop --whole --corner $(CORNER)

# the whole loop on transistors, phase step alone
loop-phase: venv cosim layout
	$(PY) -m noatak.loop --whole --phase-only --corner $(CORNER)

# the two-run substitute that CI runs
loop-substitute: venv cosim layout
	$(PY) -m noatak.loop --corner $(CORNER)

# where the whole loop's CPU time goes, block by block
loop-profile: venv cosim layout
	$(PY) -m noatak.loop --profile --corner $(CORNER)

# every block bench at one corner
blocks: venv layout
	$(PY) -m noatak.blocks --corner $(CORNER)

# loop model, as make model STEP=phase
STEP ?= phase
model: venv layout
	$(PY) -m noatak.model --step $(STEP) --corner $(CORNER)

# control logic under cocotb and the reset test
logic: venv
	$(PY) -m noatak.logic

# one block bench, as make bench B=vco
bench: venv layout
	$(PY) -m noatak.spice $(B) --corner $(CORNER)

pytest: venv layout
	$(PY) -m pytest tests -v

# mismatch sample SEED of the phase path, as make spacing SEED=1
SEED ?= 1
spacing: venv layout
	$(PY) -m noatak.spacing --corner $(CORNER) --seed $(SEED)

# mismatch sample SEED of one sampler against the nominal one, as make sampler SEED=1
sampler: venv
	$(PY) -m noatak.sampler --corner $(CORNER) --seed $(SEED)

signoff: venv cosim layout
	signoff run signoff/interpolator.toml
	signoff run signoff/noatak.toml

test: pytest signoff

clean:
	rm -rf build

# each leaf block's shortest deck at the crossings, two at a time
.PHONY: crossings
crossings: venv layout
	$(PY) -m noatak.crossings

# the datasheet in doc/ from a whole sign-off run, as make datasheet LABEL="CI at <commit>, <date>"
RUN ?= build/signoff/noatak
LABEL ?= the run in $(RUN)
.PHONY: datasheet
datasheet: venv
	$(PY) -m noatak.datasheet --run $(RUN) --label "$(LABEL)"

# CPU minutes of each bench at each corner of a whole sign-off run, as make cputime RUN=build/signoff/noatak
.PHONY: cputime
cputime: venv
	$(PY) -m noatak.cputime $(RUN)

# the control logic through the stock OpenROAD flow, then its picture in doc/
.PHONY: flow
flow: venv
	$(PY) -m noatak.flow
	$(PYTHON_EXE) flow/render.py build/flow/results/ihp-sg13g2/noatak_ctrl/base/6_final.gds doc/logic_layout.png
