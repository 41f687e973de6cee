import math
from pathlib import Path

import numpy as np
import pytest
import skrf as rf

from lna import blocks, model
from lna.blocks import NetlistError
from lna.measure import T0, MeasureError
from lna.model import K_BOLTZMANN, ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQ = np.array([125e9, 140e9])
SWEEP = model.Sweep(FREQ, FREQ)
LN_3_PERCENT = math.log(1 / 0.03)


def resistor(value, temperature=T0):
    return model.thermal(np.full(len(FREQ), value, dtype=complex), temperature)


def series(part):
    return model.series_element(part, SWEEP)


def shunt(part):
    return model.shunt_element(part, SWEEP)


def classic_factor(fmin, rn, yopt, zs):
    ys = 1 / zs
    return fmin + rn / ys.real * abs(ys - yopt) ** 2


# cascade of ideal elements

def test_series_then_shunt_matches_closed_form():
    z, y = 30 + 20j, 0.01 - 0.004j
    chain = model.cascade(series(model.noiseless(np.full(2, z))),
                          shunt(model.noiseless(np.full(2, 1 / y))))
    a, b, c, d = 1 + z * y, z, y, 1
    denominator = a + b / 50 + c * 50 + d
    s = chain.s
    assert s[0, 1, 0] == pytest.approx(2 / denominator, rel=1e-12)
    assert s[0, 0, 0] == pytest.approx((a + b / 50 - c * 50 - d) / denominator, rel=1e-12)
    assert s[0, 1, 1] == pytest.approx((-a + b / 50 - c * 50 + d) / denominator, rel=1e-12)


def test_order_of_elements_matters():
    arm = series(model.noiseless(np.full(2, 30.0 + 0j)))
    leg = shunt(model.noiseless(np.full(2, 80.0 + 0j)))
    forward = model.cascade(arm, leg).s
    reverse = model.cascade(leg, arm).s
    assert forward[0, 0, 0] == pytest.approx(reverse[0, 1, 1], rel=1e-12)
    assert abs(forward[0, 0, 0] - reverse[0, 0, 0]) > 0.1


# noise of passives

def test_lossy_element_noise_is_4ktr():
    z = np.array([12 - 40j, 3 + 90j])
    for temperature in (233.15, 358.15):
        part = model.thermal(z, temperature)
        assert part.noise / (4 * K_BOLTZMANN * temperature) == pytest.approx(z.real, rel=1e-12)
        assert shunt(part).noise[:, 1, 1].real / (4 * K_BOLTZMANN * temperature) == pytest.approx(
            (1 / z).real, rel=1e-12)


def test_parallel_and_series_resistors_keep_4ktr():
    pair = model.parallel(resistor(100.0), resistor(300.0))
    assert pair.z.real == pytest.approx(75.0)
    assert pair.noise / (4 * K_BOLTZMANN * T0) == pytest.approx(75.0, rel=1e-12)
    chain = model.series(resistor(100.0), resistor(300.0, 2 * T0))
    assert chain.noise / (4 * K_BOLTZMANN * T0) == pytest.approx(100 + 600, rel=1e-12)


def test_noise_behind_a_reactance():
    # a shunt resistor's current seen through a series reactance from the source
    reactance, resistance = 70.0, 400.0
    chain = model.cascade(series(model.noiseless(np.full(2, 1j * reactance))),
                          shunt(resistor(resistance)))
    factor = model.noise_factor(chain, 50)

    # skrf goes through Fmin, Rn and Yopt, and Gopt is zero here, which costs a few parts in 1e9
    assert factor == pytest.approx(1 + (50 ** 2 + reactance ** 2) / (50 * resistance), rel=1e-8)


def t_pad(loss_db, temperature):
    k = 10 ** (loss_db / 20)
    arm = 50 * (k - 1) / (k + 1)
    leg = 2 * 50 * k / (k * k - 1)
    return model.cascade(series(resistor(arm, temperature)),
                         shunt(resistor(leg, temperature)),
                         series(resistor(arm, temperature)))


