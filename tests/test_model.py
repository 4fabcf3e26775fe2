"""Tests of the model's equations and of its netlist reader."""

import math
import os

import pytest

from model import equations, netlist
from model.parameters import Capacitors, Column, Conditions, ModelError, Ota, Switches

CASES = os.path.join(os.path.dirname(__file__), "cases")
FF = 1e-15
UNIT = (5.75e-6, 5.75e-6)
TRIM = (3.2e-6, 3.2e-6)
MIM = {UNIT: 50 * FF, TRIM: 16 * FF}
VCLAMP = 1.30

CAPS = Capacitors(cs=1200 * FF, cf=200 * FF, cser=800 * FF, cp_inn=50 * FF, cp_out=20 * FF,
                  c_adc=500 * FF, unit=50 * FF)
LEVELS = tuple(1.2 + 0.1 * k for k in range(13))


def flat_ota(gain_db):
    return Ota(levels=(1.25, 1.7, 2.2), gains_db=(gain_db,) * 3, gm=80e-6, white_density=20e-9,
               flicker_corner=50e3)


def flat_switches(junction=10 * FF, reset_charge=0.0, release_charge=0.0):
    capacitance = tuple(CAPS.cser + CAPS.cp_out + junction for _ in LEVELS)
    return Switches(reset_charge=reset_charge, release_charge=release_charge, out_levels=LEVELS,
                    out_capacitance=capacitance)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


LANE = read_case("model_lane.spice")


# charge packets on inn

def test_charge_on_inn_with_ideal_ota():
    out = equations.hcg_output(CAPS, flat_ota(200.0), VCLAMP, 0.0, charge=10 * FF)
    assert out - VCLAMP == pytest.approx(-0.050, rel=1e-6)


def test_charge_on_inn_with_finite_gain():
    # -q / (CF + C_tot / A) with A = 1000 and C_tot = 1450 fF
    out = equations.hcg_output(CAPS, flat_ota(60.0), VCLAMP, 0.0, charge=10 * FF)
    assert out - VCLAMP == pytest.approx(-10.0 / 201.45, rel=1e-6)


def test_hcg_step_gives_cs_over_cf():
    out = equations.hcg_output(CAPS, flat_ota(200.0), VCLAMP, 0.1)
    assert out - VCLAMP == pytest.approx(0.6, rel=1e-6)


def test_hcg_step_inverts_hcg_output():
    ota = flat_ota(70.0)
    out = equations.hcg_output(CAPS, ota, VCLAMP, 0.08, charge=2 * FF)
    assert equations.hcg_step(CAPS, ota, VCLAMP, out, charge=2 * FF) == pytest.approx(0.08, rel=1e-9)


# charge packets on Cser's plate at out

def test_charge_on_out_plate():
    out = equations.lcg_output(CAPS, flat_switches(), VCLAMP, 0.0, charge=10 * FF)
    assert out - VCLAMP == pytest.approx(10.0 / 1330.0, rel=1e-6)


def test_lcg_rise_divides_by_cser_over_total():
    out = equations.lcg_output(CAPS, flat_switches(), VCLAMP, 1.0, charge=10 * FF)
    assert out - VCLAMP == pytest.approx(810.0 / 1330.0, rel=1e-6)


def test_lcg_rise_inverts_lcg_output():
    switches = flat_switches()
    out = equations.lcg_output(CAPS, switches, VCLAMP, 0.7, charge=-3 * FF)
    assert equations.lcg_rise(CAPS, switches, VCLAMP, out, charge=-3 * FF) == pytest.approx(0.7, rel=1e-9)


def test_out_capacitance_below_cser_fails():
    switches = flat_switches(junction=-100 * FF)
    with pytest.raises(ModelError, match="below Cser"):
        equations.lcg_output(CAPS, switches, VCLAMP, 0.5)


# sample order

def test_swapped_hcg_order_reverses_the_read():
    ota = flat_ota(200.0)
    forward = equations.hcg_read(CAPS, ota, VCLAMP, reset=2.000, signal=1.995)
    swapped = equations.hcg_read(CAPS, ota, VCLAMP, reset=1.995, signal=2.000)
    assert forward == pytest.approx(0.03, rel=1e-6)
    assert swapped == pytest.approx(-forward, rel=1e-6)


def test_swapped_hcg_order_beyond_the_range_fails():
    with pytest.raises(ModelError, match="characterised range"):
        equations.hcg_read(CAPS, flat_ota(200.0), VCLAMP, reset=1.9, signal=2.0)


def test_swapped_lcg_order_fails():
    with pytest.raises(ModelError, match="switch bench's range"):
        equations.lcg_read(CAPS, flat_switches(), VCLAMP, reset=1.5, signal=2.0)


# nonlinearity and gain

def test_flat_gain_is_linear():
    steps = [0.0, 0.05, 0.1, 0.14]
    outputs = [equations.hcg_output(CAPS, flat_ota(70.0), VCLAMP, s) for s in steps]
    assert max(abs(equations.inl_pct(steps, outputs))) < 1e-6


