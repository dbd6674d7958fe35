# ---------------------------------------------------------------------------
# Makefile     build, benches and tests of bausyn
# ---------------------------------------------------------------------------

SHELL  := /bin/bash
BUILD  := build
CXX    ?= g++
CONFIG := signoff/bausyn.toml

.PHONY: all test clean
all:

include src/build.mk
include rtl/build.mk

clean:
	rm -rf $(BUILD)