def test_matched_attenuator_noise_figure_equals_loss():
    pad = t_pad(6.0, T0)
    assert abs(pad.s[0, 0, 0]) < 1e-12
    assert 20 * math.log10(abs(pad.s[0, 1, 0])) == pytest.approx(-6.0, abs=1e-9)
    factor = model.noise_factor(pad, 50)
    assert 10 * np.log10(factor) == pytest.approx([6.0, 6.0], abs=1e-9)


def test_hot_attenuator_is_noisier_by_its_temperature():
    loss = 10 ** (6.0 / 10)
    factor = model.noise_factor(t_pad(6.0, 2 * T0), 50)
    assert factor == pytest.approx(1 + 2 * (loss - 1), rel=1e-9)


def test_cascade_follows_friis():
    first, second = t_pad(3.0, T0), t_pad(4.0, T0)
    factor = model.noise_factor(model.cascade(first, second), 50)
    f1, f2 = 10 ** 0.3, 10 ** 0.4
    assert factor == pytest.approx(f1 + (f2 - 1) / (1 / f1), rel=1e-9)


def noisy_stage(s, fmin, rn, yopt):
    stage = SWEEP.network(np.broadcast_to(s, (len(FREQ), 2, 2)).astype(complex))
    stage.set_noise_a(SWEEP.noise_frequency, 10 * math.log10(fmin), model.optimum_reflection(yopt),
                      rn)
    return stage


def test_correlated_stage_behind_a_pad_follows_friis():
    # the pad shows 50 ohm to the stage, whose optimum is far from it, so the
    # stage's correlation decides its own noise factor
    fmin, rn, yopt = PARAMETERS
    stage = noisy_stage([[0.3, 0.02], [5.0, 0.2]], fmin, rn, yopt)
    own = classic_factor(fmin, rn, yopt, 50.0)
    assert model.noise_factor(stage, 50) == pytest.approx([own, own], rel=1e-9)
    loss = 10 ** 0.3
    factor = model.noise_factor(model.cascade(t_pad(3.0, T0), stage), 50)
    assert factor == pytest.approx(loss + (own - 1) * loss, rel=1e-9)


# noise parameters

PARAMETERS = (10 ** (4.2 / 10), 23.0, 0.012 - 0.017j)
IMPEDANCES = np.array(blocks.SOURCE_IMPEDANCES, dtype=complex)


def stage_noise(parameters, impedances=IMPEDANCES, points=FREQ):
    factor = classic_factor(*parameters, impedances)
    return dict(freq=points, impedance=np.tile(impedances, (len(points), 1)),
                factor=np.tile(factor, (len(points), 1)))


def test_stage_takes_its_fitted_noise_parameters():
    fmin, rn, yopt = PARAMETERS
    stage = model.stage_twoport(np.tile([[0.3, 0.02], [5.0, 0.2]], (2, 1, 1)),
                                stage_noise(PARAMETERS), SWEEP)
    assert model.noise_factor(stage, 1 / yopt) == pytest.approx([fmin, fmin], rel=1e-9)
    assert stage.rn == pytest.approx([rn, rn], rel=1e-9)
    for zs in IMPEDANCES:
        assert model.noise_factor(stage, zs) == pytest.approx(
            classic_factor(fmin, rn, yopt, zs), rel=1e-9)


def test_stage_noise_at_other_points_fails():
    with pytest.raises(ModelError):
        model.stage_twoport(np.tile([[0.3, 0.02], [5.0, 0.2]], (2, 1, 1)),
                            stage_noise(PARAMETERS, points=np.array([125e9, 141e9])), SWEEP)


def test_noise_point_off_the_sweep_fails():
    with pytest.raises(ModelError, match="not on the sweep"):
        model.Sweep(np.linspace(105e9, 175e9, 71), [125e9, 140.5e9])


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
    return model.Network(design, name, {}, SWEEP, T0)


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
    ismn.used.update(["xcstub", "xrstub", "xcis", "xl5", "xl9", "xc9", "xcsb"])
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