def test_inl_halves_with_twice_the_gain():
    def worst(offset_db):
        ota = Ota(levels=(1.25, 2.2), gains_db=(60.0 + offset_db, 80.0 + offset_db), gm=80e-6,
                  white_density=20e-9, flicker_corner=50e3)
        steps = [k * 0.014 for k in range(11)]
        outputs = [equations.hcg_output(CAPS, ota, VCLAMP, s) for s in steps]
        return max(abs(equations.inl_pct(steps, outputs)))

    ratio = worst(0.0) / worst(20 * math.log10(2))
    assert ratio == pytest.approx(2.0, rel=0.03)


def test_gain_outside_levels_fails():
    with pytest.raises(ModelError, match="characterised range"):
        equations.open_loop_gain(flat_ota(70.0), 2.3)


def test_agreement_in_both_orders():
    assert equations.agreement_pct(6.03, 6.0) == pytest.approx(0.5)
    assert equations.agreement_pct(6.0, 6.03) == pytest.approx(0.4975, rel=1e-3)
    with pytest.raises(ModelError):
        equations.agreement_pct(6.0, -6.0)


# noise

def test_ktc_of_half_a_picofarad():
    assert math.sqrt(equations.ktc(0.5e-12, 27.0)) == pytest.approx(91.0e-6, rel=0.003)


def test_reset_sample_noise():
    # 20 nV/rtHz, 80 uS, C_L = 1200 + 50 + 500 + 800 + 20 fF
    expected = (20e-9) ** 2 * 80e-6 / (4 * 2570e-15)
    assert equations.reset_sample_noise(CAPS, flat_ota(70.0)) == pytest.approx(expected, rel=1e-9)


def test_amplify_noise():
    beta = 200.0 / 1450.0
    load = (500 + 20 + 200 * (1 - beta)) * FF
    expected = (20e-9) ** 2 * 80e-6 / (4 * beta * load)
    assert equations.amplify_noise(CAPS, flat_ota(70.0)) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_grows_with_the_interval():
    ota = flat_ota(70.0)
    short = equations.flicker_noise(CAPS, ota, 1e-6)
    long = equations.flicker_noise(CAPS, ota, 4e-6)
    assert 0 < short < long


def test_dynamic_range():
    assert equations.dynamic_range_db(140000.0, 0.6) == pytest.approx(107.36, abs=0.01)
    with pytest.raises(ModelError):
        equations.dynamic_range_db(140000.0, 0.0)


# whole prediction

def test_predict_gains_and_offsets():
    ota = flat_ota(60.0)
    switches = flat_switches(reset_charge=1 * FF, release_charge=-1 * FF)
    figures, curves = equations.predict(CAPS, ota, switches, Column(sink_noise=50e-6),
                                        Conditions(vdd=3.3, temp=27.0, vclamp=VCLAMP), (0.03, 0.12))
    values = {name: value for name, value, _ in figures}
    assert values["hcg_gain"] == pytest.approx(1200.0 / 201.45, rel=1e-6)
    assert values["lcg_gain"] == pytest.approx(800.0 / 1330.0, rel=1e-6)
    assert values["hcg_offset_mv"] == pytest.approx(-1.0 / 201.45 * 1e3, rel=1e-6)
    assert values["lcg_offset_mv"] == pytest.approx(-1.0 / 1330.0 * 1e3, rel=1e-6)
    assert values["column_uv"] == pytest.approx(50.0)
    assert set(curves) == {"hcg", "lcg"}
    assert curves["lcg"][0][-1] > equations.LCG_SPAN


# netlist

def test_netlist_capacitors():
    capacitors = netlist.read_capacitors(read_case("model_netlist.spice"), MIM, LANE)
    assert capacitors.cs == pytest.approx(202 * FF)
    assert capacitors.cf == pytest.approx(51.5 * FF)
    assert capacitors.cser == pytest.approx(119 * FF)
    assert capacitors.cp_inn == pytest.approx(14 * FF)
    assert capacitors.cp_out == pytest.approx(6 * FF)
    assert capacitors.c_adc == pytest.approx(500 * FF)


def test_netlist_geometries():
    assert netlist.mim_geometries(read_case("model_netlist.spice"), LANE) == [TRIM, UNIT]


def test_netlist_missing_cf_fails():
    text = read_case("model_netlist.spice").replace("X5 inn ota cap_cmim l=5.75u w=5.75u\n", "")
    with pytest.raises(ModelError, match="no CF"):
        netlist.read_capacitors(text, MIM, LANE)


def test_netlist_garbled_value_fails():
    text = read_case("model_netlist.spice").replace("X1 inn col cap_cmim l=5.75u", "X1 inn col cap_cmim l=5.7x5u")
    with pytest.raises(ModelError, match="not a number"):
        netlist.read_capacitors(text, MIM, LANE)


