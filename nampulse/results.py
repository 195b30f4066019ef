"""Results table for the README, from the table that signoff leaves after a run."""

import argparse
import re
from datetime import date
from pathlib import Path

BEGIN = "<!-- results: written by python3 -m nampulse.results, do not edit -->"
END = "<!-- end of results -->"
RST_BEGIN = ".. results: written by python3 -m nampulse.results, do not edit"
RST_END = ".. end of results"
COLUMNS = ("Configuration", "Row", "Limit", "Worst", "Unit", "Where", "Status")


def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries keyed by its header."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: a row does not match the header: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def markdown(tables, run):
    """One table of every row; tables maps each configuration to the rows of its run."""
    out = [f"Figures from {run}. \"Where\" is the corner (or mismatch sample) of the worst value.",
           "",
           "| Configuration | Row | Limit | Worst | Unit | Where | Status |",
           "|---|---|---|---|---|---|---|"]
    for config, rows in tables.items():
        for row in rows:
            out.append("| " + " | ".join(cells(config, row)) + " |")
    return "\n".join(out)


def cells(config, row):
    return (config, row["Row"], row["Limit"], row["Worst"] or "-", row["Unit"], row["Where"] or "-", row["Status"])


def list_table(tables, run):
    """The same table as an RST list-table, for the datasheet."""
    literal = re.sub(r"`([^`]+)`", r"``\1``", run)
    out = [f"Figures from {literal}. \"Where\" is the corner (or mismatch sample) of the worst value.",
           "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [COLUMNS] + [cells(config, row) for config, rows in tables.items() for row in rows]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(out)


def update(document, tables, run):
    """Put the table between the markers of a README.md or a .rst document."""
    text = Path(document).read_text()
    if str(document).endswith(".rst"):
        begin, end, table_text = RST_BEGIN, RST_END, "\n" + list_table(tables, run) + "\n"
    else:
        begin, end, table_text = BEGIN, END, markdown(tables, run)
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise ValueError(f"{document} has no results markers")
    Path(document).write_text(pattern.sub(lambda _: f"{begin}\n{table_text}\n{end}", text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="append", metavar="CONFIG=TABLE",
                        help="a configuration's name and the table its run left (repeatable)")
    parser.add_argument("--readme", action="append", help="a README.md or .rst document (repeatable)")
    parser.add_argument("--run", default=f"`signoff run` on each configuration, {date.today().isoformat()}")
    args = parser.parse_args(argv)
    pairs = args.table or [f"{name}=build/signoff/{name}/spec/table.md" for name in ("pump_core", "mean_loop", "bias_mirror", "nampulse")]
    tables = {}
    for pair in pairs:
        config, sep, path = pair.partition("=")
        if not sep or not config or not path:
            raise ValueError(f"--table wants CONFIG=TABLE, not {pair}")
        tables[config] = read_table(path)
    for document in args.readme or ["README.md"]:
        update(document, tables, args.run)


if __name__ == "__main__":
    main()