def test_margin_is_taken_over_the_slower_state():
    assert model.wakeup_margin(80e-9, {"low": 52e-9, "high": 61e-9}) == pytest.approx(19e-9)
    assert model.wakeup_margin(80e-9, {"low": 61e-9, "high": 52e-9}) == pytest.approx(19e-9)
    assert model.wakeup_margin(50e-9, {"low": 61e-9, "high": 52e-9}) == pytest.approx(-11e-9)
    with pytest.raises(ModelError):
        model.wakeup_margin(80e-9, {})


def test_transistor_wakeup_is_read_as_the_testbench_reads_it(tmp_path):
    # the stand-in loads settle in 20 ns then 30 ns (low), 25 ns then 10 ns (high)
    job = blocks.start(tmp_path, "lna_wakeup", (CASES / "rl_wake.cir").read_text(),
                       ["wake_low.txt", "wake_high.txt"])
    settle = blocks.finish_lna_wakeup(job)
    assert settle["low"] == pytest.approx(30e-9 * LN_3_PERCENT, abs=0.05e-9)
    assert settle["high"] == pytest.approx(25e-9 * LN_3_PERCENT, abs=0.05e-9)


@pytest.mark.parametrize("garble", ["missing", "failing"])
def test_transistor_wakeup_without_its_records_fails(tmp_path, garble):
    text = (CASES / "rl_wake.cir").read_text()
    if garble == "missing":
        text = text.replace("wrdata wake_high.txt", "wrdata other_high.txt")
    else:
        text = text.replace("let ic2 = i(l2)", "let ic2 = i(l9)")
    job = blocks.start(tmp_path, "lna_wakeup", text, ["wake_low.txt", "wake_high.txt"])
    with pytest.raises(MeasureError):
        blocks.finish_lna_wakeup(job)


# thermal pole

def thermal_tail(time, tau, rise=0.93, fall=0.015, edge=1e-9, fast=50e-12):
    """A base-emitter voltage after a current step: a fast rise, then a thermal fall."""
    elapsed = np.clip(time - edge, 0, None)
    return rise * (1 - np.exp(-elapsed / fast)) - fall * (1 - np.exp(-elapsed / tau))


THERMAL_TIME = np.linspace(0, 100e-9, 5001)


@pytest.mark.parametrize("tau", [2.5e-9, 5.2e-9, 10e-9])
@pytest.mark.parametrize("fall", [0.015, -0.015])
def test_tail_time_constant_of_a_known_pole(tau, fall):
    value = thermal_tail(THERMAL_TIME, tau, fall=fall)
    assert model.tail_time_constant(THERMAL_TIME, value, 1.5e-9, 10e-9) == pytest.approx(
        tau, rel=1e-2)


def test_tail_time_constant_on_uneven_steps():
    time = np.unique(np.concatenate([np.linspace(0, 2e-9, 401), np.geomspace(2e-9, 100e-9, 400)]))
    value = thermal_tail(time, 5.2e-9)
    assert model.tail_time_constant(time, value, 1.5e-9, 10e-9) == pytest.approx(5.2e-9, rel=1e-2)


def garbled_tails():
    elapsed = np.clip(THERMAL_TIME - 1e-9, 0, None)
    noisy = 0.9 + 0.01 * np.random.default_rng(7).standard_normal(len(THERMAL_TIME))
    return {
        "flat": np.full(len(THERMAL_TIME), 0.9),
        "zero": np.zeros(len(THERMAL_TIME)),
        "two poles": 0.5 * np.exp(-elapsed / 2e-9) + 0.5 * np.exp(-elapsed / 10e-9),
        "ramp": np.clip(1 - elapsed / 60e-9, 0, None),
        "noise": noisy,
        "nan": np.where(THERMAL_TIME > 50e-9, np.nan, thermal_tail(THERMAL_TIME, 5e-9)),
        "too slow": thermal_tail(THERMAL_TIME, 30e-9),
        "still falling": thermal_tail(THERMAL_TIME, 12e-9),
    }


