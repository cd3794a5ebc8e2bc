import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "havrik_model.sv", ROOT / "model" / "havrik_plant.sv"]
LOGIC = ROOT / "rtl" / "havrik_logic.sv"
PACKAGE = ROOT / "rtl" / "havrik_pkg.sv"
NEXT = ROOT / "rtl" / "havrik_next.sv"
TYPICAL = ROOT / "tests" / "cases" / "params_tt.txt"
EXAMPLE = ROOT / "tests" / "cases" / "model_params_example.txt"

sys.path.insert(0, str(ROOT / "model"))
import runs  # noqa: E402

# Transistor figures at typical once the characterisation has written them
PARAMS = TYPICAL if TYPICAL.exists() else EXAMPLE


def build(folder, logic_sources, defines=()):
    binary = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-s", "havrik_model", *[f"-D{define}" for define in defines],
               "-o", str(binary), *map(str, logic_sources), *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return binary


def run(binary, params, *args):
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", *args], capture_output=True, text=True,
                          timeout=600)
    return done.returncode, runs.parse_output(done.stdout), done.stdout + done.stderr


def value(figures, name):
    return runs.scalar(figures, name)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"), [PACKAGE, NEXT, LOGIC])


@pytest.fixture(scope="module")
def params():
    return runs.load(PARAMS)


# Restart edges against the transistors

def flat_band(params, folder):
    """The same parameters with band 5 at first_period_ps for every fine code."""
    flat = dict(params, **{"dco_fast_ps.5": params["first_period_ps"], "dco_slow_ps.5": params["first_period_ps"]})
    return runs.write_params(flat, folder)


@pytest.mark.parametrize("pol", [0, 1])
def test_first_edges_match_characterisation(model, params, tmp_path, pol):
    modulus = int(params["first_modulus"])
    status, figures, output = run(model, flat_band(params, tmp_path), "+mode=step", "+n=25", "+band=5", "+fine=64",
                                  f"+m={26 - modulus}", f"+pol={pol}", "+cycles=3", "+noise_ps=0")
    assert status == 0, output
    assert value(figures, "wake_modulus") == modulus
    assert value(figures, "wake_pol") == pol
    assert value(figures, "first_fb_ps") == pytest.approx(params[f"first_fb_ps.{pol}"], abs=2.0)
    assert value(figures, "first_tcr_ps") == pytest.approx(params[f"first_tcr_ps.{pol}"], abs=2.0)


def example_without(tmp_path, keys):
    """The example characterisation less every line that starts with one of keys."""
    path = tmp_path / "params.txt"
    path.write_text("".join(line + "\n" for line in EXAMPLE.read_text().splitlines()
                            if not line.startswith(tuple(keys))))
    return path


@pytest.mark.parametrize("key, says", [("div_delay_ps", "missing keys"), ("curve_fine.4", "the curve needs"),
                                       ("curve_band", "missing keys"), ("detector_noise_ps", "missing keys")])
def test_missing_key_fails_in_the_model(model, tmp_path, key, says):
    status, figures, output = run(model, example_without(tmp_path, [key]), "+mode=step", "+n=25", "+cycles=3")
    assert status != 0
    assert says in output
    assert "phase" not in figures


@pytest.mark.parametrize("noise", ["0.654", "1.79"])
def test_a_run_without_noise_given_draws_the_files(model, tmp_path, noise):
    path = tmp_path / "params.txt"
    path.write_text(EXAMPLE.read_text().replace("detector_noise_ps = 1.0392", f"detector_noise_ps = {noise}"))
    status, figures, output = run(model, path, "+mode=step", "+n=25", "+cycles=3")
    assert status == 0, output
    assert value(figures, "noise_ps") == float(noise)
    status, figures, output = run(model, path, "+mode=step", "+n=25", "+cycles=3", "+noise_ps=0")
    assert status == 0, output
    assert value(figures, "noise_ps") == 0.0


@pytest.mark.parametrize("key", ["temp_c", "tempco_ppm_per_c", "pushing_mhz_per_mv"])
def test_drift_keys_come_as_a_set(model, tmp_path, key):
    status, figures, output = run(model, example_without(tmp_path, [key]), "+mode=step", "+n=25", "+cycles=3")
    assert status != 0
    assert "come as a set" in output


