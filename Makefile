# Megring build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := megring_bias megring_vi megring_mirror megring_ringbias megring_stage megring_tap
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := rtl/megring_decode.sv rtl/megring_sinc2.sv rtl/megring_dsp.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl test cpu split signoff check clean

# MAIN JOB
# The whole converter on transistors with its logic, at the typical corner.
all: netlists rtl
	signoff sim signoff/megring.toml convert --corner tt

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@test -s $@

# LOGIC
rtl: build/rtl/megring_dsp.vvp

build/rtl/megring_dsp.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s megring_dsp $(RTL)

# CPU COST
# Time steps a simulated microsecond of the whole converter, for the CPU table.
cpu: netlists
	signoff sim signoff/megring.toml cpu --corner tt

# LINEARITY SPLIT
# The front end's differential current and one ring's frequency against its current, at the three corners.
# Outside CI. The figures are collected in build/split/figures.txt.
SPLIT_CORNERS := tt ss_cold ff_hot

split: netlists
	@mkdir -p build/split
	@rm -f build/split/figures.txt
	@for corner in $(SPLIT_CORNERS); do for bench in frontend ringsplit; do \
	  signoff sim signoff/megring.toml $$bench --corner $$corner --out build/split/$$bench-$$corner \
	    > build/split/$$bench-$$corner.log || exit 1; \
	  head -1 build/split/$$bench-$$corner.log | tee -a build/split/figures.txt; done; done

# MEASUREMENT SCRIPT TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: netlists rtl
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: netlists rtl test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
