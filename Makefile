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

.PHONY: all netlists rtl rtl-bench test cpu signoff check clean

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

# LOGIC BENCH
# Prints the figures alone, and fails where the run did not reach its end or a
# figure is missing, so a broken run never reads as zero failures.
RTL_FIGURES := failures checked unknown_outputs

rtl-bench: build/rtl/rtl_tb.vvp
	@vvp -n build/rtl/rtl_tb.vvp > build/rtl/rtl_bench.log 2>&1 || { cat build/rtl/rtl_bench.log >&2; exit 1; }
	@grep -qx 'rtl bench complete' build/rtl/rtl_bench.log || { cat build/rtl/rtl_bench.log >&2; echo "rtl bench: run did not complete" >&2; exit 1; }
	@for figure in $(RTL_FIGURES); do \
	  test "$$(grep -c "^$$figure = [0-9][0-9]*$$" build/rtl/rtl_bench.log)" = 1 || \
	    { echo "rtl bench: no single figure $$figure" >&2; exit 1; }; done
	@grep -E '^[a-z0-9_]+ = -?[0-9.]+$$' build/rtl/rtl_bench.log

build/rtl/rtl_tb.vvp: $(RTL) benches/rtl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s rtl_tb $(RTL) benches/rtl_tb.sv

# CPU COST
# Time steps a simulated microsecond of the whole converter, for the CPU table.
cpu: netlists
	signoff sim signoff/megring.toml cpu --corner tt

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
