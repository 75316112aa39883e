"""Datasheet plots of supply-induced and random jitter, from the bench logs of a finished sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("receiver", "line_src", "line", "interpolator", "aligner", "rep_src", "replica")
LABELS = {"aligner": "duty aligner"}
SIZE_LIMIT = 100_000
FIGURE = re.compile(r"(\w+) = (\S+)")


class PlotError(Exception):
    pass


def read_log(folder):
    """(point, {name: value}) of one bench run: the point from its header, the figures from its log."""
    folder = Path(folder)
    header, log = folder / "header.spice", folder / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise PlotError(f"{path}: missing")
    first = header.read_text().split("\n", 1)[0]
    if not first.startswith("* ") or not first[2:].strip():
        raise PlotError(f"{header}: the first line does not name the run's corner")
    figures = {}
    for index, line in enumerate(log.read_text().splitlines(), 1):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise PlotError(f"{log}:{index}: {match[2]!r} is not a number") from None
    return first[2:].strip(), figures


def wanted(figures, names, where):
    """The named figures, or None for a run that printed none of them."""
    if not any(name in figures for name in names):
        return None
    if missing := [name for name in names if name not in figures]:
        raise PlotError(f"{where}: {', '.join(missing)} missing")
    if bad := [name for name in names if not math.isfinite(figures[name])]:
        raise PlotError(f"{where}: {', '.join(bad)} not finite")
    return [figures[name] for name in names]


def supply_shares(figures, where):
    """Each block's share of the supply-induced jitter in ps pp, signed as its delay moves with vdd, and
    the bench's own jitter."""
    names = [f"s_{block}_ps" for block in BLOCKS] + ["s_total_ps", "jitter_from_shares_pp_ps", "jitter_pp_ps"]
    found = wanted(figures, names, where)
    if found is None:
        return None
    *shares, total, from_shares, measured = found
    if abs(sum(shares) - total) > 0.01 * abs(total) + 0.5:
        raise PlotError(f"{where}: the block shares add up to {sum(shares):.1f} ps, not s_total_ps {total:.1f}")
    scale = from_shares / abs(total) if total else 0.0
    return {block: share * scale for block, share in zip(BLOCKS, shares)}, measured


def jitter_sources(figures, where):
    """RMS jitter of each source of the model's estimate; their root sum of squares is rj_rms_ps."""
    names = ["rj_cell_own_ps", "rj_cell_shared_ps", "rj_line_cells", "rj_cell_delay_ps",
             "rj_other_stages_delay_ps", "rj_rms_ps"]
    found = wanted(figures, names, where)
    if found is None:
        return None
    own, shared, cells, cell_delay, other_delay, total = found
    if cells < 1 or cell_delay <= 0:
        raise PlotError(f"{where}: rj_line_cells {cells:g} or rj_cell_delay_ps {cell_delay:g} out of range")
    sources = {
        "line cells,\nown noise": own * math.sqrt(cells),
        "bias_gen,\nshared by the cells": shared * cells,
        "other stages,\nscaled by delay": own * math.sqrt(other_delay / cell_delay),
    }
    added = math.sqrt(sum(value ** 2 for value in sources.values()))
    if abs(added - total) > 0.01 * total + 1e-3:
        raise PlotError(f"{where}: the sources add up to {added:.3f} ps, not rj_rms_ps {total:.3f}")
    return sources


def points(run, bench, reader, corners):
    """{point: figures} of a bench's runs, in the order of the corners."""
    found = {}
    for folder in sorted((Path(run) / "spec" / bench).glob("*/")):
        point, figures = read_log(folder)
        result = reader(figures, folder / "command.log")
        if result is None:
            print(f"datasheet plots: {folder} printed no figures for the plot, left out", file=sys.stderr)
        else:
            found[point] = result
    order = {name: index for index, name in enumerate(corners)}
    return dict(sorted(found.items(), key=lambda pair: (order.get(pair[0].split()[0], len(order)), frequency(pair[0]))))


def frequency(point):
    match = re.search(r"\bfck=(\S+)", point)
    return float(match[1]) if match else 0.0


def point_label(point):
    corner, *rest = point.split()
    words = [f"{float(value[4:]) / 1e6:.0f} MHz" if value.startswith("fck=") else value for value in rest]
    return ", ".join([corner, *words])


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    if path.stat().st_size > SIZE_LIMIT:
        raise PlotError(f"{path}: {path.stat().st_size} bytes, over {SIZE_LIMIT}")


def plot_supply(shares, path, title):
    import matplotlib.pyplot as plt
    import numpy as np

    figure, axes = plt.subplots(figsize=(7, 3.2))
    width = 0.8 / len(shares)
    for index, (point, (blocks, measured)) in enumerate(shares.items()):
        axes.bar(np.arange(len(BLOCKS)) + (index - (len(shares) - 1) / 2) * width, [blocks[block] for block in BLOCKS],
                 width, label=f"{point_label(point)} ({measured:.1f} ps pp measured)")
    axes.set_xticks(range(len(BLOCKS)), [LABELS.get(block, block) for block in BLOCKS], fontsize=8)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_ylabel("k·t share, ps pp", fontsize=8)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_sources(sources, path, title):
    import matplotlib.pyplot as plt
    import numpy as np

    names = list(next(iter(sources.values())))
    figure, axes = plt.subplots(figsize=(6, 3))
    width = 0.8 / len(sources)
    for index, (point, values) in enumerate(sources.items()):
        total = math.sqrt(sum(value ** 2 for value in values.values()))
        axes.bar(np.arange(len(names)) + (index - (len(sources) - 1) / 2) * width, [values[name] for name in names],
                 width, label=f"{point_label(point)} ({total:.2f} ps rms in all)")
    axes.set_xticks(range(len(names)), names, fontsize=8)
    axes.set_ylabel("ps rms", fontsize=8)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def corner_names(config):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import datasheet_figures

    try:
        return [corner["name"] for corner in datasheet_figures.read_config(config)["corner"]]
    except datasheet_figures.DatasheetError as error:
        raise PlotError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a finished signoff run or signoff sim --out")
    parser.add_argument("--commit", required=True, help="commit that the run ran on")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ginstrobe.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    import matplotlib

    matplotlib.use("Agg")
    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise PlotError(f"{args.commit!r} is not a commit")
        corners = corner_names(args.config)
        made = 0
        shares = points(args.run, "supply", supply_shares, corners)
        if shares:
            plot_supply(shares, args.out / "supply_jitter_blocks.png",
                        f"Supply-induced jitter by block, 20 mV at 10 MHz (supply bench, schematic, {args.commit[:7]})")
            made += 1
        sources = points(args.run, "model", jitter_sources, corners)
        if sources:
            plot_sources(sources, args.out / "random_jitter_sources.png",
                         f"Random jitter by source, estimate (model bench, schematic, {args.commit[:7]})")
            made += 1
    except PlotError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    if not made:
        print(f"datasheet plots: {args.run} holds no supply or model bench logs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
