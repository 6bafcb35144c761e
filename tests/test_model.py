"""Error-budget model tests"""

import math

import numpy as np
import pytest

from abecurve import model
from abecurve.model_bench import drawn_counts, resistor_chains
from abecurve.probe import parse_subckts

TEMP = np.arange(-40.0, 126.0, 5.0)
OP = {
    "corner_temp": 27.0, "gm_id_mn1": 25.0, "gm_id_mp1": 5.0, "gm_id_mp5": 5.0, "gm_id_mp10": 8.0,
    "gm_id_mn10": 28.0, "veb4_low": 0.70, "iq4_low": 5e-6, "veb4_high": 0.70 + 0.025865 * math.log(2),
    "iq4_high": 10e-6, "noise_temp": 27.0,
}


def columns(r_unit=1e3, ip=2e-6, m1=2.0, ic=2.5e-6, ie_b=1e-4, ie_c=1700.0, v_os=0.0, veb4=None):
    """Block-run columns of an ideal reference with a flat unit resistor."""
    kelvin = TEMP + model.KELVIN
    dveb = model.K_OVER_Q * kelvin * math.log(8)
    r1 = 27 * r_unit
    ie = ie_b * np.exp(-ie_c / kelvin)
    data = {
        "v(tempsense)": TEMP,
        "v(e2)": np.full_like(TEMP, 0.6),
        "v(e4)": np.full_like(TEMP, 0.7) if veb4 is None else veb4,
        "v(g6)": ic * 311 * r_unit * np.ones_like(TEMP),
        "v(ir5)": ic * 222 * r_unit * np.ones_like(TEMP),
        "vth_mn10": np.full_like(TEMP, 0.8),
        "vth_mn6": np.full_like(TEMP, 0.8),
        "i(vie)": ie,
        "i(vieo)": ie,
        "i(vq4)": np.full_like(TEMP, 5e-6),
        "i(vsp)": np.full_like(TEMP, 4e-6),
        "i(vse)": np.full_like(TEMP, 7e-6),
        "v(sx)": np.full_like(TEMP, 7 * r_unit * 7e-6),
    }
    data["v(e1)"] = data["v(e2)"] + dveb
    data["v(r1t)"] = data["v(e1)"] - v_os
    data["i(vr1)"] = (dveb - v_os) / r1
    data["i(vhp)"] = m1 * data["i(vr1)"]
    data["i(vic)"] = data["v(g6)"] / (311 * r_unit)
    data["i(vico)"] = data["i(vic)"]
    for code in range(model.CODES):
        data[f"v(tap{code})"] = data["v(sx)"] + (99 + 2 * code) * r_unit * 4e-6
    return data


def test_vertex_closed_form():
    big_b, c, kelvin = 2e-4, 1700.0, 300.0
    b = big_b * c / kelvin ** 2 * math.exp(-c / kelvin)
    temp_c, branch = model.vertex(b, big_b, c)
    assert temp_c == pytest.approx(kelvin - model.KELVIN, abs=1e-6)
    assert branch == -1


def test_vertex_principal_branch_is_the_maximum():
    big_b, c, kelvin = 2e-4, 1700.0, 300.0
    b = big_b * c / kelvin ** 2 * math.exp(-c / kelvin)
    (t0, branch0, second0), (t1, branch1, second1) = model.vertex_candidates(b, big_b, c)
    assert (branch0, branch1) == (0, -1)
    assert second0 < 0 < second1
    # the principal root is the far maximum, above C / 2
    assert t0 > c / 2 > t1


def test_pick_minimum_in_both_orders():
    maximum = (7750.0, 0, -1.0)
    minimum = (265.0, -1, 2.0)
    assert model.pick_minimum([maximum, minimum]) == minimum
    assert model.pick_minimum([minimum, maximum]) == minimum
    with pytest.raises(model.ModelError):
        model.pick_minimum([maximum, maximum])


def test_vertex_without_a_root_fails():
    # s above 1/e: the exponential never turns the slope round
    with pytest.raises(model.ModelError):
        model.vertex(1.0, 1e-6, 1700.0)
    with pytest.raises(model.ModelError):
        model.vertex(-1e-9, 1e-4, 1700.0)


