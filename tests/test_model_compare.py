import json

import pytest

import model
import model_compare


def write_record(folder, bench, fsel, figures):
    samples = [{"run": f"{corner}_fsel_{fsel}", "figures": values} for corner, values in figures.items()]
    record = {"bench": bench, "case": f"fsel_{fsel}", "status": 0, "commit": "abc1234", "date": "2026-12-27",
              "samples": samples}
    (folder / f"{bench}_fsel_{fsel}.json").write_text(json.dumps(record))


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(model_compare, "STORE", tmp_path)
    monkeypatch.setattr(model, "DOC", tmp_path / "model.md")
    return tmp_path


def fill(store, model_thd=-58.0, model_settle=25.0, drop=None):
    for fsel in (0, 1):
        model_figures = {corner: {"thd_dbc": model_thd, "settle_us": model_settle} for corner in model_compare.CORNERS}
        if drop:
            del model_figures["ff_hot"][drop]
        write_record(store, "model", fsel, model_figures)
        write_record(store, "thd", fsel, {corner: {"thd_dbc": -58.5} for corner in model_compare.CORNERS})
        write_record(store, "wake", fsel, {corner: {"settle_us": 24.0} for corner in model_compare.CORNERS})


def test_agreement_within_aims(store):
    fill(store)
    model_compare.main()
    text = (store / "model.md").read_text()
    assert "Every figure is within the aims" in text
    assert "| ss_cold | 58 kHz | -58.00 | -58.50 | +0.50 | 25.00 | 24.00 | +4.2 |" in text


def test_miss_is_named(store):
    fill(store, model_thd=-60.5, model_settle=10.0)
    model_compare.main()
    text = (store / "model.md").read_text()
    assert "THD at tt, 40 kHz: -2.00 dB" in text
    assert "settle time at ff_hot, 58 kHz: -58.3%" in text


def test_missing_figure_fails(store):
    fill(store, drop="settle_us")
    with pytest.raises(ValueError):
        model_compare.main()


def test_missing_record_fails(store):
    with pytest.raises(FileNotFoundError):
        model_compare.main()
