#!/bin/sh
# Shortest bench of each block at the crossings of the specification's ranges, outside CI.
# Usage: bench/crossings.sh [BENCH ...]   (default: every bench below, in this order)
# Runs one simulation at a time on a snapshot of the committed tree, in build/crossings/.
set -eu

root=$(git rev-parse --show-toplevel)
work=$root/build/crossings
tree=$work/tree
benches=${*:-"reg cp osc trim_ends ripple qdet pfd div"}
corners="ss_cold ff_hot_low tt_rc_high tt_rc_low"

# snapshot of HEAD, so design work in the worktree does not leak into the run
if [ ! -d "$tree" ]; then
  mkdir -p "$tree"
  git -C "$root" archive HEAD | tar -x -C "$tree"
  git -C "$root" rev-parse HEAD > "$work/commit"
  make -C "$tree" netlists > "$work/netlists.log" 2>&1
fi

# short trim check: codes -31, 0 and +31 of the polyphase sweep at 0.25 GHz
sed -e 's/^  let code = code + 1$/  let code = code + 31/' \
  "$tree/bench/polyphase.spice" > "$tree/bench/trim_ends.spice"
grep -q 'code = code + 31' "$tree/bench/trim_ends.spice"
cat > "$tree/bench/post_trim_ends.py" <<'EOF'
#!/usr/bin/env python3
"""Trim reach and untrimmed I/Q error from codes -31, 0 and +31 (crossings run)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.iq import iq_error_deg
from measure.wave import column, read_wrdata

folder = os.environ.get("SIGNOFF_DIR", ".")
errors = {}
try:
    for code in (-31, 0, 31):
        path = os.path.join(folder, f"iq_code_{code}")
        waves = read_wrdata(path)
        i_diff = column(waves, "i_p", path) - column(waves, "i_n", path)
        q_diff = column(waves, "q_p", path) - column(waves, "q_n", path)
        errors[code] = iq_error_deg(waves["time"], i_diff, q_diff)
except MeasureError as error:
    print(f"post_trim_ends: {error}", file=sys.stderr)
    sys.exit(1)
print(f"trim_up_deg = {errors[31] - errors[0]:.4f}")
print(f"trim_down_deg = {errors[-31] - errors[0]:.4f}")
print(f"iq_error_code0_deg = {errors[0]:.4f}")
EOF

# configuration of the four crossings (generated, git-ignored)
cat > "$tree/signoff/dev-crossings.toml" <<'EOF'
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
EOF
signoff validate "$tree/signoff/dev-crossings.toml"

# one simulation at a time, every crossing of a bench before the next bench
cd "$tree"
for bench in $benches; do
  for corner in $corners; do
    log=$work/$bench.$corner.log
    echo "== $bench $corner $(date -u +%H:%M:%S)"
    status=0
    /usr/bin/time -f "cpu_s = %U user %S sys, wall %e s" \
      signoff sim signoff/dev-crossings.toml "$bench" --corner "$corner" -j 1 > "$log" 2>&1 || status=$?
    tail -n 12 "$log"
    [ "$status" -eq 0 ] || echo "== $bench $corner exited $status"
  done
done
