# ----------------------------------------------------------------------------
# Makefile  oscascodegrid library build, tests and sign-off
# ----------------------------------------------------------------------------

MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF  ?= signoff
BUILD    ?= build

# central cells first, so that a fault there shows first
CELLS    ?= dcvs_and2_1 dcvs_xor2_1 dcvs_ao21_1 dcvs_s2d_1 dcvs_conb_1 dcvs_tap_1 \
            dcvs_and2_2 dcvs_xor2_2 dcvs_ao21_2 dcvs_s2d_2 \
            dcvs_and2_4 dcvs_xor2_4 dcvs_ao21_4 dcvs_s2d_4 \
            dcvs_maj3_1 dcvs_maj3_2 dcvs_maj3_4 \
            dcvs_fill_1 dcvs_fill_2 dcvs_fill_4
CORNERS  ?= tt ss

GENERATOR := gen.tcl cells/library.tcl tcl/make_cell.tcl $(wildcard tcl/dcvs/*.tcl)
CHAR      := $(wildcard char/*.tcl)

# cells with devices, extracted; those with inputs, characterised
EXTRACTED := $(filter-out dcvs_tap_% dcvs_fill_%,$(CELLS))
LOGIC     := $(filter-out dcvs_conb_%,$(EXTRACTED))
LIB_tt    := oscascodegrid__tt_025C_1v80
LIB_ss    := oscascodegrid__ss_100C_1v60
LIBS      := $(foreach corner,$(CORNERS),$(LIB_$(corner)))

GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
FREE_GDS := $(CELLS:%=$(BUILD)/free/gds/%.gds)

.PHONY: all cells free extract lib verilog bench char-bench views compare area audit audit-routed study block route sta check test signoff signoff-free clean
.DELETE_ON_ERROR:

all: cells free lib verilog route

cells: $(GDS)

free: $(FREE_GDS)

$(BUILD)/gds/%.gds: $(GENERATOR)
	@mkdir -p $(BUILD)/logs
	DCVS_CELL=$* DCVS_OUT=$(BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    tcl/make_cell.tcl > $(BUILD)/logs/$*.log 2>&1 || { tail -20 $(BUILD)/logs/$*.log; exit 1; }

# a free build goes into the free/ folder of its output
$(BUILD)/free/gds/%.gds: $(GENERATOR)
	@mkdir -p $(BUILD)/logs
	DCVS_CELL=$* DCVS_OUT=$(BUILD) DCVS_FREE=1 $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    tcl/make_cell.tcl > $(BUILD)/logs/$*.free.log 2>&1 || { tail -20 $(BUILD)/logs/$*.free.log; exit 1; }

# Netlists with parasitics, from sign-off's own extraction. Each cell keeps
# its own report folder, because sign-off empties the folder it reports to.
extract: $(EXTRACTED:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/%.cdl
	$(SIGNOFF) extract -D build=$(BUILD) --to $(BUILD)/extracted --out $(BUILD)/signoff/extract/$* \
	    signoff/dcvs.toml $* > $(BUILD)/logs/$*.extract.log 2>&1 \
	    || { tail -20 $(BUILD)/logs/$*.extract.log; exit 1; }

# Liberty at each corner in one ngspice session; make -j runs the corners
# side by side
lib: $(LIBS:%=$(BUILD)/lib/%.lib)

define corner_lib
$(BUILD)/lib/$(LIB_$(1)).lib: $(EXTRACTED:%=$(BUILD)/extracted/%.spice) $(CHAR) $(CELLS:%=lef/%.lef)
	@mkdir -p $(BUILD)/lib
	DCVS_BUILD=$(BUILD) tclsh char/char.tcl $(1) $(BUILD)/lib $(LOGIC)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_lib,$(corner))))

# time of the sessions at both corners, for the library and for a deck of
# the first release's size; outside CI
char-bench: extract
	DCVS_BUILD=$(BUILD) tclsh char/bench.tcl

# models with specify delays from the typical Liberty file
verilog: $(BUILD)/lib/oscascodegrid__tt_025C_1v80.lib $(wildcard verilog/*.v)
	tclsh char/verilog.tcl $< verilog $(BUILD)/verilog

# the balance bench deck, generated from the cell descriptions
bench:
	tclsh char/write_bench.tcl

# comparison with sky130_fd_sc_hd and the datasheets, outside CI; BEFORE
# names a commit whose cells run beside the present ones
BEFORE ?=
compare: extract
	tclsh char/compare.tcl $(BEFORE)

# committed views from the build; sign-off's rebuilt check holds them equal
views: cells lib verilog
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/
	cp $(LIBS:%=$(BUILD)/lib/%.lib) lib/
	cp $(BUILD)/verilog/*.v verilog/

check:
	tests/run

test:
	bash .ci/run

signoff: all
	$(SIGNOFF) run signoff/dcvs.toml

# the free library on the drawn checks, from the same file
signoff-free: free
	$(SIGNOFF) run signoff/dcvs.toml -D build=$(BUILD)/free -D views=$(BUILD)/free/lef -D tag=-free \
	    --only drc,abutment,lvs,pex,lef

# every licon and mcon of the gridded cells on the default grid; it reads
# the GDS as it stands, without building it first
GRID := 0.24 0.37 0 0 0.05
audit:
	@status=0; for cell in $(CELLS); do \
	    out=$$($${PYTHON_EXE:-python3} audit/grid_audit.py $(BUILD)/gds/$$cell.gds $(GRID) 2>&1) || status=1; \
	    echo "$$cell: $$(printf '%s\n' "$$out" | tr '\n' ' ')"; \
	done; exit $$status

# the adder block's netlist and its 256-pair simulation with the models
block: $(BUILD)/block/adder4.v
	block/simulate.sh $(BUILD)/block/adder4.v $(BUILD)/block/pairs.vh $(BUILD)/block/sim

$(BUILD)/block/adder4.v: block/adder.tcl char/cells.tcl signoff/dcvs.toml
	tclsh block/adder.tcl $(BUILD)/block

# the block placed and routed by OpenROAD-flow-scripts on the project's
# platform; the flow reads the committed views and the built GDS
FLOW_HOME ?= /opt/orfs/flow
ROUTED    := $(BUILD)/block/orfs/results/dcvs/adder4/base
route: $(ROUTED)/6_final.gds

$(ROUTED)/6_final.gds: $(BUILD)/block/adder4.v $(wildcard block/*.mk block/*.sdc block/platform/*) \
                       $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=lef/%.lef) lib/oscascodegrid__tt_025C_1v80.lib
	rm -rf $(BUILD)/block/orfs
	mkdir -p $(BUILD)/block/orfs
	cd $(BUILD)/block/orfs && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL DCVS_ROOT=$(CURDIR) \
	    $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/$(BUILD)/block/orfs NUM_CORES=$$(nproc) > $(CURDIR)/$(BUILD)/logs/route.log 2>&1 \
	    || { tail -30 $(CURDIR)/$(BUILD)/logs/route.log; exit 1; }
	block/check_routed.sh $(ROUTED)/6_final.def $(BUILD)/block/adder4.v

# worst path of the written block at both corners, from the Liberty files
sta: $(BUILD)/block/adder4.v
	sta -no_splash -exit block/sta.tcl

# contact pitch histograms of the free cells and the kit, and the pair
# that -grid auto takes (tcl/dcvs/grid_auto.tcl)
study: free
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) tcl/make_study.tcl

# the routed block: its cells' contacts must hold, and the router's mcons
# off the grid are counted; the audit's own exit status is the target's
audit-routed: route
	@out=$$($${PYTHON_EXE:-python3} audit/grid_audit.py $(ROUTED)/6_final.gds $(GRID) --split 2>&1); status=$$?; \
	    printf '%s\n' "$$out" | grep -E "^(cells|router): (grid audit|[0-9]+ mcons)|^grid audit:"; exit $$status

# gridded and free width, area and ratio of every cell
area: cells free
	$${PYTHON_EXE:-python3} audit/area.py $(BUILD)/lef $(BUILD)/free/lef $(CELLS)

clean:
	rm -rf $(BUILD)
