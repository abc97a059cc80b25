import math
import subprocess

import pytest

from bench.measure import read_wrdata
from model import run
from model.fit import TNOM_DEGC, thermal_voltage

PARAMS = {"nf": 1.03, "tnf": 2e-4, "ru": 11000.0, "tc1": -2.0e-3, "tc2": 3e-6, "rout_units": 19.75,
          "divider_ratio": 0.26, "bleed_gain": 2.05, "bleed_tc": -3e-5, "lsb": 1.6e-3, "vreg_gain": 2.004,
          "vreg_line": 1e-3, "vreg_tc": 5e-6, "vdd_nom": 3.0, "voutn_ratio": 0.21, "voutn_units": 15.0}


def expected(degc, code, vdd, vref=1.2):
    """VOUTP and VOUTN of the model's equations, unloaded."""
    p = PARAMS
    dt = degc - TNOM_DEGC
    ru = p["ru"] * (1 + p["tc1"] * dt + p["tc2"] * dt * dt)
    iptat = p["nf"] * (1 + p["tnf"] * dt) * thermal_voltage(degc) * math.log(8) / ru
    vreg = (p["vreg_gain"] * vref + p["vreg_line"] * (vdd - p["vdd_nom"])) * (1 + p["vreg_tc"] * dt)
    ibleed = p["bleed_gain"] * (1 + p["bleed_tc"] * dt) * p["divider_ratio"] * vreg / (20 * ru) * (1 + (code - 32) * p["lsb"])
    return p["rout_units"] * ru * (2 * iptat - ibleed), p["voutn_ratio"] * vreg


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return run.compile_model(tmp_path_factory.mktemp("model"))


def dc(folder, osdi, code, vdd, load=None, enable=1.2):
    trims = " ".join(f"t{bit}" for bit in range(6))
    sources = "\n".join(f"Vt{bit} t{bit} 0 {1.2 if (code >> bit) & 1 else 0}" for bit in range(6))
    loads = f"Rp voutp 0 {load}\nRn voutn 0 {load}" if load else ""
    deck = f"""* model alone
{run.wrapper(PARAMS)}
Vdd vdd 0 {vdd}
Vref vref 0 1.2
Vdvdd dvdd 0 1.2
Ven en 0 {enable}
Vc0 c0 0 1.2
Vc1 c1 0 0
{sources}
Xdut vdd 0 dvdd vref en c0 c1 {trims} voutp voutn 0 0 0 bs betrim
{loads}
.control
pre_osdi {osdi}
dc temp -20 85 35
wrdata out.dat v(voutp) v(voutn)
.endc
.end
"""
    (folder / "alone.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "unrecognized parameter" not in done.stdout + done.stderr
    temperatures, (positive, negative) = read_wrdata(folder / "out.dat", 2)
    return temperatures, positive, negative


@pytest.mark.parametrize("code, vdd", [(32, 3.0), (0, 2.7), (63, 3.6), (21, 3.0)])
def test_model_follows_its_equations_over_temperature(tmp_path, osdi, code, vdd):
    temperatures, positive, negative = dc(tmp_path, osdi, code, vdd)
    assert temperatures == pytest.approx([-20, 15, 50, 85])
    for degc, high, low in zip(temperatures, positive, negative):
        want_high, want_low = expected(degc, code, vdd)
        assert high == pytest.approx(want_high, abs=2e-6)
        assert low == pytest.approx(want_low, abs=2e-6)


def test_outputs_have_the_fitted_source_resistances(tmp_path, osdi):
    load = 1e6
    temperatures, positive, negative = dc(tmp_path, osdi, 32, 3.0, load)
    for degc, high, low in zip(temperatures, positive, negative):
        dt = degc - TNOM_DEGC
        ru = PARAMS["ru"] * (1 + PARAMS["tc1"] * dt + PARAMS["tc2"] * dt * dt)
        open_high, open_low = expected(degc, 32, 3.0)
        rout, rth = PARAMS["rout_units"] * ru, PARAMS["voutn_units"] * ru
        assert high == pytest.approx(open_high * load / (load + rout), abs=2e-6)
        assert low == pytest.approx(open_low * load / (load + rth), abs=2e-6)


@pytest.mark.parametrize("enable", [0.0, 0.3])
def test_outputs_fall_to_zero_with_enable_low(tmp_path, osdi, enable):
    _, positive, negative = dc(tmp_path, osdi, 32, 3.6, enable=enable)
    assert max(map(abs, positive + negative)) < 1e-3


def test_a_broken_source_fails_to_compile(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin V(a) <+ undefined_name; end endmodule\n")
    with pytest.raises(run.ModelError, match="openvaf failed"):
        run.compile_model(tmp_path, broken)
