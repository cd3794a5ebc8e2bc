import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import runs  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_params_example.txt"


# Characterisation file

def test_example_loads():
    params = runs.load(EXAMPLE)
    assert params["corner"] == "tt"
    assert params["dco_fast_ps.0"] == pytest.approx(106.5)
    assert params["first_modulus"] == 23
    assert all(key in params for key in runs.KEYS)


def edited(tmp_path, change):
    lines = EXAMPLE.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("dco_slow_ps.31 ")], "missing"),
    (lambda lines: [line for line in lines if not line.startswith("bbpd_tcq_ps")], "missing"),
    (lambda lines: [line for line in lines if not line.startswith("corner")], "missing"),
    (lambda lines: [line for line in lines if not line.startswith("pushing_mhz_per_mv")], "missing"),
    (lambda lines: [line for line in lines if not line.startswith("sag_ppm")], "missing"),
    (lambda lines: lines + ["div_delay_ps = 12.0"], "twice"),
    (lambda lines: lines + ["div_delay_ps 12.0"], "garbled"),
    (lambda lines: [line.replace("tcr_delay_ps = 250.0", "tcr_delay_ps = 250 ps") for line in lines], "number"),
    (lambda lines: [line.replace("start_ps.1 = 250.0", "start_ps.1 = nan") for line in lines], "finite"),
    (lambda lines: [], "missing"),
    (lambda lines: [line for line in lines if not line.startswith("detector_noise_ps")], "missing"),
    (lambda lines: [line.replace("detector_noise_ps = 1.0392", "detector_noise_ps = 0") for line in lines],
     "not a noise"),
    (lambda lines: [line.replace("detector_noise_ps = 1.0392", "detector_noise_ps = -1.0392") for line in lines],
     "not a noise"),
    (lambda lines: [line.replace("detector_noise_ps = 1.0392", "detector_noise_ps = inf") for line in lines],
     "finite"),
    (lambda lines: [line.replace("detector_noise_ps = 1.0392", "detector_noise_ps = 1.04 ps") for line in lines],
     "number"),
])
def test_bad_files_fail(tmp_path, change, message):
    with pytest.raises(runs.ModelError, match=message):
        runs.load(edited(tmp_path, change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.load(tmp_path / "none.txt")


def test_written_file_reads_back(tmp_path):
    params = runs.load(EXAMPLE)
    assert runs.load(runs.write_params(params, tmp_path)) == params


def test_loop_file_without_drift_loads_and_writes_without_it(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if line.split(" =")[0] not in runs.DRIFT_KEYS])
    with pytest.raises(runs.ModelError, match="temp_c"):
        runs.load(path)
    params = runs.load(path, drift=False)
    written = runs.write_params(params, tmp_path / "written")
    assert not any(key in written.read_text() for key in runs.DRIFT_KEYS)
    assert runs.load(written, drift=False) == params
    with pytest.raises(KeyError):
        runs.write_params({key: value for key, value in params.items() if key != "fine_step_ps"}, tmp_path)


# Bow of the fine array

def bowed(first_period=142.0, band=3, fine=63):
    params = {f"dco_fast_ps.{k}": 100.0 + 10.0 * k for k in range(32)}
    params.update({f"dco_slow_ps.{k}": 120.0 + 10.0 * k for k in range(32)})
    params.update(first_period_ps=first_period, pol_step_ps=0.0, preset_band=band, preset_fine=fine)
    return on_curve(params)


def on_curve(params, offsets=(-12, -8, -4, -2, 0, 2, 4, 8, 12)):
    """The fine curve measured on the bowed line around the preset code, so it corrects nothing."""
    band, fine = int(params["preset_band"]), int(params["preset_fine"])
    if not 1 <= fine <= 126 or not 0 <= band < 32:
        return params
    middle = min(max(fine, 13), 114)
    params["curve_band"] = band
    for index, offset in enumerate(offsets):
        params[f"curve_fine.{index}"] = middle + offset
        params[f"curve_ps.{index}"] = (runs.bowed_ps(params, band, middle + offset, runs.bow(params))
                                       + params["pol_step_ps"] / 2)
    return params


def test_bow_known_answer():
    # band 3 runs 130 to 150 ps, so near mid-array x (1 - x) is close to 1/4 of the 20 ps span
    line = 130.0 + 20.0 * 63 / 127
    params = bowed(first_period=line + 1.0)
    assert runs.bow(params) == pytest.approx(0.2, rel=1e-3)
    assert runs.period_ps(params, 3, 63) == pytest.approx(line + 1.0)
    assert runs.period_ps(params, 7, 63) == pytest.approx(line + 40.0 + 1.0)
    params = bowed(first_period=line - 1.0)
    assert runs.bow(params) == pytest.approx(-0.2, rel=1e-3)
    assert runs.period_ps(params, 3, 63) == pytest.approx(line - 1.0)


def test_bow_fits_the_preset_code():
    params = bowed(first_period=136.0, fine=31)
    assert runs.period_ps(params, 3, 31) == pytest.approx(136.0)
    assert runs.period_ps(params, 3, 96) > 130.0 + 20.0 * 96 / 127


@pytest.mark.parametrize("band", [0, 3, 31])
def test_bow_is_zero_at_both_ends(band):
    params = bowed(first_period=142.0)
    assert runs.period_ps(params, band, 0) == pytest.approx(params[f"dco_fast_ps.{band}"])
    assert runs.period_ps(params, band, 127) == pytest.approx(params[f"dco_slow_ps.{band}"])


def test_bow_and_curve_at_typical():
    params = runs.load(ROOT / "tests" / "cases" / "params_tt.txt")
    band, fine = int(params["preset_band"]), params["preset_fine"]
    assert runs.bowed_ps(params, band, fine, runs.bow(params)) == pytest.approx(params["first_period_ps"])
    # the parabola stays within 12 fs of each restart at pol 1, and pol 0 runs pol_step_ps faster
    for index in range(9):
        code = params[f"curve_fine.{index}"]
        assert runs.period_ps(params, band, code, pol=1) == pytest.approx(params[f"curve_ps.{index}"], abs=0.012)
        assert runs.period_ps(params, band, code, pol=1) - runs.period_ps(params, band, code, pol=0) == \
            pytest.approx(params["pol_step_ps"])


@pytest.mark.parametrize("change", [{"preset_fine": 0}, {"preset_fine": 127}, {"preset_fine": 40.5},
                                    {"preset_band": 32}, {"preset_band": -1}])
def test_bow_refuses_a_code_off_the_array(change):
    with pytest.raises(runs.ModelError, match="preset"):
        runs.bow(dict(bowed(), **change))


@pytest.mark.parametrize("key", ["preset_band", "preset_fine"])
def test_missing_preset_key_fails(tmp_path, key):
    with pytest.raises(runs.ModelError, match=key):
        runs.load(edited(tmp_path, lambda lines: [line for line in lines if not line.startswith(key)]))
    params = bowed()
    del params[key]
    with pytest.raises(KeyError):
        runs.bow(params)


# Model output

def test_parse_output():
    figures = runs.parse_output("n = 25\nASSERT 1.0 ns: code changed\ntone = 2.0 0.98 0 -3.0\ntone = 4.0 0.9 0 -8.0\n"
                                "noise\nassert_failures = 1\n")
    assert figures["n"] == [["25"]]
    assert figures["tone"] == [["2.0", "0.98", "0", "-3.0"], ["4.0", "0.9", "0", "-8.0"]]
    assert len(figures["assert"]) == 1
    assert runs.scalar(figures, "assert_failures", int) == 1
    with pytest.raises(runs.ModelError):
        runs.scalar(figures, "tone")
    with pytest.raises(runs.ModelError):
        runs.scalar(figures, "coldstart_ns")


def test_garbled_scalar_fails():
    with pytest.raises(runs.ModelError):
        runs.scalar(runs.parse_output("coldstart_ns = fast\n"), "coldstart_ns")


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "MODEL", tmp_path / "none.vvp")
    with pytest.raises(runs.ModelError, match="make model"):
        runs.run_model(runs.load(EXAMPLE), tmp_path, "cold", [])