@pytest.mark.parametrize("name", list(garbled_tails()))
def test_tail_that_is_garbled_or_does_not_move_fails(name):
    with pytest.raises(ModelError):
        model.tail_time_constant(THERMAL_TIME, garbled_tails()[name], 1.5e-9, 10e-9)


@pytest.mark.parametrize("start, window", [(-1e-9, 10e-9), (95e-9, 10e-9), (1.5e-9, 100e-9)])
def test_tail_outside_the_record_fails(start, window):
    value = thermal_tail(THERMAL_TIME, 5e-9)
    with pytest.raises(ModelError):
        model.tail_time_constant(THERMAL_TIME, value, start, window)


def test_tail_with_time_running_back_fails():
    value = thermal_tail(THERMAL_TIME, 5e-9)
    with pytest.raises(ModelError):
        model.tail_time_constant(THERMAL_TIME[::-1], value, 1.5e-9, 10e-9)
    with pytest.raises(ModelError):
        model.tail_time_constant(THERMAL_TIME[:-1], value, 1.5e-9, 10e-9)


@pytest.mark.parametrize("first, second", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_thermal_pole_is_the_slower_stage(first, second):
    response = dict(time=THERMAL_TIME, edge=1e-9,
                    vbe={"stage1": thermal_tail(THERMAL_TIME, first),
                         "stage2": thermal_tail(THERMAL_TIME, second)})
    assert model.thermal_time_constant(response) == pytest.approx(6e-9, rel=1e-2)


def test_thermal_pole_without_a_device_fails():
    with pytest.raises(ModelError):
        model.thermal_time_constant(dict(time=THERMAL_TIME, edge=1e-9, vbe={}))


def write_operating_point(folder, first, second, header="point i(lchoke_feed1) i(lchoke_feed2)"):
    (folder / "blocks_op.txt").write_text(f" {header}\n 0.0 {first:.6e} {second:.6e}\n")
    return folder


def test_stage_currents_from_the_collector_feeds(tmp_path):
    currents = blocks.stage_currents(write_operating_point(tmp_path, -3.9e-3, -6.5e-3))
    assert currents == pytest.approx({"stage1": 3.9e-3, "stage2": 6.5e-3}, rel=1e-6)
    currents = blocks.stage_currents(write_operating_point(tmp_path, -6.5e-3, -3.9e-3))
    assert currents == pytest.approx({"stage1": 6.5e-3, "stage2": 3.9e-3}, rel=1e-6)


@pytest.mark.parametrize("first, second, header", [
    (3.9e-3, -6.5e-3, "point i(lchoke_feed1) i(lchoke_feed2)"),
    (-3.9e-3, 0.0, "point i(lchoke_feed1) i(lchoke_feed2)"),
    (-3.9e-3, -6.5e-3, "point i(lchoke_feed1) i(lchoke_return)"),
    (-3.9e-3, -6.5e-3, "frequency i(lchoke_feed1) i(lchoke_feed2)"),
])
def test_stage_currents_garbled_or_reversed_fail(tmp_path, first, second, header):
    with pytest.raises(MeasureError):
        blocks.stage_currents(write_operating_point(tmp_path, first, second, header))


def test_stage_currents_without_their_record_fail(tmp_path):
    with pytest.raises(MeasureError):
        blocks.stage_currents(tmp_path)


def test_estimate_adds_the_thermal_settling():
    time = np.linspace(0, 150e-9, 15001)
    elapsed = np.clip(time - 2e-9, 0, None)
    step = dict(time=time, edge=0.0, enable=1.2 * (time >= 1e-9),
                bias={"vb1": 0.9 * (1 - np.exp(-elapsed / 6e-9))})
    delay, bias, total = model.wakeup_estimate(step, 5e-9)
    assert bias == pytest.approx(6e-9, rel=1e-3)
    assert total == pytest.approx(delay + 6.3 * 6e-9 + LN_3_PERCENT * 5e-9, rel=1e-9)
    _, _, longer = model.wakeup_estimate(step, 10e-9)
    assert longer - total == pytest.approx(LN_3_PERCENT * 5e-9, rel=1e-9)


def stand_in_corner(folder):
    return blocks.Corner(folder, CASES / "rl_hbt.spice", CASES / "core_flat.spice", None)


@pytest.mark.parametrize("sizes", [{"stage1": 3, "stage2": 5}, {"stage1": 5, "stage2": 3}])
def test_thermal_bench_reads_the_pole_of_each_size(tmp_path, sizes):
    # the stand-in's pole is nx ns, and its tail falls by 20 ohm times the current
    currents = {"stage1": 3.9e-3, "stage2": 6.5e-3}
    response = blocks.simulate_thermal(stand_in_corner(tmp_path), currents, sizes)
    for stage, vbe in response["vbe"].items():
        start = response["edge"] + model.THERMAL_SETTLED
        tau = model.tail_time_constant(response["time"], vbe, start, model.FINAL_WINDOW)
        assert tau == pytest.approx(sizes[stage] * 1e-9, rel=1e-2)
        assert vbe[-1] == pytest.approx(100 * currents[stage], rel=1e-3)
    assert model.thermal_time_constant(response) == pytest.approx(5e-9, rel=1e-2)


def test_thermal_bench_without_a_current_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.simulate_thermal(stand_in_corner(tmp_path), {"stage1": 3.9e-3, "stage2": 0.0},
                                {"stage1": 3, "stage2": 5})


@pytest.mark.parametrize("garble, message", [("missing", "wrote no"), ("short", "missing vector"),
                                             ("failing", "failed")])
def test_thermal_bench_without_its_record_fails(tmp_path, monkeypatch, garble, message):
    decks = tmp_path / "decks"
    decks.mkdir()
    text = (blocks.DECKS / "thermal.sp").read_text()
    text = {"missing": text.replace("wrdata thermal.txt", "wrdata other.txt"),
            "short": text.replace("wrdata thermal.txt v(b1) v(b2)", "wrdata thermal.txt v(b1)"),
            "failing": text.replace("vcb2 c2 b2 0.3", "vcb2 c2 b2 nokit_source")}[garble]
    (decks / "thermal.sp").write_text(text)
    monkeypatch.setattr(blocks, "DECKS", decks)
    with pytest.raises(MeasureError, match=message):
        blocks.simulate_thermal(stand_in_corner(tmp_path), {"stage1": 3.9e-3, "stage2": 6.5e-3},
                                {"stage1": 3, "stage2": 5})


@pytest.mark.parametrize("case", ["core_flat.spice", "core_cells.spice"])
def test_stage_sizes_from_the_devices_on_the_stage_inputs(case):
    assert blocks.stage_sizes(CASES / case) == {"stage1": 3, "stage2": 5}


def test_stage_sizes_follow_the_inputs(tmp_path):
    text = (CASES / "core_flat.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("mid1 in1 gnd gnd npn13g2 nx=3", "mid1 in1 gnd gnd npn13g2 nx=5")
                       .replace("mid2 in2 gnd gnd npn13g2 nx=5", "mid2 in2 gnd gnd npn13g2 nx=3"))
    assert blocks.stage_sizes(swapped) == {"stage1": 5, "stage2": 3}


@pytest.mark.parametrize("garble", ["none", "two", "no core"])
def test_stage_sizes_without_one_device_per_input_fail(tmp_path, garble):
    text = (CASES / "core_flat.spice").read_text()
    text = {"none": text.replace("X4 mid2 in2 gnd", "X4 mid2 other gnd"),
            "two": text.replace("X2 vb1 bref1 gnd", "X2 vb1 in1 gnd"),
            "no core": text.replace("lna_core", "other_core")}[garble]
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    with pytest.raises(NetlistError):
        blocks.stage_sizes(netlist)


def test_collector_chokes_are_in_the_fixture():
    design = blocks.Design.read(CASES / "model_lna.spice")
    lines = [line.split() for line in blocks.fixture(design).splitlines()]
    chokes = {words[0]: words[1] for words in lines}
    assert {chokes[name] for name in blocks.COLLECTOR_FEEDS.values()} == {
        design.core_node("a"), design.core_node("b")}
    assert chokes[blocks.COLLECTOR_FEEDS["stage1"]] == design.core_node("a")


# decks of the testbenches inside the model

def deck_lines_of(text):
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if line and not line.startswith(("*", ".include"))]