def test_fit_exponential_recovers_its_curve():
    current = 3e-4 * np.exp(-1650.0 / (TEMP + model.KELVIN))
    big_b, c = model.fit_exponential(TEMP, current)
    assert big_b == pytest.approx(3e-4, rel=1e-9)
    assert c == pytest.approx(1650.0, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_exponential(TEMP, -current)


def test_vref_matches_the_equation():
    blocks = model.Blocks(TEMP, columns(), OP)
    kelvin = TEMP + model.KELVIN
    ip = model.K_OVER_Q * kelvin * math.log(8) / 27e3
    ie = 1e-4 * np.exp(-1700.0 / kelvin)
    i4 = 2 * ip + 2.5e-6 + ie
    veb4 = 0.7 + blocks.n4 * model.K_OVER_Q * kelvin * np.log(i4 / 5e-6)
    expected = veb4 + (7e3 + (99 + 16) * 1e3) * 2 * ip + 7e3 * (2.5e-6 + ie)
    assert blocks.n4 == pytest.approx(1.0, rel=1e-3)
    np.testing.assert_allclose(blocks.vref(8), expected, rtol=1e-9)


def test_vref_tracks_the_mirror_ratio():
    # a factor of two in M1 must move the PTAT term by two
    single = model.Blocks(TEMP, columns(m1=1.0), OP)
    double = model.Blocks(TEMP, columns(m1=2.0), OP)
    ratio = double.terms()["ptat"] / single.terms()["ptat"]
    np.testing.assert_allclose(ratio, 2.0, rtol=1e-9)


def test_loop_offset_enters_the_ptat_current():
    blocks = model.Blocks(TEMP, columns(v_os=1e-3), OP)
    np.testing.assert_allclose(blocks.ptat_current() * 27e3, blocks.dveb - 1e-3, rtol=1e-9)


def test_off_state_point_fails():
    data = columns()
    data["v(r1t)"] = data["v(r1t)"].copy()
    data["v(r1t)"][3] -= 0.02
    with pytest.raises(model.ModelError, match="loop offset"):
        model.Blocks(TEMP, data, OP)
    # the off state seen in a block run: IP 2.8 times the R1 current at one point
    data = columns()
    data["i(vhp)"] = data["i(vhp)"].copy()
    data["i(vhp)"][1] *= 1.4
    with pytest.raises(model.ModelError, match="M1"):
        model.Blocks(TEMP, data, OP)


def test_missing_column_fails():
    data = columns()
    del data["i(vhp)"]
    with pytest.raises(model.ModelError, match="i\\(vhp\\)"):
        model.Blocks(TEMP, data, OP)


def test_pick_code_finds_the_flat_code():
    # a VEB4 that falls as much as the rest of code 5 rises leaves code 5 flat
    plain = model.Blocks(TEMP, columns(ie_b=1e-30), OP)
    rise = plain.vref(5) - plain.veb4_ref
    data = columns(ie_b=1e-30, veb4=1.2 - rise)
    blocks = model.Blocks(TEMP, data, OP)
    code, tc, tc_by_code = blocks.pick_code()
    assert code == 5
    assert tc < min(value for key, value in tc_by_code.items() if key != 5)


def test_op_figures(tmp_path):
    path = tmp_path / "blocks.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in OP.items()))
    assert model.read_op_figures(path) == OP
    path.write_text("".join(f"{name} = {value}\n" for name, value in OP.items() if name != "iq4_high"))
    with pytest.raises(model.ModelError, match="iq4_high"):
        model.read_op_figures(path)
    path.write_text("".join(f"{name} = {'nan%' if name == 'gm_id_mn1' else value}\n" for name, value in OP.items()))
    with pytest.raises(model.ModelError, match="gm_id_mn1"):
        model.read_op_figures(path)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no block-run sweep"):
        model.load_blocks(tmp_path)


def test_garbled_block_run_fails(tmp_path):
    (tmp_path / "blocks.dat").write_text("v(tempsense) v(e1)\n25 0.7\n30 0.69 0.1\n")
    with pytest.raises(model.ModelError, match="line 3"):
        model.load_blocks(tmp_path)


def test_resistor_unit_sigma():
    # body 776 Ohm at 0.93%, heads 221 Ohm at 5.0%: 1.33% for the unit
    assert model.resistor_unit_sigma() == pytest.approx(0.0133, rel=0.02)


def test_stated_xti_spread_matters_only_away_from_tref():
    near = model.pnp_veb_sigma(30.0, model.PNP_XTI_SPREAD_STATED)
    assert near == pytest.approx(model.pnp_veb_sigma(30.0, model.PNP_XTI_SPREAD_RUNS), rel=1e-9)
    assert model.pnp_veb_sigma(125.0, model.PNP_XTI_SPREAD_STATED) > 10 * model.pnp_veb_sigma(125.0, model.PNP_XTI_SPREAD_RUNS)


ARRAY = """
.subckt bgr_res vss r1t e2 iptat x e4 g6 ir5 tap0 tap1
X1 r1t n1 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X3 e2 n2 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X4 x n3 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X5 n3 e4 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X6 x tap0 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X7 tap0 tap1 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X8 vss vss vss sky130_fd_pr__res_high_po_1p41 l=3.2
X9 n8 n9 vss sky130_fd_pr__res_high_po_1p41 l=3.2
.ends bgr_res
"""


def test_resistor_chains_count_units_between_ports():
    chains = resistor_chains(parse_subckts(ARRAY)["bgr_res"])
    assert chains[("r1t", "e2")] == 3
    assert chains[("e2", "r1t")] == 3
    assert chains[("x", "e4")] == 2
    assert chains[("x", "tap0")] == 1
    assert ("vss", "vss") not in chains
    assert drawn_counts(ARRAY, code=1) == {"r1": 3, "string": 4}


def test_drawn_counts_without_the_array_fail():
    with pytest.raises(model.ModelError):
        drawn_counts(".subckt other a b\n.ends other\n")


def test_noise_budget_scales_by_the_string():
    blocks = model.Blocks(TEMP, columns(), OP)
    noise = {"ptat": (1e-6, {"Q1": 1e-6}), "x": (1e-9, {"MN6": 1e-9})}
    total, terms = model.noise_budget(blocks, noise)
    index = int(np.argmin(np.abs(TEMP - 27)))
    r_q4 = blocks.n4 * model.K_OVER_Q * (TEMP[index] + model.KELVIN) / blocks.q4_current()[index]
    assert terms[("ptat", "Q1")] == pytest.approx(1e-9 * (7e3 + 115e3 + r_q4), rel=1e-9)
    assert total >= terms[("ptat", "Q1")]


def test_off_curve_finds_the_first_bad_point_on_each_side():
    values = 1e-6 * (1 + 0.004 * TEMP + 1e-6 * TEMP ** 2)
    assert model.off_curve(TEMP, np.log(values), 0.01, 25.0) == []
    glitch = values.copy()
    glitch[TEMP == -15.0] *= 0.06
    glitch[TEMP < -15.0] *= 1.5
    glitch[TEMP == 110.0] *= 1.1
    assert model.off_curve(TEMP, np.log(glitch), 0.01, 25.0) == [110.0, -15.0]


def test_point_off_the_running_state_fails_named(tmp_path):
    data = columns()
    names = ["v(tempsense)"] + [name for name in data if name != "v(tempsense)"]
    bad = int(np.flatnonzero(TEMP == -15.0)[0])
    data["v(r1t)"] = data["v(r1t)"].copy()
    data["v(r1t)"][bad] -= 0.03
    lines = [" ".join(names)] + [" ".join(f"{data[name][row]:.12e}" for name in names) for row in range(len(TEMP))]
    (tmp_path / "blocks.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "blocks.log").write_text("".join(f"{name} = {value}\n" for name, value in OP.items()))
    with pytest.raises(model.ModelError) as caught:
        model.load_blocks(tmp_path)
    assert "at -15 C" in str(caught.value)
