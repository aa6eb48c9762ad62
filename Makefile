# reudsm: build the leaf-cell netlists from their schematics, run benches and sign off.
#   make typ                 the whole modulator at typical (the deck alone, bench mod_deck); prints the bitstream density
#   make test                netlists, the SNDR estimator's tests, then `signoff run` whole on each signoff/ config
#   make bench B=quant C=ss_cold   one bench at one corner (C defaults to tt)
#   make levels              the modulator at +0.6, -0.5 and after overload, beside the ideal loop, and the overload's
#                            states beside the model's (outside CI)
#   make netlists            xschem netlists of every leaf cell into build/cells/
#   make plots               the datasheet's PNG plots from the runs of make test (needs matplotlib)
#   make tables              the datasheet's table of figures by corner from the last make test
#   make corners             every bench but mod at the five corners and the crossings; table in build/corners/
#   make mc                  cm, ota_offset, quant_offset with 20 fixed-seed mismatch samples a corner; build/mc/
#   make layout              draw ota1 and ota2 (layout/ota1.tcl), sign both off (signoff/ota1.toml, ota2.toml), rerun
#                            int1_ac, int1_step and int2_ac on them
#   make sndr [C=ss_cold]    the model's fits at a corner (both slow corners by default), then SNDR over 8192 clocks
#   make area                the whole modulator's area: ota1 and ota2 drawn, the rest estimated from device footprints
#   make decim               the sinc3 decimator: synthesis check, then its bench, reset test and OpenROAD flow (signoff sim)
#   make decim-synth OUT=D   rtl/reudsm_decim.sv through yosys (read_slang, synth, check -assert); log and cell count in D
#   make decim-bench OUT=D   benches/decim_tb.sv around model/reudsm_model.sv; prints failures = N (signoff bench decim)
#   make decim-reset OUT=D   benches/decim_reset_tb.sv; prints x_outputs = N (signoff bench decim_reset)
#   make decim-flow OUT=D    flow/run.sh D: ORFS on sg13g2_stdcell, then violations and slack at slow and fast (decim_flow)
#   make words [P='F ...']   tools/dc_words.py: each model file's DC transfer, idle tones, usable band of the words

CELLS   := ota1 ota2 strongarm srlatch clkgen dacsel bootsw bias
SCH     := $(CELLS:%=cells/%.sch)
NET     := $(CELLS:%=build/cells/%.spice)
XRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
C       ?= tt
# Python with KLayout's module (the layout's marker layers and plot); the machine sets PYTHON_EXE
PYTHON_EXE ?= python3

.PHONY: all netlists typ test bench levels plots tables corners mc clean layout sndr area decim decim-synth decim-bench decim-reset decim-flow

all: netlists

netlists: $(NET)

# xschem comments out the top cell's .subckt and .ends; they are restored so that the
# levels above (netlists/) can instantiate the cell by name.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XRC) -o build/cells -N $*.raw $<
	@grep -q "IS MISSING" build/cells/$*.raw && { grep "IS MISSING" build/cells/$*.raw; exit 1; } || true
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/cells/$*.raw > $@

# ota1 and ota2 drawn by Magic with the kit's generators (layout/ota1.tcl, each at its own sizes), then the resistor
# marker layers that Magic leaves out.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OTAS    := ota1 ota2
$(OTAS:%=build/layout/%.gds): build/layout/%.gds: layout/ota1.tcl layout/fixres.py
	@mkdir -p build/layout && rm -f build/layout/$*_magic.gds
	OTA=$* OTA_GDS=build/layout/$*_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl > build/layout/$*_magic.log 2>&1; \
	  test -s build/layout/$*_magic.gds || { tail -20 build/layout/$*_magic.log; exit 1; }
	$(PYTHON_EXE) layout/fixres.py build/layout/$*_magic.gds $@

# Each OTA's extracted netlist as the configurations simulate it: Magic's (signoff extract, on a copy of its analog
# configuration without the `extracted` key, which would hand back this file), parallel fingers merged into m = N
# instances (tools/merge_fingers.py), every capacitor kept.
EXT := $(OTAS:%=build/extracted/%_merged.spice)
$(EXT): build/extracted/%_merged.spice: build/layout/%.gds build/cells/%.spice tools/merge_fingers.py signoff/%.toml
	@mkdir -p build/extracted
	sed '/^extracted = /d' signoff/$*.toml > build/extracted/$*_magic.toml
	signoff extract build/extracted/$*_magic.toml $*
	python3 tools/merge_fingers.py build/extracted/$*.spice $@

# Both OTAs signed off (DRC, LVS, extraction, each one's locked row; ota1's planted layout fault), then the benches
# of their rows in the modulator's configuration on the extracted netlists.
layout: netlists $(EXT)
	signoff run signoff/ota1.toml
	signoff run signoff/ota2.toml
	signoff sim signoff/reudsm.toml int1_ac int1_step int2_ac -j 3 --out build/signoff/ota_benches

$(OTAS:%=doc/%_layout.png): doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

typ: netlists $(EXT)
	signoff sim signoff/reudsm.toml mod_deck --corner tt | tee build/typ.log
	@grep -o "density=[0-9.eE+-]*" build/typ.log | head -1

bench: netlists $(EXT)
	signoff sim signoff/reudsm.toml $(B) --corner $(C)

