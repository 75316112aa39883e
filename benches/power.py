#!/usr/bin/env python3
"""Power at 600 MHz: the analog core's current a block in lock and in standby, and the routed logic's power."""

import argparse
import fnmatch
import re
import resource
import sys
from pathlib import Path

import numpy as np

from ginstrobe import coredeck, loopdeck, measure, spice

FREQUENCY = 600e6
STEPS_PER_CYCLE = 100
WARM_UP_CYCLES = 6
MEAN_CYCLES = 8
BAND_WINDOW_CYCLES = 4
SHUNT = "1e9"

# Supply groups of dll_core, by instance name; every instance with a supply pin must fall in one
BLOCKS = {
    "receivers": ["xrx", "xrx_copy"],
    "dummy_loads": ["xbuf_dummy*", "xmux_dummy*"],
    "ck_buf": ["xbuf"],
    "muxes": ["xline_src", "xout_mux", "xrep_src"],
    "bias_gen": ["xbias"],
    "line": ["xline"],
    "interpolator": ["xfine"],
    "duty_adj": ["xadj"],
    "replica": ["xreplica"],
    "detectors": ["xpd", "xpd_fall"],
    # the samplers with their clock gate
    "samplers": ["xsa*", "xmg*"],
}
SUPPLY_PIN = "vdd"


class PowerError(Exception):
    """A deck, waveform or report that the power bench cannot read."""


# Core with a supply a block

def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PowerError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def block_of(instance, blocks=BLOCKS):
    names = [name for name, patterns in blocks.items()
             if any(fnmatch.fnmatchcase(instance.lower(), pattern) for pattern in patterns)]
    if len(names) > 1:
        raise PowerError(f"instance {instance} falls in blocks {', '.join(names)}")
    return names[0] if names else None


def split_core(text, blocks=BLOCKS):
    """dll_core as dll_core_split, whose one supply port becomes a port a block (vdd_BLOCK).

    An instance on the supply that no block claims, or a block that claims nothing, is an error, so no
    current goes unread."""
    lines = logical_lines(text)
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt dll_core ")]
    if len(headers) != 1:
        raise PowerError("the netlist holds no single .subckt dll_core")
    ports = lines[headers[0]].split()[2:]
    if ports.count(SUPPLY_PIN) != 1:
        raise PowerError("dll_core has no single vdd port")
    supplies = [f"vdd_{name}" for name in blocks]
    out = [" ".join([".subckt", "dll_core_split"]
                    + [port for name in ports for port in (supplies if name == SUPPLY_PIN else [name])])]
    used = set()
    for line in lines[headers[0] + 1:]:
        if line.lower().startswith(".ends"):
            out.append(".ends dll_core_split")
            break
        tokens = line.split()
        if SUPPLY_PIN in tokens[1:]:
            block = block_of(tokens[0], blocks)
            if block is None:
                raise PowerError(f"instance {tokens[0]} is on the supply but in no block, so it has no supply source")
            used.add(block)
            tokens = [tokens[0]] + [f"vdd_{block}" if token == SUPPLY_PIN else token for token in tokens[1:]]
        out.append(" ".join(tokens))
    else:
        raise PowerError("dll_core has no .ends")
    missing = [name for name in blocks if name not in used]
    if missing:
        raise PowerError(f"no instance of {', '.join(missing)} in dll_core")
    return "* dll_core with a supply port a block, written by benches/power.py\n" + "\n".join(out) + "\n"


def split_instance(blocks=BLOCKS):
    plain = coredeck.core_instance()
    tail = f" {SUPPLY_PIN} 0 dll_core"
    if not plain.endswith(tail):
        raise PowerError("the core instance does not end on its supply, ground and name")
    return plain[:-len(tail)] + " " + " ".join(f"vdd_{name}" for name in blocks) + " 0 dll_core_split"


def supply_sources(vdd, blocks=BLOCKS):
    """The bench supply, and a 0 V source into each block's supply port that reads its current."""
    return "\n".join([f"Vdd vdd 0 {vdd}"] + [f"Vp_{name} vdd vdd_{name} 0" for name in blocks])


# Currents

