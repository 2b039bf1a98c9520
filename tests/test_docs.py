"""Document checks."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
PENDING = ROOT / "signoff" / "pending"

IDS = ([f"D{n}" for n in range(1, 10)] + [f"R{n}" for n in range(1, 7)]
       + [f"Q{n}" for n in range(1, 7)])


def render(source: Path, out: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "docutils", "--halt=warning", str(source), str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def row_ids(text: str) -> list[str]:
    return re.findall(r"^\s*\* - (\S+)\s*$", text, flags=re.MULTILINE)


def pending_names() -> set[str]:
    names = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            names.add(line.split()[0])
    return names


def test_review_renders_without_warning(tmp_path):
    print(f"rendering {REVIEW.relative_to(ROOT)}")
    result = render(REVIEW, tmp_path / "design_review.html")
    print(f"docutils exit {result.returncode}")
    assert result.returncode == 0, result.stderr


def test_every_finding_has_a_row():
    ids = row_ids(REVIEW.read_text())
    print(f"rows: {' '.join(ids)}")
    missing = [name for name in IDS if name not in ids]
    assert not missing, f"no row for {missing}"


def test_cited_pending_rows_exist():
    known = pending_names()

    # match any name whose prefix is one of the pending list's own
    prefixes = sorted({name.split(":")[0] for name in known}, key=len, reverse=True)
    pattern = r"\b(?:" + "|".join(map(re.escape, prefixes)) + r"):[\w:*\[\]-]+"
    cited = {name.rstrip(":") for name in re.findall(pattern, REVIEW.read_text())}
    print(f"{len(cited)} pending rows cited, {len(known)} in signoff/pending")

    assert cited, "the table cites no pending row"
    unknown = sorted(cited - known)
    assert not unknown, f"not in signoff/pending: {unknown}"


def test_broken_row_fails_render(tmp_path):
    lines = REVIEW.read_text().splitlines()

    # drop the last cell of row D4, leaving it one cell short
    start = lines.index("   * - D4")
    end = next(i for i in range(start + 1, len(lines)) if lines[i].startswith("   * - "))
    last_cell = max(i for i in range(start, end) if lines[i].startswith("     - "))
    garbled = tmp_path / "design_review.rst"
    garbled.write_text("\n".join(lines[:last_cell] + lines[end:]) + "\n")
    print(f"row D4 cut at line {last_cell + 1}, written to {garbled.name}")

    result = render(garbled, tmp_path / "design_review.html")
    print(f"docutils exit {result.returncode} on the garbled copy")
    assert result.returncode != 0


STUDY = ROOT / "doc" / "studies" / "q-tradeoff.md"
TABLES = ROOT / "doc" / "studies" / "q_tradeoff_tables.py"


def study_block(text: str) -> str:
    begin = text.index("<!-- tables: generated")
    end = text.index("<!-- end of generated tables -->")
    return text[begin:end].strip()


def print_tables(source: Path) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, str(TABLES), str(source)], capture_output=True,
                            text=True, cwd=ROOT)
    print(f"q_tradeoff_tables {source.name}: exit {result.returncode} {result.stderr.strip()}")
    return result


def test_q_study_tables_match_the_sizing():
    data = ROOT / "build" / "sizing" / "sky130.json"
    if not data.is_file():
        print("writing the sizing first")
        from betweenkitsgmc import sizing
        sizing.write("sky130")
    result = print_tables(data)
    assert result.returncode == 0, result.stderr
    assert study_block(STUDY.read_text()) == study_block(result.stdout), \
        "doc/studies/q-tradeoff.md's tables differ from the sizing; print them again"


def test_q_study_tables_fail_without_sizing(tmp_path):
    result = print_tables(tmp_path / "none.json")
    assert result.returncode != 0 and "not found" in result.stderr

    cut = tmp_path / "cut.json"
    cut.write_text('{"kit": "sky130", "h1": {"des')
    result = print_tables(cut)
    assert result.returncode != 0 and "not JSON" in result.stderr

    garbled = tmp_path / "sky130.json"
    garbled.write_text('{"kit": "sky130"}')
    result = print_tables(garbled)
    assert result.returncode != 0 and "no H1 sizing" in result.stderr


POINTS_TABLE = ROOT / "doc" / "studies" / "q_points_table.py"


def points_table(values, params):
    result = subprocess.run([sys.executable, str(POINTS_TABLE), str(values), str(params)],
                            capture_output=True, text=True, cwd=ROOT)
    print(f"q_points_table {Path(values).name}: exit {result.returncode} {result.stderr.strip()}")
    return result


def test_q_points_table_reads_q_from_the_error(tmp_path):
    params = tmp_path / "sky130.param.sp"
    params.write_text(".param h1_q_sized=1.5\n")
    rows = ["row,where,value,unit,netlist"]
    for corner in ("tt", "ss_high", "ff_low"):
        for temp in ("-40", "27", "125"):
            for vdd in ("1.62", "1.8", "1.98"):
                error = 10.0 if (corner, temp, vdd) == ("ss_high", "125", "1.62") else -2.0
                rows.append(f"q_3mhz,{corner} temp={temp} vdd={vdd},{error},%,schematic")
    values = tmp_path / "values.csv"
    values.write_text("\n".join(rows) + "\n")
    result = points_table(values, params)
    assert result.returncode == 0, result.stderr
    line = next(row for row in result.stdout.splitlines() if row.startswith("| ss_high | 125 |"))
    assert "1.650 (+10.0 %)" in line and "1.470 (-2.0 %)" in line


def test_q_points_table_fails_on_missing_or_garbled_runs(tmp_path):
    params = tmp_path / "sky130.param.sp"
    params.write_text(".param h1_q_sized=1.5\n")
    assert points_table(tmp_path / "none.csv", params).returncode != 0
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nq_3mhz,tt temp=27 vdd=1.8,1.0,%,schematic\n")
    result = points_table(values, params)
    assert result.returncode != 0 and "not 27" in result.stderr
    values.write_text("row,where,value,unit,netlist\nq_3mhz,tt temp=27 vdd=1.8,lots,%,schematic\n")
    result = points_table(values, params)
    assert result.returncode != 0 and "garbled" in result.stderr
