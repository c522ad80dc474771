#!/usr/bin/env bash
# Timing of the loop logic on its mapped netlist (design review S7).
#   1. Yosys: read_slang (built in), synth -top pll_logic (as
#      flow/logic_power.sh: Booth multipliers, Kogge-Stone carry chains, no
#      latch or logic loop), dfflibmap and abc onto sky130_fd_sc_hd at
#      ss_100C_1v60, the slow corner, mapped for delay (-D 17000 ps: the
#      period less the setup margin of 10 %) with buffering and sizing.
#   2. OpenSTA on that netlist at ss_100C_1v60 and at ff_n40C_1v95: REF 20 ns,
#      every register on REF's falling edge, a 5 % derate (-early 0.95,
#      -late 1.05), clock uncertainty 0.2 ns (setup) and 0.05 ns (hold), tdc_r and cnt_r changing 1 ns
#      (min) to INPUT_MAX_NS = 3 ns (max: the resolve rank's clock-to-q at the
#      slow corner with its output wire) after REF falls, outputs into kit
#      buf_2 inputs (flow/logic_sta.tcl).
# Prints sta_setup_slack_ns and sta_hold_slack_ns (worst of both libraries,
# flow/sta_slack.py), the per-library figures as info, and sta_cells. Run
# from the project root; OUT (default build/logic_sta) is the folder for its
# files. Exits non-zero on any failure, a missing report or an unparsed
# slack.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

: "${PDK_ROOT:?PDK_ROOT is not set}"
libdir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=$libdir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast=$libdir/sky130_fd_sc_hd__ff_n40C_1v95.lib
INPUT_MAX_NS=3.0
for f in "$slow" "$fast"; do [ -f "$f" ] || { echo "error: missing $f"; exit 1; }; done
out=${OUT:-build/logic_sta}
mkdir -p "$out"
RTL="rtl/pll_pkg.sv rtl/udiv.sv rtl/regs.sv rtl/tdc_decode.sv rtl/tdc_norm.sv rtl/phase_det.sv
     rtl/loop_gain.sv rtl/pi_filter.sv rtl/coarse_loop.sv rtl/lock_det.sv rtl/seq.sv rtl/pll_logic.sv"
for f in $RTL flow/logic_sta.tcl; do [ -f "$f" ] || { echo "error: missing $f"; exit 1; }; done
rm -f "$out"/pll_logic_ss.v "$out"/sta_*.log "$out"/stat.txt
# ABC's constraints: with them, abc -D maps for delay and then buffers and
# sizes (buffer; upsize; dnsize), as the stock flow's synthesis does; inputs
# driven by a kit inv_2, each output loaded by a buf_2 input (2 fF with wire)
printf 'set_driving_cell sky130_fd_sc_hd__inv_2\nset_load 0.005\n' > "$out/abc.constr"

yosys -q -l "$out/yosys.log" -p "
  read_slang $(echo $RTL) --top pll_logic
  synth -top pll_logic -flatten -booth -extra-map +/choices/kogge-stone.v -noabc
  check -assert
  select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$sr t:\$_SR_*
  dfflibmap -liberty $slow -dont_use *lpflow* -dont_use *probe*
  abc -D 17000 -constr $out/abc.constr -liberty $slow -dont_use *lpflow* -dont_use *probe*
  rename -wire -suffix _reg t:sky130_fd_sc_hd__df*
  opt_clean -purge
  setundef -zero
  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  tee -q -o $out/stat.txt stat -liberty $slow
  write_verilog -noattr -noexpr $out/pll_logic_ss.v
" || { echo "error: yosys failed (see $out/yosys.log)"; exit 1; }

cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ {print $1; exit}' "$out/stat.txt")
[ -n "$cells" ] || { echo "error: no cell count in $out/stat.txt"; exit 1; }

logs=()
for corner in ss ff; do
  lib=$slow; [ "$corner" = ff ] && lib=$fast
  log=$out/sta_$corner.log
  LIB="$lib" NETLIST="$out/pll_logic_ss.v" INPUT_MAX="$INPUT_MAX_NS" \
    sta -no_init -no_splash -exit flow/logic_sta.tcl > "$log" 2>&1 \
    || { echo "error: OpenSTA failed at $corner (see $log)"; exit 1; }
  if grep -qiE '^Warning: .*(not found|unknown|unconstrained)' "$log"; then
    echo "error: OpenSTA warned of a missing object at $corner (see $log)"; exit 1
  fi
  logs+=("$log")
done
# the worst slack of both libraries; fails on a missing or unparsed report
python3 flow/sta_slack.py "${logs[@]}" || exit 1
echo "sta_cells = $cells"
