PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
ESGUARD := $(BIN)/esguard
CELLS := inv_x1 tap_x1 fill_x1 cel2_x1 detff_c_x1 dicelat_x1 inv_x2 buf_x1 buf_x2 tiehi_x1 tielo_x1
CELL_DIRS := $(addprefix cells/,$(CELLS))
# cells in the Liberty views; the others go into the Verilog view without delays until they are characterised
TIMED := inv_x1 tap_x1 fill_x1 cel2_x1 detff_c_x1 dicelat_x1 inv_x2 buf_x1 buf_x2 tiehi_x1 tielo_x1
UNTIMED := $(filter-out $(TIMED),$(CELLS))

TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

.PHONY: all setup cells decks lib views block docs study signoff test budget clean

all: setup cells decks lib block signoff

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

cells: setup
	$(ESGUARD) build $(CELL_DIRS) --merge

# the project's QA decks on the library; a miss stands only under a decks:DECK:CELL/ITEM row of the pending list
decks: cells
	$(ESGUARD) rings build/gds/esguard.gds --pending signoff/pending
	$(ESGUARD) pairs dicelat_x1 detff_c_x1 --gds build/gds/esguard.gds --pending signoff/pending
	status=0; for cell in $(CELLS); do \
		$(ESGUARD) static cells/$$cell/$$cell.cdl --pending signoff/pending || status=1; \
	done; exit $$status
	$(ESGUARD) drc build/gds/esguard.gds --deck hardened --pending signoff/pending
	$(ESGUARD) match detff_c_x1 --corners tt,ss --pending signoff/pending

# Liberty at the specification's corners from the netlists that signoff extracts, and the Verilog view;
# CHARACTERIZE_FLAGS=--reuse reads each table from its run folder where the deck there has not changed
CHARACTERIZE_FLAGS ?=
lib: cells
	signoff extract signoff/esguard.toml
	$(ESGUARD) characterize $(CHARACTERIZE_FLAGS) $(addprefix cells/,$(TIMED))
	$(ESGUARD) verilog $(addprefix cells/,$(TIMED))$(if $(UNTIMED), --untimed $(addprefix cells/,$(UNTIMED)))

# committed views, rebuilt from build/ and compared by signoff's rebuilt check
views: cells lib
	cp build/lef/esguard.lef build/lef/esg_site.lef lef/
	cp build/lib/esguard_typ_1p20V_25C.lib build/lib/esguard_slow_1p08V_125C.lib lib/
	cp build/verilog/esguard.v verilog/

# the block rowtest, placed and routed by OpenROAD on the committed LEF and streamed with the cells' GDS
block: cells
	openroad -exit -no_init -threads 2 flow/rowtest.tcl > build/block.openroad.log 2>&1 || \
		{ tail -n 40 build/block.openroad.log; exit 1; }
	grep '^rowtest:' build/block.openroad.log
	$(BIN)/python flow/stream.py build/block/rowtest.def build/gds/esguard.gds build/block/rowtest.gds \
		$(TECH_LEF) lef/esg_site.lef lef/esguard.lef

docs: setup block
	$(ESGUARD) template-doc --output doc/template.rst
	$(ESGUARD) datasheet --output doc/datasheet.inc
	$(BIN)/python flow/render.py build/block/rowtest.gds doc/block.png 900 900

# the study beside the kit's cells, which runs the comparison benches through signoff sim and writes its page
study: cells
	$(BIN)/python study/compare.py --output doc/comparison.rst

signoff: cells
	signoff run signoff/esguard.toml

test: setup
	$(BIN)/pytest -q

budget:
	taskset -c 0,1 bash .ci/stages budget

clean:
	rm -rf build
