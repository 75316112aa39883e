"""Bias bench: bias_gen start-up from standby into the coarse line, its supply coefficients and standby current."""

import argparse
import resource
import sys

import numpy as np

from ginstrobe import measure, spice

BLOCKS = ["bias_gen", "coarse_cell"]

# Timing of the run. The operating point is the standby state (en low); en rises at EN_RISE.
EN_RISE = 5e-9
EN_EDGE = 30e-12
SETTLE_WINDOW = 150e-9
# slow supply step: +STEP for HOLD, -STEP for HOLD, then back
STEP = 10e-3
STEP_RAMP = 1e-9
HOLD = 60e-9
# 20 mV peak to peak at 10 MHz; the first period brings the response to its steady state, the second is read
RIPPLE_AMPLITUDE = 10e-3
RIPPLE_PERIOD = 100e-9
RIPPLE_PERIODS = 2
MAX_STEP = 0.25e-9

SETTLE_BAND = 0.01
# the final value is the mean over this last part of the settling window, where the current must stay in the band
SETTLE_TAIL = 30e-9
# each step level is read over its last READ_WINDOW; the two halves of that window must agree
READ_WINDOW = 10e-9
STEP_DRIFT = 0.02
# standby is read over STANDBY_WINDOW ending STANDBY_GUARD before en rises
STANDBY_WINDOW = 2e-9
STANDBY_GUARD = 0.1e-9
# Standby entry from the running state: en falls after the ripple and the current is read over the last
# ripple period of STANDBY_HOLD, so the ripple's displacement current into the decoupling averages out.
# The operating point at the start finds the off state by itself. A third reading is an operating point
# with en low whose node sets hold the core's running levels, which is where the latched state was found.
STANDBY_HOLD = 200e-9
# a diode current below this is a dead bias, not a figure
LEAST_CURRENT = 1e-6

PROBES = {
    "nbias_current": "@n.xbias.xmb.nsg13_lv_nmos[ids]",
    "pbias_current": "@n.xbias.xmc.nsg13_lv_pmos[ids]",
    "supply": "v(vdd)",
    "block_current": "i(vmeas)",
    "nbias": "v(nbias)",
    "pbias": "v(pbias)",
    "en": "v(en)",
}
# core nodes whose running levels seed the latch check
CORE_NODES = ["pcore", "ncore", "g2", "rmid", "px", "ny", "start", "sa", "sn", "sp", "sb", "nsw", "psw"]
CORE_PROBES = {f"core_{node}": f"v(xbias.{node})" for node in CORE_NODES}
# the levels of the latched core that the crossings found at slow transistors with bcs passives
LATCHED_LEVELS = {"xbias.pcore": 0.33, "xbias.ncore": 0.87}


# Measurement

