import math
from pathlib import Path

import numpy as np
import pytest
from skrf.network import a2s

from lna import blocks, model
from lna.blocks import NetlistError
from lna.measure import BOLTZMANN, T0
from lna.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
FREQ = np.array([125e9, 140e9])


def resistor(value, temperature=T0):
    return model.thermal(np.full(len(FREQ), value, dtype=complex), temperature)


def classic_factor(fmin, rn, yopt, zs):
    ys = 1 / zs
    return fmin + rn / ys.real * abs(ys - yopt) ** 2


# cascade of ideal elements

def test_series_then_shunt_matches_closed_form():
    z, y = 30 + 20j, 0.01 - 0.004j
    chain = model.cascade(model.series_element(model.noiseless(np.full(2, z))),
                          model.shunt_element(model.noiseless(np.full(2, 1 / y))))
    a, b, c, d = 1 + z * y, z, y, 1
    denominator = a + b / 50 + c * 50 + d
    s = a2s(chain.abcd, 50)
    assert s[0, 1, 0] == pytest.approx(2 / denominator, rel=1e-12)
    assert s[0, 0, 0] == pytest.approx((a + b / 50 - c * 50 - d) / denominator, rel=1e-12)
    assert s[0, 1, 1] == pytest.approx((-a + b / 50 - c * 50 + d) / denominator, rel=1e-12)


def test_order_of_elements_matters():
    series = model.series_element(model.noiseless(np.full(2, 30.0 + 0j)))
    shunt = model.shunt_element(model.noiseless(np.full(2, 80.0 + 0j)))
    forward = a2s(model.cascade(series, shunt).abcd, 50)
    reverse = a2s(model.cascade(shunt, series).abcd, 50)
    assert forward[0, 0, 0] == pytest.approx(reverse[0, 1, 1], rel=1e-12)
    assert abs(forward[0, 0, 0] - reverse[0, 0, 0]) > 0.1


# noise of passives

def test_lossy_element_noise_is_4ktr():
    z = np.array([12 - 40j, 3 + 90j])
    for temperature in (233.15, 358.15):
        part = model.thermal(z, temperature)
        assert part.noise / (4 * BOLTZMANN * temperature) == pytest.approx(z.real, rel=1e-12)
        shunt = model.shunt_element(part)
        assert shunt.noise[:, 1, 1].real / (4 * BOLTZMANN * temperature) == pytest.approx(
            (1 / z).real, rel=1e-12)


def test_parallel_and_series_resistors_keep_4ktr():
    pair = model.parallel(resistor(100.0), resistor(300.0))
    assert pair.z.real == pytest.approx(75.0)
    assert pair.noise / (4 * BOLTZMANN * T0) == pytest.approx(75.0, rel=1e-12)
    chain = model.series(resistor(100.0), resistor(300.0, 2 * T0))
    assert chain.noise / (4 * BOLTZMANN * T0) == pytest.approx(100 + 600, rel=1e-12)


def test_noise_behind_a_reactance():
    # a shunt resistor's current seen through a series reactance from the source
    reactance, resistance = 70.0, 400.0
    chain = model.cascade(
        model.series_element(model.noiseless(np.full(2, 1j * reactance))),
        model.shunt_element(resistor(resistance)))
    factor = model.noise_factor(chain.noise, 50)
    assert factor == pytest.approx(1 + (50 ** 2 + reactance ** 2) / (50 * resistance), rel=1e-12)


def t_pad(loss_db, temperature):
    k = 10 ** (loss_db / 20)
    arm = 50 * (k - 1) / (k + 1)
    leg = 2 * 50 * k / (k * k - 1)
    return model.cascade(model.series_element(resistor(arm, temperature)),
                         model.shunt_element(resistor(leg, temperature)),
                         model.series_element(resistor(arm, temperature)))


def test_matched_attenuator_noise_figure_equals_loss():
    pad = t_pad(6.0, T0)
    s = a2s(pad.abcd, 50)
    assert abs(s[0, 0, 0]) < 1e-12
    assert 20 * math.log10(abs(s[0, 1, 0])) == pytest.approx(-6.0, abs=1e-9)
    factor = model.noise_factor(pad.noise, 50)
    assert 10 * np.log10(factor) == pytest.approx([6.0, 6.0], abs=1e-9)


