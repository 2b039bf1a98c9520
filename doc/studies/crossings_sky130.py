"""Tune at the corner crossings."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from betweenkitsgmc import benchrun  # noqa: E402
from betweenkitsgmc.kits import get_kit  # noqa: E402
from betweenkitsgmc.kits.sky130 import _corner_models  # noqa: E402

# each process corner with the passives pushed the other way
CROSSINGS = {"ss_low": ("ss", "low"), "ff_high": ("ff", "high")}
TEMPS = (-40, 27, 125)
SUPPLIES = (1.62, 1.8, 1.98)
FIGURES = ("vc_tuned_v", "fc_vcmax_mhz", "fc_vcmin_mhz", "q_err_pct", "q_err_untuned_pct",
           "vn_in_uvrms", "idd_max_ua", "out_cm_v")


def run(name, temp, vdd, folder):
    kit = get_kit("sky130")
    root = kit.pdk_path("").rstrip("/")
    header = [line.replace("$PDK_ROOT", root) for line in _corner_models(*CROSSINGS[name])]
    header += [f".temp {temp}", f".param vdd={vdd}"]
    netlist = ROOT / "build" / "netlist" / "sky130" / "resonator_h1.spice"
    params = ROOT / "build" / "sizing" / "sky130.param.sp"
    return benchrun.run_bench(ROOT / "benches" / "tune.sp", header, [netlist, params],
                              folder / f"{name}_{temp}_{vdd}",
                              post=f"{sys.executable} benches/polefit.py")


def main():
    folder = ROOT / "build" / "studies" / "crossings"
    print("| crossing | temp (C) | vdd (V) | " + " | ".join(FIGURES) + " |")
    print("|" + "---|" * (len(FIGURES) + 3))
    for name in CROSSINGS:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                try:
                    figures = run(name, temp, vdd, folder)
                    cells = [f"{figures[f]:.4g}" if f in figures else "" for f in FIGURES]
                except benchrun.BenchError as error:
                    cells = [f"void: {error}"] + [""] * (len(FIGURES) - 1)
                print(f"| {name} | {temp} | {vdd} | " + " | ".join(cells) + " |", flush=True)


if __name__ == "__main__":
    main()
