"""Sizing against the thesis ("Design and validation of a Gm-C bandpass sigma-delta modulator
dedicated to front-end ultrasonic receivers") and against worked numbers (in the comments)."""
import json
import math
from decimal import ROUND_HALF_UP, Decimal

import pytest

from betweenkitsgmc import sizing
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.netlist import topology_params
from betweenkitsgmc.sizing import (SizingError, choose_wl, gm_of, h1_bw, h1_q, h1_w0,
                                   measure_uncox, table_5_3, w_over_l)

# Table 5.3 of the thesis (chapter 5), as printed: fc (MHz), fs (MHz), Gm1..Gm8 (uA/V), Vc (mV).
# Kept as strings: the number of printed digits sets each entry's tolerance.
GM = ("Gm1", "Gm2", "Gm3", "Gm4", "Gm5", "Gm6", "Gm7", "Gm8")
PRINTED_5_3 = [
    ("3", "51.2", "14.3", "9.34", "32.20", "-36.61", "12.79", "17.52", "16.58", "-21.05", "200"),
    ("1.5", "25.6", "7.15", "4.67", "16.10", "-18.31", "6.40", "8.76", "8.29", "-10.53", "100"),
    ("0.75", "12.8", "3.58", "2.34", "8.05", "-9.16", "3.20", "4.38", "4.15", "-5.27", "50"),
    ("0.375", "6.4", "1.79", "1.17", "4.03", "-4.58", "1.60", "2.19", "2.08", "-2.64", "25"),
    ("0.1875", "3.2", "0.89", "0.58", "2.02", "-2.29", "0.80", "1.1", "1.04", "-1.32", "12.5"),
]

# Printed entries that the exact scaling of Table 4.1's after-DS column does not give within half
# a unit of their last digit. Each one is the printed entry of the row above, halved and rounded
# half away from zero: the thesis halved the rounded row, so a half-way case (…5 after halving)
# went up, where the exact value lies below it. Keyed by (fc as printed, Gm).
HALVED_FROM_ROW_ABOVE = {
    ("1.5", "Gm4"): "-36.61 / 2 = -18.305 -> -18.31; exact -36.608 / 2 = -18.304",
    ("1.5", "Gm8"): "-21.05 / 2 = -10.525 -> -10.53; exact -21.045 / 2 = -10.5225",
    ("0.75", "Gm2"): "4.67 / 2 = 2.335 -> 2.34; exact 9.338 / 4 = 2.3345",
    ("0.75", "Gm4"): "-18.31 / 2 = -9.155 -> -9.16; exact -36.608 / 4 = -9.152",
    ("0.75", "Gm8"): "-10.53 / 2 = -5.265 -> -5.27; exact -21.045 / 4 = -5.26125",
    ("0.375", "Gm7"): "4.15 / 2 = 2.075 -> 2.08; exact 16.580 / 8 = 2.0725",
    ("0.375", "Gm8"): "-5.27 / 2 = -2.635 -> -2.64; exact -21.045 / 8 = -2.630625",
    ("0.1875", "Gm3"): "4.03 / 2 = 2.015 -> 2.02; exact 32.201 / 16 = 2.0125625",
}
# Not every half-way case went up: in the 0.1875 MHz row, Gm1 (1.79 / 2 = 0.895) and Gm2
# (1.17 / 2 = 0.585) are printed 0.89 and 0.58, the exact values (0.89375, 0.583625). Those agree
# with the exact scaling, so they are checked by it like every other entry.


def _decimals(s: str) -> int:
    return len(s.split(".")[1]) if "." in s else 0


def _half_unit(s: str) -> Decimal:
    return Decimal(1).scaleb(-_decimals(s)) / 2


def _within(value: float, printed: str) -> bool:
    return abs(Decimal(f"{value:.9f}") - Decimal(printed)) <= _half_unit(printed)


def test_table_5_3_rows_scale_fc_fs_vc():
    rows = table_5_3()
    assert len(rows) == len(PRINTED_5_3)
    for row, p in zip(rows, PRINTED_5_3):
        assert _within(row["fc_MHz"], p[0]), (row["fc_MHz"], p[0])
        assert _within(row["fs_MHz"], p[1]), (row["fs_MHz"], p[1])
        assert _within(row["vc_mV"], p[10]), (row["vc_mV"], p[10])
        # fc / fs stays 3 / 51.2 (the NTF notches are fixed in the z-plane).
        assert math.isclose(row["fc_MHz"] / row["fs_MHz"], 3 / 51.2)
    # The 0.1875 MHz row: Table 5.3 prints fs = 3.2 MHz, which keeps fc / fs = 3 / 51.2. The
    # caption of the thesis's Fig. 5.7 gives fs = 6.4 MHz for fc = 187.5 kHz, the fs of the row
    # above; that caption disagrees with the table and with the scaling, the table is kept.
    assert rows[4]["fs_MHz"] == pytest.approx(3.2)
    assert rows[4]["fs_MHz"] != pytest.approx(6.4)