# Worst pick

def test_worst_known_answer():
    assert runs.worst({20: 1.2, 21: 2.4, 22: 0.6}) == 2.4


@pytest.mark.parametrize("values", [{20: 1.0, 21: 3.0}, {20: 3.0, 21: 1.0}])
def test_worst_either_order(values):
    assert runs.worst(values, [20, 21]) == 3.0


@pytest.mark.parametrize("values", [{}, {20: 1.0}, {20: 1.0, 21: float("nan")}, {20: 1.0, 21: None},
                                    {20: 1.0, 21: -1.0}])
def test_worst_refuses_gaps(values):
    with pytest.raises(runs.ModelError):
        runs.worst(values, [20, 21])


# Lock times

def test_lock_time():
    assert runs.lock_time_ns(runs.parse_output("coldstart_ns = 1234.5\n"), "coldstart_ns", 8000.0) == 1234.5
    # no lock: the whole wait stands as the figure, so the row still fails on its limit
    assert runs.lock_time_ns(runs.parse_output("coldstart_ns = -1\n"), "coldstart_ns", 8000.0) == 8000.0


@pytest.mark.parametrize("text", ["coldstart_ns = 9000.0\n", "coldstart_ns = -2\n", "coldstart_ns = 0\n",
                                  "coldstart_ns = nan\n", "coldstart_ns = soon\n", ""])
def test_lock_time_refuses_bad_values(text):
    with pytest.raises(runs.ModelError):
        runs.lock_time_ns(runs.parse_output(text), "coldstart_ns", 8000.0)


def relock_rows(*rows, conditions="0.000 0.0 4 60 sweep"):
    """Relock rows from (index, target, time, step) with the same conditions after each."""
    return "".join(f"relock = {' '.join(str(field) for field in row)} {conditions}\n" for row in rows)


def test_relock_times():
    text = relock_rows((0, -80.0, 150.0, -1200.0), (1, 0.0, 212.5, 300.0), (2, 80.0, 98.0, 2400.0))
    assert runs.relock_times(runs.parse_output(text), 2000.0) == [150.0, 212.5, 98.0]
    assert max(runs.relock_times(runs.parse_output(text), 2000.0)) == 212.5


def test_relock_on_the_last_edge():
    # the wake shifted the reference 73 ps, so a lock on the 500th edge reads 2000.07 ns
    text = relock_rows((0, -73.3, 2000.1, -1200.0), (1, 0.0, 212.5, 300.0))
    assert runs.relock_times(runs.parse_output(text), 2000.0) == [2000.1, 212.5]
    with pytest.raises(runs.ModelError):
        runs.relock_times(runs.parse_output(relock_rows((0, -73.3, 2000.3, -1200.0))), 2000.0)


def test_relock_error_range_both_orders():
    rows = [relock_rows((0, -80.0, 150.0, -1200.0)), relock_rows((1, 0.0, 212.5, 2400.0))]
    for text in ("".join(rows), "".join(reversed(rows))):
        assert runs.relock_error_range(runs.parse_output(text)) == (-1200.0, 2400.0)


@pytest.mark.parametrize("text", ["", "relock = 0 0.0 150.0\n", relock_rows((0, 0.0, 150.0, "warm")),
                                  relock_rows((0, 0.0, 150.0, "nan"))])
def test_relock_error_range_refuses_bad_rows(text):
    with pytest.raises(runs.ModelError):
        runs.relock_error_range(runs.parse_output(text))


def test_relock_without_lock_counts_the_wait():
    text = relock_rows((0, -80.0, 150.0, 10.0), (1, 0.0, -1.0, -10.0))
    assert runs.relock_times(runs.parse_output(text), 2000.0) == [150.0, 2000.0]


@pytest.mark.parametrize("text", ["", relock_rows((1, 0.0, 150.0, 0.0)), "relock = 0 150.0 0.0\n",
                                  "relock = 0 0.0 150.0 0.0\n", relock_rows((0, 0.0, 2500.0, 0.0)),
                                  relock_rows((0, 0.0, -3.0, 0.0)), relock_rows((0, 0.0, "late", 0.0)),
                                  relock_rows((0, 0.0, 150.0, 0.0), conditions="0.000 0.0 4 60 nap"),
                                  relock_rows((0, 0.0, 150.0, 0.0), conditions="0.000 0.0 4 sweep")])
def test_relock_refuses_bad_rows(text):
    with pytest.raises(runs.ModelError):
        runs.relock_times(runs.parse_output(text), 2000.0)


# Relock coverage: tempco -1200 ppm/C and a sag of 1000 ppm ask for -2400 (2 C warmer, no
# sag) to +3400 ppm (2 C cooler, the full sag)
COVERED = [["0", "0.0", "150.0", "300.0", "-0.250", "0.0", "4", "60", "sweep"],
           ["1", "10.0", "190.0", "3400.0", "-2.000", "1000.0", "4", "61", "pair"],
           ["2", "-10.0", "180.0", "-2400.0", "2.000", "0.0", "4", "58", "pair"],
           ["3", "0.0", "380.0", "3400.0", "-2.000", "1000.0", "3", "123", "end"],
           ["4", "0.0", "320.0", "-2400.0", "2.000", "0.0", "5", "4", "end"]]


