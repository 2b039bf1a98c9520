"""Corner points and the ngspice runs of sizing."""
from __future__ import annotations

import hashlib
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .benchrun import BenchError, ngspice, parse_figures, parse_sections, write_spiceinit
from .kits import Kit, KitError

ROOT = Path(__file__).resolve().parents[2]
CACHE = ROOT / "build" / "sizing" / "runs"
JOBS = max(1, int(os.environ.get("SIZING_JOBS", "2")))

# Points of the specification's corners at which sizing looks: name -> (corner, temp in C,
# supply as a fraction of the kit's nominal), named corner/temp/supply (ff_low/-40/1.1 is ff_low
# at -40 C and 1.98 V on SKY130).
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (0.9, 1.0, 1.1)


def point_name(corner: str, temp: float, supply: float) -> str:
    return f"{corner}/{temp:g}/{supply:g}"


POINTS = {point_name("tt", 27.0, 1.0): ("tt", 27.0, 1.0)}
for _corner in ("tt", "ss_high", "ff_low"):
    for _temp in TEMPS:
        for _supply in SUPPLIES:
            POINTS[point_name(_corner, _temp, _supply)] = (_corner, _temp, _supply)

TT = "tt/27/1"
SS_HOT = "ss_high/125/0.9"             # slowest: the top of the Vc range binds here
FF_COLD = "ff_low/-40/1.1"             # the largest current at vc_max
FF_HOT = "ff_low/125/1.1"              # the fc floor of the resistors
SS_ALL = [p for p, (c, _, _) in POINTS.items() if c == "ss_high"]
FF_ALL = [p for p, (c, _, _) in POINTS.items() if c == "ff_low"]
# points of the ledgers: tt, both extreme temperatures of ff_low at both ends of the supply, and
# the slowest point
LEDGER_POINTS = (TT, SS_HOT, FF_COLD, FF_HOT, "ff_low/-40/0.9", "ff_low/125/0.9")


class CornerError(RuntimeError):
    """A sizing run that did not run or printed too little."""


def point_vdd(kit: Kit, point: str) -> float:
    return round(kit.vdd * POINTS[point][2], 4)


def header(kit: Kit, point: str, mismatch: bool = False) -> list:
    """Model lines, temperature, supply and the operating-point option of a point; $PDK_ROOT is
    expanded. With mismatch, the kit's mismatch switch is on (each `reset` draws a new sample)."""
    if point not in POINTS:
        raise CornerError(f"unknown point '{point}' (the points are {', '.join(POINTS)})")
    corner, temp, _ = POINTS[point]
    lines = kit.corner_models.get(corner)
    if not lines:
        raise CornerError(f"kit {kit.name} has no models for corner '{corner}'")
    try:
        root = kit.pdk_path("")
    except KitError as e:
        raise CornerError(str(e)) from e
    root = root.rstrip("/")
    out = [line.replace("$PDK_ROOT", root) for line in lines]
    if mismatch:
        out = [kit.mismatch_on if line == kit.mismatch_off else line for line in out]
    for line in out:
        if line.startswith(".include ") and not os.path.isfile(line.split(None, 1)[1]):
            raise CornerError(f"kit {kit.name}: model file {line.split(None, 1)[1]} not found")
    # Source stepping finds the operating point as a supply coming up would. Dynamic gmin
    # stepping once settled H1 on a state with a booster's tail node 0.8 V above vdd, held
    # there by the model's gate current (ff_low, 27 C, 1.98 V, Vc 0.150 V).
    return out + [f".temp {temp:g}", f".param vdd={point_vdd(kit, point):g}", ".option gminsteps=0"]


def run(kit: Kit, point: str, title: str, body: list, control: list, includes: tuple = (),
        cache_dir: Path | str | None = None, timeout_s: int = 600, mismatch: bool = False,
        info: dict | None = None, sections: bool = False) -> dict:
    """One ngspice run at a point: title, the point's header, the included netlists, body and a
    .control block that prints `name = number`. Figures are cached by the deck's text; info,
    where given, is told whether they came from the cache. With sections, the figures come
    split by the log's `section: NAME` lines (benchrun.parse_sections)."""
    lines = [f"* {title}"] + header(kit, point, mismatch)
    for inc in includes:
        p = Path(inc)
        if not p.is_file():
            raise CornerError(f"{p}: netlist not found")
        lines.append(f".include {p.resolve()}")
    deck = "\n".join(lines + body + [".control", "set num_threads=1"] + control
                     + [".endc", ".end"]) + "\n"
    texts = deck + "".join(Path(i).read_text() for i in includes)
    key = hashlib.sha1((texts + ("sections" if sections else "")).encode()).hexdigest()[:16]
    cache = Path(cache_dir) if cache_dir else CACHE
    hit = cache / f"{key}.json"
    info = {} if info is None else info
    info["cached"] = False
    if hit.is_file():
        try:
            figs = json.loads(hit.read_text())
            info["cached"] = True
            return figs
        except json.JSONDecodeError:
            pass
    work = cache / f"run_{key}"
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(kit, work)
    (work / "deck.sp").write_text(deck)
    try:
        rc, log = ngspice(work, "deck.sp", timeout_s)
        figs = parse_sections(log) if sections else parse_figures(log)
    except BenchError as e:
        raise CornerError(f"{title} at {point}: {e}") from e
    (work / "deck.log").write_text(log)
    if rc != 0 or not (figs["all"] if sections else figs):
        raise CornerError(f"{title} at {point}: ngspice exited {rc} with {len(figs)} figures; "
                          f"see {work / 'deck.log'}")
    hit.write_text(json.dumps(figs) + "\n")
    return figs


def map_jobs(fn, items: list) -> list:
    """fn over items, JOBS at a time (the environment's SIZING_JOBS, 2 by default), each job one
    ngspice run or more; the results in the order of items."""
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(fn, items))


def run_all(calls: list) -> list:
    """Several runs, each given as a dict of run()'s arguments; their figures in order."""
    return map_jobs(lambda call: run(**call), calls)


def need(figs: dict, names: list, what: str) -> list:
    """The named figures, or a failure naming the first that is missing."""
    for n in names:
        if n not in figs:
            raise CornerError(f"{what}: '{n}' was not printed")
    return [figs[n] for n in names]


def inner(kit: Kit, path: str, kind: str) -> str:
    """ngspice's name of the transistor inside the kit's device at an instance path."""
    return kit.inner_device.format(path=path.lower(), model=kit.device(kind).lower())


def safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)