@pytest.mark.parametrize("mode", ["ramp", "supply_step", "ripple"])
def test_drift_runs_need_the_drift_keys(model, tmp_path, mode):
    # a file without any of them, as the loop bench writes, serves every other run
    path = example_without(tmp_path, runs.DRIFT_KEYS)
    status, figures, output = run(model, path, "+mode=step", "+n=25", "+cycles=3")
    assert status == 0, output
    status, figures, output = run(model, path, f"+mode={mode}", "+n=25")
    assert status != 0
    assert "needs the drift keys" in output


# Bow of the fine array

def first_fb(model, path, fine):
    status, figures, output = run(model, path, "+mode=step", "+n=25", "+band=6", f"+fine={fine}", "+m=0",
                                  "+pol=0", "+cycles=1", "+noise_ps=0")
    assert status == 0, output
    return value(figures, "first_fb_ps"), value(figures, "dco_bow")


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_bow_in_the_model(model, tmp_path, shift):
    # A straight line through band 6 of the example, then first_period_ps moved off it at
    # the preset code: the first count of about 26 edges moves by 26 times the shift there,
    # and not at all at either end of the array.
    params = runs.load(EXAMPLE)
    band, fine = 6, 35
    line = params[f"dco_fast_ps.{band}"] + (params[f"dco_slow_ps.{band}"] - params[f"dco_fast_ps.{band}"]) * fine / 127
    straight = runs.write_params(dict(params, preset_band=band, preset_fine=fine, first_period_ps=line),
                                 tmp_path / "straight")
    bowed = dict(params, preset_band=band, preset_fine=fine, first_period_ps=line + shift)
    # the measured curve follows the bowed line, so it corrects nothing
    bowed.update({f"curve_ps.{index}": runs.bowed_ps(bowed, band, bowed[f"curve_fine.{index}"], runs.bow(bowed))
                  for index in range(9)})
    bent = runs.write_params(bowed, tmp_path / "bent")
    base, zero = first_fb(model, straight, fine)
    moved, fraction = first_fb(model, bent, fine)
    assert zero == pytest.approx(0.0, abs=1e-5)
    assert fraction == pytest.approx(runs.bow(bowed), abs=1e-5)
    edges = round((base - params["start_ps.0"] - params["div_delay_ps"]) / line)
    assert 20 <= edges <= 30
    assert moved - base == pytest.approx(edges * shift, abs=0.01)
    for end in (0, 127):
        assert first_fb(model, bent, end)[0] == pytest.approx(first_fb(model, straight, end)[0], abs=0.01)


@pytest.mark.parametrize("key", ["preset_band", "preset_fine"])
def test_missing_preset_key_fails_in_the_model(model, tmp_path, key):
    path = tmp_path / "params.txt"
    path.write_text("".join(line + "\n" for line in EXAMPLE.read_text().splitlines() if not line.startswith(key)))
    status, figures, output = run(model, path, "+mode=step", "+n=25", "+cycles=3")
    assert status != 0
    assert "missing keys" in output
    assert "phase" not in figures


def test_preset_code_off_the_array_fails_in_the_model(model, tmp_path):
    params = dict(runs.load(EXAMPLE), preset_fine=127)
    status, figures, output = run(model, runs.write_params(params, tmp_path), "+mode=step", "+n=25", "+cycles=3")
    assert status != 0
    assert "not a code inside the fine array" in output


def test_missing_file_fails_in_the_model(model, tmp_path):
    status, _, output = run(model, tmp_path / "none.txt", "+mode=step", "+n=25", "+cycles=3")
    assert status != 0
    assert "can't open" in output


# Reference offset and step, noise off

def step_phases(model, path, *args):
    status, figures, output = run(model, path, "+mode=step", "+n=25", "+band=5", "+fine=64", "+m=2", "+pol=0",
                                  "+noise_ps=0", *args)
    assert status == 0, output
    return [float(row[1]) for row in figures["phase"]]


def test_wake_offset_delays_the_reference(model, params, tmp_path):
    path = flat_band(params, tmp_path)
    plain = step_phases(model, path, "+cycles=3")
    moved = step_phases(model, path, "+cycles=3", "+ref_offset_ps=30")
    assert moved[0] - plain[0] == pytest.approx(-30.0, abs=0.01)


