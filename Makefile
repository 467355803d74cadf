PDK_ROOT ?= /opt/pdk
VENV := $(CURDIR)/build/venv
export PDK_ROOT
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all typical test clean
all: $(VENV)/ready logic layout

include rtl/logic.mk
include layout/layout.mk
include sizing/sizing.mk

# python packages of the measurement code and its tests
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at the typical corner
typical: all
	signoff sim signoff/simmer_wake.toml sparam noise branch_noise bias bias_reference headroom reference_detector supply wake wake_late iip3 envelope model logic flow --corner tt

# tests of the measurement code and the whole sign-off of both configurations
# each runs even when another fails, so that one CI run shows every verdict
# pytest and the core's sign-off, whose DRC and LVS take one core each, run beside
# the whole sign-off, and their output follows it
test: all
	python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run -j 2 signoff/lna_core.toml > build/lna_core.log 2>&1 & core=$$!; \
	signoff run signoff/simmer_wake.toml; whole=$$?; \
	wait $$core; core=$$?; cat build/lna_core.log; \
	wait $$tests; unit=$$?; cat build/pytest.log; \
	exit $$(( unit | core | whole ))

clean:
	rm -rf build

# longer runs outside CI: the wake bench with fast charge on and off at tt and
# ss_cold, and each block's shortest bench at the crossings of the ranges
.PHONY: wake-compare crossings
wake-compare: all
	signoff sim benches/crossings.toml wake wake_off --corner tt,ss_cold -j 4 --out build/runs/wake_compare

# the wake bench at tt and ss_cold for every fast-charge count, en placed as in the wake
# bench, and for the default count at four times of en against the clock's rising edge at
# 109.875 ns: 1 ns before it, 1 ns after it, 8 ns before it, and just after the clock falls;
# counts below the minimum wait 256 cycles for ready
# make -j 2 wake-counts keeps eight ngspice runs going
WAKE_COUNTS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
WAKE_PHASES := 108.375n 110.375n 101.375n 126n
.PHONY: wake-counts
wake-counts: $(addprefix wake-count-,$(WAKE_COUNTS)) $(addprefix wake-phase-,$(WAKE_PHASES))

wake-count-%: all
	signoff sim benches/counts.toml wake_count -D count=$* $(if $(filter 1,$*),-D stop=9u) \
		--corner tt,ss_cold -j 2 --out build/runs/wake_counts/count_$*

wake-phase-%: all
	signoff sim benches/counts.toml wake_phase -D enable=$* --corner tt,ss_cold -j 2 \
		--out build/runs/wake_counts/enable_$*

# the envelope model fitted at typical, then a listen sequence: one 802.15.4 symbol
# (16 us) of settled gain every millisecond, 10,000 windows
LISTEN_INTERVAL ?= 1e-3
LISTEN_WINDOW ?= 16e-6
LISTEN_COUNT ?= 10000
.PHONY: listen
listen: all
	signoff sim signoff/simmer_wake.toml envelope --corner tt --out build/runs/envelope
	python3 -m simmer.model listen build/runs/envelope/spec/envelope/tt/model_parameters.json \
		--interval $(LISTEN_INTERVAL) --window $(LISTEN_WINDOW) --count $(LISTEN_COUNT) | tee build/runs/listen.txt

crossings: all
	signoff sim benches/crossings.toml sparam noise bias bias_reference headroom --samples 0 \
		--corner ss_cold,ff_hot_low,ss_cold_bcs,ff_cold_wcs,fs_cold,sf_hot -j 4 --out build/runs/crossings

# doc/datasheet.md, its plots and the README's results from the runs that make test,
# make wake-compare, make wake-counts and make reference-limits leave, which it does
# not rerun; the runs' commit is taken to be the checkout's unless DATASHEET_OPTIONS
# gives others, as in DATASHEET_OPTIONS="--whole DIR --core DIR --runs DIR --commit X"
DATASHEET_OPTIONS ?=
.PHONY: datasheet
datasheet: $(VENV)/ready
	python3 doc/datasheet.py $(DATASHEET_OPTIONS)

# the clock line at rfout after ready from a full transient at a 20 ps step, at tt,
# beside the same run's line through the .ac transfer
.PHONY: supply-line
supply-line: all
	mkdir -p build/runs
	signoff sim benches/supply_line.toml supply_line --corner tt --out build/runs/supply_line > build/runs/supply_line.txt; \
	status=$$?; cat build/runs/supply_line.txt; exit $$status

# the reference's rise in both shapes over a list of lengths, at the lowest-trip crossing
# and the lowest-trip corner, with en placed so that the later trip just catches an edge;
# the datasheet's rise limits come from these runs
LINEAR_LENGTHS ?= 0.1u,0.15u,0.2u,0.25u,0.3u,0.4u,0.5u,0.7u,1u,2u
FIRST_ORDER_LENGTHS ?= 0.02u,0.03u,0.04u,0.05u,0.07u,0.1u,0.2u,0.3u,0.5u,1u
.PHONY: reference-limits
reference-limits: all
	signoff sim benches/reference_limits.toml reference_sweep -D shape=linear -D lengths=$(LINEAR_LENGTHS) \
		--corner sf_hot,ff_hot -j 2 --out build/runs/reference_limits/linear
	signoff sim benches/reference_limits.toml reference_sweep -D shape=first_order -D lengths=$(FIRST_ORDER_LENGTHS) \
		--corner sf_hot,ff_hot -j 2 --out build/runs/reference_limits/first_order
