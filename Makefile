# noatak-clock

CORNER ?= tt
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export TMPDIR := /tmp

.PHONY: all venv cosim loop blocks bench test pytest signoff clean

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

# closed loop on transistors
loop: venv cosim
	$(PY) -m noatak.loop --corner $(CORNER)

# every block bench at one corner
blocks: venv
	$(PY) -m noatak.blocks --corner $(CORNER)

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
