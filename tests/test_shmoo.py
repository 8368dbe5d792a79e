from zamline import shmoo


def test_crossings_are_read_by_column_name(tmp_path, monkeypatch):
    table = tmp_path / "crossings.md"
    table.write_text("\n".join([
        "# Crossings", "", "## Read bench", "",
        "| Process | vdd (V) | temp (C) | split | latch_split | transfer | read_access | wl_delay | Result |",
        "|---|---|---|---|---|---|---|---|---|",
        "| tt | 1.8 | 27 | 412.8 | 390.5 | 94.5 | 1.194 | 0.5663 | met |",
        "| fs | 1.62 | 105 | 220.2 | 216.4 | 98.16 | 1.448 | 0.6837 | met |",
        "", "## Timing bench", "",
        "| Process | vdd (V) | temp (C) | setup_hold | Result |",
        "|---|---|---|---|---|",
        "| ss | 1.62 | -40 | 0 | met |", ""]))
    monkeypatch.setattr(shmoo, "CROSSINGS", table)
    assert shmoo.crossings() == {("tt", 1.8, 27.0): (412.8, 1.194), ("fs", 1.62, 105.0): (220.2, 1.448)}
