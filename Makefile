RTL := rtl/glert_ctrl.sv rtl/glert_ctrl_cosim.sv
COSIM_LIB := build/rtl/glert_ctrl_cosim.so
GENERATED := spice/glert_core.sp benches/macro_stimulus.inc benches/macro_schedule.json benches/read_stimulus.inc benches/leak_stimulus.inc
JOBS ?= 5
CORNER ?= tt

.PHONY: all build cosim generated check-generated macro test time-macro logic-reset clean-rtl clean

all: build

build: cosim check-generated

cosim: $(COSIM_LIB)

# vlnggen names the library after its first argument ending in .v, so the wrapper is passed through a .v link
$(COSIM_LIB): $(RTL)
	rm -rf build/rtl
	mkdir -p build/rtl
	ln -s ../../rtl/glert_ctrl_cosim.sv build/rtl/glert_ctrl_cosim.v
	cd build/rtl && ngspice vlnggen -- --top-module glert_ctrl_cosim glert_ctrl_cosim.v ../../rtl/glert_ctrl.sv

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
	status=0; signoff run signoff/glert.toml -j $(JOBS) || status=$$?; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# one whole-circuit run at tt under signoff's own start-up file, timed
time-macro: build
	mkdir -p build/time
	/usr/bin/time -v -o build/time/macro.txt signoff sim signoff/glert.toml macro --corner tt | tee build/time/macro.log
	grep -E "Maximum resident|User time|Elapsed" build/time/macro.txt

logic-reset: build/tests/glert_ctrl_reset.vvp
	vvp -n $<

build/tests/glert_ctrl_reset.vvp: rtl/glert_ctrl.sv tests/glert_ctrl_reset_tb.sv
	mkdir -p build/tests
	iverilog -g2012 -o $@ $^

clean-rtl:
	rm -rf build/rtl build/tests

clean:
	rm -rf build
