"""Pole-pair fit of H1."""
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

F_TUNE = 3.0e6
TUNE_TOL = 1e-3
SEARCH_TOL = 2e-4
SEARCH_STEPS = 8
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FitError(ValueError):
    """A response with no stable pole pair in it."""


class BenchFileError(RuntimeError):
    """A bench file that is missing or garbled."""


# read the bench's files


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchFileError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != names:
        raise BenchFileError(f"{path}: the header is not '<scale> {' '.join(names)}'")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchFileError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 8 or table.shape[1] != len(names) + 1:
        raise BenchFileError(f"{path}: {len(lines) - 1} rows of {len(names) + 1} numbers expected")
    if not np.all(np.isfinite(table)):
        raise BenchFileError(f"{path}: a value is not finite")
    return table


def read_response(path):
    """Frequency (Hz) and the complex differential response of an AC sweep."""
    table = read_columns(path, ["hr", "hi"])
    freq = table[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchFileError(f"{path}: the frequencies do not rise")
    return freq, table[:, 1] + 1j * table[:, 2]


def read_log(folder):
    """The `name = number` lines of the deck's run.log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchFileError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                continue
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchFileError(f"{where}: {', '.join(missing)} not printed")
    garbled = [name for name in names if not math.isfinite(figures[name])]
    if garbled:
        raise BenchFileError(f"{where}: {', '.join(garbled)} not a finite number")
    return [figures[name] for name in names]


# fit


def fit_biquad(freq, response, rounds=8):
    """fc (Hz), Q, the relative residual and the coefficients of (a1 s + a0) / (s^2 + b1 s + b0)
    fitted to a complex response by least squares."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 4:
        raise FitError(f"{len(freq)} points are too few for a biquad")
    norm = math.sqrt(freq[0] * freq[-1])
    s = 1j * freq / norm
    h = np.asarray(response, dtype=complex)
    weight = np.ones(len(s))
    for _ in range(rounds):
        rows = np.column_stack([s, np.ones_like(s), -s * h, -h]) * weight[:, None]
        target = s * s * h * weight
        a1, a0, b1, b0 = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                         np.concatenate([target.real, target.imag]), rcond=None)[0]
        # Reweight by the last denominator, so that the error of H itself is fitted
        # rather than that of H times the denominator.
        weight = 1 / np.maximum(np.abs(s * s + b1 * s + b0), 1e-12)
    if not (b0 > 0 and b1 > 0):
        raise FitError(f"no stable pole pair (b1 = {b1:.3g}, b0 = {b0:.3g})")
    model = (a1 * s + a0) / (s * s + b1 * s + b0)
    residual = float(np.sqrt(np.mean(np.abs(model - h) ** 2) / np.mean(np.abs(h) ** 2)))
    return {"fc": math.sqrt(b0) * norm, "q": math.sqrt(b0) / b1, "residual": residual,
            "a1": a1 * norm, "a0": a0 * norm * norm, "b1": b1 * norm, "b0": b0 * norm * norm}


