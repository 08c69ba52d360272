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

.PHONY: all build sim test signoff clean layout drc lvs pex gec gec-bench gec-reset gec-model flow

all: build

build: build/dither/dither.spice build/layout/mdac.gds build/extracted/mdac-merged.spice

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

# MDAC core layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/mdac.gds

build/layout/mdac.gds: layout/mdac.tcl layout/draw.tcl layout/extblock.py
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac.tcl > build/layout/magic.log 2>&1
	@test -f $@ || { tail -5 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Magic writes every finger as a device of its own; the benches simulate the same
# extraction with parallel fingers merged, which signoff matches against the schematic.
build/extracted/mdac.spice: build/layout/mdac.gds signoff/mdac.toml
	signoff extract signoff/mdac.toml mdac

build/extracted/mdac-merged.spice: build/extracted/mdac.spice layout/merge.py
	$(PYTHON) layout/merge.py $< $@

doc/mdac-layout.png: build/layout/mdac.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 700

drc lvs pex: layout
	signoff run signoff/mdac.toml --only $@

# GEC LOGIC AND MODEL
# Each target compiles afresh into the run's own folder, so that runs share no files.
GEC_OUT ?= $(or $(SIGNOFF_DIR),build/gec)
GEC_RTL := rtl/dither_lfsr.sv rtl/gec.sv
MODEL_ARGS ?=

gec: gec-bench gec-reset gec-model

gec-bench:
	@mkdir -p $(GEC_OUT)
	iverilog -g2012 -o $(GEC_OUT)/gec_tb.vvp $(GEC_RTL) model/stage.sv benches/gec_tb.sv
	vvp -n $(GEC_OUT)/gec_tb.vvp

gec-reset:
	@mkdir -p $(GEC_OUT)
	iverilog -g2012 -o $(GEC_OUT)/reset_tb.vvp $(GEC_RTL) benches/reset_tb.sv
	vvp -n $(GEC_OUT)/reset_tb.vvp

# The model top with its defaults: 2^22 converging samples, then the recorded window.
gec-model:
	@mkdir -p $(GEC_OUT)
	iverilog -g2012 -o $(GEC_OUT)/model_tb.vvp $(GEC_RTL) model/stage.sv benches/model_tb.sv
	vvp -n $(GEC_OUT)/model_tb.vvp +out=$(GEC_OUT)/model_window.txt $(MODEL_ARGS)

# The GEC logic through the stock OpenROAD flow, outputs under build/flow
flow:
	sh flow/run.sh

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/keivo.toml -j $(JOBS)

# Datasheet from the last signoff runs of keivo and keivo_hot; RUN names that run in the text
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo "RUN must name the signoff run, for example RUN='the CI run of 1a2b3c4'"; exit 2; }
	$(PYTHON) doc/datasheet.py build/signoff/keivo build/signoff/keivo_hot --run "$(RUN)"

# Crossed corners, run once outside CI and recorded in the crossed-corners note
.PHONY: crossed
crossed: build
	signoff sim signoff/crossed/keivo-crossed.toml thresholds loop noise otacm startup --out build/crossed -j $(JOBS)

clean:
	rm -rf build
