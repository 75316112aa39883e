"""Deck pieces of the whole analog core, shared by the loop and supply benches."""

import pathlib
import re

import numpy as np

from ginstrobe import loopdeck, measure, spice

ROOT = spice.ROOT
STDCELLS = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CORE_BLOCKS = spice.LEAF_BLOCKS + ["duty_adj"]

CK_SWING = 0.25  # each leg, about the crossing
# duty aligner code at reset, and where the forward path holds it
DUTY_MIDDLE = 16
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


def core_instance(supply="vdd"):
    """The analog core on its supply node (a node of its own lets a bench read the core's current)."""
    codes = " ".join(loopdeck.CODES[:2]) + "\n+ " + " ".join(loopdeck.CODES[2:11]) + "\n+ " \
        + " ".join(loopdeck.CODES[11:19]) + "\n+ " + " ".join(loopdeck.CODES[19:27]) + "\n+ " \
        + " ".join(loopdeck.CODES[27:32])
    return (f"Xcore ck_p ck_n rx_en bias_en {' '.join(loopdeck.LINE_ENABLES)} pd_en meas sa_en {codes}\n"
            "+ ck_logic ck_out dec dec_fall " + " ".join(f"q{k}" for k in range(8))
            + f" dll_clk padp padn {supply} 0 dll_core")


def includes(folder, shunt, core=None):
    """Models, cells and levels, with a node shunt of `shunt` ohms unless it is None.

    core names another dll_core netlist in place of the project's, for a bench case."""
    return "\n".join(([f".option rshunt={shunt}"] if shunt is not None else []) + [
        f".include {spice.header_path(folder)}",
        f".include {spice.netlist_path(folder, CORE_BLOCKS)}",
        f".include {STDCELLS}",
        f".include {ROOT / 'blocks' / 'coarse_line.spice'}",
        f".include {core or ROOT / 'blocks' / 'dll_core.spice'}",
    ])


def held_codes(coarse, fine, vdd, band=None, band_window=None, duty=DUTY_MIDDLE, cells=16):
    """Static codes through logic output cells: the retimed selects and weight of phase code 8c + f,
    and the duty aligner's code, with line cells 1 to `cells` enabled.

    With band_window set, the band steps through 0..3, one window each, instead of holding `band`."""
    if not 0 <= duty < 32:
        raise measure.MeasureError(f"duty code {duty} lies outside 0..31")
    if not 0 <= cells <= 16:
        raise measure.MeasureError(f"{cells} line cells enabled, the line has 16")
    even, odd, weight = select_pattern(coarse, fine)
    values = {"meas": 0, "rx_en": 1, "bias_en": 1, "pd_en": 1, "sa_en": 0}
    values.update({name: int(k < cells) for k, name in enumerate(loopdeck.LINE_ENABLES)})
    values.update({f"d{k}": (duty >> k) & 1 for k in range(5)})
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


def run_deck(make_deck, folder, name, shunts):
    """Run a deck built for each shunt in turn until its operating point converges."""
    failure = None
    for shunt in shunts:
        try:
            return spice.run(make_deck(shunt), folder, name)
        except spice.SpiceError as error:
            if "operating point" not in str(error):
                raise
            failure = error
    raise failure


NODE_VALUE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.e]+)\s*$", re.IGNORECASE)


def receiver_guess(prefix="xcore."):
    """.nodeset line that starts both receivers' amplifier and common-mode nodes near half the supply.

    Without it the whole core's .op at slow found no solution from the receivers' rails."""
    nodes = [f"{prefix}{receiver}.{node}" for receiver in ("xrx", "xrx_copy") for node in ("cm", "ampn", "ampp")]
    return ".nodeset " + " ".join(f"v({node})=0.6" for node in nodes) + "\n"


