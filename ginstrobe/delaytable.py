"""Clock source, edge pairing and settled delay tables of the benches that step a code over held cycles."""

import numpy as np

from ginstrobe import measure


def clock_pwl(vdd, cycles, period, start, ramp):
    """PWL points of a rail-to-rail clock with linear edges of `ramp` (0 to 100 %), rising at start."""
    points = [(0.0, 0.0)]
    for n in range(cycles):
        rise = start + n * period
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def edge_delays(source, output, period):
    """Delay from each source edge to the output edge of the same index.

    The two lists must hold equally many edges and every delay must lie inside (0, period), so a
    missing, extra or runt output edge fails instead of shifting the pairing."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.size == 0:
        raise measure.MeasureError("no source edges")
    if source.size != output.size:
        raise measure.MeasureError(f"{source.size} source edges against {output.size} output edges")
    delays = output - source
    if not np.all((delays > 0) & (delays < period)):
        raise measure.MeasureError("an output edge lies outside the cycle of its source edge")
    return delays


def settled_table(delays, steps, cycles, warmup, tolerance, name="code"):
    """Delay of the last cycle at each step, from a run that holds every step for `cycles` cycles.

    The first cycle after a change still carries charge left on inner nodes, so only the last is
    taken. Settling is checked where nothing has moved: the last two cycles at step 0, which follow
    the warm-up (run at step 0 as well)."""
    delays = np.asarray(delays, dtype=float)
    if warmup + cycles < 2:
        raise measure.MeasureError(f"two or more cycles at {name} 0 are needed to see settling")
    if delays.size != warmup + steps * cycles:
        raise measure.MeasureError(
            f"{delays.size} delays, expected {warmup} warm-up and {steps} {name}s x {cycles} cycles")
    drift = abs(delays[warmup + cycles - 1] - delays[warmup + cycles - 2])
    if drift > tolerance:
        raise measure.MeasureError(f"delay at {name} 0 still moves by {drift * 1e12:.2f} ps")
    return delays[warmup:].reshape(steps, cycles)[:, -1]
