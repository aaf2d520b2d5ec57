# hatchmeter

SPEC ?= specs/odometer_3v3.toml
OUT ?= build/odometer
TABLES ?= build/tables
VENV ?= build/venv
PYTHON = $(VENV)/bin/python
HATCHMETER = $(PYTHON) -m hatchmeter

.PHONY: odometer tables views size guard-ring test bench-tables signoff lock refresh-views clean

odometer: views

# install the package and pytest into a build-local environment
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $@

# sweep both thick-oxide devices at every corner and temperature; current tables are kept
tables: $(VENV)/.installed
	$(HATCHMETER) tables --devices sg13_hv_nmos,sg13_hv_pmos --out $(TABLES)

size: tables
	$(HATCHMETER) size $(SPEC) --out $(OUT) --tables $(TABLES)

views: size
	$(HATCHMETER) emit $(OUT) --views spice,gds,lef

# prove the guard ring of the built pass_pair is one closed loop
guard-ring: $(VENV)/.installed
	$(HATCHMETER) check-ring $(OUT)/pass_pair.gds --cell pass_pair

# copy the built small views into views/ after a change of spec or generator
refresh-views: views
	mkdir -p views
	cp $(OUT)/design.json $(OUT)/pass_pair.spice $(OUT)/odometer.spice $(OUT)/pass_pair.lef views/

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q

# time the table sweep against a process per length and per point, into doc/benchmarks.rst
bench-tables: $(VENV)/.installed
	$(PYTHON) -m hatchmeter.benchmark

signoff: odometer
	signoff run signoff/odometer.toml

# refresh the locked limits after the lock changes
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
