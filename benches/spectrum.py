"""Coherent spectrum of H1's output."""
import os
import sys
from pathlib import Path

import numpy as np

from polefit import BenchFileError, need, read_columns, read_log, tuned

MIN_PERIODS = 4
MIN_POINTS_A_PERIOD = 8
COHERENCE_TOL = 1e-4


def coherent_record(time, values, f_in):
    """The samples of a uniform record that spans a whole number of periods of f_in, and that
    number. A record that closes on the phase where it began loses its last sample."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    steps = np.diff(time)
    if len(steps) < 2 or np.any(steps <= 0):
        raise BenchFileError("the record's time does not rise")
    step = steps.mean()
    if np.max(np.abs(steps / step - 1)) > 1e-6:
        raise BenchFileError("the record is not evenly sampled")
    for count in (len(time) - 1, len(time)):
        periods = count * step * f_in
        if abs(periods - round(periods)) < COHERENCE_TOL and round(periods) >= 1:
            periods = int(round(periods))
            break
    else:
        raise BenchFileError(f"the record holds {len(time) * step * f_in:.4f} periods of "
                             f"{f_in:g} Hz, not a whole number, so it is not coherent")
    if periods < MIN_PERIODS:
        raise BenchFileError(f"the record holds {periods} periods, fewer than {MIN_PERIODS}")
    if count < MIN_POINTS_A_PERIOD * periods:
        raise BenchFileError(f"{count / periods:.1f} points a period, fewer than {MIN_POINTS_A_PERIOD}")
    return values[:count], periods


def harmonics(values, periods, orders=(1, 2, 3)):
    """Amplitude of each harmonic of a coherent record, by an FFT without a window."""
    spectrum = np.abs(np.fft.rfft(values - values.mean())) * 2 / len(values)
    return {order: float(spectrum[order * periods]) for order in orders}


def dbc(amplitude, fundamental):
    return 20 * np.log10(max(amplitude, 1e-30) / fundamental)


def hd3_figures(folder):
    """hd3_dbc, where the run was tuned, and the figures of the datasheet."""
    folder = Path(folder)
    log = read_log(folder)
    f_in, vc, fc, vc_min, vc_max = need(
        log, ["f_in_hz", "vc_tuned_v", "fc_search_mhz", "vc_min_v", "vc_max_v"], folder / "run.log")
    table = read_columns(folder / "tran.txt", ["vout", "vcm_out"])
    vout, periods = coherent_record(table[:, 0], table[:, 1], f_in)
    vcm = table[:len(vout), 2]
    amp = harmonics(vout, periods)
    out = {"out_swing_vpp": float(vout.max() - vout.min()),
           "out_cm_mean_v": float(vcm.mean()),
           "out_cm_pp_mv": 1e3 * float(vcm.max() - vcm.min()),
           "fund_vpk": amp[1]}
    # An upper-limit row never reads a stand-in, so a dead output prints no harmonic.
    if amp[1] > 1e-6:
        out["hd2_dbc"] = dbc(amp[2], amp[1])
        suffix = "" if tuned(fc * 1e6, vc, vc_min, vc_max) else "_untuned"
        out[f"hd3{suffix}_dbc"] = dbc(amp[3], amp[1])
    return out


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchFileError("no run folder: give it or set SIGNOFF_DIR")
    for name, value in hd3_figures(folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchFileError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(2)
