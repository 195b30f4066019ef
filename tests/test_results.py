import pytest

from nampulse import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gate error, peak | at most 30 | 18.449 | mV | tt | 18.449 | 18.449 | met on the schematic |
| loop margin | at least 55 |  | deg |  |  |  | not measured |
"""


def test_table_goes_between_the_markers(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{results.BEGIN}\nold\n{results.END}\n\nafter\n")
    results.main(["--table", f"core={table}", "--table", f"top={table}", "--readme", str(readme),
                  "--run", "a run"])
    text = readme.read_text()
    assert "old" not in text and text.endswith("after\n")
    assert "| core | gate error, peak | at most 30 | 18.449 | mV | tt | met on the schematic |" in text
    assert "| top | loop margin | at least 55 | - | deg | - | not measured |" in text
    assert text.index("| core | gate error") < text.index("| top | gate error")


def test_missing_markers_garbled_table_or_unnamed_table_fail(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    with pytest.raises(ValueError):
        results.main(["--table", f"top={table}", "--readme", str(readme)])
    readme.write_text(f"{results.BEGIN}\n{results.END}\n")
    with pytest.raises(ValueError):
        results.main(["--table", str(table), "--readme", str(readme)])
    table.write_text(TABLE.replace("| 18.449 | mV |", "| 18.449 |"))
    with pytest.raises(ValueError):
        results.main(["--table", f"top={table}", "--readme", str(readme)])


def test_datasheet_gets_a_list_table(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Results\n-------\n\n{results.RST_BEGIN}\nold\n{results.RST_END}\n\nafter\n")
    results.main(["--table", f"top={table}", "--readme", str(sheet), "--run", "a run"])
    text = sheet.read_text()
    assert "old" not in text and text.endswith("after\n")
    assert "   * - top\n     - gate error, peak\n     - at most 30\n     - 18.449\n     - mV\n     - tt\n" in text
    assert "     - loop margin\n     - at least 55\n     - -\n     - deg\n     - -\n     - not measured" in text
    sheet.write_text("no markers\n")
    with pytest.raises(ValueError):
        results.main(["--table", f"top={table}", "--readme", str(sheet)])
