"""Datasheet generator."""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
COMMAND = "python -m betweenkitsgmc.views.datasheet --kit {kit} --cell {cell}"

# sign-off configuration of each datasheet
SHEETS = {("sky130", "resonator_h1"): "modulator-sky130"}

# the point whose AC responses are plotted, as the tune bench writes them
PLOT_BENCH = "tune"
PLOT_POINT = "tt_temp_27_vdd_1.8"
PLOT_PLACE = "tt, 27 C, 1.8 V"
CURVES = (("vc_min", "ac_vcmin.txt", "vc_min_v"), ("tuned", "ac_tuned.txt", "vc_tuned_v"),
          ("vc_max", "ac_vcmax.txt", "vc_max_v"))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
LAYOUT_CHECKS = (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction"))

# sizing keys of h1.design and the .param name that carries each to the benches
SIZING_SCALARS = (("vc_min_V", "h1_vc_min"), ("vc_max_V", "h1_vc_max"), ("vc_tt_V", "h1_vc_tt"),
                  ("q_sized", "h1_q_sized"), ("vcm_V", "h1_vcm"))
SIZING_PARAMS = ("w_r1", "l_r1", "w_r2", "l_r2", "w_cu1", "w_cu2")


class DatasheetError(Exception):
    pass


def shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def fail(path: Path, text: str):
    raise DatasheetError(f"{shown(path)}: {text}")


# Readers

def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        fail(path, "missing")
    except (OSError, UnicodeDecodeError) as e:
        fail(path, f"unreadable ({e})")


def read_json(path: Path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as e:
        fail(path, f"not JSON ({e})")


def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as e:
        fail(path, f"not TOML ({e})")


def need(mapping, key: str, path: Path, what: str):
    if not isinstance(mapping, dict) or mapping.get(key) in (None, ""):
        fail(path, f"no {what}")
    return mapping[key]


def number(value, path: Path, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(path, f"{what} is not a number ({value!r})")
    return float(value)


def close(a: float, b: float, rel: float) -> bool:
    return math.isclose(a, b, rel_tol=rel, abs_tol=1e-12)


def fmt(value: float) -> str:
    return f"{value:.5g}"


def place(where: str) -> str:
    """A run's place in words: 'ss_high temp=125 vdd=1.98' reads 'ss_high, 125 C, 1.98 V'."""
    words = [re.sub(r"^temp=(\S+)$", r"\1 C", w) for w in where.split()]
    words = [re.sub(r"^vdd=(\S+)$", r"\1 V", w) for w in words]
    if any("=" in w for w in words) or not all(w.endswith((" C", " V")) for w in words[1:]):
        return where
    return ", ".join(words)


# Sign-off configuration

@dataclass(frozen=True)
class Row:
    name: str
    bench: str | None  # None for a layout figure such as CELL.area_um2
    unit: str
    about: str
    low: float | None
    high: float | None

    @property
    def limit(self) -> str:
        """The limit as signoff's tables word it."""
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts)

    @property
    def limit_words(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        return f"{self.limit} {self.unit}"


def binding_rows(root: Path, config: Path) -> tuple[str, list[Row]]:
    """The configuration's name and its binding rows, those of the included files first."""
    own = read_toml(config)
    tables = [(config, own)]
    includes = own.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        tables.insert(len(tables) - 1, (root / name, read_toml(root / name)))
    benches = {b.get("name") for _, t in tables for b in t.get("bench", [])}

    rows = []
    for path, table in tables:
        for spec in table.get("spec", []):
            if spec.get("stretch"):
                continue
            name = need(spec, "name", path, "name in a [[spec]]")
            figure = need(spec, "figure", path, f"figure for row {name}")
            if "min" not in spec and "max" not in spec:
                fail(path, f"row {name} has no min and no max")
            low = number(spec["min"], path, f"{name}.min") if "min" in spec else None
            high = number(spec["max"], path, f"{name}.max") if "max" in spec else None
            bench = figure.split(".", 1)[0]
            rows.append(Row(name, bench if bench in benches else None,
                            need(spec, "unit", path, f"unit for row {name}"),
                            need(spec, "about", path, f"about for row {name}"), low, high))
    if not rows:
        fail(config, "no binding row")
    return own.get("name", config.stem), rows


# Worst value

@dataclass(frozen=True)
class Point:
    where: str
    value: float


def margin(value: float, row: Row) -> float:
    """How far inside the row's limits a value lies, negative outside."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def worst(points: list[Point], row: Row) -> Point:
    """The point of least margin. For a row with only a max that is the largest value, for a row
    with only a min the least, and for a two-sided row the value farthest outside or nearest to
    either limit. Of equal margins the first point in file order stands."""
    if not points:
        raise ValueError(f"no value of {row.name}")
    return min(points, key=lambda p: margin(p.value, row))


# Run outputs

def read_values(path: Path, netlist: str, rows: list[Row]) -> dict[str, list[Point]]:
    """The points of each row from a values.csv, those of one netlist only."""
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        fail(path, f"the header is not {','.join(VALUES_HEADER)}")
    units = {row.name: row.unit for row in rows}
    points: dict[str, list[Point]] = {}
    for count, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(VALUES_HEADER):
            fail(path, f"line {count} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, net = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            fail(path, f"line {count}: the value {text!r} is not a number")
        if not math.isfinite(value):
            fail(path, f"line {count}: the value is {text}")
        if not name or not where:
            fail(path, f"line {count} has no row or no place")
        if net not in ("layout", "schematic"):
            fail(path, f"line {count}: netlist {net!r} is neither layout nor schematic")
        if name in units and unit != units[name]:
            fail(path, f"line {count}: {name} is in {unit!r}, the configuration gives {units[name]!r}")
        if net == netlist:
            points.setdefault(name, []).append(Point(where, value))
    return points


def cells(line: str) -> list[str]:
    line = line.strip()
    if len(line) < 2 or not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path: Path) -> dict[str, dict[str, str]]:
    """The lines of a spec/table.md, by the row's about text."""
    lines = read_text(path).splitlines()
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or not set(lines[1]) <= set("|-: "):
        fail(path, f"the header is not | {' | '.join(TABLE_HEADER)} |")
    table = {}
    for count, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        parts = cells(line)
        if len(parts) != len(TABLE_HEADER):
            fail(path, f"line {count} has {len(parts)} cells, not {len(TABLE_HEADER)}")
        table[parts[0]] = dict(zip(TABLE_HEADER, parts))
    return table


@dataclass(frozen=True)
class Entry:
    text: str
    point: Point | None = None
    outside: bool = False


NOT_MEASURED = Entry("not measured")
LAYOUT_ONLY = Entry("does not apply, a layout figure")


@dataclass(frozen=True)
class Run:
    """One run's spec/table.md and the points of one netlist in its spec/values.csv."""
    table_path: Path
    values_path: Path
    netlist: str
    table: dict
    points: dict


def read_run(spec: Path, netlist: str, rows: list[Row]) -> Run:
    return Run(spec / "table.md", spec / "values.csv", netlist, read_table(spec / "table.md"),
               read_values(spec / "values.csv", netlist, rows))


def column(row: Row, run: Run) -> Entry:
    """A row's worst figure in one run, checked against the run's own table."""
    line = run.table.get(row.about)
    if line is None:
        fail(run.table_path, f"no line for row {row.name}")
    if line["Limit"] != row.limit or line["Unit"] != row.unit:
        fail(run.table_path, f"row {row.name} reads {line['Limit']} {line['Unit']}, "
                             f"the configuration gives {row.limit} {row.unit}")
    if line["Status"].startswith("not measured"):
        return NOT_MEASURED

    points = run.points.get(row.name)
    if not points:
        fail(run.values_path, f"no {run.netlist} value of row {row.name}, and the run's table does "
                              "not say it was not measured")
    point = worst(points, row)
    try:
        listed = float(line["Worst"])
    except ValueError:
        fail(run.table_path, f"the worst of row {row.name} reads {line['Worst']!r}")
    if not close(point.value, listed, 1e-4):
        fail(run.values_path, f"the worst of row {row.name} is {point.value:g} at {point.where}, "
                              f"the run's table says {line['Worst']} at {line['Where']}")
    outside = margin(point.value, row) < 0
    return Entry(f"{fmt(point.value)} {row.unit} at {place(point.where)}"
                  + (" (outside the limit)" if outside else ""), point, outside)


@dataclass(frozen=True)
class Signoff:
    version: str
    verdict: str
    status: dict[str, str]
    notes: list[str]
    figures: dict[str, float]
    checks: list[tuple[str, str, str]]
    inputs: dict[str, str]
    area_um2: float


def read_report(path: Path, name: str, cell: str, rows: list[Row]) -> Signoff:
    report = read_json(path)
    if not isinstance(report, dict):
        fail(path, "not a JSON object")
    version = need(report, "version", path, "version")
    verdict = need(report, "verdict", path, "verdict")
    if need(report, "name", path, "name") != name:
        fail(path, f"is the run of {report['name']}, not of {name}")
    checks = need(report, "checks", path, "checks")
    spec = need(checks, "spec", path, "spec check")
    items = {item.get("name"): item for item in need(spec, "items", path, "items in the spec check")
             if isinstance(item, dict)}
    figures = need(spec, "figures", path, "figures in the spec check")

    status, notes, values = {}, [], {}
    for row in rows:
        item = need(items, row.name, path, f"item {row.name} in the spec check")
        status[row.name] = need(item, "status", path, f"status of the spec item {row.name}")
        if status[row.name] != "pass":
            notes.append(f"{row.name}: {need(item, 'text', path, f'text of the spec item {row.name}')}")
        key = f"spec.{row.name}"
        if key in figures:
            values[row.name] = number(need(figures[key], "value", path, f"value of {key}"), path, key)

    layout = []
    for key, title in LAYOUT_CHECKS:
        check = need(checks, key, path, f"{key} check")
        found = {item.get("name"): item for item in need(check, "items", path, f"items in the {key} check")
                 if isinstance(item, dict)}
        item = need(found, cell, path, f"item {cell} in the {key} check")
        layout.append((title, need(item, "status", path, f"status of {key} item {cell}"),
                       need(item, "text", path, f"text of {key} item {cell}")))
    inputs = report.get("inputs", {})
    if not isinstance(inputs, dict):
        fail(path, "inputs is not a table of hashes")
    area = number(need(report.get("figures"), f"{cell}.area_um2", path, f"figure {cell}.area_um2"),
                  path, f"{cell}.area_um2")
    return Signoff(version, verdict, status, notes, values, layout, inputs, area)


def drifted(root: Path, inputs: dict[str, str]) -> list[str]:
    """The run's inputs whose hash differs from the file in the tree now, or that are gone."""
    names = []
    for name, digest in sorted(inputs.items()):
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            names.append(name)
    return names


# Sizing and build

@dataclass(frozen=True)
class Sizing:
    scalars: dict[str, float]
    c_pf: float
    groups: list[tuple[str, float, float, float]]
    params: dict[str, float]
    r_ohm: dict[str, float]
    c_mim_ff: dict[str, float]
    layout_cap_ff: dict[str, float]


def read_params(path: Path) -> dict[str, float]:
    params = {}
    for count, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            fail(path, f"line {count} is not a .param line")
        try:
            params[match[1]] = float(match[2])
        except ValueError:
            fail(path, f"line {count}: {match[1]} = {match[2]!r} is not a number")
    return params


def read_sizing(path: Path, param_path: Path) -> Sizing:
    data = read_json(path)
    design = need(need(data, "h1", path, "h1"), "design", path, "h1.design")
    scalars = {key: number(need(design, key, path, f"h1.design.{key}"), path, key)
               for key, _ in SIZING_SCALARS}
    params_json = need(design, "params", path, "h1.design.params")
    params = {key: number(need(params_json, key, path, f"h1.design.params.{key}"), path, key)
              for key in SIZING_PARAMS}
    groups = []
    for name, group in need(design, "groups", path, "h1.design.groups").items():
        groups.append((name, *(number(need(group, key, path, f"h1.design.groups.{name}.{key}"), path, key)
                               for key in ("w_um", "l_um", "gm_target_uA_V"))))

    def pair(key, names):
        table = need(design, key, path, f"h1.design.{key}")
        return {n: number(need(table, n, path, f"h1.design.{key}.{n}"), path, f"{key}.{n}") for n in names}

    bench = read_params(param_path)
    for key, param in SIZING_SCALARS:
        if param not in bench:
            fail(param_path, f"no {param}")
        if not close(bench[param], scalars[key], 1e-3):
            fail(param_path, f"{param} = {bench[param]:g}, the sizing JSON has {key} = {scalars[key]:g}")
    if "h1_c_pf" not in bench:
        fail(param_path, "no h1_c_pf")
    return Sizing(scalars, bench["h1_c_pf"], groups, params, pair("r_ohm", ("R1", "R2")),
                  pair("c_mim_fF", ("1", "2")), pair("layout_cap_fF", ("1", "2")))


@dataclass(frozen=True)
class BuildReport:
    exporter: str
    area_um2: float
    budget: list[tuple[str, float, float]]
    netlist: str


def read_build_report(path: Path) -> BuildReport:
    lines = {}
    for line in read_text(path).splitlines():
        key, _, value = line.partition(": ")
        lines.setdefault(key.strip(), value.strip())
    exporter = need(lines, "exporter", path, "exporter line")
    area = re.fullmatch(r"(\d+(?:\.\d+)?) um2", need(lines, "area", path, "area line"))
    if not area:
        fail(path, f"the area line reads {lines['area']!r}")
    budget = []
    for part in need(lines, "budget", path, "budget line").split("; "):
        match = re.fullmatch(r"(.+?) (\d+(?:\.\d+)?) um2 of (\d+(?:\.\d+)?) um2", part)
        if not match:
            fail(path, f"the budget part {part!r} is not 'NAME A um2 of B um2'")
        budget.append((match[1], float(match[2]), float(match[3])))
    return BuildReport(exporter, float(area[1]), budget, need(lines, "netlist", path, "netlist line"))


def read_ports(readme: Path, netlist: Path, cell: str) -> list[list[str]]:
    """The port table of the cell's section of the netlists' guide, checked against the
    .subckt line of the bound netlist."""
    section, header, table, inside = [], [], [], False
    for line in read_text(readme).splitlines():
        if line.startswith("## "):
            inside = line[3:].strip() == cell
            continue
        if inside:
            section.append(line)
    for count, line in enumerate(section):
        if cells(line)[:1] == ["Port"]:
            header = cells(line)
            for body in section[count + 2:]:
                if not cells(body):
                    break
                table.append(cells(body))
            break
    if not table or header[:3] != ["Port", "Kind", "Meaning"]:
        fail(readme, f"no | Port | Kind | Meaning | table in section {cell}")
    listed = [port.strip() for row in table for port in row[0].split(",")]

    subckt = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", read_text(netlist), flags=re.MULTILINE)
    if not subckt:
        fail(netlist, f"no .subckt {cell} line")
    ports = subckt[1].split()
    if sorted(listed) != sorted(ports):
        fail(readme, f"section {cell} lists the ports {' '.join(listed)}, the netlist has {' '.join(ports)}")
    return [row[:3] for row in table]


# Plot

def read_curve(path: Path) -> tuple[list[float], list[float]]:
    """Frequency and |H| in dB from an ngspice wrdata file of hr and hi."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["frequency", "hr", "hi"]:
        fail(path, "the header is not 'frequency hr hi'")
    freq, db = [], []
    for count, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            f, hr, hi = (float(word) for word in line.split())
        except ValueError:
            fail(path, f"line {count} is not three numbers")
        if f <= 0 or (freq and f <= freq[-1]) or not math.isfinite(hr) or not math.isfinite(hi) or hr == hi == 0:
            fail(path, f"line {count} reads {line.strip()!r}")
        freq.append(f)
        db.append(20 * math.log10(math.hypot(hr, hi)))
    if len(freq) < 2:
        fail(path, "fewer than two points")
    return freq, db


def read_echoes(path: Path, names) -> dict[str, float]:
    """The last value that a run's log echoes for each name."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                fail(path, f"{match[1]} reads {match[2]!r}")
    for name in names:
        if name not in found:
            fail(path, f"no line '{name} = number'")
    return found


def plot(curves, png: Path, title: str):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    fig = Figure(figsize=(7.5, 4.5))
    ax = fig.subplots()
    for label, vc, (freq, db) in curves:
        ax.semilogx(freq, db, label=f"{label}, Vc = {vc:.4g} V")
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("|H1| (dB)")
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=120)


# Provenance

def tree_state(repo: Path) -> str:
    def git(*args):
        try:
            done = subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True)
        except FileNotFoundError:
            raise DatasheetError("git is not installed") from None
        if done.returncode:
            raise DatasheetError(f"git {' '.join(args)} in {repo}: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    return commit + (" with uncommitted changes" if git("status", "--porcelain").strip() else "")


def installed_signoff() -> str:
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("the signoff command is missing") from None
    match = re.fullmatch(r"signoff (\S+)", done.stdout.strip())
    if done.returncode or not match:
        raise DatasheetError(f"signoff --version printed {done.stdout.strip()!r}")
    return match[1]


# Document

def table(header, body) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(c) for c in row) + " |" for row in body]