def test_table_5_3_every_gm_entry():
    rows = table_5_3()
    disagree = set()
    for r, (row, p) in enumerate(zip(rows, PRINTED_5_3)):
        for j, name in enumerate(GM):
            printed = p[2 + j]
            if not _within(row["gm_uA_V"][name], printed):
                disagree.add((p[0], name))
    # Exactly the listed entries disagree with the exact scaling.
    assert disagree == set(HALVED_FROM_ROW_ABOVE)


@pytest.mark.parametrize("fc,name", sorted(HALVED_FROM_ROW_ABOVE))
def test_table_5_3_disagreeing_entries_are_halved_rounded_row_above(fc, name):
    # Reason for each entry: HALVED_FROM_ROW_ABOVE[(fc, name)].
    r = [p[0] for p in PRINTED_5_3].index(fc)
    j = 2 + GM.index(name)
    above, printed = Decimal(PRINTED_5_3[r - 1][j]), PRINTED_5_3[r][j]
    q = Decimal(1).scaleb(-_decimals(printed))
    assert (above / 2).quantize(q, rounding=ROUND_HALF_UP) == Decimal(printed)
    # And the exact value lies outside the printed rounding (so this is no tolerance matter).
    exact = sizing.GM_AFTER_DS[name] * 0.5 ** r
    assert not _within(exact, printed)


def test_table_5_3_first_row_is_table_4_1_after_ds():
    assert table_5_3()[0]["gm_uA_V"] == sizing.GM_AFTER_DS
    assert sizing.GM_AFTER_DS["Gm4"] == -36.608 and sizing.GM_BEFORE_DS["Gm2"] == 51.2


def test_h1_w0_q_at_one_point():
    # Gm2 = 9.338 uS, Gm4 = -36.608 uS (Table 4.1 after DS), C = 1 pF, R1 = 1 Mohm, R2 = 250 kohm.
    # 1/(R1 R2) = 1 / 2.5e11 = 4.0e-12 S2; Gm2 Gm4 = -341.845504e-12 S2.
    # w0 = sqrt(4.0e-12 + 341.845504e-12) / 1e-12 = sqrt(3.45845504e-10) / 1e-12
    #    = 1.8596922e-5 / 1e-12 = 1.8596922e7 rad/s (f0 = 2.9598 MHz).
    # BW = (1/1e6 + 1/250e3) / 1e-12 = (1e-6 + 4e-6) / 1e-12 = 5.0e6 rad/s.
    # Q = 1.8596922e7 / 5.0e6 = 3.719384.
    # A factor 2 anywhere (w0 in Hz x 2 pi, BW / 2, C / 2) moves these. BW and w0 are symmetric in
    # R1 and R2 (eq. 4.15's denominator), so a swap cannot show in them: the test catches a BW
    # that keeps one resistor only, 1/(C R1) = 1e6 or 1/(C R2) = 4e6 rad/s, against 5e6.
    gm2, gm4, c, r1, r2 = 9.338e-6, -36.608e-6, 1e-12, 1e6, 250e3
    assert h1_w0(gm2, gm4, c, r1, r2) == pytest.approx(1.8596922e7, rel=1e-6)
    assert h1_bw(c, r1, r2) == pytest.approx(5.0e6, rel=1e-9)
    assert h1_q(gm2, gm4, c, r1, r2) == pytest.approx(3.719384, rel=1e-6)
    assert h1_q(gm2, gm4, c, r2, r1) == pytest.approx(3.719384, rel=1e-6)
    # R1 removed (eq. 4.19 to 4.21), R2 = 100 kohm: w0 = sqrt(Gm2 |Gm4|) / C
    # = sqrt(341.845504e-12) / 1e-12 = 1.8489065e7 rad/s (2.9426 MHz); BW = 1 / (C R2) = 1e7 rad/s;
    # Q = C R2 w0 = 1.8489065.
    assert h1_w0(gm2, gm4, c, math.inf, 100e3) == pytest.approx(1.8489065e7, rel=1e-6)
    assert h1_q(gm2, gm4, c, math.inf, 100e3) == pytest.approx(1.8489065, rel=1e-6)
    assert h1_q(gm2, gm4, c) == math.inf
    with pytest.raises(SizingError):
        h1_w0(gm2, -gm4, c)          # no resonance when Gm2 Gm4 > 1/(R1 R2)


def test_wl_law_at_one_point():
    # Gm = 14.3 uA/V, un Cox = 200 uA/V2, Vc = 0.2 V: W/L = 14.3 / (2 * 200 * 0.2) = 0.17875.
    assert w_over_l(14.3, 200.0, 0.2) == pytest.approx(0.17875, rel=1e-12)
    assert w_over_l(-14.3, 200.0, 0.2) == pytest.approx(0.17875, rel=1e-12)
    # W = max(0.42, 0.17875 * 1 um) = 0.42 um; L = 0.42 / 0.17875 = 2.3497 -> 2.35 um;
    # Gm = 2 * 200 * (0.42 / 2.35) * 0.2 = 14.2979 uA/V.
    assert choose_wl(0.17875, 0.42) == (0.42, 2.35)
    assert gm_of(0.42 / 2.35, 200.0, 0.2) == pytest.approx(14.2979, abs=1e-4)
    # A ratio above 0.42: L = 1 um, W = ratio.
    assert choose_wl(2.0, 0.42) == (2.0, 1.0)