def rest_guess(vdd=1.2, decided=True, prefix="xcore."):
    """.nodeset lines for the core at rest with CK's positive leg low and the receivers on.

    The path from the receivers' true outputs to the pads rests low. The receivers' amplifiers start at
    the rails they settle to (decided) or, as in receiver_guess, near half the supply. With the
    falling-edge detector and the aligner in the core, the .op converged from the first at typical and
    from the second at slow, and from receiver_guess alone at neither."""
    values = {}
    for receiver in ("xrx", "xrx_copy"):
        values.update({f"{prefix}{receiver}.cm": vdd / 2, f"{prefix}{receiver}.ampn": vdd if decided else vdd / 2,
                       f"{prefix}{receiver}.ampp": 0.0 if decided else vdd / 2})
    values.update({f"{prefix}ckr": 0.0, f"{prefix}fbr": 0.0, f"{prefix}ckr_b": vdd, f"{prefix}fbr_b": vdd})
    values.update({f"{prefix}t{k}": 0.0 for k in range(17)})
    values.update({"ck_out": 0.0, f"{prefix}ck_adj": 0.0, "dll_clk": 0.0, f"{prefix}rep_in": 0.0,
                   f"{prefix}xadj.x": vdd, "padp": vdd / 2 - CK_SWING, "padn": vdd / 2 + CK_SWING})
    items = [f"v({node})={value:.4g}" for node, value in values.items()]
    return "".join(".nodeset " + " ".join(items[index:index + 8]) + "\n" for index in range(0, len(items), 8))


# Power-up from zero: every source held at its value at time zero, the supply ramped in RAMP_TIME and held
# to RAMP_STOP, and only the last RAMP_SAVED of the run written
RAMP_TIME = 20e-9
RAMP_STOP = 60e-9
RAMP_SAVED = 0.2e-9
RAMP_STEP = 100e-12
SOURCE_WAVE = re.compile(r"\b(pulse|pwl|sin)\s*\(([^)]*)\)", re.IGNORECASE)
HELD_SUPPLY = re.compile(r"^Vdd vdd 0 (?:dc )?([-+0-9.e]+)\s*$", re.MULTILINE | re.IGNORECASE)


def held_sources(circuit):
    """The circuit with every pulse, pwl and sin source at its value at time zero, and no .ic or .nodeset."""
    def at_zero(match):
        values = match.group(2).replace(",", " ").split()
        return f"dc {values[1] if match.group(1).lower() == 'pwl' else values[0]}"
    circuit = re.sub(r"^\.(ic|nodeset) .*\n", "", circuit, flags=re.MULTILINE | re.IGNORECASE)
    return SOURCE_WAVE.sub(at_zero, circuit)


