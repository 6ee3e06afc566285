import re
from pathlib import Path

import pytest

from numtune import design

ROOT = Path(__file__).resolve().parent.parent


def rtl_value(name):
    found = re.findall(rf"localparam\s+logic\s*\[3:0\]\s+{name}\s*=\s*4'd(\d+)\s*;", (ROOT / "rtl" / "numtune_trim.sv").read_text())
    assert len(found) == 1, f"rtl/numtune_trim.sv sets {name} {len(found)} times"
    return int(found[0])


def bench_default(name):
    found = re.findall(rf"\b{name}=(\d+)\b", (ROOT / "benches" / "defaults.spice").read_text())
    assert len(found) == 1, f"benches/defaults.spice sets {name} {len(found)} times"
    return int(found[0])


def test_register_resets_to_the_design_codes():
    assert rtl_value("RESET_BIAS_CODE") == design.RESET_BIAS
    assert (rtl_value("RESET_CAP_CODE_HIGH_BAND"), rtl_value("RESET_CAP_CODE_LOW_BAND")) == design.RESET_CAPS


def test_benches_default_to_the_design_codes():
    assert bench_default("bias_code") == design.RESET_BIAS
    assert (bench_default("cap_code"), bench_default("cap_code_2g4")) == design.RESET_CAPS
    assert design.RESET_CODES == (design.RESET_BIAS, design.RESET_CAPS[0])


def test_a_missing_reset_code_fails():
    with pytest.raises(AssertionError, match="0 times"):
        rtl_value("RESET_CAP_CODE_MIDDLE_BAND")


def test_band_centres_lie_in_their_bands():
    for centre, (low, high) in zip(design.BAND_CENTRES, design.BAND_EDGES):
        assert low <= centre <= high
