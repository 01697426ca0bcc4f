# munsdm: build and check.
#   make          the main job: the whole modulator on transistors at typical (ramp bench),
#                 printing its progress while it runs and its figures at the end
#   make test     the measurement code's tests, then the whole sign-off (signoff run)
#   make rtl      the sequencer: Icarus image for d_cosim, and its kit-gate netlist
#   make layout   the drawn blocks (layout/Makefile: Magic scripts, GDS under build/layout/)
#   make bench B=name [C=corner]   one bench at one corner while designing
#   make crossings   each block's shortest bench at the crossed corners of signoff/crossings.toml
#                    (outside CI, run once; results recorded in doc/crossings.md)
#   make model-check the model fitted at typical and trimmed: eps inside the usable window
#   make plots       the datasheet's model plots from the sign-off's model run at tt (needs
#                    matplotlib; outside CI)
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/munsdm.toml
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
C ?= tt
export TMPDIR ?= /tmp

.PHONY: all rtl layout test pytest signoff bench crossings model-check plots clean
# The main job runs the tt ramp alone (no mismatch samples) in the background and prints how far
# its transient has got (the progress line that the benches' sequencer prints every 13 clocks,
# benches/seq_bench.sv), then the bench's figures.
MAIN_OUT := build/main
all: rtl
	@rm -rf $(MAIN_OUT); \
	signoff sim $(CONFIG) ramp --corner tt --samples 0 --out $(MAIN_OUT) -j 1 > $(MAIN_OUT).log 2>&1 & pid=$$!; \
	log=$(MAIN_OUT)/spec/ramp/tt/run.log; last=""; \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 20; \
	  p=$$( [ -f $$log ] && grep -o 'progress: [0-9.]* us simulated' $$log | tail -1 ); \
	  [ -n "$$p" ] && [ "$$p" != "$$last" ] && echo "ramp at tt, $$p of 163 us ($$SECONDS s)"; last=$$p; \
	done; \
	wait $$pid; rc=$$?; cat $(MAIN_OUT).log; exit $$rc

rtl: build/rtl/munsdm_seq.vvp build/rtl/munsdm_seq_bench.vvp build/rtl/munsdm_seq_gates.spice

build/rtl/munsdm_seq.vvp: rtl/munsdm_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the transistor benches' sequencer: munsdm_seq with a progress line (benches/seq_bench.sv)
build/rtl/munsdm_seq_bench.vvp: benches/seq_bench.sv rtl/munsdm_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s munsdm_seq_bench -o $@ $^

build/rtl/munsdm_seq.json: rtl/munsdm_seq.sv flow/seq_synth.tcl
	mkdir -p build/rtl
	yosys -q -c flow/seq_synth.tcl

build/rtl/munsdm_seq_gates.spice: build/rtl/munsdm_seq.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< munsdm_seq $(KIT_SPICE) $@

layout:
	$(MAKE) -f layout/Makefile layout

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn blocks alone (DRC, LVS, extraction, their rows, the planted layout fault), then the
# whole macro; each runs, and any failing fails
signoff: rtl layout
	rc=0; for c in signoff/rescap.toml signoff/ota.toml $(CONFIG); do signoff run $$c || rc=1; done; exit $$rc

bench: rtl
	signoff sim $(CONFIG) $(B) --corner $(C)

crossings: rtl
	signoff sim signoff/crossings.toml ota startup quant step hold --out build/crossings -j $(or $(J),4)

model-check:
	$(PYTHON) -m model.check

# the model at tt as the sign-off fitted it (its parameters and picked code from the model
# command's run folder)
MODEL_TT := build/signoff/munsdm/spec/model/tt
plots:
	code=$$(sed -n 's/^code = //p' $(MODEL_TT)/command.log); \
	$(PYTHON) tools/plot_spectrum.py doc/spectrum_tt.png --params $(MODEL_TT)/params.txt --code $$code && \
	$(PYTHON) tools/plot_sndr_level.py doc/sndr_level_tt.png --params $(MODEL_TT)/params.txt --code $$code && \
	$(PYTHON) tools/plot_eps_code.py doc/eps_code_tt.png --params $(MODEL_TT)/params.txt \
	  --measured build/signoff/munsdm/spec/trim/tt/post.log --measured-source schematic

clean:
	rm -rf build
