"""Half-clock difference equation of the regulator loop, for the limit cycle at a steady load.

    python3 -m model.limit_cycle [--cell 1.78 3.44] [--feedback 0 0.45]

Each clock, with VOUT's error v against the comparator's trip point and the register's surplus e
(units on less the load, in units):

    rising edge     decide below if v < h*above_before, where h is INN's lift after an above decision
    after delay     the proportional cell follows the decision, p units while below
    falling edge    e moves one unit toward the decision
    throughout      C dv/dt = Iu*(e + p*cell) - G*v

The load's place between two unit steps (its fraction of a unit) sets which orbit the loop takes,
so every figure is the worst over that fraction. The unit currents are those of the unit_iv bench
at each corner's headroom, and the delays those of the extracted comparator in the ripple runs.
The peak to peak is taken at the decision, the cell's switch and the register's edge; the edges'
ringing of the bank and lead comes on top in the transistors.
"""

import argparse

import numpy as np

from paildo.measure import longest_run

PERIOD = 100e-9
CAPACITANCE = 10e-9 + 30e-12
LOAD = 200e-6

# CORNERS
# unit current (A), decision delay (s), headroom (V)
CORNERS = {
    "tt": (15.8e-6, 15e-9, 0.100),
    "slow": (8.6e-6, 32e-9, 0.060),
    "fast": (53e-6, 6.5e-9, 0.300),
}


def orbit(unit, delay, headroom, cell, lift, fraction, clocks=1200):
    """Decisions and error samples (V) of one steady orbit; the first half of the run is dropped."""
    step = unit * PERIOD / CAPACITANCE          # V a clock for one unit
    damping = LOAD / headroom * PERIOD / CAPACITANCE  # fraction of v lost a clock
    late = delay / PERIOD
    v, surplus, above, cell_on = 0.3 * step, fraction - 0.5, False, False
    decisions, samples = [], []

    def advance(length, count):
        nonlocal v
        v += length * (step * (count + cell * cell_on) - damping * v)
        samples.append(v)

    for _ in range(clocks):
        threshold = lift if above else 0.0
        above = v > threshold
        advance(late, surplus)
        cell_on = not above
        advance(0.5 - late, surplus)
        surplus += -1 if above else 1
        advance(0.5, surplus)
        decisions.append(above)
    keep = clocks // 2
    return np.array(decisions[keep:]), np.array(samples[3 * keep:])


def worst(corner, cell, lift, points=101):
    """Longest run of equal decisions and peak-to-peak error (V) over the load's fraction of a unit."""
    unit, delay, headroom = CORNERS[corner]
    runs, ripples = [], []
    for fraction in np.linspace(0.0, 1.0, points):
        decisions, samples = orbit(unit, delay, headroom, cell, lift, fraction)
        runs.append(longest_run(decisions))
        ripples.append(samples.max() - samples.min())
    runs = np.array(runs)
    return runs.max(), float(np.mean(runs > 2)), max(ripples)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", type=float, nargs="+", default=[1.78, 2.5, 3.44], help="cell weights in units")
    parser.add_argument("--feedback", type=float, nargs="+", default=[0.0, 0.45], help="INN lift after above, mV")
    args = parser.parse_args()
    print("| cell (units) | INN lift (mV) | corner | longest run | loads with runs over 2 | peak to peak (mV) |")
    print("|---|---|---|---|---|---|")
    for cell in args.cell:
        for lift in args.feedback:
            for corner in CORNERS:
                run, share, ripple = worst(corner, cell, 1e-3 * lift)
                print(f"| {cell:g} | {lift:g} | {corner} | {run} | {100 * share:.0f}% | {1e3 * ripple:.2f} |")


if __name__ == "__main__":
    main()
