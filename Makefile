# Vukka: rules.py -> cells/*.py -> draw -> verify (DRC, LVS) -> reports
PY ?= python3
JOBS ?= $(shell nproc)

.PHONY: setup all draw verify report test clean lib datasheet ci-report status release ts-report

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
	vukka margin --all --report

# characterise every cell at tt,ss,ff (build/lib/) and merge into lib/ (committed)
lib:
	vukka lib -c tt,ss,ff -j $(JOBS) --merge

# docs/X.md for every cell (committed); pictures under build/datasheet/
datasheet:
	vukka datasheet --all

test: setup
	$(PY) -m pytest -q

# the brief's full-size test structures in a new run folder; their report as reports/ts.md
ts-report:
	rm -rf build/ts/report
	vukka ts chain --stages 32 | vukka ts array --rows 8 --cols 8 | vukka ts ring --out build/ts/report > build/ts-report.log
	cp build/ts/report/ts.md reports/ts.md

# reports/ci.md: each check of the test run with its count and time
ci-report: test
	$(PY) -m vukka.report ci

# the open list: every row of vukka/brief.py the last test run did not prove
status:
	$(PY) -m vukka.cli status

# tag v<version> and build/release/vukka-<version>.tar.gz; refused while the open list holds a row
release:
	$(PY) -m vukka.cli release

clean:
	rm -rf build
