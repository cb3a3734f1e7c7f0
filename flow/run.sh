#!/usr/bin/env bash
# ============================================================================
# run.sh  stock sky130hd OpenROAD flow of ulb_ctrl
# ============================================================================

set -euo pipefail

# The power figures use the switching activity of the logic bench, the
# controller around the cycle model at the typical parameters
TB_FILES=${TB_FILES:-"rtl/ulb_pkg.sv rtl/ulb_ctrl.sv model/ulb_model.sv benches/logic_tb.sv"}
TB_INCLUDE=${TB_INCLUDE:-model/tt}
TB_TOP=${TB_TOP:-logic_tb}
DUT_SCOPE=${DUT_SCOPE:-$TB_TOP.dut}

LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIB_TYPICAL=$LIB_DIR/sky130_fd_sc_hd__tt_025C_1v80.lib
LIB_SLOW=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib
LIB_FAST=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"

export PROJECT_ROOT=$PWD
WORK=$(realpath "$SIGNOFF_DIR")
RESULTS=$WORK/results/sky130hd/ulb_ctrl/base
mkdir -p "$WORK/sta"

# Yosys runs abc in TMPDIR, and the flow's image capture needs a runtime folder
export TMPDIR=/tmp
export XDG_RUNTIME_DIR=$WORK/runtime
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

run_logged() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow: '$1' failed, see $log" >&2
    exit 1
  fi
}

# ----------------------------------------------------------------------------
# Switching activity
# ----------------------------------------------------------------------------

# shellcheck disable=SC2086
run_logged "$WORK/iverilog.log" \
  iverilog -g2012 -I "$TB_INCLUDE" -o "$WORK/activity.vvp" -s "$TB_TOP" -s vcd_dump \
    -DDUT_SCOPE="$DUT_SCOPE" $TB_FILES flow/vcd_dump.sv
run_logged "$WORK/vvp.log" vvp -n "$WORK/activity.vvp" +vcd="$WORK/activity.vcd"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# make runs in the run folder so that every file the flow writes lands there.
# The flow's own lvs target fails as installed and is left out. LVS is Magic
# and netgen through signoff.
( cd "$WORK" && run_logged "$WORK/flow.log" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" \
      WORK_HOME="$WORK" NUM_CORES=2 finish )

# ----------------------------------------------------------------------------
# Timing and power, one corner a session
# ----------------------------------------------------------------------------

sta_corner() {
  FLOW_CORNER=$1 FLOW_LIB=$2 FLOW_TIMING=$3 FLOW_REPORTS=$WORK/sta \
  FLOW_NETLIST=$RESULTS/6_final.v FLOW_SPEF=$RESULTS/6_final.spef \
  FLOW_SDC=$PROJECT_ROOT/flow/ulb_ctrl.sdc \
  FLOW_VCD=$WORK/activity.vcd FLOW_VCD_SCOPE=${DUT_SCOPE//./\/} \
    run_logged "$WORK/sta/sta_$1.log" sta -no_splash -exit flow/sta.tcl
}

sta_corner slow    "$LIB_SLOW"    1
sta_corner fast    "$LIB_FAST"    1
sta_corner typical "$LIB_TYPICAL" 0

python3 flow/figures.py "$WORK"
