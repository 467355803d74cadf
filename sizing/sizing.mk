SIZING_PARTICLES ?= 16
SIZING_ITERATIONS ?= 12
SIZING_SEED ?= 1
SIZING_WORKERS ?= 6

.PHONY: size

# particle swarm sizing at the typical and ss_cold corners, recorded for review
size: $(VENV)/ready
	python3 -m sizing run --particles $(SIZING_PARTICLES) --iterations $(SIZING_ITERATIONS) \
		--seed $(SIZING_SEED) --workers $(SIZING_WORKERS) --record sizing/record.json
