#!/usr/bin/env bash
# Runs the loop logic's checks and benches from the project root:
#   lint (Verilator -Wall), synthesis (Yosys read_slang, synth, no latch or loop),
#   tb_units, tb_loop (cases preset, lin_lo, lin_hi, r2, r3, r3b, r3s, cold12, cold24,
#   handover12, handover24, s12, duty46, duty54, late, seq, r10), tb_reset,
#   the logic's bench around the loop model (model/tb/logic_bench.py: the RTL
#   closed around the DCO, TDC, retime and counter models, 21 cases),
#   and the timing of the mapped netlist (flow/logic_sta.sh: Yosys onto
#   sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 and ff_n40C_1v95 with a 5 %
#   derate).
# Prints every PASS/FAIL line, the benches' figures (cold-start cycles, NORM
# ratios, deviation from the linear loop), then reset_x = N, plant_failures = M (checks of the benches around
# the behavioural plant of tests/rtl/plant.sv), plant_unlisted_failures = K
# (those not in tests/rtl/listed_misses.txt), failures = F (every failed check
# of the bench around the loop model, nothing subtracted), sta_setup_slack_ns and
# sta_hold_slack_ns (worst of both libraries), wall_s = S and the line
# "N passed, M failed" (every check above, both kinds of bench). Works in
# $SIGNOFF_DIR when signoff runs it (else build/rtl). Exits non-zero when a tool
# or a simulation fails to run, a bench ends without its count line, the bench
# around the model cannot run or its count disagrees with its FAIL lines, or the
# timing has no slack to print; failed checks are counted, not hidden.
set -u
t0=$(date +%s)
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

RTL="rtl/pll_pkg.sv rtl/udiv.sv rtl/regs.sv rtl/tdc_decode.sv rtl/tdc_norm.sv rtl/phase_det.sv
     rtl/loop_gain.sv rtl/pi_filter.sv rtl/coarse_loop.sv rtl/lock_det.sv rtl/seq.sv rtl/pll_logic.sv"
for f in $RTL tests/rtl/dco_units.sv tests/rtl/plant.sv tests/rtl/tb_units.sv tests/rtl/tb_loop.sv tests/rtl/tb_reset.sv; do
  [ -f "$f" ] || { echo "error: missing $f"; exit 1; }
done

n_pass=0; n_fail=0; broken=0; reset_x=""
log=$out/run.log
: > "$log"

# listed misses: failing checks that stay in the benches (tests/rtl/listed_misses.txt)
listed=tests/rtl/listed_misses.txt
[ -f "$listed" ] || { echo "error: missing $listed"; exit 1; }
n_unlisted=0

tally() {   # reads a bench's output, echoes its PASS/FAIL lines, counts them
  local text="$1" p f line prefix hit
  printf '%s\n' "$text" | grep -E '^(PASS|FAIL|info):|^[a-z0-9_]+ = -?[0-9.]+$' | grep -v '^reset_x = ' || true
  p=$(printf '%s\n' "$text" | grep -c '^PASS:' || true)
  f=$(printf '%s\n' "$text" | grep -c '^FAIL:' || true)
  n_pass=$((n_pass + p)); n_fail=$((n_fail + f))
  while IFS= read -r line; do
    hit=0
    while IFS=$'\t' read -r prefix _; do
      case "$prefix" in ''|'#'*) continue ;; esac
      case "$line" in "$prefix"*) hit=1 ;; esac
    done < "$listed"
    [ "$hit" -eq 1 ] && echo "listed miss: ${line#FAIL: }" || n_unlisted=$((n_unlisted + 1))
  done < <(printf '%s\n' "$text" | grep '^FAIL:' || true)
}

# ---- lint ----------------------------------------------------------------------
if verilator --lint-only -Wall --top-module pll_logic $RTL >> "$log" 2>&1; then
  tally "PASS: verilator --lint-only -Wall clean"
else
  tally "FAIL: verilator --lint-only -Wall (see $log)"
fi

# ---- synthesis: read_slang, synth up to fine mapping, no latch, no loop ---------
# (read_slang makes an incomplete always_comb a logic loop, not a latch, so
# check -assert stands beside the latch select; the whole synth with gate
# mapping runs in flow/logic_power.sh)
if yosys -q -p "read_slang $(echo $RTL) --top pll_logic; synth -top pll_logic -run :fine;
      check -assert;
      select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$sr t:\$_SR_*" \
      >> "$log" 2>&1; then
  tally "PASS: yosys read_slang and synth -top pll_logic (coarse), no latch, no logic loop"
else
  tally "FAIL: yosys read_slang, synth, check or the latch check (see $log)"
fi

# ---- Icarus benches --------------------------------------------------------------
compile() {   # name, files...
  local name=$1; shift
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" >> "$log" 2>&1; then
    echo "error: iverilog failed on $name (see $log)"; broken=1; return 1
  fi
}