def deck_lines(path):
    return deck_lines_of(path.read_text())


@pytest.mark.parametrize("bench", ["noise", "wakeup"])
def test_model_runs_the_testbench_deck(bench):
    corner = blocks.Corner(Path("."), Path("header.spice"), Path("cells.spice"), None)
    text = blocks.testbench(bench, corner)
    assert deck_lines_of(text) == deck_lines(ROOT / "benches" / f"{bench}.sp")
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == [".include cells.spice", f".include {blocks.NETLIST / 'lna.spice'}",
                        ".include header.spice"]
    params = text.index(".param vdd=")
    assert params < text.index(".include header.spice")


def test_testbench_without_the_amplifier_fails(tmp_path, monkeypatch):
    (tmp_path / "noise.sp").write_text("deck\n.param vdd=2.5\n.end\n")
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    corner = blocks.Corner(tmp_path, Path("header.spice"), Path("cells.spice"), None)
    with pytest.raises(NetlistError):
        blocks.testbench("noise", corner)


# the amplifier of the case networks, with made-up kit devices, stages and switch

def case_kit(design, freq):
    omega = 2 * np.pi * freq
    devices = {}
    for network in ("lna_imn", "lna_ismn", "lna_omn", "lna_supply"):
        for element in design.subckts[network].elements.values():
            if element.model == "mim_q":
                params = blocks.element_values(design.subckts["mim_q"], element.params)["xc"]
                capacitance = 1.5e-15 * params["w"] * params["l"] * 1e12
                devices[("cap_cmim", params["w"], params["l"])] = (
                    0.055 + 1 / (1j * omega * capacitance))
            elif element.model == "rppd":
                params = {key: blocks.parse_number(text) for key, text in element.params.items()}
                devices[("rppd", params["w"], params["l"])] = np.full(
                    len(freq), 260 * params["l"] / params["w"], dtype=complex)
    return devices


