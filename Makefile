# reudsm: build the leaf-cell netlists from their schematics, run benches and sign off.
#   make typ                 the whole modulator at typical; prints the bitstream density
#   make test                netlists, then `signoff run` whole on each configuration in signoff/
#   make bench B=quant C=ss_cold   one bench at one corner (C defaults to tt)
#   make levels              the modulator at +0.6, -0.5 and after overload, beside the ideal loop (outside CI)
#   make netlists            xschem netlists of every leaf cell into build/cells/
#   make plots               the datasheet's PNG plots from the runs of make test (needs matplotlib)
#   make tables              the datasheet's table of figures by corner from the last make test
#   make corners             every bench but mod at the five corners and the crossings; table in build/corners/
#   make mc                  cm, ota_offset, quant_offset with 20 fixed-seed mismatch samples a corner; build/mc/
#   make layout              draw ota1 (layout/ota1.tcl), sign it off (signoff/ota1.toml), rerun int1_ac and int1_step on it

CELLS   := ota1 ota2 strongarm srlatch clkgen dacsel bootsw bias
SCH     := $(CELLS:%=cells/%.sch)
NET     := $(CELLS:%=build/cells/%.spice)
XRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
C       ?= tt
# Python with KLayout's module (the layout's marker layers and plot); the machine sets PYTHON_EXE
PYTHON_EXE ?= python3

.PHONY: all netlists typ test bench levels plots tables corners mc clean layout

all: netlists

netlists: $(NET)

# xschem comments out the top cell's .subckt and .ends; they are restored so that the
# levels above (netlists/) can instantiate the cell by name.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XRC) -o build/cells -N $*.raw $<
	@grep -q "IS MISSING" build/cells/$*.raw && { grep "IS MISSING" build/cells/$*.raw; exit 1; } || true
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/cells/$*.raw > $@

# ota1 drawn by Magic with the kit's generators, then the resistor marker layers that Magic leaves out.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/ota1.gds: layout/ota1.tcl layout/fixres.py
	@mkdir -p build/layout
	OTA1_GDS=build/layout/ota1_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl > build/layout/ota1_magic.log 2>&1 \
	  || { tail -20 build/layout/ota1_magic.log; exit 1; }
	$(PYTHON_EXE) layout/fixres.py build/layout/ota1_magic.gds $@

layout: netlists build/layout/ota1.gds
	signoff run signoff/ota1.toml
	signoff sim signoff/reudsm.toml int1_ac int1_step -j 2 --out build/signoff/ota1_benches

doc/ota1_layout.png: build/layout/ota1.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

typ: netlists build/layout/ota1.gds
	signoff sim signoff/reudsm.toml mod --corner tt | tee build/typ.log
	@grep -o "density=[0-9.eE+-]*" build/typ.log | head -1

bench: netlists build/layout/ota1.gds
	signoff sim signoff/reudsm.toml $(B) --corner $(C)

test: netlists build/layout/ota1.gds
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# The whole modulator at two more input levels (+0.6, -0.5 of full scale) and after 32 clocks at +1.2 (20 % beyond
# full scale), at typical; each density beside the ideal loop's (tools/ideal_loop.py). Outside CI: about 3 runs of mod.
levels: netlists build/layout/ota1.gds
	@mkdir -p build/levels
	signoff sim signoff/reudsm.toml mod --corner tt --at u=0.6,-0.5 --out build/levels/mod -j 2 > build/levels/mod.log 2>&1 & \
	signoff sim signoff/reudsm.toml mod_over --corner tt --out build/levels/over -j 1 > build/levels/over.log 2>&1 & \
	wait
	@cat build/levels/mod.log build/levels/over.log
	@test $$(grep -c "density=" build/levels/mod.log) -eq 2 && grep -q "density=" build/levels/over.log \
	  || { echo "levels: a run gave no density"; exit 1; }
	@for a in "0.6" "-0.5" "0.25 1.2 32"; do python3 tools/ideal_loop.py $$a; done | tee build/levels/ideal.log

plots:
	python3 doc/plots.py

# tools/corners.py: one signoff sim per corner, two at a time (two cores); failures are listed in the tables too
corners: netlists build/layout/ota1.gds
	python3 tools/corners.py corners -j 2

mc: netlists build/layout/ota1.gds
	python3 tools/corners.py mc -j 2 --samples 20

tables:
	python3 doc/tables.py

clean:
	rm -rf build