def fit_response(freq, response, rounds=4):
    """The pole pair of a sweep: fitted over 0.5 to 2 times the |H| peak, then over 0.5 to 2
    times the fitted fc until the window stays, because the peak can sit far below the pole."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    peak = float(freq[np.argmax(np.abs(response))])
    centre, fit = peak, None
    for _ in range(rounds):
        inside = (freq >= 0.5 * centre) & (freq <= 2 * centre)
        fit = fit_biquad(freq[inside], response[inside])
        if abs(fit["fc"] / centre - 1) < 1e-3:
            break
        if not freq[0] <= fit["fc"] <= freq[-1]:
            raise FitError(f"the pole pair at {fit['fc']:.4g} Hz lies outside the sweep")
        centre = fit["fc"]
    fit["peak"] = peak
    return fit


def gain_at_pole(fit):
    """|H| at the fitted fc: |a1 j w0 + a0| / (b1 w0), w0 = sqrt(b0)."""
    w0 = math.sqrt(fit["b0"])
    return abs(1j * w0 * fit["a1"] + fit["a0"]) / (fit["b1"] * w0)


def in_window(cm, low, high):
    """True where the output common mode lies inside the small-signal window, edges included."""
    return low <= cm <= high


def tuned(fc, vc, vc_min, vc_max):
    """True where fc is within 0.1 % of 3.0 MHz and Vc inside the allowed range."""
    return abs(fc / F_TUNE - 1) <= TUNE_TOL and vc_min < vc < vc_max


# Vc search


def write_raw(path, values):
    """A one-point ASCII rawfile that ngspice's load reads."""
    names = list(values)
    lines = ["Title: polefit", "Date: 0", "Plotname: search", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{name}\tunknown" for i, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[names[0]]:.10e}"]
    lines += [f"\t{values[name]:.10e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def next_vc(steps, low, high):
    """The next Vc: fc taken proportional to Vc from the first step, secant steps after."""
    vc, fc = steps[-1]
    if len(steps) == 1 or steps[-2][1] == fc:
        guess = vc * F_TUNE / fc
    else:
        vc_old, fc_old = steps[-2]
        guess = vc + (F_TUNE - fc) * (vc - vc_old) / (fc - fc_old)
    return min(max(guess, low), high)


def search_step(folder, args):
    """One step of the Vc search; the state is kept in search.json of the run folder."""
    folder = Path(folder)
    state_path, raw = folder / "search.json", folder / "search.raw"
    raw.unlink(missing_ok=True)
    if args[0] == "start":
        vc, vc_min, vc_max = (float(word) for word in args[1:4])
        state = {"vc_min": vc_min, "vc_max": vc_max, "steps": [], "next": vc}
        searching = 1
    else:
        state = json.loads(state_path.read_text())
        vc = float(args[1])
        freq, response = read_response(folder / args[0])
        try:
            fc = fit_response(freq, response)["fc"]
        except FitError:
            fc = 0.0
        state["steps"].append([vc, fc])
        # Stop where nothing resonates, where fc is tuned, or at the last step.
        done = fc == 0 or abs(fc / F_TUNE - 1) <= SEARCH_TOL or len(state["steps"]) >= SEARCH_STEPS
        if not done:
            state["next"] = next_vc(state["steps"], 0.5 * state["vc_min"], 1.5 * state["vc_max"])
            done = state["next"] == vc
        searching = 0 if done else 1
    state_path.write_text(json.dumps(state) + "\n")
    last = state["steps"][-1] if state["steps"] else [state["next"], 0.0]
    # A search that ends untuned leaves the step nearest 3.0 MHz: the fitted fc can move by
    # 0.2 % between Vc steps of tens of uV, where the fit's window shifts by one point.
    if not searching and abs(last[1] / F_TUNE - 1) > SEARCH_TOL:
        resonant = [step for step in state["steps"] if step[1] > 0]
        if resonant:
            last = min(resonant, key=lambda step: abs(step[1] / F_TUNE - 1))
    write_raw(raw, {"vc_next": state["next"], "searching": searching,
                    "vc_tried": last[0], "fc_tried": last[1], "steps": len(state["steps"])})


# figures of the tune bench


def tune_figures(folder):
    """Every figure of the tune bench that its run allows: the pole pair at vc_min, the tuned
    point and vc_max, the reach where the output common mode lies in its small-signal window,
    and the figures that count only at a tuned point."""
    log = read_log(folder)
    where = Path(folder) / "run.log"
    vc_min, vc_max, vc, q_sized, gain_sized = need(
        log, ["vc_min_v", "vc_max_v", "vc_tuned_v", "q_sized", "gain_sized_db"], where)
    cm_min, cm_max, low, high = need(
        log, ["out_cm_vcmin_v", "out_cm_vcmax_v", "win_lo_v", "win_hi_v"], where)
    out = {}
    fits = {}
    for name in ("vcmin", "tuned", "vcmax"):
        try:
            fits[name] = fit_response(*read_response(Path(folder) / f"ac_{name}.txt"))
        except FitError:
            fits[name] = None

    # reach rows, only with the output common mode in its window: a lower limit may read 0
    # where nothing resonates or the common mode is out, an upper limit never
    inside = {"vcmin": in_window(cm_min, low, high), "vcmax": in_window(cm_max, low, high)}
    out["fc_vcmax_mhz"] = fits["vcmax"]["fc"] / 1e6 if fits["vcmax"] and inside["vcmax"] else 0.0
    if fits["vcmin"] and inside["vcmin"]:
        out["fc_vcmin_mhz"] = fits["vcmin"]["fc"] / 1e6
    for name in ("vcmin", "vcmax"):
        out[f"cm_in_window_{name}"] = float(inside[name])
        if fits[name] and not inside[name]:
            out[f"fc_{name}_out_of_window_mhz"] = fits[name]["fc"] / 1e6
    for name, fit in fits.items():
        if fit:
            out[f"q_{name}"] = fit["q"]
            out[f"fit_residual_{name}_pct"] = 100 * fit["residual"]
            out[f"peak_{name}_mhz"] = fit["peak"] / 1e6

    # tuned-only figures under their row names, otherwise under datasheet names
    fit = fits["tuned"]
    if fit:
        out["fc_tuned_mhz"] = fit["fc"] / 1e6
    is_tuned = bool(fit) and tuned(fit["fc"], vc, vc_min, vc_max)
    out["tuned"] = float(is_tuned)
    suffix = "" if is_tuned else "_untuned"
    if fit:
        out[f"q_err{suffix}_pct"] = 100 * (fit["q"] / q_sized - 1)
        gain = gain_at_pole(fit)
        if gain > 0:
            out[f"h1_gain{suffix}_db"] = 20 * math.log10(gain)
            out[f"h1_gain_err{suffix}_pct"] = 100 * (gain / 10 ** (gain_sized / 20) - 1)
    if "vn_band_uvrms" in log and math.isfinite(log["vn_band_uvrms"]) and log["vn_band_uvrms"] > 0:
        out[f"vn_in{suffix}_uvrms"] = log["vn_band_uvrms"]
    return out


def main(argv):
    if len(argv) >= 2 and argv[0] == "search":
        search_step(os.getcwd(), argv[1:])
        return 0
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchFileError("no run folder: give it or set SIGNOFF_DIR")
    for name, value in tune_figures(folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchFileError, json.JSONDecodeError, KeyError, IndexError) as error:
        print(f"polefit: {error}", file=sys.stderr)
        sys.exit(2)
