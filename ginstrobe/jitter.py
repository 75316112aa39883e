"""Random jitter estimate of the forward path from one starved line cell: its impulse sensitivity from
charge kicks in a transient, and its noise from .noise at bias points along its switching edge."""

import pathlib

import numpy as np

from ginstrobe import coredeck, measure, plantfit, spice

KICKS = 30
# about 20 mV on the starved node, small enough to stay linear
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 6e-12
WARMUP = 4
STEPS_PER_KICK = 3
# longest time step, in CK cycles; the kicks' corners are breakpoints
STEPS_PER_CYCLE = 200
BAND = (10e3, 300e6)
# the starved node's bias points, as shares of the supply along its falling edge
LEVELS = (0.7, 0.5, 0.3)
NODE = "xcell_b.mid"


class JitterError(measure.MeasureError):
    pass


# Arithmetic

def edge_jitter(gamma, spacing, frequencies, current_psd, band=BAND):
    """RMS timing jitter (s) of one edge from its impulse sensitivity and the node's current noise.

    gamma: delay change per injected charge (s/C) at kick times `spacing` apart. current_psd: one-sided
    current noise (A^2/Hz) at `frequencies`. The white floor (the density at the band's top) is
    sampled once a cycle, so all of it folds into the band: half the floor times the integral of
    gamma squared. The excess below the floor's corner moves the edge as a whole, so it counts with
    the integral of gamma squared, over the band."""
    gamma = np.asarray(gamma, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    if gamma.ndim != 1 or gamma.size < 2 or not np.all(np.isfinite(gamma)) or not spacing > 0:
        raise JitterError("an impulse sensitivity needs two or more finite values and a positive spacing")
    if (frequencies.ndim != 1 or frequencies.shape != current_psd.shape or frequencies.size < 2
            or np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(current_psd)) or np.any(current_psd < 0)):
        raise JitterError("a noise density needs rising frequencies and finite, non-negative values")
    if not (frequencies[0] <= band[0] < band[1] <= frequencies[-1]):
        raise JitterError(f"the noise density does not cover {band[0]:g} to {band[1]:g} Hz")
    floor = float(np.interp(band[1], frequencies, current_psd))
    inside = (frequencies > band[0]) & (frequencies < band[1])
    grid = np.concatenate(([band[0]], frequencies[inside], [band[1]]))
    excess = np.clip(np.interp(grid, frequencies, current_psd) - floor, 0, None)
    low = float(np.sum((excess[1:] + excess[:-1]) / 2 * np.diff(grid)))
    square = float(np.sum(gamma ** 2) * spacing)
    whole = float(np.sum(gamma) * spacing)
    return float(np.sqrt(floor / 2 * square + whole ** 2 * low))


def path_jitter(own, shared, cells, cell_delay, other_delay):
    """RMS jitter of the forward path: `cells` line cells whose own noise adds in power and whose
    shared bias noise adds in amplitude, and the other stages at the cells' own variance per unit of
    delay, which overstates them, since their edges are faster."""
    if cells < 1 or not cell_delay > 0 or other_delay < 0 or own < 0 or shared < 0:
        raise JitterError("path jitter needs a cell, a positive cell delay and non-negative figures")
    line = cells * own ** 2 + (cells * shared) ** 2
    return float(np.sqrt(line + own ** 2 / cell_delay * other_delay)), float(np.sqrt(line))


def sensitivity(reference, kicked, charge=KICK_CHARGE):
    """Delay change per charge of each kicked cycle against the mean of the cycles either side."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size != kicked.size + 1 or kicked.size < 2 or not np.all(np.isfinite(reference)) \
            or not np.all(np.isfinite(kicked)):
        raise JitterError("each kicked cycle needs a reference cycle on either side")
    return (kicked - (reference[:-1] + reference[1:]) / 2) / charge


# Decks

def chain(band, vdd):
    """Three line cells from a 50 ohm CK source, with the line's tap loads; the middle one is measured."""
    return "\n".join([
        f"Vb0 b0 0 {vdd * (band & 1):g}",
        f"Vb1 b1 0 {vdd * (band >> 1 & 1):g}",
        "Xcell_a ck_in t0 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
        "Xcell_b t0 t1 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
        "Xcell_c t1 t2 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
        *[f"XCw{k} t{k} 0 cparasitic c=2.5f" for k in range(2)],
        "Xsa_dummy t1 0 vdd 0 sa_flop_dummy",
        "* tap 2: next cell, sampler, select input and wire",
        f"XCt2 t2 0 cparasitic c={plantfit.TAP_LOAD * 1e15:g}f",
    ])


