#!/bin/bash
# Shortest bench of each block at the crossings of the specification's ranges, outside CI.
# Usage: bench/crossings.sh [-j JOBS] [--out DIR] [--corners "C ..."] [BENCH ...]
set -euo pipefail

root=$(git rev-parse --show-toplevel)
out=$root/build/crossings
jobs=1
corners="ss_cold ff_hot_low tt_rc_high tt_rc_low"
while [ $# -gt 0 ]; do
  case $1 in
    -j) jobs=$2; shift 2 ;;
    --out) out=$(realpath -m "$2"); shift 2 ;;
    --corners) corners=$2; shift 2 ;;
    -*) echo "crossings: unknown option $1" >&2; exit 2 ;;
    *) break ;;
  esac
done
benches=${*:-"reg cp trim_ends obuf ripple qdet pfd div loop osc"}
tree=$out/tree
commit=$(git -C "$root" rev-parse HEAD)

fail() {
  echo "crossings: $*" >&2
  exit 1
}

# edit a generated deck, and stop if the source no longer has exactly the lines the edit expects
edit() {
  local file=$1 pattern=$2 count=$3 script=$4 found
  found=$(grep -c -E -e "$pattern" "$file" || true)
  [ "$found" -eq "$count" ] || fail "$file has $found lines matching '$pattern', $count expected; update the edit"
  sed -i -E -e "$script" "$file"
}

prepare() {
  # snapshot of HEAD, so design work in the worktree does not leak into the run
  if [ -d "$tree" ]; then
    [ "$(cat "$out/commit")" = "$commit" ] || fail "$tree holds $(cat "$out/commit"), HEAD is $commit; use another --out"
  else
    mkdir -p "$tree"
    git -C "$root" archive HEAD | tar -x -C "$tree"
    echo "$commit" > "$out/commit"
    make -C "$tree" netlists > "$out/netlists.log" 2>&1 || fail "make netlists failed, see $out/netlists.log"
  fi

  # polyphase deck cut to codes -63, 0 and +63: all I bits high for one dwell, then none, then all Q bits
  local deck=$tree/bench/trim_ends.spice
  cp "$tree/bench/polyphase.spice" "$deck.new"
  edit "$deck.new" '^vti[0-5] ti[0-5]_src 0 pulse\(' 6 \
    's/^(vti[0-5] ti[0-5]_src 0) pulse\(.*$/\1 pulse(0 {vdd} {start} {tedge} {tedge} {dwell-tedge} {8*dwell} 1)/'
  edit "$deck.new" '^vtq[0-5] tq[0-5]_src 0 pulse\(' 6 \
    's/^(vtq[0-5] tq[0-5]_src 0) pulse\(.*$/\1 pulse(0 {vdd} {start+2*dwell} {tedge} {tedge} {8*dwell} {16*dwell} 1)/'
  edit "$deck.new" '^let stop = start \+ 127\*dwell$' 1 's/^let stop = start \+ 127\*dwell$/let stop = start + 3*dwell/'
  mv "$deck.new" "$deck"

  # configuration of the four crossings (generated, git-ignored)
  write_config > "$tree/signoff/dev-crossings.toml.new"
  signoff validate "$tree/signoff/dev-crossings.toml.new" > "$out/validate.log" 2>&1 \
    || fail "the crossings configuration does not validate, see $out/validate.log"
  mv "$tree/signoff/dev-crossings.toml.new" "$tree/signoff/dev-crossings.toml"
}