def test_relock_coverage_known_answer():
    assert runs.relock_coverage({20: COVERED, 26: COVERED}, -1200.0, 1000.0) == (-2400.0, 3400.0)
    # a positive tempco makes the warmer wake the faster one
    warm_fast = [row[:4] + [f"{-float(row[4]):.3f}"] + row[5:] for row in COVERED]
    assert runs.relock_coverage({20: warm_fast}, 1200.0, 1000.0) == (-2400.0, 3400.0)
    with pytest.raises(runs.ModelError):
        runs.relock_coverage({20: warm_fast}, -1200.0, 1000.0)


def test_relock_coverage_takes_a_negative_sag():
    # a DCO slower after standby: each wake's sag lies between the measured -100 ppm and none
    slower = [row[:3] + ["2300.0", row[4], "-100.0"] + row[6:] if row[5] == "1000.0" else row for row in COVERED]
    assert runs.relock_coverage({20: slower}, -1200.0, -100.0) == (-2400.0, 2300.0)
    half = changed(1, 5, "-50.0", changed(1, 3, "2350.0", slower))
    assert runs.relock_coverage({20: half}, -1200.0, -100.0) == (-2400.0, 2350.0)
    with pytest.raises(runs.ModelError):
        runs.relock_coverage({20: changed(1, 5, "50.0", changed(1, 3, "2450.0", half))}, -1200.0, -100.0)
    with pytest.raises(runs.ModelError):
        runs.relock_coverage({20: slower}, -1200.0, 1000.0)


def changed(index, field, value, rows=COVERED):
    return [row[:field] + [value] + row[field + 1:] if k == index else row for k, row in enumerate(rows)]


@pytest.mark.parametrize("rows", [
    changed(1, 3, "3000.0"),                                   # step short of the cooler pair's
    changed(2, 4, "1.667", changed(2, 3, "-2000.4")),          # a warming of 1.67 C
    changed(1, 4, "-1.667", changed(1, 3, "3000.4")),        # a cooling of 1.67 C
    changed(1, 3, "2400.0"),                                   # step not the row's own
    changed(0, 4, "-2.500"),                                   # temperature step past 2 C
    changed(0, 5, "1200.0"),                                   # sag past sag_ppm
    [row for row in COVERED if row[-1] != "end"],              # no wake from the array's ends
    [row for row in COVERED if row[-1] != "pair"],             # no worst pairs
    changed(0, 5, "warm"),
    []])
def test_relock_coverage_refuses_a_sweep_short_of_what_was_asked(rows):
    with pytest.raises(runs.ModelError):
        runs.relock_coverage({20: COVERED, 23: rows}, -1200.0, 1000.0)


@pytest.mark.parametrize("first, second", [(20, 26), (26, 20)])
def test_relock_worst_names_the_slowest_wake(first, second):
    slow = changed(3, 2, "-1")
    found = runs.relock_worst({first: COVERED, second: slow}, 2000.0)
    assert found["n"] == second and found["relock_ns"] == 2000.0
    assert (found["temp_step_c"], found["sag_ppm"], found["band"], found["fine"], found["kind"]) == (
        -2.0, 1000.0, 3, 123, "end")
    assert found["step_ppm"] == 3400.0
    assert runs.relock_worst({first: COVERED}, 2000.0)["fine"] == 123


# Figures of a whole set of runs

def supply_output(limit_mv, runs_count=runs.SUPPLY_RUNS, failures=0):
    """A supply search's output whose probes hold below limit_mv."""
    levels = [(index + 1) / (runs_count + 1) for index in range(runs_count)]
    rows = "".join(f"probe = {level} {int(level < limit_mv)} {4.0 if level < limit_mv else 9.0}\n"
                   for level in levels)
    return runs.parse_output(rows + f"assert_failures = {failures}\n")


def ramp_output(hops=3, hop_error=2000.0, error=2000.0, drift=30, unlocked=400, cycles=125000):
    return runs.parse_output(f"ramp_hops = {hops}\nramp_hop_error_ps = {hop_error}\nramp_error_ps = {error}\n"
                             f"ramp_unlocked_cycles = {unlocked}\nramp_cycles = {cycles}\n"
                             f"assert_drift = {drift}\nassert_failures = {drift}\n")


def run_outputs(cold=None, relock=None, ramp=None, step=None, ripple=None):
    """Parsed outputs of every run; cold and relock override the lock times at one N, ramp the
    ramp's outputs, and step and ripple the supply limits."""
    cold, relock, ramp, step, ripple = cold or {}, relock or {}, ramp or {}, step or {}, ripple or {}
    tones = "".join(f"tone = {f} {1.0 / math.sqrt(1.0 + (f / 12.0) ** 2):.4f} 0 0.0\n" for f in runs.TONE_MHZ)
    figures = {}
    for n in runs.N_VALUES:
        figures["cold", n] = runs.parse_output(f"coldstart_ns = {cold.get(n, 1200.0)}\nassert_failures = 0\n")
        rows = "".join(f"relock = {k} 0.0 {relock.get(n, 180.0) if k == 1 else 150.0} {(k - 1) * 2000.0 + n} "
                       f"{-(k - 1) * 1.5:.3f} {n}.0 4 {60 + k} {'sweep' if k < 2 else 'end'}\n"
                       for k in range(3))
        figures["relock", n] = runs.parse_output(rows + "locked_longest_run = 9\nlocked_largest_sum = 8\n"
                                                 "locked_cycles_lost = 0\nassert_failures = 1\n")
        for kind in ("high", "low"):
            figures[kind, n] = [runs.parse_output(tones + "assert_failures = 0\n")] * runs.BANDWIDTH_SEEDS
    for n in runs.DRIFT_N:
        figures["ramp", n] = ramp.get(n, ramp_output())
        figures["supply_step", n] = supply_output(step.get(n, 0.5))
        figures["ripple", n] = supply_output(ripple.get(n, 0.5))
    return figures


def test_assemble_known_answer():
    result = runs.assemble(run_outputs(cold={22: 2500.0}, relock={25: 240.0}))
    assert result["coldstart_us"] == pytest.approx(2.5)
    assert result["relock_ns"] == 240.0
    assert result["bw_high_mhz"] == pytest.approx(12.0, rel=0.08)
    assert result["assert_failures"] == 7 + 30 * len(runs.DRIFT_N)
    assert result["ramp_drift_failures"] == 30 * len(runs.DRIFT_N)
    assert result["cold_unlocked"] == result["relock_unlocked"] == 0
    # steps of k - 1 times 2000 ppm plus N: the extremes come from N = 20 and 26
    assert result["relock_step_low_ppm"] == -2000.0 + 20
    assert result["relock_step_high_ppm"] == 2000.0 + 26


