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
	signoff sim signoff/stoat_sar.toml convert --corner tt --out build/run/make -j 1 || true
	@sed -n '/^Trim code/,/^max_err_lsb/p' build/run/make/spec/convert/tt/command.log
	@grep -q '^max_err_lsb' build/run/make/spec/convert/tt/command.log

build: netlist cosim model layout

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xhome/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

cells/sar_dac.sch: cells/sar_dac.py
	python3 $<

# DRAWN ARRAY
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/sar_dac.gds

layout: $(LAYOUT)

# Magic exits 0 after a Tcl error, hence the checks on what it writes
$(LAYOUT): layout/sar_dac.tcl cells/sar_dac.py
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/magic.log 2>&1 < /dev/null
	@grep '^CENTROID' build/layout/magic.log
	test -s $@
	grep -q 'cap_mim_m3_1' build/layout/bridge_alone.spice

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
.PHONY: crossings trim-sweep ctrl-picture

crossings: build
	python3 benches/crossings.py --cores $(shell nproc)

trim-sweep: build
	python3 benches/trim_sweep.py --cores $(shell nproc)

# The flow bench leaves its run in build/run/flow, and the picture is drawn from there.
ctrl-picture: build
	signoff sim signoff/stoat_sar.toml flow --out build/run/flow -j 1
	$(PYTHON_EXE) layout/picture.py build/run/flow/spec/flow/tt/results/sky130hd/sar_ctrl/base/6_final.gds \
		doc/sar_ctrl_layout.png 600
