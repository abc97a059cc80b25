import re
from pathlib import Path

import pytest

SPICE = Path(__file__).parent.parent / "spice"
MOS = re.compile(r"^X\S+\s.*\bsg13_hv_(nmos|pmos)\b(.*)$", re.I)
UNITS = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}
SHORTEST = {"nmos": 0.45e-6, "pmos": 0.40e-6}
LONGEST = 10e-6
NARROWEST = 0.30e-6
WIDEST = 10e-6


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unp]?)", text)
    if not match:
        raise ValueError(f"{text!r} is not a length")
    return float(match.group(1)) * UNITS[match.group(2)]


def devices(path):
    for line in path.read_text().splitlines():
        match = MOS.match(line.split("$")[0])
        if match:
            yield line, match.group(1).lower(), dict(re.findall(r"(\w+)=(\S+)", match.group(2)))


def problems(path):
    found = []
    for line, kind, values in devices(path):
        length, width, fingers = number(values["l"]), number(values["w"]), int(values.get("ng", "1"))
        if not SHORTEST[kind] * 0.999 <= length <= LONGEST * 1.001:
            found.append(f"L outside the PCell's range: {line}")
        if not NARROWEST * 0.999 <= width / fingers <= WIDEST * 1.001:
            found.append(f"W per finger outside the PCell's range: {line}")
        if not {"as", "ad", "ps", "pd"} <= set(values):
            found.append(f"no junction areas: {line}")
    return found


@pytest.mark.parametrize("path", sorted(SPICE.glob("*.spice")), ids=lambda path: path.name)
def test_every_mos_is_drawable(path):
    assert problems(path) == []


def test_a_long_device_is_caught(tmp_path):
    deck = tmp_path / "long.spice"
    deck.write_text("XM1 d g s b sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
                    "XM2 d g s b sg13_hv_pmos w=16u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 um finger\n"
                    "XM3 d g s b sg13_hv_nmos w=1u l=0.4u ng=1 ps=2.68u pd=2.68u\n"
                    "XM4 d g s b sg13_hv_pmos w=40u l=10u ng=40 as=13.6p ad=13.6p ps=107.2u pd=107.2u\n")
    found = problems(deck)
    assert len(found) == 4
    assert found[0].startswith("L outside") and "XM1" in found[0]
    assert found[1].startswith("W per finger") and "XM2" in found[1]
    assert any(item.startswith("L outside") and "XM3" in item for item in found[2:])
    assert any(item.startswith("no junction areas") and "XM3" in item for item in found[2:])
