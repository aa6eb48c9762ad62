# reudsm: build the leaf-cell netlists from their schematics, run benches and sign off.
#   make typ                 the whole modulator at typical; prints the bitstream density
#   make test                netlists, then `signoff run` whole on each configuration in signoff/
#   make bench B=quant C=ss_cold   one bench at one corner (C defaults to tt)
#   make netlists            xschem netlists of every leaf cell into build/cells/
#   make plots               the datasheet's PNG plots from the runs of make test (needs matplotlib)
#   make tables              the datasheet's table of figures by corner from the last make test

CELLS   := ota1 ota2 strongarm srlatch clkgen dacsel bootsw bias
SCH     := $(CELLS:%=cells/%.sch)
NET     := $(CELLS:%=build/cells/%.spice)
XRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
C       ?= tt

.PHONY: all netlists typ test bench plots tables clean

all: netlists

netlists: $(NET)

# xschem comments out the top cell's .subckt and .ends; they are restored so that the
# levels above (netlists/) can instantiate the cell by name.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XRC) -o build/cells -N $*.raw $<
	@grep -q "IS MISSING" build/cells/$*.raw && { grep "IS MISSING" build/cells/$*.raw; exit 1; } || true
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/cells/$*.raw > $@

typ: netlists
	signoff sim signoff/reudsm.toml mod --corner tt | tee build/typ.log
	@grep -o "density=[0-9.eE+-]*" build/typ.log | head -1

bench: netlists
	signoff sim signoff/reudsm.toml $(B) --corner $(C)

test: netlists
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

plots:
	python3 doc/plots.py

tables:
	python3 doc/tables.py

clean:
	rm -rf build
