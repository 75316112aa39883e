"""Characterisation of the front end and replica: ck_rx, ck_buf, clk_mux and replica."""

import pathlib
import sys

import numpy as np

from ginstrobe import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["ck_rx", "ck_buf", "clk_mux", "replica", "bbpd", "sa_flop"]
FREQUENCY = 600e6
CYCLES = 6
SETTLE_CYCLES = 2
EDGE_20_80 = 40e-12
CK_LOW, CK_HIGH = 0.35, 0.85

FRONT_COLUMNS = ["ck_p", "ck_n", "ckr", "ck_logic", "t0", "rep_in", "padp", "padn", "fbr", "irx", "irep"]
STANDBY_COLUMNS = ["ckr", "irx"]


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
    """20-80 % times of every complete edge, with the levels taken from the waveform's own swing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if v.size < 2:
        raise measure.MeasureError("waveform has fewer than two samples")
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
    # linear ramps, so 0-100 % is the 20-80 % time over 0.6
    ramp = EDGE_20_80 / 0.6
    high = period / 2 - ramp
    return (f"Vckp ck_p_src 0 PULSE({CK_LOW} {CK_HIGH} {period / 4} {ramp} {ramp} {high} {period})\n"
            f"Vckn ck_n_src 0 PULSE({CK_HIGH} {CK_LOW} {period / 4} {ramp} {ramp} {high} {period})\n"
            "Rckp ck_p_src ck_p 50\n"
            "Rckn ck_n_src ck_n 50")


def front_deck(header, netlist, meas, period):
    """Both receivers, the clock buffer, the source muxes and the replica, connected and loaded as in dll_core.

    With meas=0 ckr passes line_src (a) to t0, and t0 stands in for ck_out at rep_src (a).
    With meas=1 ckr passes rep_src (b) into the replica, and fbr passes line_src (b) to t0."""
    samplers = [f"Xsa{k} 0 ck_logic q{k} vdd 0 sa_flop\nXsa_dummy{k} 0 ck_logic vdd 0 sa_flop_dummy"
                for k in range(8)]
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
             "",
             "* receivers and their loads",
             "Xrx ck_p ck_n en ckr ckr_b vdd_rx 0 ck_rx",
             "Xrx_copy padp padn en fbr fbr_b vdd 0 ck_rx",
             "Xbuf ckr ck_logic vdd 0 ck_buf",
             "Xbuf_dummy fbr vdd 0 ck_buf_dummy",
             "Xmux_dummy 0 fbr 0 mux_dummy_y vdd 0 clk_mux",
             "Xpd ckr fbr en dec vdd 0 bbpd",
             "XClogic ck_logic 0 cparasitic c=6f",
             *samplers,
             "",
             "* source muxes and replica",
             "Xline_src ckr fbr meas t0 vdd 0 clk_mux",
             "Xrep_src t0 ckr meas rep_in vdd 0 clk_mux",
             "Xout_mux t0 0 0 dll_clk vdd 0 clk_mux",
             "XCtree dll_clk 0 cparasitic c=20f",
             # coarse cell 1 and interpolator tap 0, estimated
             "XCt0 t0 0 cparasitic c=8f",
             "Xreplica rep_in vdd padp padn vdd_rep 0 replica",
             "",
             f".tran 1p {CYCLES * period}",
             ".control",
             "run",
             "set wr_singlescale",
             "wrdata front.dat v(ck_p) v(ck_n) v(ckr) v(ck_logic) v(t0) v(rep_in) v(padp) v(padn) v(fbr)"
             " i(Vrx) i(Vrep)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def standby_deck(header, netlist, period):
    return "\n".join([
        "* receiver in standby",
        f".include {header}",
        f".include {netlist}",
        "Vrx vdd_rx 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 0",
        ck_sources(period),
        "Xrx ck_p ck_n en ckr ckr_b vdd_rx 0 ck_rx",
        "Xbuf ckr ck_logic vdd 0 ck_buf",
        f".tran 1p {CYCLES * period}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata standby.dat v(ckr) i(Vrx)",
        ".endc",
        ".end"]) + "\n"


def front_figures(data, vdd, period, meas):
    """Delays, edges, pad levels and currents of one front-end run, in ps, V and uA."""
    t = data["time"]
    keep = t > SETTLE_CYCLES * period
    t = t[keep]
    wave = {name: data[name][keep] for name in FRONT_COLUMNS}

    def single(name, edge):
        return measure.crossings(t, wave[name], vdd / 2, edge)

    def differential(plus, minus, edge):
        return measure.differential_crossings(t, wave[plus], wave[minus], edge)

    def delay_ps(start, stop):
        return mean_figure(edge_delays(start, stop, period)) * 1e12

    figures = {}
    for edge in ("rise", "fall"):
        other = "fall" if edge == "rise" else "rise"
        if not meas:
            figures[f"t_rx_{edge}_ps"] = delay_ps(differential("ck_p", "ck_n", edge), single("ckr", edge))
            figures[f"t_rx_copy_{edge}_ps"] = delay_ps(differential("padp", "padn", edge), single("fbr", edge))
            figures[f"t_buf_{edge}_ps"] = delay_ps(single("ckr", edge), single("ck_logic", edge))
            figures[f"t_mux_a_{edge}_ps"] = delay_ps(single("ckr", edge), single("t0", edge))
            figures[f"t_replica_{edge}_ps"] = delay_ps(single("rep_in", edge), differential("padp", "padn", edge))
            figures[f"t_replica_padp_{edge}_ps"] = delay_ps(single("rep_in", edge), single("padp", edge))
            figures[f"t_replica_padn_{edge}_ps"] = delay_ps(single("rep_in", edge), single("padn", other))
            for name in ("ckr", "ck_logic", "t0", "padp", "padn"):
                figures[f"edge_{name}_{edge}_ps"] = mean_figure(transition_times(t, wave[name], edge)) * 1e12
        else:
            figures[f"t_mux_b_{edge}_ps"] = delay_ps(single("fbr", edge), single("t0", edge))
    if not meas:
        for edge in ("rise", "fall"):
            figures[f"rx_copy_excess_{edge}_ps"] = figures[f"t_rx_copy_{edge}_ps"] - figures[f"t_rx_{edge}_ps"]
        for pad in ("padp", "padn"):
            figures[f"{pad}_min_v"] = float(np.min(wave[pad]))
            figures[f"{pad}_max_v"] = float(np.max(wave[pad]))
        figures["rx_current_ua"] = -mean_figure(wave["irx"]) * 1e6
        figures["replica_current_ua"] = -mean_figure(wave["irep"]) * 1e6
    return figures


def standby_figures(data, period):
    t = data["time"]
    keep = t > SETTLE_CYCLES * period
    return {"rx_standby_current_ua": -mean_figure(data["irx"][keep]) * 1e6,
            "rx_standby_out_max_v": float(np.max(data["ckr"][keep]))}


def main():
    name, vdd, temp = spice.corner()
    folder = spice.run_folder(ROOT / "build" / "front")
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, BLOCKS)
    period = 1 / FREQUENCY
    print(f"# corner {name}, vdd {vdd} V, {temp} C, {FREQUENCY / 1e6:.0f} MHz, schematic")

    figures = {}
    for meas in (0, 1):
        spice.run(front_deck(header, netlist, meas, period), folder, f"front_meas{meas}")
        data = spice.read_wrdata(folder / "front.dat", FRONT_COLUMNS)
        (folder / "front.dat").rename(folder / f"front_meas{meas}.dat")
        figures.update(front_figures(data, vdd, period, meas))

    spice.run(standby_deck(header, netlist, period), folder, "standby")
    figures.update(standby_figures(spice.read_wrdata(folder / "standby.dat", STANDBY_COLUMNS), period))

    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"front bench failed: {error}", file=sys.stderr)
        sys.exit(1)