def test_hot_attenuator_is_noisier_by_its_temperature():
    loss = 10 ** (6.0 / 10)
    factor = model.noise_factor(t_pad(6.0, 2 * T0).noise, 50)
    assert factor == pytest.approx(1 + 2 * (loss - 1), rel=1e-9)


def test_cascade_follows_friis():
    first, second = t_pad(3.0, T0), t_pad(4.0, T0)
    factor = model.noise_factor(model.cascade(first, second).noise, 50)
    f1, f2 = 10 ** 0.3, 10 ** 0.4
    assert factor == pytest.approx(f1 + (f2 - 1) / (1 / f1), rel=1e-9)


# noise parameters

PARAMETERS = (10 ** (4.2 / 10), 23.0, 0.012 - 0.017j)
IMPEDANCES = np.array(blocks.SOURCE_IMPEDANCES, dtype=complex)


def test_correlation_gives_fmin_at_zopt():
    fmin, rn, yopt = PARAMETERS
    noise = model.correlation(fmin, rn, yopt)
    assert model.noise_factor(noise, 1 / yopt) == pytest.approx(fmin, rel=1e-12)
    for zs in IMPEDANCES:
        assert model.noise_factor(noise, zs) == pytest.approx(
            classic_factor(fmin, rn, yopt, zs), rel=1e-12)


def test_fit_recovers_noise_parameters():
    fmin, rn, yopt = PARAMETERS
    factor = classic_factor(fmin, rn, yopt, IMPEDANCES)
    found = model.fit_noise(1 / IMPEDANCES, factor)
    assert found[0] == pytest.approx(fmin, rel=1e-9)
    assert found[1] == pytest.approx(rn, rel=1e-9)
    assert found[2] == pytest.approx(yopt, rel=1e-9)


def test_fit_uses_source_impedance_not_its_conjugate():
    fmin, rn, yopt = PARAMETERS
    factor = classic_factor(fmin, rn, yopt, IMPEDANCES)
    found = model.fit_noise(np.conj(1 / IMPEDANCES), factor, tolerance=1.0)
    assert abs(found[2] - yopt) > 0.01


def test_fit_fails_on_three_points():
    fmin, rn, yopt = PARAMETERS
    factor = classic_factor(fmin, rn, yopt, IMPEDANCES[:3])
    with pytest.raises(ModelError):
        model.fit_noise(1 / IMPEDANCES[:3], factor)


@pytest.mark.parametrize("garble", ["nan", "below one", "short", "scrambled"])
def test_fit_fails_on_garbled_input(garble):
    fmin, rn, yopt = PARAMETERS
    ys = 1 / IMPEDANCES
    factor = classic_factor(fmin, rn, yopt, IMPEDANCES)
    if garble == "nan":
        factor[2] = np.nan
    elif garble == "below one":
        factor[0] = 0.5
    elif garble == "short":
        factor = factor[:-1]
    else:
        factor = factor[::-1].copy()
    with pytest.raises(ModelError):
        model.fit_noise(ys, factor)


# netlist parsing

@pytest.mark.parametrize("text, value", [
    ("123p", 123e-12), ("19.84u", 19.84e-6), ("20e-6", 20e-6), ("1meg", 1e6), ("1m", 1e-3),
    ("3F", 3e-15), ("-0.5k", -500.0)])
def test_spice_numbers(text, value):
    assert blocks.parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["12q", "p12", "1..2", "", "{l*}"])
def test_unparsable_values_fail(text):
    with pytest.raises(NetlistError):
        blocks.evaluate(text, {"l": 1e-12})