def case_stage(freq, gain, phase):
    turn = np.exp(-2j * np.pi * freq / 100e9)
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.5 * turn
    s[:, 0, 1] = 0.05 * np.exp(1j * phase)
    s[:, 1, 0] = gain * turn ** 2
    s[:, 1, 1] = 0.4 * np.conj(turn)
    return s


def case_data():
    design = blocks.Design.read(CASES / "model_lna.spice")
    freq = np.linspace(*blocks.SWEEP)
    noise = {"stage1": stage_noise(PARAMETERS),
             "stage2": stage_noise((10 ** 0.5, 30.0, 0.010 - 0.008j))}
    stages, switch = {}, {}
    for state in ("low", "high"):
        z = (400 + 1 / (1j * 2 * np.pi * freq * 30e-15) if state == "low"
             else np.full(len(freq), 8.0 + 0j))
        stages[state] = dict(freq=freq, stage1=case_stage(freq, 4.0, 1.0),
                             stage2=case_stage(freq, 3.0, 0.5), switch=z)
        switch[state] = dict(freq=FREQ, voltage2=4 * K_BOLTZMANN * 300 * z[[20, 35]].real)
    data = dict(passives=(freq, case_kit(design, freq)), stages=stages, noise=noise,
                switch=switch)
    return design, data


def chain_cascade(sections, zs):
    """NF in dB and S21 of sections joined by their chain and correlation matrices."""
    index = [20, 35]
    abcd, noise = sections[0].a[index], sections[0].noise
    for section in sections[1:]:
        noise = noise + abcd @ section.noise @ np.conj(np.swapaxes(abcd, 1, 2))
        abcd = abcd @ section.a[index]
    power = (noise[:, 0, 0] + 2 * np.real(np.conj(zs) * noise[:, 0, 1])
             + abs(zs) ** 2 * noise[:, 1, 1])
    factor = 1 + np.real(power) / (4 * K_BOLTZMANN * T0 * zs.real)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 10 * np.log10(factor), 2 / (a + b / zs + c * zs + d)