def test_reference_step_lands_on_its_cycle(model, params, tmp_path):
    path = flat_band(params, tmp_path)
    plain = step_phases(model, path, "+cycles=12")
    stepped = step_phases(model, path, "+cycles=12", "+step_ps=20", "+step_cycle=8")
    assert stepped[:7] == plain[:7]
    assert stepped[7] - plain[7] == pytest.approx(-20.0, abs=0.01)


# Temperature and supply

def drift_periods(model, params, *args):
    """Phase and DCO period of each cycle after a wake at the preset codes, with a step at cycle 8."""
    status, figures, output = run(model, PARAMS, "+mode=step", "+n=25", f"+band={int(params['preset_band'])}",
                                  f"+fine={int(params['preset_fine'])}", "+m=0", "+pol=1", "+noise_ps=0",
                                  "+cycles=12", "+step_cycle=8", *args)
    assert status == 0, output
    assert [int(row[0]) for row in figures["period"]] == list(range(1, 13))
    return [float(row[1]) for row in figures["phase"]], [float(row[1]) for row in figures["period"]]


@pytest.mark.parametrize("step_c", [10.0, -10.0])
def test_temperature_step_moves_the_period_by_the_tempco(model, params, step_c):
    plain_phase, plain = drift_periods(model, params)
    phase, stepped = drift_periods(model, params, f"+step_c={step_c}")
    assert stepped[:7] == plain[:7]
    # the codes of cycle 8 were set before the step, so only the temperature differs there
    ppm = (plain[7] / stepped[7] - 1.0) * 1e6
    assert ppm == pytest.approx(params["tempco_ppm_per_c"] * step_c, rel=1e-4)
    # a negative tempco slows the DCO as it warms, and fb comes later
    slower = params["tempco_ppm_per_c"] * step_c < 0
    assert (stepped[7] > plain[7]) == slower
    assert (phase[7] > plain_phase[7]) == slower


@pytest.mark.parametrize("step_mv", [1.0, -1.0])
def test_supply_step_moves_the_frequency_by_the_pushing(model, params, step_mv):
    plain_phase, plain = drift_periods(model, params)
    phase, stepped = drift_periods(model, params, f"+step_mv={step_mv}")
    assert stepped[:7] == plain[:7]
    assert 1e6 / stepped[7] - 1e6 / plain[7] == pytest.approx(params["pushing_mhz_per_mv"] * step_mv, rel=1e-4)
    faster = params["pushing_mhz_per_mv"] * step_mv > 0
    assert (stepped[7] < plain[7]) == faster
    assert (phase[7] < plain_phase[7]) == faster


def test_short_ramp_holds_the_band(model, params):
    # 2 C either way of the corner at 1 C/us, 2000 cycles: the loop follows it on its fine code
    corner = params["temp_c"]
    status, figures, output = run(model, PARAMS, "+mode=ramp", "+n=25", "+seed=36", "+ramp_c_per_us=1",
                                  f"+ramp_high_c={corner + 2}", f"+ramp_low_c={corner - 2}")
    assert status == 0, output
    assert value(figures, "ramp_cycles") == 2000 + 64
    assert value(figures, "ramp_hops") == 0
    assert value(figures, "ramp_hop_error_ps") == 0.0
    assert 0.0 < value(figures, "ramp_error_ps") < 2 * 7.5
    assert value(figures, "assert_drift") == 0
    assert value(figures, "assert_failures") == 0, output


def test_fast_ramp_hops_with_the_dco_running(model, params):
    # 80 C up and back at 5 C/us runs I into a clamp, and the band hops with run held
    corner = params["temp_c"]
    status, figures, output = run(model, PARAMS, "+mode=ramp", "+n=25", "+seed=36", "+ramp_c_per_us=5",
                                  f"+ramp_high_c={corner + 80}", f"+ramp_low_c={corner}")
    assert status == 0, output
    assert value(figures, "ramp_hops") >= 1
    assert value(figures, "assert_drift") == 0, output


def test_ramp_counts_every_fall_of_run(tmp_path, params):
    text = NEXT.read_text()
    broken, count = re.subn(r"(d\.state     = HOP;)", r"\1\n                            d.run_req   = 1'b0;", text)
    assert count == 1, "the hop entry of the logic has changed; update this fault"
    core = tmp_path / "next.sv"
    core.write_text("// Deliberate test bug: the hop stops the DCO\n" + broken)
    binary = build(tmp_path, [PACKAGE, core, LOGIC])
    corner = params["temp_c"]
    status, figures, output = run(binary, PARAMS, "+mode=ramp", "+n=25", "+seed=36", "+ramp_c_per_us=5",
                                  f"+ramp_high_c={corner + 80}", f"+ramp_low_c={corner}")
    assert status == 0, output
    assert value(figures, "assert_drift") >= 1
    assert "run fell during the ramp" in output
    assert value(figures, "assert_failures") >= value(figures, "assert_drift")