def test_networks_are_read_with_their_values():
    design = blocks.Design.read(CASES / "model_lna.spice")
    ismn = design.subckts["lna_ismn"]
    assert ismn.elements["xl6"].nodes == ("a", "vstub")
    values = blocks.element_values(design.subckts["ind_q"], ismn.elements["xl6"].params)
    assert values["l1"] == pytest.approx(120e-12)
    assert values["r1"] == pytest.approx(2 * math.pi * 140e9 * 120e-12 / 15, rel=1e-8)

    line = blocks.element_values(design.subckts["line"],
                                 design.subckts["lna_omn"].elements["xl7"].params)
    assert line["c1"] == pytest.approx(30e-12 / 3600 / 2)

    mim = blocks.element_values(design.subckts["mim_q"],
                                design.subckts["lna_imn"].elements["xcin"].params)
    assert mim["xc"] == {"w": pytest.approx(20e-6), "l": pytest.approx(10e-6)}
    capacitance = 1.5e-15 * 200 + 80e-18 * 30
    assert mim["r1"] == pytest.approx(1 / (2 * math.pi * 140e9 * capacitance * 30) - 0.055,
                                      rel=1e-6)
    assert design.wire_loads() == {"in1": pytest.approx(3e-15), "w": pytest.approx(2e-15),
                                   "cb1": pytest.approx(5e-15)}


def copy_cases(folder, old="", new=""):
    for name in ("model_lna.spice", "model_networks.spice", "model_passives.spice"):
        text = (CASES / name).read_text()
        (folder / name).write_text(text.replace(old, new) if name == "model_networks.spice"
                                   else text)
    return blocks.Design.read(folder / "model_lna.spice")


def network(design, name):
    return model.Network(design, name, {}, FREQ, T0)


def test_missing_element_fails(tmp_path):
    design = copy_cases(tmp_path, "xcg n2 gnd mim_q w=10u l=10u\n", "")
    with pytest.raises(NetlistError, match="xcg"):
        network(design, "lna_imn").capacitor("xcg", ("n2", "gnd"))


def test_unused_element_fails(tmp_path):
    design = copy_cases(tmp_path, "xl11 w gnd ind_q l=180p\n",
                        "xl11 w gnd ind_q l=180p\nxl12 w gnd ind_q l=90p\n")
    ismn = network(design, "lna_ismn")
    for name, nodes in [("xl6", ("a", "vstub")), ("xlsw", ("n2", "w")), ("xl11", ("w", "gnd"))]:
        ismn.inductor(name, nodes)
    ismn.used.update(["xcstub", "xrstub", "xcis", "xl5", "xcsb"])
    with pytest.raises(NetlistError, match="xl12"):
        ismn.finish()


def test_moved_element_fails(tmp_path):
    design = copy_cases(tmp_path, "xl2 base n2 ind_q", "xl2 n2 base ind_q")
    with pytest.raises(NetlistError, match="xl2"):
        network(design, "lna_imn").inductor("xl2", ("base", "n2"))


@pytest.mark.parametrize("old, new", [("l=120p", "l=120q"), ("w=25u l=25u", "w=25u l"),
                                      ("xcis a n1", "xcis a a n1 mim_q\nxcis a n1")])
def test_garbled_networks_fail(tmp_path, old, new):
    with pytest.raises(NetlistError):
        design = copy_cases(tmp_path, old, new)
        network(design, "lna_ismn").inductor("xl6", ("a", "vstub"))


def test_dc_feeds_follow_the_conducting_path():
    design = blocks.Design.read(CASES / "model_lna.spice")
    collector = blocks.feed_lines(design, "lna_ismn", "a", "feed")
    assert [line.split()[0] for line in collector] == ["lchoke_feed", "xl6_feed", "xrstub_feed"]
    assert collector[2].split()[1:4] == ["feed_vstub", "vcc", "0"]
    switch = blocks.feed_lines(design, "lna_ismn", "w", "return")
    assert [line.split()[0] for line in switch] == ["lchoke_return", "xl11_return"]
    assert switch[1].split()[1:3] == ["return_w", "0"]


def test_deck_with_an_unfilled_field_fails():
    with pytest.raises(NetlistError, match="SWEEP"):
        blocks.fill("passives.sp", HEADER="header.spice", DEVICES="", PROBES="")


# wake-up

def test_time_constant_of_a_first_order_step():
    time = np.linspace(0, 150e-9, 15001)
    rising = 0.9 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / 3e-9))
    falling = 2.0 - 1.5 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / 7e-9))
    assert model.time_constant(time, rising) == pytest.approx(3e-9, rel=1e-3)
    assert model.time_constant(time, falling) == pytest.approx(7e-9, rel=1e-3)
    with pytest.raises(ModelError):
        model.time_constant(time, np.zeros_like(time))
