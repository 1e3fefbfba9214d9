import pytest

from scripts import sampler_mismatch as record


def write_runs(folder, offsets, spreads, count=30):
    for index in range(1, count + 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        offset = offsets[(index - 1) % len(offsets)]
        spread = spreads[(index - 1) % len(spreads)]
        run.joinpath("run.log").write_text(
            f"err_160_mv = -2.8\noffset_mv = {offset}\nspread_mv = {spread}\n"
            f"nodummy_offset_mv = {2 * offset}\nnodummy_spread_mv = {spread / 2}\n")


def test_known_answer(tmp_path):
    # 15 seeds at -2.1 mV and 15 at -1.9 mV: mean -2.0 mV, sigma 0.1 * sqrt(30 / 29)
    write_runs(tmp_path, [-2.1, -1.9], [0.1, 0.3, 0.2])
    output = tmp_path / "record.txt"
    assert record.main([str(tmp_path), str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("Written by scripts/sampler_mismatch.py")
    values = dict(line.split(" = ") for line in lines[1:])
    assert float(values["offset_mean_mv"]) == pytest.approx(-2.0, abs=1e-4)
    assert float(values["offset_sigma_mv"]) == pytest.approx(0.1 * (30 / 29) ** 0.5, abs=1e-4)
    assert float(values["spread_worst_mv"]) == pytest.approx(0.3)
    assert float(values["spread_mean_mv"]) == pytest.approx(0.2)
    assert float(values["nodummy_offset_mean_mv"]) == pytest.approx(-4.0, abs=1e-4)
    assert float(values["nodummy_spread_worst_mv"]) == pytest.approx(0.15)


@pytest.mark.parametrize("spreads", [[0.1, 0.5], [0.5, 0.1]])
def test_worst_spread_in_either_order(tmp_path, spreads):
    samples = [{"offset_mv": -2.0, "spread_mv": spread, "nodummy_offset_mv": -4.0, "nodummy_spread_mv": spread}
               for spread in spreads * 15]
    assert record.summarise(samples)["spread_worst_mv"] == 0.5


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, [-2.0], [0.1], count=29)
    assert record.main([str(tmp_path), str(tmp_path / "record.txt")]) == 1
    assert not (tmp_path / "record.txt").exists()


def test_missing_or_garbled_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("offset_mv = -2.0\nspread_mv = 0.1\nnodummy_offset_mv = -4.0\n")
    with pytest.raises(record.RecordError, match="nodummy_spread_mv"):
        record.read_figures(str(path))
    path.write_text("offset_mv = -2.0\nspread_mv = nan\nnodummy_offset_mv = -4.0\nnodummy_spread_mv = 0.1\n")
    with pytest.raises(record.RecordError):
        record.read_figures(str(path))
    path.write_text("offset_mv = -2.0\noffset_mv = -2.1\nspread_mv = 0.1\nnodummy_offset_mv = -4.0\nnodummy_spread_mv = 0.1\n")
    with pytest.raises(record.RecordError, match="twice"):
        record.read_figures(str(path))
