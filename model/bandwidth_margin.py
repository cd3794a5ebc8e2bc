"""Both gears' bandwidth at every N and corner, drawn at the lowest detector noise of the corners."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402


def lowest_noise(params_by_file):
    """(file, noise in ps) of the least detector noise over the characterisation files."""
    if not params_by_file:
        raise runs.ModelError("no characterisation files to take the noise from")
    noises = {name: runs.detector_noise(params) for name, params in params_by_file.items()}
    name = min(noises, key=noises.get)
    return name, noises[name]


def worst_margins(bandwidths, limits):
    """[(corner, gear, worst MHz, margin MHz)] from {(corner, gear): {n: MHz}} and {gear: max}.

    A loop is widest where its bandwidth is highest, so the worst over N is the largest,
    and every N must have a figure.
    """
    rows = []
    for (corner, gear), per_n in bandwidths.items():
        if gear not in limits or not math.isfinite(limits[gear]):
            raise runs.ModelError(f"no limit for the {gear} gear")
        worst = runs.worst(per_n, runs.N_VALUES)
        rows.append((corner, gear, worst, limits[gear] - worst))
    return rows


def main(argv):
    if len(argv) < 3:
        print("usage: bandwidth_margin.py WORKDIR PARAMS...")
        return 2
    workdir = Path(argv[1])
    jobs = int(os.environ.get("MODEL_JOBS", "1"))
    params_by_file = {path: runs.load(path) for path in argv[2:]}
    source, noise_ps = lowest_noise(params_by_file)
    print(f"detector noise {noise_ps!r} ps, the lowest of the files, from {source}")
    limits = {gear: runs.limit_max(row) for gear, _, row in runs.GEAR_ROWS}

    runs_list = [(path, gear, n) for path in params_by_file for gear in limits for n in runs.N_VALUES]

    def one(job):
        path, gear, n = job
        params = params_by_file[path]
        folder = workdir / params["corner"]
        _, _, figures = runs.one_run(params, folder, gear, n, None, noise_ps)
        return (params["corner"], gear), n, runs.corner_3db(runs.tone_gains(figures))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(one, runs_list))
    bandwidths = {}
    for key, n, mhz in found:
        bandwidths.setdefault(key, {})[n] = mhz
    for (corner, gear), per_n in bandwidths.items():
        print(f"{corner} {gear} gear by N: " + ", ".join(f"{n}: {mhz:.2f}" for n, mhz in per_n.items()))
    for corner, gear, worst, margin in worst_margins(bandwidths, limits):
        print(f"{corner} {gear} gear: worst {worst:.2f} MHz, margin {margin:.2f} MHz to {limits[gear]:g} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except runs.ModelError as error:
        sys.exit(f"bandwidth_margin: {error}")
