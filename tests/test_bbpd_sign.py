import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


def typical_env(folder):
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {KIT}/osdi/bsimcmg.osdi\n")
    header = folder / "header.sp"
    header.write_text(f".include {KIT}/ngspice/7nm_TT.pm\n.temp 25\n"
                      ".param vdd=0.70 rfac=1.0 cfac=1.0 wlf=1.0\n")
    netlist = folder / "netlist.sp"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text()
                               for cell in ("refbuf", "retime", "bbpd")))
    return {"header": str(header), "netlist": str(netlist), "dir": str(folder), "vdd": 0.70}


def test_r8_sign_at_typical(tmp_path):
    # fb leading, then lagging, by 0.45 T_ref at N = 21 (transistors, about 40 s)
    lead = 0.45 * bbpd.T_REF
    result = bbpd.simulate("r8", [lead, -lead], 21, typical_env(tmp_path))
    assert result["phases"][0] > 0.4 * bbpd.T_REF
    assert result["phases"][1] < -0.4 * bbpd.T_REF
    assert list(result["decided"]) == [1, 0]
    assert result["missing"] == 0 and result["doubled"] == 0
