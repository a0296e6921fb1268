# sumcolp build and test targets. Run from the project root.

CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
VVP := build/rtl/sumcolp_cal.vvp
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl layout test pytest logic signoff calibrate flip clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

all: rtl layout

# LOGIC FOR D_COSIM
rtl: $(VVP)

$(VVP): rtl/sumcolp_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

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

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# DESIGN RUNS
calibrate: rtl layout
	signoff sim signoff/sumcolp.toml loop --corner tt --samples 0

flip:
	@for corner in $(CORNERS); do \
	  signoff sim benches/design.toml flip --corner $$corner --at f0=2.24e9,2.7e9 || exit 1; \
	done

clean:
	rm -rf build
