import json

import sweep_table


def write_table(tmp_path, monkeypatch, records, committed=None):
    monkeypatch.setattr(sweep_table, "STORE_ROOT", tmp_path / "sweeps")
    folder = tmp_path / "sweeps" / "mc"
    folder.mkdir(parents=True)
    for name, record in records.items():
        (folder / f"{name}.json").write_text(json.dumps(record))
    output = tmp_path / "table.md"
    if committed is not None:
        output.write_text(committed)
    sweep_table.write("mc", output, "Sweeps", "Preamble.", "Made by a test.", ["ac:tt:q", "dac:tt:step_pct"])
    return output.read_text()


def record(commit, values, name):
    samples = [{"run": f"tt_sample_{index + 1}", "figures": {name: value}} for index, value in enumerate(values)]
    return {"bench": "x", "case": "tt", "status": 0, "commit": commit, "date": "2026-12-26", "samples": samples}


# RECORDS AND COMMITTED SECTIONS
def test_missing_record_without_committed_section_is_not_run(tmp_path, monkeypatch):
    text = write_table(tmp_path, monkeypatch, {"ac_tt": record("aaaaaaa", [4.0, 4.2], "q")})
    assert "Run on commit aaaaaaa" in text
    assert "## dac at tt\n\nNot run: no record was collected." in text


def test_missing_record_keeps_committed_section(tmp_path, monkeypatch):
    committed = "# Sweeps\n\n## ac at tt\n\nRun on commit bbbbbbb, 2026-12-25.\n\n| q | 300 |\n\n## dac at tt\n\nNot run: no record was collected.\n"
    text = write_table(tmp_path, monkeypatch, {"dac_tt": record("ccccccc", [1.1, 1.3], "step_pct")}, committed)
    assert "## ac at tt\n\nRun on commit bbbbbbb, 2026-12-25.\n\n| q | 300 |\n" in text
    assert "## dac at tt\n\nRun on commit ccccccc" in text


def test_new_record_replaces_committed_section(tmp_path, monkeypatch):
    committed = "## ac at tt\n\nRun on commit bbbbbbb, 2026-12-25.\n\n| q | 300 |\n"
    text = write_table(tmp_path, monkeypatch, {"ac_tt": record("ddddddd", [4.0, 4.2], "q")}, committed)
    assert "bbbbbbb" not in text
    assert "Run on commit ddddddd" in text