def mean_current(time, current, start, stop):
    """Mean of a sampled current over [start, stop], by the trapezoid rule on the samples and the
    interpolated end points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise PowerError("a current needs two or more samples, each with its time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise PowerError("a current sample is not finite")
    if np.any(np.diff(time) < 0):
        raise PowerError("sample times go backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


# Analog decks

def cells_in_lock(coarse, fine):
    """Line cells that the logic enables at phase code 8c + f: up to two past the upper selected tap."""
    even, odd, _ = coredeck.select_pattern(coarse, fine)
    return min(max(2 * even, 2 * odd + 1) + 2, 16)


def locked_deck(folder, period, vdd, band, phase_code, core, bias, steps=STEPS_PER_CYCLE):
    coarse, fine = divmod(phase_code, 8)
    stop = coredeck.START + (WARM_UP_CYCLES + MEAN_CYCLES + 0.5) * period
    probes = ["ck_p_src", "ck_n_src"] + [f"i(vp_{name})" for name in BLOCKS]
    return "\n".join([
        "* power in lock: codes held at the lock code, detectors running, samplers gated, line gated",
        coredeck.includes(folder, SHUNT, core),
        supply_sources(vdd),
        coredeck.clock_sources(period, vdd),
        coredeck.held_codes(coarse, fine, vdd, band=band, cells=cells_in_lock(coarse, fine)),
        split_instance(),
        bias,
        f".tran {period / steps:.6g} {stop:.6g}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata locked.txt " + " ".join(p if p.startswith("i(") else f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n", probes


def standby_codes(coarse, fine, vdd, band):
    """The held codes with every enable low, as the logic leaves them in standby."""
    text = coredeck.held_codes(coarse, fine, vdd, band=band, cells=0)
    return re.sub(r"^(V(?:rx_en|bias_en|pd_en|sa_en|meas)_held \S+ 0) \S+$", r"\1 0", text, flags=re.MULTILINE)


def sampler_nodes():
    # q is the core's own output q0..q7
    return [(f"q{k}", f"xcore.xsa{k}.q_b") for k in range(8)]


SETTLE = 20e-9
SETTLE_READ = 5e-9


def decided_start(vdd):
    """.ic lines that start every sampler's SR latch decided (q low). An .op alone, with or without
    .nodeset, finds the latches at their metastable point (q and q_b both near 0.58 V)."""
    items = []
    for q, q_b in sampler_nodes():
        items += [f"v({q})=0", f"v({q_b})={vdd:.4g}"]
    return "".join(".ic " + " ".join(items[index:index + 8]) + "\n" for index in range(0, len(items), 8))


def standby_deck(folder, vdd, band, phase_code, core):
    """Standby from a decided state: the .ic holds the latches decided through the initial operating
    point, and a transient with nothing switching lets every node settle once they are released."""
    coarse, fine = divmod(phase_code, 8)
    low, high = vdd / 2 - coredeck.CK_SWING, vdd / 2 + coredeck.CK_SWING
    probes = [f"i(vp_{name})" for name in BLOCKS] + [f"v({node})" for pair in sampler_nodes() for node in pair]
    return "\n".join([
        "* power in standby: every enable low, codes held, CK held with its positive leg low",
        # no node shunt: a nanoampere a node would stand out against the standby currents
        coredeck.includes(folder, None, core),
        supply_sources(vdd),
        f"Vckp ck_p_src 0 {low}",
        f"Vckn ck_n_src 0 {high}",
        "Rckp ck_p_src ck_p 50",
        "Rckn ck_n_src ck_n 50",
        standby_codes(coarse, fine, vdd, band),
        split_instance(),
        decided_start(vdd),
        f".tran {SETTLE / 200:.4g} {SETTLE:.4g}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata standby.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]) + "\n", probes


def standby_figures(data, vdd):
    """Each block's mean current over the last SETTLE_READ of the standby run, once the run shows the
    latches decided and the total settled (the two halves of the read window within 1 % or 50 nA)."""
    time = data["time"]
    end = time[-1]
    check_decided({node: float(data[f"v({node})"][-1]) for pair in sampler_nodes() for node in pair}, vdd)
    currents = {name: mean_current(time, data[f"i(vp_{name})"], end - SETTLE_READ, end) for name in BLOCKS}
    total = sum(data[f"i(vp_{name})"] for name in BLOCKS)
    first = mean_current(time, total, end - SETTLE_READ, end - SETTLE_READ / 2)
    second = mean_current(time, total, end - SETTLE_READ / 2, end)
    if abs(second - first) > max(0.01 * abs(second), 50e-9):
        raise PowerError(f"standby current still moving: {first * 1e6:.2f} then {second * 1e6:.2f} uA")
    return currents


def check_decided(values, vdd):
    """Every sampler latch at least half the supply apart; a latch near its metastable point voids the run."""
    for q, q_b in sampler_nodes():
        if q not in values or q_b not in values:
            raise PowerError(f"no voltage read for {q} or {q_b}")
        if abs(values[q] - values[q_b]) < vdd / 2:
            raise PowerError(f"{q} {values[q]:.3f} V and {q_b} {values[q_b]:.3f} V: the latch is not decided")


def shares(currents, vdd, logic_w=None):
    """Each block's power in W, the logic's included when given."""
    table = {name: current * vdd for name, current in currents.items()}
    if logic_w is not None:
        table["logic"] = logic_w
    return table


def print_table(prefix, powers, scale, unit):
    total = sum(powers.values())
    for name, value in powers.items():
        print(f"{prefix}_{name}_{unit} = {value * scale:.4g}")
    for name, value in powers.items():
        print(f"# {prefix} {name}: {100 * value / total:.1f} %")
    return total


def lock_point(folder, period, vdd, bias):
    open_deck = coredeck.open_loop_deck(folder, period, BAND_WINDOW_CYCLES, vdd, SHUNT)[0].replace("BIAS_START", bias)
    start = coredeck.operating_point(open_deck, folder, "open_op")
    tables = coredeck.band_tables(folder, period, vdd, (SHUNT,), BAND_WINDOW_CYCLES, nodesets=start)
    band, phase, _ = coredeck.find_lock_code(tables, period)
    return band, phase, start



# Logic

LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
DESIGN = "ihp-sg13g2/dll_ctrl/base"
WINDOWS = ("locked", "standby")
WINDOW_LINE = re.compile(r"^power window (\w+): (\d+) CK at 600 MHz, lock (\d), rx_en (\d)\s*$")


def dut_activity(text, scope=("loop_tb", "dut")):
    """The VCD's header and value changes for the variables under one scope, which becomes the top.

    OpenSTA's reader stops on the testbench's real variables, so only wires and registers of the logic
    are kept."""
    if "$enddefinitions" not in text:
        raise PowerError("the activity file has no $enddefinitions")
    header, body = text.split("$enddefinitions", 1)
    body = body.split("$end", 1)[1] if "$end" in body.split("\n", 1)[0] else body
    # the flow flattens the logic and names each net after its path (code.position[3]), so the scope's
    # modules become prefixes of their variables' names under one top scope
    lines = [f"$scope module {scope[-1]} $end"]
    path = []
    kept = set()
    for raw in re.findall(r"\$\w+.*?\$end", header, re.S):
        words = raw.split()
        if words[0] == "$scope":
            if len(words) < 4:
                raise PowerError(f"garbled scope line {raw!r}")
            path.append(words[2])
        elif words[0] == "$upscope":
            if not path:
                raise PowerError("an $upscope closes no scope")
            path.pop()
        elif words[0] == "$var":
            if len(words) < 6:
                raise PowerError(f"garbled variable line {raw!r}")
            if tuple(path[:len(scope)]) == tuple(scope) and words[1] != "real":
                kept.add(words[3])
                name = ".".join(path[len(scope):] + [words[4]])
                lines.append(" ".join(words[:4] + [name] + words[5:]))
        elif words[0] == "$timescale":
            lines.insert(0, " ".join(words))
    lines.append("$upscope $end")
    if path:
        raise PowerError("a scope of the activity file is not closed")
    if not kept:
        raise PowerError(f"no variables under {'.'.join(scope)} in the activity file")
    changes = []
    times = 0
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith(("$dumpvars", "$end", "$dumpon", "$dumpoff", "$dumpall")):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise PowerError(f"garbled time {line!r}")
            times += 1
            changes.append(line)
        elif line[0] in "01xzXZ":
            if line[1:] in kept:
                changes.append(line)
        elif line[0] in "bB":
            parts = line.split()
            if len(parts) != 2 or not re.fullmatch(r"[bB][01xzXZ]+", parts[0]):
                raise PowerError(f"garbled vector change {line!r}")
            if parts[1] in kept:
                changes.append(line)
        elif line[0] in "rR":
            continue
        else:
            raise PowerError(f"garbled value change {line!r}")
    if times < 2:
        raise PowerError("the activity file spans no time")
    return "\n".join(lines + ["$enddefinitions $end"] + changes) + "\n"


FLOP = re.compile(r"^\s*(sg13g2_\w+)\s+\\(\S+?)(\$_(?:S?DFFE?|DLATCH)\w*)\s+\(", re.MULTILINE)
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.MULTILINE)


def vcd_codes():
    number = 0
    while True:
        code, rest = "", number
        while True:
            code += chr(33 + rest % 94)
            rest //= 94
            if rest == 0:
                break
        yield code
        number += 1


def pin_activity(text, netlist):
    """A VCD whose variables are pins of the routed netlist: its ports, and the Q pin of each flip-flop,
    whose instance the flow names after the register bit it holds (code.position[3]$_DFF_PN0_).

    OpenSTA annotates pins only, so the logic's register values, which the RTL and the netlist share,
    reach it this way, and it carries them through the gates."""
    if "$enddefinitions" not in text:
        raise PowerError("the activity file has no $enddefinitions")
    header, body = text.split("$enddefinitions", 1)
    variables = {}
    for raw in re.findall(r"\$var.*?\$end", header, re.S):
        words = raw.split()
        if len(words) < 6:
            raise PowerError(f"garbled variable line {raw!r}")
        bits = re.fullmatch(r"\[(\d+):(\d+)\]", words[5]) if len(words) > 6 else None
        variables.setdefault(words[4], (words[3], int(words[2]), int(bits.group(2)) if bits else 0))

    # pins of the netlist, each with the variable and bit that drive it
    targets = []
    for kind, low, name in [(m.group(1), m.group(3), m.group(4)) for m in PORT.finditer(netlist)]:
        width = variables.get(name, (None, 0, 0))[1]
        if name not in variables:
            raise PowerError(f"port {name} has no variable in the activity file")
        for bit in range(width):
            scope, pin = (None, f"{name}[{bit + int(low or 0)}]" if width > 1 else name)
            targets.append((scope, pin, name, bit))
    flops = FLOP.findall(netlist)
    if not flops:
        raise PowerError("the netlist has no flip-flops named after registers")
    matched = 0
    for _, register, suffix in flops:
        bit = re.fullmatch(r"(.+)\[(\d+)\]", register)
        name, index = (bit.group(1), int(bit.group(2))) if bit else (register, 0)
        if name in variables:
            code, width, low = variables[name]
            if 0 <= index - low < width:
                targets.append((f"{register}{suffix}", "Q", name, index - low))
                matched += 1

    codes = vcd_codes()
    lines = ["$timescale 1fs $end", "$scope module dut $end"]
    outputs = {}
    for scope, pin, name, bit in targets:
        code = next(codes)
        outputs.setdefault(variables[name][0], []).append((bit, code))
        if scope:
            lines += [f"$scope module {scope} $end", f"$var wire 1 {code} {pin} $end", "$upscope $end"]
        else:
            lines.append(f"$var wire 1 {code} {pin} $end")
    lines += ["$upscope $end", "$enddefinitions $end"]
    widths = {code: width for code, width, _ in variables.values()}
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            lines.append(line)
            continue
        if line[0] in "bB":
            value, code = line[1:].split()
        else:
            value, code = line[0], line[1:]
        if code not in outputs:
            continue
        value = value.rjust(widths[code], "0" if value[0] in "01" else value[0])
        for bit, new in outputs[code]:
            lines.append(f"{value[-1 - bit]}{new}")
    return "\n".join(lines) + "\n", matched, len(flops)


def activity_windows(folder):
    """VCD files of the logic bench's lock and standby windows, written by the bench's loop_tb."""
    sys.path.insert(0, str(spice.ROOT / "tb"))
    import logic_bench

    work = folder / "logic"
    work.mkdir(exist_ok=True)
    (work / "plant.mem").write_text(logic_bench.TABLE.read_text())
    files = {}
    for index, window in enumerate(WINDOWS):
        arguments = [f"+power_window={window}"]
        if index == 0:
            log = logic_bench.verilator_bench(work, "loop_tb", "loop_tb.sv", extra=[logic_bench.PLANT],
                                              arguments=arguments, options=["--trace"])
        else:
            code, log = logic_bench.run([str(work / "obj_loop_tb" / "Vloop_tb"), *arguments], work)
            if code != 0:
                raise PowerError(f"loop_tb's {window} window exited with {code}")
        found = [match for match in map(WINDOW_LINE.match, log.splitlines()) if match]
        if len(found) != 1 or found[0].group(1) != window:
            raise PowerError(f"loop_tb printed no {window} window")
        _, _, failed = logic_bench.summary(log)
        if failed:
            raise PowerError(f"loop_tb's {window} window failed {failed} checks")
        raw = work / f"power_{window}.vcd"
        if not raw.is_file():
            raise PowerError(f"loop_tb wrote no {raw.name}")
        files[window] = work / f"dut_{window}.vcd"
        files[window].write_text(dut_activity(raw.read_text()))
        raw.unlink()
    return files


def route(folder):
    """The stock flow on the project's configuration, in the bench's own folder, started in the background."""
    import os
    import subprocess

    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise PowerError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work = folder / "flow"
    work.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    log = open(work / "flow.log", "w")
    return subprocess.Popen(["make", "-C", str(work), "-f", f"{home}/Makefile",
                             f"DESIGN_CONFIG={spice.ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}"],
                            stdout=log, stderr=subprocess.STDOUT, env=environment), work


POWER_TOTAL = re.compile(r"^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+.*$")
ANNOTATED = re.compile(r"^\s*vcd\s+(\d+)\s*$")


def sta_power(text):
    """Total power in W (internal, switching, leakage, total) from OpenSTA's report_power."""
    found = [match for match in map(POWER_TOTAL.match, text.splitlines()) if match]
    if len(found) != 1:
        raise PowerError(f"expected one Total line in the power report, found {len(found)}")
    values = tuple(float(value) for value in found[0].groups())
    if not all(np.isfinite(values)) or values[3] < 0:
        raise PowerError(f"garbled power total {found[0].group(0)!r}")
    return values


