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

ROOT = spice.ROOT
LOGIC_LIBRARY = ROOT / "build" / "cosim" / "loop_cosim.so"
STDCELLS = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FINE_TRACK = 4

CK_SWING = 0.25  # each leg, about the crossing
CK_EDGE = 40e-12 / 0.6  # 40 ps from 20 to 80 %
START = 1e-9


def clock_sources(period, vdd):
    """CK legs from 50 ohm sources, complementary, crossing at half the supply, with real edges."""
    low, high = vdd / 2 - CK_SWING, vdd / 2 + CK_SWING
    width = period / 2 - CK_EDGE
    return "\n".join([
        f"Vckp ck_p_src 0 pulse({low} {high} {START} {CK_EDGE} {CK_EDGE} {width} {period})",
        f"Vckn ck_n_src 0 pulse({high} {low} {START} {CK_EDGE} {CK_EDGE} {width} {period})",
        "Rckp ck_p_src ck_p 50",
        "Rckn ck_n_src ck_n 50",
    ])


def core_instance():
    codes = " ".join(loopdeck.CODES[:2]) + "\n+ " + " ".join(loopdeck.CODES[2:11]) + "\n+ " \
        + " ".join(loopdeck.CODES[11:19]) + "\n+ " + " ".join(loopdeck.CODES[19:27])
    return (f"Xcore ck_p ck_n rx_en bias_en line_en pd_en meas {codes}\n"
            "+ ck_logic ck_out dec " + " ".join(f"q{k}" for k in range(8)) + " dll_clk padp padn vdd 0 dll_core")


# Node shunts tried in turn: the core's operating point has trim plates and latches that can keep
# gmin and source stepping from converging, and a shunt of 100 Mohm or more on every node moves no edge
SHUNTS = ("1e8", "1e7")


def includes(folder, shunt):
    return "\n".join([
        f".option rshunt={shunt}",
        f".include {spice.header_path(folder)}",
        f".include {spice.netlist_path(folder)}",
        f".include {STDCELLS}",
        f".include {ROOT / 'blocks' / 'coarse_line.spice'}",
        f".include {ROOT / 'blocks' / 'dll_core.spice'}",
    ])


def held_codes(coarse, fine, vdd, band=None, band_window=None):
    """Static codes through logic output cells: the retimed selects and weight of phase code 8c + f.

    With band_window set, the band steps through 0..3, one window each, instead of holding `band`."""
    even, odd, weight = select_pattern(coarse, fine)
    values = {"meas": 0, "line_en": 1, "rx_en": 1, "bias_en": 1, "pd_en": 1}
    values.update({f"se{k}": int(k == even) for k in range(9)})
    values.update({f"so{k}": int(k == odd) for k in range(8)})
    values.update({f"w{k}": int(k < weight) for k in range(8)})
    lines = []
    for bit in range(2):
        name = f"b{bit}"
        if band_window is None:
            lines.append(f"V{name}_held {name}_logic 0 {vdd * ((band >> bit) & 1)}")
            continue
        points = []
        for step in range(4):
            level = vdd * ((step >> bit) & 1)
            begin = START + step * band_window
            points += [f"{begin + 20e-12:.6g} {level}", f"{begin + band_window:.6g} {level}"]
        lines.append(f"V{name}_held {name}_logic 0 pwl(0 0 {' '.join(points)})")
    for name in loopdeck.CODES:
        if name not in ("b0", "b1"):
            lines.append(f"V{name}_held {name}_logic 0 {vdd * values[name]}")
    for name in loopdeck.CODES:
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


def run_deck(make_deck, folder, name):
    """Run a deck built for each shunt in turn until its operating point converges."""
    failure = None
    for shunt in SHUNTS:
        try:
            return spice.run(make_deck(shunt), folder, name)
        except spice.SpiceError as error:
            if "operating point" not in str(error):
                raise
            failure = error
    raise failure