def render(sheet: dict) -> str:
    kit, cell, config = sheet["kit"], sheet["cell"], sheet["config"]
    sizing: Sizing = sheet["sizing"]
    signoff: Signoff = sheet["signoff"]
    build: BuildReport = sheet["build"]
    scalars = sizing.scalars
    # write the title, the introduction and the ports
    out = [f"# {cell} on {kit.upper()}", "",
           f"This datasheet is generated by `{COMMAND.format(kit=kit, cell=cell)}` (or `make datasheets`) "
           "from the sizing, the build and the sign-off run. Edit the generator, not this file.", "",
           f"{cell} is the Gm-C resonator H1, a second-order section of two merged Gm cores, one for "
           "each node, with a poly resistor and a MIM capacitor across each node. You tune the centre "
           "frequency of its pole pair with the control voltage Vc, and node 2 is its differential output.",
           "", "## Ports", ""]
    out += table(["Port", "Kind", "Meaning"], sheet["ports"])

    # state the operating conditions
    out += ["", "## Operating conditions", "",
            f"You must keep Vc between {scalars['vc_min_V']:g} and {scalars['vc_max_V']:g} V. Every corner uses "
            "this one range, and the reach rows of the specification judge the centre frequency at "
            "its two ends. The bench parameters are the names that the sizing's .param include gives "
            "to the benches.", ""]
    out += table(["Quantity", "Value", "Bench parameter"], [
        ["Allowed Vc range, every corner", f"{scalars['vc_min_V']:g} to {scalars['vc_max_V']:g} V", "h1_vc_min, h1_vc_max"],
        ["Vc tuned at tt by the sizing's model", f"{scalars['vc_tt_V']:g} V", "h1_vc_tt"],
        ["Q_sized", f"{scalars['q_sized']:.4g}", "h1_q_sized"],
        ["C a side of each node", f"{sizing.c_pf:g} pF", "h1_c_pf"],
        ["Common-mode reference vcm", f"{scalars['vcm_V']:g} V", "h1_vcm"]])

    # list the sizing
    out += ["", "## Sizing", "",
            "The table gives each group's drawn size and the Gm that the sizing targets for it at tt.", ""]
    out += table(["Group", "W (um)", "L (um)", "Target Gm at tt (uA/V)"],
                 [[name, f"{w:g}", f"{l:g}", f"{gm:.4g}"] for name, w, l, gm in sizing.groups])
    params = sizing.params
    out += ["", "Each MIM half is drawn as two unit capacitors. The sizing subtracts the layout's own "
            f"capacitance of {sizing.layout_cap_ff['1']:.0f} and {sizing.layout_cap_ff['2']:.0f} fF on node 1 and "
            "node 2 (wiring and junctions, as the last extraction measured it) from the MIM halves.", ""]
    out += table(["Element", "Drawn", "Value"], [
        ["R1", f"w {params['w_r1']:g} um, l {params['l_r1']:g} um", f"{sizing.r_ohm['R1'] / 1e3:.0f} kohm"],
        ["R2", f"w {params['w_r2']:g} um, l {params['l_r2']:g} um", f"{sizing.r_ohm['R2'] / 1e3:.0f} kohm"],
        ["MIM half, node 1", f"two units of side {params['w_cu1']:g} um", f"{sizing.c_mim_ff['1']:.0f} fF"],
        ["MIM half, node 2", f"two units of side {params['w_cu2']:g} um", f"{sizing.c_mim_ff['2']:.0f} fF"]])

    # describe the layout and its checks
    out += ["", "## Layout", "",
            f"The layout is {build.area_um2:g} um2 by its bounding box. Its GDS was written by "
            f"the exporter below, as the build report states it.", "", f"> {build.exporter}", "",
            "Each part has an area budget.", ""]
    out += table(["Part", "Area (um2)", "Budget (um2)"],
                 [[name, f"{area:g}", f"{limit:g}"] for name, area, limit in build.budget])
    out += ["", "The sign-off run checks the layout as follows.", ""]
    out += table(["Check", "Status", "Result"], signoff.checks)

    # tabulate the specification
    out += ["", "## Specification", "",
            "Every binding row must hold after extraction at every corner and at every combination "
            "of temperature and supply that it names. Each column gives the worst value and where it "
            "was found. The worst value is the one of least margin to the limits, so it is the "
            "largest value of a row with only a maximum, the least of a row with only a minimum, "
            "and of a row with both the one farthest outside or nearest to either limit. A column "
            "reads not measured only where its run says so, for instance when a point gave no value. "
            "The status is that of the sign-off run.", ""]
    out += table(["Row", "Limit", "Before extraction (schematic)", "After extraction", "Status"],
                 [[row.name, row.limit_words, sheet["schematic"][row.name].text, sheet["layout"][row.name].text,
                   signoff.status[row.name]] for row in sheet["rows"]])
    if signoff.notes:
        out += ["", "The sign-off run gives these reasons for a status other than pass.", ""]
        out += [f"- {note}" for note in signoff.notes]
    out += ["", "The rows measure the following.", ""]
    out += table(["Row", "Measures"], [[row.name, row.about] for row in sheet["rows"]])

    # link the plot
    out += ["", "## Response", "",
            f"The plot shows |H1| of the extracted layout at {PLOT_PLACE} for a 1 V differential "
            "input, at both ends of the allowed Vc range and at the Vc that the tune bench found. "
            "It is made by the build and is not committed, so run `make datasheets` to see it.", "",
            f"![|H1| at {PLOT_PLACE}]({sheet['png_link']})"]

    # name the runs behind every figure
    out += ["", "## Source of the figures", "",
            f"The sizing is that of `python -m betweenkitsgmc.sizing --kit {kit}`, and the layout's "
            f"figures are from the build report of `python -m betweenkitsgmc.build --kit {kit} --cell {cell}`. "
            "The two columns of the specification come from the runs below.", ""]
    sims = ", then ".join(f"`signoff sim signoff/{config}.toml {bench} --schematic`" for bench in sheet["sims"])
    out += table(["", "Before extraction", "After extraction"], [
        ["Run", sims, f"`signoff run signoff/{config}.toml`"],
        ["Configuration", f"signoff/{config}.toml", f"signoff/{config}.toml"],
        ["signoff version", f"{sheet['sim_version']}, the installed one, since a sim records no version", signoff.version],
        ["Verdict", "none, since a sim is not a sign-off", signoff.verdict],
        ["Tree", sheet["tree"], sheet["tree"]]])
    drift = sheet["drift"]
    out += ["", "The tree is the one in which this datasheet was generated. The sign-off run records "
            "a hash of each of its inputs, and "
            + (f"all {len(signoff.inputs)} of them match this tree." if not drift else
               f"these differ from this tree: {', '.join(drift)}.")
            + " The schematic sims record none."]
    return "\n".join(out) + "\n"


