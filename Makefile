# The apc cell library's build.
#   make -j            every view of every drawn cell, only what changed (build/views/CELL/)
#   make test          the tests, then signoff; what .ci/run runs after installing the tools
#   make check         apc.tcl check (kit DRC, netgen LVS) on every drawn cell
#   make layouts       redraw cells/CELL/CELL.mag from cells/CELL/draw.tcl
#   make update-views  copy the built LEF and Verilog into views/ to be committed
# A cell is drawn when cells/CELL/CELL.mag exists.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.mag))))
DRAWINGS := $(sort $(patsubst cells/%/draw.tcl,%,$(wildcard cells/*/draw.tcl)))
COMMON := cells/cells.tcl $(wildcard template/*) $(wildcard lib/*.tcl) apc.tcl

.PHONY: all views check test signoff layouts update-views clean
all: views

views: $(foreach c,$(CELLS),build/views/$(c)/$(c).lef)

# One rule builds all four views of a cell; the LEF stands for them.
build/views/%.lef: $(COMMON) $(wildcard scripts/magic/*.tcl) scripts/verilog.tcl
	tclsh apc.tcl views $(notdir $*)

# The cell's own sources, as prerequisites named by the cell.
$(foreach c,$(CELLS),$(eval build/views/$(c)/$(c).lef: cells/$(c)/$(c).mag cells/$(c)/$(c).cdl))

check: $(CELLS:%=check-%)
check-%:
	tclsh apc.tcl check $*

test: views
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

clean:
	rm -rf build
