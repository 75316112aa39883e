"""Regulator bench: rail_ldo into a copy of the vdll blocks' draw, its rejection, load steps, dropout and wake."""

import argparse
import resource
import sys

import numpy as np

from ginstrobe import coredeck, measure, spice

BLOCKS = ["rail_ldo", "ck_rx", "ck_buf", "clk_mux", "bias_gen", "coarse_cell", "fine_interp", "sa_flop",
          "replica", "duty_adj"]

FREQUENCY = 600e6
PERIOD = 1 / FREQUENCY
# vdll as the divider sets it, for the load run's own source
RATIO = 5 / 6
# held codes of the load run: coarse 4, fine 0, band 0, the duty aligner at its mid-code. Every line cell
# runs whatever the code, so the draw hardly moves with it.
COARSE = 4
DUTY_CODE = 16
MAX_STEP = 25e-12

# Load run: standby, then bias_en and cells 1 to c + 3, lock mode to the end of the wake, then measure mode
# with every cell
LOAD_ENABLE = 2e-9
LOAD_EDGE = 30e-12
WAKE_CYCLES = 32
MEASURE_CYCLES = 6

# Regulator runs
LDO_STEP = 20e-12
SLEEP_RELEASE = 5e-9
# the sequence raises bias_en and the line enables this many CK cycles after it releases ldo_sleep
RETURN_CYCLES = 4
WAKE_LIMIT = 53e-9
WAKE_BAND = 0.01
# lock-mode hold after the wake, then measure mode for STEP_HOLD and lock mode again for STEP_HOLD
WAKE_HOLD = 200e-9
STEP_HOLD = 100e-9
STEP_BAND = 1e-3
# final levels are the mean over this last part of each hold
FINAL_WINDOW = 20e-9
# 20 mV peak to peak at 10 MHz, one period to settle and two read
RIPPLE_AMPLITUDE = 10e-3
RIPPLE_PERIOD = 100e-9
RIPPLE_PERIODS = 3
READ_PERIODS = 2
# small-signal steps: 10 % of the load, at light load (5 % of the lock-mode draw) and at full load
LIGHT_SHARE = 0.05
SMALL_STEP = 0.1
SMALL_HOLD = 150e-9
# dropout: vdd swept down at full load, far enough that the fast corner leaves regulation too
DROPOUT_SWEEP = 0.8
DROPOUT_POINT = 2e-3
DROPOUT_BAND = 0.01
# PWL sample of the copied draw: 67 points a cycle, against edges of 30 to 60 ps
LOAD_SAMPLE = 25e-12


# Measurement

def running_mean(t, x, period):
    """Mean of x over the period before each sample, for samples a period or more into the run."""
    t, x = measure.series(t, x)
    if period <= 0 or t[-1] - t[0] < period:
        raise measure.MeasureError("the run is shorter than the averaging period")
    area = np.concatenate([[0.0], np.cumsum((x[1:] + x[:-1]) * np.diff(t) / 2)])
    keep = t >= t[0] + period
    before = np.interp(t[keep] - period, t, area)
    return t[keep], (area[keep] - before) / period