def standby_sdc(text):
    """The routed design's constraints with CK and ck_out stopped: a clock of a second's period, since
    OpenSTA takes a clock pin's activity from its clock and not from the activity file."""
    lines, count = re.subn(r"(create_clock\s.*?-period\s+)[0-9.]+", r"\g<1>1e9", text)
    if count == 0:
        raise PowerError("the routed design's constraints define no clock")
    return lines


def logic_power(folder, results, vcd, sdc):
    """OpenSTA's power of the routed netlist with its parasitics and one window's activity."""
    import os
    import shutil
    import subprocess

    if shutil.which("sta") is None:
        raise PowerError("OpenSTA (sta) is not installed")
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY
    for path in (liberty, results / "6_final.v", sdc, results / "6_final.spef", vcd):
        if not path.is_file():
            raise PowerError(f"{path} is missing")
    script = folder / f"power_{vcd.stem}.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {results / '6_final.v'}",
        "link_design dll_ctrl",
        f"read_sdc {sdc}",
        f"read_spef {results / '6_final.spef'}",
        f"read_vcd -scope dut {vcd}",
        "report_activity_annotation",
        "report_power -digits 8",
    ]) + "\n")
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"power_{vcd.stem}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise PowerError(f"OpenSTA failed on {script.name}:\n{text[-2000:]}")
    annotated = [int(match.group(1)) for match in map(ANNOTATED.match, text.splitlines()) if match]
    if len(annotated) != 1 or annotated[0] == 0:
        raise PowerError(f"OpenSTA annotated no pin from {vcd.name}")
    return sta_power(text), annotated[0]


