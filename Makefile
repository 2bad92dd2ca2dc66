RTL := rtl/glert_ctrl.sv rtl/glert_ctrl_cosim.sv
COSIM_LIB := build/rtl/glert_ctrl_cosim.so
GENERATED := spice/glert_core.sp benches/macro_stimulus.inc benches/macro_schedule.json benches/lag_stimulus.inc benches/lag_schedule.json benches/read_stimulus.inc benches/leak_stimulus.inc
# four whole-circuit runs of 4.4 GB each fit the 24 GB machine beside the block benches, which run at the same
# time on the cores that those four leave free
JOBS ?= 4
BLOCK_JOBS ?= 3
CORNER ?= tt

.PHONY: all build cosim layout extracted generated check-generated macro test time-macro logic-reset model-grid clean-rtl clean flow

all: build

build: cosim layout extracted check-generated

cosim: $(COSIM_LIB)

# vlnggen names the library after its first argument ending in .v, so the wrapper is passed through a .v link
$(COSIM_LIB): $(RTL)
	rm -rf build/rtl
	mkdir -p build/rtl
	ln -s ../../rtl/glert_ctrl_cosim.sv build/rtl/glert_ctrl_cosim.v
	cd build/rtl && ngspice vlnggen -- --top-module glert_ctrl_cosim glert_ctrl_cosim.v ../../rtl/glert_ctrl.sv

# the column and replica layouts; the replica is drawn last, so it stands for both
LAYOUT_SOURCES := layout/glert_column.tcl spice/glert_bitcell.sp spice/glert_repcell.sp spice/glert_keeper_sense.sp spice/glert_wdrv.sp spice/glert_column.sp spice/glert_replica.sp

layout: build/layout/glert_replica.gds

extracted: build/extracted/glert_replica.spice

# the extraction that signoff/glert.toml simulates in place of the column and replica schematics
build/extracted/glert_replica.spice: build/layout/glert_replica.gds signoff/glert_column.toml
	signoff extract signoff/glert_column.toml glert_column glert_replica
	test -s build/extracted/glert_column.spice && test -s build/extracted/glert_replica.spice

build/layout/glert_replica.gds: $(LAYOUT_SOURCES)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/glert_column.tcl < /dev/null > magic.log
	test -s build/layout/glert_column.gds && test -s build/layout/glert_replica.gds

generated:
	python3 spice/gen_core.py
	python3 benches/gen_stimulus.py

# the committed netlists and stimuli must be what their generators type out
check-generated: generated
	git diff --stat --exit-code -- $(GENERATED)

macro: build
	signoff sim signoff/glert.toml macro --corner $(CORNER)

test: build
	python3 -m pytest -q tests
	mkdir -p build
	status=0; signoff run signoff/glert_column.toml -j $(JOBS) || status=$$?; \
	signoff run signoff/glert_blocks.toml -j $(BLOCK_JOBS) > build/glert_blocks.log 2>&1 & blocks=$$!; \
	signoff run signoff/glert.toml -j $(JOBS) || status=$$?; \
	wait $$blocks || status=$$?; cat build/glert_blocks.log; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# the macro bench at tt (1.8 V and the 1.4 V stretch point) under signoff's own start-up file, timed
time-macro: build
	mkdir -p build/time
	/usr/bin/time -v -o build/time/macro.txt signoff sim signoff/glert.toml macro --corner tt --out build/time/signoff | tee build/time/macro.log
	grep -E "Maximum resident|User time|Elapsed" build/time/macro.txt
	grep -E "Transient timepoints|Total analysis time|Total elapsed time" build/time/signoff/spec/macro/*/run.log

logic-reset: build/tests/glert_ctrl_reset.vvp
	vvp -n $<

build/tests/glert_ctrl_reset.vvp: rtl/glert_ctrl.sv tests/glert_ctrl_reset_tb.sv
	mkdir -p build/tests
	iverilog -g2012 -o $@ $^

clean-rtl:
	rm -rf build/rtl build/tests

clean:
	rm -rf build

# the controller through the kit's OpenROAD flow, timed at its slow and fast views, for the datasheet
flow:
	python3 flow/run.py build/flow

# the model's records over supply, temperature and IBIAS at every corner, for the datasheet (not a CI check)
GRID_CORNERS := tt ss ff sf fs

model-grid: $(GRID_CORNERS:%=build/model/grid_%.csv)
	head -1 build/model/grid_tt.csv > build/model/grid.csv
	for corner in $(GRID_CORNERS); do tail -n +2 build/model/grid_$$corner.csv >> build/model/grid.csv; done

build/model/grid_%.csv: build
	signoff sim signoff/glert.toml model --corner $* --out build/model/$*
	python3 model/grid.py build/model/$*/spec/model/$* $@