def generate(kit: str, cell: str, root: Path = ROOT, repo: Path | None = None,
             sim_version: str | None = None) -> tuple[Path, Path]:
    """Read every input, write the plot, then the datasheet. Returns both paths."""
    if (kit, cell) not in SHEETS:
        known = ", ".join(f"{k}/{c}" for k, c in SHEETS)
        raise DatasheetError(f"no datasheet for cell {cell} of kit {kit} (there are: {known})")
    root = Path(root)
    config = SHEETS[kit, cell]
    md = root / "doc" / "datasheets" / kit / f"{cell}.md"
    png = root / "build" / "datasheets" / kit / f"{cell}_response.png"
    run = root / "build" / "signoff" / config

    # read the configuration and the sign-off run
    print(f"reading the sign-off run in {shown(run)}")
    name, rows = binding_rows(root, root / "signoff" / f"{config}.toml")
    signoff = read_report(run / "report.json", name, cell, rows)
    after = read_run(run / "spec", "layout", rows)
    layout = {row.name: column(row, after) for row in rows}
    for row in rows:
        point = layout[row.name].point
        if point is None:
            continue
        if row.name not in signoff.figures:
            fail(run / "report.json", f"no figure spec.{row.name} in the spec check")
        if not close(signoff.figures[row.name], point.value, 1e-6):
            fail(run / "report.json", f"spec.{row.name} is {signoff.figures[row.name]:g}, the worst "
                                      f"in values.csv is {point.value:g}")

    # read the schematic sims, one for each bench
    sims = list(dict.fromkeys(row.bench for row in rows if row.bench))
    print(f"reading the schematic sims of {', '.join(sims)}")
    before = {bench: read_run(root / "build" / "signoff" / f"{config}.sim.{bench}" / "spec", "schematic", rows)
              for bench in sims}
    schematic = {row.name: column(row, before[row.bench]) if row.bench else LAYOUT_ONLY for row in rows}

    # read the sizing, the build report and the ports
    sizing = read_sizing(root / "build" / "sizing" / f"{kit}.json",
                         root / "build" / "sizing" / f"{kit}.param.sp")
    report = root / "build" / "reports" / kit / f"{cell}.txt"
    build = read_build_report(report)
    if abs(build.area_um2 - signoff.area_um2) > 1:
        fail(report, f"the area {build.area_um2:g} um2 is not the sign-off run's "
                     f"{signoff.area_um2:g} um2, so one of them is stale")
    ports = read_ports(root / "netlists" / "README.md", root / build.netlist, cell)

    # read the responses at the plotted point
    folder = run / "spec" / PLOT_BENCH / PLOT_POINT
    echoed = read_echoes(folder / "run.log", [key for _, _, key in CURVES])
    for key, sized in (("vc_min_v", "vc_min_V"), ("vc_max_v", "vc_max_V")):
        if not close(echoed[key], sizing.scalars[sized], 1e-3):
            fail(folder / "run.log", f"{key} = {echoed[key]:g}, the sizing has {sized} = "
                                     f"{sizing.scalars[sized]:g}")
    curves = [(label, echoed[key], read_curve(folder / file)) for label, file, key in CURVES]

    # write the plot, then the datasheet
    state = tree_state(repo or root)
    version = sim_version or installed_signoff()
    plot(curves, png, f"{cell} after extraction, {PLOT_PLACE}")
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text(render({
        "kit": kit, "cell": cell, "config": config, "rows": rows, "sizing": sizing,
        "signoff": signoff, "build": build, "ports": ports, "layout": layout, "schematic": schematic,
        "sims": sims, "sim_version": version, "tree": state, "drift": drifted(root, signoff.inputs),
        "png_link": Path(os.path.relpath(png, md.parent)).as_posix()}))
    return md, png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.views.datasheet")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    try:
        md, png = generate(a.kit, a.cell)
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    print(f"wrote {shown(md)} and {shown(png)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
