# The apc cell library's build.
#   make -j            every view of every drawn cell and the routed block, only what changed
#   make -j lib        characterise every cell at both corners (one ngspice session a target),
#                      write views/lib and a stamp of each cell and corner (views/lib/stamps/)
#   make -j verify     char -verify on every cell and corner: stamps and a re-simulated sample
#   make test          verify, the tests, then signoff; what .ci/run runs after installing the tools
#   make -j release    every table rebuilt from clean, then signoff on signoff/release.toml
#   make check         apc.tcl check (kit DRC, netgen LVS) on every drawn cell
#   make layouts       redraw cells/CELL/CELL.mag from cells/CELL/draw.tcl
#   make update-views  copy the built LEF and Verilog into views/ to be committed, and write
#                      doc/cells.md from the cell table and those LEFs
#   make kitscore      char on the kit's inv_1 and buf_4 beside the kit's typ Liberty
#   make block         apc.tcl block: the routed block in build/block/ (OpenROAD, Magic)
#   make pictures      a PNG of each drawn cell in build/pictures/ (KLayout)
# A cell is drawn when cells/CELL/CELL.mag exists. Cells with a device are characterised at
# both corners (build/char/CELL/CORNER/tables.tcl). The views read the committed views/lib,
# which only make lib writes, so an everyday build never characterises.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
APC := lappend auto_path lib; package require apc;

CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.mag))))
DRAWINGS := $(sort $(patsubst cells/%/draw.tcl,%,$(wildcard cells/*/draw.tcl)))
CHARRED := $(shell echo '$(APC) puts [apc::characterised]' | tclsh)
CORNERS := typ slow
$(foreach k,$(CORNERS),$(eval LIB_$(k) := build/lib/$(shell echo '$(APC) puts [apc::library_name $(k)]' | tclsh).lib))
LIBS := $(foreach k,$(CORNERS),$(LIB_$(k)))
COMMON := cells/cells.tcl $(wildcard template/*) $(wildcard lib/*.tcl) apc.tcl
CHAR_INPUTS := $(COMMON) signoff/apc.toml signoff/apc.limits.toml

VERIFY := $(foreach k,$(CORNERS),$(foreach c,$(CHARRED),verify-$(c)-$(k)))

.PHONY: all views char lib verify release block check test signoff layouts update-views kitscore pictures clean $(VERIFY)
all: views block

views: $(foreach c,$(CELLS),build/views/$(c)/$(c).lef)
char: $(foreach k,$(CORNERS),$(foreach c,$(CHARRED),build/char/$(c)/$(k)/tables.tcl))

lib: $(LIBS)
	echo '$(APC) apc::commit_libraries {$(CORNERS)}' | tclsh

verify: $(VERIFY)
$(foreach k,$(CORNERS),$(foreach c,$(CHARRED),$(eval verify-$(c)-$(k): ; tclsh apc.tcl char $(c) -corners $(k) -verify)))

# The release rebuilds every table from clean into build/lib and holds views/lib to it.
release: views
	rm -rf build/char build/lib
	$(MAKE) $(LIBS)
	signoff run signoff/release.toml | tee build/release.out
	@echo "--- signoff/pending ---"; cat signoff/pending
	@! grep -qE '^SIGNOFF (FAIL|ERROR)' build/release.out
	@grep -qE '^SIGNOFF (PASS|OPEN)' build/release.out

# One rule builds all four views of a cell; the LEF stands for them. The Verilog's specify
# block reads the committed typ Liberty.
build/views/%.lef: $(COMMON) $(wildcard scripts/magic/*.tcl) scripts/verilog.tcl
	tclsh apc.tcl views $(notdir $*)

# The cell's own sources, as prerequisites named by the cell.
$(foreach c,$(CELLS),$(eval build/views/$(c)/$(c).lef: cells/$(c)/$(c).mag cells/$(c)/$(c).cdl))
$(foreach c,$(CELLS),$(eval build/views/$(c)/$(c).lef: views/$(LIB_typ:build/%=%)))

# One ngspice session a cell and corner.
$(foreach k,$(CORNERS),$(foreach c,$(CHARRED),$(eval build/char/$(c)/$(k)/tables.tcl: \
    cells/$(c)/$(c).mag cells/$(c)/$(c).cdl $(wildcard cells/$(c)/states.tcl) $(CHAR_INPUTS) ; \
    tclsh apc.tcl char $(c) -corners $(k))))

# A corner's library holds every drawn cell: its area from the layout, its tables from char.
$(foreach k,$(CORNERS),$(eval $(LIB_$(k)): $(foreach c,$(CELLS),cells/$(c)/$(c).mag) \
    $(foreach c,$(CHARRED),build/char/$(c)/$(k)/tables.tcl) scripts/liberty.tcl ; \
    tclsh scripts/liberty.tcl $(k) build/lib))

# The routed block reads the committed views (views/lef, views/lib), as a user's flow would;
# `make update-views` brings them level with build/views first.
block: build/block/apc_block.gds
build/block/apc_block.gds: $(COMMON) $(wildcard block/*.v) $(wildcard scripts/block/*.tcl) \
    scripts/magic/block.tcl scripts/picture.py $(wildcard views/lef/*.lef) $(wildcard views/lib/*.lib) \
    $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
	tclsh apc.tcl block

pictures: $(CELLS:%=build/pictures/%.png)
build/pictures/%.png: build/views/%.lef scripts/picture.py
	mkdir -p build/pictures
	echo '$(APC) apc::picture build/views/$*/$*.gds $* $@ build/pictures/$*.log' | tclsh

check: $(CELLS:%=check-%)
check-%:
	tclsh apc.tcl check $*

test: views verify block
	tclsh tests/all.tcl
	signoff run signoff/apc.toml | tee build/signoff.out
	@echo "--- signoff/pending ---"; cat signoff/pending
	@! grep -qE '^SIGNOFF (FAIL|ERROR)' build/signoff.out
	@grep -qE '^SIGNOFF (PASS|OPEN)' build/signoff.out

signoff:
	signoff run signoff/apc.toml

layouts:
	for c in $(DRAWINGS); do APC_CELL=$$c $(MAGIC) scripts/magic/draw.tcl < /dev/null | grep -q "^APC DRAWN $$c$$" || exit 1; done

update-views: views
	for c in $(CELLS); do cp build/views/$$c/$$c.lef views/lef/; cp build/views/$$c/$$c.v views/verilog/; done
	tclsh scripts/cells_doc.tcl > doc/cells.md

kitscore: views
	tclsh scripts/kitscore.tcl | tee build/kitscore.txt

clean:
	rm -rf build
