SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all channel inject logic reset flow model-params datasheet test-model test-doc layout layout-plot centroid pins mim-area test test-rtl test-bench test-layout signoff clean

all: channel

include rtl/cosim.mk
include crossings/crossings.mk

channel: cosim
	signoff sim signoff/kamfe.toml channel --corner tt

inject:
	signoff sim signoff/kamfe.toml inject --corner tt

logic:
	bash bench/logic/run.sh

reset:
	bash bench/reset/run.sh

flow:
	python3 flow/run.py

# The model's typical parameters, which the logic bench reads, from block runs at tt
model-params: cosim layout
	MODEL_WRITE_TYPICAL=1 signoff sim signoff/kamfe.toml model --corner tt --out build/model-params

PDK_ROOT ?= /opt/pdk
PYTHON   ?= $(or $(PYTHON_EXE),python3)

# The drawn core, built into build/layout and never committed.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kamfe_core.py

centroid: layout
	$(PYTHON) layout/centroid.py build/layout/kamfe_core.gds

pins: layout
	$(PYTHON) layout/pins.py build/layout/kamfe_core.gds

mim-area: layout
	$(PYTHON) layout/mim_area.py build/layout/kamfe_core.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/kamfe_core.gds doc/kamfe_core_layout.png

test: test-rtl test-bench test-layout test-model test-doc centroid pins cosim signoff

test-rtl:
	bash tests/rtl/run.sh

test-bench:
	python3 -m unittest discover -s tests/bench -v

test-model:
	python3 -m unittest discover -s tests/model -v

test-doc:
	python3 -m unittest discover -s tests/doc -v

test-layout:
	$(PYTHON) -m unittest discover -s tests/layout -v

# Each configuration runs whole, and every one runs before a SIGNOFF FAIL fails the target;
# SIGNOFF OPEN exits 0.
signoff: cosim layout
	failed=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || failed=1; done; exit $$failed

# The datasheet's waves, plots and tables; the tables read the last signoff run.
DATASHEET_RUN ?= build/signoff/kamfe

datasheet: cosim layout
	mkdir -p build/dev
	cat signoff/kamfe.toml doc/plots/benches.toml > build/dev/waves.toml
	signoff sim build/dev/waves.toml waves --corner tt,slow,fast -j 2 --out build/datasheet/waves
	signoff sim build/dev/waves.toml waves_noise --corner tt --schematic --out build/datasheet/noise
	signoff sim signoff/kamfe.toml model --corner tt --out build/datasheet/model
	python3 doc/plots/shaper.py build/datasheet/waves doc/kamfe_shaper_output.png
	python3 doc/plots/tail.py build/datasheet/waves doc/kamfe_tail_66fc.png
	python3 doc/plots/noise.py build/datasheet/noise doc/kamfe_noise_spectrum.png
	python3 doc/plots/scurve.py build/datasheet/model doc/kamfe_scurve.png
	python3 doc/plots/tables.py signoff/kamfe.toml $(DATASHEET_RUN) doc/datasheet_tables.rst
	$(PYTHON) layout/plot.py build/layout/kamfe_core.gds doc/kamfe_core_layout.png

clean:
	rm -rf build spec
