"""A small plot of VOUT - VREF over the window that one bench measures, with its load or rail below.

Run as `python3 -m paildo.waveplot RUN_FOLDER OUT.png` (make sim). It fails when the folder holds no
waveform, or when the run does not show the window that the bench's figures are taken over.
"""
import argparse
import sys
from pathlib import Path

from paildo import measure, post

MEASUREMENT = {"regulation": "steady"}              # bench name to paildo.post measurement, where they differ
STIMULUS = {"supply_step": "rail", "startup": "rail"}  # drawn below VOUT; the load elsewhere
SCALE = {"iload": (1e6, "load (uA)"), "rail": (1.0, "rail (V)")}


def waves_in(folder):
    found = sorted(Path(folder).glob("spec/*/*/waves.txt"))
    if not found:
        raise measure.MeasurementError(f"no waves.txt under {folder}/spec")
    return found


def bench_of(waves_path):
    """The measurement of paildo.post that the run folder's bench takes, from spec/BENCH/CORNER."""
    bench = Path(waves_path).parent.parent.name
    measurement = MEASUREMENT.get(bench, bench)
    if measurement not in post.BENCHES:
        raise measure.MeasurementError(f"{waves_path}: no measured window for the bench {bench}")
    return measurement


def series(waves_path):
    """Time, VOUT - VREF in mV and the stimulus over the bench's measured window, and the stimulus's name."""
    measurement = bench_of(waves_path)
    stimulus = STIMULUS.get(measurement, "iload")
    waves = measure.read_waves(waves_path, sorted(set(post.BENCHES[measurement][1]) | {stimulus}))
    start, stop = post.window(measurement, waves)
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    return waves["time"][inside], 1e3 * (waves["vout"][inside] - post.VREF), waves[stimulus][inside], stimulus


def plot(waves_path, out):
    time, error_mv, shown, stimulus = series(waves_path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 3.8), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})
    time_us = time * 1e6
    top.plot(time_us, error_mv, linewidth=0.7)
    top.margins(y=0.1)
    view = top.get_ylim()
    top.axhline(0.0, color="0.6", linewidth=0.5)
    for edge in (-1e3 * post.BAND, 1e3 * post.BAND):
        top.axhline(edge, color="C3", linewidth=0.8, linestyle="--")
    top.set_ylim(view)
    top.set_ylabel("VOUT - VREF (mV)")
    top.set_title(f"{Path(waves_path).parent.parent.name}, {Path(waves_path).parent.name}", fontsize=9)

    factor, label = SCALE[stimulus]
    bottom.plot(time_us, shown * factor, linewidth=0.8, color="C1")
    bottom.set_ylabel(label)
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(time_us[0], time_us[-1])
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
