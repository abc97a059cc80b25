import re
import numpy
import pytest

from bench.spice import ROOT
from model import records

NOMINAL = {"nf": 1.02, "bleed_gain": 2.1}


def write_seeds(folder, count):
    generator = numpy.random.default_rng(5)
    for index in range(count):
        run = folder / f"tt_temp_37_sample_{index + 1}"
        run.mkdir(parents=True)
        offset = generator.normal(0, 0.018)
        (run / "command.log").write_text(f"average_mv = {536 + offset * 1e3:.4f}\n"
                                         f"slope_mv_per_degc = {8.02 + offset * 3:.4f}\n")


def test_dies_follow_the_seeds_spread(tmp_path):
    write_seeds(tmp_path, 30)
    seeds = records.read_mismatch(tmp_path)
    dies, means, spread = records.draw_dies(NOMINAL, seeds, 400)
    assert len(dies) == 400
    assert means[0] == pytest.approx(numpy.mean([reading for reading, _ in seeds]))
    offsets = [offset for _, offset in dies]
    assert numpy.std(offsets) == pytest.approx(spread[0][0] ** 0.5, rel=0.15)
    # Offset and slope move together in these seeds, so a die with a high offset has a high nf.
    high = [params["nf"] for params, offset in dies if offset > 0]
    low = [params["nf"] for params, offset in dies if offset < 0]
    assert min(high) > NOMINAL["nf"] > max(low)
    assert records.draw_dies(NOMINAL, seeds, 400)[0] == dies


def test_too_few_seeds_fail(tmp_path):
    write_seeds(tmp_path, 3)
    with pytest.raises(records.RecordError, match="3 seeds"):
        records.read_mismatch(tmp_path)


def test_a_seed_without_its_figures_fails(tmp_path):
    write_seeds(tmp_path, 12)
    (tmp_path / "tt_temp_37_sample_4" / "command.log").write_text("error: ngspice failed\n")
    with pytest.raises(records.RecordError, match="sample_4"):
        records.read_mismatch(tmp_path)


def test_a_run_without_a_fit_fails(tmp_path):
    with pytest.raises(records.RecordError, match="0 model_fit results"):
        records.fit_folder(tmp_path)


def test_each_die_takes_every_pin_with_en_high():
    source = (ROOT / "model" / "betrim.va").read_text()
    pins = re.search(r"^module betrim\(([^)]*)\);", source, re.M).group(1).replace(" ", "").split(",")
    deck = records.dies_deck("betrim.osdi", [(NOMINAL, 32), (NOMINAL, 5)], "op")
    instances = [line.split() for line in deck.splitlines() if line.startswith("Ndie")]
    assert [len(words) for words in instances] == [len(pins) + 2] * 2
    first, second = (dict(zip(pins, words[1:])) for words in instances)
    for index, nodes in enumerate((first, second)):
        assert nodes["EN"] == "dvdd"
        assert (nodes["VOUTP"], nodes["VOUTN"]) == (f"p{index}", f"n{index}")
    assert [first[f"TRIM{bit}"] for bit in range(6)] == ["0"] * 5 + ["dvdd"]
    assert [second[f"TRIM{bit}"] for bit in range(6)] == ["dvdd", "0", "dvdd", "0", "0", "0"]
