"""Model and transistor figures side by side, from the output of the ripple bench at one corner."""

import argparse
import sys
from pathlib import Path

from paildo import fit, measure

ROWS = (
    ("Mean output minus VREF at 200 uA (mV)", "model_vout_error_mv", "vout_error_mv", ".3f"),
    ("Ripple at 200 uA (mV pp)", "model_ripple_pp_mv", "ripple_pp_mv", ".3f"),
    ("Undershoot, 100 to 300 uA (mV)", "model_undershoot_mv", None, ".3f"),
)
FIT = ("model_fit_offset_mv", "model_fit_trip_inn_mv", "model_fit_delay_1mv_ns", "model_fit_tau_ns",
       "model_fit_unit_ua_60mv", "model_fit_pcell_ratio_60mv")


def table(figures, corner):
    lines = [f"Ripple bench at {corner}", "",
             "| Figure | Model | Transistors |", "|---|---|---|"]
    for label, model, transistors, style in ROWS:
        other = format(figures[transistors], style) if transistors else "not run"
        lines.append(f"| {label} | {format(figures[model], style)} | {other} |")
    lines.append(f"| Model minus transistors, mean (mV) | {figures['model_error_mv']:.3f} | |")
    lines += ["", "| Fitted parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {figures[name]:.4g} |" for name in FIT]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paildo.model_compare")
    parser.add_argument("log", type=Path, help="command.log of the ripple bench")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    names = [name for row in ROWS for name in row[1:3] if name] + ["model_error_mv"] + list(FIT)
    try:
        if not arguments.log.is_file():
            raise measure.MeasurementError(f"no bench log {arguments.log}")
        figures = fit.read_echoes(arguments.log.read_text(errors="replace"), names)
    except measure.MeasurementError as error:
        print(f"model compare: {error}", file=sys.stderr)
        return 1
    print(table(figures, arguments.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
