SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAP_RUN := build/signoff/ulumap.sim.map/spec/map/tt

.PHONY: all map check test signoff clean

all: map

map:
	signoff sim signoff/ulumap.toml map --corner tt --samples 0
	python3 -m ulumap.plots returnmap $(MAP_RUN)/samples.txt doc/figures/return_map.png

test:
	python3 -m pytest -q tests

signoff:
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
