#!/usr/bin/env python3
"""Behavioural loop: the logic RTL and the plant's delay table, both through d_cosim in ngspice."""

import argparse
import os
import pathlib
import sys

import numpy as np

from ginstrobe import loopdeck, measure, spice

ROOT = spice.ROOT
MODEL_LIBRARY = ROOT / "build" / "cosim" / "model_top.so"

MODEL_IN = (["ck", "rst_n", "standby", "preset", "pband0", "pband1"] + [f"pcoarse{k}" for k in range(4)]
            + [f"pfine{k}" for k in range(4)])
MODEL_OUT = ["pad", "lock", "cal_fail"] + [f"c{k}" for k in range(4)] + [f"f{k}" for k in range(4)] \
    + [f"state{k}" for k in range(4)]

PROBES = ["ck_src", "pad"] + loopdeck.STATUS


def deck(frequency, cycles, preset, vdd=1.2):
    period = 1 / frequency
    edge = 40e-12
    start = 2e-9
    lines = [
        "* ginstrobe behavioural loop",
        f"Vck ck_src 0 pulse(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})",
        f"Vrst rst_src 0 pwl(0 0 {start + 3 * period} 0 {start + 3 * period + 20e-12} {vdd})",
        "Vstandby standby_src 0 0",
        "Aadc [ck_src rst_src standby_src] [d_ck d_rst_n d_standby] to_logic",
        loopdeck.bridges(vdd),
        loopdeck.preset_lines(*preset),
        f"Amodel {loopdeck.vector(MODEL_IN)} {loopdeck.vector(MODEL_OUT)} model",
        f'.model model d_cosim simulation="{MODEL_LIBRARY}" delay=1e-12',
        f"Aobserve [{' '.join('d_' + name for name in PROBES[1:])}] [{' '.join(PROBES[1:])}] observe",
        f".model observe dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)",
        f".tran 2p {start + cycles * period}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata loop.txt " + " ".join(f"v({name})" for name in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(folder, frequency, vdd=1.2):
    """Per-cycle phase error at the pad and the loop rows, from the run's start in fine tracking."""
    data = spice.read_wrdata(folder / "loop.txt", PROBES)
    period = 1 / frequency
    time = data["time"]
    ck_edges = measure.crossings(time, data["ck_src"], vdd / 2, "rise")
    pad_edges, errors = measure.phase_error(ck_edges, measure.crossings(time, data["pad"], vdd / 2, "rise"),
                                            period)
    index = np.searchsorted(time, pad_edges)
    bits = {name: data[name][index] > vdd / 2 for name in loopdeck.STATUS}
    state = sum(bits[f"state{k}"].astype(int) << k for k in range(4))
    coarse = sum(bits[f"c{k}"].astype(int) << k for k in range(4))
    fine = sum(bits[f"f{k}"].astype(int) << k for k in range(4))
    return pad_edges, errors, bits["lock"], state, coarse, fine


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, default=600e6)
    parser.add_argument("--cycles", type=int, default=120)
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--coarse", type=int, default=8)
    parser.add_argument("--fine", type=int, default=1)
    parser.add_argument("--cold", action="store_true", help="start from reset into band search")
    args = parser.parse_args()

    if not MODEL_LIBRARY.is_file():
        sys.exit(f"{MODEL_LIBRARY} is missing: run make build")
    folder = spice.run_folder(ROOT / "build" / "model")
    preset = (not args.cold, args.band, args.coarse, args.fine)
    spice.run(deck(args.frequency, args.cycles, preset), folder, "loop")
    edges, errors, lock, state, coarse, fine = figures(folder, args.frequency)
    for k, (t, e) in enumerate(zip(edges, errors)):
        print(f"cycle {k:3d} t={t * 1e9:8.3f} ns error={e * 1e12:8.1f} ps state={state[k]} "
              f"c={coarse[k]} f={fine[k]} lock={int(lock[k])}")


if __name__ == "__main__":
    main()
