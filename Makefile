# sumcolp build and test targets. Run from the project root.

CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
VVP := build/rtl/sumcolp_cal.vvp
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl model layout test pytest logic flow signoff calibrate flip freq_map amp_map plots layout_png clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

all: rtl model layout

# LOGIC FOR D_COSIM
rtl: $(VVP)

$(VVP): rtl/sumcolp_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# BEHAVIOURAL MODEL
OSDI := build/model/sumcolp_vco.osdi

model: $(OSDI)

# Compiled under a name of its own process and then moved, so two make targets that both
# need the model (freq_map and amp_map side by side) do not overwrite each other's objects.
$(OSDI): model/sumcolp_vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $(dir $@)part_$$$$.osdi && mv $(dir $@)part_$$$$.osdi $@

# LAYOUT
# Each script draws one cell from the kit's generators and writes build/layout/CELL.gds.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# TESTS
test: pytest logic signoff

pytest:
	python3 -m pytest -q tests

logic: rtl
	tests/logic/run.sh build/logic

flow:
	flow/run.sh

# The configurations run side by side, so that the small ones fill the cores that the long
# model_cal runs leave idle at the end of sumcolp's. Each log is printed when all have ended,
# and .ci/cpu_report.py reads each run's CPU time from build/logs.
signoff: rtl model layout
	@mkdir -p build/logs && rm -f build/logs/*.status build/logs/*.time
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { /usr/bin/time -f "%U %S %e" -o build/logs/$$name.time signoff run $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || { echo "$$config failed"; status=1; }; \
	done; exit $$status

# DESIGN RUNS
calibrate: rtl layout
	signoff sim signoff/sumcolp.toml loop --corner tt --samples 0

flip:
	@for corner in $(CORNERS); do \
	  signoff sim benches/design.toml flip --corner $$corner --at f0=2.24e9,2.7e9 || exit 1; \
	done

# The whole frequency map at every corner, written to doc/freq_map.md
freq_map: model layout
	python3 benches/freq_map.py

# Amplitude against every bias code at every corner, written to doc/amp_map.md
amp_map: model layout rtl
	python3 benches/amp_map.py

# Datasheet plots from doc/freq_map.md, doc/amp_map.md and the last signoff run
plots:
	python3 benches/plots.py

# Pictures of the drawn cells, through the klayout module of $PYTHON_EXE
layout_png: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} benches/layout_png.py

clean:
	rm -rf build
