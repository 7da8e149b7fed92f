"""A small plot of VOUT from the run folder of one bench, with the load or the rail where the deck steps them.

Run as `python3 -m paildo.waveplot RUN_FOLDER OUT.png` (make sim). It fails when the folder holds no waveform.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from paildo import measure, post


def waves_in(folder):
    found = sorted(Path(folder).glob("spec/*/*/waves.txt"))
    if not found:
        raise measure.MeasurementError(f"no waves.txt under {folder}/spec")
    return found


def stepped(values):
    """True where a stimulus changes by more than 2% of its largest value over the run."""
    span = float(np.max(np.abs(values))) or 1.0
    return float(np.ptp(values)) > 0.02 * span


def plot(waves_path, out):
    with open(waves_path) as handle:
        header = handle.readline().split()
    names = [name for name in ("vout", "iload", "rail") if name in header]
    if "vout" not in names:
        raise measure.MeasurementError(f"{waves_path} has no vout column")
    waves = measure.read_waves(waves_path, names)
    stimulus = [name for name in ("iload", "rail") if name in waves and stepped(waves[name])]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    rows = 1 + len(stimulus)
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, 2.2 + 1.3 * len(stimulus)), dpi=100, sharex=True,
                                   squeeze=False, gridspec_kw={"height_ratios": [3] + [1] * len(stimulus)})
    time_us = waves["time"] * 1e6
    top = axes[0][0]
    top.plot(time_us, waves["vout"], linewidth=0.7)
    top.axhspan(post.VREF - post.BAND, post.VREF + post.BAND, color="0.92", zorder=0)
    top.set_ylabel("VOUT (V)")
    top.set_title(f"{Path(waves_path).parent.parent.name}, {Path(waves_path).parent.name}", fontsize=9)
    scale = {"iload": (1e6, "load (uA)"), "rail": (1.0, "rail (V)")}
    for row, name in enumerate(stimulus, start=1):
        factor, label = scale[name]
        axes[row][0].plot(time_us, waves[name] * factor, linewidth=0.8, color="C1")
        axes[row][0].set_ylabel(label)
    axes[-1][0].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paildo.waveplot")
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("out", help="PNG to write; with several runs, one file each with the run's name")
    arguments = parser.parse_args(argv)
    try:
        found = waves_in(arguments.run)
        out = Path(arguments.out)
        written = []
        for waves_path in found:
            target = out if len(found) == 1 else out.with_name(f"{out.stem}_{waves_path.parent.name}{out.suffix}")
            plot(waves_path, target)
            written.append(target)
    except (measure.MeasurementError, OSError) as error:
        print(f"waveplot: {error}", file=sys.stderr)
        return 1
    for target in written:
        print(f"plot: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