def test_netlist_cut_short_fails():
    text = read_case("model_netlist.spice").split(".ends sc_net")[0]
    with pytest.raises(ModelError, match="no .ends"):
        netlist.read_capacitors(text, MIM, LANE)


def test_netlist_without_ota_fails():
    text = read_case("model_netlist.spice").split(".subckt ota")[0]
    with pytest.raises(ModelError, match="no subcircuit ota"):
        netlist.read_capacitors(text, MIM, LANE)


def test_netlist_stray_mim_fails():
    text = read_case("model_netlist.spice").replace("X0 vss vss cap_cmim", "X0 inn vss cap_cmim")
    with pytest.raises(ModelError, match="none of Cs, CF, Cser"):
        netlist.read_capacitors(text, MIM, LANE)


def test_netlist_unvalued_geometry_fails():
    with pytest.raises(ModelError, match="3.2 x 3.2 um"):
        netlist.read_capacitors(read_case("model_netlist.spice"), {UNIT: 50 * FF}, LANE)


def test_strip_capacitors_from_the_flat_netlist():
    # the same network as the hierarchical case, with the OTA's inn-to-out wiring (0.5 fF) on
    # inn to ota and its 4 fF to vss on inn to vss; the vcs decoupling unit counts nowhere
    capacitors = netlist.read_capacitors(read_case("model_strip.spice"), MIM, LANE)
    hierarchical = netlist.read_capacitors(read_case("model_netlist.spice"), MIM, LANE)
    for name in ("cs", "cf", "cser", "cp_inn", "cp_out", "c_adc", "unit"):
        assert getattr(capacitors, name) == pytest.approx(getattr(hierarchical, name), rel=1e-12)
    assert netlist.mim_geometries(read_case("model_strip.spice"), LANE) == [TRIM, UNIT]


def test_strip_mim_from_inn_to_a_rail_is_a_stray_mim():
    text = read_case("model_strip.spice").replace("X10 vcs vss", "X10 inn vss")
    with pytest.raises(ModelError, match="inn and vss"):
        netlist.read_capacitors(text, MIM, LANE)


def test_strip_with_two_plate_nets_fails():
    text = read_case("model_strip.spice").replace("X8 out xnet_cser_b", "X8 out xspare_cser_b")
    with pytest.raises(ModelError, match="2 nets"):
        netlist.read_capacitors(text, MIM, LANE)


def test_adc_capacitor_and_clamp_level_come_from_the_bench():
    half = LANE.replace("xc6 out vss", "* xc6").replace("xc7 out vss", "* xc7").replace(
        "xc8 out vss", "* xc8").replace("xc9 out vss", "* xc9").replace("xc10 out vss", "* xc10")
    assert netlist.read_capacitors(read_case("model_netlist.spice"), MIM, half).c_adc == pytest.approx(250 * FF)
    assert netlist.source_level(LANE, "vclamp") == pytest.approx(1.3)
    assert netlist.source_level(LANE, "vdd") == pytest.approx(3.3)
    with pytest.raises(ModelError, match="no source"):
        netlist.source_level(LANE, "vref")
    with pytest.raises(ModelError, match="not a number"):
        netlist.source_level(LANE.replace("0 1.3", "0 x1.3"), "vclamp")
    with pytest.raises(ModelError, match="not from out to vss"):
        netlist.read_capacitors(read_case("model_netlist.spice"), MIM, LANE.replace("xc3 out vss", "xc3 out vdd"))
    with pytest.raises(ModelError, match="no subcircuit adc_cap"):
        netlist.read_capacitors(read_case("model_netlist.spice"), MIM, "* nothing\n")


def test_flicker_noise_follows_its_corner():
    low = equations.flicker_noise(CAPS, flat_ota(70.0), 2e-6)
    ota = Ota(levels=(1.25, 1.7, 2.2), gains_db=(70.0,) * 3, gm=80e-6, white_density=20e-9, flicker_corner=100e3)
    assert equations.flicker_noise(CAPS, ota, 2e-6) == pytest.approx(2 * low, rel=1e-9)


def test_netlist_reads_the_held_strip_before_the_lone_one():
    strip = read_case("model_strip.spice")
    held = strip.replace(".subckt gr_column ", ".subckt gr_column_held ").replace(".ends gr_column", ".ends gr_column_held")
    # the lone strip beside it has a tenth more Cs, which the model must not take
    lone = strip.replace("X1 inn col cap_cmim l=5.75u w=5.75u", "X1 inn col cap_cmim l=5.75u w=5.75u\nX99 inn col cap_cmim l=5.75u w=5.75u")
    both = lone + "\n" + held
    from_held = netlist.read_capacitors(held, MIM, LANE)
    assert netlist.read_capacitors(both, MIM, LANE).cs == pytest.approx(from_held.cs)
    assert netlist.read_capacitors(lone, MIM, LANE).cs > from_held.cs

