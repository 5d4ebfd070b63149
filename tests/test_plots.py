import re
from pathlib import Path

import pytest

from duoband import plots

CASES = Path(__file__).parent / "cases"


# MODEL AND YIELD TABLES
def test_model_curve_reads():
    table = plots.read_csv(CASES / "lo_error.csv", plots.LO_ERROR_COLUMNS)
    assert list(table["lo_error_deg"]) == [-4, -2, 0, 2, 4]
    assert table["irr_l2_db"][2] == pytest.approx(48.2)


def test_missing_table_is_named(tmp_path):
    with pytest.raises(plots.PlotError, match="mismatch.csv: no such file"):
        plots.read_csv(tmp_path / "mismatch.csv", plots.MISMATCH_COLUMNS)


def test_empty_table_fails():
    with pytest.raises(plots.PlotError, match="no data rows"):
        plots.read_csv(CASES / "empty.txt", plots.LO_ERROR_COLUMNS)


def test_garbled_field_names_line_and_column():
    with pytest.raises(plots.PlotError, match=r"lo_error_garbled.csv:3: irr_l2_db is 'n/a', not a number"):
        plots.read_csv(CASES / "lo_error_garbled.csv", plots.LO_ERROR_COLUMNS)


def test_missing_column_is_named():
    with pytest.raises(plots.PlotError, match="the header lacks yield_30db"):
        plots.read_csv(CASES / "mismatch_short_header.csv", plots.MISMATCH_COLUMNS)


def test_short_row_fails():
    with pytest.raises(plots.PlotError, match=r"mismatch_ragged.csv:3: expected 6 fields, found 4"):
        plots.read_csv(CASES / "mismatch_ragged.csv", plots.MISMATCH_COLUMNS)


def test_yield_plot_skipped_without_its_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots, "YIELD", tmp_path / "build" / "yield")
    monkeypatch.setattr(plots, "PLOTS", tmp_path / "doc" / "plots")
    plots.draw_yield()
    assert "mismatch.csv is missing" in capsys.readouterr().out
    assert not (tmp_path / "doc" / "plots" / "yield.png").exists()


def test_yield_plot_carries_its_source(tmp_path, monkeypatch):
    from PIL import Image

    (tmp_path / "build" / "yield").mkdir(parents=True)
    (tmp_path / "build" / "yield" / "mismatch.csv").write_text(
        "sigma_scale,draws,irr_median_db,irr_p10_db,irr_p1_db,yield_30db\n"
        "0.5,200,46.0,41.0,37.5,1.0\n1.0,200,41.2,36.5,32.0,0.995\n2.0,200,35.4,30.7,26.1,0.86\n")
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots, "YIELD", tmp_path / "build" / "yield")
    monkeypatch.setattr(plots, "PLOTS", tmp_path / "doc" / "plots")
    plots.draw_yield()
    image = Image.open(tmp_path / "doc" / "plots" / "yield.png")
    assert image.size == (640, 400)
    assert image.info["Software"] == "duoband/plots.py"
    assert "build/yield/mismatch.csv" in image.info["Source"]


# WAVEFORMS
def test_wrdata_with_short_rows_fails(tmp_path):
    path = tmp_path / "s11.txt"
    path.write_text(" frequency s11_db\n 1e9 -3.0\n 1.005e9\n 1.01e9 -3.2\n")
    with pytest.raises(plots.PlotError, match="expected 2 finite values"):
        plots.read_vectors(path)


# CORNER DECKS
def test_corner_deck_moves_models_supply_and_temperature():
    corner = plots.corners()["slow_cold"]
    text = plots.corner_deck(plots.ROOT / "benches" / "lna_sweep.sp", corner)
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".lib cornerMOShv.lib mos_ss" in text
    assert ".lib cornerRES.lib res_wcs" in text
    assert ".lib cornerDIO.lib dio_ss" in text
    assert ".param vdd=1.08\n.temp -20" in text
    assert f".include {plots.ROOT / 'circuits' / 'duoband.sp'}" in text
    assert ".include sg13g2_bondpad.lib" in text


def test_angle_must_be_the_last_definition(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param lo_q_deg=88.0\n.param lo_q_deg=92\n")
    with pytest.raises(plots.PlotError, match="lo_q_deg ends at 92, not 88"):
        plots.check_angle(deck, 88)
    deck.write_text(".param lo_q_deg=92\n.param lo_q_deg=88.0\n")
    plots.check_angle(deck, 88)


def test_sweep_deck_holds_the_levels_that_are_read():
    text = (plots.ROOT / "benches" / "compression_sweep.sp").read_text()
    levels = {-float(level) for level in re.findall(r"^\.param e(\d+)=", text, re.MULTILINE)}
    assert levels == {-50.0, *plots.SWEEP.levels_dbm}