def test_assemble_reports_an_unlocked_run_as_its_wait():
    result = runs.assemble(run_outputs(cold={20: -1}, relock={26: -1}))
    assert result["coldstart_us"] == pytest.approx(runs.COLD_CYCLES / runs.REF_MHZ)
    assert result["relock_ns"] == pytest.approx(runs.RELOCK_CYCLES * 1e3 / runs.REF_MHZ)
    assert result["cold_unlocked"] == 1
    assert result["relock_unlocked"] == 1


@pytest.mark.parametrize("late, early", [(20, 26), (26, 20)])
def test_assemble_picks_the_worst_either_way(late, early):
    result = runs.assemble(run_outputs(cold={late: 2900.0, early: 900.0}, relock={late: 300.0, early: 100.0}))
    assert result["coldstart_us"] == pytest.approx(2.9)
    assert result["relock_ns"] == 300.0


def test_assemble_drift_known_answer():
    first, last = runs.DRIFT_N[0], runs.DRIFT_N[-1]
    result = runs.assemble(run_outputs(ramp={first: ramp_output(hops=5, hop_error=12.5, error=14.0, drift=0)},
                                       step={last: 0.3}, ripple={first: 0.2}))
    assert result["ramp_hops"] == 5
    assert result["ramp_hop_error_ps"] == 2000.0
    assert result["ramp_error_ps"] == 2000.0
    # probes at 1/9 .. 8/9 mV, so a limit of 0.3 mV holds up to 2/9 and 0.5 up to 4/9
    assert result["supply_step_mv"] == pytest.approx(2 / 9)
    assert result["supply_ripple_mv"] == pytest.approx(1 / 9)
    assert result["per_n"]["ramp_hops"][first] == 5
    assert result["assert_failures"] == 7 + 30 * (len(runs.DRIFT_N) - 1)


@pytest.mark.parametrize("low, high", [(runs.DRIFT_N[0], runs.DRIFT_N[-1]), (runs.DRIFT_N[-1], runs.DRIFT_N[0])])
def test_assemble_picks_the_worst_drift_either_way(low, high):
    quiet = ramp_output(hops=1, hop_error=3.0, error=6.0, drift=0)
    busy = ramp_output(hops=4, hop_error=9.0, error=11.0, drift=0)
    ramp = dict.fromkeys(runs.DRIFT_N, quiet)
    ramp[high] = busy
    result = runs.assemble(run_outputs(ramp=ramp, step={low: 0.5, high: 0.2}, ripple={low: 0.2, high: 0.5}))
    assert (result["ramp_hops"], result["ramp_hop_error_ps"], result["ramp_error_ps"]) == (4, 9.0, 11.0)
    # the supply figures are the smallest over N
    assert result["supply_step_mv"] == pytest.approx(1 / 9)
    assert result["supply_ripple_mv"] == pytest.approx(1 / 9)


@pytest.mark.parametrize("damage", [
    lambda figures: figures.pop(("ramp", runs.DRIFT_N[0])),
    lambda figures: figures["ramp", runs.DRIFT_N[-1]].pop("ramp_hop_error_ps"),
    lambda figures: figures["ramp", runs.DRIFT_N[-1]].update(ramp_hops=[["many"]]),
    lambda figures: figures["supply_step", runs.DRIFT_N[0]]["probe"].pop(),
    lambda figures: figures["ripple", runs.DRIFT_N[0]].pop("assert_failures"),
])
def test_assemble_refuses_missing_drift_output(damage):
    figures = run_outputs()
    damage(figures)
    with pytest.raises(runs.ModelError):
        runs.assemble(figures)


@pytest.mark.parametrize("damage", [
    lambda figures: figures.pop(("cold", 23)),
    lambda figures: figures["relock", 21].pop("relock"),
    lambda figures: figures["high", 24][2].pop("assert_failures"),
    lambda figures: figures.update({("low", 22): figures["low", 22][0]}),
    lambda figures: figures.update({("low", 22): []}),
    lambda figures: figures["cold", 20].update(coldstart_ns=[["quick"]]),
])
def test_assemble_refuses_missing_output(damage):
    figures = run_outputs()
    damage(figures)
    with pytest.raises(runs.ModelError):
        runs.assemble(figures)


# -3 dB point

def first_order(corner_mhz, frequencies=runs.TONE_MHZ):
    return [(f, 1.0 / math.sqrt(1.0 + (f / corner_mhz) ** 2)) for f in frequencies]


@pytest.mark.parametrize("corner", [5.0, 10.0, 20.0])
def test_corner_of_a_first_order_response(corner):
    assert runs.corner_3db(first_order(corner)) == pytest.approx(corner, rel=0.06)


def test_corner_ignores_order_and_finds_first_crossing():
    tones = [(2.0, 1.0), (4.0, 1.2), (8.0, 1.1), (16.0, 0.5), (32.0, 0.8), (64.0, 0.2)]
    expected = math.exp(math.log(8.0) + (1.1 - 1 / math.sqrt(2)) / 0.6 * math.log(2.0))
    assert runs.corner_3db(tones) == pytest.approx(expected)
    assert runs.corner_3db(list(reversed(tones))) == pytest.approx(expected)


@pytest.mark.parametrize("tones", [
    [(2.0, 0.5), (50.0, 0.1)],                      # already below
    [(2.0, 1.0)],
    [(2.0, 1.0), (2.0, 0.5)],
    [(2.0, 1.0), (4.0, float("nan"))],
])
def test_corner_refuses(tones):
    with pytest.raises(runs.ModelError):
        runs.corner_3db(tones)


def test_tone_rows():
    figures = runs.parse_output("tone = 2.0 0.99 0 -5.0\ntone = 4.0 0.95 0 -10.0\n")
    assert runs.tone_gains(figures) == [(2.0, 0.99), (4.0, 0.95)]
    with pytest.raises(runs.ModelError, match="slipped"):
        runs.tone_gains(runs.parse_output("tone = 2.0 0.99 3 -5.0\n"))
    with pytest.raises(runs.ModelError):
        runs.tone_gains(runs.parse_output("tone = 2.0 0.99 0\n"))
    with pytest.raises(runs.ModelError):
        runs.tone_gains(runs.parse_output("tone = 2.0 0.99 0 east\n"))
    with pytest.raises(runs.ModelError):
        runs.tone_gains(runs.parse_output(""))


def test_tone_bins_sit_on_the_window_grid():
    assert runs.tone_bins([2.0, 50.0]) == [16, 410]


# Drift figures

def test_ramp_figures():
    figures = runs.ramp_figures(ramp_output(hops=2, hop_error=6.5, error=7.25, unlocked=130))
    assert figures == {"ramp_hops": 2, "ramp_hop_error_ps": 6.5, "ramp_error_ps": 7.25, "ramp_unlocked_cycles": 130}
    assert runs.ramp_figures(ramp_output(hops=0, hop_error=0.0, error=5.0))["ramp_hop_error_ps"] == 0.0