def settle_time(t, current, start, end, band=SETTLE_BAND, tail=SETTLE_TAIL):
    """Time from start to the last moment the current lies outside +-band of its final value.

    The final value is the mean over the last `tail` before end. A current that leaves the band
    inside that tail has not settled, and fails."""
    t, current = measure.series(t, current)
    if not (end - start > tail > 0):
        raise measure.MeasureError("the settling window must be longer than its tail")
    final = measure.window_mean(t, current, end - tail, end)
    if final <= 0:
        raise measure.MeasureError("final current is not positive")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples in the settling window")
    times = t[inside]
    error = current[inside] / final - 1
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if times[last] >= end - tail or last + 1 >= times.size:
        raise measure.MeasureError("current still leaves the settling band at the end of the window")
    level = band if error[last] > 0 else -band
    fraction = (level - error[last]) / (error[last + 1] - error[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - start), final


def later(first, second):
    """The later of two settling times; both must be finite and not negative."""
    values = [float(first), float(second)]
    if not all(np.isfinite(values)) or min(values) < 0:
        raise measure.MeasureError("settling times must be finite and not negative")
    return max(values)


def supply_coefficient(current_high, current_low, current, supply_high, supply_low, supply):
    """Normalised supply coefficient (dI/I)/(dV/V) from two supply levels."""
    values = [current_high, current_low, current, supply_high, supply_low, supply]
    if not all(np.isfinite(values)):
        raise measure.MeasureError("a current or supply level is not finite")
    if current <= 0 or supply <= 0:
        raise measure.MeasureError("current and supply must be positive")
    if supply_high - supply_low <= 0:
        raise measure.MeasureError("the high supply level must lie above the low one")
    return ((current_high - current_low) / current) / ((supply_high - supply_low) / supply)


def step_level(t, x, end, window=READ_WINDOW):
    """Mean of x over the window before end, and the change between the window's two halves."""
    middle = end - window / 2
    first = measure.window_mean(t, x, end - window, middle)
    second = measure.window_mean(t, x, middle, end)
    return (first + second) / 2, second - first


def step_coefficient(t, current, supply, high_end, low_end, reference, drift=STEP_DRIFT):
    """Supply coefficient from the +step and -step levels that end at high_end and low_end.

    Each level must have stopped moving: the drift across its read window must stay under `drift`
    of the step's effect (or a 1e-4 share of the current, for a coefficient near zero)."""
    current_high, drift_high = step_level(t, current, high_end)
    current_low, drift_low = step_level(t, current, low_end)
    supply_high, _ = step_level(t, supply, high_end)
    supply_low, _ = step_level(t, supply, low_end)
    allowed = max(drift * abs(current_high - current_low), 1e-4 * abs(reference))
    if max(abs(drift_high), abs(drift_low)) > allowed:
        raise measure.MeasureError("the current has not settled after the supply step")
    return supply_coefficient(current_high, current_low, reference, supply_high, supply_low,
                              (supply_high + supply_low) / 2)


def sine_coefficient(t, current, supply, start, period, points=400):
    """In-phase and quadrature supply coefficients over one ripple period from start.

    Both waveforms are fitted to mean + sine + cosine at the period; the coefficient is the current's
    ripple over its mean against the supply's ripple over its mean, split into the part in phase with
    the supply and the part 90 degrees ahead of it."""
    t, current = measure.series(t, current)
    _, supply = measure.series(t, supply)
    if period <= 0 or not (t[0] <= start and start + period <= t[-1]):
        raise measure.MeasureError("the ripple period lies outside the run")
    inside = np.count_nonzero((t >= start) & (t <= start + period))
    if inside < 20:
        raise measure.MeasureError(f"{inside} samples in the ripple period, too few to fit")
    grid = start + (np.arange(points) + 0.5) * period / points
    phase = 2 * np.pi * (grid - start) / period
    basis = np.column_stack([np.ones(points), np.sin(phase), np.cos(phase)])
    current_fit = np.linalg.lstsq(basis, np.interp(grid, t, current), rcond=None)[0]
    supply_fit = np.linalg.lstsq(basis, np.interp(grid, t, supply), rcond=None)[0]
    amplitude = np.hypot(supply_fit[1], supply_fit[2])
    if current_fit[0] <= 0 or supply_fit[0] <= 0:
        raise measure.MeasureError("current and supply must be positive")
    if amplitude < 1e-4 * supply_fit[0]:
        raise measure.MeasureError("no supply ripple in the period")
    unit = supply_fit[1:] / amplitude
    in_phase = current_fit[1] * unit[0] + current_fit[2] * unit[1]
    ahead = current_fit[2] * unit[0] - current_fit[1] * unit[1]
    scale = (supply_fit[0] / amplitude) / current_fit[0]
    return float(in_phase * scale), float(ahead * scale)


# Deck

def timing():
    """Times of the run's events."""
    step_up = EN_RISE + SETTLE_WINDOW
    step_down = step_up + HOLD
    step_back = step_down + HOLD
    ripple = step_back + HOLD
    ripple_end = ripple + RIPPLE_PERIODS * RIPPLE_PERIOD
    stop = ripple_end + STANDBY_HOLD
    return dict(step_up=step_up, step_down=step_down, step_back=step_back, ripple=ripple,
                ripple_end=ripple_end, stop=stop)


def supply_pwl(vdd, times):
    points = [(0, vdd), (times["step_up"], vdd), (times["step_up"] + STEP_RAMP, vdd + STEP),
              (times["step_down"], vdd + STEP), (times["step_down"] + STEP_RAMP, vdd - STEP),
              (times["step_back"], vdd - STEP), (times["step_back"] + STEP_RAMP, vdd)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def deck(vdd, header, netlist):
    times = timing()
    taps = " ".join(f"t{k}" for k in range(1, 17))
    lines = [
        "* bias_gen start-up into the coarse line",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'blocks' / 'coarse_line.spice'}",
        "* Gear, not trap: with trap the diode currents ring from one time step to the next (+-1 % at",
        "* fast transistors with wcs passives, still +-0.6 % 100 ns later), which the settling time read as",
        "* 62 ns against 27 ns with gear",
        ".options method=gear",
        "",
        "* supply: slow steps, then the 10 MHz ripple; bias_gen draws through its own ammeter",
        f"VDC vdc 0 pwl({supply_pwl(vdd, times)})",
        f"VRIPPLE vdd vdc sin(0 {RIPPLE_AMPLITUDE:g} {1 / RIPPLE_PERIOD:g} {times['ripple']:.9g})",
        "VSS vss 0 0",
        "VMEAS vdd vdd_bias 0",
        "",
        "* en from a logic driver on the same supply, so its high level follows the ripple",
        f"VEN en_n vss pwl(0 {vdd} {EN_RISE:.9g} {vdd} {EN_RISE + EN_EDGE:.9g} 0 "
        f"{times['ripple_end']:.9g} 0 {times['ripple_end'] + EN_EDGE:.9g} {vdd})",
        "XDRVP en en_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "XDRVN en en_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "XCEN en vss cparasitic c=5f",
        "",
        "Xbias en nbias pbias vdd_bias vss bias_gen",
        "* load: the whole line, enabled, band 0, input held low",
        f"Xline vss {' '.join(['vdd'] * 16)} vss vss nbias pbias {taps} vdd vss coarse_line",
        "",
        f".tran 10p {times['stop']:.9g} 0 {MAX_STEP:g}",
        ".control",
        f"save {' '.join(PROBES.values())} {' '.join(CORE_PROBES.values())}",
        "run",
        "set wr_singlescale",
        f"wrdata bias.txt {' '.join(PROBES.values())}",
        f"wrdata core.txt {' '.join(CORE_PROBES.values())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def running_levels(core, data, at):
    """Node sets of the running core, read at time `at`, with nbias and pbias."""
    levels = {f"xbias.{node}": float(np.interp(at, core["time"], core[f"core_{node}"])) for node in CORE_NODES}
    for name in ("nbias", "pbias"):
        levels[name] = float(np.interp(at, data["time"], data[name]))
    return levels


def latch_deck(vdd, header, netlist, levels):
    """Operating point with en low from the running levels; prints the block's supply current."""
    taps = " ".join(f"t{k}" for k in range(1, 17))
    lines = [
        "* bias_gen in standby from its running levels",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'blocks' / 'coarse_line.spice'}",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VMEAS vdd vdd_bias 0",
        f"VEN en_n vss {vdd}",
        "XDRVP en en_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "XDRVN en en_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "Xbias en nbias pbias vdd_bias vss bias_gen",
        f"Xline vss {' '.join(['vdd'] * 16)} vss vss nbias pbias {taps} vdd vss coarse_line",
        ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in levels.items()),
        ".control",
        "op",
        "print i(vmeas)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def latch_current(log):
    """The supply current that the latch deck prints, in amperes."""
    values = spice.measures(log)
    value = values.get("i(vmeas)")
    if value is None or not np.isfinite(value):
        raise measure.MeasureError("the latch check printed no supply current")
    return value


def figures(data):
    times = timing()
    t = data["time"]
    standby = (EN_RISE - STANDBY_GUARD - STANDBY_WINDOW, EN_RISE - STANDBY_GUARD)
    result = {}
    settles = {}
    for name in ("nbias", "pbias"):
        current = np.abs(data[f"{name}_current"])
        settle, final = settle_time(t, current, EN_RISE, times["step_up"])
        if final < LEAST_CURRENT:
            raise measure.MeasureError(f"{name} diode current {final:.3g} A is not running")
        settles[name] = settle
        result[f"settle_{name}_ns"] = settle * 1e9
        result[f"i_{name}_ua"] = final * 1e6
        result[f"k_{name}_step"] = step_coefficient(t, current, data["supply"], times["step_down"],
                                                    times["step_back"], final)
        in_phase, ahead = sine_coefficient(t, current, data["supply"],
                                           times["ripple_end"] - RIPPLE_PERIOD, RIPPLE_PERIOD)
        result[f"k_{name}_sine"] = in_phase
        result[f"k_{name}_sine_quad"] = ahead
        result[f"{name}_v"] = measure.window_mean(t, data[name], times["step_up"] - READ_WINDOW, times["step_up"])
        result[f"{name}_standby_v"] = measure.window_mean(t, data[name], *standby)
    result["settle_ns"] = later(settles["nbias"], settles["pbias"]) * 1e9
    # i(vmeas) flows into the block's supply pin
    result["standby_start_ua"] = measure.window_mean(t, data["block_current"], *standby) * 1e6
    result["standby_entry_ua"] = measure.window_mean(t, data["block_current"], times["stop"] - RIPPLE_PERIOD,
                                             times["stop"]) * 1e6
    result["standby_ua"] = max(result["standby_start_ua"], result["standby_entry_ua"])
    result["supply_ua"] = measure.window_mean(t, data["block_current"], times["step_up"] - READ_WINDOW,
                                      times["step_up"]) * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    _, vdd, _ = spice.corner()
    folder = spice.run_folder("build/bias")
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, BLOCKS)
    spice.run(deck(vdd, header, netlist), folder, name="bias")
    data = spice.read_wrdata(folder / "bias.txt", list(PROBES))
    core = spice.read_wrdata(folder / "core.txt", list(CORE_PROBES))
    result = figures(data)
    seeds = {"running": running_levels(core, data, timing()["step_up"]), "latched": LATCHED_LEVELS}
    for name, levels in seeds.items():
        log = spice.run(latch_deck(vdd, header, netlist, levels), folder, name=f"latch_{name}")
        result[f"standby_{name}_ua"] = latch_current(log) * 1e6
        result["standby_ua"] = max(result["standby_ua"], result[f"standby_{name}_ua"])
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
