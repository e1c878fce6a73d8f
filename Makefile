# Lookup tables, views, layout, sign-off and prediction check of comparator_800k

# Magic's start-up file and our tools find the kit through PDK_ROOT
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS = build/gds/comparator_800k.gds
LEF = build/views/comparator_800k/comparator_800k.lef

JOBS ?= $(shell nproc)

.PHONY: all lut size views figures plot layout signoff check gate-step test first-cut energy-study clean

all: lut figures plot size views layout signoff check

# Tables are rebuilt only where their header no longer matches the kit
lut:
	$(TCLSH) bin/kowcompsizer lut

# The sizer writes its record under build/views, beside the views built from
# the committed one, and the sign-off compares the two
size:
	$(TCLSH) bin/kowcompsizer size --jobs $(JOBS)

views:
	$(TCLSH) bin/kowcompsizer views

figures:
	$(TCLSH) bin/kowcompsizer figures

plot:
	$(TCLSH) bin/kowcompsizer plot

# Magic exits 0 even when its script is missing or stops on an error, so the
# old outputs are removed first and the new ones must exist afterwards.
layout:
	rm -f $(GDS) $(LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl
	test -s $(GDS)
	test -s $(LEF)

signoff:
	signoff run signoff/comparator_800k.toml

# The prediction check reads the sign-off's report, so it comes after it
check: views
	$(TCLSH) bin/kowcompsizer check prediction

# The held mirror gate at every evaluate edge, from the sign-off's dynamic runs
# at tt, ff_hot, ss_cold and sf_cold
GATE_RUNS = $(foreach corner,tt ff_hot ss_cold sf_cold,$(foreach scale,0.8 1.2,build/signoff/comparator_800k/spec/dynamic/$(corner)_ibias_scale_$(scale)))
gate-step:
	$(TCLSH) doc/startup/gate_step.tcl $(GATE_RUNS)

test:
	$(TCLSH) tests/all.tcl --flow

# Hand-calculation checks of doc/first_cut.md, on the netlist from views
first-cut: views
	mkdir -p build/first_cut
	cd doc/first_cut && for deck in *.sp; do \
		ngspice -b $$deck > ../../build/first_cut/$${deck%.sp}.txt 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ = ' ../../build/first_cut/$${deck%.sp}.txt | sed "s/^/$${deck%.sp}: /"; \
	done

# Supply energy of the schematic by branch, tt and ff_hot at 0.8 and 1.2 of the bias
energy-study: views
	$(TCLSH) doc/energy/branches.tcl

clean:
	rm -rf build