def last_point(raw_text):
    """Node voltages at the last time point of an ascii raw file, by node name."""
    lines = raw_text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        values = [line.split() for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SpiceError(f"the raw file has no readable header: {error}")
    starts = [index for index, parts in enumerate(values) if len(parts) == 2]
    if not starts or len(values) - starts[-1] != count:
        raise spice.SpiceError("the raw file's last point is incomplete")
    point = [float(parts[-1]) for parts in values[starts[-1]:]]
    return {name.lower(): value for name, value in zip(names, point)
            if name.lower().startswith("v(") and "#" not in name}


def ramp_guess(circuit, folder, name):
    """.nodeset lines from the circuit powered up from zero, or None where the run fails.

    At slow the whole core's .op found no solution from either rest guess (six minutes of CPU for each
    failed try), and converged at once from the voltages that a 60 ns power-up left."""
    held = held_sources(circuit)
    supply = HELD_SUPPLY.search(held)
    if not supply:
        return None
    held = HELD_SUPPLY.sub(f"Vdd vdd 0 pwl(0 0 {RAMP_TIME:.6g} {supply.group(1)})", held, count=1)
    deck = held + (f".tran {RAMP_STEP:.6g} {RAMP_STOP:.6g} {RAMP_STOP - RAMP_SAVED:.6g} {RAMP_STEP:.6g} uic\n"
                   f".control\nset filetype=ascii\nrun\nwrite {name}.raw\n.endc\n.end\n")
    try:
        spice.run(deck, folder, name)
        voltages = last_point((pathlib.Path(folder) / f"{name}.raw").read_text())
    except (spice.SpiceError, OSError) as error:
        print(f"# {name}: no power-up guess ({str(error).splitlines()[0]})")
        return None
    finally:
        (pathlib.Path(folder) / f"{name}.raw").unlink(missing_ok=True)
    items = [f"{node}={value:.6g}" for node, value in voltages.items()]
    return "".join(".nodeset " + " ".join(items[index:index + 8]) + "\n" for index in range(0, len(items), 8))


SUPPLY_LINE = re.compile(r"^Vdd vdd 0 ([-+0-9.e]+)\s*$", re.MULTILINE | re.IGNORECASE)
KLU_LINE = re.compile(r"^\.options? klu\s*$\n?", re.MULTILINE | re.IGNORECASE)


def operating_point(deck, folder, name, guess=None):
    """.nodeset lines for every node of a transient deck's circuit, from an .op of that circuit.

    The whole core's transient operating point does not converge from scratch with a 1 Gohm node shunt.
    Its .op does with the codes at phase code 0, if need be through ngspice's own pseudo-transient, and
    the .op at other codes converges from that one's voltages (guess). Without a guess, or should it fail,
    a core's .op starts from the voltages of a short power-up run, and then from its rest state with the
    receivers decided and then undecided. A transient started from its .op's voltages converges at once
    to its own operating point, so no edge moves."""
    body = deck.split(".control", 1)[0]
    if not re.search(r"^\.tran ", body, re.MULTILINE):
        raise spice.SpiceError(f"{name}: the deck has no .tran line")
    circuit = re.sub(r"^\.tran .*\n", "", body, flags=re.MULTILINE)
    starts = [] if guess is None else [lambda: guess]
    if "Xcore " in body:
        supply = SUPPLY_LINE.search(body)
        vdd = float(supply.group(1)) if supply else 1.2
        starts += [lambda: ramp_guess(circuit, folder, f"{name}_ramp"), lambda: rest_guess(vdd, decided=True),
                   lambda: rest_guess(vdd, decided=False)]
    elif not starts:
        starts = [lambda: ""]
    # KLU's .op of the whole core can fail at fast (timestep too small) where the default solver
    # converges, and the .op's solution is the same either way, so a failed start is tried without it
    solvers = [circuit]
    if KLU_LINE.search(circuit):
        solvers.append(KLU_LINE.sub("", circuit))
    log, failure, attempt = None, None, 0
    for make_start in starts:
        start = make_start()
        if start is None:
            continue
        for text in solvers:
            try:
                log = spice.run(text + start + ".control\nop\nprint all\n.endc\n.end\n", folder,
                                name if attempt == 0 else f"{name}_{attempt}")
                break
            except spice.SpiceError as error:
                if "operating point" not in str(error):
                    raise
                failure = error
                print(f"# {name}: no operating point from start {attempt}, trying the next")
            attempt += 1
        if log is not None:
            break
    if log is None:
        raise failure
    values = []
    for line in log.splitlines():
        match = NODE_VALUE.match(line)
        if match:
            values.append(f"v({match.group(1).lower()})={float(match.group(2)):.6g}")
    if len(values) < 10:
        raise spice.SpiceError(f"{name}: the .op printed {len(values)} node voltages")
    return "".join(".nodeset " + " ".join(values[index:index + 8]) + "\n" for index in range(0, len(values), 8))


def with_nodesets(deck, nodesets):
    """The deck with .nodeset lines placed ahead of its control section."""
    body, control = deck.split(".control", 1)
    return body + nodesets + ".control" + control


def bias_start(folder, vdd, shunt):
    """Operating point of bias_gen alone, as .ic lines for the core's copy.

    The reference's start-up takes far longer than the loop run, so every run starts with the bias
    at its operating point, as the loop rows allow (preset codes and voltages)."""
    deck = "\n".join([
        "* bias_gen operating point",
        includes(folder, shunt),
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


def open_loop_deck(folder, period, window_cycles, vdd, shunt, bands=4):
    """Forward path with the codes held at phase code 0, the band stepping through 0..3.

    With fewer bands the run ends after their windows."""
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
        f".tran {period / 200} {START + bands * window}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata open.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, [p.replace("xcore.", "") for p in probes]


def band_tables(folder, period, vdd, shunts, window_cycles=8, nodesets="", bias=None, bands=4):
    """Per band: forward delay (CK to pad) at phase code 0 and each tap's delay after tap 0.

    Each band's window is read on the CK edge a period after the band change. Given nodesets (from
    operating_point), the transient starts from them, and given bias (from bias_start), its .op is
    not run again. With fewer bands only the first are run and returned."""
    start = bias or bias_start(folder, vdd, shunts[0])

    def deck(shunt):
        text = open_loop_deck(folder, period, window_cycles, vdd, shunt, bands)[0].replace("BIAS_START", start)
        return with_nodesets(text, nodesets) if nodesets else text

    run_deck(deck, folder, "open", shunts)
    probes = open_loop_deck(folder, period, window_cycles, vdd, shunts[0])[1]
    data = spice.read_wrdata(folder / "open.txt", probes)
    time_axis = data["time"]
    ck = measure.differential_crossings(time_axis, data["ck_p_src"], data["ck_n_src"], "rise")
    pad = measure.differential_crossings(time_axis, data["padp"], data["padn"], "rise")
    taps = [measure.crossings(time_axis, data[f"t{k}"], vdd / 2, "rise") for k in range(17)]
    tables = []
    for band in range(bands):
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