@pytest.mark.parametrize("mode", ["supply_step", "ripple"])
def test_supply_runs_judge_the_lock_bound(model, mode):
    # no supply change keeps the noisy lock within the bound, and 5 mV does not
    verdicts = []
    for level in (0.0, 5.0):
        status, figures, output = run(model, PARAMS, f"+mode={mode}", "+n=25", "+seed=36", f"+supply_mv={level}",
                                      "+supply_cycles=300")
        assert status == 0, output
        verdicts.append((value(figures, "supply_held"), value(figures, "supply_error_ps")))
        assert value(figures, "assert_failures") == 0, output
    assert verdicts[0][0] == 1 and verdicts[0][1] < 7.5
    assert verdicts[1][0] == 0 and verdicts[1][1] >= 7.5


# Cold start at every N with the logic's own register values

@pytest.mark.parametrize("n", range(20, 27))
def test_cold_start_locks(model, n):
    status, figures, output = run(model, PARAMS, "+mode=cold", f"+n={n}", f"+seed={11 + n}")
    assert status == 0, output
    assert value(figures, "assert_failures") == 0, output
    assert 0 < value(figures, "coldstart_ns") <= 3000.0, output
    assert value(figures, "locked_cycles_lost") == 0


# LOCK register fields a run gives, over the logic's own reset values

def logic_reset(name):
    return int(re.search(rf"localparam logic \[4:0\] {name}\s*= 5'd(\d+);", LOGIC.read_text()).group(1))


@pytest.mark.parametrize("given, field", [("+lock_sum=9", 0), ("+run_limit=5", 2), ("+lol_sum=21", 1)])
def test_a_lock_field_given_alone_keeps_the_others_at_reset(model, given, field):
    status, figures, output = run(model, PARAMS, "+mode=cold", "+n=25", "+seed=36", "+lock_cycles=1",
                                  "+noise_ps=0", given)
    assert status == 0, output
    expected = [logic_reset(name) for name in ("LOCK_SUM_RESET", "LOL_SUM_RESET", "RUN_LIMIT_RESET")]
    expected[field] = int(given.split("=")[1])
    assert [int(word) for word in figures["lock_register"][0]] == expected, output


def test_no_lock_field_leaves_the_register_alone(model):
    status, figures, output = run(model, PARAMS, "+mode=cold", "+n=25", "+seed=36", "+lock_cycles=1",
                                  "+noise_ps=0")
    assert status == 0, output
    assert "lock_register" not in figures


# Invariant checks, against copies of the logic with deliberate faults

FAULTY_WRAPPER = """// Deliberate test bug: FAULT
`timescale 1ps/1fs
module havrik_logic (
  input logic ref_clk, rst_n, early, tcr, reg_we, input logic [3:0] reg_addr, input logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata, output logic [4:0] band, output logic [126:0] fine, output logic [2:0] prop,
  output logic pol, output logic [3:0] p, output logic [1:0] s, output logic run_req, lock, lol, cal_fail
);
  logic [4:0] band_core;
  logic [2:0] prop_core;
  logic lock_core, cal_fail_core;
  logic late = 1'b0, pulse = 1'b0, failed = 1'b0;
  initial begin
    #100000 late = 1'b1;
    #100000 pulse = 1'b1;
    #2000 failed = 1'b1;
    #2000 pulse = 1'b0;
  end
  havrik_logic_core core (.band(band_core), .prop(prop_core), .lock(lock_core), .cal_fail(cal_fail_core), .*);
  assign band = {band_core[4:1], band_core[0] ^ (BAND_FAULT & early)};
  assign prop = (X_FAULT && late) ? 3'bx : prop_core;
  assign lock = lock_core | (LOCK_FAULT && pulse);
  assign cal_fail = cal_fail_core | (CAL_FAULT && failed);
endmodule
"""

