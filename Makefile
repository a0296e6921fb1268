# sumcolp build and test targets. Run from the project root.

CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
VVP := build/rtl/sumcolp_cal.vvp
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl test pytest logic signoff calibrate flip clean

all: rtl

# LOGIC FOR D_COSIM
rtl: $(VVP)

$(VVP): rtl/sumcolp_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# TESTS
test: pytest logic signoff

pytest:
	python3 -m pytest -q tests

logic: rtl
	tests/logic/run.sh build/logic

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# DESIGN RUNS
calibrate: rtl
	signoff sim signoff/sumcolp.toml loop --corner tt --samples 0

flip:
	@for corner in $(CORNERS); do \
	  signoff sim benches/design.toml flip --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