@pytest.mark.parametrize("text", [
    "ramp_hops = 2\nramp_hop_error_ps = 6.5\n",
    "ramp_hops = two\nramp_hop_error_ps = 6.5\nramp_error_ps = 7.0\n",
    "ramp_hops = -1\nramp_hop_error_ps = 6.5\nramp_error_ps = 7.0\n",
    "ramp_hops = 2\nramp_hop_error_ps = nan\nramp_error_ps = 7.0\n",
    "ramp_hops = 2\nramp_hop_error_ps = 8.0\nramp_error_ps = 7.0\n",
    "ramp_hops = 2\nramp_hops = 2\nramp_hop_error_ps = 6.5\nramp_error_ps = 7.0\n",
    "ramp_hops = 2\nramp_hop_error_ps = 6.5\nramp_error_ps = 7.0\nramp_unlocked_cycles = 9\nramp_cycles = 8\n",
])
def test_ramp_figures_refuse_garbled_output(text):
    with pytest.raises(runs.ModelError):
        runs.ramp_figures(runs.parse_output(text))


@pytest.mark.parametrize("threshold, expected", [(0.37, 94 / 256), (2.0, 255 / 256), (0.001, 0.0)])
def test_bisect_known_answer(threshold, expected):
    tried = []

    def holds(level):
        tried.append(level)
        return level <= threshold

    assert runs.bisect(holds, 0.0, 1.0, 8) == expected
    assert len(tried) == 8 and tried[0] == 0.5
    assert 1.0 not in tried


def test_bisect_over_another_range():
    assert runs.bisect(lambda level: level < 3.3, 2.0, 4.0, 3) == 3.25


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 0), (1.0, 1.0, 4), (1.0, 0.0, 4)])
def test_bisect_refuses_an_empty_search(low, high, count):
    with pytest.raises(runs.ModelError):
        runs.bisect(lambda level: True, low, high, count)


def test_supply_limit():
    assert runs.supply_limit(supply_output(0.5)) == pytest.approx(4 / 9)
    assert runs.supply_limit(supply_output(0.05)) == 0.0
    # a probe that held above one that failed still counts
    text = "probe = 0.5 0\nprobe = 0.25 1\nprobe = 0.375 0\nprobe = 0.3125 1\n".replace(" 0\n", " 0 9.1\n")
    text = text.replace(" 1\n", " 1 5.2\n")
    assert runs.supply_limit(runs.parse_output(text), runs=4) == 0.3125


@pytest.mark.parametrize("text", [
    "",
    "probe = 0.5 1 4.0\n",
    "probe = 0.5 1\nprobe = 0.25 1 4.0\n",
    "probe = 0.5 yes 4.0\nprobe = 0.25 1 4.0\n",
    "probe = half 1 4.0\nprobe = 0.25 1 4.0\n",
    "probe = 0.5 1 nan\nprobe = 0.25 1 4.0\n",
    "probe = -0.5 1 4.0\nprobe = 0.25 1 4.0\n",
])
def test_supply_limit_refuses_garbled_probes(text):
    with pytest.raises(runs.ModelError):
        runs.supply_limit(runs.parse_output(text), runs=2)


@pytest.mark.parametrize("values", [{20: 0.2, 26: 0.4}, {20: 0.4, 26: 0.2}])
def test_smallest_either_order(values):
    assert runs.smallest(values, [20, 26]) == 0.2


@pytest.mark.parametrize("values", [{}, {20: 0.2}, {20: 0.2, 26: float("nan")}, {20: 0.2, 26: -0.1}])
def test_smallest_refuses_gaps(values):
    with pytest.raises(runs.ModelError):
        runs.smallest(values, [20, 26])


@pytest.mark.parametrize("kind", ["supply_step", "ripple"])
def test_supply_search_with_a_stub_model(monkeypatch, tmp_path, kind):
    calls = []

    def stub(params, workdir, name, arguments):
        level = float(next(argument for argument in arguments if argument.startswith("+supply_mv="))[11:])
        calls.append((name, arguments))
        held = level < 0.137
        return runs.parse_output(f"supply_error_ps = {5.0 if held else 20.0}\nsupply_held = {int(held)}\n"
                                 f"assert_failures = {len(calls) % 2}\n")

    monkeypatch.setattr(runs, "run_model", stub)
    output = runs.supply_search({"detector_noise_ps": 0.654}, tmp_path, kind, 23)
    assert len(calls) == runs.SUPPLY_RUNS
    assert len({name for name, _ in calls}) == runs.SUPPLY_RUNS
    assert all(f"+mode={kind}" in arguments and f"+seed={runs.SUPPLY_SEED + 23}" in arguments
               for _, arguments in calls)
    step = runs.SUPPLY_RANGE_MV / 2 ** runs.SUPPLY_RUNS
    assert runs.supply_limit(output) == pytest.approx(math.floor(0.137 / step) * step)
    assert runs.scalar(output, "assert_failures", int) == runs.SUPPLY_RUNS // 2


def test_supply_search_refuses_a_garbled_probe(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "run_model", lambda *args: runs.parse_output("supply_error_ps = 5.0\n"
                                                                          "assert_failures = 0\n"))
    with pytest.raises(runs.ModelError, match="supply_held"):
        runs.supply_search({"detector_noise_ps": 0.654}, tmp_path, "ripple", 20)


# Failure count

def test_failure_count():
    assert runs.failure_count({"cold_n20": 0, "relock_n20": 2, "high_n20": 1}) == 3


@pytest.mark.parametrize("counts", [{}, {"cold_n20": None}, {"cold_n20": 0, "relock_n20": -1},
                                    {"cold_n20": 1.5}])
def test_failure_count_refuses(counts):
    with pytest.raises(runs.ModelError):
        runs.failure_count(counts)


# Logic bench verdicts

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import spice  # noqa: E402

TWO_CASES = ["cold_n20", "cold_n21"]


def bench_log(rows, cases=None, failures=None):
    lines = [f"case = {name} {verdict} lock 812.0 ns" for name, verdict in rows]
    cases = len(rows) if cases is None else cases
    failures = sum(verdict == "fail" for _, verdict in rows) if failures is None else failures
    return "\n".join(lines + [f"cases = {cases}", f"case_failures = {failures}", "assert_failures = 0"]) + "\n"


def test_bench_counts_failed_cases():
    text = bench_log([("cold_n20", "pass"), ("cold_n21", "fail")])
    assert logic.case_failures(text, TWO_CASES) == ["cold_n21"]
    text = bench_log([("cold_n20", "fail"), ("cold_n21", "pass")])
    assert logic.case_failures(text, TWO_CASES) == ["cold_n20"]
    assert logic.case_failures(bench_log([("cold_n20", "pass"), ("cold_n21", "pass")]), TWO_CASES) == []


