SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAP_OUT := build/signoff/ulumap.sim.map
CROSSING_BENCHES := follower_dc follower_ac follower_step bias_start comparator_threshold split_skew clock_gap end_power_on
CORNERS := tt ss_cold ss_hot ff_cold
CROSSING_JOBS ?= 6
SWEEP_JOBS ?= 2
PYTHON_EXE ?= python3

.PHONY: all map layout datasheet cutoffs health flow check test signoff crossings sweep10 clean

all: map

map: layout
	signoff sim signoff/ulumap.toml map --corner tt --samples 0 --out $(MAP_OUT)
	mkdir -p build/figures
	python3 -m ulumap.plots returnmap $(MAP_OUT)/spec/map/tt/samples.txt build/figures/return_map.png

layout:
	$(PYTHON_EXE) layout/ulumap_core.py build/gds/ulumap_core.gds

# the datasheet and its figures, from the build/signoff folder of a sign-off run named by RESULTS and RUN
RESULTS_SPEC = $(RESULTS)/ulumap/spec
datasheet: layout
	@test -n "$(RESULTS)" -a -n "$(RUN)" || { echo 'error: name the run, for example make datasheet RESULTS=build/signoff RUN="the clean-clone .ci/run of commit 0123abc"' >&2; exit 1; }
	@for file in map/tt/samples.txt model/tt/model.json values.csv; do \
	  test -f "$(RESULTS_SPEC)/$$file" || { echo "error: $(RESULTS_SPEC)/$$file is missing" >&2; exit 1; }; done
	python3 -m ulumap.plots returnmap $(RESULTS_SPEC)/map/tt/samples.txt doc/figures/return_map.png
	python3 -m ulumap.plots modelmap $(RESULTS_SPEC)/model/tt/model.json doc/figures/model_return_map.png
	python3 -m ulumap.plots gain $(sort $(wildcard $(RESULTS_SPEC)/follower_dc/*)) doc/figures/follower_gain.png
	python3 -m ulumap.plots step $(addprefix $(RESULTS_SPEC)/follower_step/,$(CORNERS)) doc/figures/follower_step.png
	python3 -m ulumap.plots margin $(addprefix $(RESULTS_SPEC)/follower_ac/,$(CORNERS)) doc/figures/phase_margin.png
	python3 -m ulumap.plots entropy $(RESULTS_SPEC)/values.csv $(RESULTS_SPEC)/model doc/figures/entropy.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/ulumap_core.gds doc/figures/ulumap_core_layout.png
	python3 -m ulumap.datasheet $(RESULTS) --run "$(RUN)"

# the monitor's cutoffs and model stream, from the model runs of a sign-off run
cutoffs:
	@test -n "$(RESULTS)" -a -n "$(RUN)" || { echo 'error: name the run, for example make cutoffs RESULTS=build/signoff RUN="the clean-clone .ci/run of commit 0123abc"' >&2; exit 1; }
	python3 -m ulumap.healthgen $(RESULTS)/ulumap/spec/model --run "$(RUN)"

# the monitor's testbench and its flow, as the sign-off runs them
health:
	sh tests/health/run

flow:
	python3 flow/run

test:
	python3 -m pytest -q tests

signoff: layout
	@echo 'Not met yet or not built yet (signoff/pending):'; sed 's/^/  /' signoff/pending
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# outside the sign-off: short benches and a map run at the crossings of the ranges
crossings: layout
	mkdir -p build/crossings
	python3 -m ulumap.crossings corners crossings/crossings.toml | xargs -P $(CROSSING_JOBS) -n 3 sh -c \
	  '{ signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$0 --samples 0 --at vdd=$$1 --at temp=$$2 -j 1 --out build/crossings/$$0/short; \
	     signoff sim crossings/crossings.toml map --corner $$0 --samples 0 --at vdd=$$1 --at temp=$$2 --at fclk=5e6 -j 1 --out build/crossings/$$0/map; \
	   } > build/crossings/$$0.log 2>&1; true'
	python3 -m ulumap.crossings report crossings/crossings.toml build/crossings doc/crossings.rst

# outside the sign-off: the map with mismatch samples at 10 MHz
sweep10: layout
	mkdir -p build/sweep10
	for corner in $(CORNERS); do echo $$corner; done | xargs -P 4 -I CORNER sh -c \
	  'signoff sim signoff/ulumap.toml map --corner CORNER --samples 4 --at fclk=1e7 -j $(SWEEP_JOBS) --out build/sweep10/CORNER > build/sweep10/CORNER.log 2>&1; true'
	python3 -m ulumap.crossings sweep signoff/ulumap.toml build/sweep10 doc/sweep_10mhz.rst

clean:
	rm -rf build
