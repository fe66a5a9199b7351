SIGNOFF_CONFIG := signoff/kamfe.toml

.PHONY: all inject test test-rtl signoff clean

all: inject

include rtl/cosim.mk

inject:
	signoff sim $(SIGNOFF_CONFIG) inject --corner tt

test: test-rtl cosim signoff

test-rtl:
	bash tests/rtl/run.sh

signoff:
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build spec
