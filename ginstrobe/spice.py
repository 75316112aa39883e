"""Deck running for the command benches: corner header, cell netlist, ngspice in batch, wrdata files."""

import os
import pathlib
import subprocess
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# Corners of the specification, for runs outside signoff
CORNERS = {
    "typical": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

LEAF_BLOCKS = ["ck_rx", "ck_buf", "clk_mux", "bias_gen", "coarse_cell", "fine_interp",
               "bbpd", "sa_flop", "replica", "duty_adj"]


class SpiceError(RuntimeError):
    pass


def corner():
    """Name, supply and temperature of the corner this run is for."""
    name = os.environ.get("SIGNOFF_CORNER", "typical")
    if name not in CORNERS and "SIGNOFF_VDD" not in os.environ:
        raise SpiceError(f"unknown corner {name!r}")
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS.get(name, {}).get("vdd", 0)))
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS.get(name, {}).get("temp", 0)))
    return name, vdd, temp


def _own_header(name):
    c = CORNERS[name]
    proc = c["process"]
    lines = [f"* {name}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{proc}",
             f".lib {MODELS}/cornerMOShv.lib mos_{proc}",
             f".lib {MODELS}/cornerRES.lib res_{c['res']}",
             f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
             f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {MODELS}/cornerDIO.lib dio_{'tt' if proc == 'tt' else proc}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".option seed=1",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def header_path(folder):
    """The corner header: signoff's own when it runs us, else one written alike into folder."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        if not pathlib.Path(given).is_file():
            raise SpiceError(f"SIGNOFF_HEADER {given} is missing")
        return pathlib.Path(given)
    name, _, _ = corner()
    path = pathlib.Path(folder) / "header.spice"
    path.write_text(_own_header(name))
    return path


def netlist_path(folder, blocks=LEAF_BLOCKS):
    """The cells: signoff's netlist when it runs us, else the listed block files joined."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if not pathlib.Path(given).is_file():
            raise SpiceError(f"SIGNOFF_NETLIST {given} is missing")
        return pathlib.Path(given)
    path = pathlib.Path(folder) / "cells.spice"
    text = []
    for block in blocks:
        source = ROOT / "blocks" / f"{block}.spice"
        if not source.is_file():
            raise SpiceError(f"block file {source} is missing")
        text.append(source.read_text())
    path.write_text("\n".join(text))
    return path


def run_folder(default):
    """$SIGNOFF_DIR when signoff runs us, else the given scratch folder."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", default))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI}/{name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{MODELS}' )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# Log lines that void a run, in lower case
PROBLEMS = ("simulation(s) aborted", "timestep too small", "cannot open", "failed to load",
            "could not find", "unknown subckt", "unable to find definition", "no such vector")


def _is_problem(line):
    lowered = line.strip().lower()
    return lowered.startswith(("error", "fatal")) or any(text in lowered for text in PROBLEMS)


_counted = threading.local()


def cpu():
    """User CPU seconds of the ngspice runs that this thread has made."""
    return getattr(_counted, "seconds", 0.0)


def run(deck, folder, name="deck"):
    """Run one deck in batch in folder; return the log text. Fail on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.cir"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, which the process-wide count cannot once runs overlap
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    _counted.seconds = cpu() + usage.ru_utime
    text = log_path.read_text(errors="replace")
    problems = [line for line in text.splitlines() if _is_problem(line)]
    if proc.returncode != 0 or problems:
        tail = "\n".join(text.splitlines()[-20:])
        raise SpiceError(f"ngspice failed on {deck_path} (exit {proc.returncode}):\n"
                         + "\n".join(problems[:5]) + "\n" + tail)
    return text


def measures(log_text):
    """The `name = value` lines that .meas and print leave in a log, as floats."""
    values = {}
    for line in log_text.splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip()
        if not key or " " in key:
            continue
        token = parts[1].split()[0] if parts[1].split() else ""
        try:
            values[key.lower()] = float(token)
        except ValueError:
            if "failed" in line.lower():
                values[key.lower()] = None
    return values


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (written with `set wr_singlescale`) by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"wrdata file {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected time and {len(names)}")
    if data.shape[0] < 2:
        raise SpiceError(f"{path}: no samples")
    out = {"time": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, i + 1]
    return out
