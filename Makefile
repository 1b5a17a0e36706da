PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
ESGUARD := $(BIN)/esguard
CELLS := inv_x1 tap_x1 fill_x1 cel2_x1 detff_c_x1 dicelat_x1
CELL_DIRS := $(addprefix cells/,$(CELLS))

.PHONY: all setup cells views docs signoff test budget clean

all: setup cells signoff

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

cells: setup
	$(ESGUARD) build $(CELL_DIRS) --merge

# committed views, rebuilt from build/ and compared by signoff's rebuilt check
views: cells
	cp build/lef/esguard.lef build/lef/esg_site.lef lef/

docs: setup
	$(ESGUARD) template-doc --output doc/template.rst

signoff: cells
	signoff run signoff/esguard.toml

test: setup
	$(BIN)/pytest -q

budget:
	taskset -c 0,1 bash .ci/stages budget

clean:
	rm -rf build