def kick_deck(header, netlist, vdd, bias, band, period, kicks=()):
    """CK into the chain, with charge kicks on the middle cell's starved node at the given times."""
    cycles = WARMUP + 2 * len(kicks) + 1 if kicks else WARMUP + 2
    lines = [f"* random jitter, charge kicks on a line cell in band {band}",
             plantfit.includes(header, netlist),
             f"Vdd vdd 0 {vdd}",
             "* CK from a 50 ohm source, 40 ps 20-80 % edges",
             f"Vck ck_src 0 pulse(0 {vdd} {coredeck.START} {plantfit.CK_RAMP:.6g} {plantfit.CK_RAMP:.6g} "
             f"{period / 2 - plantfit.CK_RAMP:.6g} {period})",
             "Rck ck_src ck_in 50",
             "Xbias vdd nbias pbias vdd 0 bias_gen",
             chain(band, vdd),
             bias]
    step = KICK_WIDTH / STEPS_PER_KICK
    if kicks:
        amplitude = KICK_CHARGE / (KICK_WIDTH - step)
        points = ["0 0"]
        for time in kicks:
            points += [f"{time:.6e} 0", f"{time + step:.6e} {amplitude:.6g}",
                       f"{time + KICK_WIDTH - step:.6e} {amplitude:.6g}", f"{time + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick 0 {NODE} pwl({' '.join(points)})")
    lines += [f".tran {step:.4g} {coredeck.START + (cycles + 0.5) * period:.6g} 0 {period / STEPS_PER_CYCLE:.4g}",
              ".control", "run", "set wr_singlescale",
              f"wrdata {'kick' if kicks else 'plain'}.txt v(ck_src) v(t0) v(t1) v({NODE})", ".endc", ".end"]
    return "\n".join(lines) + "\n", cycles


