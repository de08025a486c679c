import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling | at most 2 | 1.5 | ns | ff_cold | 1.5 | 1.5 | met on the schematic |
| Phase margin | at least 60 | 55 | deg | ff_cold | 55 | 55 | missed on the schematic |
"""


def test_rows_read(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(path)
    assert [row["Worst"] for row in rows] == ["1.5", "55"]
    assert crossings.status_word(rows[0]["Status"]) == "met"
    assert crossings.status_word(rows[1]["Status"]) == "missed on the schematic"


def test_render_marks_each_crossing(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(path)
    results = {name: rows for name, _ in crossings.CROSSINGS}
    text = crossings.render(results, ["loop"])
    assert text.count("55 (missed on the schematic)") == len(crossings.CROSSINGS)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| 1.5 | ns |", "| 1.5 |"))
    with pytest.raises(ValueError):
        crossings.read_table(path)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("no table here\n")
    with pytest.raises(ValueError):
        crossings.read_table(path)


def test_escaped_pipes_stay_in_their_cell(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| Peak \\|V_GS\\| of a device | at most 1.65 | 1.08 | V | ff_cold | 1.08 | 1.08 | met |\n")
    rows = crossings.read_table(path)
    assert rows[2]["Row"] == "Peak |V_GS| of a device"
    assert rows[2]["Worst"] == "1.08"