@pytest.mark.parametrize("state", ["low", "high"])
@pytest.mark.parametrize("limit_switch", [False, True])
def test_skrf_cascade_matches_the_chain_matrices(state, limit_switch):
    design, data = case_data()
    sections = model.sections(design, data, state, 300.0, limit_switch)
    whole = model.cascade(*sections)
    nf_db, s21 = chain_cascade(sections, 50.0)
    assert 10 * np.log10(model.noise_factor(whole, 50)) == pytest.approx(nf_db, abs=1e-6)
    assert whole.s[[20, 35], 1, 0] == pytest.approx(s21, rel=1e-9)
    assert 3 < nf_db[0] < 10


def test_noise_figure_only_at_the_noise_points():
    design, data = case_data()
    whole = model.amplifier(design, data, "low", 300.0)
    assert model.noise_figure_db(whole, 140e9) == pytest.approx(
        10 * math.log10(model.noise_factor(whole, 50)[1]), abs=1e-12)
    with pytest.raises(ModelError, match="no model noise"):
        model.noise_figure_db(whole, 130e9)


def test_figures_compare_model_and_transistors():
    design, data = case_data()
    models = {state: model.amplifier(design, data, state, 300.0) for state in ("low", "high")}
    model_nf = {state: model.noise_figure_db(models[state], centre)
                for state, centre in blocks.CENTRE.items()}
    data["lna"] = {}
    for state, offset_db in (("low", 0.25), ("high", -0.4)):
        s = models[state].s
        data["lna"][state] = dict(freq=models[state].f, s11=s[:, 0, 0], s21=0.5 * s[:, 1, 0],
                                  nf_db=model_nf[state] - offset_db)
    values, written = model.figures(design, data, 300.0)
    assert set(written) == {"low", "high"}
    assert values["nf_error_low_db"] == pytest.approx(0.25, abs=1e-9)
    assert values["nf_error_high_db"] == pytest.approx(-0.4, abs=1e-9)
    assert values["model_nf_low_db"] == pytest.approx(model_nf["low"], abs=1e-12)
    assert values["gain_error_low_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert values["gain_error_high_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)


# ledger

def test_ledger_of_two_pads():
    rows, mismatch, total = model.ledger([("first", t_pad(3.0, T0)), ("second", t_pad(4.0, T0))], 140e9)
    gains = [10 * math.log10(gain) for _, gain, _, _ in rows]
    assert gains == pytest.approx([-3.0, -4.0], abs=1e-9)
    assert [factor for _, _, factor, _ in rows] == pytest.approx([10 ** 0.3, 10 ** 0.4], rel=1e-9)
    assert rows[1][3] == pytest.approx((10 ** 0.4 - 1) * 10 ** 0.3, rel=1e-9)
    assert mismatch == pytest.approx(1.0, abs=1e-12)
    assert 10 * math.log10(total) == pytest.approx(7.0, abs=1e-9)


def test_ledger_of_a_series_resistor_from_50_ohm():
    rows, mismatch, total = model.ledger([("arm", series(resistor(30.0)))], 125e9)
    _, gain, factor, share = rows[0]
    assert gain == pytest.approx(50 / 80, rel=1e-9)
    assert factor == pytest.approx(1 + 30 / 50, rel=1e-9)
    assert share == factor == total
    assert mismatch == pytest.approx(1 - (30 / 130) ** 2, rel=1e-9)


