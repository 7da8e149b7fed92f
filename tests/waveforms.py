import numpy as np


def uneven_time(stop, points=4001, seed=7):
    # ngspice steps are uneven, so every case runs on a jittered grid
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, points - 1)
    time = np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))
    time[-1] = stop
    return time


def write_waves(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def edge(time, at, low, high, rise=1e-9):
    """A stimulus that moves from low to high over rise, starting at at."""
    return low + (high - low) * np.clip((time - at) / rise, 0.0, 1.0)


def with_edge_points(time, *edges):
    """The grid with points added on each edge, as ngspice places breakpoints there."""
    extra = [point for at in edges for point in (at, at + 0.5e-9, at + 1e-9)]
    return np.unique(np.concatenate((time, extra)))