run_bench() {   # vvp file, summary pattern, args...
  local vvp=$1 pat=$2; shift 2
  local text
  if ! text=$(vvp -n "$vvp" "$@" 2>&1); then
    echo "error: vvp failed: $vvp $*"; broken=1
  fi
  printf '%s\n' "$text" >> "$log"
  if ! printf '%s\n' "$text" | grep -qE "$pat"; then
    echo "error: $vvp $* ended without its count line"; broken=1
  fi
  tally "$text"
  bench_text="$text"
}

if compile units $RTL tests/rtl/dco_units.sv tests/rtl/tb_units.sv; then
  run_bench "$out/units.vvp" '^units: [0-9]+ passed'
fi
if compile loop $RTL tests/rtl/dco_units.sv tests/rtl/plant.sv tests/rtl/tb_loop.sv; then
  for c in preset lin_lo lin_hi r2 r3 r3b r3s cold12 cold24 handover12 handover24 s12 duty46 duty54 late seq r10; do
    run_bench "$out/loop.vvp" "^loop $c: [0-9]+ passed" "+case=$c"
  done
fi
if compile reset $RTL tests/rtl/dco_units.sv tests/rtl/plant.sv tests/rtl/tb_reset.sv; then
  run_bench "$out/reset.vvp" '^reset_x = [0-9]+$'
  reset_x=$(printf '%s\n' "$bench_text" | sed -n 's/^reset_x = \([0-9]*\)$/\1/p')
fi

# ---- the logic's bench around the loop model ----------------------------------------
# one Icarus process; its checks are not the plant's, so they stay out of
# plant_failures and its listed misses (failures = F, PASS/FAIL lines as printed)
lb_fail=""
lb_text=$(python3 model/tb/logic_bench.py --rtl rtl --out "$out/logic_model" --jobs 1 2>&1)
lb_rc=$?
printf '%s\n' "$lb_text" >> "$log"
printf '%s\n' "$lb_text" | grep -E '^(PASS|FAIL|info):' || true
lb_p=$(printf '%s\n' "$lb_text" | grep -c '^PASS:' || true)
lb_f=$(printf '%s\n' "$lb_text" | grep -c '^FAIL:' || true)
lb_n=$(printf '%s\n' "$lb_text" | grep -c '^failures = [0-9][0-9]*$' || true)
[ "$lb_n" -eq 1 ] && lb_fail=$(printf '%s\n' "$lb_text" | sed -n 's/^failures = \([0-9]*\)$/\1/p')
if [ "$lb_rc" -ne 0 ]; then
  echo "error: model/tb/logic_bench.py exited $lb_rc (see $log)"; broken=1
fi
if [ -z "$lb_fail" ]; then
  echo "error: model/tb/logic_bench.py printed $lb_n failures lines, not one"; broken=1
elif [ "$lb_fail" -ne "$lb_f" ]; then
  echo "error: model/tb/logic_bench.py: failures = $lb_fail against $lb_f FAIL lines"; broken=1
elif [ $((lb_p + lb_f)) -eq 0 ]; then
  echo "error: model/tb/logic_bench.py made no check"; broken=1
fi
n_pass=$((n_pass + lb_p)); n_fail_all=$((n_fail + lb_f))

# ---- timing of the mapped netlist ---------------------------------------------------
sta_text=$(OUT="$out/sta" bash flow/logic_sta.sh 2>&1) || { echo "error: flow/logic_sta.sh failed"; broken=1; }
printf '%s\n' "$sta_text" >> "$log"
printf '%s\n' "$sta_text" | grep -E '^(info|error):' || true
sta_setup=$(printf '%s\n' "$sta_text" | sed -n 's/^sta_setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p')
sta_hold=$(printf '%s\n' "$sta_text" | sed -n 's/^sta_hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p')
[ -n "$sta_setup" ] && [ -n "$sta_hold" ] || { echo "error: no slack from flow/logic_sta.sh"; broken=1; }

[ -n "$reset_x" ] || { echo "error: the reset test printed no reset_x"; broken=1; }
[ -n "$reset_x" ] && echo "reset_x = $reset_x"
echo "plant_failures = $n_fail"
echo "plant_unlisted_failures = $n_unlisted"
[ -n "$lb_fail" ] && echo "failures = $lb_fail"
[ -n "$sta_setup" ] && echo "sta_setup_slack_ns = $sta_setup"
[ -n "$sta_hold" ] && echo "sta_hold_slack_ns = $sta_hold"
echo "wall_s = $(( $(date +%s) - t0 ))"
echo "$n_pass passed, $n_fail_all failed"
[ "$broken" -eq 0 ] || exit 1
exit 0
