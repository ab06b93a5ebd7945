# ==============================================================================
# Makefile -- build, main job and tests of poise_sram
# ==============================================================================

SIGNOFF ?= signoff
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build layout main test pytest signoff energy-split model-case write-margin-ss crossings plots clean

all: build

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# The EDA tools and the kit come with the machine and are only checked here.
# Python packages go into a virtual environment, since the system's python3
# may refuse pip.

setup: $(VENV)/installed
	@for tool in ngspice xschem magic iverilog vvp yosys openroad $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT has no sky130A" >&2; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "FLOW_HOME has no ORFS Makefile" >&2; exit 1; }

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# The bitcell is netlisted from its schematic and the timing core drawn. The
# memory decks are written again from their generator, and the tests check
# that the committed copies are current.

build: build/xschem/bitcell.spice layout
	$(PYTHON) tools/gen_benches.py --out build/generated/benches

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Each script in layout/ draws one cell in Magic and writes its .mag files
# into build/layout. The replica column and the tiles place bitcells and
# leaves, so they come after them.

TIMING_CELLS := bitcell replica_column wl_driver sense_amp
ROW_CELLS    := address_inverter predecode_clock predecode_line row_and row_nand
COLUMN_CELLS := precharge col_mux write_driver se_buffer dout_latch
TILES        := row_tile column_tile
LAYOUT_CELLS := $(TIMING_CELLS) $(ROW_CELLS) $(COLUMN_CELLS) $(TILES)
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.mag)

build/layout/replica_column.mag: build/layout/bitcell.mag
build/layout/row_tile.mag: build/layout/bitcell.mag build/layout/wl_driver.mag \
    $(ROW_CELLS:%=build/layout/%.mag)
build/layout/precharge.mag build/layout/col_mux.mag build/layout/write_driver.mag: layout/column_draw.tcl
build/layout/column_tile.mag: layout/column_draw.tcl build/layout/bitcell.mag \
    $(COLUMN_CELLS:%=build/layout/%.mag) build/layout/sense_amp.mag

build/layout/%.mag: layout/%.tcl layout/array_draw.tcl layout/gate_draw.tcl layout/decode_draw.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

build/xschem/bitcell.spice: cells/bitcell.sch cells/bitcell.sym tools/netlist_bitcell.sh
	bash tools/netlist_bitcell.sh

# ------------------------------------------------------------------------------
# Main job: one write and read of every row at typical
# ------------------------------------------------------------------------------

main: setup build
	$(SIGNOFF) sim benches/main.toml quick --corner tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# Each ngspice run of the whole macro holds up to 3.2 GB, so sign-off runs no
# more simulations at once than the free memory allows, and no more than the
# machine has cores.

SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable/ { \
    jobs = int($$2 / 3300000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; \
    print jobs }' /proc/meminfo)

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "signoff: $(SIGNOFF_JOBS) simulations at once"
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

test: setup
	$(MAKE) pytest
	$(MAKE) signoff

# ------------------------------------------------------------------------------
# Read energy by block, outside CI
# ------------------------------------------------------------------------------

energy-split: setup build
	$(PYTHON) tools/split_energy.py build/split
	$(SIGNOFF) sim build/split/split.toml energy_split --corner tt

# ------------------------------------------------------------------------------
# Trim-search bench corner, from the model run at ss_cold
# ------------------------------------------------------------------------------
# The logic bench reads tests/cases/model_ss_cold.json. This target writes it
# again from the model bench's record of the last sign-off run.

MODEL_SS := $(firstword $(wildcard build/signoff/sram/spec/model/ss_cold build/signoff/sram.sim.model/spec/model/ss_cold))

model-case: setup
	@test -n "$(MODEL_SS)" || { echo "no model run at ss_cold in build/; run make test first" >&2; exit 1; }
	$(PYTHON) tools/model_case.py $(MODEL_SS) ss_cold tests/cases/model_ss_cold.json

# ------------------------------------------------------------------------------
# Write margin at ss_cold, 40 samples, outside CI
# ------------------------------------------------------------------------------

write-margin-ss: setup build
	$(SIGNOFF) sim signoff/sram.toml write_margin --corner ss_cold

# ------------------------------------------------------------------------------
# Shortest benches where the ranges cross, outside CI
# ------------------------------------------------------------------------------

CROSSING_BENCHES := quick trim snm offset hazard write_margin
CROSSING_CORNERS := ss_cold ff_hot_low ff_rc_high ss_rc_low tt_low_cold tt_low_hot tt_high_cold tt_high_hot

crossings: setup build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    echo $$bench $$corner; done; done \
	| xargs -P $(SIGNOFF_JOBS) -n 2 sh -c '$(SIGNOFF) sim benches/crossings.toml $$0 \
	    --corner $$1 --samples 0 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1; head -n 1 build/crossings/$$0.$$1.log'

# ------------------------------------------------------------------------------
# Datasheet plots, from the words run and the sign-off run that make test left
# ------------------------------------------------------------------------------

WORDS_TT := $(firstword $(wildcard build/signoff/sram/spec/words/tt build/signoff/sram.sim.words/spec/words/tt))

# The layout pictures need the klayout module of the machine's python3. The
# column tile is in no configuration, so Magic writes its GDS for the picture.

plots:
	@test -n "$(WORDS_TT)" || { echo "no words run at tt in build/; run make test first" >&2; exit 1; }
	$(PYTHON) tools/plot_read.py $(WORDS_TT) doc/plots/read_tt.png
	$(PYTHON) tools/plot_datasheet.py build/signoff/sram doc/plots
	$(SIGNOFF) extract signoff/timing_core.toml $(TIMING_CELLS)
	python3 tools/plot_layout.py bitcell        doc/plots/layout_bitcell.png
	python3 tools/plot_layout.py replica_column doc/plots/layout_replica_column.png 260
	python3 tools/plot_layout.py wl_driver      doc/plots/layout_wl_driver.png
	python3 tools/plot_layout.py sense_amp      doc/plots/layout_sense_amp.png
	for tile in $(TILES); do \
	    (cd build/layout && printf "path search .\nload $$tile\ngds write ../extracted/$$tile.gds\nquit -noprompt\n" \
	        | magic -dnull -noconsole -rcfile $(MAGICRC) >/dev/null) || exit 1; \
	done
	python3 tools/plot_layout.py column_tile    doc/plots/layout_column_tile.png 240
	python3 tools/plot_layout.py row_tile       doc/plots/layout_row_tile.png 480

clean:
	rm -rf build