def logic_windows(folder, flow, work):
    """The routed logic's power in W in each window, once the flow has finished."""
    if flow.wait() != 0:
        raise PowerError(f"the flow failed, see {work / 'flow.log'}")
    results = work / "results" / DESIGN
    netlist = (results / "6_final.v").read_text()
    constraints = {"locked": results / "6_final.sdc", "standby": folder / "standby.sdc"}
    constraints["standby"].write_text(standby_sdc(constraints["locked"].read_text()))
    powers = {}
    for window, vcd in activity_windows(folder).items():
        text, matched, flops = pin_activity(vcd.read_text(), netlist)
        pins = folder / f"pins_{window}.vcd"
        pins.write_text(text)
        vcd.unlink()
        (_, _, _, total), annotated = logic_power(folder, results, pins, constraints[window])
        pins.unlink()
        print(f"# logic {window}: {matched} of {flops} flip-flops and {annotated} pins annotated")
        powers[window] = total
    return powers


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", help="band and phase code, as 0,34, in place of the open-loop search")
    args = parser.parse_args()
    name, vdd, _ = spice.corner()
    if name != "typical":
        print(f"# {name}: the power rows are read at typical only, and nothing is run here")
        return
    folder = spice.run_folder(spice.ROOT / "build" / "power")
    period = 1 / FREQUENCY

    # the routed netlist, made here while the analog runs go on
    flow, work = route(folder)
    try:
        analog = analog_power(folder, vdd, period, args.code)
        logic = logic_windows(folder, flow, work)
    finally:
        if flow.poll() is None:
            flow.kill()
    locked, standby = analog
    locked_total = print_table("locked", shares(locked, vdd, logic["locked"]), 1e3, "mw")
    standby_total = print_table("standby", shares(standby, vdd, logic["standby"]), 1e6, "uw")
    print(f"locked_mw = {locked_total * 1e3:.4g}")
    print(f"standby_uw = {standby_total * 1e6:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"child_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


def analog_power(folder, vdd, period, code=None):
    """Each block's mean current in lock and its settled current in standby, in A."""
    core = folder / "dll_core_split.spice"
    core.write_text(split_core((spice.ROOT / "blocks" / "dll_core.spice").read_text()))
    bias = coredeck.bias_start(folder, vdd, SHUNT)

    # lock code from the open-loop band tables, as the supply bench finds it
    guess = None
    if code:
        band, phase = (int(value) for value in code.split(","))
    else:
        band, phase, guess = lock_point(folder, period, vdd, bias)
    phase_code = int(round(phase))
    coarse, fine = divmod(phase_code, 8)
    print(f"lock_band = {band}")
    print(f"held_phase_code = {phase_code}")
    print(f"line_cells = {cells_in_lock(coarse, fine)}")

    deck, probes = locked_deck(folder, period, vdd, band, phase_code, core, bias)
    spice.run(coredeck.with_nodesets(deck, coredeck.operating_point(deck, folder, "locked_op", guess)), folder, "locked")
    data = spice.read_wrdata(folder / "locked.txt", probes)
    edges = measure.differential_crossings(data["time"], data["ck_p_src"], data["ck_n_src"], "rise")
    edges = edges[edges > coredeck.START + WARM_UP_CYCLES * period]
    if edges.size == 0:
        raise PowerError("no CK edge after the warm-up")
    window = (edges[0], edges[0] + MEAN_CYCLES * period)
    locked = {name: mean_current(data["time"], data[f"i(vp_{name})"], *window) for name in BLOCKS}

    deck, probes = standby_deck(folder, vdd, band, phase_code, core)
    spice.run(deck, folder, "standby")
    standby = standby_figures(spice.read_wrdata(folder / "standby.txt", probes), vdd)
    return locked, standby


if __name__ == "__main__":
    try:
        main()
    except (PowerError, measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"power bench: {error}")
