# atrimscfilter build and checks

PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/atrimscfilter.toml
CORNER ?= tt

.PHONY: setup design check-design rtl layout build typical test pytest signoff pending count sim crossings records clean

# Python environment
setup: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Filter design and generated netlists
design: setup
	$(PYTHON) -m atrimscfilter.design

check-design: setup
	$(PYTHON) -m atrimscfilter.design --check

# Calibration search for d_cosim
rtl: build/cal_sar/cal_sar.vvp
build/cal_sar/cal_sar.vvp: rtl/cal_sar.sv scripts/build_sar.sh
	scripts/build_sar.sh

# Drawn half-delay cell
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	$(KLAYOUT) -r layout/half_delay.py

build: setup check-design rtl

# Main job: the whole filter at typical
typical: build layout
	$(SIGNOFF) sim $(CONFIG) multitone --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) tone --corner $(CORNER)

# Tests: product code, then the whole sign-off
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Run every configuration, so that one failure does not hide another
signoff: build layout
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run signoff/half_delay.toml || status=1; \
	$(SIGNOFF) run signoff/bias_crossings.toml || status=1; \
	exit $$status

count:
	python3 scripts/count_devices.py atrimscfilter

# One bench at one corner
BENCH ?= tone
sim: build layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Short benches at the crossings of the ranges, outside CI
CROSSING_JOBS ?= 2
crossings: build layout
	$(PYTHON) scripts/crossings.py --jobs $(CROSSING_JOBS)

# Long records of the real-number model, outside CI
RECORDS ?= doc/records
records: setup
	$(PYTHON) -m atrimscfilter.records $(RECORDS) $(if $(PARAMS),--params $(PARAMS)) $(if $(CAL_TABLE),--cal-table $(CAL_TABLE))

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
