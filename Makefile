# Roltrim build, simulation and sign-off

CONFIG := signoff/roltrim.toml
PYTHON ?= python3

.PHONY: all setup check sim signoff crossings clean

all: rtl syn

include rtl/rtl.mk

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# whole circuit at typical, trimming itself at vos = +-20 mV
sim: setup rtl
	signoff sim $(CONFIG) trim --corner tt --samples 0

# unit tests of the project's own measurement scripts
check: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the supply, temperature and passives ranges;
# writes doc/crossings.md, outside CI
crossings: setup all
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
