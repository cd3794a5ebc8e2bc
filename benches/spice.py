"""Run folder, corner settings and the ngspice runner shared by every bench."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

# process, temperature, supply, rfac = cfac; as in the limits file
CORNERS = {
    "tt": ("TT", 25, 0.70, 1.0),
    "ss": ("SS", 105, 0.665, 1.2),
    "ff": ("FF", -20, 0.735, 0.8),
}

ERROR_PATTERN = re.compile(
    r"^\s*(error|fatal)\b|\berror:|singular matrix|(?<!tran )simulation\(s\) aborted"
    r"|no such (vector|command)|unknown (model|parameter|subckt)|could not find|unable to open"
    r"|undefined parameter|too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE,
)
STEP_PATTERN = re.compile(r"timestep too small", re.IGNORECASE)

# After an abort of the deck's last analysis, ngspice 45 reports that no simulation ran
# and exits 1. That block is part of the abort, not a second error.
ABORT_TAIL = re.compile(
    r"^(tran|run) simulation\(s\) aborted\s*\n"
    r"Error: incomplete or empty netlist\s*\n\s*or no \"\.plot\", \"\.print\", or \"\.fourier\" lines in batch mode;\s*\n"
    r"no simulations run!\s*$",
    re.IGNORECASE | re.MULTILINE,
)


# An operating point that ngspice finds by gmin stepping after a singular first try. The
# noise decks hold the ring at bias points where off devices have no current at all, and
# the first Newton pass fails there.
RECOVERED_SINGULAR = re.compile(
    r"^(Warning: singular matrix:[^\n]*\n\s*)?Note: Starting dynamic gmin stepping\s*\n"
    r"(Warning: singular matrix:[^\n]*\n\s*)*Note: Dynamic gmin stepping completed\s*$",
    re.IGNORECASE | re.MULTILINE,
)


class BenchError(Exception):
    pass


def environment(cells, corner=None, wlf=None, run_dir=None):
    """Header, netlist, run folder, supply and corner of this run.

    Under signoff the run takes signoff's files and settings. Outside it (while designing)
    a header and a netlist of the named cells are written into run_dir for the corner.
    """
    if "SIGNOFF_HEADER" in os.environ and corner is None:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
            "wlf": float(os.environ.get("SIGNOFF_WLF", 1.0)),
            "temp": float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None,
        }
    corner = corner or "tt"
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner}")
    process, temp, vdd, spread = CORNERS[corner]
    wlf = 1.0 if wlf is None else float(wlf)
    folder = Path(run_dir or f"/tmp/havrik-bench/{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(
        f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{process}.pm\n"
        f".temp {temp}\n"
        f".param vdd={vdd} rfac={spread} cfac={spread} wlf={wlf}\n")
    netlist = folder / "netlist.sp"
    netlist.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in cells))
    # the same start-up lines as signoff writes for this kit, so both runs agree
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {OSDI}\n")
    return {"header": str(header), "netlist": str(netlist), "dir": folder, "vdd": vdd,
            "corner": corner, "wlf": wlf, "temp": float(temp)}


def error_line(text, found):
    return text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()


def check_log(text, aborts_allowed=False, gmin_recovery=False):
    """Number of transients ngspice gave up on; raise on any other error, whatever the exit code.

    ngspice ends a transient on "timestep too small" and exits 0 when another analysis
    follows (1 after the deck's last one), so an abort fails the run unless the caller
    judges each waveform's end itself (aborts_allowed).
    """
    if aborts_allowed:
        text = ABORT_TAIL.sub("", text)
    if gmin_recovery:
        text = RECOVERED_SINGULAR.sub("", text)
    found = [ERROR_PATTERN.search(text)]
    if not aborts_allowed:
        found.append(STEP_PATTERN.search(text))
    found = [match for match in found if match]
    if found:
        first = min(found, key=lambda match: match.start())
        raise BenchError(f"ngspice: {error_line(text, first)}")
    return len(STEP_PATTERN.findall(text))


def run(folder, name, text, aborts_allowed=False, gmin_recovery=False):
    """Write NAME.sp into folder, run it in batch mode, keep NAME.log and return the log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    try:
        aborts = check_log(log, aborts_allowed, gmin_recovery)
    except BenchError as error:
        raise BenchError(f"{name}: {error}; see {folder / name}.log") from None
    last_aborted = aborts and done.returncode == 1 and ABORT_TAIL.search(log)
    if done.returncode != 0 and not last_aborted:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}.sp; see {folder / name}.log")
    return log


def reached(time, stop):
    """True where a waveform runs to its stop time, as the deck wrote it."""
    return len(time) > 0 and time[-1] >= (1 - 1e-7) * float(f"{stop:.4g}")
