# ============================================================================
# Makefile    builds, views and checks of tidy-margins
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tidy_margins.toml
MONITOR := signoff/monitor.toml
CELLS   := $(shell $(PYTHON) -c "from tidy_margins.library import CELLS; print(*CELLS)")
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

# Each step prints its start time, so the CI log gives the time of every step
STAMP = @echo "==== $@ $$(date +%T)"

.PHONY: all gds lef extract lib verilog datasheets monitor block schematic monitor-extract chains monitor-doc views sizing unit signoff pending check clean

all: datasheets block monitor-extract

# ----------------------------------------------------------------------------
# Layout and abstracts
# ----------------------------------------------------------------------------

# Layouts are always redrawn, so a patched generator in a fault copy takes effect
gds:
	$(STAMP)
	$(PYTHON) -m tidy_margins.gds $(CELLS)

lef: gds
	$(STAMP)
	$(PYTHON) -m tidy_margins.lef $(CELLS)

# The kit cells of the testbenches are extracted too, for the unit tests' cross-checks,
# the sizing study's confirmation on the extracted layout and the chain prediction
KIT_CELLS := sg13g2_tiehi sg13g2_tielo sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_buf_1 sg13g2_xor2_1 \
             sg13g2_decap_4 sg13g2_decap_8 sg13g2_nand3_1 sg13g2_nor3_1

extract: gds
	$(STAMP)
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

# ----------------------------------------------------------------------------
# Characterisation and the views made from it
# ----------------------------------------------------------------------------

# kit_CORNER.lib holds the kit cells of the monitor chains on the library's axes, for the
# chain prediction only; it is never a product view
lib: extract
	$(STAMP)
	$(PYTHON) -m tidy_margins.characterise --set tidy_margins --set kit --all --netlists build/extracted --out build/lib

verilog: lib
	$(STAMP)
	$(PYTHON) -m tidy_margins.verilog --lib build/lib/tidy_margins_typ_1p20V_25C.lib --out build/verilog

datasheets: lef verilog
	$(STAMP)
	$(PYTHON) -m tidy_margins.datasheet --out build/datasheets

# ----------------------------------------------------------------------------
# Monitor block through ORFS
# ----------------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow

# The detailed router's result depends on its thread count, so the block is
# routed on two threads on every machine
BLOCK_CORES := 2
FLOW_WORK := $(CURDIR)/build/block/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/monitor/base

monitor:
	$(STAMP)
	$(PYTHON) -m tidy_margins.monitor --out build/monitor/monitor.v

# The flow reads the committed block/monitor.v, which rebuilt holds to the one just written.
# The platform sets the tie cells with =, so they are given on the command line.
block: lef monitor
	$(STAMP)
	rm -rf build/block
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(BLOCK_CORES) \
	  "TIEHI_CELL_AND_PORT=tm_tiehi_1 L_HI" "TIELO_CELL_AND_PORT=tm_tielo_1 L_LO"
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds build/block/

# Reads the routed block that make block leaves, so a fault copy can route again first
schematic:
	$(STAMP)
	$(PYTHON) -m tidy_margins.monitor.schematic --out build/monitor/monitor.cdl

# The extracted block, for the unit tests and make chains
monitor-extract: schematic
	$(STAMP)
	$(SIGNOFF) extract $(MONITOR) monitor

# ----------------------------------------------------------------------------
# Chain study outside signoff, not part of check
# ----------------------------------------------------------------------------

# Reads the Liberty files of make lib for the prediction and the stage bench
chains: monitor-extract
	$(STAMP)
	$(PYTHON) -m tidy_margins.monitor.study --netlist build/extracted/monitor.spice --out build/chains \
	  $(foreach corner,$(CORNERS),--corner $(corner))
	$(PYTHON) -m tidy_margins.monitor.stages --netlist build/extracted/monitor.spice --out build/chains/stages

# doc/monitor.md from the figures that make chains leaves, with the run named in RUN
RUN ?= make chains
monitor-doc:
	$(PYTHON) -m tidy_margins.monitor.document --chains build/chains --run "$(RUN)" --out doc

# ----------------------------------------------------------------------------
# Spare gate sizing study, not part of check
# ----------------------------------------------------------------------------

sizing: extract
	$(PYTHON) -m tidy_margins.sizing sweep
	$(PYTHON) -m tidy_margins.sizing confirm
	$(PYTHON) -m tidy_margins.sizing report

# ----------------------------------------------------------------------------
# Committed copies of the built views
# ----------------------------------------------------------------------------

views: datasheets monitor
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	  cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	  cp build/datasheets/$$cell.md doc/datasheets/$$cell.md; \
	done
	for corner in $(CORNERS); do cp build/lib/tidy_margins_$$corner.lib lib/; done
	cp build/monitor/monitor.v block/monitor.v

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

unit:
	$(STAMP)
	$(PYTHON) -m pytest -q tests

signoff:
	$(STAMP)
	$(SIGNOFF) run $(CONFIG)
	@echo "==== signoff monitor $$(date +%T)"
	$(SIGNOFF) run $(MONITOR)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: all unit signoff pending

clean:
	rm -rf build