def noise_deck(header, netlist, vdd, band, inputs, held_bias=None):
    """.noise and .ac at the starved node with the middle cell's input held at each of `inputs`.

    held_bias (nbias, pbias) holds the bias nodes from sources, which leaves bias_gen's own noise out."""
    lines = [f"* random jitter, noise of a line cell in band {band}", plantfit.includes(header, netlist),
             f"Vdd vdd 0 {vdd}"]
    if held_bias is None:
        lines.append("Xbias vdd nbias pbias vdd 0 bias_gen")
    else:
        lines += [f"Vnbias nbias 0 {held_bias[0]:.6g}", f"Vpbias pbias 0 {held_bias[1]:.6g}"]
    lines += [f"Vb0 b0 0 {vdd * (band & 1):g}", f"Vb1 b1 0 {vdd * (band >> 1 & 1):g}",
              "Vin t0 0 dc 0 ac 1",
              "Xcell_b t0 t1 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
              "Xcell_c t1 t2 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
              "XCw1 t1 0 cparasitic c=2.5f", "Xsa_dummy t1 0 vdd 0 sa_flop_dummy",
              f"XCt2 t2 0 cparasitic c={plantfit.TAP_LOAD * 1e15:g}f",
              f"Iz 0 {NODE} dc 0 ac 0",
              ".control"]
    low, high = BAND[0] / 2, BAND[1] * 2
    for index, level in enumerate(inputs):
        # each noise command makes two plots, the spectrum first, and leaves neither current
        lines += [f"alter Vin dc = {level:.6g}",
                  "alter Vin ac = 1",
                  "alter Iz ac = 0",
                  f"noise v({NODE}) Vin dec 20 {low:g} {high:g}",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata noise{index}.txt onoise_spectrum",
                  "alter Vin ac = 0",
                  "alter Iz ac = 1",
                  f"ac dec 20 {low:g} {high:g}",
                  f"wrdata impedance{index}.txt mag(v({NODE}))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, vdd, band):
    return "\n".join([f"* random jitter, transfer of a line cell in band {band}", plantfit.includes(header, netlist),
                      f"Vdd vdd 0 {vdd}", "Xbias vdd nbias pbias vdd 0 bias_gen",
                      f"Vb0 b0 0 {vdd * (band & 1):g}", f"Vb1 b1 0 {vdd * (band >> 1 & 1):g}", "Vin t0 0 dc 0",
                      "Xcell_b t0 t1 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
                      "Xcell_c t1 t2 vdd b0 b1 nbias pbias vdd 0 coarse_cell",
                      f"XCt2 t2 0 cparasitic c={plantfit.TAP_LOAD * 1e15:g}f",
                      f".dc Vin 0 {vdd} {vdd / 400:g}", ".control", "run", "set wr_singlescale",
                      f"wrdata sweep.txt v({NODE})", ".endc", ".end"]) + "\n"


# Runs

def edges_of(data, vdd, name, edge):
    return measure.crossings(data["time"], data[name], vdd / 2, edge)


def read_plain(data, vdd, period):
    """Delay from t0 to the starved node's fall and its 80-20 % time, and t0's rise after CK's source,
    from the last cycle."""
    t0 = edges_of(data, vdd, "t0", "rise")
    ck = edges_of(data, vdd, "ck_src", "rise")
    if t0.size < 2 or ck.size < 2:
        raise JitterError("the plain run has too few edges")
    last = t0[-1]
    node = data[NODE]
    after = data["time"] > last
    times, values = data["time"][after], node[after]
    crossing = {}
    for share in (0.8, 0.5, 0.2):
        found = measure.crossings(times, values, share * vdd, "fall")
        if found.size == 0:
            raise JitterError("the starved node does not fall after t0's last rise")
        crossing[share] = found[0]
    source = ck[ck < last][-1]
    return {"t0": last - source, "node": crossing[0.5] - last, "fall": crossing[0.2] - crossing[0.8]}


def read_kicks(data, vdd, count):
    """Cell delays (t0 rise to t1 rise) of the reference and kicked cycles after the warm-up."""
    t0 = edges_of(data, vdd, "t0", "rise")
    delays = np.array([coredeck.follow(edge, [edges_of(data, vdd, "t1", "rise")])[0] - edge for edge in t0])
    cycles = delays[WARMUP:WARMUP + 2 * count + 1]
    if cycles.size != 2 * count + 1:
        raise JitterError(f"{cycles.size} cycles after the warm-up, {2 * count + 1} expected")
    return cycles[0::2], cycles[1::2]


def read_noise(folder, count):
    """Current noise density at the starved node for each bias point: output noise over |Z|^2."""
    out = []
    for index in range(count):
        noise = np.loadtxt(pathlib.Path(folder) / f"noise{index}.txt", ndmin=2)
        impedance = np.loadtxt(pathlib.Path(folder) / f"impedance{index}.txt", ndmin=2)
        if noise.shape[1] < 2 or impedance.shape[1] < 2 or noise.shape[0] < 2:
            raise JitterError(f"noise or impedance data of bias point {index} is missing")
        frequencies = noise[:, 0]
        magnitude = np.interp(frequencies, impedance[:, 0], impedance[:, -1])
        if np.any(magnitude <= 0):
            raise JitterError("the starved node's impedance is not positive")
        out.append((frequencies, noise[:, 1] ** 2 / magnitude ** 2))
    return out


def cell_jitter(folder, header, netlist, vdd, bias_values, band, period):
    """Own and shared (bias_gen) jitter of one cell's rising output edge, its delay, and the figures
    behind them."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bias = plantfit.bias_ic(bias_values, "")

    deck, _ = kick_deck(header, netlist, vdd, bias, band, period)
    spice.run(deck, folder, "plain")
    plain = read_plain(spice.read_wrdata(folder / "plain.txt", ["ck_src", "t0", "t1", NODE]), vdd, period)

    # kicks across the starved node's fall, from before it starts to past the next stage's switching
    offsets = plain["node"] + np.linspace(-2.5, 1.0, KICKS) * plain["fall"]
    spacing = float(offsets[1] - offsets[0])
    times = [coredeck.START + (WARMUP + 2 * k + 1) * period + plain["t0"] + offset for k, offset in enumerate(offsets)]
    deck, _ = kick_deck(header, netlist, vdd, bias, band, period, times)
    spice.run(deck, folder, "kick")
    reference, kicked = read_kicks(spice.read_wrdata(folder / "kick.txt", ["ck_src", "t0", "t1", NODE]), vdd, KICKS)
    gamma = sensitivity(reference, kicked)

    spice.run(sweep_deck(header, netlist, vdd, band), folder, "sweep")
    sweep = spice.read_wrdata(folder / "sweep.txt", ["node"])
    if not np.all(np.diff(sweep["node"]) <= 1e-6):
        raise JitterError("the starved node does not fall as the cell's input rises")
    inputs = [float(np.interp(-level * vdd, -sweep["node"], sweep["time"])) for level in LEVELS]

    densities = {}
    for name, held in (("total", None), ("own", (bias_values["nbias"], bias_values["pbias"]))):
        part = folder / name
        spice.run(noise_deck(header, netlist, vdd, band, inputs, held), part, "noise")
        points = read_noise(part, len(inputs))
        frequencies = points[0][0]
        densities[name] = (frequencies, np.max([np.interp(frequencies, f, s) for f, s in points], axis=0))
    frequencies, own = densities["own"]
    shared = np.clip(np.interp(frequencies, *densities["total"]) - own, 0, None)
    return {"own": edge_jitter(gamma, spacing, frequencies, own),
            "shared": edge_jitter(gamma, spacing, frequencies, shared),
            "delay": float(np.mean(reference)), "gamma_integral": float(np.sum(gamma) * spacing),
            "gamma_peak": float(np.max(np.abs(gamma))), "inputs": inputs}
