# POTIS build, simulation and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH_CELLS := potis_bias potis_cgbuf potis_capbank_c1 potis_capbank_c2 potis_capbank_cf

.PHONY: all kit netlists rtl layout layout-png sim test unit signoff pending crossings blocks records buffer-fit clean

all: netlists rtl layout

# KIT
kit:
	@test -f $(XSCHEMRC) || { echo "The SKY130 kit was not found: set PDK_ROOT to the folder that holds sky130A (now $(PDK_ROOT))."; exit 1; }

# NETLISTS
netlists: $(NETLISTS) $(BENCH_CELLS:%=build/bench/%.spice)

build/xschem/%.spice: xschem/%.sch | kit build/xschem/.home
	HOME=$(CURDIR)/build/xschem/.home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

build/xschem/.home:
	mkdir -p $@/.xschem

# A symbol beside a sheet sets the order of the cell's .subckt ports.
$(patsubst xschem/%.sym,build/xschem/%.spice,$(wildcard xschem/*.sym)): build/xschem/%.spice: xschem/%.sym

# BENCH COPIES
# The drawn OTA's bench includes the other cells' schematic netlists itself, with live
# .subckt lines; signoff reads the commented form that xschem writes.
build/bench/%.spice: build/xschem/%.spice
	mkdir -p build/bench
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< >$@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/potis_ota.gds

build/layout/potis_ota.gds: layout/potis_ota.tcl | kit
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/potis_ota.tcl </dev/null >build/layout/potis_ota.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for potis_ota, see build/layout/potis_ota.log"; exit 1; }

layout-png: build/layout/potis_ota.gds
	$(PYTHON_EXE) layout/png.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/potis_ota_layout.png

# LOGIC
rtl: build/rtl/cal_sar.vvp build/rtl/cal_sar_tb.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/cal_sar_tb.vvp: rtl/cal_sar.sv tb/cal_sar_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# SIMULATION
sim: all
	@echo "Running the whole chain at tt: power-up, calibration by the search in d_cosim, then a"
	@echo "1 MHz tone beside a 50 MHz blocker. This takes about five minutes on one core."
	@signoff sim signoff/potis.toml chain --corner tt --samples 0 --out build/sim
	@echo "code is the bank code that the search set; run folder: build/sim/spec/chain/tt"

# CROSSINGS
# Run once outside CI. Every bench's first line is collected in build/crossings/summary.txt,
# misses and failed runs included.
CROSSINGS := ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives \
	sf_hot_low_supply sf_cold_high_supply fs_hot_low_supply fs_cold_high_supply
CROSSING_BENCHES := filter zin loops startup bias bank ota_cm

crossings: all
	mkdir -p build/crossings
	rm -f build/crossings/summary.txt
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$corner.$$bench >build/crossings/$$corner.$$bench.log 2>&1; \
		echo "exit $$? $$(head -n 1 build/crossings/$$corner.$$bench.log)" >>build/crossings/summary.txt; \
	done; done
	cat build/crossings/summary.txt

# SPLIT BY BLOCK
# Run outside CI: the IP's noise by block and device at tt and ss_hot, and the supply
# current of each block at tt.
blocks: all
	for corner in tt ss_hot; do \
		signoff sim sweeps/blocks.toml noise_shares --corner $$corner --samples 0 \
			--out build/blocks/noise_$$corner || exit 1; \
	done
	signoff sim sweeps/blocks.toml power_split --corner tt --samples 0 --out build/blocks/power_tt

# RECORDS
# Run outside CI: the filter with the X nodes' own capacitance cancelled at tt and ss_hot,
# and calibration with the reference pair's common mode and span moved at the slow-cold
# and fast-cold corners. Each run leaves its log under build/records, failures too;
# `make -j4 records` runs the four at once.
RECORDS := no_parasitic.tt no_parasitic.ss_hot reference.ss_cold reference.ff_cold

records: $(RECORDS:%=build/records/%.log)
	@for run in $(RECORDS); do echo "== $$run"; cat build/records/$$run.log; done
	@! grep -l '^exit [1-9]' $^

build/records/%.log: all
	mkdir -p build/records
	signoff sim sweeps/records.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
		--out build/records/$* >$@ 2>&1; echo "exit $$?" >>$@

# BUFFER FIT
# Run outside CI: the buffer's transfer over +/-200 uA at every corner, with its quiescent
# main branch, fit, IM3 and clip, collected in build/buffer_fit/summary.txt, failures included.
BUFFER_FIT_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

buffer-fit: all
	mkdir -p build/buffer_fit
	rm -f build/buffer_fit/summary.txt
	for corner in $(BUFFER_FIT_CORNERS); do \
		signoff sim sweeps/buffer_fit.toml buffer_fit --corner $$corner --samples 0 \
			--out build/buffer_fit/$$corner >build/buffer_fit/$$corner.log 2>&1; \
		echo "$$corner: exit $$?, $$(tr '\n' ' ' <build/buffer_fit/$$corner/spec/buffer_fit/$$corner/command.log)" \
			>>build/buffer_fit/summary.txt; \
	done
	cat build/buffer_fit/summary.txt
	@! grep -q ': exit [1-9]' build/buffer_fit/summary.txt

# TESTS AND SIGN-OFF
unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
