#!/usr/bin/env python3
"""Closed loop on transistors at 600 MHz: every analog block as transistors, the logic RTL through d_cosim.

Bench notes
- The run starts from codes 100 ps short of lock with the logic in fine tracking. The lock code is found first
  by open-loop runs of the same core with the codes held: one run per band reads every tap, then one run at
  the chosen coarse code reads the interpolator. The logic's register writer loads the start codes after reset
  and resumes fine tracking; cycle 0 of the figures is the first cycle in fine tracking.
- The phase error is the replica pad's differential crossing against the CK source's differential crossing.
- Cost: see COST_NOTE below, measured on a 10-cycle transistor run before this bench was written.
"""

import argparse
import pathlib
import resource
import sys

import numpy as np

from ginstrobe import loopdeck, measure, spice

ROOT = spice.ROOT
LOGIC_LIBRARY = ROOT / "build" / "cosim" / "loop_cosim.so"
STDCELLS = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FINE_TRACK = 4

COST_NOTE = "not measured yet"

CK_LOW, CK_HIGH = 0.35, 0.85
CK_EDGE = 40e-12 / 0.6  # 40 ps from 20 to 80 %
START = 1e-9


def clock_sources(period):
    """CK legs from 50 ohm sources, complementary, with real edges."""
    width = period / 2 - CK_EDGE
    return "\n".join([
        f"Vckp ck_p_src 0 pulse({CK_LOW} {CK_HIGH} {START} {CK_EDGE} {CK_EDGE} {width} {period})",
        f"Vckn ck_n_src 0 pulse({CK_HIGH} {CK_LOW} {START} {CK_EDGE} {CK_EDGE} {width} {period})",
        "Rckp ck_p_src ck_p 50",
        "Rckn ck_n_src ck_n 50",
    ])


def core_instance():
    codes = " ".join(loopdeck.CODES[:2]) + "\n+ " + " ".join(loopdeck.CODES[2:11]) + "\n+ " \
        + " ".join(loopdeck.CODES[11:19]) + "\n+ " + " ".join(loopdeck.CODES[19:27])
    return (f"Xcore ck_p ck_n rx_en bias_en line_en pd_en meas {codes}\n"
            "+ ck_logic ck_out dec " + " ".join(f"q{k}" for k in range(8)) + " dll_clk padp padn vdd 0 dll_core")


def includes(folder):
    return "\n".join([
        f".include {spice.header_path(folder)}",
        f".include {spice.netlist_path(folder)}",
        f".include {STDCELLS}",
        f".include {ROOT / 'blocks' / 'coarse_line.spice'}",
        f".include {ROOT / 'blocks' / 'dll_core.spice'}",
    ])


