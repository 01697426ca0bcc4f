# munsdm: build and check.
#   make          the main job: the whole modulator on transistors at typical (ramp bench),
#                 printing its figures
#   make test     the measurement code's tests, then the whole sign-off (signoff run)
#   make rtl      the sequencer: Icarus image for d_cosim, and its kit-gate netlist
#   make bench B=name [C=corner]   one bench at one corner while designing
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/munsdm.toml
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
C ?= tt
export TMPDIR ?= /tmp

.PHONY: all rtl test pytest signoff bench clean
all: rtl
	signoff sim $(CONFIG) ramp --corner tt

rtl: build/rtl/munsdm_seq.vvp build/rtl/munsdm_seq_gates.spice

build/rtl/munsdm_seq.vvp: rtl/munsdm_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/munsdm_seq.json: rtl/munsdm_seq.sv flow/seq_synth.tcl
	mkdir -p build/rtl
	yosys -q -c flow/seq_synth.tcl

build/rtl/munsdm_seq_gates.spice: build/rtl/munsdm_seq.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< munsdm_seq $(KIT_SPICE) $@

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

bench: rtl
	signoff sim $(CONFIG) $(B) --corner $(C)

clean:
	rm -rf build
