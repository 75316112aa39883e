"""Plant tables of the loop model, fitted from transistor runs of the blocks at one corner."""

import math
import pathlib
import re

import numpy as np

from ginstrobe import coredeck, loopdeck, measure, spice

ROOT = spice.ROOT
FREQUENCY = 600e6
BANDS = (0, 1, 2, 3)
TAPS = 17
WEIGHTS = 9
EDGES = ("rise", "fall")
# node shunt of the operating points, about 1 nA a node
SHUNT = "1e9"

# Band runs at phase code 0, the first of them starting in measure mode
MEASURE_CYCLES = 4
MEASURE_READ = (1, 2)
FIRST_READ = (8, 9)
LATER_READ = (4, 5)
FIRST_ALLOWANCE = 6e-9
ALLOWANCE_GROWTH = 1.4
STEPS_PER_CYCLE = 60
# Two successive CK edges must give every tap within this share of the band's mean step. The bias
# drifts with the line's switching for some cycles after a start from its static operating point,
# by more on falling edges.
EDGE_TOLERANCE_STEPS = {"rise": 0.05, "fall": 0.15}
# fixed delays of successive edges must agree this closely; the crossings of successive edges scatter
# by up to about 2 ps at this time step
FIXED_TOLERANCE = 4e-12


class FitError(measure.MeasureError):
    pass


# Decks

def corner_header(folder, temp=None):
    """The corner's header, or a copy of it with the junction at `temp` (C) instead."""
    path = spice.header_path(folder)
    if temp is None:
        return path
    text = path.read_text()
    if len(re.findall(r"^\.temp\s", text, re.MULTILINE | re.IGNORECASE)) != 1:
        raise FitError(f"{path} must hold exactly one .temp line")
    copy = pathlib.Path(folder) / f"header_{temp:g}C.spice"
    copy.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE))
    return copy


def includes(header, netlist):
    return "\n".join([
        f".option rshunt={SHUNT}",
        f".include {header}",
        f".include {netlist}",
        f".include {coredeck.STDCELLS}",
        f".include {ROOT / 'blocks' / 'coarse_line.spice'}",
        f".include {ROOT / 'blocks' / 'dll_core.spice'}",
    ])


def bias_point(header, netlist, vdd, folder, name):
    """Node voltages of bias_gen alone at its operating point, by node name inside the block.

    The reference's own start-up outlasts the runs, and its .op alone converges to the running
    state. Kit capacitors have an inner node behind their series resistor, which is kept too."""
    deck = "\n".join([
        "* bias_gen operating point",
        includes(header, netlist),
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
    values = {}
    for line in spice.run(deck, folder, name).splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        node = parts[0].strip().lower()
        if node in ("nbias", "pbias") or node.startswith("xbias."):
            values[node.replace("xbias.", "", 1)] = float(parts[1])
    if "nbias" not in values or "pbias" not in values:
        raise FitError("the bias_gen operating point has no nbias or pbias")
    if not (0.2 < values["nbias"] < vdd - 0.2 and 0.2 < values["pbias"] < vdd - 0.2):
        raise FitError(f"bias_gen is not running: nbias {values['nbias']}, pbias {values['pbias']}")
    return values


def bias_nodes(values, instance):
    """Full node names of bias_gen's nodes in an instance path (xcore for the core, else top level)."""
    outer = f"{instance}." if instance else ""
    return {node: (f"{outer}{node}" if node in ("nbias", "pbias") else f"{outer}xbias.{node}") for node in values}


def bias_ic(values, instance):
    names = bias_nodes(values, instance)
    return ".ic " + " ".join(f"v({names[node]})={value:.6g}" for node, value in sorted(values.items()))


# Band runs

def code_sources(band, vdd, switch=None, from_zero=False):
    """Codes at phase code 0 in one band through logic output cells, in measure mode until `switch`
    (from time zero, or else from just after it, so that the operating point is in normal mode)."""
    held = {"b0": band & 1, "b1": band >> 1 & 1, "rx_en": 1, "bias_en": 1, "pd_en": 1}
    held.update({name: 1 for name in loopdeck.LINE_ENABLES})
    held.update({f"se{k}": int(k == 0) for k in range(9)})
    held.update({f"so{k}": int(k == 0) for k in range(8)})
    held.update({f"w{k}": 0 for k in range(8)})
    held.update({f"d{k}": coredeck.DUTY_MIDDLE >> k & 1 for k in range(5)})
    lines = [f"V{name}_held {name}_logic 0 {vdd * level:g}" for name, level in held.items()]
    if switch is None:
        mode = "0"
    elif from_zero:
        mode = f"pwl(0 {vdd} {switch:.6g} {vdd} {switch + 20e-12:.6g} 0)"
    else:
        mode = f"pwl(0 0 10p 0 30p {vdd} {switch:.6g} {vdd} {switch + 20e-12:.6g} 0)"
    # the logic opens the sampler clock gate in measure mode only
    lines += [f"Vmeas_held meas_logic 0 {mode}", f"Vsa_en_held sa_en_logic 0 {mode}"]
    lines += [f"Xdrive_{name} {name} {name}_logic vdd 0 sg13g2_buf_1" for name in loopdeck.CODES]
    return "\n".join(lines)


CORE_PROBES = ["ck_p_src", "ck_n_src", "xcore.ckr", "ck_logic"] + [f"xcore.t{k}" for k in range(TAPS)] \
    + ["ck_out", "dll_clk", "xcore.rep_in", "padp", "padn", "xcore.fbr", "xcore.sa_clk"]


def band_deck(band, header, netlist, vdd, start, stop, bias_probes, measure, from_zero=False, period=1 / FREQUENCY):
    """Whole core with the codes held at phase code 0 in one band, every tap and block boundary probed."""
    switch = coredeck.START + MEASURE_CYCLES * period - period / 4 if measure else None
    probes = CORE_PROBES + bias_probes
    return "\n".join([
        f"* loop model fit, band {band}",
        includes(header, netlist),
        f"Vdd vdd 0 {vdd}",
        coredeck.clock_sources(period, vdd),
        code_sources(band, vdd, switch, from_zero),
        coredeck.core_instance(),
        start,
        f".tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata band{band}.txt " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]) + "\n"


def edge_lists(data, vdd, edge):
    """CK source and node edge times of one direction, by node name without the instance path."""
    time_axis = data["time"]
    edges = {"ck": measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], edge),
             "pad": measure.differential_crossings(time_axis, data["padp"], data["padn"], edge)}
    for name in data:
        if name not in ("time", "ck_p_src", "ck_n_src", "padp", "padn"):
            edges[name] = measure.crossings(time_axis, data[name], vdd / 2, edge)
    return edges


