# hatchmeter

SPEC ?= specs/odometer_3v3.toml
OUT ?= build/odometer
VENV ?= build/venv
PYTHON = $(VENV)/bin/python
HATCHMETER = $(PYTHON) -m hatchmeter

.PHONY: odometer views size test signoff lock clean

odometer: views

# install the package and pytest into a build-local environment
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $@

size: $(VENV)/.installed
	$(HATCHMETER) size $(SPEC) --out $(OUT)

views: size
	$(HATCHMETER) emit $(OUT) --views spice,gds,lef

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q

signoff: odometer
	signoff run signoff/odometer.toml

# refresh the locked limits after the lock changes
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
