# ======================================================================
# Makefile    layouts, netlists, own tests and sign-off
# ======================================================================

SHELL        := /bin/bash
.SHELLFLAGS  := -o pipefail -c

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
EXAMPLES     := $(sort $(basename $(notdir $(wildcard examples/natrim_*_ex.tcl))))
CONFIG       := signoff/natrim.toml

LAYOUT_SOURCES  := $(wildcard primitives/*.tcl) examples/build.tcl $(wildcard examples/natrim_*_ex.tcl)
NETLIST_SOURCES := examples/schematic.tcl $(wildcard examples/natrim_*_ex.sch examples/natrim_*_ex.devices)
CHAR_SOURCES    := char/devices.sp char/devices.tcl char/tables.tcl char/figures.tcl signoff/natrim.limits.toml
SIZING_SOURCES  := blocks/dda/sizing.tcl char/tables.tcl char/figures.tcl char/res_array.tcl char/switch_ron.tcl signoff/natrim.limits.toml
TEST_STEPS      := layout netlist char sizing mismatch unit switch-ron check-layout signoff
TEST_LOGS       := build/unit.log build/switch_ron.log build/check_layout.log build/signoff.log
RULE            := ----------------------------------------------------------------------

# xschem keeps its settings under $HOME, which a CI runner may leave unset
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

# every step reads what the one before it wrote to build/
.NOTPARALLEL:

.PHONY: all pdk layout netlist check-layout signoff test unit summary clean \
        switch-ron res-array mim-cap logic-threshold char sizing sizing-report mismatch

all: layout netlist check-layout signoff

# ----------------------------------------------------------------------
# PDK, before any tool runs
# ----------------------------------------------------------------------
pdk:
	@if [ -z "$(PDK_ROOT)" ]; then \
	    echo "make: PDK_ROOT is not set. It must name the folder that holds the sky130A PDK." >&2; exit 1; \
	elif [ ! -f "$(MAGICRC)" ]; then \
	    echo "make: PDK_ROOT ($(PDK_ROOT)) holds no sky130A PDK, $(MAGICRC) is missing." >&2; exit 1; \
	fi

# ----------------------------------------------------------------------
# Layouts, from an empty folder whenever a source changes
# ----------------------------------------------------------------------
layout: pdk build/layout.done

build/layout.done: $(LAYOUT_SOURCES)
	@rm -rf build/mag build/gds build/intent $@
	@mkdir -p build
	@magic -dnull -noconsole -rcfile $(MAGICRC) examples/build.tcl </dev/null 2>&1 | tee build/layout.log \
	    | sed -u -n '/^layout: /p' || { tail -20 build/layout.log; exit 1; }
	@for cell in $(EXAMPLES); do \
	    test -s build/gds/$$cell.gds || { echo "layout: no GDS for $$cell"; tail -20 build/layout.log; exit 1; }; \
	done
	@touch $@

# ----------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------
netlist: pdk build/netlist.done

build/netlist.done: $(NETLIST_SOURCES)
	@rm -rf build/netlist build/sch $@
	@mkdir -p build/netlist $(HOME)/.xschem
	@for cell in $(EXAMPLES); do \
	    echo "netlist: $$cell"; \
	    schematic=examples/$$cell.sch; \
	    if [ -f examples/$$cell.devices ]; then \
	        mkdir -p build/sch; schematic=build/sch/$$cell.sch; \
	        tclsh examples/schematic.tcl examples/$$cell.devices $$schematic || exit 1; \
	    fi; \
	    xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	        -o build/netlist -N $$cell.spice $$schematic </dev/null > build/netlist/$$cell.log 2>&1; \
	    test -s build/netlist/$$cell.spice || { echo "netlist: xschem wrote no netlist for $$cell"; cat build/netlist/$$cell.log; exit 1; }; \
	done
	@touch $@

# ----------------------------------------------------------------------
# Layout checker on every example cell
# ----------------------------------------------------------------------
check-layout: pdk build/layout.done build/netlist.done
	@rm -f build/check_layout.log
	@NATRIM_TOPS="$(EXAMPLES)" magic -dnull -noconsole -rcfile $(MAGICRC) checker/extract.tcl </dev/null 2>&1 \
	    | tee build/checker.log | sed -u -n '/^extract: /p' \
	    || { tail -20 build/checker.log; echo "check-layout: FAIL, Magic stopped, see build/checker.log" | tee build/check_layout.log; exit 1; }
	@for cell in $(EXAMPLES); do \
	    folder=build/checker/$$cell; \
	    test -s $$folder/$$cell.spice || { echo "check-layout: FAIL, no extraction of $$cell, see build/checker.log" | tee build/check_layout.log; exit 1; }; \
	    echo "lvs: $$cell"; \
	    netgen -batch lvs "$$folder/$$cell.spice $$cell" "build/netlist/$$cell.spice $$cell" $(NETGEN_SETUP) $$folder/$$cell.netgen </dev/null > $$folder/netgen.out 2>&1; \
	done
	@tclsh checker/check_layout.tcl $(EXAMPLES) 2>&1 | tee build/check_layout.log \
	    | sed -u -e '/^PASS /d' -e 's/^time  \([^:]*\):.*/check: \1/'; \
	status=$$?; \
	passed=$$(grep -c '^PASS ' build/check_layout.log); \
	failed=$$(grep -c -E '^(FAIL|ERROR) ' build/check_layout.log); \
	if [ $$status -eq 0 ]; then \
	    verdict="PASS, $$passed checks on $(words $(EXAMPLES)) cells"; \
	else \
	    verdict="FAIL, $$failed of $$((passed + failed)) checks, see build/check_layout.log"; \
	fi; \
	echo "check-layout: $$verdict" | tee -a build/check_layout.log; \
	exit $$status

# ----------------------------------------------------------------------
# Own tests and sign-off
# ----------------------------------------------------------------------
unit: pdk build/layout.done build/sizing.done
	@tclsh tests/all.tcl 2>&1 | tee build/unit.log

signoff: pdk build/layout.done build/netlist.done
	@signoff run $(CONFIG) 2>&1 | tee build/signoff.log

# A failed step must not stop the later ones, so the steps run in a
# sub-make with --keep-going, which still skips a step whose build failed.
test: pdk
	@mkdir -p build
	@rm -f $(TEST_LOGS) build/summary.txt
	@$(MAKE) --no-print-directory --keep-going $(TEST_STEPS); status=$$?; \
	$(MAKE) --no-print-directory summary; \
	exit $$status

# one line per step, the sign-off verdict last
summary:
	@mkdir -p build
	@line() { printf '%-14s%s\n' "$$1" "$$2"; }; \
	detail() { sed 's/^/              /'; }; \
	{ \
	    echo "$(RULE)"; \
	    if [ -f build/layout.done ]; then line layout "PASS, $(words $(EXAMPLES)) cells"; \
	    else line layout "FAIL, see build/layout.log"; fi; \
	    if [ -f build/netlist.done ]; then line netlist "PASS, $(words $(EXAMPLES)) cells"; \
	    else line netlist "FAIL, see the xschem logs in build/netlist"; fi; \
	    if [ -f build/char.done ]; then line char "PASS, $$(ls build/char/[np]fet_*.tsv 2>/dev/null | wc -l) tables"; \
	    else line char "FAIL, see build/char.log"; fi; \
	    if [ -f build/sizing.done ]; then line sizing "$$(sed -n 's/^sizing: \(PASS.*\)/\1/p' build/sizing.log | tail -n 1)"; \
	    elif [ -f build/sizing.log ]; then line sizing "$$(sed -n 's/^sizing: \(FAIL.*\)/\1/p' build/sizing.log | tail -n 1), see build/sizing.log"; \
	    else line sizing "not run"; fi; \
	    if [ -f build/mismatch.done ]; then line mismatch "$$(sed -n 's/^mismatch: \(PASS.*\)/\1/p' build/mismatch.log | tail -n 1)"; \
	    elif [ -f build/mismatch.log ]; then line mismatch "FAIL, see build/mismatch.log"; \
	    else line mismatch "not run"; fi; \
	    if [ ! -f build/unit.log ]; then line unit "not run"; \
	    else \
	        count=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/unit.log | tail -n 1); \
	        line unit "$${count:-no count, see build/unit.log}"; \
	        grep -E '^(listed miss|failed and not listed as a miss|skipped): ' build/unit.log | detail; \
	    fi; \
	    if [ ! -f build/switch_ron.log ]; then line switch-ron "not run"; \
	    else \
	        verdict=$$(sed -n 's/^switch_ron: //p' build/switch_ron.log | tail -n 1); \
	        failed=$$(awk '/ fail$$/ { printf "%s%s", separator, $$1; separator = " " }' build/switch_ron.log); \
	        line switch-ron "$${verdict:-no verdict, see build/switch_ron.log}$${failed:+ ($$failed)}"; \
	    fi; \
	    if [ ! -f build/check_layout.log ]; then line check-layout "not run"; \
	    else \
	        verdict=$$(sed -n 's/^check-layout: //p' build/check_layout.log | tail -n 1); \
	        line check-layout "$${verdict:-no verdict, see build/check_layout.log}"; \
	    fi; \
	    if [ ! -f build/signoff.log ]; then line signoff "not run"; \
	    else \
	        verdict=$$(grep -E '^SIGNOFF ' build/signoff.log | tail -n 1); \
	        if [ -n "$$verdict" ]; then echo "$$verdict"; else line signoff "no verdict, see build/signoff.log"; fi; \
	    fi; \
	} | tee build/summary.txt

# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------
switch-ron: pdk
	@mkdir -p build
	@tclsh char/switch_ron.tcl 2>&1 | tee build/switch_ron.log | sed -u -n -e '/ pass$$/p' -e '/ fail$$/p' -e '/^switch_ron: /p'

# device tables, from an empty folder whenever a source changes
char: pdk build/char.done

build/char.done: $(CHAR_SOURCES)
	@rm -rf build/char $@
	@mkdir -p build
	@tclsh char/devices.tcl 2>&1 | tee build/char.log | sed -u -n '/^char: /p' \
	    || { tail -20 build/char.log; exit 1; }
	@touch $@

res-array: pdk
	tclsh char/res_array.tcl

mim-cap: pdk
	tclsh char/mim_cap.tcl

logic-threshold: pdk
	tclsh char/logic_threshold.tcl

# ----------------------------------------------------------------------
# DDA sizing and the mismatch of its matched groups
# ----------------------------------------------------------------------
sizing: pdk build/sizing.done

build/sizing.done: build/char.done $(SIZING_SOURCES)
	@rm -f $@
	@mkdir -p build/dda
	@tclsh blocks/dda/sizing.tcl 2>&1 | tee build/sizing.log | sed -u -n '/^sizing: /p' \
	    || { tail -30 build/sizing.log; exit 1; }
	@touch $@

sizing-report: sizing
	cp build/dda/sizing.rst blocks/dda/sizing.rst

MISMATCH_SOURCES := char/mismatch.sp char/mismatch.tcl blocks/dda/crosscheck.tcl

mismatch: pdk build/mismatch.done

build/mismatch.done: build/sizing.done $(MISMATCH_SOURCES)
	@rm -f $@
	@tclsh char/mismatch.tcl 2>&1 | tee build/mismatch.log | sed -u -n -e '/^mismatch: /p' -e '/ sigma: /p' \
	    || { tail -20 build/mismatch.log; exit 1; }
	@touch $@

clean:
	rm -rf build
