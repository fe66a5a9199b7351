# Crossings of the corners, run once outside CI and recorded in doc/crossings.rst

CROSSINGS        := slow_cold,fast_hot_low_supply,slow_passives_bcs,fast_passives_wcs
CROSSING_BENCHES ?= inject disc cosim bias amplifiers_ac amplifiers_trim chain restorer cspa gain swing
CROSSING_JOBS    ?= 2

.PHONY: crossings

crossings: cosim
	signoff sim crossings/kamfe.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings
