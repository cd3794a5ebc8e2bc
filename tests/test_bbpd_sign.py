import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd  # noqa: E402
import spice  # noqa: E402


def test_r8_sign_at_typical(tmp_path):
    # fb leading, then lagging, by 0.45 T_ref at N = 21 (transistors, about 40 s)
    env = spice.environment(bbpd.CELLS, corner="tt", run_dir=tmp_path)
    lead = 0.45 * bbpd.T_REF
    result = bbpd.simulate("r8", [lead, -lead], 21, env)
    assert result["phases"][0] > 0.4 * bbpd.T_REF
    assert result["phases"][1] < -0.4 * bbpd.T_REF
    assert list(result["decided"]) == [1, 0]
    assert list(result["counts"]) == [1, 1]
    assert bbpd.wrong_signs(result["phases"], result["decided"], result["counts"]) == 0
