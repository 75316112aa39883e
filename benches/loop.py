#!/usr/bin/env python3
"""Closed loop on transistors at 600 MHz: every analog block as transistors, the logic RTL through d_cosim.

Bench notes
- The run starts from codes 100 ps short of lock with the logic in fine tracking. The lock code is found first
  by open-loop runs of the same core with the codes held: one run per band reads every tap, then one run at
  the chosen coarse code reads the interpolator. The logic's register writer loads the start codes after reset
  and resumes fine tracking; cycle 0 of the figures is the first cycle in fine tracking.
- The phase error is the replica pad's differential crossing against the CK source's differential crossing.
- Cost: before the bench was written, a timed 12-cycle run of the whole transistor deck with the logic in
  d_cosim took 198 s of ngspice CPU (16.5 s a cycle at 200 steps a cycle, 8-core machine under load). A
  whole run at typical (32 open-loop cycles, then 140 closed-loop cycles) took 2459 s of ngspice CPU.
"""

import argparse
import pathlib
import resource
import sys

import numpy as np

from ginstrobe import loopdeck, measure, spice
from ginstrobe.coredeck import (START, band_tables, bias_start, clock_sources, core_instance, find_lock_code,
                                follow, includes, run_deck, select_pattern)

ROOT = spice.ROOT
LOGIC_LIBRARY = ROOT / "build" / "cosim" / "loop_cosim.so"
FINE_TRACK = 4

# Node shunts tried in turn: the core's operating point has trim plates and latches that can keep
# gmin and source stepping from converging, and a shunt of 100 Mohm or more on every node moves no edge
SHUNTS = ("1e8", "1e7")


def logic_drivers(vdd):
    """Logic outputs through dac bridges into output cells, and analog nodes into the logic."""
    lines = [loopdeck.bridges(vdd)]
    codes = loopdeck.CODES
    lines.append(f"Adac [{' '.join('d_' + n for n in codes)}] [{' '.join(n + '_logic' for n in codes)}] from_logic")
    for name in codes:
        lines.append(f"Xdrive_{name} {name} {name}_logic vdd 0 sg13g2_buf_1")
    inputs = ["ck_logic", "ck_out", "dec"] + [f"q{k}" for k in range(8)]
    lines.append(f"Aadc [{' '.join(inputs)}] [{' '.join('d_' + ('ck' if n == 'ck_logic' else n) for n in inputs)}] to_logic")
    lines.append("Aobserve [" + " ".join("d_" + n for n in loopdeck.STATUS) + "] ["
                 + " ".join(n + "_obs" for n in loopdeck.STATUS) + "] observe")
    lines.append(f".model observe dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)")
    return "\n".join(lines)


