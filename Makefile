# ------------------------------------------------------------------------------
# Makefile : build, views and checks of escrow_latch
# ------------------------------------------------------------------------------

CARGO   ?= cargo
ESCROW  := target/release/escrow
CONFIG  := signoff/escrow_latch.toml
SIGNOFF ?= signoff
PYTHON  ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SWEEPS  := mos_sweep tap_guard_ring_sweep via_stack_sweep
OPENROAD ?= openroad
STA      ?= sta

# Characterised cells, central cell first, and the corners with a Liberty
CHARACTERIZED := ISOLAT_2 RDFF_1 INV_4 FOOTER_8 SCP_4
LIB_CORNERS   := tt ss
NETLISTS      ?= build/extracted

.PHONY: all escrow cells views sweeps xor pins test signoff handcheck pending check clean \
        extract characterize liberty power model-views block block-netlist timing plots

all: cells

# ---- build --------------------------------------------------------------------

escrow:
	$(CARGO) build --release --locked

cells: escrow
	$(ESCROW) build --out build

# Committed views are refreshed only here, so that sign-off's rebuilt check
# compares them with a fresh build in CI.
views: cells
	cp build/lef/*.lef lef/

# ---- characterisation ---------------------------------------------------------

extract: cells
	$(SIGNOFF) extract $(CONFIG) $(CHARACTERIZED)

# One process per corner, each running the cells in order, so two cores are
# busy and every ngspice process still has a single thread.
characterize: escrow
	@pids=""; \
	for corner in $(LIB_CORNERS); do \
	    ( for cell in $(CHARACTERIZED); do \
	          $(ESCROW) characterize $$cell --corner $$corner \
	              --netlist $(NETLISTS)/$$cell.spice || exit 1; \
	      done ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

liberty: extract
	$(MAKE) --no-print-directory characterize
	$(ESCROW) liberty --out build/lib
	$(ESCROW) verilog --out build/verilog

# OpenSTA's report_power of RDFF_1 and ISOLAT_2 on the Liberty just written,
# against an ngspice transient of the same sequence on the extracted netlist.
power: liberty
	bash tests/openroad/test_power.sh

# Committed Liberty and Verilog are refreshed only here, as the LEF is by views.
model-views: liberty
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ---- GDS against .mag ---------------------------------------------------------

sweeps: escrow
	@for sweep in $(SWEEPS); do $(ESCROW) sweep $$sweep || exit 1; done

# Magic streams each folder of .mag files, and KLayout XORs the result against
# the gds21 GDS on every layer of either file.
xor: cells sweeps
	@status=0; \
	for folder in build $(addprefix build/sweeps/,$(SWEEPS)); do \
	    MAG_DIR=$$folder/mag GDS_DIR=$$folder/magic_gds \
	        magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic/mag_to_gds.tcl \
	        > $$folder/magic_stream.txt 2>&1 || { echo "xor: Magic failed in $$folder"; status=1; }; \
	done; \
	$(PYTHON) scripts/klayout/xor.py --pairs build/cells.pairs --title cells || status=1; \
	for sweep in $(SWEEPS); do \
	    $(PYTHON) scripts/klayout/xor.py --pairs build/sweeps/$$sweep/pairs --title $$sweep || status=1; \
	done; \
	exit $$status

# ---- pin access ---------------------------------------------------------------

# OpenROAD reads the kit's technology LEF and every committed LEF, and pin
# access must reach every signal pin of every cell in R0 and MX.
PINS_LEF ?= lef
PINS_OUT ?= build/pins

pins:
	@mkdir -p $(PINS_OUT)
	LEF_DIR=$(PINS_LEF) OUT_DIR=$(PINS_OUT) $(OPENROAD) -no_init -exit \
	    -log $(PINS_OUT)/pin_access.log scripts/openroad/pin_access.tcl

# ---- register file ------------------------------------------------------------

# escrow block writes the netlist and the power-cell placement from
# block/$(BLOCK)/$(BLOCK).toml, and OpenROAD runs one step a process, each
# from the database of the step before. KLayout streams the routed DEF with
# the cell GDS for sign-off's routed check.
BLOCK       := regfile4
BLOCK_OUT   := build/block/$(BLOCK)
BLOCK_STEPS := floorplan power place route write

block: cells
	@mkdir -p $(BLOCK_OUT)
	$(ESCROW) block $(BLOCK) --out $(BLOCK_OUT)
	@for step in $(BLOCK_STEPS); do \
	    start=$$(date +%s.%N); \
	    STEP=$$step BLOCK=$(BLOCK) OUT_DIR=$(BLOCK_OUT) LOG=$(BLOCK_OUT)/$$step.log $(OPENROAD) -no_init -exit \
	        scripts/openroad/block_step.tcl > $(BLOCK_OUT)/$$step.log 2>&1; \
	    status=$$?; \
	    grep '^block:' $(BLOCK_OUT)/$$step.log; \
	    if [ $$status -ne 0 ]; then \
	        echo "block: $$step failed (exit $$status), log in $(BLOCK_OUT)/$$step.log"; exit 1; \
	    fi; \
	    echo "$$start $$(date +%s.%N)" | awk -v step=$$step '{ printf "block: %s took %.1f s\n", step, $$2 - $$1 }'; \
	done
	$(PYTHON) scripts/klayout/def_to_gds.py --def $(BLOCK_OUT)/$(BLOCK).def --top $(BLOCK) \
	    --out $(BLOCK_OUT)/$(BLOCK).gds

# The committed netlist and placement facts are refreshed only here, and
# sign-off's rebuilt check compares them with the ones make block writes.
block-netlist: escrow
	$(ESCROW) block $(BLOCK)

# OpenSTA with the committed Liberty of each corner, the SDC and the
# parasitics of the global routes. A negative slack or a finding of
# check_setup fails the run unless signoff/pending lists it.
timing: block
	@status=0; \
	for corner in $(LIB_CORNERS); do \
	    CORNER=$$corner CORNERS="$(LIB_CORNERS)" LIBERTY=$$(ls lib/escrow_latch__$${corner}_*.lib) BLOCK=$(BLOCK) \
	        $(STA) -no_init -exit scripts/openroad/block_timing.tcl > $(BLOCK_OUT)/timing_$$corner.log 2>&1 \
	        || status=1; \
	    grep '^timing:' $(BLOCK_OUT)/timing_$$corner.log; \
	done; \
	exit $$status

plots: block
	@mkdir -p doc/figures
	$(PYTHON) scripts/klayout/plot_block.py --gds $(BLOCK_OUT)/$(BLOCK).gds --top $(BLOCK) \
	    --out doc/figures/$(BLOCK).png
# ---- block check --------------------------------------------------------------

# Own rules on the routed database: power-cell columns in every row, PULSE_B
# and SLEEP_B reach, supplies in one piece with a rail on every row, HOLDP
# outputs, and every cell within the latch-up distance of a tap. The cell
# facts come from the drawn cells at every run.
CELLFACTS := $(BLOCK_OUT)/cellfacts.tsv

.PHONY: defcheck
defcheck: block
	$(ESCROW) cellfacts --out $(CELLFACTS)
	DATABASE=$(BLOCK_OUT)/$(BLOCK).odb PLACEMENT=$(BLOCK_OUT)/$(BLOCK)_placement.tcl CELLFACTS=$(CELLFACTS) \
	    REPORT=$(BLOCK_OUT)/block_check.txt $(OPENROAD) -no_init -exit scripts/openroad/block_check.tcl

# ---- checks -------------------------------------------------------------------

test: cells
	$(CARGO) test --release --locked
	bash tests/xor/test_xor.sh
	bash tests/openroad/test_facts.sh
	bash tests/openroad/test_pins.sh
	bash tests/openroad/test_block_steps.sh
	bash tests/openroad/test_block_antennas.sh
	bash tests/openroad/test_block_timing.sh
	bash tests/openroad/test_block_check.sh
	bash tests/klayout/test_block_scripts.sh
	bash tests/benches/test_bench_logic.sh
	bash tests/faults/test_patches.sh

signoff: cells
	$(SIGNOFF) run $(CONFIG)

handcheck: escrow
	$(ESCROW) handcheck

pending:
	@echo "---- signoff/pending ----"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# Sign-off decides. The pending list and the hand checks are printed either
# way. The routed block follows the characterised cells.
check: test xor pins liberty power block defcheck timing
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(ESCROW) handcheck || status=1; \
	exit $$status

clean:
	rm -rf build
