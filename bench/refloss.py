#!/usr/bin/env python3
"""Reference loss on transistors: hp_logic through d_cosim around the whole analog deck, the reference stopped for 2 us."""

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import quad  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.refloss import read_log, refloss_figures  # noqa: E402
from spicerun import Corner, SimulationError, cpu_minutes  # noqa: E402

# N is the logic's reset value. A write of N would restart band search, so the run writes none.
N = 5

FIRST_EDGE = 10e-9
GAP_CYCLES = 100
LOCKED_CYCLES = 10
# Both allow for the three trims (about 500 cycles) after the 64-cycle phase window.
FIRST_LOCK_CYCLES = 900
RELOCK_CYCLES = 1100
FINISH_CYCLES = 4
WINDOW = 100e-9

OUTPUTS = ("i_p", "q_p", "i_n", "q_n")
PROBES = ("ref", "fb", "vctrl", "locked", "hold", "finish") + OUTPUTS

# logic pins in the wrapper's port order, and the deck's node for each
INPUTS = ("ref", "fb", "wide", "dec", "vreg_ok", "vbuf_ok")
CODES = [f"n{bit}" for bit in (2, 1, 0)] + [f"b{bit}" for bit in (2, 1, 0)]
CODES += [f"ti{bit}" for bit in range(5, -1, -1)] + [f"tq{bit}" for bit in range(5, -1, -1)]
CODES += [f"di{bit}" for bit in range(7, -1, -1)] + [f"dq{bit}" for bit in range(7, -1, -1)] + ["md1", "md0"]
OUTPUT_PINS = ["refsrc", "pd", "en", "rst_n", "hold", "bypass"] + CODES + ["swap", "strobe", "locked", "finish"]
UNBUFFERED = ("refsrc", "locked", "finish")
STRONG = ("swap", "strobe")


def logic_lines(vdd, kit):
    """hp_logic in its wrapper: inputs through a kit buffer each as the logic's input gates, outputs
    through kit buffers as its output stages. The reference, locked and finish go to the bench."""
    inputs = " ".join(f"{pin}_in" for pin in INPUTS)
    sampled = " ".join(f"{pin}_d" for pin in INPUTS)
    driven = " ".join(f"{pin}_d" for pin in OUTPUT_PINS)
    bridged = " ".join(pin if pin in UNBUFFERED else f"{pin}_b" for pin in OUTPUT_PINS)
    lines = ["* logic: hp_logic in its bench wrapper through d_cosim", f".include {kit}",
             f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
             f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p",
             ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"refloss_logic.vvp\"]"]
    # ngspice lowers trtol to 1 where XSPICE devices are present, which about doubles the time steps.
    # xtrtol keeps the default of 7 that the loop bench's decks run with.
    lines.append(".options xtrtol=7")
    lines += [f"xin_{pin} {pin} 0 0 vdd vdd {pin}_in sky130_fd_sc_hd__buf_1" for pin in INPUTS]
    lines += [f"ain [{inputs}] [{sampled}] bridge_in",
              f"alogic [{sampled}] [{driven}] logic",
              f"aout [{driven}] [{bridged}] bridge_out"]
    for pin in OUTPUT_PINS:
        if pin not in UNBUFFERED:
            strength = "buf_2" if pin in STRONG else "buf_1"
            lines.append(f"xdrv_{pin} {pin}_b 0 0 vdd vdd {pin} sky130_fd_sc_hd__{strength}")
    lines += ["rlocked locked 0 1meg", "rfinish finish 0 1meg"]
    return lines


def reference_lines():
    """The wrapper's reference through two kit inverters as from a pad."""
    return ("xrefa refsrc 0 0 vdrv vdrv refb sky130_fd_sc_hd__inv_2\n"
            "xrefb refb 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2\n")


def plan(band):
    return {"reset_ns": loop.T_RESET * 1e9, "first_edge_ns": FIRST_EDGE * 1e9, "band": band,
            "locked_cycles": LOCKED_CYCLES, "gap_cycles": GAP_CYCLES, "first_lock_cycles": FIRST_LOCK_CYCLES,
            "relock_cycles": RELOCK_CYCLES, "finish_cycles": FINISH_CYCLES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    try:
        corner = Corner()
        folder = pathlib.Path(arguments.folder)
        run = folder / "refloss"
        run.mkdir(parents=True, exist_ok=True)
        sources = [ROOT / "bench" / "refloss_logic.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
        build = subprocess.run(["iverilog", "-g2012", "-o", str(run / "refloss_logic.vvp")] + [str(path) for path in sources],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise SimulationError(f"iverilog failed: {build.stderr.strip()[:300]}")
        kit = quad.kit_cells(corner.netlist, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"], folder)

        # band and control voltage of the lock point, measured at the corner as the loop bench does
        bring_up = loop.Loop(corner, folder, N)
        band, vctrl, _ = bring_up.bring_up()

        settings = plan(band)
        (run / "refloss_plan.txt").write_text("".join(f"{key} {value}\n" for key, value in settings.items()))
        (run / "refloss.log").unlink(missing_ok=True)
        longest = FIRST_EDGE + (FIRST_LOCK_CYCLES + LOCKED_CYCLES + GAP_CYCLES + RELOCK_CYCLES + FINISH_CYCLES + 2) * loop.T_REF
        text = loop.deck(corner, f"reference loss, N = {N}, band {band}", n=N, band=band, hold=0, stop=longest,
                         vctrl=vctrl, probes=PROBES, reference=reference_lines(),
                         controls=logic_lines(corner.vdd, kit), stop_when=f"v(finish) > {corner.vdd / 2:.4f}")
        # The run ends on the wrapper's finish, well before longest; the figures check that it got there.
        waves, _ = loop.simulate(folder, "refloss", text, 0.0)
        events = read_log(run / "refloss.log")
        figures = refloss_figures(waves, events, corner.vdd, loop.T_REF, OUTPUTS, WINDOW)
    except (SimulationError, MeasureError) as error:
        print(f"refloss: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
