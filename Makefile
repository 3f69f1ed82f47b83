PYTHON ?= python3
CONFIG := signoff/karbiquad.toml
CORNER ?= tt
BENCH ?= trim

.PHONY: all setup demo test sim signoff layout clean

all: demo

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

demo: setup
	PYTHONPATH=.:benches $(PYTHON) benches/demo.py

test: setup
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout:
	$(PYTHON) layout/kbq_vdba1.py

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build .pytest_cache