def settle_time(t, x, start, end, final, band):
    """Time from start to the last moment within [start, end] that x lies more than band from final.

    x must stay inside the band over the last FINAL_WINDOW before end, else it has not settled."""
    t, x = measure.series(t, x)
    if not (band > 0 and np.isfinite(final)):
        raise measure.MeasureError("band must be positive and the final level finite")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples in the settling window")
    times = t[inside]
    error = x[inside] - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if times[last] >= end - FINAL_WINDOW or last + 1 >= times.size:
        raise measure.MeasureError("the level still leaves its band at the end of the window")
    level = band if error[last] > 0 else -band
    fraction = (level - error[last]) / (error[last + 1] - error[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def step_figures(t, x, step, end):
    """Signed change of x's level over a step at `step`, its peak excursion from the level before,
    and its settling to STEP_BAND of the level after; levels are means over FINAL_WINDOW."""
    before = measure.window_mean(t, x, step - FINAL_WINDOW, step)
    after = measure.window_mean(t, x, end - FINAL_WINDOW, end)
    t, x = measure.series(t, x)
    inside = (t >= step) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples after the step")
    excursion = x[inside] - before
    peak = float(excursion[np.argmax(np.abs(excursion))])
    settle = settle_time(t, x, step, end, after, STEP_BAND)
    return after - before, peak, settle


def ringing(t, x, step, end):
    """Overshoot of a step response past its final level, as a share of its first excursion.

    The first excursion is the peak deviation from the final level after the step; the overshoot is
    the largest deviation of the other sign after that peak (zero when there is none)."""
    t, x = measure.series(t, x)
    final = measure.window_mean(t, x, end - FINAL_WINDOW, end)
    inside = (t >= step) & (t <= end)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("no samples after the step")
    error = x[inside] - final
    first = int(np.argmax(np.abs(error)))
    if abs(error[first]) == 0:
        raise measure.MeasureError("the step moved nothing")
    rest = error[first:] * np.sign(error[first])
    return float(max(0.0, -rest.min()) / abs(error[first]))


def sine_amplitude(t, x, start, period, periods):
    """Amplitude of x's component at 1/period over whole periods from start (mean, sine and cosine fit)."""
    t, x = measure.series(t, x)
    end = start + periods * period
    if period <= 0 or periods < 1 or not (t[0] <= start and end <= t[-1]):
        raise measure.MeasureError("the ripple periods lie outside the run")
    inside = np.count_nonzero((t >= start) & (t <= end))
    if inside < 20 * periods:
        raise measure.MeasureError(f"{inside} samples in the ripple periods, too few to fit")
    points = 400 * periods
    grid = start + (np.arange(points) + 0.5) * (end - start) / points
    phase = 2 * np.pi * (grid - start) / period
    basis = np.column_stack([np.ones(points), np.sin(phase), np.cos(phase)])
    fit = np.linalg.lstsq(basis, np.interp(grid, t, x), rcond=None)[0]
    return float(np.hypot(fit[1], fit[2]))


def rejection_db(t, supply, output, start, period, periods):
    """Rejection of the supply's ripple at 1/period on the output, in dB (positive: attenuated)."""
    ripple_in = sine_amplitude(t, supply, start, period, periods)
    ripple_out = sine_amplitude(t, output, start, period, periods)
    if ripple_in < 1e-4:
        raise measure.MeasureError("no supply ripple in the read periods")
    if ripple_out <= 0:
        raise measure.MeasureError("the output carries no component at the ripple frequency")
    return float(20 * np.log10(ripple_in / ripple_out))


def dropout(supply, output, band=DROPOUT_BAND):
    """Supply at which the output first falls band below its share of the supply, sweeping down.

    The share is the output over the supply at the sweep's first (highest) point."""
    supply = np.asarray(supply, dtype=float)
    output = np.asarray(output, dtype=float)
    if supply.ndim != 1 or supply.shape != output.shape or supply.size < 3:
        raise measure.MeasureError("the sweep needs equal arrays of three or more points")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(output))):
        raise measure.MeasureError("the sweep holds a non-finite point")
    if np.any(np.diff(supply) >= 0):
        raise measure.MeasureError("the sweep must run down in supply")
    share = output[0] / supply[0]
    error = output / (share * supply) - 1
    low = np.nonzero(error < -band)[0]
    if low.size == 0:
        raise measure.MeasureError("the output stayed in regulation over the whole sweep")
    k = low[0]
    if k == 0:
        raise measure.MeasureError("the output is out of regulation at the sweep's start")
    fraction = (-band - error[k - 1]) / (error[k] - error[k - 1])
    return float(supply[k - 1] + fraction * (supply[k] - supply[k - 1]))


# Load run

def load_timing():
    measure_start = LOAD_ENABLE + WAKE_CYCLES * PERIOD
    return dict(measure=measure_start, stop=measure_start + MEASURE_CYCLES * PERIOD)


def _ramp(name, node, vdd, at):
    return f"{name} {node} vss pwl(0 0 {at:.9g} 0 {at + LOAD_EDGE:.9g} {vdd:.6g})"