@pytest.mark.parametrize("text", [
    bench_log([("cold_n20", "pass")]),                                    # a case missing
    bench_log([("cold_n21", "pass"), ("cold_n20", "pass")]),              # out of order
    bench_log([("cold_n20", "pass"), ("cold_n21", "maybe")]),             # garbled verdict
    bench_log([("cold_n20", "pass"), ("cold_n21", "fail")], failures=0),  # totals disagree
    bench_log([("cold_n20", "pass"), ("cold_n21", "pass")]).replace("cases = 2\n", ""),
    "",
])
def test_bench_refuses_bad_logs(text):
    with pytest.raises(spice.BenchError):
        logic.case_failures(text, TWO_CASES)


def test_bench_groups_cover_every_case_once():
    names = [name for cases in logic.GROUPS.values() for name in cases]
    assert len(names) == len(set(names)) == 7 + 14 + 3 + 2 + 4 + 7 * 9


# Fine curve

def test_curve_correction_known_answers():
    params = bowed(first_period=142.0)
    line = {code: runs.period_ps(params, 3, code) for code in (0, 25, 51, 63, 127)}
    raised = dict(params, **{f"curve_ps.{index}": params[f"curve_ps.{index}"] + 0.5 for index in range(9)})
    # 0.5 ps at every measured code (51 to 75), half of it halfway to code 0, none at the ends
    assert runs.period_ps(raised, 3, 63) == pytest.approx(line[63] + 0.5)
    assert runs.period_ps(raised, 3, 51) == pytest.approx(line[51] + 0.5)
    assert runs.period_ps(raised, 3, 25.5) == pytest.approx(runs.period_ps(params, 3, 25.5) + 0.25)
    assert runs.period_ps(raised, 3, 0) == pytest.approx(line[0])
    assert runs.period_ps(raised, 3, 127) == pytest.approx(line[127])
    # another band keeps its bowed line
    assert runs.period_ps(raised, 4, 63) == pytest.approx(runs.period_ps(params, 4, 63))


@pytest.mark.parametrize("tilt", [0.01, -0.01])
def test_curve_correction_follows_a_tilt_either_way(tilt):
    params = bowed(first_period=142.0)
    middle = params["curve_fine.4"]
    tilted = dict(params, **{f"curve_ps.{index}": params[f"curve_ps.{index}"]
                             + tilt * (params[f"curve_fine.{index}"] - middle) for index in range(9)})
    for code in (middle - 12, middle - 3, middle, middle + 8):
        assert runs.period_ps(tilted, 3, code) - runs.period_ps(params, 3, code) == pytest.approx(tilt * (code - middle))


def test_curve_smooths_a_stray_point():
    # one point 18 fs high moves the parabola there by less than half of it
    params = bowed(first_period=142.0)
    stray = dict(params, **{"curve_ps.4": params["curve_ps.4"] + 0.018})
    moved = runs.period_ps(stray, 3, params["curve_fine.4"]) - runs.period_ps(params, 3, params["curve_fine.4"])
    assert 0.0 < moved < 0.009


def test_curve_at_each_pol():
    params = dict(bowed(first_period=142.0), pol_step_ps=0.2)
    params = on_curve(params)
    assert runs.period_ps(params, 3, 63, pol=1) - runs.period_ps(params, 3, 63, pol=0) == pytest.approx(0.2)
    assert runs.period_ps(params, 3, 63, pol=1) == pytest.approx(params["curve_ps.4"])
    assert runs.period_ps(params, 3, 63) == pytest.approx(params["curve_ps.4"] - 0.1)


@pytest.mark.parametrize("change", [{"curve_fine.4": 50}, {"curve_fine.0": 0}, {"curve_fine.8": 127},
                                    {"curve_fine.2": 57.5}])
def test_curve_refuses_codes_out_of_order_or_off_the_array(change):
    with pytest.raises(runs.ModelError, match="curve codes"):
        runs.period_ps(dict(bowed(), **change), 3, 63)


def test_missing_curve_key_fails(tmp_path):
    with pytest.raises(runs.ModelError, match="missing"):
        runs.load(edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("curve_ps.8")]))


# State load

def state(**change):
    values = dict.fromkeys(runs.LOAD_FIELDS, 0)
    values.update(integral=35 << 8, kp_applied=4, state=5, boost=2, have_decision=1, retry_left=1, fine=35)
    values.update(change)
    return values


def test_state_arguments():
    arguments = runs.state_arguments(state(window_sum=-3), 14, 48)
    assert arguments[:2] == ["+load_cycle=14", "+scale=48"]
    assert "+load_integral=8960" in arguments and "+load_window_sum=-3" in arguments
    assert len(arguments) == 2 + len(runs.LOAD_FIELDS)


@pytest.mark.parametrize("values, cycle, scale", [
    ({key: value for key, value in state().items() if key != "dither"}, 14, 48),
    (state(prop=2.5), 14, 48),
    (state(fine=True), 14, 48),
    (state(), 0, 48),
    (state(), 14, 256),
])
def test_state_arguments_refuse_a_missing_or_garbled_state(values, cycle, scale):
    with pytest.raises(runs.ModelError):
        runs.state_arguments(values, cycle, scale)


def test_write_params_takes_numpy_values(tmp_path):
    params = runs.load(ROOT / "tests" / "cases" / "params_tt.txt")
    mixed = {key: (value if key == "corner" else np.float64(value)) for key, value in params.items()}
    written = runs.write_params(mixed, tmp_path)
    assert "np.float64" not in written.read_text()
    assert runs.load(written) == params


def test_tone_transfer_is_complex():
    figures = runs.parse_output("tone = 2.0 1.0 0 -90.0\ntone = 8.0 0.5 0 180.0\n")
    (f1, h1), (f2, h2) = runs.tone_transfer(figures)
    assert (f1, f2) == (2.0, 8.0)
    assert h1 == pytest.approx(-1j, abs=1e-12)
    assert h2 == pytest.approx(-0.5, abs=1e-12)


def test_the_tone_is_half_the_detector_noise():
    assert runs.tone_amplitude(0.654) == pytest.approx(0.327)
    assert runs.tone_amplitude(1.8) == pytest.approx(0.9)
    arguments = runs.bandwidth_arguments(25, True, 7, 1.04)
    assert "+tone_ps=0.52" in arguments and "+noise_ps=1.04" in arguments and "+gear_high=1" in arguments
    assert not any(argument.startswith("+bandwidth_end=") for argument in arguments)
    assert "+bandwidth_end=low" in runs.bandwidth_arguments(25, False, 7, 1.04, end="low")
    for noise in (0.0, -1.0, float("nan"), None):
        with pytest.raises(runs.ModelError, match="noise"):
            runs.tone_amplitude(noise)
    with pytest.raises(runs.ModelError, match="end"):
        runs.bandwidth_arguments(25, True, 7, 1.04, end="middle")


