"""Both gears' bandwidth at every N and corner, drawn at the lowest detector noise of the
corners (or each corner's own), from the cold start's code and from near either end of the
fine array."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

# Where the loop runs for a bandwidth: the code its cold start settles at, then near each
# end of the fine array, where a fine unit differs most from the one the logic measured
PLACES = ("start",) + runs.BANDWIDTH_ENDS


def lowest_noise(params_by_file):
    """(file, noise in ps) of the least detector noise over the characterisation files."""
    if not params_by_file:
        raise runs.ModelError("no characterisation files to take the noise from")
    noises = {name: runs.detector_noise(params) for name, params in params_by_file.items()}
    name = min(noises, key=noises.get)
    return name, noises[name]


def worst_margins(bandwidths, limits):
    """[(corner, gear, worst MHz, margin MHz, place)] from {(corner, gear, place): {n: MHz}} and
    {gear: max}, one row for each corner and gear in the order first met.

    A loop is widest where its bandwidth is highest, so the worst over N and places is the
    largest, and every N must have a figure.
    """
    rows = {}
    for (corner, gear, place), per_n in bandwidths.items():
        if gear not in limits or not math.isfinite(limits[gear]):
            raise runs.ModelError(f"no limit for the {gear} gear")
        worst = runs.worst(per_n, runs.N_VALUES)
        if (corner, gear) not in rows or worst > rows[corner, gear][2]:
            rows[corner, gear] = (corner, gear, worst, limits[gear] - worst, place)
    return list(rows.values())


def run_noises(params_by_file, own):
    """{file: detector noise in ps} that each file's runs draw: its own, or the lowest of all."""
    if own:
        return {name: runs.detector_noise(params) for name, params in params_by_file.items()}
    _, noise_ps = lowest_noise(params_by_file)
    return dict.fromkeys(params_by_file, noise_ps)


def main(argv):
    own = len(argv) > 1 and argv[1] == "--own-noise"
    argv = [argv[0]] + argv[1 + own:]
    if len(argv) < 3:
        print("usage: bandwidth_margin.py [--own-noise] WORKDIR PARAMS...")
        return 2
    workdir = Path(argv[1])
    jobs = int(os.environ.get("MODEL_JOBS", "1"))
    params_by_file = {path: runs.load(path) for path in argv[2:]}
    noises = run_noises(params_by_file, own)
    for path, noise_ps in noises.items():
        print(f"{params_by_file[path]['corner']}: detector noise {noise_ps!r} ps"
              + ("" if own else f", the lowest of the files, from {lowest_noise(params_by_file)[0]}")
              + f"; tone {runs.tone_amplitude(noise_ps):.4f} ps; mean transfer of {runs.BANDWIDTH_SEEDS} seeds")
    limits = {gear: runs.limit_max(row) for gear, _, row in runs.GEAR_ROWS}

    runs_list = [(path, gear, place, n, seed) for path in params_by_file for gear in limits for place in PLACES
                 for n in runs.N_VALUES for seed in range(runs.BANDWIDTH_SEEDS)]

    def one(job):
        path, gear, place, n, seed = job
        params = params_by_file[path]
        end = None if place == "start" else place
        output = runs.bandwidth_run(params, workdir / params["corner"], gear, n, seed, None, noises[path], end)
        return (params["corner"], gear, place, n), output

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(one, runs_list))
    outputs = {}
    for key, output in found:
        outputs.setdefault(key, []).append(output)
    bandwidths = {}
    for (corner, gear, place, n), seeds in outputs.items():
        bandwidths.setdefault((corner, gear, place), {})[n] = runs.bandwidth_mhz(seeds)
        band, code, measured, own = seeds[0]["tone_from"][0]
        print(f"{corner} {gear} gear at {place}, N = {n}: {bandwidths[corner, gear, place][n]:.2f} MHz "
              f"(band {band}, code {code}, SCALE {measured} measured, {float(own):.1f} the plant's own there)")
    for corner, gear, worst, margin, place in worst_margins(bandwidths, limits):
        print(f"{corner} {gear} gear: worst {worst:.2f} MHz at {place}, margin {margin:.2f} MHz to {limits[gear]:g} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except runs.ModelError as error:
        sys.exit(f"bandwidth_margin: {error}")
