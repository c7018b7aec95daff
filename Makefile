# Vukka: rules.py -> cells/*.py -> draw -> verify (DRC, LVS) -> reports
PY ?= python3
JOBS ?= $(shell nproc)

.PHONY: setup all draw verify report test clean

setup:
	$(PY) -m pip install -q -e '.[test]'

all: setup verify

draw:
	vukka draw --all

verify:
	vukka verify --all -j $(JOBS)

report:
	vukka verify --all -j $(JOBS) --report
	vukka compare -c tt,ss

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build
