PYTHON ?= python3
CONFIG := signoff/karbiquad.toml
CORNER ?= tt
BENCH ?= trim

.PHONY: all setup demo test sim signoff layout picture crossings osc-crossings records loop-yield datasheet clean

all: demo

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

demo: setup layout
	for cell in kbq_vdba1 kbq_vdba2 kbq_outbuf kbq_dac; do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	PYTHONPATH=.:benches $(PYTHON) benches/demo.py

test: setup
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout:
	for script in layout/kbq_*.py; do $(PYTHON) $$script || exit 1; done

picture: layout
	$(PYTHON) layout/picture.py

signoff: layout
	signoff run $(CONFIG)

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	sed -n 's/^name = "\(.*\)"/\1/p' crossings/karbiquad.toml | xargs -P4 -I{} sh -c \
		'signoff sim crossings/karbiquad.toml $(or $(BENCHES),vdba offstate edges trim) -j 1 \
		--corner {} --out build/crossings/{} > build/crossings/{}.log 2>&1'; \
	status=$$?; tail -n +1 build/crossings/*.log; exit $$status

# the calibration oscillator at codes 0, 64 and 127 over process, passives, supply and
# temperature, outside CI: 54 runs of 6 to 12 minutes each
osc-crossings: layout
	signoff sim crossings/osc.toml grid --corner ss_rc_low,ss_rc_high,tt_rc_low,tt_rc_high,ff_rc_low,ff_rc_high \
		--at vdd=1.62,1.8,1.98 --at temp=-20,27,85 -j $(or $(CORES),4) --out build/osc_crossings

# the model bench at the seven crossings, for the datasheet's tuning record
records:
	$(MAKE) crossings BENCHES=model

# the tuning loop on 30 mismatch samples at the two range-end crossings, outside CI: about
# 23 minutes a run, so some 23 CPU-hours in all
loop-yield: layout
	signoff sim crossings/loop.toml tune --samples 30 --corner ff_rc_high_hot,ss_rc_low_cold \
		-j $(or $(CORES),4) --out build/loop_yield

# needs build/signoff from `make signoff` (and the kbq_vdba1 sign-off) and `make records`
datasheet:
	@test -n "$(RUN)" -a -n "$(RECORDS_RUN)" || \
		{ echo "name the runs: make datasheet RUN='...' RECORDS_RUN='...'" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --records-run "$(RECORDS_RUN)"

clean:
	rm -rf build .pytest_cache