def normal_chain(edges, index):
    """Node times of CK edge `index` through the forward path in normal mode."""
    ck = edges["ck"][index]
    ckr = coredeck.follow(ck, [edges["ckr"]])[0]
    taps = coredeck.follow(ckr, [edges[f"t{k}"] for k in range(TAPS)])
    out = coredeck.follow(taps[0], [edges["ck_out"], edges["rep_in"], edges["pad"], edges["fbr"]])
    return {"ck": ck, "ckr": ckr, "ck_logic": coredeck.follow(ckr, [edges["ck_logic"]])[0], "taps": taps,
            "ck_out": out[0], "dll_clk": coredeck.follow(out[0], [edges["dll_clk"]])[0], "rep_in": out[1],
            "pad": out[2], "fbr": out[3]}


def measure_chain(edges, index):
    """Node times of CK edge `index` through the measure path: receiver, rep_src, replica, copy, line_src."""
    ck = edges["ck"][index]
    times = coredeck.follow(ck, [edges["ckr"], edges["rep_in"], edges["pad"], edges["fbr"], edges["t0"]])
    chain = dict(zip(("ckr", "rep_in", "pad", "fbr", "t0"), times), ck=ck)
    chain["ck_logic"], chain["sa_clk"] = coredeck.follow(chain["ckr"], [edges["ck_logic"], edges["sa_clk"]])
    return chain


def agreed(first, second, tolerance, what):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    spread = float(np.max(np.abs(first - second)))
    if not spread <= tolerance:
        raise FitError(f"{what}: successive CK edges differ by {spread * 1e12:.2f} ps, more than "
                       f"{tolerance * 1e12:.2f} ps")
    return (first + second) / 2


def normal_delays(chain):
    return {
        "rx": chain["ckr"] - chain["ck"],
        "buf": chain["ck_logic"] - chain["ckr"],
        "line_src": chain["taps"][0] - chain["ckr"],
        "interp0": chain["ck_out"] - chain["taps"][0],
        "out_mux": chain["dll_clk"] - chain["ck_out"],
        "rep_src": chain["rep_in"] - chain["ck_out"],
        "replica": chain["pad"] - chain["rep_in"],
        "rx_copy": chain["fbr"] - chain["pad"],
    }


def measure_delays(chain):
    return {
        "rep_src_meas": chain["rep_in"] - chain["ckr"],
        "replica_meas": chain["pad"] - chain["rep_in"],
        "rx_copy_meas": chain["fbr"] - chain["pad"],
        "line_src_meas": chain["t0"] - chain["fbr"],
        "sa_gate": chain["sa_clk"] - chain["ck_logic"],
    }


def read_band(data, vdd, reads, measure_reads=None):
    """Per edge direction: tap table, fixed delays, measure-path delays, and the longest chain.

    Each figure is the mean of two successive CK edges, which must agree."""
    result = {}
    for edge in EDGES:
        edges = edge_lists(data, vdd, edge)
        chains = [normal_chain(edges, index) for index in reads]
        tables = [chain["taps"] - chain["taps"][0] for chain in chains]
        step = (tables[0][-1] - tables[0][0]) / (TAPS - 1)
        taps = agreed(*tables, EDGE_TOLERANCE_STEPS[edge] * step, f"{edge} tap table")
        delays = [normal_delays(chain) for chain in chains]
        fixed = {name: float(agreed([delays[0][name]], [delays[1][name]], FIXED_TOLERANCE, f"{edge} {name}")[0])
                 for name in delays[0]}
        if measure_reads:
            paths = [measure_delays(measure_chain(edges, index)) for index in measure_reads]
            fixed.update({name: float(agreed([paths[0][name]], [paths[1][name]], FIXED_TOLERANCE,
                                             f"{edge} {name}")[0]) for name in paths[0]})
        longest = max(max(chain["taps"][-1], chain["fbr"]) - chain["ck"] for chain in chains)
        result[edge] = {"taps": taps, "fixed": fixed, "longest": longest}
    return result


def final_values(data, nodes):
    """Each node's voltage at the end of a run."""
    return {node: float(data[name][-1]) for node, name in nodes.items()}


def first_deck(band, header, netlist, vdd, start, stop, probes, folder, period, guess=None):
    """The first band's deck and node sets from an operating point of the core that converges.

    The core's .op converged in normal mode but not in measure mode at the slow corner, and the
    other way round at typical with the junction at 65 C, so both are tried. A guess (node sets from
    another fit's operating point) spares the .op its stepping."""
    failure = None
    for from_zero in (False, True):
        deck = band_deck(band, header, netlist, vdd, start, stop, probes, True, from_zero, period)
        try:
            return deck, coredeck.operating_point(deck, folder, "core_op", guess)
        except spice.SpiceError as error:
            if "operating point" not in str(error):
                raise
            failure = error
    raise failure


