# noatak-clock

CORNER ?= tt
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export TMPDIR := /tmp

.PHONY: all venv cosim loop loop-phase loop-substitute loop-profile blocks bench model logic test pytest signoff clean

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

# the whole loop on transistors, phase step then reference step (hours)
loop: venv cosim
	$(PY) -m noatak.loop --whole --corner $(CORNER)

# the whole loop on transistors, phase step alone
loop-phase: venv cosim
	$(PY) -m noatak.loop --whole --phase-only --corner $(CORNER)

# the two-run substitute that CI runs
loop-substitute: venv cosim
	$(PY) -m noatak.loop --corner $(CORNER)

# where the whole loop's CPU time goes, block by block
loop-profile: venv cosim
	$(PY) -m noatak.loop --profile --corner $(CORNER)

# every block bench at one corner
blocks: venv
	$(PY) -m noatak.blocks --corner $(CORNER)

# loop model, as make model STEP=phase
STEP ?= phase
model: venv
	$(PY) -m noatak.model --step $(STEP) --corner $(CORNER)

# control logic under cocotb and the reset test
logic: venv
	$(PY) -m noatak.logic

# one block bench, as make bench B=vco
bench: venv
	$(PY) -m noatak.spice $(B) --corner $(CORNER)

pytest: venv
	$(PY) -m pytest tests -v

signoff: venv cosim
	signoff run signoff/noatak.toml

test: pytest signoff

clean:
	rm -rf build