def test_bandwidth_runs_number_their_seeds_and_ends(monkeypatch):
    seen = {}

    def fake(params, workdir, name, arguments):
        seen[name] = arguments
        return {}

    monkeypatch.setattr(runs, "run_model", fake)
    params = {"detector_noise_ps": 1.0}
    runs.bandwidth_run(params, "/tmp", "high", 21, 0)
    runs.bandwidth_run(params, "/tmp", "low", 21, 3, end="high")
    assert seen["high_n21_s0"][1] == f"+seed={runs.TONE_SEED + 21}"
    assert seen["low_n21_s3_high"][1] == f"+seed={runs.TONE_SEED + 21 + 3000}"
    assert "+gear_high=0" in seen["low_n21_s3_high"] and "+bandwidth_end=high" in seen["low_n21_s3_high"]
    for gear, seed in (("middle", 0), ("high", -1)):
        with pytest.raises(runs.ModelError):
            runs.bandwidth_run(params, "/tmp", gear, 21, seed)


def test_the_bandwidth_is_read_from_the_mean_transfer():
    """Two seeds whose gains each stay above -3 dB at 8 MHz but whose phases there are opposed:
    the mean transfer falls below -3 dB at 8 MHz, where one seed alone would read 16 MHz."""
    first = runs.parse_output("tone = 2.0 1.0 0 0.0\ntone = 8.0 0.9 0 60.0\ntone = 16.0 0.5 0 0.0\n")
    second = runs.parse_output("tone = 2.0 1.0 0 0.0\ntone = 8.0 0.9 0 -60.0\ntone = 16.0 0.5 0 0.0\n")
    level = 1 / math.sqrt(2)
    expected = math.exp(math.log(2.0) + (1.0 - level) / (1.0 - 0.45) * (math.log(8.0) - math.log(2.0)))
    assert runs.bandwidth_mhz([first, second]) == pytest.approx(expected)
    assert runs.bandwidth_mhz([second, first]) == pytest.approx(expected)
    assert runs.bandwidth_mhz([first]) > 8.0
    other = runs.parse_output("tone = 2.0 1.0 0 0.0\ntone = 9.0 0.9 0 0.0\ntone = 16.0 0.5 0 0.0\n")
    for outputs in ([], first, [first, other]):
        with pytest.raises(runs.ModelError):
            runs.bandwidth_mhz(outputs)


def test_lock_transfer_averages_the_seeds(monkeypatch):
    answers = iter(["tone = 2.0 1.0 0 0.0\ntone = 4.0 0.5 0 -90.0\n",
                    "tone = 2.0 0.8 0 0.0\ntone = 4.0 0.5 0 90.0\n"])
    seen = []

    def fake(params, workdir, name, arguments):
        seen.append(arguments)
        return runs.parse_output(next(answers))

    monkeypatch.setattr(runs, "run_model", fake)
    found = runs.lock_transfer({}, 25, 1.0, "/tmp", (2.0, 4.0), seeds=2)
    assert found[0] == (2.0, pytest.approx(0.9))
    assert found[1][1] == pytest.approx(0.0, abs=1e-12)
    assert len({next(a for a in arguments if a.startswith("+seed=")) for arguments in seen}) == 2
    assert all("+gear_high=0" in arguments and "+noise_ps=1.0" in arguments and "+tone_ps=0.5" in arguments
               for arguments in seen)
    with pytest.raises(runs.ModelError):
        runs.lock_transfer({}, 25, 0.0, "/tmp", (2.0, 4.0))


def test_run_all_draws_the_noise_it_is_given(monkeypatch):
    seen = []

    def fake(params, workdir, name, arguments):
        seen.append(next(a for a in arguments if a.startswith("+noise_ps=")))
        raise runs.ModelError("stop after the arguments")

    monkeypatch.setattr(runs, "run_model", fake)
    with pytest.raises(runs.ModelError):
        runs.run_all({}, "/tmp", noise_ps=0.654)
    assert seen and set(seen) == {"+noise_ps=0.654"}
    for noise in (0.0, float("nan")):
        with pytest.raises(runs.ModelError, match="not a noise"):
            runs.run_all({}, "/tmp", noise_ps=noise)


def test_a_gain_that_never_falls_gives_the_highest_tone():
    assert runs.corner_3db([(2.0, 1.0), (50.0, 0.9), (27.0, 1.3)]) == 50.0
    assert runs.corner_3db([(50.0, 0.9), (2.0, 1.0)]) == 50.0


# Detector noise from the characterisation

def noisy_params(tmp_path, noise="0.654"):
    return runs.load(edited(tmp_path, lambda lines: [
        line.replace("detector_noise_ps = 1.0392", f"detector_noise_ps = {noise}") for line in lines]))


COLD_OUTPUT = ("coldstart_ns = 812.0\npreset_band = 6\npreset_fine = 98\npreset_fraction = 3\nwake_m = 1\n"
               "wake_pol = 0\nmeasured_scale = 51\nassert_failures = 0\n")
SUPPLY_OUTPUT = "supply_held = 1\nsupply_error_ps = 5.0\nassert_failures = 0\n"


def noise_arguments(monkeypatch, output=COLD_OUTPUT):
    seen = []

    def fake(params, workdir, name, arguments):
        seen.append([argument for argument in arguments if argument.startswith("+noise_ps=")])
        return runs.parse_output(output)

    monkeypatch.setattr(runs, "run_model", fake)
    return seen


def test_presets_and_runs_draw_the_files_detector_noise(tmp_path, monkeypatch):
    params = noisy_params(tmp_path)
    assert params["detector_noise_ps"] == 0.654
    seen = noise_arguments(monkeypatch)
    assert runs.presets(params, 25, tmp_path)["scale"] == 51
    for kind in ("cold", "relock"):
        runs.one_run(params, tmp_path, kind, 23, None)
    for gear in ("high", "low"):
        runs.bandwidth_run(params, tmp_path, gear, 23, 1)
    runs.drift_run(params, tmp_path, "ramp", 20, None)
    assert len(seen) == 6 and all(found == ["+noise_ps=0.654"] for found in seen)

    seen = noise_arguments(monkeypatch, SUPPLY_OUTPUT)
    for kind in ("supply_step", "ripple"):
        runs.drift_run(params, tmp_path, kind, 26, None)
    assert len(seen) == 2 * runs.SUPPLY_RUNS and all(found == ["+noise_ps=0.654"] for found in seen)


