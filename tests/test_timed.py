"""The bench timer passes the exit code through and prints its time line."""

import subprocess
import sys
from pathlib import Path

TIMED = Path(__file__).resolve().parents[1] / "benches" / "timed.py"


def run(*command):
    return subprocess.run([sys.executable, str(TIMED), *command], capture_output=True, text=True)


def test_success_keeps_output_and_code():
    done = run(sys.executable, "-c", "print('dco.fmax_ghz = 9.1')")
    assert done.returncode == 0
    assert "dco.fmax_ghz = 9.1" in done.stdout
    assert "bench time:" in done.stderr and "exit 0" in done.stderr


def test_failure_code_passes_through():
    done = run(sys.executable, "-c", "import sys; sys.exit(3)")
    assert done.returncode == 3
    assert "exit 3" in done.stderr


def test_cpu_time_is_counted():
    # The child spins until it has used 1.5 s of CPU, so the count doesn't depend on the machine's speed
    done = run(sys.executable, "-c", "import time\nwhile time.process_time() < 1.5: pass")
    line = done.stderr.strip().splitlines()[-1]
    cpu = float(line.split(",")[1].split()[0])
    assert cpu >= 1


def test_no_command_fails():
    assert run().returncode == 2
