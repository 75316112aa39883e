"""Phase detector bench: bbpd behind two receivers, its offset and the duty-cycle cases, the falling-edge
detector's offset; sampler check."""

import argparse
import pathlib
import sys

import numpy as np

from ginstrobe import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = 600e6
EDGE_20_80 = 40e-12
CK_LOW, CK_HIGH = 0.35, 0.85

# Skew sweep: up in 1 ps steps, then down on the half-picoseconds between, so each
# direction of approach is seen and the grid is 0.5 ps. Coarse wings catch a flip point that
# mismatch has moved outside the fine window, at their own coarser resolution.
SWEEP_LIMIT = 8e-12
SWEEP_STEP = 1e-12
WINGS = [10e-12, 13e-12, 16e-12, 20e-12, 25e-12, 30e-12, 40e-12]
SETTLE = [30e-12, -30e-12, 30e-12]
DUTY_SKEW = 30e-12
DUTY_PATTERN = [1, 1, -1, -1, 1, -1, 1, -1]
DUTY_RATIO = {"hi": 1.1, "lo": 0.9}
DUTY_SWEEP_STEP = 2e-12

# Largest time step of the detector run. 40 ps saved 8 % of a sample's CPU but moved both offsets of a
# two-sample run at typical by 0.5 ps, one grid step, so it stays at 20 ps.
DETECTOR_MAX_STEP = 20e-12
# KLU moved no figure of that run and saved 8 %
SOLVER = ".options klu"

# Decisions further than this from the flip point (ps) must all be right
FLIP_BAND = 2.0

# Next stages on each receiver output, besides bbpd and the clock buffer. signoff passes only
# the named subcircuit of each cell, so fb gets a whole ck_buf with the same output load in place
# of ck_buf_dummy, whose input stage and fanout are those of ck_buf.
MUX_INPUTS_AND_WIRE = 16e-15
CLOCK_BUFFER_LOAD = 6e-15
LOGIC_FLOP_INPUT = 5e-15


class BenchError(RuntimeError):
    pass


def flip_skew(skews, decisions, band=FLIP_BAND):
    """Skew at which the decision turns from 0 (fb early) to 1 (fb late).

    The threshold is the one that leaves fewest decisions on the wrong side; ties are averaged.
    Every wrong decision must lie within band of it, and the window's ends must read 0 and 1."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size < 2:
        raise measure.MeasureError("skews and decisions must be equal 1-D arrays of two or more")
    if not np.all(np.isfinite(skews)):
        raise measure.MeasureError("a skew is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("decisions must be 0 or 1")
    decisions = decisions.astype(int)
    order = np.argsort(skews, kind="stable")
    skews, decisions = skews[order], decisions[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise measure.MeasureError("the decision does not flip from 0 to 1 inside the skew window")

    levels = np.unique(skews)
    thresholds = (levels[1:] + levels[:-1]) / 2
    wrong = np.array([np.sum((decisions == 1) & (skews < x)) + np.sum((decisions == 0) & (skews > x))
                      for x in thresholds])
    flip = float(np.mean(thresholds[wrong == wrong.min()]))

    misread = ((decisions == 1) & (skews < flip)) | ((decisions == 0) & (skews > flip))
    if np.any(np.abs(skews[misread] - flip) > band):
        raise measure.MeasureError("decisions are not monotonic in skew away from the flip point")
    return flip


def duty_verdict(skews, decisions):
    """1 when every decision reads late exactly for the late skews, else 0."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size == 0:
        raise measure.MeasureError("skews and decisions must be equal non-empty 1-D arrays")
    if not np.all(np.isfinite(skews)) or np.any(skews == 0):
        raise measure.MeasureError("duty cases need nonzero finite skews")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("decisions must be 0 or 1")
    return int(np.all(decisions == (skews > 0)))


