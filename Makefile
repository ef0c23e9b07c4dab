PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
UV_VERSION := 0.13.15
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELLS := INV_X1 TAP TIEL FILL1 AOI221_X1 AOI221_SPLIT_X1 AOI221_NAND_X1 AOI221_HARD_X1
CORNERS := tt_3p30V_25C ss_3p00V_125C

export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
# the machine sets PYTHONDONTWRITEBYTECODE, which makes every process compile its imports again
unexport PYTHONDONTWRITEBYTECODE

# each step leaves its wall time in build/times for doc/ci_budget.rst
timed = @mkdir -p build/times; start=$$(date +%s); $(2); status=$$?; \
	echo "$$(( $$(date +%s) - start ))" > build/times/$(1); \
	echo "step $(1): $$(cat build/times/$(1)) s on $(JOBS) cores"; exit $$status

.PHONY: all test unit views liberty extracted-tests datasheets block ties update-views mu study signoff pending clean

all: signoff

$(VENV)/ready: requirements.txt
	$(call timed,environment,$(PYTHON312) -m venv $(VENV) \
	  && $(VENV)/bin/pip install --quiet --disable-pip-version-check uv==$(UV_VERSION) \
	  && $(VENV)/bin/uv pip sync --quiet --python $(PY) requirements.txt \
	  && touch $@)

unit: $(VENV)/ready
	$(call timed,unit,$(PY) -m pytest -q -n $(JOBS))

views: $(VENV)/ready
	$(call timed,views,$(PY) -m hitox.build --out build $(CELLS))

# the characteriser reads the netlists that sign-off extracts, so the Liberty matches its own runs
liberty: views
	signoff extract signoff/hitox33.toml $(CELLS)
	$(call timed,characterisation,for corner in $(CORNERS); do \
	  $(PY) -m hitox.char --corner $${corner%%_*} --jobs $(JOBS) --dir build/char \
	    --out build/lib/hitox33_$$corner.lib $(CELLS) || exit 1; done)
	$(PY) -m hitox.views.verilog --liberty build/lib/hitox33_tt_3p30V_25C.lib --out build/verilog/hitox33.v $(CELLS)

# second opinions on the Liberty and the tap rows of the routed block, which read build/
extracted-tests: liberty block
	$(call timed,extracted_tests,$(PY) -m pytest -q -n $(JOBS) -m built)

# the pages are built from the committed Liberty and LEF, and update-views renews them after copying those
datasheets: views
	$(call timed,datasheets,$(PY) -m hitox.datasheet --out build/datasheets $(CELLS))
	@for cell in $(CELLS); do \
	  cmp -s build/datasheets/$$cell.rst doc/datasheets/$$cell.rst || { \
	    echo "doc/datasheets/$$cell.rst is missing or differs from build/datasheets/$$cell.rst;" \
	      "make update-views copies the built page" >&2; exit 1; }; done
	@for page in doc/datasheets/*.rst; do cell=$${page##*/}; \
	  case " $(CELLS) " in *" $${cell%.rst} "*) ;; \
	    *) echo "$$page belongs to no cell of CELLS; remove it" >&2; exit 1;; esac; done

# the routed block of the row cells, streamed with the cells' own layouts
block: views liberty
	@mkdir -p build/block
	$(call timed,block,openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 \
	  || { tail -20 build/block/flow.log; exit 1; }; \
	  $(PY) block/stream.py build/block/6_final.def build/block/6_final.gds \
	    --cells $(CELLS) --picture build/block/6_final.png)

# every portion of N+ Activ within 20 um of a ptap, which the kit's LU.b does not ask
ties: block
	$(call timed,ties,$(PY) -m hitox.ties build/block/6_final.gds)

# E moved whole, derived from AOI221_SPLIT_X1's netlist, against both cells' committed Liberty
study: liberty
	$(call timed,study,$(PY) -m hitox.study gain --netlists build/extracted --liberty build/lib --dir build/study \
	  --jobs $(JOBS) --out build/study/split_gain.rst)

mu: $(VENV)/ready
	$(call timed,mu,$(PY) -m hitox.mu --dir build/mu --out build/mu/mu.toml)

update-views: views mu liberty study
	cp build/lib/*.lib lib/
	cp build/study/split_gain.rst doc/split_gain.rst
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/verilog/hitox33.v verilog/
	cp build/mu/mu.toml tech/mu.toml
	$(PY) -m hitox.datasheet --out build/datasheets $(CELLS)
	mkdir -p doc/datasheets
	cp $(CELLS:%=build/datasheets/%.rst) doc/datasheets/

signoff: views mu liberty block study
	$(call timed,signoff,signoff run signoff/hitox33.toml)

pending:
	@echo "signoff/pending, every item not met yet:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: unit extracted-tests ties datasheets signoff pending

clean:
	rm -rf build
