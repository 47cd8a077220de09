"""Cold-start figures from the waves that bench/startup.spice wrote.

The first band count is placed as the logic places it: the two flops that synchronise the ok flags, the
sequencer's wait for the regulators to settle, the band search's wait before its first count, and then
64 reference cycles of count. The waits are read from the RTL, so the bench follows the logic. The ring
is timed on its own output (the divider only counts it), and its settled speed comes from the second
run, started from the operating point at the corner's supply.
"""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.startup import flags_up, localparam, window_frequency  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

F_REF = 50e6
COUNT_CYCLES = 64
SYNC_FLOPS = 2
# WAIT_SUPPLY to BAND and the search's start: one reference cycle each
HANDOFF_CYCLES = 2
# the settled run, 8 us: two count windows at its end, after the ring's start has settled through the
# follower's gate filter (about 1.1 us)
SETTLED_START_S = 8e-6 - 2 * COUNT_CYCLES / F_REF
SETTLED_HALF_S = COUNT_CYCLES / F_REF


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    cold_path, settled_path = folder / "startup.dat", folder / "settled.dat"
    cold = read_wrdata(cold_path)
    time = column(cold, "time", cold_path)
    supply = float(column(cold, "v(vdd)", cold_path)[-1])

    logic = ROOT / "rtl" / "hp_logic.sv"
    search = ROOT / "rtl" / "hp_band_search.sv"
    wait = localparam(logic.read_text(), "SUPPLY_SETTLE_CYCLES", logic.name)
    settle_first = localparam(search.read_text(), "SETTLE_FIRST", search.name)

    t_ok = flags_up(time, {"vreg_ok": column(cold, "v(vreg_ok)", cold_path),
                           "vbuf_ok": column(cold, "v(vbuf_ok)", cold_path)}, supply / 2)
    count_length = COUNT_CYCLES / F_REF
    first_start = t_ok + (SYNC_FLOPS + HANDOFF_CYCLES + wait + settle_first) / F_REF
    if first_start + count_length > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.2f} us, before the first count ends at "
                           f"{(first_start + count_length) * 1e6:.2f} us")
    ring = crossings(time, column(cold, "vdiff", cold_path), 0.0, "rise")
    first = window_frequency(ring, first_start, count_length)

    settled_waves = read_wrdata(settled_path)
    settled_time = column(settled_waves, "time", settled_path)
    settled_edges = crossings(settled_time, column(settled_waves, "vdiff", settled_path), 0.0, "rise")
    settled = window_frequency(settled_edges, SETTLED_START_S, 2 * SETTLED_HALF_S)
    halves = [window_frequency(settled_edges, SETTLED_START_S + k * SETTLED_HALF_S, SETTLED_HALF_S)
              for k in (0, 1)]

    vreg = column(cold, "v(vreg)", cold_path)
    vreg_settled = float(column(settled_waves, "v(vreg)", settled_path)[-1])
    vreg_ok = float(np.interp(t_ok, time, vreg))
    vreg_first = float(np.interp(first_start, time, vreg))
    # the rise after the flags as one time constant: vreg within 1/e of its gap at the flags
    after = (time > t_ok) & (vreg_settled - vreg <= (vreg_settled - vreg_ok) / np.e)
    if vreg_ok >= vreg_settled or not after.any():
        raise MeasureError(f"vreg does not settle after the flags in the run ({vreg_ok:.4f} V at the flags, "
                           f"{vreg[-1]:.4f} V at the end, {vreg_settled:.4f} V settled)")
    tau = float(time[after][0] - t_ok)

    print(f"startup: both ok flags up at {t_ok * 1e6:.3f} us; the sequencer waits {wait} reference cycles "
          f"and band search {settle_first} more, so the first count runs {first_start * 1e6:.3f} to "
          f"{(first_start + count_length) * 1e6:.3f} us")
    print(f"startup: ring at band 4, {first / 1e9:.5f} GHz in the first count, {settled / 1e9:.5f} GHz "
          f"settled; vreg {vreg_ok:.4f} V at the flags, {vreg_first:.4f} V at the first count, "
          f"{vreg_settled:.4f} V settled")
    print(f"flags_up_us = {t_ok * 1e6:.4f}")
    print(f"first_count_pct = {100 * first / settled:.3f}")
    print(f"first_count_error_pct = {abs(100 * first / settled - 100):.3f}")
    print(f"settled_ghz = {settled / 1e9:.5f}")
    print(f"settled_drift_pct = {abs(100 * halves[1] / halves[0] - 100):.4f}")
    print(f"vreg_ok_fraction = {vreg_ok / vreg_settled:.4f}")
    print(f"vreg_rise_tau_us = {tau * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        sys.exit(1)
