"""Characterisation of the front end and replica: ck_rx, ck_buf, clk_mux and replica."""

import pathlib
import sys

import numpy as np

from ginstrobe import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = 600e6
CYCLES = 6
SETTLE_CYCLES = 2
EDGE_20_80 = 40e-12
CK_LOW, CK_HIGH = 0.35, 0.85

# Next stages that belong to other blocks, with the estimate used while their file is missing
OPTIONAL_LOADS = {
    "bbpd": 3e-15,
    "sa_flop": 16e-15,
}


class BenchError(RuntimeError):
    pass


def edge_delays(inputs, outputs, period):
    """Delay from each input edge to the first output edge after it, within one period."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0 or outputs.size == 0:
        raise measure.MeasureError("no edges to pair")
    delays = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if later.size and later[0] - edge < period:
            delays.append(later[0] - edge)
    if not delays:
        raise measure.MeasureError("no output edge follows an input edge within a period")
    return np.array(delays)


def transition_times(t, v, edge="rise", low=0.2, high=0.8):
    """20-80 % times of every complete edge, levels taken from the waveform's own swing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bottom, top = float(np.min(v)), float(np.max(v))
    if not top > bottom:
        raise measure.MeasureError("waveform does not swing")
    level_low = bottom + low * (top - bottom)
    level_high = bottom + high * (top - bottom)
    if edge == "rise":
        starts = measure.crossings(t, v, level_low, "rise")
        ends = measure.crossings(t, v, level_high, "rise")
    elif edge == "fall":
        starts = measure.crossings(t, v, level_high, "fall")
        ends = measure.crossings(t, v, level_low, "fall")
    else:
        raise measure.MeasureError(f"unknown edge {edge!r}")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise measure.MeasureError("no complete edge")
    return np.array(times)


