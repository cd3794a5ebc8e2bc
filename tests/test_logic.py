"""Logic tests: the Icarus benches, a Verilator lint and the d_cosim vector order."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "havrik_logic.sv"
BENCHES = ROOT / "tb"
COSIM_LIBRARY = ROOT / "build" / "logic" / "havrik_cosim.so"

VDD = 0.7
PERIOD_NS = 4.0


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def figures(text):
    pattern = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)
    return {name: float(value) for name, value in pattern.findall(text)}


def run_bench(tmp_path, bench):
    image = tmp_path / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(RTL), str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_rtl_lint():
    lint = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "havrik_logic", str(RTL)],
                          capture_output=True, text=True)
    assert lint.returncode == 0, lint.stdout + lint.stderr


def test_logic_bench(tmp_path):
    output = run_bench(tmp_path, "havrik_logic_tb")
    values = figures(output)
    assert "logic_tb: PASS" in output
    assert values["failures"] == 0
    assert values["r3_failures"] == 0
    # activation and gear shift of three lock cases at least
    assert values["r3_kp_changes"] >= 6
    for case in ("lock_late", "lock_early", "lock_low_end"):
        assert 0.0 < values[f"{case}_error_ps"] <= 5.0


def test_reset(tmp_path):
    output = run_bench(tmp_path, "havrik_logic_reset_tb")
    values = figures(output)
    assert "logic_reset_tb: PASS" in output
    assert values["reset_unknown"] == 0
    assert values["reset_checks"] == 5


# d_cosim vector order
# Static inputs with distinct bit patterns are read back through the outputs, so a
# reversed or shifted vector on either side shows up as a wrong value.

N_DIV = 25
WAKE_M = 2
PRESET_BAND = 22
PRESET_FINE = 5
PRESET_POL = 1


def order_deck(library, table):
    inputs = {2: 1, 3: 0, 21: PRESET_POL}
    for offset, value, width in ((4, N_DIV, 5), (9, PRESET_BAND, 5), (14, PRESET_FINE, 7), (22, WAKE_M, 4)):
        for bit in range(width):
            inputs[offset + bit] = (value >> bit) & 1

    lines = [
        "* d_cosim vector order of havrik_cosim",
        f'.model logic_model d_cosim simulation="{library}" delay=10p',
        ".model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={VDD} t_rise=15p t_fall=15p",
        f"vclk a0 0 pulse(0 {VDD} 0 15p 15p 1.985n 4n)",
        f"vrst a1 0 pwl(0 0 11n 0 11.015n {VDD})",
    ]
    lines += [f"v{bit} a{bit} 0 {VDD * inputs[bit]}" for bit in range(2, 26)]
    analog_in = " ".join(f"a{bit}" for bit in range(25, -1, -1))
    digital_in = " ".join(f"d{bit}" for bit in range(25, -1, -1))
    digital_out = " ".join(f"q{bit}" for bit in range(142, -1, -1))
    analog_out = " ".join(f"o{bit}" for bit in range(142, -1, -1))
    lines += [
        f"abridge_in [{analog_in}] [{digital_in}] to_digital",
        f"adut [{digital_in}] [{digital_out}] logic_model",
        f"abridge_out [{digital_out}] [{analog_out}] to_analog",
    ]
    lines += [f"rload{bit} o{bit} 0 1meg" for bit in range(143)]
    lines += [
        ".options interp",
        ".control",
        "set wr_singlescale",
        "tran 5p 30n",
        f"wrdata {table} " + " ".join(f"v(o{bit})" for bit in range(143)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path):
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    assert rows and all(len(row) == 144 for row in rows), "garbled wrdata table"
    return rows


def decode(rows, time_ns):
    row = next(row for row in rows if row[0] >= time_ns * 1e-9)
    bits = [int(value > VDD / 2) for value in row[1:]]

    def number(low, width):
        return sum(bit << k for k, bit in enumerate(bits[low:low + width]))

    fine = bits[0:127]
    return {
        "code": sum(fine),
        "thermometer": fine == sorted(fine, reverse=True),
        "prop": number(127, 3),
        "band": number(130, 5),
        "pol": bits[135],
        "p": number(136, 4),
        "s": number(140, 2),
        "run_req": bits[142],
    }


def test_cosim_vector_order(tmp_path):
    tool("verilator")
    build = subprocess.run([tool("make"), "-f", str(ROOT / "rtl" / "rtl.mk"), "cosim"],
                           cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert COSIM_LIBRARY.is_file()

    table = tmp_path / "order.txt"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "order.cir").write_text(order_deck(COSIM_LIBRARY, table))
    run = subprocess.run([tool("ngspice"), "-b", "order.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in log.lower(), log
    rows = read_table(table)

    # reset held, one falling edge past: presets and the short count N - m = 23
    held = decode(rows, 9.0)
    assert held == {"code": PRESET_FINE, "thermometer": True, "prop": 0, "band": PRESET_BAND,
                    "pol": PRESET_POL, "p": 7, "s": 2, "run_req": 0}

    # released at 11 ns, so run_req rises on the falling edge at 18 ns
    rise = next(row[0] for row in rows if row[143] > VDD / 2)
    assert 18.0e-9 < rise < 18.1e-9

    # F0 at 22 ns takes N = 25, and F1 at 26 ns acts on early = 1
    assert (decode(rows, 22.2)["p"], decode(rows, 22.2)["s"]) == (8, 1)
    assert decode(rows, 26.2)["prop"] == 2
