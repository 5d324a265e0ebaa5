import re
from pathlib import Path

import pytest

TABLE = "doc/design_review.rst"
COLUMNS = ["Finding", "Failing case", "Severity", "Fix or reason for none", "Covered by"]
FINDINGS = [f"R{number}" for number in range(1, 35)] + [f"S{number}" for number in range(1, 6)]
SEVERITIES = ("high", "medium", "low")


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no review table")
    lines = path.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == ".. list-table::"]
    if len(starts) != 1:
        raise ValueError(f"{path}: {len(starts)} list-tables, not one")

    # a row opens with '* -', a cell with '-', and a deeper indent continues the cell above
    table, cell = [], None
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not line.strip() or line.strip().startswith(":"):
            continue
        if not line.startswith("   "):
            break
        text = line.strip()
        if re.match(r"\* - ", text + " "):
            table.append([text[3:].strip()])
        elif re.match(r"- ", text + " ") and table:
            table[-1].append(text[1:].strip())
        elif table and table[-1] and line.startswith("       "):
            table[-1][-1] += " " + text
        else:
            raise ValueError(f"{path}:{number}: can't read '{text}'")
    if not table or table[0] != COLUMNS:
        raise ValueError(f"{path}: the header is not {', '.join(COLUMNS)}")
    for row in table[1:]:
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: the row of {row[0]!r} has {len(row)} cells, not {len(COLUMNS)}")
    return [dict(zip(COLUMNS, row)) for row in table[1:]]


def gaps(found):
    # each finding without a row, with an empty cell or with a severity outside the three
    problems = []
    for finding in FINDINGS:
        matches = [row for row in found if re.match(rf"{finding}\b", row["Finding"])]
        if len(matches) != 1:
            problems.append(f"{finding} has {len(matches)} rows")
            continue
        problems += [f"{finding}: {column} is empty" for column in COLUMNS if not matches[0][column].strip()]
        if matches[0]["Severity"] not in SEVERITIES:
            problems.append(f"{finding}: severity {matches[0]['Severity']!r}")
    return problems


def test_every_finding_has_a_full_row():
    assert gaps(rows(TABLE)) == []


def test_pending_rows_named_by_the_table_exist():
    named = set(re.findall(r"``((?:hyaline|ctdsm):[\w:]+)``", Path(TABLE).read_text()))
    listed = {line.split()[0] for line in Path("signoff/pending").read_text().splitlines() if line.strip()}
    assert named - listed == set()


def row(finding, cells=("case", "high", "fix", "test")):
    lines = [f"   * - {finding}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines)


def table(*entries):
    header = "\n".join(["   * - " + COLUMNS[0]] + ["     - " + column for column in COLUMNS[1:]])
    return "Review\n\n.. list-table::\n   :header-rows: 1\n\n" + header + "\n" + "\n".join(entries) + "\n"


def test_a_complete_table_passes(tmp_path):
    path = tmp_path / "review.rst"
    path.write_text(table(*(row(finding) for finding in FINDINGS)))
    assert gaps(rows(path)) == []


def test_a_cell_continues_on_deeper_lines(tmp_path):
    path = tmp_path / "review.rst"
    path.write_text(table(row("R1", ("one", "high", "fix", "test")).replace("- one", "- one\n       two")))
    assert rows(path)[0]["Failing case"] == "one two"


@pytest.mark.parametrize("change, message", [
    (lambda entries: entries[1:], "R1 has 0 rows"),
    (lambda entries: entries + entries[-1:], "S5 has 2 rows"),
    (lambda entries: [row("R7", ("case", "high", "", "test"))] + entries[:6] + entries[7:], "R7: Fix"),
    (lambda entries: entries[:25] + [row("R26", ("case", "severe", "fix", "test"))] + entries[26:], "R26: severity"),
])
def test_a_missing_row_or_empty_cell_is_found(tmp_path, change, message):
    path = tmp_path / "review.rst"
    path.write_text(table(*change([row(finding) for finding in FINDINGS])))
    assert any(message in problem for problem in gaps(rows(path)))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no review table"):
        rows(tmp_path / "review.rst")


@pytest.mark.parametrize("text, message", [
    ("Review\n\nno table here\n", "0 list-tables"),
    (table(row("R1")).replace("   * - Finding", "   * - Id"), "header"),
    (table(row("R1", ("case", "high", "fix"))), "4 cells"),
    (table(row("R1")) + "\n.. list-table::\n", "2 list-tables"),
    (table(row("R1")).replace("     - fix", "   fix"), "can't read"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "review.rst"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        rows(path)