def test_uncox_measured_and_cached(tmp_path):
    # One ngspice run (about 5 s) in a fresh cache folder, then the cached value.
    kit = get_kit("sky130")
    first = measure_uncox(kit, cache_dir=tmp_path)
    assert not first["cached"]
    assert list(tmp_path.glob("*.json")), "no cached run in the cache folder"
    # The developer guide's figure for nfet_01v8 W/L = 1 at VGS 0.9 V, VDS 0.2 V: 217 uA/V2.
    assert first["uncox_uA_V2"] == pytest.approx(217, rel=0.03)
    again = measure_uncox(kit, cache_dir=tmp_path)
    assert again["cached"] and again["uncox_uA_V2"] == first["uncox_uA_V2"]


def test_uncox_fails_without_ngspice_or_pdk_root(tmp_path, monkeypatch):
    kit = get_kit("sky130")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice"):
        measure_uncox(kit, cache_dir=tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT"):
        measure_uncox(kit, cache_dir=tmp_path)


def test_sizing_json(tmp_path):
    # The kit's JSON from the cached un Cox run: W/L from the law, W >= 0.42 um, L >= 1 um.
    out = sizing.write("sky130", tmp_path / "sky130.json", cache_dir=sizing.SIZING_DIR)
    d = json.loads(out.read_text())
    u = d["uncox"]["uncox_uA_V2"]
    for name, t in d["wl"].items():
        assert t["w_over_l"] == pytest.approx(abs(t["gm_uA_V"]) / (2 * u * 0.2))
        assert t["w_um"] >= 0.42 and t["l_um"] >= 1.0
        assert t["gm_result_uA_V"] == pytest.approx(t["gm_uA_V"], rel=0.01)
    assert len(d["table_5_3"]) == 5
    # the parameters are those that the topologies of H1 and its arrays use, and no other
    used = set()
    for cell in ("gm_core1", "gm_core2", "resonator_h1", "cap_c1", "cap_c2", "res_r1", "res_r2"):
        used |= topology_params(cell)
    assert set(d["params"]) == used
    inc = (tmp_path / "sky130.param.sp").read_text().splitlines()
    assert inc[0].startswith("* ") and any(x.startswith(".param h1_vc_max=") for x in inc)


def _h1_data():
    path = sizing.SIZING_DIR / "sky130.json"
    if not path.is_file():
        print("writing the sizing first")
        sizing.write("sky130")
    return json.loads(path.read_text())["h1"]


def test_h1_cmfb_range_and_chord_checks_hold():
    # design review R3 and R5 on the chosen design
    h1 = _h1_data()
    for core, r in h1["checks"]["mismatch"].items():
        print(f"core{core}_cmfb_range_ua = {r['range_uA']:g}  need = {r['need_worst_uA']:.2f}")
        assert r["holds"] and r["range_uA"] >= r["need_worst_uA"]
    for group, r in h1["checks"]["chord_ss_hot_vc_max"].items():
        print(f"{group}_chord_uav = {r['chord_uA_V']:.2f}  need = {r['need_uA_V']:.2f}")
        assert r["holds"] and r["chord_uA_V"] >= r["need_uA_V"]


def test_h1_ledgers_name_their_worst_points():
    h1 = _h1_data()
    lim = h1["limits"]
    assert lim == {"idd_max_ua": 500.0, "vn_max_uv": 60.0}
    for point, r in h1["ledgers"].items():
        print(f"{point}: vn = {r['vn_in_uVrms']:.1f} uV, idd at vc_max = {r['idd_vcmax_uA']:.0f} uA")
        assert math.isfinite(r["vn_in_uVrms"]) and r["vn_in_uVrms"] > 0
        # every vdd device's current and the reference add up to the supply current
        assert sum(r["current_devices_uA"].values()) + 2.0 == pytest.approx(r["idd_vcmax_uA"], abs=0.5)


def test_h1_fc_floor_past_its_limit_fails(monkeypatch, tmp_path):
    # R1 and R2 carrying 30 % of the conductance hold fc up past 0.375 MHz at ff_low/125 C
    from betweenkitsgmc import corners, sizing_h1
    kit = get_kit("sky130")
    tc = sizing_h1.rpoly_tc(kit)
    meas = {p: sizing_h1.measure_point(kit, p, tc=tc) for p in corners.POINTS}
    monkeypatch.setattr(sizing_h1, "R_SHARE", 0.3)
    with pytest.raises(sizing_h1.SizingH1Error, match="floor fc at"):
        sizing_h1.size_candidate(kit, sizing.GM_AFTER_DS, meas, 2.25, 1.5, tmp_path)
