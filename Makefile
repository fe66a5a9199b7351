SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all channel inject layout layout-plot centroid test test-rtl test-bench test-layout signoff clean

all: channel

include rtl/cosim.mk
include crossings/crossings.mk

channel: cosim
	signoff sim signoff/kamfe.toml channel --corner tt

inject:
	signoff sim signoff/kamfe.toml inject --corner tt

PDK_ROOT ?= /opt/pdk
PYTHON   ?= $(or $(PYTHON_EXE),python3)

# The drawn core, built into build/layout and never committed.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kamfe_core.py

centroid: layout
	$(PYTHON) layout/centroid.py build/layout/kamfe_core.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/kamfe_core.gds doc/kamfe_core_layout.png

test: test-rtl test-bench test-layout centroid cosim signoff

test-rtl:
	bash tests/rtl/run.sh

test-bench:
	python3 -m unittest discover -s tests/bench -v

test-layout:
	$(PYTHON) -m unittest discover -s tests/layout -v

# Each configuration runs whole; SIGNOFF OPEN exits 0, SIGNOFF FAIL stops the run.
signoff: cosim layout
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
