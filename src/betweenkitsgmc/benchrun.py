"""Bench runs outside signoff."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .kits import get_kit

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A bench that did not run, or printed no figure or a figure that is not a number."""


def parse_figures(text: str) -> dict:
    """name = number lines of an ngspice log; a value that is no number fails naming its line."""
    out = {}
    for i, line in enumerate(text.splitlines(), 1):
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"line {i}: '{line.strip()}' gives {m.group(1)} no number") from None
    return out


SECTION = re.compile(r"^\s*section:\s*(.+?)\s*$")


def parse_sections(text: str) -> dict:
    """Figures of the whole log under "all", and those after each `section: NAME` line up to
    the next under NAME; a section named twice fails."""
    out = {"all": parse_figures(text)}
    name, lines = None, []
    for line in text.splitlines() + ["section: "]:
        m = SECTION.match(line)
        if not m:
            lines.append(line)
            continue
        if name is not None:
            if name in out:
                raise BenchError(f"section '{name}' is printed twice")
            out[name] = parse_figures("\n".join(lines))
        name, lines = m.group(1), []
    return out


def write_spiceinit(kit, work: Path) -> None:
    """The kit's .spiceinit in a run folder, with one thread for every ngspice run."""
    init = list(kit.spiceinit)
    if not any("num_threads" in line for line in init):
        init.append("set num_threads=1")
    (work / ".spiceinit").write_text("\n".join(init) + "\n")


def ngspice(work: Path, deck_name: str, timeout_s: int = 600) -> tuple:
    """Run `ngspice -b deck` in its folder; (exit code, log). A missing ngspice or a time-out raises."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice is not on PATH")
    try:
        p = subprocess.run([exe, "-b", deck_name], cwd=work, capture_output=True, text=True,
                           timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name}: ngspice ran past {timeout_s} s") from None
    return p.returncode, p.stdout + p.stderr


def _deck_lines(deck: Path | str) -> tuple:
    """The deck's path and lines, $ROOT set to the project's root; a deck with no title fails."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck}: the first line must be the title")
    return deck, lines


def _write_deck(kit, lines: list, header: list, includes: list, folder: Path, name: str) -> None:
    """The run folder with its .spiceinit and the deck: title, header, includes, the rest."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(kit, folder)
    head = [lines[0]] + list(header)
    for path in includes:
        path = Path(path).resolve()
        if not path.is_file():
            raise BenchError(f"{path}: file not found")
        head.append(f".include {path}")
    (folder / name).write_text("\n".join(head + lines[1:]) + "\n")


def run(deck: Path | str, netlists: list, kit_name: str = "sky130", corner: str = "tt",
        temp: float = 27.0, vdd: float | None = None, workdir: Path | str | None = None,
        timeout_s: int = 600) -> dict:
    kit = get_kit(kit_name)
    deck, lines = _deck_lines(deck)
    section = kit.model_corner.get(corner)
    if section is None:
        raise BenchError(f"kit {kit.name} has no corner '{corner}'")
    lib = kit.pdk_path(kit.model_lib)
    if not os.path.isfile(lib):
        raise BenchError(f"{lib}: model library not found")
    work = Path(workdir) if workdir else ROOT / "build" / "bench" / f"{deck.stem}_{corner}_{temp:g}"
    header = [f".lib {lib} {section}", f".temp {temp:g}",
              f".param vdd={kit.vdd if vdd is None else vdd:g}"]
    _write_deck(kit, lines, header, netlists, work, deck.name)
    rc, log = ngspice(work, deck.name, timeout_s)
    (work / "run.log").write_text(log)
    if rc != 0:
        raise BenchError(f"{deck.name}: ngspice exited {rc} (log in {work / 'run.log'})")
    figs = parse_figures(log)
    if not figs:
        raise BenchError(f"{deck.name}: no figure printed (log in {work / 'run.log'})")
    return figs


def run_bench(deck: Path | str, header: list, includes: list, folder: Path | str,
              post: str | None = None, kit_name: str = "sky130", timeout_s: int = 900) -> dict:
    """Run a bench deck as sign-off does: its title, the corner's header lines, the included
    cells and parameters, the deck with $ROOT set, then its post script with SIGNOFF_DIR set.
    Figures of both; an ngspice error line or a failed post script raises."""
    kit = get_kit(kit_name)
    deck, lines = _deck_lines(deck)
    folder = Path(folder)
    _write_deck(kit, lines, header, includes, folder, "run.sp")
    rc, log = ngspice(folder, "run.sp", timeout_s)
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*Error\b", line, re.I)]
    if rc != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice exited {rc}"
                         f"{', ' + errors[0].strip() if errors else ''} (log in {folder / 'run.log'})")
    figures = parse_figures(log)
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        p = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=timeout_s)
        (folder / "post.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise BenchError(f"{deck.name}: the post script exited {p.returncode}: "
                             f"{p.stderr.strip() or p.stdout.strip()}")
        figures.update(parse_figures(p.stdout))
    return figures