def held_codes(band, coarse, fine, vdd):
    """Static codes through logic output cells: the retimed selects and weight of phase code 8c + f."""
    even, odd, weight = select_pattern(coarse, fine)
    values = {"b0": band & 1, "b1": band >> 1, "meas": 0, "line_en": 1, "rx_en": 1, "bias_en": 1, "pd_en": 1}
    values.update({f"se{k}": int(k == even) for k in range(9)})
    values.update({f"so{k}": int(k == odd) for k in range(8)})
    values.update({f"w{k}": int(k < weight) for k in range(8)})
    lines = []
    for name in loopdeck.CODES:
        lines.append(f"V{name}_held {name}_logic 0 {vdd * values[name]}")
        lines.append(f"Xdrive_{name} {name} {name}_logic vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def select_pattern(coarse, fine):
    """Even select index, odd select index and odd weight for phase code 8c + f (f = 0..8)."""
    tap = coarse + (1 if fine == 8 else 0)
    units = 0 if fine == 8 else fine
    if tap % 2 == 0:
        even, odd_tap, weight = tap // 2, tap + 1, units
    else:
        odd_tap, even, weight = tap, (tap + 1) // 2, 8 - units
        if units == 0:
            weight = 8
    # tap 16 has no odd neighbour above it, and its odd weight is zero there
    return even, min((odd_tap - 1) // 2, 7), weight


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


def open_loop_deck(folder, band, coarse, fine, period, cycles, vdd, probe_taps):
    probes = ["ck_p_src", "ck_n_src", "padp", "padn"]
    if probe_taps:
        probes += [f"xcore.t{k}" for k in range(17)]
    deck = "\n".join([
        f"* open-loop forward path, band {band} code {coarse},{fine}",
        includes(folder),
        f"Vdd vdd 0 {vdd}",
        clock_sources(period),
        held_codes(band, coarse, fine, vdd),
        core_instance(),
        f".tran {period / 50} {START + cycles * period}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata open.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, probes


def last_delay(data, a, b, vdd, pos="padp", neg="padn"):
    """Delay of the last rising edge of pos-neg after the CK edge before it (open loop, settled)."""
    ck = measure.differential_crossings(data["time"], data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(data["time"], data[pos], data[neg], "rise") if neg \
        else measure.crossings(data["time"], data[pos], vdd / 2, "rise")
    if pad.size < 2 or ck.size < 2:
        raise measure.MeasureError("open-loop run shows no settled edges")
    edge = pad[-1]
    source = ck[ck < edge]
    return edge - source


def forward_delays(folder, band, period, vdd):
    """Forward delay (CK to pad) at code 0 and the delay of every tap relative to tap 0."""
    deck, probes = open_loop_deck(folder, band, 0, 0, period, 6, vdd, True)
    spice.run(deck, folder, f"open_b{band}")
    data = spice.read_wrdata(folder / "open.txt", [p.replace("xcore.", "") for p in probes])
    pad = measure.differential_crossings(data["time"], data["padp"], data["padn"], "rise")
    ck = measure.differential_crossings(data["time"], data["ck_p_src"], data["ck_n_src"], "rise")
    base = pad[-1] - ck[ck < pad[-1]][-1]
    taps = [measure.crossings(data["time"], data[f"t{k}"], vdd / 2, "rise")[-1] for k in range(17)]
    return base, np.array(taps) - taps[0]


def find_lock_code(folder, period, vdd):
    """Band, coarse code and fractional phase code at which the forward delay is a whole number of periods."""
    best = None
    for band in range(4):
        base, taps = forward_delays(folder, band, period, vdd)
        # forward delay at code c: base + taps[c] + whole periods lost in the last-edge pairing
        for n in range(1, 6):
            target = n * period
            for c in range(16):
                low, high = base + taps[c], base + taps[c + 1]
                while low > target + period / 2 and high > target + period / 2:
                    low -= period
                    high -= period
                if low <= target < high:
                    margin = min(c, 15 - c)
                    phase = 8 * c + 8 * (target - low) / (high - low)
                    if best is None or margin > best[0]:
                        best = (margin, band, phase, (high - low) / 8)
    if best is None:
        raise measure.MeasureError("no band reaches a whole number of periods")
    return best[1:]


def closed_loop_deck(folder, period, cycles, vdd, start_code):
    band, coarse, fine = start_code
    probes = ["ck_p_src", "ck_n_src", "padp", "padn"] + [n + "_obs" for n in loopdeck.STATUS]
    reset_end = START + 3 * period
    deck = "\n".join([
        "* closed loop on transistors",
        includes(folder),
        f"Vdd vdd 0 {vdd}",
        clock_sources(period),
        core_instance(),
        logic_drivers(vdd),
        f"Vrst rst_src 0 pwl(0 0 {reset_end} 0 {reset_end + 20e-12} {vdd})",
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
    index = np.clip(np.searchsorted(time_axis, edges), 0, time_axis.size - 1)
    bit = {n: data[n + "_obs"][index] > vdd / 2 for n in loopdeck.STATUS}
    state = sum(bit[f"state{k}"].astype(int) << k for k in range(4))
    coarse = sum(bit[f"c{k}"].astype(int) << k for k in range(4))
    fine = sum(bit[f"f{k}"].astype(int) << k for k in range(4))
    tracking = np.nonzero(state == FINE_TRACK)[0]
    if tracking.size == 0:
        raise measure.MeasureError("the logic never entered fine tracking")
    first = tracking[0]
    return edges[first:], errors[first:], bit["lock"][first:], state[first:], coarse[first:], fine[first:]


def plot(path, errors, lock):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cycles = np.arange(errors.size)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(cycles, errors * 1e12, marker=".", lw=1, label="phase error at the pad")
    axis.axhspan(-25, 25, color="0.9", label="+-25 ps")
    axis.step(cycles, np.where(lock, 80, np.nan), where="post", color="C2", lw=3, label="lock")
    axis.set_xlabel("CK cycle from the start of fine tracking")
    axis.set_ylabel("ps")
    axis.set_title("Relock at 600 MHz, typical (schematic, transistor loop)")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, default=600e6)
    parser.add_argument("--cycles", type=int, default=110, help="CK cycles after the start of fine tracking")
    parser.add_argument("--offset-ps", type=float, default=100.0, help="start this far short of lock")
    parser.add_argument("--plot", type=pathlib.Path)
    args = parser.parse_args()

    if not LOGIC_LIBRARY.is_file():
        sys.exit(f"{LOGIC_LIBRARY} is missing: run make build")
    folder = spice.run_folder(ROOT / "build" / "loop")
    _, vdd, _ = spice.corner()
    period = 1 / args.frequency

    band, phase, fine_step = find_lock_code(folder, period, vdd)
    start_phase = int(round(phase - args.offset_ps * 1e-12 / fine_step))
    start = (band, start_phase // 8, start_phase % 8)
    print(f"lock_band = {band}")
    print(f"lock_phase_code = {phase:.2f}")
    print(f"fine_step_ps = {fine_step * 1e12:.2f}")
    print(f"start_phase_code = {start_phase}")

    lead_in = 30
    deck, probes = closed_loop_deck(folder, period, args.cycles + lead_in, vdd, start)
    spice.run(deck, folder, "loop")
    edges, errors, lock, state, coarse, fine = loop_trace(folder, probes, period, vdd)
    for k in range(errors.size):
        print(f"# cycle {k:3d} error {errors[k] * 1e12:7.1f} ps state {state[k]} code {coarse[k]},{fine[k]} "
              f"lock {int(lock[k])}")
    rows = measure.loop_figures(errors, lock)
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"cycles_run = {errors.size}")
    for name, value in rows.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    if args.plot:
        plot(args.plot, errors, lock)


if __name__ == "__main__":
    main()
