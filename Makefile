# ============================================================================
# Makefile  build, test and sign-off of uluboost
# ============================================================================

CELLS   := ulb_nsw ulb_psw ulb_dly ulb_tmr ulb_cmp ulb_bias ulb_damp ulb_seq
NETLIST := $(patsubst %,build/netlist/%.spice,$(CELLS))
RTL     := rtl/ulb_pkg.sv rtl/ulb_ctrl.sv rtl/ulb_ctrl_cosim.sv
XSCHEM  := xschem -n -s -q -x --rcfile cells/xschemrc
PYTHON  ?= python3

.PHONY: all netlist ctrl rtl-test test signoff clean

all: netlist ctrl benches/stepgrid.inc

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------------

ctrl: build/ctrl/ulb_ctrl.vvp

build/ctrl/ulb_ctrl.vvp: $(RTL)
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ -s ulb_ctrl_cosim $(RTL)

benches/stepgrid.inc: tools/stepgrid.py
	$(PYTHON) tools/stepgrid.py $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

rtl-test: build/rtl/tb_ulb_ctrl.vvp
	vvp -n build/rtl/tb_ulb_ctrl.vvp

build/rtl/tb_ulb_ctrl.vvp: rtl/ulb_pkg.sv rtl/ulb_ctrl.sv tests/rtl/tb_ulb_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s tb_ulb_ctrl $^

test: rtl-test
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/uluboost.toml

clean:
	rm -rf build
