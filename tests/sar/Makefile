# cocotb benches of the trim SAR in Icarus

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
VENV ?= build/venv

# A relative VENV counts from the project root, wherever make was started
VENV_DIR := $(if $(filter /%,$(VENV)),$(VENV),$(ROOT)/$(VENV))
PYTHON := $(VENV_DIR)/bin/python

.PHONY: bench reset all

bench reset:
	@test -x $(PYTHON) || { echo "error: no Python in $(VENV_DIR), set VENV to a venv with cocotb" >&2; exit 1; }
	@$(PYTHON) $(ROOT)/tests/sar/run.py $@

all: bench reset
