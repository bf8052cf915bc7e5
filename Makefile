# kisym: build the library (GDS from symbolic source, LEF, Liberty, Verilog) and the routed test
# block; run the sign-off tests.  Build output goes to $(BUILD), never into git.
PY     ?= python3
BUILD  ?= build
export TMPDIR ?= /tmp

.PHONY: all setup gds views block test clean

all: setup gds views block

setup:
	$(PY) -m pip install -q -e '.[test]'

gds:
	$(PY) -m kisym gds -o $(BUILD)/gds

# regenerate the committed views (LEF, Liberty at every corner, Verilog) from the built cells
views: gds
	$(PY) -m kisym views -o views --gds $(BUILD)/gds --run $(BUILD)/char

block: gds
	$(PY) -m kisym block -o $(BUILD)/block --gds $(BUILD)/gds

test: setup
	$(PY) -m pytest -q -ra --durations=30 tests

clean:
	rm -rf $(BUILD)
