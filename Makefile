PDK_ROOT ?= /opt/pdk
VENV := $(CURDIR)/build/venv
export PDK_ROOT
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all typical test clean
all: $(VENV)/ready logic

include rtl/logic.mk

# python packages of the measurement code and its tests
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at the typical corner
typical: all
	signoff sim signoff/simmer_wake.toml sparam noise supply wake iip3 --corner tt

# tests of the measurement code, then the whole sign-off
test: all
	python3 -m pytest -q tests
	signoff run signoff/simmer_wake.toml

clean:
	rm -rf build