test: netlists $(EXT)
	python3 -m unittest tests/test_sndr.py
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# The whole modulator at two more input levels (+0.6, -0.5 of full scale; the deck alone) and after 32 clocks at +1.2
# (20 % beyond full scale; mod_over, with the model's fits and its states beside the transistors'), at typical; each
# density beside the ideal loop's (tools/ideal_loop.py). Outside CI: about 3 runs of mod and one set of fits.
OVERLOG := build/levels/over/spec/mod_over/tt/command.log
levels: netlists $(EXT)
	@mkdir -p build/levels
	signoff sim signoff/reudsm.toml mod_deck --corner tt --at u=0.6,-0.5 --out build/levels/mod -j 2 > build/levels/mod.log 2>&1 & \
	signoff sim signoff/reudsm.toml mod_over --corner tt --out build/levels/over -j 1 > build/levels/over.log 2>&1 & \
	wait
	@cat build/levels/mod.log build/levels/over.log
	@test $$(grep -c "density=" build/levels/mod.log) -eq 2 && grep -q "^density = " $(OVERLOG) \
	  || { echo "levels: a run gave no density"; exit 1; }
	@grep -E "^(density|density_model|x[12]_peak_.*|x[12]_rms_pct_fs) = " $(OVERLOG)
	@sed -n '/^states at the end of phase 1/,$$p' $(OVERLOG)
	@for a in "0.6" "-0.5" "0.25 1.2 32"; do python3 tools/ideal_loop.py $$a; done | tee build/levels/ideal.log

plots:
	python3 doc/plots.py

# tools/corners.py: one signoff sim per corner, two at a time (two cores); failures are listed in the tables too
corners: netlists $(EXT)
	python3 tools/corners.py corners -j 2

mc: netlists $(EXT)
	python3 tools/corners.py mc -j 2 --samples 20

tables:
	python3 doc/tables.py

# ---- The decimator (logic). OUT is the work folder: signoff's $SIGNOFF_DIR for its command benches. ----
DECIM_RTL := rtl/reudsm_decim.sv
MODEL_SV  := model/reudsm_model.sv
OUT       ?= build/decim

decim-synth: $(DECIM_RTL)
	@mkdir -p $(OUT)
	@yosys -q -l $(OUT)/synth.log -p 'read_slang $(DECIM_RTL) --top reudsm_decim; synth -top reudsm_decim; check -assert; tee -q -o $(OUT)/synth_stat.txt stat' \
	  || { tail -20 $(OUT)/synth.log; exit 1; }
	@echo "decim-synth: clean, $$(awk '$$2 == "cells" { print $$1; exit }' $(OUT)/synth_stat.txt) generic cells ($(OUT)/synth_stat.txt)"

# A bench's log must end with its figure; a run that stops ($fatal: a stream missing or empty) or prints none fails.
decim-bench: $(DECIM_RTL) $(MODEL_SV) benches/decim_tb.sv
	@mkdir -p $(OUT)
	@iverilog -g2012 -o $(OUT)/decim_tb.vvp -s decim_tb benches/decim_tb.sv $(DECIM_RTL) $(MODEL_SV)
	@vvp -n $(OUT)/decim_tb.vvp +cases=$(CURDIR)/tests/cases > $(OUT)/decim_tb.log 2>&1 || { cat $(OUT)/decim_tb.log; exit 1; }
	@cat $(OUT)/decim_tb.log
	@grep -q "^failures = [0-9]" $(OUT)/decim_tb.log

decim-reset: $(DECIM_RTL) benches/decim_reset_tb.sv
	@mkdir -p $(OUT)
	@iverilog -g2012 -o $(OUT)/decim_reset_tb.vvp -s decim_reset_tb benches/decim_reset_tb.sv $(DECIM_RTL)
	@vvp -n $(OUT)/decim_reset_tb.vvp > $(OUT)/decim_reset_tb.log 2>&1 || { cat $(OUT)/decim_reset_tb.log; exit 1; }
	@cat $(OUT)/decim_reset_tb.log
	@grep -q "^x_outputs = [0-9]" $(OUT)/decim_reset_tb.log

decim-flow: $(DECIM_RTL) flow/config.mk flow/constraint.sdc flow/run.sh
	@bash flow/run.sh $(OUT)

# make decim: the synthesis check, then the three command benches through signoff sim, which prints each figure
# beside its row (failures, x_outputs, route_violations and the four slacks).
decim:
	@rm -rf build/decim && mkdir -p build/decim
	@$(MAKE) -s decim-synth OUT=build/decim/synth
	signoff sim signoff/reudsm.toml decim decim_reset decim_flow --out build/decim/signoff

# make area: tools/area.py (KLayout's module reads both OTAs' GDS for their drawn size)
area: netlists $(OTAS:%=build/layout/%.gds)
	$(PYTHON_EXE) tools/area.py

# make sndr: the model bench (tools/model_bench.py model) at C, or at ss_cold and ss_hot without C.
sndr: netlists $(EXT)
	signoff sim signoff/reudsm.toml model --corner $(if $(filter command line,$(origin C)),$(C),ss_cold,ss_hot) -j 2

# make words: what the power manager reads from the tone mode's words (tools/dc_words.py), one table for each model
# parameter file P (default: those that mod left under build/signoff), the ideal loop's figures beside; the
# bitstream from the model, every word from rtl/reudsm_decim.sv in Icarus. One file: 48 s on 2 cores, 1.5 CPU-minutes.
P ?= $(wildcard build/signoff/reudsm/spec/mod/*/model_params.txt)
.PHONY: words
words: $(DECIM_RTL) $(MODEL_SV) model/model_tb.sv tools/dc_words.py
	@rm -rf build/words && mkdir -p build/words
	python3 tools/dc_words.py --out build/words -j 2 $(P) > build/words/words.log || { cat build/words/words.log; exit 1; }
	@cat build/words/words.log

clean:
	rm -rf build