def load_deck(vdd, header, netlist):
    """The vdll blocks on a source of their own at RATIO of vdd, from standby into lock and measure mode."""
    times = load_timing()
    vdll = RATIO * vdd
    taps = " ".join(f"t{k}" for k in range(1, 17))
    lines = [
        "* vdll blocks' draw: standby, wake into lock mode, then measure mode",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'blocks' / 'coarse_line.spice'}",
        ".options method=trap klu",
        "* the trim capacitors of disabled bands float their bottom plates; 1 Tohm passes about a picoamp",
        ".options rshunt=1e12",
        "",
        f"VDD vdd 0 {vdd}",
        f"VDLL vdll 0 {vdll:.6g}",
        "VSS vss 0 0",
        *coredeck.clock_sources(PERIOD, vdd).splitlines(),
        "",
        "* modes and codes: the enables rise out of standby, measure mode follows the wake",
        f"VRXEN rx_en vss {vdd}",
        _ramp("VBIASEN", "bias_en", vdd, LOAD_ENABLE),
        _ramp("VLINEEN", "line_en", vdd, LOAD_ENABLE),
        _ramp("VLINEHI", "line_en_hi", vdd, times["measure"]),
        _ramp("VMEAS", "meas", vdd, times["measure"]),
        _ramp("VSAEN", "sa_en", vdd, times["measure"]),
        "VB0 b0 vss 0",
        "VB1 b1 vss 0",
        *[f"VSE{k} se{k} vss {vdd if 2 * k == COARSE else 0}" for k in range(9)],
        *[f"VSO{k} so{k} vss {vdd if 2 * k + 1 == COARSE + 1 else 0}" for k in range(8)],
        *[f"VW{k} w{k} vss 0" for k in range(8)],
        *[f"VD{k} d{k} vss {vdd if (DUTY_CODE >> k) & 1 else 0}" for k in range(5)],
        "",
        "* receivers, clock buffer and equal loads on vdd",
        "Xrx ck_p ck_n rx_en ckr ckr_b vdd vss ck_rx",
        "Xrx_copy padp padn rx_en fbr fbr_b vdd vss ck_rx",
        "Xbuf ckr ck_logic vdd vss ck_buf",
        "Xbuf_dummy fbr vdd vss ck_buf_dummy",
        "Xmux_dummy vss fbr vss mux_dummy_y vdd vss clk_mux",
        "Xbuf_dummy_ckr_b ckr_b vdd vss ck_buf_dummy",
        "Xmux_dummy_ckr_b ckr_b ckr_b vss mux_dummy_ckr_b_y vdd vss clk_mux",
        "Xbuf_dummy_fbr_b fbr_b vdd vss ck_buf_dummy",
        "Xmux_dummy_fbr_b1 vss fbr_b vss mux_dummy_fbr_b1_y vdd vss clk_mux",
        "Xmux_dummy_fbr_b2 vss fbr_b vss mux_dummy_fbr_b2_y vdd vss clk_mux",
        "* detector inputs, estimated from their ref and fb gates",
        "XCref ckr vss cparasitic c=8f",
        "XCfb fbr vss cparasitic c=8f",
        "XCref_b ckr_b vss cparasitic c=8f",
        "XCfb_b fbr_b vss cparasitic c=8f",
        "",
        "* the vdll blocks",
        "Xline_src ckr fbr meas t0 vdll vss clk_mux",
        "Xbias bias_en nbias pbias vdll vss bias_gen",
        f"Xline t0 {' '.join('line_en' if cell <= COARSE + 3 else 'line_en_hi' for cell in range(1, 17))} "
        f"b0 b1 nbias pbias {taps} vdll vss coarse_line",
        "Xfine t0 " + taps,
        "+ " + " ".join(f"se{k}" for k in range(9)),
        "+ " + " ".join(f"so{k}" for k in range(8)),
        "+ " + " ".join(f"w{k}" for k in range(8)),
        "+ b0 b1 ck_out vdll vss fine_interp",
        "Xadj ck_out d0 d1 d2 d3 d4 ck_adj vdll vss duty_adj",
        "Xout_mux ck_adj vss vss dll_clk vdll vss clk_mux",
        "Xrep_src ck_adj ckr meas rep_in vdll vss clk_mux",
        "XCtree dll_clk vss cparasitic c=20f",
        "XCretime ck_out vss cparasitic c=4f",
        "",
        "* replica, sampler clock gate and samplers on vdd",
        "Xreplica rep_in rx_en padp padn vdd vss replica",
        "XMGN1 sa_clk_b ck_logic gate_mid vss sg13_lv_nmos w=4u l=0.13u as=0.68p ad=1.36p ps=4.34u pd=8.68u",
        "XMGN2 gate_mid sa_en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.68p ps=8.68u pd=4.34u",
        "XMGP1 sa_clk_b ck_logic vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "XMGP2 sa_clk_b sa_en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "XMGN3 sa_clk sa_clk_b vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        "XMGP3 sa_clk sa_clk_b vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u",
        "XCgate sa_clk_b vss cparasitic c=1f",
        "XCsa_clk sa_clk vss cparasitic c=15f",
        *[f"Xsa{j} t{2 * j + 2} sa_clk q{j} vdd vss sa_flop" for j in range(8)],
        *[f"Xsa_dummy{j} t{2 * j + 1} sa_clk vdd vss sa_flop_dummy" for j in range(8)],
        "XClogic ck_logic vss cparasitic c=6f",
        "",
        "* with CK's positive leg low, the path rests low from the receiver on",
        ".nodeset " + " ".join(f"v(t{k})=0" for k in range(17)),
        ".nodeset v(ckr)=0 v(fbr)=0 v(ck_logic)=0 v(ck_out)=0 v(dll_clk)=0 v(rep_in)=0",
        f".tran 1p {times['stop']:.9g} 0 {MAX_STEP:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata load.txt i(vdll)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_segments(t, draw):
    """The copied draw: the standby level, the wake from the enables to the last lock cycle, one lock
    cycle and one measure cycle, each as (time from its start, current)."""
    times = load_timing()
    t, draw = measure.series(t, draw)
    if t[-1] < times["stop"] - 1e-12:
        raise measure.MeasureError("the load run ends before its last measure cycle")
    standby = measure.window_mean(t, draw, LOAD_ENABLE / 4, LOAD_ENABLE * 3 / 4)

    def cut(start, end):
        count = max(2, int(round((end - start) / LOAD_SAMPLE)))
        grid = np.linspace(start, end, count, endpoint=False)
        return grid - start, np.interp(grid, t, draw), end - start

    # the run's last sample can fall a rounding error short of its stop time
    end = min(times["stop"], t[-1])
    lock_start = times["measure"] - PERIOD
    windows = {"lock": (lock_start, times["measure"]), "measure": (end - PERIOD, end)}
    segments = dict(standby=standby, wake=cut(LOAD_ENABLE, lock_start))
    for name, window in windows.items():
        if measure.window_mean(t, draw, *window) <= 0:
            raise measure.MeasureError(f"the {name}-mode draw is not positive")
        segments[name] = cut(*window)
    return segments