FAULTS = {
    "band": ("band[0] follows the detector between reference edges", "code changed"),
    "x": ("prop goes unknown at 100 ns", "unknown value"),
    "lock": ("lock pulses at 200 ns, during the search", "lock rose with the phase"),
    "cal": ("lock pulses at 200 ns and cal_fail rises at 300 ns", "lock while calibration failed"),
}


def core_copy(folder, text):
    path = folder / "core.sv"
    path.write_text(re.sub(r"\bmodule\s+havrik_logic\b", "module havrik_logic_core", text))
    return path


@pytest.mark.parametrize("fault", FAULTS)
def test_checks_catch_a_faulty_logic(tmp_path, fault):
    description, message = FAULTS[fault]
    wrapper = FAULTY_WRAPPER.replace("FAULT", description, 1)
    for name, flags in (("BAND_FAULT", "band"), ("X_FAULT", "x"), ("LOCK_FAULT", "lock cal"), ("CAL_FAULT", "cal")):
        wrapper = wrapper.replace(name, "1'b1" if fault in flags.split() else "1'b0")
    (tmp_path / "faulty.sv").write_text(wrapper)
    core = core_copy(tmp_path, LOGIC.read_text())
    defines = ["HAVRIK_INTEGRAL=logic_core.core.integral", "HAVRIK_KP=logic_core.core.kp_applied",
               "HAVRIK_STATE=logic_core.core.state", "HAVRIK_CORE=logic_core.core"]
    binary = build(tmp_path, [PACKAGE, NEXT, core, tmp_path / "faulty.sv"], defines)
    status, figures, output = run(binary, PARAMS, "+mode=cold", "+n=25", "+lock_cycles=300")
    assert value(figures, "assert_failures") > 0, output
    assert message in output


def test_checks_catch_a_broken_kp_rule(model, tmp_path):
    text = NEXT.read_text()
    broken, count = re.subn(r"\+ \(int'\(kp_applied\) - int'\(kp_target\)\) \* KP_TO_INTEGRAL", "+ 0", text)
    assert count == 1, "the KP rule line of the logic has changed; update this fault"
    core = tmp_path / "next.sv"
    core.write_text("// Deliberate test bug: I no longer moves when KP changes\n" + broken)
    binary = build(tmp_path, [PACKAGE, core, LOGIC])
    status, figures, output = run(binary, PARAMS, "+mode=cold", "+n=25", "+lock_cycles=400")
    assert value(figures, "assert_failures") > 0, output
    assert "KP" in output


# Fine curve

@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_curve_in_the_model(model, tmp_path, shift):
    # The example's curve lies on band 6's straight line. Moved by a shift at every measured
    # code, the first count of about 26 edges at the preset code moves by 26 shifts, and
    # not at all at either end of the array.
    params = runs.load(EXAMPLE)
    moved = dict(params, **{f"curve_ps.{index}": params[f"curve_ps.{index}"] + shift for index in range(9)})
    base, _ = first_fb(model, runs.write_params(params, tmp_path / "line"), 35)
    shifted, _ = first_fb(model, runs.write_params(moved, tmp_path / "moved"), 35)
    edges = round((base - params["start_ps.0"] - params["div_delay_ps"]) / params["first_period_ps"])
    assert 20 <= edges <= 30
    assert shifted - base == pytest.approx(edges * shift, abs=0.01)
    for end in (0, 127):
        assert first_fb(model, runs.write_params(moved, tmp_path / "moved"), end)[0] == pytest.approx(
            first_fb(model, runs.write_params(params, tmp_path / "line"), end)[0], abs=0.01)


# State load

def tracking_state(fine, **change):
    values = dict.fromkeys(runs.LOAD_FIELDS, 0)
    values.update(integral=fine << 8, kp_applied=4, state=5, boost=2, have_decision=1, retry_left=1, fine=fine)
    values.update(change)
    return values


def state_run(model, tmp_path, monkeypatch, fine, phase_ps, step_ps=0.0, **change):
    monkeypatch.setattr(runs, "MODEL", model)
    params = runs.load(EXAMPLE)
    presets = {"band": 6, "fine": 35, "fraction": 0, "m": 3, "pol": 1}
    return runs.state_response(params, 25, presets, 51, 0.0, step_ps, 16, 20, tracking_state(fine, **change),
                               phase_ps, tmp_path)


