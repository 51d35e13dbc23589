# skilo build and benches
CORNER ?= tt
BLOCK ?= vco
CONFIG := signoff/skilo.toml
BLOCKS := vco bank pump pfd mmd ldo buf

export TMPDIR := /tmp

include $(wildcard mk/*.mk)

.PHONY: build loop model bench test netlist osdi budget bank-gds datasheet signoff

build: cosim osdi netlist

osdi: build/osdi/lo.osdi

build/osdi/lo.osdi: model/lo.va
	mkdir -p build/osdi
	openvaf $< -o $@

netlist: build/netlist/skilo.spice

build/netlist/skilo.spice: xschem/skilo.sch $(wildcard xschem/*.sym)
	tclsh scripts/netlist.tcl xschem/skilo.sch $@

loop: netlist
	signoff sim $(CONFIG) loop --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

bench:
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; *) echo "BLOCK must be one of $(BLOCKS)"; exit 2;; esac
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

budget bank-gds datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