def load_pwl(pieces, standby, stop):
    """PWL points of a load made of pieces (start time, (offsets, currents, length), repeat-until or None)."""
    points = [(0.0, standby)] if pieces[0][0] > 0 else []
    for start, (offsets, currents, length), until in pieces:
        repeats = 1 if until is None else max(1, int(np.floor((until - start) / length + 1e-6)))
        for k in range(repeats):
            base = start + k * length
            points += [(base + o, c) for o, c in zip(offsets, currents)]
    points = [(time, current) for time, current in points if time <= stop]
    times = np.array([p[0] for p in points])
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the load pieces overlap")
    return points


def pwl_lines(name, node, points):
    body = [f"{time:.6g} {current:.6g}" for time, current in points]
    lines = [f"{name} {node} vss pwl("]
    for k in range(0, len(body), 8):
        lines.append("+ " + " ".join(body[k:k + 8]))
    lines.append("+ )")
    return lines


# Regulator decks

def ldo_deck(title, vdd, header, netlist, supply, load, stop, control, sleep_release=None):
    """rail_ldo on a supply line, with sleep from a logic driver on vdd, into a current load."""
    if sleep_release is None:
        sleep = [f"VSLEEP sleep_n vss {vdd}"]
    else:
        sleep = [f"VSLEEP sleep_n vss pwl(0 0 {sleep_release:.9g} 0 {sleep_release + LOAD_EDGE:.9g} {vdd})"]
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        ".options method=trap",
        "",
        supply,
        "VSS vss 0 0",
        "VMEAS vdd vdd_ldo 0",
        f"VEN en vss {vdd}",
        *sleep,
        "* sleep from a logic inverter on vdd",
        "XSLP sleep sleep_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "XSLN sleep sleep_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
        "XCSL sleep vss cparasitic c=3f",
        "",
        "Xldo en sleep vdll vdd_ldo vss rail_ldo",
        *load,
        "",
        f".tran 1p {stop:.9g} 0 {LDO_STEP:g}" if control == "tran" else control,
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata ldo.txt v(vdll) v(vdd) i(vmeas)",
        ".endc",
        ".end",
    ]) + "\n"