def test_run_all_draws_the_files_detector_noise(tmp_path, monkeypatch):
    # every run completes, and the sign-off figures then fail for want of tones and lock times
    seen = noise_arguments(monkeypatch, SUPPLY_OUTPUT)
    with pytest.raises(runs.ModelError, match="coldstart_ns"):
        runs.run_all(noisy_params(tmp_path), tmp_path, jobs=3)
    drift_count = len(runs.DRIFT_N) * (1 + 2 * runs.SUPPLY_RUNS)
    assert len(seen) == drift_count + (2 + 2 * runs.BANDWIDTH_SEEDS) * len(runs.N_VALUES)
    assert all(found == ["+noise_ps=0.654"] for found in seen)


def test_a_given_noise_overrides_the_files(tmp_path, monkeypatch):
    params = noisy_params(tmp_path)
    seen = noise_arguments(monkeypatch)
    runs.presets(params, 25, tmp_path, noise_ps=1.25)
    runs.bandwidth_run(params, tmp_path, "high", 23, 0, None, 1.25)
    assert seen == [["+noise_ps=1.25"]] * 2


@pytest.mark.parametrize("params", [{}, {"detector_noise_ps": 0.0}, {"detector_noise_ps": -0.654},
                                    {"detector_noise_ps": float("nan")}, {"detector_noise_ps": "0.654"}])
def test_a_missing_or_garbled_noise_runs_nothing(tmp_path, monkeypatch, params):
    seen = noise_arguments(monkeypatch)
    for call in (lambda: runs.presets(params, 25, tmp_path), lambda: runs.one_run(params, tmp_path, "cold", 23, None),
                 lambda: runs.drift_run(params, tmp_path, "ramp", 20, None),
                 lambda: runs.drift_run(params, tmp_path, "ripple", 20, None),
                 lambda: runs.run_all(params, tmp_path)):
        with pytest.raises(runs.ModelError, match="detector"):
            call()
    assert not seen


# Plate sag and temperature range of the relock sweep

SWEEP_PREFIXES = ("+wake_sag_ppm=", "+temp_low_c=", "+temp_high_c=")


def sweep_arguments(monkeypatch):
    seen = {}

    def fake(params, workdir, name, arguments):
        seen[name] = [argument for argument in arguments if argument.startswith(SWEEP_PREFIXES + ("+ramp_",))]
        return runs.parse_output(SUPPLY_OUTPUT if name.startswith(("supply_step", "ripple")) else COLD_OUTPUT)

    monkeypatch.setattr(runs, "run_model", fake)
    return seen


def test_only_the_relock_sweep_takes_the_files_sag_and_the_temperature_range(tmp_path, monkeypatch):
    params = runs.load(edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("sag_ppm")]
                              + ["sag_ppm = 1234.5"]))
    seen = sweep_arguments(monkeypatch)
    for kind in ("cold", "relock"):
        runs.one_run(params, tmp_path, kind, 23, None)
    for gear in ("high", "low"):
        runs.bandwidth_run(params, tmp_path, gear, 23, 0)
    for kind in runs.DRIFT_KINDS:
        runs.drift_run(params, tmp_path, kind, 20, None)
    runs.presets(params, 25, tmp_path)
    assert seen.pop("relock_n23") == ["+wake_sag_ppm=1234.5", "+temp_low_c=-20.0", "+temp_high_c=105.0"]
    assert seen.pop("ramp_n20") == ["+ramp_c_per_us=0.5", "+ramp_high_c=105.0", "+ramp_low_c=-20.0"]
    assert {"cold_n23", "high_n23_s0", "low_n23_s0", "supply_step_n20_0", "ripple_n20_0", "presets_n25"} <= set(seen)
    assert all(found == [] for found in seen.values())


@pytest.mark.parametrize("sag", [None, "1234.5", float("nan"), True])
def test_a_relock_sweep_without_a_sag_runs_nothing(tmp_path, monkeypatch, sag):
    params = runs.load(EXAMPLE)
    if sag is None:
        del params["sag_ppm"]
    else:
        params["sag_ppm"] = sag
    seen = sweep_arguments(monkeypatch)
    with pytest.raises(runs.ModelError, match="sag_ppm"):
        runs.one_run(params, tmp_path, "relock", 23, None)
    assert not seen
    runs.one_run(params, tmp_path, "cold", 23, None)
    assert list(seen) == ["cold_n23"]


# Bandwidth margins to the specification's limits

LIMITS_TEXT = """
[[spec]]
name = "bandwidth_high_gear"
figure = "model.bw_high_mhz"
max = 25

[[spec]]
name = "bandwidth_low_gear"
figure = "model.bw_low_mhz"
max = 19.5
"""


def test_bandwidth_margins_known_answer(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    margins = dict(runs.bandwidth_margins({"bw_high_mhz": 23.4, "bw_low_mhz": 20.5}, limits))
    assert margins == {"bw_high_margin_mhz": pytest.approx(1.6), "bw_low_margin_mhz": pytest.approx(-1.0)}


def test_bandwidth_margins_read_the_projects_limits():
    assert runs.limit_max("bandwidth_high_gear") == 25.0 and runs.limit_max("bandwidth_low_gear") == 25.0
    margins = dict(runs.bandwidth_margins({"bw_high_mhz": 23.4, "bw_low_mhz": 14.0}))
    assert margins == {"bw_high_margin_mhz": pytest.approx(1.6), "bw_low_margin_mhz": pytest.approx(11.0)}


@pytest.mark.parametrize("text, figures", [
    (LIMITS_TEXT.split("[[spec]]")[1], {"bw_high_mhz": 23.4, "bw_low_mhz": 20.5}),
    (LIMITS_TEXT.replace("max = 19.5", "min = 19.5"), {"bw_high_mhz": 23.4, "bw_low_mhz": 20.5}),
    (LIMITS_TEXT.replace("max = 25", 'max = "25"'), {"bw_high_mhz": 23.4, "bw_low_mhz": 20.5}),
    (LIMITS_TEXT + LIMITS_TEXT, {"bw_high_mhz": 23.4, "bw_low_mhz": 20.5}),
    (LIMITS_TEXT.replace("[[spec]]", "[[spec", 1), {"bw_high_mhz": 23.4, "bw_low_mhz": 20.5}),
    (LIMITS_TEXT, {"bw_high_mhz": 23.4}),
    (LIMITS_TEXT, {"bw_high_mhz": 23.4, "bw_low_mhz": float("nan")}),
])
def test_bandwidth_margins_refuse_a_missing_row_or_figure(tmp_path, text, figures):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]]" + text if not text.lstrip().startswith("[[spec") else text)
    with pytest.raises(runs.ModelError):
        runs.bandwidth_margins(figures, limits)


def test_bandwidth_margins_refuse_a_missing_limits_file(tmp_path):
    with pytest.raises(runs.ModelError, match="limits"):
        runs.bandwidth_margins({"bw_high_mhz": 23.4, "bw_low_mhz": 20.5}, tmp_path / "none.toml")