def mean_figure(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values")
    return float(np.mean(values))


def ck_sources(period):
    ramp = EDGE_20_80 / 0.6
    high = period / 2 - ramp
    return (f"Vckp ck_p_src 0 PULSE({CK_LOW} {CK_HIGH} {period / 4} {ramp} {ramp} {high} {period})\n"
            f"Vckn ck_n_src 0 PULSE({CK_HIGH} {CK_LOW} {period / 4} {ramp} {ramp} {high} {period})\n"
            "Rckp ck_p_src ck_p 50\n"
            "Rckn ck_n_src ck_n 50\n")


def optional_load(block, instance, estimate_net):
    """The block's instance if its file exists, else an estimated capacitance on its input net."""
    if (ROOT / "blocks" / f"{block}.spice").is_file():
        return instance + "\n", None
    name = "XCest_" + estimate_net
    return f"{name} {estimate_net} 0 cparasitic c={OPTIONAL_LOADS[block]}\n", block


def front_deck(header, netlist, meas, period):
    """The receiver, its copy, the clock buffer, both source muxes and the replica, connected as in the loop.

    With meas=0 ckr passes line_src (a) to t0, and t0 stands in for ck_out at rep_src (a).
    With meas=1 ckr passes rep_src (b) into the replica, and fbr passes line_src (b) to t0."""
    loads = []
    lines = [f"* front end, meas={meas}",
             f".include {header}",
             f".include {netlist}",
             "Vdd vdd 0 {vdd}",
             "Vrx vdd_rx 0 {vdd}",
             "Vrep vdd_rep 0 {vdd}",
             # enabled after t=0: the operating point with both receivers and every latch live is marginal
             "Ven en 0 PWL(0 0 50p 0 100p {vdd})",
             f"Vmeas meas 0 {'{vdd}' if meas else 0}",
             ck_sources(period),
             "Xrx ck_p ck_n en ckr vdd_rx 0 ck_rx",
             "Xrx_copy padp padn en fbr vdd 0 ck_rx",
             "Xbuf ckr ck_logic vdd 0 ck_buf",
             "Xbuf_dummy fbr vdd 0 ck_buf_dummy",
             "Xmux_dummy 0 fbr 0 mux_dummy_y vdd 0 clk_mux",
             "Xline_src ckr fbr meas t0 vdd 0 clk_mux",
             "Xrep_src t0 ckr meas rep_in vdd 0 clk_mux",
             "Xout_mux t0 0 0 dll_clk vdd 0 clk_mux",
             "XCtree dll_clk 0 cparasitic c=20f",
             "Xreplica rep_in padp padn vdd_rep 0 replica",
             "XClogic ck_logic 0 cparasitic c=6f",
             # t0 also drives coarse cell 1 and the interpolator's tap 0
             "XCt0 t0 0 cparasitic c=8f"]
    for ref, fb in (("ckr", "fbr"),):
        text, missing = optional_load("bbpd", f"Xpd {ref} {fb} en dec vdd 0 bbpd", ref)
        lines.append(text.rstrip())
        if missing:
            lines.append(f"XCest_{fb} {fb} 0 cparasitic c={OPTIONAL_LOADS['bbpd']}")
            loads.append(missing)
    sampler_lines = "\n".join(f"Xsa{k} 0 ck_logic q{k} vdd 0 sa_flop" for k in range(8))
    text, missing = optional_load("sa_flop", sampler_lines, "ck_logic")
    lines.append(text.rstrip())
    if missing:
        loads.append(missing)
    stop = CYCLES * period
    lines += [f".tran 1p {stop}",
              ".control",
              "run",
              "set wr_singlescale",
              "wrdata front.dat v(ck_p) v(ck_n) v(ckr) v(ck_logic) v(t0) v(rep_in) v(padp) v(padn) v(fbr)"
              " i(Vrx) i(Vrep)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", loads


STANDBY_COLUMNS = ["ckr", "irx"]


def standby_deck(header, netlist, period):
    stop = CYCLES * period
    return "\n".join([
        "* receiver in standby",
        f".include {header}",
        f".include {netlist}",
        "Vrx vdd_rx 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 0",
        ck_sources(period),
        "Xrx ck_p ck_n en ckr vdd_rx 0 ck_rx",
        "Xbuf ckr ck_logic vdd 0 ck_buf",
        f".tran 1p {stop}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata standby.dat v(ckr) i(Vrx)",
        ".endc",
        ".end"]) + "\n"


FRONT_COLUMNS = ["ck_p", "ck_n", "ckr", "ck_logic", "t0", "rep_in", "padp", "padn", "fbr", "irx", "irep"]


def figures_from_front(data, vdd, period, meas):
    t = data["time"]
    keep = t > SETTLE_CYCLES * period
    t = t[keep]
    wave = {name: data[name][keep] for name in FRONT_COLUMNS}
    half = vdd / 2
    out = {}

    def delay(source, target, edge, invert=False):
        start = source(edge)
        stop = measure.crossings(t, wave[target], half, ("fall" if edge == "rise" else "rise") if invert else edge)
        return mean_figure(edge_delays(start, stop, period))

    def single(name):
        return lambda edge: measure.crossings(t, wave[name], half, edge)

    def pins(edge):
        return measure.differential_crossings(t, wave["ck_p"], wave["ck_n"], edge)

    def pads(edge):
        return measure.differential_crossings(t, wave["padp"], wave["padn"], edge)

    for edge in ("rise", "fall"):
        out[f"t_rx_{edge}_ps"] = delay(pins, "ckr", edge)
        out[f"t_rx_copy_{edge}_ps"] = delay(pads, "fbr", edge)
        out[f"t_buf_{edge}_ps"] = delay(single("ckr"), "ck_logic", edge)
        mux_source = "ckr" if not meas else "fbr"
        letter = "a" if not meas else "b"
        out[f"t_mux_{letter}_{edge}_ps"] = delay(single(mux_source), "t0", edge)
        out[f"t_mux_{letter}_rep_{edge}_ps"] = delay(single("t0" if not meas else "ckr"), "rep_in", edge)
        out[f"t_replica_p_{edge}_ps"] = delay(single("rep_in"), "padp", edge)
        out[f"t_replica_n_{edge}_ps"] = delay(single("rep_in"), "padn", edge, invert=True)
        out[f"t_replica_{edge}_ps"] = mean_figure(edge_delays(single("rep_in")(edge), pads(edge), period))
        for name in ("ckr", "ck_logic", "t0", "padp"):
            out[f"{edge}_time_{name}_ps"] = mean_figure(transition_times(t, wave[name], edge))

    out = {key: value * 1e12 if key.endswith("_ps") else value for key, value in out.items()}
    for pad in ("padp", "padn"):
        out[f"{pad}_min_v"] = float(np.min(wave[pad]))
        out[f"{pad}_max_v"] = float(np.max(wave[pad]))
    out["rx_current_ua"] = -mean_figure(wave["irx"]) * 1e6
    out["replica_current_ua"] = -mean_figure(wave["irep"]) * 1e6
    return out


def main():
    name, vdd, temp = spice.corner()
    folder = spice.run_folder(ROOT / "build" / "front")
    blocks = ["ck_rx", "ck_buf", "clk_mux", "replica"]
    blocks += [block for block in OPTIONAL_LOADS if (ROOT / "blocks" / f"{block}.spice").is_file()]
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, blocks)
    period = 1 / FREQUENCY
    print(f"# corner {name}, vdd {vdd} V, {temp} C, {FREQUENCY / 1e6:.0f} MHz, schematic")

    figures = {}
    for meas in (0, 1):
        deck, missing = front_deck(header, netlist, meas, period)
        for block in missing:
            print(f"# {block} missing: its input is an estimated capacitance")
        spice.run(deck, folder, f"front_meas{meas}")
        data = spice.read_wrdata(folder / "front.dat", FRONT_COLUMNS)
        result = figures_from_front(data, vdd, period, meas)
        for key, value in result.items():
            figures.setdefault(key, value) if meas else figures.__setitem__(key, value)

    spice.run(standby_deck(header, netlist, period), folder, "standby")
    data = spice.read_wrdata(folder / "standby.dat", STANDBY_COLUMNS)
    figures["rx_standby_current_ua"] = -mean_figure(data["irx"]) * 1e6
    figures["rx_standby_out_max_v"] = float(np.max(data["ckr"]))

    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, BenchError) as error:
        print(f"front bench failed: {error}", file=sys.stderr)
        sys.exit(1)
