# vencol build and checks

PYTHON ?= python3
CONFIG := signoff/vencol.toml
BENCH ?= column
CORNER ?= tt

.PHONY: all rtl lock sim read test signoff check plots crossings clean

all: rtl

# sequencer for ngspice's d_cosim
rtl: build/vencol_seq

build/vencol_seq: rtl/vencol_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# copy the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# one bench at one corner
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole column reading three pixels at typical
read: rtl
	signoff sim $(CONFIG) column --corner tt
	grep -E '^(read|trim):' build/signoff/vencol.sim.column/spec/column/tt/command.log

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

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