def run_bands(header, netlist, vdd, values, folder, bands=BANDS, period=1 / FREQUENCY, guess=None):
    """One core run a band, bias_gen starting from `values`; returns the per-band readings and the
    node sets of the core's operating point. The first run starts in measure mode, and each later
    one starts from the bias voltages that the run before it ended with, which settle in fewer cycles
    when the band is the next one up."""
    names = bias_nodes(values, "xcore")
    probes = [names[node] for node in sorted(values)]
    columns = [probe.replace("xcore.", "", 1) for probe in CORE_PROBES + probes]
    readings = {}
    nodesets = ""
    allowance = FIRST_ALLOWANCE
    for index, band in enumerate(bands):
        first = index == 0
        reads = LATER_READ if not first and band == bands[index - 1] + 1 else FIRST_READ
        stop = coredeck.START + (reads[-1] + 0.5) * period + allowance
        start = bias_ic(values, "xcore")
        if first:
            deck, nodesets = first_deck(band, header, netlist, vdd, start, stop, probes, folder, period, guess)
        else:
            deck = band_deck(band, header, netlist, vdd, start, stop, probes, False, period=period)
        spice.run(coredeck.with_nodesets(deck, nodesets), folder, f"band{band}")
        data = spice.read_wrdata(pathlib.Path(folder) / f"band{band}.txt", columns)
        readings[band] = read_band(data, vdd, reads, MEASURE_READ if first else None)
        values = final_values(data, {node: names[node].replace("xcore.", "", 1) for node in values})
        allowance = ALLOWANCE_GROWTH * max(readings[band][edge]["longest"] for edge in EDGES)
    return readings, nodesets


# Interpolator runs: taps 0 and 1 from two coarse cells, the weight stepping 0..8 through a register
# on the falling edge of ck_out, ck_out loaded by out_mux and by rep_src into the replica

# four warm-up cycles: with the duty aligner after ck_out, the falling delay to rep_in still moved by
# 3.2 ps after two at slow
INTERP_WARMUP = 4
CYCLES_PER_WEIGHT = 1
INTERP_STEPS_PER_CYCLE = 60
REGISTER_DELAY = 50e-12
REGISTER_EDGE = 30e-12
# 0-100 % time of a 40 ps 20-80 % ramp
CK_RAMP = 40e-12 / 0.6
# the two cycles at weight 0 after the warm-up must agree this closely; falling edges settle more slowly,
# and only the retiming clock and the falling pad edge follow them
INTERP_SETTLE = {"rise": 1e-12, "fall": 2e-12}
TAP_LOAD = 20e-15