def test_ledger_follows_the_order_of_its_parts():
    fmin, rn, yopt = PARAMETERS
    stage = noisy_stage([[0.3, 0.02], [5.0, 0.2]], fmin, rn, yopt)
    pad = t_pad(3.0, T0)
    pad_first, _, total_first = model.ledger([("pad", pad), ("stage", stage)], 140e9)
    stage_first, _, total_last = model.ledger([("stage", stage), ("pad", pad)], 140e9)
    assert total_first == pytest.approx(model.noise_factor(model.cascade(pad, stage), 50)[1], rel=1e-9)
    assert total_last == pytest.approx(model.noise_factor(model.cascade(stage, pad), 50)[1], rel=1e-9)
    assert total_first > 1.5 * total_last
    assert pad_first[0][1] == pytest.approx(10 ** -0.3, rel=1e-9)
    assert stage_first[1][1] != pytest.approx(10 ** -0.3, rel=1e-3)


@pytest.mark.parametrize("state", ["low", "high"])
def test_ledger_adds_up_to_the_amplifier(state):
    design, data = case_data()
    centre = blocks.CENTRE[state]
    sectioned = model.sections(design, data, state, 300.0)
    whole = model.cascade(*sectioned)
    figures = model.ledger_figures(sectioned, state, centre)
    gains = sum(figures[f"ledger_{name}_ga_{state}_db"] for name, _ in model.LEDGER)
    transducer = gains + figures[f"ledger_output_mismatch_{state}_db"]
    index = int(np.flatnonzero(np.isclose(whole.f, centre))[0])
    assert transducer == pytest.approx(20 * math.log10(abs(whole.s[index, 1, 0])), abs=1e-9)
    assert figures[f"ledger_nf_{state}_db"] == pytest.approx(model.noise_figure_db(whole, centre),
                                                             abs=1e-9)
    shares = sum(figures[f"ledger_{name}_noise_share_{state}"] for name, _ in model.LEDGER)
    assert 10 * math.log10(shares) == pytest.approx(figures[f"ledger_nf_{state}_db"], abs=1e-9)


def test_ledger_off_its_points_fails():
    with pytest.raises(ModelError, match="not on the sweep"):
        model.ledger([("pad", t_pad(3.0, T0))], 130e9)
    garbled = t_pad(3.0, T0)
    garbled.s = np.full(garbled.s.shape, np.nan, dtype=complex)
    with pytest.raises(ModelError, match="available gain"):
        model.ledger([("pad", garbled)], 125e9)


@pytest.mark.parametrize("points", [[125e9], [125e9, 140e9, 150e9], [125e9, 141e9]])
def test_switch_noise_at_other_points_fails(points):
    design, data = case_data()
    data["switch"]["high"]["freq"] = np.array(points)
    data["switch"]["high"]["voltage2"] = np.full(len(points), 1e-18)
    with pytest.raises(ModelError):
        model.amplifier(design, data, "high", 300.0)


# touchstone

def test_touchstone_reads_back(tmp_path):
    design, data = case_data()
    whole = model.amplifier(design, data, "high", 300.0)
    path = tmp_path / "lna_high.s2p"
    model.write_touchstone(whole, path, "high", "corner tt, 2.5 V, 27 C")
    assert whole.frequency.unit == "Hz"

    text = path.read_text()
    assert text.startswith("! lna, high band state, corner tt, 2.5 V, 27 C\n")
    assert "# GHz S RI R 50" in text
    back = rf.Network(path)
    assert back.f == pytest.approx(whole.f, rel=1e-12)
    assert back.s[:, 1, 0] == pytest.approx(whole.s[:, 1, 0], rel=1e-12)
    assert back.noise_freq.f == pytest.approx([125e9, 140e9], rel=1e-12)
    points = back.copy_subset([20, 35])
    expected = whole.copy_subset([20, 35])
    assert points.nfmin_db == pytest.approx(expected.nfmin_db, abs=1e-9)
    assert points.rn == pytest.approx(expected.rn, rel=1e-9)
    assert points.g_opt == pytest.approx(expected.g_opt, abs=1e-9)


def test_touchstone_without_noise_fails(tmp_path):
    pad = SWEEP.network(np.tile([[0, 1], [1, 0]], (2, 1, 1)).astype(complex))
    with pytest.raises(ModelError):
        model.write_touchstone(pad, tmp_path / "lna_low.s2p", "low", "corner tt")
