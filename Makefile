PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := sar_boot sar_dac sar_drv sar_trimsw sar_topsw sar_vmid sar_cmp sar_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem exits without a netlist where HOME has no .xschem folder, so it gets a home of its own
XSCHEM := HOME=$(CURDIR)/build/xhome xschem --rcfile $(XSCHEMRC) -x -q -n -s \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all build netlist layout picture test unit clean

all: build
	@python3 benches/convert_progress.py

build: netlist cosim model layout

netlist: $(NETLISTS)

# xschem's own output goes to a log beside the netlist, shown only when no netlist comes out
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xhome/.xschem
	@echo "xschem: $@"
	@rm -f $@
	@$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1 < /dev/null; \
	if [ ! -s $@ ]; then tail -n 20 build/netlist/$*.log; echo "xschem wrote no $@ (log: build/netlist/$*.log)" >&2; exit 1; fi

cells/sar_dac.sch: cells/sar_dac.py
	python3 $<

# DRAWN ARRAY
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/sar_dac.gds

layout: $(LAYOUT)

# Magic exits 0 after a Tcl error, hence the checks on what it writes
$(LAYOUT): layout/sar_dac.tcl cells/sar_dac.py
	@rm -rf build/layout
	@mkdir -p build/layout
	@echo "magic: $@"
	@$(MAGIC) $< > build/layout/magic.log 2>&1 < /dev/null; \
	if [ ! -s $@ ] || ! grep -q 'cap_mim_m3_1' build/layout/bridge_alone.spice 2>/dev/null; then \
		tail -n 20 build/layout/magic.log; echo "magic did not draw the array (log: build/layout/magic.log)" >&2; exit 1; fi
	@awk '/^CENTROID/ { count++; for (field = 4; field <= 6; field += 2) if ($$field ^ 2 > worst ^ 2) worst = $$field } \
		END { if (!count) exit 1; printf "magic: %d centroids, largest offset %.3f um\n", count, worst < 0 ? -worst : worst }' \
		build/layout/magic.log || { echo "magic printed no centroid (log: build/layout/magic.log)" >&2; exit 1; }

picture: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $< doc/sar_dac_layout.png

unit:
	python3 -m unittest discover -s tests -t . -v

test: build unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

clean:
	rm -rf build

# controller and model build rules
include rtl/rtl.mk
include model/model.mk

# RUNS OUTSIDE CI
# Each writes its table to build/, which doc/ quotes with the date and the command.
.PHONY: crossings trim-sweep slow-input ctrl-picture

crossings: build
	python3 benches/crossings.py --cores $(shell nproc)

trim-sweep: build
	python3 benches/trim_sweep.py --cores $(shell nproc)

slow-input: build
	python3 benches/slow_input.py

# The flow bench leaves its run in build/run/flow, and the picture is drawn from there.
ctrl-picture: build
	signoff sim signoff/stoat_sar.toml flow --out build/run/flow -j 1
	$(PYTHON_EXE) layout/picture.py build/run/flow/spec/flow/tt/results/sky130hd/sar_ctrl/base/6_final.gds \
		doc/sar_ctrl_layout.png 600
