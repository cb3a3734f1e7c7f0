# ============================================================================
# Makefile  build, test and sign-off of uluboost
# ============================================================================

CELLS   := ulb_nsw ulb_psw ulb_dly ulb_tmr ulb_cmp ulb_bias ulb_damp ulb_seq
NETLIST := $(patsubst %,build/netlist/%.spice,$(CELLS))
RTL     := rtl/ulb_pkg.sv rtl/ulb_ctrl.sv rtl/ulb_ctrl_cosim.sv
XSCHEM  := xschem -n -s -q -x --rcfile cells/xschemrc
PYTHON  ?= python3

.PHONY: all netlist layout timer-schematic ctrl rtl-test test signoff reference crossings clean

all: netlist layout ctrl

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The timer schematic has 63 repeated DAC cells and is written by a script
TIMER := units_diode=10 rth_l=820 ramp_units=12 cr_w=2.3 cr_l=2.15 pair_w=2.0 \
         pair_l=0.3 kick_w=12.0 cth=5.0 boost_l=40 stand_l=900 ped_l=1.0 \
         mpl_w=0.42 mpl_l=4 mn2_w=1

timer-schematic: tools/ulb_tmr_sch.py
	$(PYTHON) tools/ulb_tmr_sch.py cells/ulb_tmr.sch $(TIMER)

# ----------------------------------------------------------------------------
# Drawn ulb_dly from its Magic script
# ----------------------------------------------------------------------------

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ulb_dly.mag

build/layout/ulb_dly.mag: layout/ulb_dly.tcl
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null
	@test -s $@

# ----------------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------------

ctrl: build/ctrl/ulb_ctrl.vvp

build/ctrl/ulb_ctrl.vvp: $(RTL)
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ -s ulb_ctrl_cosim $(RTL)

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
	signoff run signoff/ulb_dly.toml
	signoff run signoff/uluboost.toml

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------

SHORT := bias tmr dtedge idis

build/reference/refgrid.inc: tools/refgrid.py
	@mkdir -p build/reference
	$(PYTHON) tools/refgrid.py $@

reference: all build/reference/refgrid.inc
	signoff sim tests/cases/reference.toml reference20 reference150 conv20 conv150 \
	  --corner tt,ss_cold -j 8 --out build/reference/runs

crossings: all
	-signoff sim signoff/uluboost.toml $(SHORT) --corner ss_cold --samples 0 \
	  --at vdd=1.6,2.0 --at temp=0,70 -j 8 --out build/crossings/slow
	-signoff sim signoff/uluboost.toml $(SHORT) --corner ff_hot --samples 0 \
	  --at vdd=1.6 --at temp=0,70 -j 8 --out build/crossings/fast
	-signoff sim tests/cases/crossings.toml $(SHORT) --corner ss_lowrc,ff_highrc --samples 0 \
	  -j 8 --out build/crossings/rc

clean:
	rm -rf build
