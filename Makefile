# KENSA build and checks

CELLS := preamp buffer_chain segment_enable segment_driver park_reference output_array drain_tank mirror_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= typical

.PHONY: all deps netlists test full signoff clean

all: netlists

# Install the Python packages that the measurements import
deps: build/.deps

build/.deps: requirements.txt
	python3 -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build && touch $@

# Netlist the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_cell
	scripts/netlist_cell $* $@

# Run the measurement tests
test: deps netlists
	python3 -m pytest -q python/tests

# Run the whole circuit at full code
full: deps netlists
	signoff sim signoff/kensa.toml full --corner $(CORNER) --at range_hi=1

# Sign off every configuration
signoff: deps netlists
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Draw the output array, and merge its extracted fingers for the whole-circuit benches
.PHONY: layout extracted layout-plot sequencer-plot
layout: build/layout/output_array.gds
extracted: build/extracted/output_array.merged.spice
signoff full: layout extracted

build/layout/output_array.gds: layout/output_array.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/output_array.tcl > build/layout/magic.log 2>&1 < /dev/null
	test -s $@

# Magic extracts every finger as a device, which makes a whole-circuit transient about four times slower,
# so each group of parallel fingers is joined as m copies of one finger
build/extracted/output_array.merged.spice: build/layout/output_array.gds build/xschem/output_array.spice python/kensa/merge.py
	signoff extract signoff/output_array.toml output_array
	PYTHONPATH=python python3 -m kensa.merge build/extracted/output_array.spice $@ --probes build/extracted/full_probes

# Plot the drawn array for the datasheet
layout-plot: build/layout/output_array.gds
	python3 layout/plot.py build/layout/output_array.gds layout/output_array.png

# Route the sequencer and plot it for the datasheet
sequencer-plot:
	flow/run
	python3 layout/plot.py build/flow/orfs/results/ihp-sg13g2/ramp_sequencer/base/6_final.gds doc/plots/sequencer_layout.png 800

# Ramp the whole circuit with the sequencer's outputs from Icarus, and record it
.PHONY: ramp
RAMP_TARGET ?= 33
RAMP_CORNER ?= typical
RAMP_RECORD ?= runs/ramp
ramp: deps netlists layout extracted
	mkdir -p build/ramp
	iverilog -g2012 -o build/ramp/stimulus.vvp tb/ramp_stimulus.sv rtl/ramp_sequencer.sv
	vvp -n build/ramp/stimulus.vvp +target=$(RAMP_TARGET) +events=build/ramp/events.txt
	python3 scripts/ramp_controls.py build/ramp/events.txt build/ramp/controls.spice
	/usr/bin/time -f "%e %U %S" -o build/ramp/time_$(RAMP_CORNER).txt \
	  signoff sim signoff/kensa.toml ramp --corner $(RAMP_CORNER) --samples 0 --out build/signoff/ramp_$(RAMP_CORNER)
	PYTHONPATH=python python3 -m kensa.ramp --dir build/signoff/ramp_$(RAMP_CORNER)/spec/ramp/$(RAMP_CORNER) \
	  --timing build/ramp/time_$(RAMP_CORNER).txt --corner $(RAMP_CORNER) --report $(RAMP_RECORD)
