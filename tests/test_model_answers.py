import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ANSWERS = CASES / "params_answers.txt"
SOURCES = [*(ROOT / "rtl" / name for name in ("havrik_pkg.sv", "havrik_next.sv", "havrik_logic.sv")),
           CASES / "model_probe_tb.sv", ROOT / "model" / "havrik_model.sv", ROOT / "model" / "havrik_plant.sv"]

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise as char  # noqa: E402
import runs  # noqa: E402

N = 25
# The model rounds each DCO period to 1 fs, so N periods may be off by N/2 fs and the
# difference of two such intervals by N fs
ROUNDING_PS = N * 1e-3


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    image = tmp_path_factory.mktemp("probe") / "probe.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_probe_tb", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image


def run_probe(image, params, *args):
    done = subprocess.run(["vvp", "-n", str(image), "+mode=bench", f"+params={params}", f"+n={N}", "+noise_ps=0",
                           *args], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "FATAL" not in output, output
    figures = runs.parse_output(done.stdout)
    assert runs.scalar(figures, "probe_done", int) == 1, output
    return figures


# DCO period with the prop loads

@pytest.mark.parametrize("band, fine, pol", [(6, 95, 0), (6, 95, 1), (20, 10, 0)])
def test_prop_loads_move_the_period_by_the_files_steps(probe, band, fine, pol):
    params = runs.load(ANSWERS)
    figures = run_probe(probe, ANSWERS, "+probe=period", f"+probe_band={band}", f"+probe_fine={fine}",
                        f"+probe_pol={pol}")
    rows = figures["interval"]
    assert [int(row[0]) for row in rows] == list(range(8))
    bare = runs.period_ps(params, band, fine, pol=pol)
    # pol 1 runs half the file's pol step slower than the mean of both, pol 0 half faster
    assert bare - runs.period_ps(params, band, fine) == pytest.approx((pol - 0.5) * params["pol_step_ps"])
    for code, interval, period in ((int(row[0]), float(row[1]), float(row[2])) for row in rows):
        load = sum(params[f"prop_step_ps.{bit}"] for bit in range(3) if code >> bit & 1)
        assert period == pytest.approx(bare + load, abs=1e-5), f"prop code {code}"
        assert interval == pytest.approx(N * (bare + load), abs=ROUNDING_PS), f"prop code {code}"
        assert interval - float(rows[0][1]) == pytest.approx(N * load, abs=ROUNDING_PS), f"prop code {code}"


# Detector flip

def answer_file(tmp_path, offset):
    if offset is None:
        return ANSWERS
    return runs.write_params(dict(runs.load(ANSWERS), bbpd_offset_ps=offset), tmp_path)


@pytest.mark.parametrize("offset", [None, 0.85])
def test_detector_flips_at_the_files_offset_with_its_sign(probe, tmp_path, offset):
    path = answer_file(tmp_path, offset)
    params = runs.load(path)
    offset = params["bbpd_offset_ps"]
    distances = [3.0, -3.0, 0.5, -0.5, 0.2, -0.2, 0.05, -0.05, 0.01, -0.01]
    figures = run_probe(probe, path, "+probe=detector",
                        *(f"+phase{k}={offset + distance:.5f}" for k, distance in enumerate(distances)))
    rows = figures["decision"]
    assert len(rows) == len(distances)
    phases = [float(row[0]) for row in rows]
    decided = [int(row[1]) for row in rows]
    assert phases == pytest.approx([offset + distance for distance in distances], abs=1e-3)
    # early (1) when fb leads the reference by more than the offset
    assert decided == [int(distance > 0) for distance in distances]
    flip, bracket = char.decision_flip(phases, decided)
    assert bracket == pytest.approx(0.02, abs=2e-3)
    assert flip == pytest.approx(offset, abs=1e-3)
    # every decision differs from the one before, so early moves tcq after each reference rise
    assert [float(row[2]) for row in rows] == pytest.approx([params["bbpd_tcq_ps"]] * len(rows), abs=1e-3)


def test_probe_without_a_file_fails(probe, tmp_path):
    done = subprocess.run(["vvp", "-n", str(probe), "+mode=bench", f"+params={tmp_path / 'none.txt'}",
                           "+probe=period"], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 or "probe_done" not in done.stdout
