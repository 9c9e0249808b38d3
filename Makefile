# vencol build and checks

PYTHON ?= python3
CONFIG := signoff/vencol.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= column
CORNER ?= tt

.PHONY: all packages rtl lock sim read test signoff check plots crossings records layout extract clean

all: rtl

# python packages that the benches and tests import
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# sequencer for ngspice's d_cosim
rtl: build/vencol_seq

build/vencol_seq: rtl/vencol_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the drawn core from its script, with the kit's PCells
# The kit's PCell library writes its preprocessed modules under a fixed name in
# TMPDIR and deletes them, so two KLayout runs at once break each other.
layout:
	mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# the drawn core's extraction with its fingers merged, which every bench simulates
extract: layout
	signoff extract -D merged= signoff/vencol_core.toml core
	$(PYTHON) -m vencol.merge build/extracted/core.spice build/merged/core.spice

# copy the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# one bench at one corner
sim: rtl extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole column reading three pixels at typical
read: packages rtl extract
	signoff sim $(CONFIG) column --corner tt
	grep -E '^(read|trim):' build/signoff/vencol.sim.column/spec/column/tt/command.log

test: packages
	$(PYTHON) -m pytest -q tests

# every configuration, each to its own verdict
signoff: rtl extract
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: rtl test signoff

# datasheet plots from the last signoff run
plots:
	$(PYTHON) -m vencol.plots

clean:
	rm -rf build

# block benches at the crossings of the ranges, recorded in sweeps/crossings.md
crossings: rtl
	signoff run sweeps/crossings.toml || true
	cp build/signoff/crossings/spec/table.md sweeps/crossings.md

# tint 40, 42 and 43 and the halved tolerance at typical, recorded in sweeps/records.log
records: rtl extract
	signoff sim sweeps/records.toml tint ramp_half substrate_half trim_low trim_high --corner tt > sweeps/records.log 2>&1 || true