write_config() {
  cat <<'EOF'
# crossings of the specification's ranges, run by bench/crossings.sh outside CI
kind = "models"
kit = "sky130"

[models]
no_liberty = "the blocks are analog and judged by the rows of their own benches"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "tt_rc_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_rc_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[library]
cells = ["hp_bias", "hp_reg", "hp_ring", "hp_ringbuf", "hp_div", "hp_pfd", "hp_cp", "hp_lf",
         "hp_poly", "hp_obuf", "hp_qdet"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "reg"
deck = "bench/reg.spice"

[[spec]]
name = "reg_headroom"
figure = "reg.headroom_mv"
min = 150

[[spec]]
name = "reg_psrr"
figure = "reg.psrr_worst_db"
min = 30

[[spec]]
name = "reg_psrr_20mhz"
figure = "reg.psrr_20mhz_db"
min = 30

[[spec]]
name = "reg_startup"
figure = "reg.startup_ok"
min = 1

[[bench]]
name = "cp"
deck = "bench/cp.spice"

[[spec]]
name = "cp_match"
figure = "cp.mismatch_max_pct"
max = 4

[[spec]]
name = "cp_match_window"
figure = "cp.mismatch_window_pct"
stretch = true

[[bench]]
name = "osc"
deck = "bench/osc.spice"
post = "python3 bench/post_osc.py"

[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 0.2

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 0.3

[[spec]]
name = "band_overlap"
figure = "osc.overlap_min_pct"
min = 10

[[spec]]
name = "lock_window_low"
figure = "osc.vctrl_lock_min_v"
min = 0.5

[[spec]]
name = "lock_window_high"
figure = "osc.vctrl_lock_max_v"
max = 1.1

[[bench]]
name = "trim_ends"
deck = "bench/trim_ends.spice"
post = "python3 bench/post_trim_ends.py"
minutes = 20

[[spec]]
name = "trim_up"
figure = "trim_ends.trim_up_deg"
min = 4
at = {fvco_ghz = 0.25}

[[spec]]
name = "trim_down"
figure = "trim_ends.trim_down_deg"
max = -4
at = {fvco_ghz = 0.25}

[[spec]]
name = "poly_error_untrimmed"
figure = "trim_ends.iq_error_code0_deg"
min = -3
max = 3
at = {fvco_ghz = 0.25}

# Every code is entered by switching a whole side at once, so the cut must show it settled.
[[spec]]
name = "poly_settle"
figure = "trim_ends.settle_drift_max_deg"
max = 0.02
at = {fvco_ghz = 0.25}

[[spec]]
name = "poly_duty_code0"
figure = "trim_ends.duty_difference_code0_pct"
stretch = true
at = {fvco_ghz = 0.25}

# hp_obuf's input swing over the three codes (DR26)
[[spec]]
name = "poly_input_slope"
figure = "trim_ends.input_slope_min_v_per_ns"
min = 0.15
at = {fvco_ghz = 0.25}

[[spec]]
name = "poly_input_amplitude"
figure = "trim_ends.input_amplitude_min_mv"
stretch = true
at = {fvco_ghz = 0.25}

# hp_obuf alone on sines of the polyphase's amplitude, the half-period trim at 0.3 GHz
[[bench]]
name = "obuf"
deck = "bench/obuf.spice"
post = "python3 bench/post_obuf.py"

# sign-off judges it at ss, 1.71 V, -40 C (DR27); here at each crossing's own temperature
[[spec]]
name = "obuf_duty_cold"
figure = "obuf.duty_equal_pct"
min = -0.15
max = 0.15
at = {fvco_ghz = [0.2, 0.25, 0.3]}

[[spec]]
name = "obuf_duty_step"
figure = "obuf.duty_step_pct"
stretch = true
at = {fvco_ghz = [0.2, 0.25, 0.3]}

[[spec]]
name = "obuf_edge_step"
figure = "obuf.edge_step_deg"
stretch = true
at = {fvco_ghz = [0.2, 0.25, 0.3]}

[[spec]]
name = "obuf_dtrim_step"
figure = "obuf.dtrim_step_deg"
max = 0.3
at = {fvco_ghz = 0.3}

[[spec]]
name = "obuf_dtrim_range"
figure = "obuf.dtrim_range_deg"
min = 14
at = {fvco_ghz = 0.3}

[[bench]]
name = "ripple"
deck = "bench/ripple.spice"
post = "python3 bench/post_ripple.py"

[[spec]]
name = "chain_ripple"
figure = "ripple.tie_pp_ps"
max = 2

[[bench]]
name = "qdet"
deck = "bench/qdet.spice"
post = "python3 bench/post_qdet.py"

[[spec]]
name = "qdet_null"
figure = "qdet.null_deg"
min = -0.3
max = 0.3
at = {fvco_ghz = 0.25}

[[spec]]
name = "qdet_settle"
figure = "qdet.settle_cycles"
max = 10
at = {fvco_ghz = 0.25}

[[spec]]
name = "qdet_ripple"
figure = "qdet.ripple_deg"
max = 0.1
stretch = true
at = {fvco_ghz = 0.25}

# the duty mode's null is run at 0.3 GHz alone, as in sign-off
[[spec]]
name = "qdet_duty_null"
figure = "qdet.duty_null_deg"
min = -0.1
max = 0.1
at = {fvco_ghz = 0.3}

[[bench]]
name = "pfd"
deck = "bench/pfd.spice"

[[spec]]
name = "pfd_reset"
figure = "pfd.reset_path_ns"
max = 1

[[spec]]
name = "pfd_wide_lock"
figure = "pfd.wide_in_lock"
max = 0

[[spec]]
name = "pfd_wide_error"
figure = "pfd.wide_at_2ns"
min = 1

[[bench]]
name = "div"
deck = "bench/div.spice"

[[spec]]
name = "div_n4"
figure = "div.ratio_n4"
min = 4
max = 4

[[spec]]
name = "div_n5"
figure = "div.ratio_n5"
min = 5
max = 5

[[spec]]
name = "div_n6"
figure = "div.ratio_n6"
min = 6
max = 6

[[spec]]
name = "div_spread"
figure = "div.ratio_spread"
max = 0.05

# whole loop on transistors, N = 5, with the loop rows of sign-off
[[bench]]
name = "loop"
command = "python3 bench/loop.py --n 5"
cell = ["hp_bias", "hp_reg", "hp_ring", "hp_ringbuf", "hp_div", "hp_pfd", "hp_cp", "hp_lf",
        "hp_poly", "hp_obuf", "hp_qdet"]
minutes = 90

[[spec]]
name = "lock_start"
figure = "loop.start_error_ns"
min = 2.5

[[spec]]
name = "lock_freq"
figure = "loop.freq_error_ppm"
max = 100

[[spec]]
name = "lock_corners"
figure = "loop.hold_error_ps"
max = 50

[[spec]]
name = "static_offset"
figure = "loop.static_offset_ps"
max = 30
stretch = true

[[spec]]
name = "ref_spur"
figure = "loop.spur_dbc"
max = -33

# Power is specified at tt alone, so here it is reported.
[[spec]]
name = "power"
figure = "loop.power_mw"
stretch = true
EOF
}

run_one() {
  local bench=$1 corner=$2 status=0
  local run=$out/$bench.$corner
  echo "== $bench $corner start $(date -u +%H:%M:%S)"
  ( cd "$tree" && /usr/bin/time -o "$run.time" -f "cpu_s = %U user %S sys, wall %e s" \
      signoff sim signoff/dev-crossings.toml "$bench" --corner "$corner" -j 1 --out "$run" ) > "$run.log" 2>&1 \
    || status=$?
  echo "$status" > "$run.status"
  echo "== $bench $corner exit $status $(date -u +%H:%M:%S) $(cat "$run.time" 2>/dev/null | tail -n 1)"
  tail -n 12 "$run.log"
}

mkdir -p "$out"
exec 9> "$out/.prepare"
flock 9
prepare
flock -u 9
echo "== commit $commit, out $out"

# every crossing of a bench before the next bench, at most $jobs at once
running=0
for bench in $benches; do
  for corner in $corners; do
    if [ "$running" -ge "$jobs" ]; then
      wait -n || true
      running=$((running - 1))
    fi
    run_one "$bench" "$corner" &
    running=$((running + 1))
  done
done
wait

failed=0
for bench in $benches; do
  for corner in $corners; do
    status=$(cat "$out/$bench.$corner.status" 2>/dev/null || echo missing)
    if [ "$status" != 0 ]; then
      echo "== $bench $corner did not pass (exit $status), see $out/$bench.$corner.log"
      failed=1
    fi
  done
done
exit "$failed"