def wake_timing():
    back = SLEEP_RELEASE + RETURN_CYCLES * PERIOD
    step = SLEEP_RELEASE + WAKE_HOLD
    return dict(back=back, step=step, step_back=step + STEP_HOLD, stop=step + 2 * STEP_HOLD)


def wake_load(segments):
    """Standby draw in sleep, the wake's draw from RETURN_CYCLES after the release, then lock, measure
    and lock cycles."""
    times = wake_timing()
    wake_end = times["back"] + segments["wake"][2]
    # whole cycles only, so each piece starts where a cycle of the one before ends
    cycles = int((times["step"] - wake_end) // PERIOD)
    step = wake_end + cycles * PERIOD
    back = step + int(STEP_HOLD // PERIOD) * PERIOD
    pieces = [(times["back"], segments["wake"], None), (wake_end, segments["lock"], step),
              (step, segments["measure"], back), (back, segments["lock"], times["stop"])]
    return load_pwl(pieces, segments["standby"], times["stop"]), step, back


def periodic_load(segment, stop):
    return load_pwl([(0.0, segment, stop)], float(segment[1][0]), stop)


def small_step_load(base, start, hold):
    """DC load with a 10 % step up at start and back at start + hold."""
    high = base * (1 + SMALL_STEP)
    return [(0.0, base), (start, base), (start + 1e-9, high), (start + hold, high), (start + hold + 1e-9, base)]


# Figures

def read_run(folder):
    return spice.read_wrdata(folder / "ldo.txt", ["vdll", "vdd", "supply_current"])


def wake_figures(data, step, back):
    times = wake_timing()
    t = data["time"]
    smooth_t, smooth = running_mean(t, data["vdll"], PERIOD)
    final = measure.window_mean(smooth_t, smooth, step - FINAL_WINDOW, step)
    earlier = measure.window_mean(smooth_t, smooth, step - 2 * FINAL_WINDOW, step - FINAL_WINDOW)
    if abs(final - earlier) > WAKE_BAND * final / 5:
        raise measure.MeasureError(f"vdll still moves by {(final - earlier) * 1e3:.2f} mV before the load step")
    settle = settle_time(smooth_t, smooth, SLEEP_RELEASE, step, final, WAKE_BAND * final)
    sleep_level = measure.window_mean(t, data["vdll"], SLEEP_RELEASE / 4, SLEEP_RELEASE * 3 / 4)
    inside = (smooth_t >= SLEEP_RELEASE) & (smooth_t <= step)
    sag = float(np.min(smooth[inside]) - final)
    up = step_figures(smooth_t, smooth, step, back)
    down = step_figures(smooth_t, smooth, back, min(times["stop"], smooth_t[-1]))
    ripple = data["vdll"][(t >= step - FINAL_WINDOW) & (t <= step)]
    return {
        "wake_settle_ns": settle * 1e9,
        "wake_sag_mv": sag * 1e3,
        "sleep_vdll_v": sleep_level,
        "vdll_v": final,
        "vdll_ripple_pp_mv": float(np.ptp(ripple)) * 1e3,
        "step_measure_mv": up[0] * 1e3,
        "step_measure_peak_mv": up[1] * 1e3,
        "step_measure_settle_ns": up[2] * 1e9,
        "step_lock_mv": down[0] * 1e3,
        "step_lock_peak_mv": down[1] * 1e3,
        "step_lock_settle_ns": down[2] * 1e9,
    }


def own_current(data, load_mean, start, end):
    """The regulator's own supply current: its supply current less the load's over the window."""
    # i(vmeas) flows into the regulator's supply pin
    return measure.window_mean(data["time"], data["supply_current"], start, end) - load_mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    _, vdd, _ = spice.corner()
    folder = spice.run_folder("build/ldo")
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, BLOCKS)
    result = {}

    # the vdll blocks' own draw, copied into every regulator run
    spice.run(load_deck(vdd, header, netlist), folder / "load", name="load")
    load = spice.read_wrdata(folder / "load" / "load.txt", ["vdll_current"])
    # i(vdll) flows into the source's positive node, so the blocks' draw is its negative
    segments = load_segments(load["time"], -load["vdll_current"])
    lock_mean = float(np.mean(segments["lock"][1]))
    measure_mean = float(np.mean(segments["measure"][1]))
    result["load_idle_ua"] = segments["standby"] * 1e6
    result["load_lock_ma"] = lock_mean * 1e3
    result["load_measure_ma"] = measure_mean * 1e3

    # wake from sleep, then the load steps between lock and measure mode
    points, step, back = wake_load(segments)
    stop = wake_timing()["stop"]
    spice.run(ldo_deck("rail_ldo wake and load steps", vdd, header, netlist, f"VDD vdd 0 {vdd}",
                       pwl_lines("ILOAD", "vdll", points), stop, "tran", SLEEP_RELEASE),
              folder / "wake", name="wake")
    data = read_run(folder / "wake")
    result.update(wake_figures(data, step, back))
    result["sleep_ua"] = own_current(data, segments["standby"], SLEEP_RELEASE / 4, SLEEP_RELEASE * 3 / 4) * 1e6

    # 10 MHz ripple at full load
    stop = RIPPLE_PERIODS * RIPPLE_PERIOD
    supply = f"VDD vdd 0 sin({vdd} {RIPPLE_AMPLITUDE:g} {1 / RIPPLE_PERIOD:g})"
    spice.run(ldo_deck("rail_ldo under 10 MHz supply ripple", vdd, header, netlist, supply,
                       pwl_lines("ILOAD", "vdll", periodic_load(segments["lock"], stop)), stop, "tran"),
              folder / "ripple", name="ripple")
    data = read_run(folder / "ripple")
    start = stop - READ_PERIODS * RIPPLE_PERIOD
    result["rejection_db"] = rejection_db(data["time"], data["vdd"], data["vdll"], start, RIPPLE_PERIOD,
                                          READ_PERIODS)
    own = own_current(data, lock_mean, start, stop)
    result["own_ua"] = own * 1e6
    result["own_mw"] = own * vdd * 1e3

    # small steps at light and full load
    for name, base in (("light", LIGHT_SHARE * lock_mean), ("full", lock_mean)):
        start = 20e-9
        stop = start + 2 * SMALL_HOLD
        spice.run(ldo_deck(f"rail_ldo small step at {name} load", vdd, header, netlist, f"VDD vdd 0 {vdd}",
                           pwl_lines("ILOAD", "vdll", small_step_load(base, start, SMALL_HOLD)), stop, "tran"),
                  folder / f"step_{name}", name=f"step_{name}")
        data = read_run(folder / f"step_{name}")
        result[f"ring_{name}"] = ringing(data["time"], data["vdll"], start, start + SMALL_HOLD)
        _, peak, settle = step_figures(data["time"], data["vdll"], start, start + SMALL_HOLD)
        result[f"step_{name}_peak_mv"] = peak * 1e3
        result[f"step_{name}_settle_ns"] = settle * 1e9

    # dropout at full load
    sweep = f".dc VDD {vdd:.6g} {vdd - DROPOUT_SWEEP:.6g} {-DROPOUT_POINT:g}"
    spice.run(ldo_deck("rail_ldo dropout at full load", vdd, header, netlist, f"VDD vdd 0 {vdd}",
                       [f"ILOAD vdll vss {lock_mean:.6g}"], 0, sweep), folder / "dropout", name="dropout")
    data = spice.read_wrdata(folder / "dropout" / "ldo.txt", ["vdll", "vdd", "supply_current"])
    edge = dropout(data["vdd"], data["vdll"])
    result["dropout_vdd_v"] = edge
    result["dropout_margin_mv"] = (vdd - edge) * 1e3

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"ldo bench failed: {error}", file=sys.stderr)
        sys.exit(1)
