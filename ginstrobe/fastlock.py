"""Default fast-lock offsets, one a band, fitted to the coarse bench's estimates and lock codes."""

import itertools
import pathlib
import re
import tomllib

import numpy as np

from ginstrobe import measure, plantfit

BANDS = 4
WINDOW = (2, 13)
OFFSETS = range(-8, 9)
# fast lock must land within two coarse steps of lock; the fit keeps half a step of that in hand
TOLERANCE = 1.5


class OffsetError(measure.MeasureError):
    pass


def lock_list(value):
    """A band's lock codes as a list: None gives none, a number one."""
    if value is None:
        return []
    return [value] if np.isscalar(value) else list(value)


def check_case(case):
    """A case holds, for one corner and frequency, each band's estimate (None without a 1-to-0 step)
    and the loop's fractional lock codes (one, a list, or None if the band has none in the line)."""
    estimates, locks = case.get("estimate"), case.get("lock")
    if estimates is None or locks is None or len(estimates) != BANDS or len(locks) != BANDS:
        raise OffsetError(f"case {case.get('name', '?')}: needs an estimate and a lock code for each of {BANDS} bands")
    for value in estimates:
        if value is not None and (isinstance(value, bool) or value != int(value) or not 0 <= value <= 17):
            raise OffsetError(f"case {case.get('name', '?')}: estimate {value!r} is not a tap")
    for value in locks:
        if value is not None and not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise OffsetError(f"case {case.get('name', '?')}: lock code {value!r} is not finite")


def band_search(case, offsets, window=WINDOW):
    """Band and corrected code that the logic takes: the lowest band with a step whose estimate less
    its offset lies in the window, or None."""
    for band in range(BANDS):
        estimate = case["estimate"][band]
        if estimate is None:
            continue
        corrected = estimate - offsets[band]
        if window[0] <= corrected <= window[1]:
            return band, corrected
    return None


def errors(cases, offsets, window=WINDOW):
    """Fast-lock error in coarse steps of each case (corrected code less the nearest lock code of the
    band taken); a case that takes no band, or a band without a lock code, gives infinity."""
    out = []
    for case in cases:
        found = band_search(case, offsets, window)
        locks = [] if found is None else lock_list(case["lock"][found[0]])
        out.append(min((found[1] - lock for lock in locks), key=abs) if locks else np.inf)
    return np.array(out, dtype=float)


def spread(cases, offsets):
    """Sum of squares of every band's own error in every case, as if band search had taken it."""
    total = 0.0
    for case in cases:
        for band, estimate in enumerate(case["estimate"]):
            locks = lock_list(case["lock"][band])
            if estimate is not None and locks:
                total += min((estimate - offsets[band] - lock) ** 2 for lock in locks)
    return total


def fit_offsets(cases, window=WINDOW, span=OFFSETS, tolerance=TOLERANCE):
    """Offsets that keep every case within `tolerance` coarse steps of lock in the lowest bands that
    allow it, then with the smallest worst error and sum of squares. Band search keeps the first band
    that fits, so a set that passes over a usable band for a smaller error is not preferred. Last, each
    band's offset comes nearest its own estimates less lock codes, which sets a band that no case
    reaches. Fails if no set takes a band with a lock code in every case."""
    if not cases:
        raise OffsetError("no cases to fit")
    for case in cases:
        check_case(case)
    best, best_key = None, None
    for offsets in itertools.product(span, repeat=BANDS):
        found = np.abs(errors(cases, offsets, window))
        worst = float(found.max())
        taken = sum(result[0] for result in (band_search(case, offsets, window) for case in cases) if result)
        key = (worst > tolerance, worst if worst > tolerance else 0.0, taken, worst, float(np.sum(found ** 2)),
               spread(cases, offsets))
        if best_key is None or key < best_key:
            best, best_key = offsets, key
    if not np.isfinite(best_key[3]):
        raise OffsetError("no set of offsets takes a band with a lock code in every case")
    return tuple(best), best_key[3]


def read_cases(path):
    """Cases from a TOML file of [[case]] tables: name, estimate and lock lists, with bands listed in
    no_step and no_lock standing for None."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OffsetError(f"{path} is missing")
    try:
        tables = tomllib.loads(path.read_text()).get("case", [])
    except tomllib.TOMLDecodeError as error:
        raise OffsetError(f"{path}: {error}") from None
    cases = []
    for table in tables:
        case = {"name": table.get("name", "?"), "estimate": list(table.get("estimate", [])),
                "lock": list(table.get("lock", []))}
        for key, band_list in (("estimate", "no_step"), ("lock", "no_lock")):
            for band in table.get(band_list, []):
                if not 0 <= band < len(case[key]):
                    raise OffsetError(f"{path}: case {case['name']} lists band {band} in {band_list}")
                case[key][band] = None
        check_case(case)
        cases.append(case)
    if not cases:
        raise OffsetError(f"{path} holds no case")
    return cases


def reset_offsets(path):
    """The offset registers' reset values, OFFSET_BAND0..3 in register_block's parameter list."""
    text = pathlib.Path(path).read_text()
    values = []
    for band in range(BANDS):
        found = re.findall(rf"parameter\s+logic\s+signed\s+\[7:0\]\s+OFFSET_BAND{band}\s*=\s*(-?)\s*8'sd(\d+)", text)
        if len(found) != 1:
            raise OffsetError(f"{path}: no single reset value for OFFSET_BAND{band}")
        sign, value = found[0]
        values.append(-int(value) if sign else int(value))
    return tuple(values)


# The same facts from a fitted plant, as model/plant.sv applies it

def plant_estimate(plant, band, period):
    """Encoder estimate from the plant's samplers in measure mode, or None without a 1-to-0 step.

    A sampler reads 1 when the last tap event before its clock is a rising edge, each edge taken at
    its time less the sampler's aperture for that direction."""
    rise = {name: plant[name][0] for name in plantfit.PAIRS}
    fall = {name: plant[name][1] for name in plantfit.PAIRS}
    sample = rise["rx"] + rise["buf"]
    bits = []
    for tap in range(2, plantfit.TAPS, 2):
        events = []
        for edge, values, shift in ((0, rise, 0.0), (1, fall, period / 2)):
            delay = (values["rx"] + values["rep_src_meas"] + values["replica"] + values["rx_copy"]
                     + values["line_src_meas"] + plant["taps"][band][tap][edge] - values["sa_aperture"] + shift)
            events.append(delay + np.floor((sample - delay) / period) * period)
        bits.append(int(events[0] > events[1]))
    for index in range(1, 8):
        if bits[index - 1] and not bits[index]:
            return 2 * index + 1
    return None


def plant_locks(plant, band, period):
    """Fractional coarse codes at which the detector sees fb on ref's flip point a whole number of
    periods later, inside the line."""
    phases = np.arange(129)
    fb = np.array([plantfit.pad_delay(plant, band, phase) for phase in phases]) + plant["rx_copy"][0]
    fb -= plant["rx"][0] + plant["pd_flip"]
    if np.any(np.diff(fb) <= 0):
        raise OffsetError(f"band {band}: the loop delay does not rise with the phase code")
    turns = range(int(np.ceil(fb[0] / period)), int(np.floor(fb[-1] / period)) + 1)
    return [float(np.interp(count * period, fb, phases)) / 8 for count in turns]


def plant_case(plant, period, name=""):
    return {"name": name, "estimate": [plant_estimate(plant, band, period) for band in range(BANDS)],
            "lock": [plant_locks(plant, band, period) or None for band in range(BANDS)]}