def weight_register(vdd, period):
    """Thermometer weight through a register on ck_out's falling edge, next value set at CK's fall before."""
    units = range(8)
    lines = []
    for unit in units:
        cycle = INTERP_WARMUP + (unit + 1) * CYCLES_PER_WEIGHT - 1
        setup = coredeck.START + cycle * period + period / 2
        lines.append(f"Vnext{unit} next{unit} 0 pwl(0 0 {setup:.9g} 0 {setup + CK_RAMP:.9g} {vdd:g})")
    lines += [
        f"Aregister_in [ck_out {' '.join(f'next{k}' for k in units)}] "
        f"[d_ck_out {' '.join(f'd_next{k}' for k in units)}] register_in",
        "Aregister_clock d_ck_out d_ck_out_n register_clock",
        *[f"Aflop{k} d_next{k} d_ck_out_n NULL NULL d_w{k} NULL register_flop" for k in units],
        f"Aregister_out [{' '.join(f'd_w{k}' for k in units)}] [{' '.join(f'w{k}' for k in units)}] register_out",
        f".model register_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
        ".model register_clock d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        f".model register_flop d_dff(clk_delay={REGISTER_DELAY:g} set_delay=1e-12 reset_delay=1e-12 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f".model register_out dac_bridge(out_low=0 out_high={vdd:g} t_rise={REGISTER_EDGE:g} t_fall={REGISTER_EDGE:g})",
    ]
    return "\n".join(lines)


def interp_cycles():
    return INTERP_WARMUP + WEIGHTS * CYCLES_PER_WEIGHT


def interp_deck(band, header, netlist, vdd, bias, period=1 / FREQUENCY):
    stop = coredeck.START + (interp_cycles() + 0.5) * period
    taps = " ".join(["t0", "t1"] + ["0"] * 15)
    return "\n".join([
        f"* loop model fit, interpolator in band {band}",
        includes(header, netlist),
        f"Vdd vdd 0 {vdd}",
        f"Vb0 b0 0 {vdd * (band & 1):g}",
        f"Vb1 b1 0 {vdd * (band >> 1 & 1):g}",
        "* CK from a 50 ohm source, 40 ps 20-80 % edges",
        f"Vck ck_src 0 pulse(0 {vdd} {coredeck.START} {CK_RAMP:.6g} {CK_RAMP:.6g} {period / 2 - CK_RAMP:.6g} {period})",
        "Rck ck_src ck_in 50",
        "* taps 0 and 1 from coarse cells, each loaded like a line tap",
        "Xbias vdd nbias pbias vdd 0 bias_gen",
        "Xcell_a ck_in t0 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
        "Xcell_b t0 t1 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
        "Xcell_c t1 t2 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
        "XCw0 t0 0 cparasitic c=2.5f",
        "XCw1 t1 0 cparasitic c=2.5f",
        "Xsa_dummy t1 0 vdd 0 sa_flop_dummy",
        "* tap 2 estimated: next cell, sampler, select input and wire",
        f"XCt2 t2 0 cparasitic c={TAP_LOAD * 1e15:g}f",
        "* even select on tap 0, odd select on tap 1",
        f"Xfine {taps}",
        "+ vdd " + " ".join(["0"] * 8),
        "+ vdd " + " ".join(["0"] * 7),
        "+ " + " ".join(f"w{k}" for k in range(8)),
        "+ b0 b1 ck_out vdd 0 fine_interp",
        weight_register(vdd, period),
        "* next stages as in the core, the duty aligner at its mid-code",
        "Xadj ck_out " + " ".join("vdd" if coredeck.DUTY_MIDDLE >> k & 1 else "0" for k in range(5))
        + " ck_adj vdd 0 duty_adj",
        "Xout_mux ck_adj 0 0 dll_clk vdd 0 clk_mux",
        "XCtree dll_clk 0 cparasitic c=20f",
        "XCretime ck_out 0 cparasitic c=4f",
        "Xrep_src ck_adj 0 0 rep_in vdd 0 clk_mux",
        "Xreplica rep_in vdd padp padn vdd 0 replica",
        bias,
        f".tran {period / INTERP_STEPS_PER_CYCLE:.4g} {stop:.6g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata interp{band}.txt v(ck_src) v(t0) v(t1) v(ck_out) v(rep_in)",
        ".endc",
        ".end",
    ]) + "\n"


def read_interp(data, vdd):
    """Per edge direction: tap 0 to rep_in at each weight, and the tap spacing, from each weight's last cycle."""
    time_axis = data["time"]
    result = {}
    for edge in EDGES:
        edges = {name: measure.crossings(time_axis, data[name], vdd / 2, edge)
                 for name in ("ck_src", "t0", "t1", "ck_out", "rep_in")}
        rows = []
        for index in range(interp_cycles()):
            t0 = coredeck.follow(edges["ck_src"][index], [edges["t0"]])[0]
            t1, = coredeck.follow(t0, [edges["t1"]])
            rep_in = coredeck.follow(t0, [edges["ck_out"], edges["rep_in"]])[1]
            rows.append((rep_in - t0, t1 - t0))
        rows = np.array(rows)
        # the last warm-up cycle and weight 0's own cycle
        settled = INTERP_WARMUP + CYCLES_PER_WEIGHT - 1
        drift = abs(rows[settled, 0] - rows[settled - 1, 0])
        if drift > INTERP_SETTLE[edge]:
            raise FitError(f"{edge} interpolator delay at weight 0 still moves by {drift * 1e12:.2f} ps")
        last = [INTERP_WARMUP + (weight + 1) * CYCLES_PER_WEIGHT - 1 for weight in range(WEIGHTS)]
        result[edge] = {"rep": rows[last, 0], "spacing": float(np.mean(rows[last, 1]))}
    return result


# Flip points: the detector between two receivers, and a sampler on a tap two coarse cells from
# line_src in measure mode, clocked through ck_buf, with the fb source's edges stepped cycle by cycle

FLIP_WARMUP = 2
DETECTOR_SKEWS = np.arange(-10, 10.5, 1.0) * 1e-12
SAMPLER_OFFSETS = np.arange(-21, 22, 3.0) * 1e-12
FLIP_STEPS_PER_CYCLE = 60
# readings on the wrong side of a flip point must lie this close to it
FLIP_BAND = 2.5e-12


def leg_pwl(edges, low, high):
    """PWL points of one CK leg from (rise, fall) crossing times, 40 ps 20-80 % edges."""
    points = [(0.0, low)]
    for rise, fall in edges:
        points += [(rise - CK_RAMP / 2, low), (rise + CK_RAMP / 2, high),
                   (fall - CK_RAMP / 2, high), (fall + CK_RAMP / 2, low)]
    if np.any(np.diff([time for time, _ in points]) <= 0):
        raise FitError("source edges overlap")
    return " ".join(f"{time:.9e} {level:.4f}" for time, level in points)


def differential_source(name, edges, vdd):
    low, high = vdd / 2 - coredeck.CK_SWING, vdd / 2 + coredeck.CK_SWING
    return "\n".join([
        f"V{name}p {name}_p_src 0 pwl({leg_pwl(edges, low, high)})",
        f"V{name}n {name}_n_src 0 pwl({leg_pwl(edges, high, low)})",
        f"R{name}p {name}_p_src {name}_p 50",
        f"R{name}n {name}_n_src {name}_n 50",
    ])


def ck_edges(cycles, period):
    return [(coredeck.START + k * period, coredeck.START + (k + 0.5) * period) for k in range(cycles)]


def flip_deck(name, header, netlist, vdd, bias, fb_edges, cycles, period=1 / FREQUENCY):
    stop = coredeck.START + (cycles + 0.5) * period
    return "\n".join([
        f"* loop model fit, flip points ({name})",
        includes(header, netlist),
        f"Vdd vdd 0 {vdd}",
        differential_source("ck", ck_edges(cycles, period), vdd),
        differential_source("fb", fb_edges, vdd),
        "* receivers and their loads as in the core",
        "Xrx ck_p ck_n vdd ckr ckr_b vdd 0 ck_rx",
        "Xrx_copy fb_p fb_n vdd fbr fbr_b vdd 0 ck_rx",
        "Xbuf ckr ck_logic vdd 0 ck_buf",
        "Xbuf_dummy fbr vdd 0 ck_buf_dummy",
        "Xmux_dummy 0 fbr 0 mux_dummy_y vdd 0 clk_mux",
        "Xbuf_dummy_ckr_b ckr_b vdd 0 ck_buf_dummy",
        "Xmux_dummy_ckr_b ckr_b ckr_b 0 mux_dummy_ckr_b_y vdd 0 clk_mux",
        "Xbuf_dummy_fbr_b fbr_b vdd 0 ck_buf_dummy",
        "Xmux_dummy_fbr_b1 0 fbr_b 0 mux_dummy_fbr_b1_y vdd 0 clk_mux",
        "Xmux_dummy_fbr_b2 0 fbr_b 0 mux_dummy_fbr_b2_y vdd 0 clk_mux",
        "Xpd_fall ckr_b fbr_b vdd dec_fall vdd 0 bbpd",
        "XCdec_fall dec_fall 0 cparasitic c=5f",
        "Xrep_src 0 ckr 0 rep_in vdd 0 clk_mux",
        "XCrep_in rep_in 0 cparasitic c=10f",
        "Xpd ckr fbr vdd dec vdd 0 bbpd",
        "XCdec dec 0 cparasitic c=5f",
        "* measure mode: line_src passes the receiver copy into band 0 of the line",
        "Xline_src ckr fbr vdd t0 vdd 0 clk_mux",
        "Xbias vdd nbias pbias vdd 0 bias_gen",
        "Xcell1 t0 t1 vdd 0 0 nbias pbias vdd 0 coarse_cell",
        "Xcell2 t1 t2 vdd 0 0 nbias pbias vdd 0 coarse_cell",
        "Xcell3 t2 t3 vdd 0 0 nbias pbias vdd 0 coarse_cell",
        *[f"XCw{k} t{k} 0 cparasitic c=2.5f" for k in range(4)],
        f"XCt3 t3 0 cparasitic c={TAP_LOAD * 1e15:g}f",
        "* the sampler under test on tap 2, the others and the dummies on the same clock",
        "Xsa0 t2 ck_logic q0 vdd 0 sa_flop",
        "Xsa_dummy0 t1 ck_logic vdd 0 sa_flop_dummy",
        *[f"Xsa{k} 0 ck_logic q{k} vdd 0 sa_flop" for k in range(1, 8)],
        *[f"Xsa_dummy{k} 0 ck_logic vdd 0 sa_flop_dummy" for k in range(1, 8)],
        "XClogic ck_logic 0 cparasitic c=6f",
        bias,
        f".tran {period / FLIP_STEPS_PER_CYCLE:.4g} {stop:.6g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {name}.txt v(ckr) v(fbr) v(ck_logic) v(t2) v(dec) v(q0)",
        ".endc",
        ".end",
    ]) + "\n"


FLIP_PROBES = ["ckr", "fbr", "ck_logic", "t2", "dec", "q0"]


def detector_schedule(period):
    """fb source edges: the warm-up at zero skew, then each skew of the sweep."""
    skews = [0.0] * FLIP_WARMUP + list(DETECTOR_SKEWS)
    return [(rise + skew, fall + skew) for (rise, fall), skew in zip(ck_edges(len(skews), period), skews)]


def sampler_schedule(period, lead_rise, lead_fall):
    """fb source edges that put tap 2's rising, then its falling, edges across the sampler clock, and
    the phase that each CK cycle reads (None for a warm-up cycle).

    lead_rise and lead_fall are how long before the sampler clock's edge the fb source must switch
    for the tap edge to meet it. Across the falling sweep each pulse ends at the offset under test, so
    one cycle without a pulse separates it from the rising sweep."""
    phases = [None] * FLIP_WARMUP + ["rise"] * SAMPLER_OFFSETS.size + [None] * FLIP_WARMUP \
        + ["fall"] * SAMPLER_OFFSETS.size
    offsets = [0.0] * FLIP_WARMUP + list(SAMPLER_OFFSETS) + [0.0] * FLIP_WARMUP + list(SAMPLER_OFFSETS)
    edges = []
    for index, ((rise, _), offset) in enumerate(zip(ck_edges(len(phases), period), offsets)):
        if index < FLIP_WARMUP + SAMPLER_OFFSETS.size:
            edges.append((rise - lead_rise + offset, rise - lead_rise + offset + period / 2))
        elif index > FLIP_WARMUP + SAMPLER_OFFSETS.size:
            edges.append((rise - lead_fall + offset - period / 2, rise - lead_fall + offset))
    return edges, phases


def logic_level(time_axis, values, times, vdd):
    """Logic level of a node at each of the given times; a level between 20 and 80 % fails."""
    levels = np.interp(times, time_axis, values)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise FitError("a node is between logic levels when read")
    return (levels > vdd / 2).astype(int)


def nearest(edges, times):
    """Each of the given times' nearest edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise FitError("no edges to pair with")
    index = np.clip(np.searchsorted(edges, times), 1, max(edges.size - 1, 1))
    before, after = edges[index - 1], edges[np.minimum(index, edges.size - 1)]
    return np.where(np.abs(times - before) <= np.abs(after - times), before, after)


def flip_point(values, readings, band=FLIP_BAND):
    """Value at which readings turn from 0 below to 1 above: the threshold with fewest readings on
    the wrong side (ties averaged). The sweep's ends must read 0 and 1, and a wrong reading must lie
    within band of the threshold."""
    values = np.asarray(values, dtype=float)
    readings = np.asarray(readings)
    if values.ndim != 1 or values.shape != readings.shape or values.size < 2:
        raise FitError("a flip point needs equal 1-D arrays of two or more values and readings")
    if not np.all(np.isfinite(values)) or not np.all((readings == 0) | (readings == 1)):
        raise FitError("values must be finite and readings 0 or 1")
    order = np.argsort(values, kind="stable")
    values, readings = values[order], readings[order].astype(int)
    if readings[0] != 0 or readings[-1] != 1:
        raise FitError("the readings do not turn from 0 to 1 inside the sweep")
    levels = np.unique(values)
    thresholds = (levels[1:] + levels[:-1]) / 2
    wrong = np.array([np.sum((readings == 1) & (values < x)) + np.sum((readings == 0) & (values > x))
                      for x in thresholds])
    flip = float(np.mean(thresholds[wrong == wrong.min()]))
    misread = ((readings == 1) & (values < flip)) | ((readings == 0) & (values > flip))
    if np.any(np.abs(values[misread] - flip) > band):
        raise FitError("the readings are not monotonic away from the flip point")
    return flip


def read_detector(data, vdd, period):
    """Flip point of fb against ref (dec = 1 above it), the delay from ref's fall to dec, and the
    delays of the sampler path at zero skew from the last warm-up cycle."""
    time_axis = data["time"]
    ckr = measure.crossings(time_axis, data["ckr"], vdd / 2, "rise")
    ckr_fall = measure.crossings(time_axis, data["ckr"], vdd / 2, "fall")
    fbr = measure.crossings(time_axis, data["fbr"], vdd / 2, "rise")
    count = FLIP_WARMUP + DETECTOR_SKEWS.size
    if ckr.size < count:
        raise FitError(f"{ckr.size} receiver edges, {count} expected")
    sweep = np.arange(FLIP_WARMUP, count)
    skews = nearest(fbr, ckr[sweep]) - ckr[sweep]
    # a decision is read at the next rising edge of ref
    read_times = np.append(ckr[sweep[1:]], ckr[sweep[-1]] + period) - 0.05 * period
    decisions = logic_level(time_axis, data["dec"], read_times, vdd)
    dec_edges = measure.crossings(time_axis, data["dec"], vdd / 2, "both")
    delays = [edge - nearest(ckr_fall, [edge])[0] for edge in dec_edges if edge > ckr[FLIP_WARMUP]]
    if not delays:
        raise FitError("dec never changes in the detector sweep")
    last = FLIP_WARMUP - 1
    clock = coredeck.follow(ckr[last], [measure.crossings(time_axis, data["ck_logic"], vdd / 2, "rise")])[0]
    taps = {edge: nearest(measure.crossings(time_axis, data["t2"], vdd / 2, edge), [clock + (0 if edge == "rise"
            else period / 2)])[0] for edge in EDGES}
    return {"pd_flip": flip_point(skews, decisions), "pd_delay": float(np.mean(delays)),
            "clock": clock - ckr[last], "tap_rise": taps["rise"] - ckr[last],
            "tap_fall": taps["fall"] - ckr[last] - period / 2}


def read_sampler(data, vdd, period, phases):
    """Apertures for rising and falling tap edges (a tap edge up to the aperture after the clock edge
    still counts), and the clock-to-output delay."""
    time_axis = data["time"]
    clocks = measure.crossings(time_axis, data["ck_logic"], vdd / 2, "rise")
    if clocks.size < len(phases):
        raise FitError(f"{clocks.size} sampler clock edges, {len(phases)} expected")
    readings = logic_level(time_axis, data["q0"], clocks[:len(phases)] + period / 2, vdd)
    result = {}
    for edge in EDGES:
        pick = np.array([phase == edge for phase in phases])
        offsets = nearest(measure.crossings(time_axis, data["t2"], vdd / 2, edge), clocks[:len(phases)][pick]) \
            - clocks[:len(phases)][pick]
        # a rising tap edge early enough reads 1, a falling one early enough reads 0
        result[edge] = flip_point(offsets, 1 - readings[pick] if edge == "rise" else readings[pick])
    q_edges = measure.crossings(time_axis, data["q0"], vdd / 2, "both")
    delays = [edge - nearest(clocks, [edge])[0] for edge in q_edges if edge > clocks[FLIP_WARMUP]]
    if not delays:
        raise FitError("the sampler output never changes in its sweep")
    return {"sa_aperture": np.array([result["rise"], result["fall"]]), "sa_delay": float(np.mean(delays))}


def run_flips(header, netlist, vdd, values, folder, period=1 / FREQUENCY, samplers=True):
    bias = bias_ic(values, "")
    schedule = detector_schedule(period)
    spice.run(flip_deck("detector", header, netlist, vdd, bias, schedule, len(schedule), period), folder, "detector")
    detector = read_detector(spice.read_wrdata(pathlib.Path(folder) / "detector.txt", FLIP_PROBES), vdd, period)
    if not samplers:
        return {"pd_flip": detector["pd_flip"], "pd_delay": detector["pd_delay"]}
    lead_rise = detector["tap_rise"] - detector["clock"]
    lead_fall = detector["tap_fall"] - detector["clock"]
    edges, phases = sampler_schedule(period, lead_rise, lead_fall)
    spice.run(flip_deck("sampler", header, netlist, vdd, bias, edges, len(phases), period), folder, "sampler")
    sampler = read_sampler(spice.read_wrdata(pathlib.Path(folder) / "sampler.txt", FLIP_PROBES), vdd, period, phases)
    return {"pd_flip": detector["pd_flip"], "pd_delay": detector["pd_delay"], **sampler}


# Bias start-up from standby into the whole line, as on a wake

WAKE_EN_RISE = 5e-9
WAKE_WINDOW = 150e-9
WAKE_TAIL = 30e-9
WAKE_BAND = 0.01
WAKE_PROBES = {"nbias": "@n.xbias.xmb.nsg13_lv_nmos[ids]", "pbias": "@n.xbias.xmc.nsg13_lv_pmos[ids]"}


def wake_deck(header, netlist, vdd):
    taps = " ".join(f"t{k}" for k in range(1, TAPS))
    return "\n".join([
        "* loop model fit, bias_gen start-up into the line",
        includes(header, netlist),
        f"Vdd vdd 0 {vdd}",
        "* en from a logic output cell",
        f"Ven en_logic 0 pwl(0 0 {WAKE_EN_RISE:.6g} 0 {WAKE_EN_RISE + 30e-12:.6g} {vdd})",
        "Xdrive_en en en_logic vdd 0 sg13g2_buf_1",
        "Xbias en nbias pbias vdd 0 bias_gen",
        "* the whole line as its load, enabled, band 0, input held low",
        f"Xline 0 {' '.join(['vdd'] * 16)} 0 0 nbias pbias {taps} vdd 0 coarse_line",
        f".tran 10p {WAKE_EN_RISE + WAKE_WINDOW:.6g} 0 0.25n",
        ".control",
        "save " + " ".join(WAKE_PROBES.values()),
        "run",
        "set wr_singlescale",
        "wrdata wake.txt " + " ".join(WAKE_PROBES.values()),
        ".endc",
        ".end",
    ]) + "\n"


def settle_time(time_axis, current, start, end, band=WAKE_BAND, tail=WAKE_TAIL):
    """Time from start to the last moment the current lies outside +-band of its final value, the mean
    over the last `tail` before end. A current still outside the band in that tail fails."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != current.shape or time_axis.size < 2:
        raise FitError("time and current must be equal 1-D arrays of two or more samples")
    if not (time_axis[0] <= start < end - tail and end <= time_axis[-1]):
        raise FitError("the settling window lies outside the run")
    inside = (time_axis >= end - tail) & (time_axis <= end)
    final = float(np.mean(current[inside]))
    if not final > 0:
        raise FitError("the final current is not positive")
    window = (time_axis >= start) & (time_axis <= end)
    times, error = time_axis[window], current[window] / final - 1
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if times[last] >= end - tail or last + 1 >= times.size:
        raise FitError("the current still leaves its settling band at the end of the window")
    level = band if error[last] > 0 else -band
    crossing = times[last] + (level - error[last]) / (error[last + 1] - error[last]) * (times[last + 1] - times[last])
    return float(crossing - start)


def run_wake(header, netlist, vdd, folder):
    spice.run(wake_deck(header, netlist, vdd), folder, "wake")
    data = spice.read_wrdata(pathlib.Path(folder) / "wake.txt", list(WAKE_PROBES))
    return max(settle_time(data["time"], np.abs(data[name]), WAKE_EN_RISE, WAKE_EN_RISE + WAKE_WINDOW)
               for name in WAKE_PROBES)


# The whole fit

def fit(folder, vdd, temp=None, bands=BANDS, base=None, guess=None, period=1 / FREQUENCY, wake_only=False):
    """Plant at the corner, or with the junction at `temp`: every table from runs made here.

    With fewer bands, the others keep the tables of `base`, a plant fitted at the corner, which the
    caller must keep its runs from using. guess holds node sets for the core's operating point.
    wake_only fits what a relock from held codes uses: the interpolator keeps the base's steps over the
    tap spacing, and the samplers keep the base's figures.
    Returns the plant, its CPU time in s, and the node sets of the core's operating point."""
    bands = sorted(bands)
    if not bands or not set(bands) <= set(BANDS) or ((len(bands) < len(BANDS) or wake_only) and base is None):
        raise FitError(f"bands {bands}: a subset of 0..3, and a base plant unless all are fitted")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = spice.cpu()
    header = corner_header(folder, temp)
    netlist = spice.netlist_path(folder)
    values = bias_point(header, netlist, vdd, folder, "bias_point")
    readings, nodesets = run_bands(header, netlist, vdd, values, folder, bands, period, guess)
    plant = {}
    for name in ("rx", "buf", "line_src", "out_mux", "rep_src", "replica", "rx_copy", "line_src_meas",
                 "rep_src_meas"):
        plant[name] = np.array([readings[bands[0]][edge]["fixed"][name] for edge in EDGES])
    taps = np.array(base["taps"]) if base is not None else np.zeros((len(BANDS), TAPS, 2))
    interp = np.array(base["interp"]) if base is not None else np.zeros((len(BANDS), WEIGHTS, 2))
    for band in bands:
        if wake_only:
            shape = {edge: {"rep": interp[band, :, index].copy(), "spacing": taps[band, 1, index]}
                     for index, edge in enumerate(EDGES)}
        else:
            spice.run(interp_deck(band, header, netlist, vdd, bias_ic(values, ""), period), folder, f"interp{band}")
            shape = read_interp(spice.read_wrdata(folder / f"interp{band}.txt", ["ck_src", "t0", "t1", "ck_out",
                                                                                 "rep_in"]), vdd)
        for index, edge in enumerate(EDGES):
            taps[band, :, index] = readings[band][edge]["taps"]
            # The interpolator's delay at weight 0 is the core's and its steps are the short run's, scaled
            # to the core's tap spacing. rep_src's delay follows the mixer's edge, which changes with the
            # band and the weight, so the table keeps the first band's and the interpolator carries the rest.
            core = readings[band][edge]["fixed"]
            steps = (shape[edge]["rep"] - shape[edge]["rep"][0]) * taps[band, 1, index] / shape[edge]["spacing"]
            interp[band, :, index] = core["interp0"] + core["rep_src"] - plant["rep_src"][index] + steps
    plant["taps"], plant["interp"] = taps, interp
    plant.update(run_flips(header, netlist, vdd, values, folder, period, samplers=not wake_only))
    if wake_only:
        plant["sa_aperture"], plant["sa_delay"] = np.array(base["sa_aperture"]), base["sa_delay"]
    else:
        # In the core the samplers clock from ck_logic through the clock gate, which the flip run leaves
        # out, so the gate's rising delay moves both the aperture and the clock-to-output time.
        gate = readings[bands[0]]["rise"]["fixed"]["sa_gate"]
        plant["sa_aperture"] = plant["sa_aperture"] + gate
        plant["sa_delay"] += gate
    plant["bias_settle"] = run_wake(header, netlist, vdd, folder)
    return plant, spice.cpu() - before, nodesets


# Plant table

# Delays with a rising and a falling entry, in the table's order
PAIRS = ("rx", "buf", "line_src", "line_src_meas", "rep_src", "rep_src_meas", "out_mux", "replica", "rx_copy",
         "sa_aperture")
SCALARS = ("sa_delay", "pd_flip", "pd_delay", "bias_settle")
MAGIC = 0x504C4E54
SET_WORDS = 2 * len(PAIRS) + len(SCALARS) + len(BANDS) * TAPS * 2 + len(BANDS) * WEIGHTS * 2


def set_words(plant):
    """One set of the table as signed integers in fs, in the order model/plant.sv reads it."""
    values = []
    for name in PAIRS:
        pair = np.asarray(plant[name], dtype=float)
        if pair.shape != (2,):
            raise FitError(f"{name} needs a rising and a falling value")
        values += list(pair)
    values += [float(plant[name]) for name in SCALARS]
    taps = np.asarray(plant["taps"], dtype=float)
    interp = np.asarray(plant["interp"], dtype=float)
    if taps.shape != (len(BANDS), TAPS, 2) or interp.shape != (len(BANDS), WEIGHTS, 2):
        raise FitError(f"tap table {taps.shape} or interpolator table {interp.shape} has the wrong shape")
    values += list(taps.ravel()) + list(interp.ravel())
    if not np.all(np.isfinite(values)):
        raise FitError("a plant value is not finite")
    words = [int(round(value * 1e15)) for value in values]
    if any(abs(word) >= 2 ** 31 for word in words):
        raise FitError("a plant value does not fit 32 bits in fs")
    return words


def write_table(path, first, second=None):
    """Plant table for $readmemh: magic, set length, the set used until a wake and the set after it."""
    words = [MAGIC, SET_WORDS] + set_words(first) + set_words(first if second is None else second)
    pathlib.Path(path).write_text("".join(f"{word & 0xFFFFFFFF:08x}\n" for word in words))


def read_table(path):
    """The two sets of a plant table, as written by write_table; // comment lines are passed over."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if not line.lstrip().startswith("//")]
    try:
        words = [int(word, 16) for word in " ".join(lines).split()]
    except ValueError:
        raise FitError(f"{path} holds a word that is not hexadecimal") from None
    if len(words) != 2 + 2 * SET_WORDS or words[0] != MAGIC or words[1] != SET_WORDS:
        raise FitError(f"{path} is not a plant table of {SET_WORDS} words a set")
    sets = []
    for start in (2, 2 + SET_WORDS):
        values = [(word - 2 ** 32 if word >= 2 ** 31 else word) * 1e-15 for word in words[start:start + SET_WORDS]]
        plant = {name: np.array(values[2 * k:2 * k + 2]) for k, name in enumerate(PAIRS)}
        index = 2 * len(PAIRS)
        plant.update({name: values[index + k] for k, name in enumerate(SCALARS)})
        index += len(SCALARS)
        size = len(BANDS) * TAPS * 2
        plant["taps"] = np.array(values[index:index + size]).reshape(len(BANDS), TAPS, 2)
        plant["interp"] = np.array(values[index + size:]).reshape(len(BANDS), WEIGHTS, 2)
        sets.append(plant)
    return sets


# The plant's equations, as model/plant.sv applies them

def mixer_delay(plant, band, even, odd, units, edge=0):
    """Earlier weighted tap and the interpolator's delay after it, for select indices and odd units."""
    taps = np.asarray(plant["taps"])[band, :, edge]
    interp = np.asarray(plant["interp"])[band, :, edge]
    even_tap, odd_tap = 2 * even, 2 * odd + 1

    def own(tap):
        return interp[0] if tap % 2 == 0 else interp[8] - taps[1]

    if units == 0:
        return even_tap, own(even_tap)
    if units == 8:
        return odd_tap, own(odd_tap)
    trigger, later = min(even_tap, odd_tap), max(even_tap, odd_tap)
    later_units = units if later == odd_tap else 8 - units
    share = (interp[later_units] - interp[0]) / (interp[8] - interp[0])
    return trigger, own(trigger) + share * (taps[later] - taps[trigger] + own(later) - own(trigger))


def pad_delay(plant, band, phase, edge=0):
    """CK pin to pad at phase code P = 8c + f in normal mode."""
    coarse, fine = divmod(int(phase), 8)
    if phase == 128:
        coarse, fine = 15, 8
    even, odd, units = coredeck.select_pattern(coarse, fine)
    trigger, mixer = mixer_delay(plant, band, even, odd, units, edge)
    return (plant["rx"][edge] + plant["line_src"][edge] + plant["taps"][band][trigger][edge] + mixer
            + plant["rep_src"][edge] + plant["replica"][edge])


def lock_phases(plant, band, period):
    """Fractional phase codes at which the pad lags CK by a whole number of periods, by that number."""
    delays = np.array([pad_delay(plant, band, phase) for phase in range(129)])
    if np.any(np.diff(delays) <= 0):
        raise FitError(f"band {band}: the pad delay does not rise with the phase code")
    turns = range(math.ceil(delays[0] / period), math.floor(delays[-1] / period) + 1)
    return {count: float(np.interp(count * period, delays, np.arange(129))) for count in turns}


def lock_point(plant, period, window=(2, 13)):
    """Lowest band with a lock point whose coarse code lies in the window, as the loop bench picks
    its start: the band, the number of periods and the fractional phase code."""
    for band in BANDS:
        for count, phase in sorted(lock_phases(plant, band, period).items()):
            if window[0] <= phase / 8 < window[1] + 1:
                return band, count, phase
    raise FitError("no band has a lock point inside the code window")
