SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all channel inject test test-rtl test-bench signoff clean

all: channel

include rtl/cosim.mk
include crossings/crossings.mk

channel: cosim
	signoff sim signoff/kamfe.toml channel --corner tt

inject:
	signoff sim signoff/kamfe.toml inject --corner tt

test: test-rtl test-bench cosim signoff

test-rtl:
	bash tests/rtl/run.sh

test-bench:
	python3 -m unittest discover -s tests/bench -v

# Each configuration runs whole; SIGNOFF OPEN exits 0, SIGNOFF FAIL stops the run.
signoff: cosim
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