def closed_loop_deck(folder, period, cycles, vdd, start_code, shunt, bias):
    band, coarse, fine = start_code
    probes = ["ck_p_src", "ck_n_src", "padp", "padn"] + [n + "_obs" for n in loopdeck.STATUS]
    reset_end = START + 3 * period
    deck = "\n".join([
        "* closed loop on transistors",
        includes(folder, shunt),
        f"Vdd vdd 0 {vdd}",
        clock_sources(period, vdd),
        core_instance(),
        bias,
        logic_drivers(vdd),
        # reset falls after 20 ps: d_cosim evaluates the logic only on an input event, and the receivers
        # must be enabled by reset before CK can reach the logic
        f"Vrst rst_src 0 pwl(0 {vdd} 20p {vdd} 40p 0 {reset_end} 0 {reset_end + 20e-12} {vdd})",
        "Vstandby standby_src 0 0",
        "Actl [rst_src standby_src] [d_rst_n d_standby] to_logic",
        loopdeck.preset_lines(True, band, coarse, fine),
        loopdeck.logic_instance(LOGIC_LIBRARY),
        f".tran {period / 200} {START + cycles * period}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata loop.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, probes


def loop_trace(folder, probes, period, vdd):
    """Per-cycle pad error, lock flag and logic state, from the first cycle in fine tracking."""
    data = spice.read_wrdata(folder / "loop.txt", probes)
    time_axis = data["time"]
    ck = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    edges, errors = measure.phase_error(ck, pad, period)
    falling = measure.phase_error(measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "fall"),
                                  measure.differential_crossings(time_axis, data["padp"], data["padn"], "fall"),
                                  period)[1]
    index = np.clip(np.searchsorted(time_axis, edges), 0, time_axis.size - 1)
    bit = {n: data[n + "_obs"][index] > vdd / 2 for n in loopdeck.STATUS}
    state = sum(bit[f"state{k}"].astype(int) << k for k in range(4))
    coarse = sum(bit[f"c{k}"].astype(int) << k for k in range(4))
    fine = sum(bit[f"f{k}"].astype(int) << k for k in range(4))
    tracking = np.nonzero(state == FINE_TRACK)[0]
    if tracking.size == 0:
        raise measure.MeasureError("the logic never entered fine tracking")
    first = tracking[0]
    return (edges[first:], errors[first:], bit["lock"][first:], state[first:], coarse[first:], fine[first:],
            falling[-32:])


def plot(path, errors, lock, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cycles = np.arange(errors.size)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.axhspan(-25, 25, color="0.9", label="±25 ps")
    axis.plot(cycles, errors * 1e12, marker=".", lw=1, label="phase error at the pad")
    axis.step(cycles, np.where(lock, 100, np.nan), where="post", color="C2", lw=3, label="lock")
    axis.set_ylim(-150, 150)
    axis.set_xlabel("CK cycle from the start of fine tracking")
    axis.set_ylabel("ps")
    axis.set_title(f"Relock at 600 MHz, {corner} corner (schematic, transistor loop)")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, default=600e6)
    parser.add_argument("--cycles", type=int, default=90, help="CK cycles after the start of fine tracking")
    parser.add_argument("--offset-ps", type=float, default=100.0, help="start this far short of lock")
    parser.add_argument("--plot", type=pathlib.Path)
    args = parser.parse_args()

    if not LOGIC_LIBRARY.is_file():
        sys.exit(f"{LOGIC_LIBRARY} is missing: run make build")
    folder = spice.run_folder(ROOT / "build" / "loop")
    _, vdd, _ = spice.corner()
    period = 1 / args.frequency

    tables = band_tables(folder, period, vdd, SHUNTS)
    for band, table in enumerate(tables):
        if table is not None:
            print(f"forward_b{band}_ps = {table[0] * 1e12:.1f}")
            print(f"line_b{band}_ps = {table[1][-1] * 1e12:.1f}")
    band, phase, fine_step = find_lock_code(tables, period)
    start_phase = int(round(phase - args.offset_ps * 1e-12 / fine_step))
    start = (band, start_phase // 8, start_phase % 8)
    print(f"lock_band = {band}")
    print(f"lock_phase_code = {phase:.2f}")
    print(f"fine_step_ps = {fine_step * 1e12:.2f}")
    print(f"start_phase_code = {start_phase}")

    lead_in = 30
    bias = bias_start(folder, vdd, SHUNTS[0])
    build = lambda shunt: closed_loop_deck(folder, period, args.cycles + lead_in, vdd, start, shunt, bias)
    run_deck(lambda shunt: build(shunt)[0], folder, "loop", SHUNTS)
    probes = build(SHUNTS[0])[1]
    edges, errors, lock, state, coarse, fine, falling = loop_trace(folder, probes, period, vdd)
    for k in range(errors.size):
        print(f"# cycle {k:3d} error {errors[k] * 1e12:7.1f} ps state {state[k]} code {coarse[k]},{fine[k]} "
              f"lock {int(lock[k])}")
    rows = measure.loop_figures(errors, lock)
    # the preset codes reach the pad two cycles after the start
    print(f"start_error_ps = {errors[2] * 1e12:.1f}")
    print(f"cycles_run = {errors.size}")
    for name, value in rows.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # falling pad edges against CK's falling edges over the last 32 cycles, not yet a row
    print(f"falling_static_error_ps = {abs(falling.mean()) * 1e12:.2f}")
    print(f"falling_dj_pp_ps = {np.ptp(falling) * 1e12:.2f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    name, _, _ = spice.corner()
    plot(folder / "lock_transient.png", errors, lock, name)
    if args.plot:
        plot(args.plot, errors, lock, name)


if __name__ == "__main__":
    main()
