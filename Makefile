# keivo first pipeline stage

CORNER ?= tt
RANGE ?= fast
VDD ?=
TEMP ?=
JOBS ?= $(shell nproc)
PYTHON ?= python3

fast_range_fast := 1
fast_range_slow := 0
FAST_RANGE := $(fast_range_$(RANGE))
SIM_TAG := $(CORNER)_$(RANGE)$(if $(VDD),_$(VDD)V)$(if $(TEMP),_$(TEMP)C)
SIM_AT := --at fast_range=$(FAST_RANGE) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all build sim test signoff clean

all: build

build: build/dither/dither.spice

# DITHER SEQUENCE
# The benches take the LFSR's bits from an Icarus run made beforehand, so that no
# rejected time step of ngspice can clock the LFSR twice.
DITHER_CLOCKS := 100

build/rtl/dither_bits.vvp: rtl/dither_lfsr.sv benches/dither_bits.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/dither/bits.txt: build/rtl/dither_bits.vvp
	mkdir -p $(@D)
	vvp -n $< +count=$(DITHER_CLOCKS) +out=$@ > /dev/null

build/dither/dither.spice: build/dither/bits.txt benches/dither_pwl.py
	$(PYTHON) benches/dither_pwl.py $< > $@

# Whole stage in ngspice: full-scale sine in, code, dither and residue out.
sim: build
	@test -n "$(FAST_RANGE)" || { echo "RANGE must be fast or slow"; exit 2; }
	signoff sim signoff/keivo.toml stage --corner $(CORNER) $(SIM_AT) --out build/sim/$(SIM_TAG) -j 1
	@mkdir -p build/sim
	cp build/sim/$(SIM_TAG)/spec/stage/*/conversions.csv build/sim/stage_$(SIM_TAG).csv
	@echo "conversions in build/sim/stage_$(SIM_TAG).csv"

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/keivo.toml -j $(JOBS)

clean:
	rm -rf build