@pytest.mark.parametrize("phase_ps", [3.0, -4.5])
def test_state_load_sets_the_phase_before_the_step(model, tmp_path, monkeypatch, phase_ps):
    phases = state_run(model, tmp_path, monkeypatch, 35, phase_ps)
    assert phases[14] == pytest.approx(phase_ps, abs=runs.ALIGN_TOLERANCE_PS)


def test_state_load_sets_the_codes(model, tmp_path, monkeypatch):
    # Four units more from the load on slow the DCO by 4 x 0.1031 ps, about 10.3 ps over the
    # next 25 periods. The same early decision at cycle 15 keeps both runs on one path.
    slow = state_run(model, tmp_path / "slow", monkeypatch, 39, -3.0)
    base = state_run(model, tmp_path / "base", monkeypatch, 35, -3.0)
    step = (169.517 - 156.420) / 127
    assert slow[15] - base[15] == pytest.approx(25 * 4 * step, abs=0.3)


def test_state_load_moves_the_response_with_the_loaded_prop(model, tmp_path, monkeypatch):
    # prop 7 on the loaded edge adds the three proportional loads for half a cycle or more
    with_prop = state_run(model, tmp_path / "prop", monkeypatch, 35, -3.0, prop=7)
    without = state_run(model, tmp_path / "none", monkeypatch, 35, -3.0)
    assert with_prop[15] > without[15] + 12 * (0.0127 + 0.0255 + 0.0510)


def test_state_load_needs_every_field(model, tmp_path):
    arguments = runs.state_arguments(tracking_state(35), 14, 51)
    status, figures, output = run(model, EXAMPLE, "+mode=step", "+n=25", "+band=6", "+fine=35", "+cycles=20",
                                  *[argument for argument in arguments if not argument.startswith("+load_dither")])
    assert status != 0
    assert "needs +load_dither" in output
    assert "phase" not in figures


# Relock sweep: each wake's own temperature step and sag reach the plant

def test_relock_sweep_applies_its_steps(model, params):
    sag = 900.0
    status, figures, output = run(model, PARAMS, "+mode=relock", "+n=25", "+seed=126", "+wakes=3",
                                  "+wake_temp_c=2.0", f"+wake_sag_ppm={sag}",
                                  "+temp_low_c=-20.0", "+temp_high_c=105.0")
    assert status == 0, output
    rows = figures["relock"]
    assert [row[-1] for row in rows] == ["sweep"] * 3 + ["pair"] * 4 + ["end"] * 2
    low, high = runs.relock_coverage({25: rows}, params["tempco_ppm_per_c"], sag)
    # tempco is negative at every corner: 2 C cooler with the full sag is the fastest wake
    assert high == pytest.approx(-2.0 * params["tempco_ppm_per_c"] + sag, abs=1.0)
    assert low == pytest.approx(2.0 * params["tempco_ppm_per_c"], abs=1.0)
    # the sweep's own steps: golden-ratio fractions 0.618, 0.236, 0.854 of the band, and fresh
    # sags of 0.414, 0.828, 0.243 of sag_ppm, the plates recovered in between
    steps = [float(row[4]) for row in rows[:3]]
    assert [abs(step) for step in steps] == pytest.approx([0.472, 1.056, 1.416], abs=0.002)
    assert [float(row[5]) for row in rows[:3]] == pytest.approx([0.4142 * sag, 0.8284 * sag, 0.2426 * sag], abs=0.5)
    # the end wakes start at the codes just outside the hop guard band and step toward its end
    assert [int(row[7]) for row in rows[-2:]] == [116, 10]
    assert [float(row[4]) for row in rows[-2:]] == [-2.0, 2.0]


# A listed miss: the row invariants stands in signoff/pending, and this short sweep's wake from
# the bottom end of the array raises lock with the phase 8.7 ps off
@pytest.mark.xfail(reason="invariants pending: lock rises past the 7.5 ps bound on a wake from an end", strict=False)
def test_relock_sweep_raises_lock_within_the_bound(model):
    status, figures, output = run(model, PARAMS, "+mode=relock", "+n=25", "+seed=126", "+wakes=3",
                                  "+wake_temp_c=2.0", "+wake_sag_ppm=900.0",
                                  "+temp_low_c=-20.0", "+temp_high_c=105.0")
    assert status == 0, output
    assert value(figures, "assert_failures") == 0, output
