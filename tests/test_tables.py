# ---------------------------------------------------------------------------
# test_tables.py : device sizing table sweeps and parser
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts" / "tables"))

import mos_tables  # noqa: E402
import npn_tables  # noqa: E402
from ngspice_run import SpiceError, read_wrdata, run_deck  # noqa: E402

BOLTZMANN_EV = 8.617333e-5

# npn13G2 model card figures for Nx = 1
NPN_NF        = 1.018
NPN_RE_OHM    = 7.13 * 4.0

GOOD_WRDATA = (
    " v-sweep        id0            gm0           \n"
    " 0.0000000e+00  1.0000000e-06  2.0000000e-05 \n"
    " 5.0000000e-03  2.0000000e-06  4.0000000e-05 \n"
)

# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------


def test_parser_reads_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD_WRDATA)
    data = read_wrdata(path, ["id0", "gm0"], rows=2)
    assert data["scale"].tolist() == [0.0, 5e-3]
    assert data["id0"].tolist() == [1e-6, 2e-6]
    assert data["gm0"].tolist() == [2e-5, 4e-5]


def test_parser_fails_on_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_wrdata(tmp_path / "absent.dat", ["id0", "gm0"])


def test_parser_fails_on_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(SpiceError, match="no data"):
        read_wrdata(path, ["id0", "gm0"])


@pytest.mark.parametrize("garbled, message", [
    (GOOD_WRDATA.replace("2.0000000e-06", "2.00000X0e-06"), "unparsed"),
    (GOOD_WRDATA.replace("4.0000000e-05", ""), "fields"),
    (GOOD_WRDATA.replace("4.0000000e-05", "nan"), "non-finite"),
    (GOOD_WRDATA.replace("gm0", "gds0"), "header"),
    (GOOD_WRDATA + " 1.0e-02  3.0e-06\n", "fields"),
])
def test_parser_fails_on_garbled_file(tmp_path, garbled, message):
    path = tmp_path / "garbled.dat"
    path.write_text(garbled)
    with pytest.raises(SpiceError, match=message):
        read_wrdata(path, ["id0", "gm0"])


def test_parser_fails_on_short_table(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(GOOD_WRDATA)
    with pytest.raises(SpiceError, match="expected 3"):
        read_wrdata(path, ["id0", "gm0"], rows=3)


def test_failed_deck_raises(tmp_path):
    deck = (
        "* deck with an unknown subcircuit\n"
        "V1 a 0 DC 1\n"
        "X1 a 0 no_such_device\n"
        ".control\nset num_threads=1\nop\n.endc\n.end\n"
    )
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path, "broken")

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------


def test_transit_frequency_of_single_pole():
    frequency = np.logspace(5, 12, 141)
    beta, beta_corner = 500.0, 1e6
    h21 = np.abs(beta / (1.0 + 1j * frequency / beta_corner))
    ft = npn_tables.transit_frequency(frequency, h21, beta)
    assert ft == pytest.approx(beta * beta_corner, rel=0.01)


def test_transit_frequency_fails_without_crossing():
    frequency = np.logspace(5, 8, 61)
    with pytest.raises(SpiceError, match="never crosses"):
        npn_tables.transit_frequency(frequency, np.full(61, 300.0), 300.0)


def synthetic_curve():
    vgs = np.linspace(0.0, 2.0, 401)
    efficiency = np.select(
        [vgs <= 0.1, vgs <= 0.3, vgs <= 0.5],
        [25.0 + 100.0 * vgs, 35.0 - 50.0 * (vgs - 0.1), 25.0 + 25.0 * (vgs - 0.3)],
        30.0 / (1.0 + (vgs - 0.5) / 0.1),
    )
    return {"vgs_v": vgs, "gm_over_id_per_v": efficiency, "id_per_w_ua_per_um": vgs ** 2}


def test_gm_over_id_lookup_takes_strong_inversion_branch():
    point = mos_tables.at_gm_over_id(synthetic_curve(), 10.0)
    assert point["vgs_v"] == pytest.approx(0.7, abs=1e-3)
    assert point["id_per_w_ua_per_um"] == pytest.approx(0.49, rel=0.01)


@pytest.mark.parametrize("target", [1.0, 33.0])
def test_gm_over_id_lookup_fails_outside_branch(target):
    with pytest.raises(SpiceError, match="outside"):
        mos_tables.at_gm_over_id(synthetic_curve(), target)


@pytest.fixture(scope="module")
def npn_tt(tmp_path_factory):
    rows = npn_tables.sweep_npn("hbt_typ", 27, tmp_path_factory.mktemp("npn"), currents=[10e-6])
    return dict(zip(npn_tables.COLUMNS, rows[0]))


def test_npn_gm_over_ic_is_one_over_n_vt(npn_tt):
    # The emitter resistance of the unit device alone lowers gm/Ic by 1% at
    # 10 uA, so it is counted in the expected value.
    vt = BOLTZMANN_EV * (27.0 + 273.15)
    expected = 1.0 / (NPN_NF * vt + 10e-6 * NPN_RE_OHM)
    assert npn_tt["ic_ua"] == pytest.approx(10.0, rel=1e-3)
    assert npn_tt["gm_over_ic_per_v"] == pytest.approx(expected, rel=0.03)
    assert npn_tt["gm_ms"] == pytest.approx(expected * 10e-6 * 1e3, rel=0.03)


def test_npn_ft_agrees_with_capacitances(npn_tt):
    assert npn_tt["ft_ghz"] == pytest.approx(npn_tt["ft_cap_ghz"], rel=0.05)


@pytest.fixture(scope="module")
def nmos_tt(tmp_path_factory):
    return mos_tables.sweep_mos("sg13_hv_nmos", "mos_tt", 27, tmp_path_factory.mktemp("nmos"))


def test_mos_gm_matches_current_slope(nmos_tt):
    curve = nmos_tt[1.0]
    i = int(np.argmin(np.abs(curve["vgs_v"] - 0.8)))
    current = curve["id_per_w_ua_per_um"]
    slope = (np.log(current[i + 1]) - np.log(current[i - 1])) / (
        curve["vgs_v"][i + 1] - curve["vgs_v"][i - 1])
    assert curve["gm_over_id_per_v"][i] == pytest.approx(slope, rel=0.02)


def test_mos_cgg_matches_gate_admittance(nmos_tt, tmp_path):
    deck = (
        "* gate admittance of one sg13_hv_nmos\n"
        ".lib cornerMOShv.lib mos_tt\n"
        ".temp 27\n"
        "VG g 0 DC 0.8 AC 1\n"
        "VD d 0 DC 1.0\n"
        "XM0 d g 0 0 sg13_hv_nmos w=10u l=1u ng=1 "
        + mos_tables.junction_geometry(10.0) + "\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        "option numdgt=7\nac lin 1 1meg 1meg\n"
        "let cgg = -imag(i(vg)) / (2 * pi * 1e6)\n"
        "wrdata gate.dat cgg\n.endc\n.end\n"
    )
    folder = run_deck(deck, tmp_path, "gate")
    measured_ff = read_wrdata(folder / "gate.dat", ["cgg"], rows=1)["cgg"][0] * 1e15
    curve = nmos_tt[1.0]
    i = int(np.argmin(np.abs(curve["vgs_v"] - 0.8)))
    assert curve["cgg_ff_per_um"][i] * 10.0 == pytest.approx(measured_ff, rel=0.002, abs=0.0)
