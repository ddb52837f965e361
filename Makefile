ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds the kit ihp-sg13g2)
endif
ifndef PYTHON_EXE
$(error PYTHON_EXE is not set: it must name the Python that has KLayout's klayout module)
endif

NPROC ?= $(shell nproc)
CELLS := wp_gpn_1 wp_cla4_1 wp_dxor2_1

KIT := $(PDK_ROOT)/ihp-sg13g2
KIT_GDS := $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
CMAKE_DIR := build/cmake
WEFTPAD := $(CMAKE_DIR)/weftpad
TEMPLATE := build/tech/row_template.txt
TIMED := scripts/timed

CELL_GDS := $(CELLS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/%.lef)
CELL_MANIFEST := $(CELLS:%=build/gds/%.manifest)

.PHONY: all check

all: $(CELL_GDS) $(CELL_LEF) $(CELL_MANIFEST)

# cmake decides what is stale, so the tool is always handed to it
$(WEFTPAD): FORCE
	$(TIMED) tool sh -c 'cmake -S . -B $(CMAKE_DIR) && cmake --build $(CMAKE_DIR) -j $(NPROC)'

$(TEMPLATE): scripts/row_template.py $(KIT_GDS)
	$(TIMED) row_template $(PYTHON_EXE) scripts/row_template.py $@

define cell_rule
build/gds/$(1).gds build/lef/$(1).lef build/gds/$(1).manifest &: cells/$(1)/$(1).stick $(TEMPLATE) $(WEFTPAD)
	@mkdir -p build/gds build/lef
	$(TIMED) "cell $(1)" $(WEFTPAD) cell --kit $(KIT) --template $(TEMPLATE) --stick cells/$(1)/$(1).stick \
		--gds build/gds/$(1).gds --lef build/lef/$(1).lef --manifest build/gds/$(1).manifest
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

check: all
	$(TIMED) ctest ctest --test-dir $(CMAKE_DIR) --output-on-failure
	$(TIMED) readback $(PYTHON_EXE) tests/readback/gds_readback.py \
		$(foreach cell,$(CELLS),--pair build/gds/$(cell).gds build/gds/$(cell).manifest)
	$(TIMED) extract signoff extract signoff/weftpad.toml $(CELLS)
	$(TIMED) count $(WEFTPAD) count \
		$(foreach cell,$(CELLS),--schematic cells/$(cell)/$(cell).cdl --extracted build/extracted/$(cell).spice)
	$(TIMED) signoff scripts/signed_off signoff/weftpad.toml
	$(TIMED) bench_times scripts/bench_times build/signoff/weftpad/spec

FORCE:

LIBERTY := views/lib/weftpad_typ_1p20V_25C.lib views/lib/weftpad_slow_1p08V_125C.lib
SIGNOFF_REPORT := build/signoff/weftpad/report.json
KIT_LAYERS := $(KIT)/libs.tech/klayout/tech/sg13g2.lyp
SYSTEM_PYTHON := /usr/bin/python3
PICTURES := $(CELLS:%=build/datasheet/%.png)
DATASHEETS := $(CELLS:%=build/datasheet/%.pdf)

.PHONY: datasheets

datasheets: $(PICTURES) $(DATASHEETS)

build/datasheet/%.png: build/gds/%.gds scripts/layout_picture.py
	$(TIMED) "picture $*" $(PYTHON_EXE) scripts/layout_picture.py $< $@ --layers $(KIT_LAYERS)

# always remade, because the Liberty and the sign-off report may be missing, and the script says so
build/datasheet/%.pdf: build/datasheet/%.png scripts/datasheet.py FORCE
	$(TIMED) "datasheet $*" $(SYSTEM_PYTHON) scripts/datasheet.py --cell $* $(LIBERTY:%=--liberty %) \
		--report $(SIGNOFF_REPORT) --config signoff/weftpad.toml --picture $< --output $@
