"""Tune at the corner crossings."""
import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from betweenkitsgmc import benchrun, netlist, sizing_h1  # noqa: E402
from betweenkitsgmc.extracted import ExtractedError, scale_r1_r2  # noqa: E402
from betweenkitsgmc.kits import get_kit  # noqa: E402
from betweenkitsgmc.kits.sky130 import _corner_models  # noqa: E402

# each process corner with the passives pushed the other way
CROSSINGS = {"ss_low": ("ss", "low"), "ff_high": ("ff", "high")}
TEMPS = (-40, 27, 125)
SUPPLIES = (1.62, 1.8, 1.98)
FIGURES = ("vc_tuned_v", "fc_vcmax_mhz", "fc_vcmin_mhz", "cm_in_window_vcmin", "cm_in_window_vcmax",
           "q_err_pct", "q_err_untuned_pct", "vn_in_uvrms", "idd_max_ua", "h1_gain_err_pct",
           "out_cm_v", "out_cm_vcmax_v")
SIZING = ROOT / "build" / "sizing"
EXTRACTED = ROOT / "build" / "extracted" / "resonator_h1.spice"


def bind(params, tc, temp, flat, folder):
    """resonator_h1 in folder, with R1 and R2 at their value at temp unless flat."""
    factor = 1.0 if flat else sizing_h1.r_factor(tc, temp)
    # R1 and R2 are long strips, so scaling their length scales their resistance
    lengths = {f"l_r{n}": round(params[f"l_r{n}"] * factor, 3) for n in (1, 2)}
    folder.mkdir(parents=True, exist_ok=True)
    path = netlist.load("resonator_h1", "sky130", {**params, **lengths}).write(folder / "resonator_h1.spice")
    return path, factor


def copy_extracted(text, tc, temp, flat, folder):
    """The extracted resonator_h1 in folder, with R1 and R2 at their value at temp unless flat."""
    factor = 1.0 if flat else sizing_h1.r_factor(tc, temp)
    if not flat:
        text, strips = scale_r1_r2(text, factor, get_kit("sky130"))
        print(f"{folder.name}: {strips} strips of R1 and R2 drawn {factor:.4f} times as long",
              file=sys.stderr, flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "resonator_h1.spice"
    path.write_text(text)
    return path, factor


def run(name, temp, vdd, netlist_path, param_path, folder):
    kit = get_kit("sky130")
    root = kit.pdk_path("").rstrip("/")
    header = [line.replace("$PDK_ROOT", root) for line in _corner_models(*CROSSINGS[name])]
    header += [f".temp {temp}", f".param vdd={vdd}"]
    return benchrun.run_bench(ROOT / "benches" / "tune.sp", header, [netlist_path, param_path], folder,
                              post=f"{sys.executable} benches/polefit.py")


def point(name, temp, vdd, params, tc, flat, param_path, base, extracted):
    """One run's row cells; a void run gives its error in place of the figures."""
    folder = base / f"{name}_{temp}_{vdd}"
    start = time.monotonic()
    factor = 1.0 if flat else sizing_h1.r_factor(tc, temp)
    try:
        if extracted is None:
            netlist_path, factor = bind(params, tc, temp, flat, folder)
        else:
            netlist_path, factor = copy_extracted(extracted, tc, temp, flat, folder)
        figures = run(name, temp, vdd, netlist_path, param_path, folder)
        cells = [f"{figures[f]:.4g}" if f in figures else "" for f in FIGURES]
        state = "done"
    except (benchrun.BenchError, ExtractedError) as error:
        cells = [f"void: {error}"] + [""] * (len(FIGURES) - 1)
        state = "void"
    print(f"{state}: {name} {temp} C {vdd} V, R at {factor:.4f}, in {time.monotonic() - start:.0f} s",
          file=sys.stderr, flush=True)
    return [name, str(temp), str(vdd), f"{factor:.4f}"] + cells


def main():
    parser = argparse.ArgumentParser(description="Tune H1 at the corner crossings of SKY130.")
    parser.add_argument("--flat-r", action="store_true",
                        help="keep R1 and R2 as sized instead of following tc1 and tc2")
    parser.add_argument("--extracted", action="store_true",
                        help="run on the netlist that signoff extract wrote to "
                             f"{EXTRACTED.relative_to(ROOT)} instead of the schematic")
    args = parser.parse_args()

    # read the sizing once and keep its .param include with the runs
    data = json.loads((SIZING / "sky130.json").read_text())
    params, tc = data["h1"]["design"]["params"], data["h1"]["rpoly_tc"]
    folder = ("extracted_" if args.extracted else "") + ("flat_r" if args.flat_r else "scaled_r")
    base = ROOT / "build" / "studies" / "crossings" / folder
    base.mkdir(parents=True, exist_ok=True)
    param_path = Path(shutil.copy(SIZING / "sky130.param.sp", base / "sky130.param.sp"))

    # read the extracted netlist once
    extracted = None
    if args.extracted:
        if not EXTRACTED.is_file():
            sys.exit(f"{EXTRACTED}: not found, so run "
                     "signoff extract signoff/modulator-sky130.toml resonator_h1 first")
        extracted = EXTRACTED.read_text()

    # run two at a time, each ngspice on one thread
    jobs = [(name, temp, vdd) for name in CROSSINGS for temp in TEMPS for vdd in SUPPLIES]
    print(f"{len(jobs)} runs into {base} on the {'extracted' if args.extracted else 'schematic'} H1, "
          f"R1 and R2 {'as sized' if args.flat_r else 'over temperature'}", file=sys.stderr, flush=True)
    rows = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(point, *job, params, tc, args.flat_r, param_path, base, extracted): job
                   for job in jobs}
        for future in as_completed(futures):
            rows[futures[future]] = future.result()

    # print the table in run order
    print("| crossing | temp (C) | vdd (V) | R factor | " + " | ".join(FIGURES) + " |")
    print("|" + "---|" * (len(FIGURES) + 4))
    for job in jobs:
        print("| " + " | ".join(rows[job]) + " |", flush=True)


if __name__ == "__main__":
    main()