def logic_levels(t, v, times, vdd):
    """Logic value of v at each of times; a level between 20 % and 80 % of vdd fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise measure.MeasureError("waveform needs rising time and equal value samples")
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise measure.MeasureError("sample time outside the waveform")
    if vdd <= 0:
        raise measure.MeasureError("vdd must be positive")
    values = np.interp(times, t, v)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise measure.MeasureError("signal between logic levels at a sample time")
    return (values >= 0.8 * vdd).astype(int)


def sweep(limit=SWEEP_LIMIT, step=SWEEP_STEP, wings=WINGS):
    up = np.arange(-limit, limit + step / 2, step)
    down = np.arange(limit - step / 2, -limit, -step)
    return [-w for w in reversed(wings)] + list(up) + list(wings) + list(down)


def schedule():
    """Cycles of the run as (segment, skew, fb high time over ref's)."""
    cycles = [("settle", skew, 1.0) for skew in SETTLE]
    cycles += [("offset", skew, 1.0) for skew in sweep()]
    for case, ratio in DUTY_RATIO.items():
        cycles += [(f"duty_{case}", sign * DUTY_SKEW, ratio) for sign in DUTY_PATTERN]
    # coarser, one direction: these show only that fb's high time does not move the flip point
    coarse = np.arange(-SWEEP_LIMIT, SWEEP_LIMIT + DUTY_SWEEP_STEP / 2, DUTY_SWEEP_STEP)
    for case, ratio in DUTY_RATIO.items():
        cycles += [(f"offset_duty_{case}", skew, ratio) for skew in coarse]
    # one more cycle so the last decision is read at a following ref edge
    cycles.append(("tail", SETTLE[0], 1.0))
    return cycles


def leg_pwl(edges, low, high):
    """PWL points of one leg from (rise, fall) crossing times, linear edges of EDGE_20_80."""
    ramp = EDGE_20_80 / 0.6
    points = [(0.0, low)]
    for rise, fall in edges:
        points += [(rise - ramp / 2, low), (rise + ramp / 2, high),
                   (fall - ramp / 2, high), (fall + ramp / 2, low)]
    times = [p[0] for p in points]
    if np.any(np.diff(times) <= 0):
        raise BenchError("source edges overlap")
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def clock_source(name, edges):
    """A CK-like differential source, 50 ohm each leg."""
    return (f"V{name}p {name}p_src 0 PWL({leg_pwl(edges, CK_LOW, CK_HIGH)})\n"
            f"V{name}n {name}n_src 0 PWL({leg_pwl(edges, CK_HIGH, CK_LOW)})\n"
            f"R{name}p {name}p_src {name}p 50\n"
            f"R{name}n {name}n_src {name}n 50\n")


def detector_deck(header, netlist, cycles, period):
    start = period / 2
    ref_edges = [(start + k * period, start + (k + 0.5) * period) for k in range(len(cycles))]
    fb_edges = [(rise + skew, rise + skew + ratio * period / 2)
                for (rise, _), (_, skew, ratio) in zip(ref_edges, cycles)]
    stop = start + (len(cycles) + 0.25) * period
    return "\n".join([
        "* bbpd behind two receivers",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        clock_source("ref", ref_edges),
        clock_source("fb", fb_edges),
        "Xrx_ref refp refn en ref ref_b vdd 0 ck_rx",
        "Xrx_fb fbp fbn en fb fb_b vdd 0 ck_rx",
        "Xbuf ref ck_logic vdd 0 ck_buf",
        "Xbuf_copy fb ck_copy vdd 0 ck_buf",
        f"XCmux_ref ref 0 cparasitic c={MUX_INPUTS_AND_WIRE}",
        f"XCmux_fb fb 0 cparasitic c={MUX_INPUTS_AND_WIRE}",
        f"XClogic ck_logic 0 cparasitic c={CLOCK_BUFFER_LOAD}",
        f"XCcopy ck_copy 0 cparasitic c={CLOCK_BUFFER_LOAD}",
        "Xpd ref fb en dec vdd 0 bbpd",
        f"XCdec dec 0 cparasitic c={LOGIC_FLOP_INPUT}",
        "* complementary outputs, loaded as the true ones, into the falling-edge detector",
        "Xbuf_b ref_b ck_logic_b vdd 0 ck_buf",
        "Xbuf_copy_b fb_b ck_copy_b vdd 0 ck_buf",
        f"XCmux_ref_b ref_b 0 cparasitic c={MUX_INPUTS_AND_WIRE}",
        f"XCmux_fb_b fb_b 0 cparasitic c={MUX_INPUTS_AND_WIRE}",
        f"XClogic_b ck_logic_b 0 cparasitic c={CLOCK_BUFFER_LOAD}",
        f"XCcopy_b ck_copy_b 0 cparasitic c={CLOCK_BUFFER_LOAD}",
        "Xpd_fall ref_b fb_b en dec_fall vdd 0 bbpd",
        f"XCdec_fall dec_fall 0 cparasitic c={LOGIC_FLOP_INPUT}",
        SOLVER,
        f".tran 1p {stop:.6e} 0 {DETECTOR_MAX_STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata detector.dat v(ref) v(fb) v(dec) v(ref_b) v(dec_fall)",
        ".endc",
        ".end"]) + "\n"


def cycle_decisions(data, vdd, count, ref="ref", dec="dec"):
    """Retimed decision of each cycle, read at the next rising edge of the detector's received ref."""
    rises = measure.crossings(data["time"], data[ref], vdd / 2, "rise")
    if rises.size != count:
        raise measure.MeasureError(f"{rises.size} {ref} edges at the detector, expected {count}")
    return logic_levels(data["time"], data[dec], rises[1:], vdd)


def detector_figures(cycles, decisions, fall_decisions=None):
    segments = np.array([cycle[0] for cycle in cycles[:-1]])
    skews = np.array([cycle[1] for cycle in cycles[:-1]]) * 1e12
    figures = {"offset_ps": flip_skew(skews[segments == "offset"], decisions[segments == "offset"])}

    # The offset sweep moves fb's falling edges with its rising ones. The falling detector's offset is
    # not a row, so a sample without a flip point is reported and leaves the other figures standing.
    if fall_decisions is not None:
        pick = segments == "offset"
        try:
            figures["fall_offset_ps"] = flip_skew(skews[pick], fall_decisions[pick])
        except measure.MeasureError as error:
            print(f"# fall_offset_ps not measured: {error}")
    for case in DUTY_RATIO:
        pick = segments == f"duty_{case}"
        figures[f"duty_{case}_correct"] = duty_verdict(skews[pick], decisions[pick])

    # The duty sweeps have no wings, so a flip point outside them leaves the figure out.
    for case in DUTY_RATIO:
        pick = segments == f"offset_duty_{case}"
        if np.all(decisions[pick] == decisions[pick][0]):
            print(f"# offset_duty_{case}_ps not measured: flip point outside +-{SWEEP_LIMIT * 1e12:.0f} ps")
            continue
        figures[f"offset_duty_{case}_ps"] = flip_skew(skews[pick], decisions[pick])
    return figures


def run_detector(folder, header, netlist, vdd):
    period = 1 / FREQUENCY
    cycles = schedule()
    spice.run(detector_deck(header, netlist, cycles, period), folder, "detector")
    data = spice.read_wrdata(folder / "detector.dat", ["ref", "fb", "dec", "ref_b", "dec_fall"])
    return detector_figures(cycles, cycle_decisions(data, vdd, len(cycles)),
                            cycle_decisions(data, vdd, len(cycles), "ref_b", "dec_fall"))


# Sampler check: a tap edge placed at these skews from clk at the sampler's pins
SAMPLER_SKEWS = list(np.arange(-40, 41, 2.5) * 1e-12)
SAMPLER_MARGIN = 20e-12
TAP_LOAD = 10e-15

TAP_DRIVER = """* tap driver standing in for a coarse cell output
.subckt tap_driver in out vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tap_driver
"""


def tap_pwl(edges, vdd):
    ramp = EDGE_20_80 / 0.6
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    if np.any(np.diff([p[0] for p in points]) <= 0):
        raise BenchError("tap edges overlap")
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def sampler_deck(header, netlist, clk_edges, tap_edges, vdd, stop):
    lines = ["* sa_flop resolving a tap edge near clk",
             f".include {header}",
             f".include {netlist}",
             TAP_DRIVER,
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             clock_source("ck", clk_edges),
             "Xrx ckp ckn en ckr vdd 0 ck_rx",
             "Xbuf ckr ck_logic vdd 0 ck_buf",
             f"Vtap tap_src 0 PWL({tap_pwl(tap_edges, vdd)})",
             "Rtap tap_src tap_in 50",
             "Xdrive tap_in tap vdd 0 tap_driver",
             f"XCtap tap 0 cparasitic c={TAP_LOAD}",
             "Xsa tap ck_logic q vdd 0 sa_flop",
             f"XCq q 0 cparasitic c={LOGIC_FLOP_INPUT}"]
    lines += [f"Xsa_other{k} 0 ck_logic q_other{k} vdd 0 sa_flop" for k in range(7)]
    lines += [f"Xsa_dummy{k} 0 ck_logic vdd 0 sa_flop_dummy" for k in range(8)]
    lines += [f".tran 1p {stop:.6e} 0 20p",
              ".control",
              "run",
              "set wr_singlescale",
              "wrdata sampler.dat v(ck_logic) v(tap) v(q)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sampler_cases(data, vdd):
    """Skew of the nearest tap edge at each clk edge, whether it rose, and the sampled q."""
    t = data["time"]
    clk = measure.crossings(t, data["ck_logic"], vdd / 2, "rise")
    rises = measure.crossings(t, data["tap"], vdd / 2, "rise")
    falls = measure.crossings(t, data["tap"], vdd / 2, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    if clk.size < 2 or edges.size == 0:
        raise measure.MeasureError("no clk or tap edges")
    period = 1 / FREQUENCY
    clk = clk[:-1][clk[:-1] + period / 2 < t[-1]]
    nearest = np.array([np.argmin(np.abs(edges - edge)) for edge in clk])
    skews = edges[nearest] - clk
    q = logic_levels(t, data["q"], clk + period / 2, vdd)
    return clk, skews, rising[nearest], q


def run_sampler(folder, header, netlist, vdd):
    period = 1 / FREQUENCY
    start = period

    # path delays from the sources to the sampler's pins
    count = 6
    clk_edges = [(start + k * period, start + (k + 0.5) * period) for k in range(count)]
    spice.run(sampler_deck(header, netlist, clk_edges, clk_edges, vdd, start + count * period),
              folder, "sampler_delays")
    data = spice.read_wrdata(folder / "sampler.dat", ["ck_logic", "tap", "q"])
    clk_pins = measure.crossings(data["time"], data["ck_logic"], vdd / 2, "rise")[2:]
    tap_pins = measure.crossings(data["time"], data["tap"], vdd / 2, "rise")[2:]
    if clk_pins.size < 2 or tap_pins.size < 2:
        raise measure.MeasureError("no settled edges in the delay run")
    offset = float(np.mean(clk_pins[:2] - tap_pins[:2]))

    # rising tap edges, a quiet cycle, then falling ones, each at every skew
    skews = [s + offset for s in SAMPLER_SKEWS]
    total = 2 + 2 * len(skews) + 2
    clk_edges = [(start + k * period, start + (k + 0.5) * period) for k in range(total)]
    tap_edges = [(start + (2 + k) * period + skew, start + (2.5 + k) * period + skew)
                 for k, skew in enumerate(skews)]
    first = 3 + len(skews)
    tap_edges += [(start + (first + k - 0.5) * period + skew, start + (first + k) * period + skew)
                  for k, skew in enumerate(skews)]
    stop = start + total * period
    spice.run(sampler_deck(header, netlist, clk_edges, tap_edges, vdd, stop), folder, "sampler")
    data = spice.read_wrdata(folder / "sampler.dat", ["ck_logic", "tap", "q"])
    clk, skews, rising, q = sampler_cases(data, vdd)
    keep = np.abs(skews) < 0.25 * period
    skews, rising, q, clk = skews[keep], rising[keep], q[keep], clk[keep]
    late = np.where(rising, q == 0, q == 1).astype(int)

    figures = {}
    wide = np.abs(skews) >= SAMPLER_MARGIN - 1e-12
    figures["sampler_cases"] = int(np.sum(wide))
    figures["sampler_correct"] = duty_verdict(skews[wide], late[wide])
    for name, pick in (("rise", rising), ("fall", ~rising)):
        figures[f"sampler_offset_{name}_ps"] = flip_skew(skews[pick] * 1e12, late[pick])

    # clk to q where q changes, outside the margin (near the flip the latch may take longer)
    q_edges = np.sort(np.concatenate([measure.crossings(data["time"], data["q"], vdd / 2, "rise"),
                                      measure.crossings(data["time"], data["q"], vdd / 2, "fall")]))
    delays = []
    for edge in clk[wide]:
        after = q_edges[(q_edges > edge) & (q_edges < edge + period / 2)]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise measure.MeasureError("q never switches")
    figures["sampler_clk_to_q_ps"] = float(np.max(delays)) * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sampler", action="store_true", help="run the sa_flop check instead")
    args = parser.parse_args()

    name, vdd, temp = spice.corner()
    folder = spice.run_folder(ROOT / "build" / ("sampler" if args.sampler else "pd"))
    blocks = ["ck_rx", "ck_buf"] + (["sa_flop"] if args.sampler else ["bbpd"])
    header = spice.header_path(folder)
    netlist = spice.netlist_path(folder, blocks)
    print(f"# corner {name}, vdd {vdd} V, {temp} C, {FREQUENCY / 1e6:.0f} MHz, schematic")

    figures = run_sampler(folder, header, netlist, vdd) if args.sampler else \
        run_detector(folder, header, netlist, vdd)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, BenchError) as error:
        print(f"pd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
