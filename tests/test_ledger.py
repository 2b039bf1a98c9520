"""gm_cell ledgers against simulation."""
import math

import pytest

from betweenkitsgmc import ledger

# Stored figures of benches/gm_cell_noise.sp and benches/gm_cell_dc.sp on the gm_cell schematic
# (SKY130 tt, 27 C, vdd 1.8 V, Vc 0.2 V, vcm 0.9 V, 1 uA reference, ngspice-45)
NOISE_RUN_NV_RTHZ = 84.17  # vn_in_3mhz_nvrthz
NOISE_RUN_BAND_UVRMS = 37.64  # vn_in_band_uvrms, 2.9 to 3.1 MHz
DC_RUN_IDD_UA = 29.26  # idd_ua
DC_RUN_GM_UAV = 32.33  # gm_vc200_uav


def test_noise_ledger_matches_noise_run():
    total = ledger.noise_ledger(ledger.Design(), temp_c=27.0, f_hz=3e6)["total_v_rthz"] * 1e9
    assert total == pytest.approx(NOISE_RUN_NV_RTHZ, rel=0.15)


def test_band_total_is_density_times_root_bandwidth():
    # a flat density over 200 kHz: the run's band total must be density * sqrt(200 kHz)
    assert NOISE_RUN_BAND_UVRMS == pytest.approx(NOISE_RUN_NV_RTHZ * 1e-3 * math.sqrt(200e3), rel=0.01)


def test_current_ledger_matches_dc_run():
    idd = ledger.current_ledger(ledger.Design())["idd_a"] * 1e6
    assert idd == pytest.approx(DC_RUN_IDD_UA, rel=0.05)


def test_gm_law():
    d = ledger.Design()
    gm = ledger.noise_ledger(d)["gm_a_per_v"]
    assert gm == pytest.approx(2 * 217e-6 * (d.w_in / d.l_in) * d.vc, rel=1e-9)
    assert gm * 1e6 == pytest.approx(DC_RUN_GM_UAV, rel=0.03)


def test_inputs_mirrors_and_opamps_dominate():
    rows = ledger.noise_ledger(ledger.Design())["devices"]
    power = {}
    for r in rows.values():
        power[r["role"]] = power.get(r["role"], 0.0) + r["vn_v_rthz"] ** 2
    total = sum(power.values())
    assert power["cm"] == 0.0 and power["bias"] == 0.0
    assert (power["input"] + power["mirror"] + power["op_pair"] + power["op_load"]) / total > 0.9


# ---- against a fresh .noise run and the bound netlist (not only the stored numbers above)

@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    from betweenkitsgmc import benchrun
    from betweenkitsgmc import netlist as nl
    work = tmp_path_factory.mktemp("ledger")
    path = nl.load("gm_cell", "sky130").write(work / "gm_cell.spice")
    return benchrun.run("benches/gm_cell_noise.sp", [path], "sky130", workdir=work / "run")


def test_noise_ledger_matches_a_fresh_noise_run(noise_run):
    total = ledger.noise_ledger(ledger.Design(), temp_c=27.0, f_hz=3e6)["total_v_rthz"] * 1e9
    assert total == pytest.approx(noise_run["vn_in_3mhz_nvrthz"], rel=0.15)
    # V rms, not V^2: the band total is the density times the root of 200 kHz.
    assert noise_run["vn_in_band_uvrms"] == pytest.approx(
        noise_run["vn_in_3mhz_nvrthz"] * 1e-3 * math.sqrt(200e3), rel=0.02)


def test_ledger_sizes_are_the_netlists():
    """A resized netlist with a stale ledger fails here."""
    from betweenkitsgmc import netlist as nl
    d = ledger.Design()
    net = nl.load("gm_cell", "sky130")
    cell, op = net.cells["gm_cell"].instances, net.cells["opamp"].instances
    assert (cell["XM1"].w, cell["XM1"].l) == (d.w_in, d.l_in)
    for name, wl in d.sizes.items():
        inst = op[name[3:]] if name.startswith("op.") else cell[name]
        assert (inst.w, inst.l) == wl, name
