import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("keep_selft", Path(__file__).parent.parent / "layout" / "keep_selft.py")
keep_selft = importlib.util.module_from_spec(spec)
spec.loader.exec_module(keep_selft)

EXTRACTED = """* ptat_core, extracted by Magic
.subckt ptat_core VREG VSS x z
X1 x x VSS VSS npn13g2 nx=1
X2 z z VSS VSS npn13g2 nx=1
X4 VSS VSS VSS VSS npn13g2 nx=1
X5 VSS VSS x VSS npn13g2 nx=1
X3 y n1 VSS rhigh l=16u w=2u b=0
Cw0 x z 1e-15
.ends
"""


def test_every_npn_and_nothing_else():
    text, count, dropped = keep_selft.keep_selft(EXTRACTED)
    # X4 has every terminal on VSS and is left out; X5 has its emitter on x and stays.
    assert (count, dropped) == (3, 1)
    assert "X4" not in text
    assert "X5 VSS VSS x VSS npn13g2 nx=1 selft=0" in text
    assert "X1 x x VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X2 z z VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X3 y n1 VSS rhigh l=16u w=2u b=0\n" in text
    assert "Cw0 x z 1e-15\n" in text


@pytest.mark.parametrize("text", ["X3 y n1 VSS rhigh l=16u w=2u b=0\n", "X1 x x VSS VSS npn13g2 nx=1 selft=1\n", "",
                                  "X4 VSS VSS VSS VSS npn13g2 nx=1\n"])
def test_refuses_a_netlist_it_cannot_mend(text):
    with pytest.raises(keep_selft.NetlistError):
        keep_selft.keep_selft(text)


def test_missing_file_fails(tmp_path):
    assert keep_selft.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
