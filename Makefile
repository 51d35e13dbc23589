# skilo build and benches
CORNER ?= tt
BLOCK ?= vco
CONFIG := signoff/skilo.toml
BLOCKS := vco bank pump pfd mmd ldo buf ripple bandwidth

export TMPDIR := /tmp

# Every bench that holds the bank simulates its extracted layout, so each target that
# simulates needs the bank's GDS first.
SIM_INPUTS := bank-gds

include $(wildcard mk/*.mk)

.PHONY: build loop model bench test netlist osdi budget bank-gds datasheet signoff flow

build: cosim osdi netlist bank-gds

osdi: build/osdi/lo.osdi

build/osdi/lo.osdi: model/lo.va
	mkdir -p build/osdi
	openvaf $< -o $@

netlist: build/netlist/skilo.spice

build/netlist/skilo.spice: xschem/skilo.sch $(wildcard xschem/*.sym)
	tclsh scripts/netlist.tcl xschem/skilo.sch $@

loop: $(SIM_INPUTS)
	signoff sim $(CONFIG) loop --corner $(CORNER)

model: $(SIM_INPUTS)
	signoff sim $(CONFIG) model --corner $(CORNER)

bench: $(SIM_INPUTS)
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; *) echo "BLOCK must be one of $(BLOCKS)"; exit 2;; esac
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

test:
	tclsh tests/all.tcl

signoff: $(SIM_INPUTS)
	signoff run $(CONFIG)

bank-gds: build/gds/bank.gds

# Magic exits with 0 after an error in its script and skips the rest, so the
# old layout is removed first and the new one must exist afterwards.
build/gds/bank.gds: scripts/bank_layout.tcl cells/bank.spice
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	test -s $@

# the fit, the bandwidth rows and the jitter budget at one corner, without the settling run and the lock
budget: $(SIM_INPUTS)
	SKILO_MODEL_RUN=budget signoff sim $(CONFIG) model --corner $(CORNER) --out build/budget/$(CORNER)