def bias_start(folder, vdd):
    """Operating point of bias_gen alone, as .ic lines for the core's copy.

    The reference's start-up takes far longer than the loop run, so every run starts with the bias
    at its operating point, as the loop rows allow (preset codes and voltages)."""
    deck = "\n".join([
        "* bias_gen operating point",
        includes(folder, SHUNTS[0]),
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Xbias en nbias pbias vdd 0 bias_gen",
        ".op",
        ".control",
        "run",
        "print all",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, "bias")
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip().lower(), parts[1].strip()
        # kit capacitors have an inner node behind their series resistor, which needs its start value too
        if name in ("nbias", "pbias") or name.startswith("xbias."):
            values[name.replace("xbias.", "", 1)] = float(value)
    if "nbias" not in values or "pbias" not in values:
        raise measure.MeasureError("bias_gen operating point has no nbias or pbias")
    if not (0.2 < values["nbias"] < vdd - 0.2 and 0.2 < values["pbias"] < vdd - 0.2):
        raise measure.MeasureError(f"bias_gen is not running: nbias {values['nbias']}, pbias {values['pbias']}")
    names = {"nbias": "xcore.nbias", "pbias": "xcore.pbias"}
    return ".ic " + " ".join(f"v({names.get(node, 'xcore.xbias.' + node)})={value:.5g}"
                             for node, value in sorted(values.items()))


def open_loop_deck(folder, period, window_cycles, vdd, shunt):
    """Forward path with the codes held at phase code 0, the band stepping through 0..3."""
    probes = ["ck_p_src", "ck_n_src", "padp", "padn"] + [f"xcore.t{k}" for k in range(17)]
    window = window_cycles * period
    deck = "\n".join([
        "* open-loop forward path, phase code 0, every band",
        includes(folder, shunt),
        f"Vdd vdd 0 {vdd}",
        clock_sources(period, vdd),
        held_codes(0, 0, vdd, band_window=window),
        core_instance(),
        "BIAS_START",
        f".tran {period / 200} {START + 4 * window}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata open.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, [p.replace("xcore.", "") for p in probes]


def band_tables(folder, period, vdd, window_cycles=8):
    """Per band: forward delay (CK to pad) at phase code 0 and each tap's delay after tap 0.

    Each band's window is read on the CK edge a period after the band change."""
    start = bias_start(folder, vdd)
    run_deck(lambda shunt: open_loop_deck(folder, period, window_cycles, vdd, shunt)[0].replace("BIAS_START", start),
             folder, "open")
    probes = open_loop_deck(folder, period, window_cycles, vdd, SHUNTS[0])[1]
    data = spice.read_wrdata(folder / "open.txt", probes)
    time_axis = data["time"]
    ck = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    taps = [measure.crossings(time_axis, data[f"t{k}"], vdd / 2, "rise") for k in range(17)]
    tables = []
    for band in range(4):
        # an edge launched a period after the band change travels the whole line in the new band
        window_start = START + band * window_cycles * period
        reference = ck[ck > window_start + period][0]
        try:
            tap_times = follow(reference, taps)
            forward = follow(tap_times[0], [pad])[0] - reference
        except measure.MeasureError:
            # a band whose line outlasts its window cannot be read, and is left out of the search
            print(f"# band {band}: the line outlasts its window, band left out")
            tables.append(None)
            continue
        tables.append((forward, tap_times - tap_times[0]))
    return tables


def follow(start, chain):
    """Edge times along a chain of nodes: each node's first edge after the one before it."""
    times = []
    for edges in chain:
        edges = np.asarray(edges)
        after = edges[edges > start]
        if after.size == 0:
            raise measure.MeasureError("an edge is missing along the chain")
        start = after[0]
        times.append(start)
    return np.array(times)


def find_lock_code(tables, period, window=(2, 13)):
    """Band and fractional phase code at which the forward delay is a whole number of periods.

    As in the logic's band search, the band is the lowest whose lock code lies in the window."""
    for band, table in enumerate(tables):
        if table is None:
            continue
        base, taps = table
        for n in range(1, 8):
            target = n * period
            for c in range(window[0], window[1] + 1):
                low, high = base + taps[c], base + taps[c + 1]
                if low <= target < high:
                    return band, 8 * c + 8 * (target - low) / (high - low), (high - low) / 8
    raise measure.MeasureError("no band reaches a whole number of periods within the code window")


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

    tables = band_tables(folder, period, vdd)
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
    bias = bias_start(folder, vdd)
    build = lambda shunt: closed_loop_deck(folder, period, args.cycles + lead_in, vdd, start, shunt, bias)
    run_deck(lambda shunt: build(shunt)[0], folder, "loop")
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
