# ----------------------------------------------------------------------------
# Makefile  oscascodegrid library build, tests and sign-off
# ----------------------------------------------------------------------------

MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF  ?= signoff
BUILD    := build

# central cells first, so that a fault there shows first
CELLS    := dcvs_and2_1 dcvs_xor2_1 dcvs_ao21_1 dcvs_s2d_1 dcvs_conb_1 dcvs_tap_1

GENERATOR := gen.tcl cells/library.tcl tcl/make_cell.tcl $(wildcard tcl/dcvs/*.tcl)

GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
FREE_GDS := $(CELLS:%=$(BUILD)/free/gds/%.gds)

.PHONY: all cells free views check test signoff clean
.DELETE_ON_ERROR:

all: cells free

cells: $(GDS)

free: $(FREE_GDS)

$(BUILD)/gds/%.gds: $(GENERATOR)
	@mkdir -p $(BUILD)/logs
	DCVS_CELL=$* DCVS_OUT=$(BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    tcl/make_cell.tcl > $(BUILD)/logs/$*.log 2>&1 || { tail -20 $(BUILD)/logs/$*.log; exit 1; }

$(BUILD)/free/gds/%.gds: $(GENERATOR)
	@mkdir -p $(BUILD)/logs
	DCVS_CELL=$* DCVS_OUT=$(BUILD)/free DCVS_FREE=1 $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    tcl/make_cell.tcl > $(BUILD)/logs/$*.free.log 2>&1 || { tail -20 $(BUILD)/logs/$*.free.log; exit 1; }

# committed LEF from the built layout; sign-off's rebuilt check holds them equal
views: cells
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/

check:
	tests/run

test:
	bash .ci/run

signoff: cells
	$(SIGNOFF) run signoff/dcvs.toml

clean:
	rm -rf $(BUILD)
