import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import measure
from lna.measure import MeasureError

CASES = Path(__file__).parent / "cases"

PAD_HEADER = (" frequency       s_1_1           s_1_1           s_2_1           s_2_1"
              "           s_1_2           s_1_2           s_2_2           s_2_2\n")


def write(path, text):
    path.write_text(text)
    return path


def run_deck(deck, folder):
    shutil.copy(CASES / deck, folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def uneven_time(start, stop, count, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count)
    time = start + (stop - start) * np.concatenate([[0], np.cumsum(steps)]) / steps.sum()
    time[-1] = stop
    return time


# wrdata files

def test_read_complex_columns(tmp_path):
    path = write(tmp_path / "sp.txt", PAD_HEADER
                 + " 1.0e9 0.1 0.2 0.3 -0.4 0.5 0.6 0.7 -0.8\n"
                 + " 2.0e9 0.11 0.21 0.31 -0.41 0.51 0.61 0.71 -0.81\n")
    freq, vectors = measure.read_wrdata(path, "frequency")
    assert freq.tolist() == [1e9, 2e9]
    assert sorted(vectors) == ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    assert vectors["s_1_1"][0] == 0.1 + 0.2j
    assert vectors["s_2_1"][0] == 0.3 - 0.4j
    assert vectors["s_1_2"][1] == 0.51 + 0.61j
    assert vectors["s_2_2"][1] == 0.71 - 0.81j


def test_read_real_columns(tmp_path):
    path = write(tmp_path / "wake.txt",
                 " time            ic1             ic2             power\n"
                 " 0.0e+00  1.0e-3  2.0e-3  3.0e-3 \n"
                 " 1.0e-09  1.5e-3  2.5e-3  4.0e-3 \n")
    time, vectors = measure.read_wrdata(path, "time")
    assert time.tolist() == [0.0, 1e-9]
    assert vectors["ic1"].tolist() == [1.0e-3, 1.5e-3]
    assert vectors["ic2"].tolist() == [2.0e-3, 2.5e-3]
    assert vectors["power"].tolist() == [3.0e-3, 4.0e-3]
    assert not np.iscomplexobj(vectors["ic1"])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " frequency inoise_spectrum\n",
    " frequency\n 1e9\n",
    " time inoise_spectrum\n 1e9 1e-9\n",
    " 1e9 1e-9\n 2e9 1e-9\n",
    " frequency inoise_spectrum\n 1e9 1e-9 5\n",
    " frequency inoise_spectrum\n 1e9\n",
    " frequency inoise_spectrum\n 1e9 abc\n",
    " frequency inoise_spectrum\n 1e9 nan\n",
    " frequency inoise_spectrum\n 1e9 -nan\n",
    " frequency inoise_spectrum\n 1e9 inf\n",
    " frequency a b a\n 1e9 1 2 3\n",
    " frequency a a a\n 1e9 1 2 3\n",
], ids=["empty", "blank", "header only", "no vector", "wrong scale", "no header",
        "extra column", "short row", "garbled number", "nan", "minus nan", "inf",
        "repeated name", "three columns"])
def test_read_rejects_bad_files(tmp_path, text):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, "frequency")


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", "frequency")


def test_require_names_missing_vector():
    with pytest.raises(MeasureError, match="s_2_2"):
        measure.require({"s_1_1": 0}, ["s_1_1", "s_2_2"], "sp_low_a.txt")


def test_merge_sorts_and_drops_repeats():
    linear = (np.array([20e9, 20.5e9, 21e9]), {"s": np.array([3.0, 4.0, 5.0])})
    log = (np.array([1e9, 10e9, 20e9 * (1 + 1e-12)]), {"s": np.array([0.0, 1.0, 2.0])})
    freq, vectors = measure.merge_sweeps([linear, log])
    assert freq.tolist() == [1e9, 10e9, 20e9, 20.5e9, 21e9]
    assert vectors["s"].tolist() == [0.0, 1.0, 3.0, 4.0, 5.0]


def test_merge_rejects_different_vectors():
    with pytest.raises(MeasureError):
        measure.merge_sweeps([(np.array([1.0]), {"a": np.array([1.0])}),
                              (np.array([2.0]), {"b": np.array([1.0])})])
    with pytest.raises(MeasureError):
        measure.merge_sweeps([])


# s-parameters

@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_mu_of_matched_attenuator(loss_db):
    s21 = 10 ** (-loss_db / 20) * np.exp(-1j * np.linspace(0, 3, 5))
    zero = np.zeros(5)
    mu, mu_prime = measure.stability_mu(zero, s21, s21, zero)
    assert mu == pytest.approx(np.full(5, 10 ** (loss_db / 10)), rel=1e-12)
    assert mu_prime == pytest.approx(np.full(5, 10 ** (loss_db / 10)), rel=1e-12)


def test_mu_of_unilateral_amplifier_tells_ports_apart():
    # mu = 1/|S22| and mu' = 1/|S11| when S12 is zero
    mu, mu_prime = measure.stability_mu(np.array([0.5j]), np.array([0.0]),
                                        np.array([4.0 - 2.0j]), np.array([0.25]))
    assert mu[0] == pytest.approx(4.0)
    assert mu_prime[0] == pytest.approx(2.0)
    mu, mu_prime = measure.stability_mu(np.array([0.25]), np.array([0.0]),
                                        np.array([4.0]), np.array([-1.25]))
    assert mu[0] == pytest.approx(0.8)
    assert mu_prime[0] == pytest.approx(-4.0)


def test_mu_of_series_impedance_is_one():
    z = np.array([0.3, 1.0, 2.0 + 5.0j, 0.5 - 3.0j])
    s11 = z / (z + 2)
    s21 = 2 / (z + 2)
    mu, mu_prime = measure.stability_mu(s11, s21, s21, s11)
    assert mu == pytest.approx(np.ones(4), rel=1e-12)
    assert mu_prime == pytest.approx(np.ones(4), rel=1e-12)


def test_mu_from_ngspice_pad(tmp_path):
    run_deck("pad_sparam.cir", tmp_path)
    freq, s = measure.read_wrdata(tmp_path / "sp_pad.txt", "frequency")
    mu, mu_prime = measure.stability_mu(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
    assert measure.band_minimum(freq, mu, 1e9, 220e9) == pytest.approx(10 ** 0.6, rel=1e-6)
    assert measure.band_minimum(freq, mu_prime, 1e9, 220e9) == pytest.approx(10 ** 0.6, rel=1e-6)
    assert measure.db20(measure.magnitude_at(freq, s["s_2_1"], 125e9)) == pytest.approx(-6.0, abs=1e-6)


@pytest.mark.parametrize("values, expected", [
    ([0.1, 5.0, 3.0, 2.0, 1.5, 4.0, 0.2], 1.5),
    ([0.2, 4.0, 1.5, 2.0, 3.0, 5.0, 0.1], 1.5),
    ([0.1, 0.7, 3.0, 2.0, 1.5, 4.0, 0.2], 0.7),
    ([0.1, 4.0, 3.0, 2.0, 1.5, 0.6, 0.2], 0.6),
])
def test_band_minimum_ignores_points_outside(values, expected):
    freq = np.array([0.5e9, 1e9, 50e9, 100e9, 150e9, 220e9, 221e9])
    assert measure.band_minimum(freq, np.array(values), 1e9, 220e9) == expected


@pytest.mark.parametrize("freq", [[2e9, 220e9], [1e9, 219e9], [1.5e9, 100e9]])
def test_band_minimum_needs_whole_band(freq):
    with pytest.raises(MeasureError, match="span"):
        measure.band_minimum(np.array(freq), np.array([1.0, 1.0]), 1e9, 220e9)


@pytest.mark.parametrize("magnitude, expected", [
    ([9.0, 1.0, 3.0, 2.0, 5.0], (140e9, 3.0)),
    ([9.0, 1.0, 2.0, 3.0, 5.0], (150e9, 3.0)),
    ([1.0, 4.0, 2.0, 3.0, 9.0], (130e9, 4.0)),
])
def test_peak_within_window(magnitude, expected):
    freq = np.array([90e9, 130e9, 140e9, 150e9, 180e9])
    assert measure.peak(freq, np.array(magnitude), 100e9, 170e9) == expected


def test_peak_with_no_point_in_window():
    with pytest.raises(MeasureError):
        measure.peak(np.array([90e9, 180e9]), np.array([1.0, 2.0]), 100e9, 170e9)


def resonance_db(freq, f0=125e9, q=2.0):
    return -10 * np.log10(1 + q ** 2 * (freq / f0 - f0 / freq) ** 2)


HALF_POWER = 10 * math.log10(2)
RESONANCE_EDGES = (125e9 * (math.sqrt(1.0625) - 0.25), 125e9 * (math.sqrt(1.0625) + 0.25))


def test_drop_edges_of_resonance():
    freq = np.linspace(60e9, 220e9, 1601)
    lower, upper = measure.drop_edges(freq, resonance_db(freq), HALF_POWER, 100e9, 170e9)
    assert lower == pytest.approx(RESONANCE_EDGES[0], abs=0.02e9)
    assert upper == pytest.approx(RESONANCE_EDGES[1], abs=0.02e9)


@pytest.mark.parametrize("bump_ghz", [70, 200])
def test_drop_edges_ignore_bump_beyond_a_dip(bump_ghz):
    freq = np.linspace(60e9, 220e9, 1601)
    level = resonance_db(freq) + 20 * np.exp(-((freq - bump_ghz * 1e9) / 3e9) ** 2)
    lower, upper = measure.drop_edges(freq, level, HALF_POWER, 100e9, 170e9)
    assert (lower, upper) == pytest.approx(RESONANCE_EDGES, abs=0.02e9)


@pytest.mark.parametrize("start, stop", [(110e9, 220e9), (60e9, 150e9)])
def test_drop_edges_need_both_sides(start, stop):
    freq = np.linspace(start, stop, 501)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.drop_edges(freq, resonance_db(freq), HALF_POWER, 100e9, 170e9)


def test_magnitude_between_points_and_outside():
    freq = np.array([120e9, 130e9])
    s = np.array([0.5 + 0.0j, 0.0 + 1.5j])
    assert measure.magnitude_at(freq, s, 125e9) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.magnitude_at(freq, s, 140e9)


# noise

def test_noise_figure_of_matched_3db_pad():
    freq = np.array([120e9, 125e9, 130e9])
    assert measure.noise_figure_db(freq, np.full(3, 8.928e-10), 125e9) == pytest.approx(3.0, abs=0.01)


def test_noise_figure_interpolates_noise_factor():
    # noise factors 2 and 4 on either side, so 3 halfway
    unit = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    freq = np.array([130e9, 150e9])
    inoise = np.array([unit, math.sqrt(3) * unit])
    assert measure.noise_figure_db(freq, inoise, 130e9) == pytest.approx(10 * math.log10(2))
    assert measure.noise_figure_db(freq, inoise, 140e9) == pytest.approx(10 * math.log10(3))
    assert measure.noise_figure_db(freq[::-1], inoise[::-1], 150e9) == pytest.approx(10 * math.log10(4))


@pytest.mark.parametrize("centre", [119e9, 141e9])
def test_noise_figure_outside_data(centre):
    with pytest.raises(MeasureError, match="outside"):
        measure.noise_figure_db(np.array([120e9, 140e9]), np.array([1e-9, 1e-9]), centre)


def test_noise_figure_from_ngspice_pads(tmp_path):
    run_deck("pad_noise.cir", tmp_path)
    freq, vectors = measure.read_wrdata(tmp_path / "noise_low.txt", "frequency")
    assert measure.noise_figure_db(freq, vectors["inoise_spectrum"], 125e9) == pytest.approx(3.0, abs=1e-4)
    freq, vectors = measure.read_wrdata(tmp_path / "noise_high.txt", "frequency")
    assert measure.noise_figure_db(freq, vectors["inoise_spectrum"], 140e9) == pytest.approx(6.0, abs=1e-4)


# wake-up

def test_time_average_weights_uneven_steps():
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.5001, 1.0])
    value = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 1.0])
    assert measure.time_average(time, value, 0.0, 1.0) == pytest.approx(0.49995)
    assert measure.time_average(time, value, 0.75, 1.0) == pytest.approx(1.0)
    ramp = uneven_time(0.0, 2.0, 300)
    assert measure.time_average(ramp, 3 * ramp, 1.0, 2.0) == pytest.approx(4.5)


def test_time_average_window_outside_record():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.time_average(time, time, -0.5, 1.0)
    with pytest.raises(MeasureError):
        measure.time_average(time, time, 0.5, 1.5)


def first_order(time, final, tau, edge=50e-9, start=0.0):
    rise = final + (start - final) * np.exp(-(time - edge) / tau)
    return np.where(time < edge, start, rise)


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_settling_of_first_order_rise(tau):
    time = np.sort(np.concatenate([uneven_time(0, 400e-9, 4000), [50e-9]]))
    current = first_order(time, 2e-3, tau)
    settle = measure.settling_time(time, current, 2e-3, 0.03, 50e-9)
    assert settle == pytest.approx(tau * math.log(1 / 0.03), rel=1e-3)


def test_settling_from_above():
    time = uneven_time(0, 400e-9, 4000)
    current = first_order(time, 1e-3, 15e-9, start=1.5e-3)
    settle = measure.settling_time(time, current, 1e-3, 0.03, 50e-9)
    assert settle == pytest.approx(15e-9 * math.log(0.5 / 0.03), rel=1e-3)


def test_settling_never_reached_returns_record_end():
    time = np.linspace(0, 400e-9, 401)
    current = 1e-3 * (1 + 0.1 * np.cos(2 * np.pi * time / 10e-9))
    assert measure.settling_time(time, current, 1e-3, 0.03, 50e-9) == pytest.approx(350e-9)


@pytest.mark.parametrize("taus", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_wakeup_takes_slower_current(taus):
    time = np.sort(np.concatenate([uneven_time(0, 400e-9, 3000), [50e-9]]))
    currents = [first_order(time, 1e-3, taus[0]), first_order(time, 4e-3, taus[1])]
    settle, finals = measure.wakeup(time, currents, 50e-9, 20e-9)
    assert settle == pytest.approx(30e-9 * math.log(1 / 0.03), rel=1e-3)
    assert finals == pytest.approx([1e-3, 4e-3], rel=1e-4)


def test_wakeup_is_measured_from_edge():
    time = np.linspace(0, 400e-9, 8001)
    currents = [first_order(time, 1e-3, 10e-9, edge=80e-9), first_order(time, 1e-3, 10e-9, edge=80e-9)]
    settle, _ = measure.wakeup(time, currents, 50e-9, 20e-9)
    assert settle == pytest.approx(30e-9 + 10e-9 * math.log(1 / 0.03), rel=1e-3)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("final", [-1e-3, 0.0])
def test_wakeup_rejects_current_that_is_not_positive(which, final):
    time = np.linspace(0, 400e-9, 801)
    currents = [first_order(time, 1e-3, 10e-9), first_order(time, 1e-3, 10e-9)]
    currents[which] = first_order(time, final, 10e-9)
    with pytest.raises(MeasureError, match="not positive"):
        measure.wakeup(time, currents, 50e-9, 20e-9)


def test_wakeup_rejects_time_running_back():
    time = np.linspace(0, 400e-9, 801)
    time[[300, 301]] = time[[301, 300]]
    with pytest.raises(MeasureError, match="forward"):
        measure.wakeup(time, [np.ones(801), np.ones(801)], 50e-9, 20e-9)
    with pytest.raises(MeasureError, match="forward"):
        measure.fundamental(time, np.ones(801), 125e9)


def test_wakeup_record_too_short():
    time = np.linspace(0, 60e-9, 61)
    with pytest.raises(MeasureError):
        measure.wakeup(time, [np.ones(61), np.ones(61)], 50e-9, 20e-9)


# compression

def test_fundamental_of_uneven_record():
    frequency = 125e9
    time = uneven_time(0, 12 / frequency, 12 * 40)
    angle = 2 * np.pi * frequency * time
    settled = 0.3 + 0.8 * np.cos(angle - 0.7) + 0.2 * np.cos(3 * angle + 1.0)
    start_up = np.where(time < 3 / frequency, 0.5 * np.sin(angle), 0.0)
    value = measure.fundamental(time, settled + start_up, frequency)
    assert abs(value) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.7, abs=1e-3)


@pytest.mark.parametrize("end_periods", [75.03, 75.5, 75.97])
def test_fundamental_of_record_ending_mid_period(end_periods):
    # the compression runs stop at their first point past 600 ps, not on a period boundary
    frequency = 125e9
    time = uneven_time(0, end_periods / frequency, 40 * 76)
    angle = 2 * np.pi * frequency * time
    drive = 0.5 * np.cos(angle)
    output = 0.3 + 0.8 * np.cos(angle - 0.7) + 0.2 * np.cos(3 * angle + 1.0)
    source = measure.fundamental(time, drive, frequency)
    load = measure.fundamental(time, output, frequency)
    assert abs(source) == pytest.approx(0.5, rel=1e-3)
    assert abs(load) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(load / source) == pytest.approx(-0.7, abs=1e-3)


def test_fundamental_needs_a_period():
    time = np.linspace(0, 0.5 / 140e9, 50)
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.sin(2 * np.pi * 140e9 * time), 140e9)


def test_power_scales():
    assert measure.available_power_dbm(1.0) == pytest.approx(10 * math.log10(2.5))
    assert measure.load_power_dbm(1.0) == pytest.approx(10.0)
    assert measure.available_power_dbm(2.0) - measure.available_power_dbm(1.0) == pytest.approx(6.0206, abs=1e-4)


def test_compression_of_cubic_amplifier():
    # fundamental of a1 x - a3 x^3 is a1 A (1 - c A^2) with c = 3 a3 / (4 a1)
    c = 0.375
    amplitude = np.concatenate([[0.001], np.geomspace(0.2, 0.8, 61)])
    gain_ratio = 1 - c * amplitude ** 2
    input_dbm = 10 * np.log10(amplitude ** 2 / 400 / 1e-3)
    gain_db = 20 * np.log10(gain_ratio) + 12.0
    x = (1 - 10 ** -0.05 * gain_ratio[0]) / c
    expected = 10 * math.log10(x / 400 / 1e-3)

    assert measure.compression_point(input_dbm, gain_db) == pytest.approx(expected, abs=0.005)
    order = np.random.default_rng(3).permutation(len(amplitude))
    assert measure.compression_point(input_dbm[order], gain_db[order]) == pytest.approx(expected, abs=0.005)
    assert measure.compression_point(input_dbm, gain_db, drop=2.0) > expected + 2.0


def tanh_fundamental(amplitude, saturation, count=4096):
    angle = 2 * np.pi * np.arange(count) / count
    output = saturation * np.tanh(amplitude * np.sin(angle) / saturation)
    return 2 * np.mean(output * np.sin(angle))


def test_compression_of_tanh_records():
    saturation = 0.2
    frequency = 140e9

    def ratio(source):
        return tanh_fundamental(source / 2, saturation) / (source / 2)

    small = 0.002
    low, high = 0.01, 2.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        if 20 * math.log10(ratio(middle) / ratio(small)) > -1:
            low = middle
        else:
            high = middle
    expected = measure.available_power_dbm(low)

    input_dbm, gain_db = [], []
    for index, source in enumerate(np.concatenate([[small], np.geomspace(0.1, 0.6, 40)])):
        time = uneven_time(0, 8 / frequency, 8 * 48, seed=index)
        drive = source * np.sin(2 * np.pi * frequency * time)
        output = 4 * saturation * np.tanh(drive / 2 / saturation)
        input_dbm.append(measure.available_power_dbm(measure.fundamental(time, drive, frequency)))
        gain_db.append(measure.load_power_dbm(measure.fundamental(time, output, frequency)) - input_dbm[-1])
    assert measure.compression_point(input_dbm, gain_db) == pytest.approx(expected, abs=0.02)


def test_compression_never_reached():
    with pytest.raises(MeasureError, match="falls only"):
        measure.compression_point([-40, -30, -20, -10], [12.0, 11.9, 11.5, 11.1])


def test_compression_needs_distinct_steps():
    with pytest.raises(MeasureError):
        measure.compression_point([-40], [12.0])
    with pytest.raises(MeasureError):
        measure.compression_point([-40, -30, -30], [12.0, 11.0, 10.0])


# stepped tones

def stepped_tone(levels, frequency, ramp=0.5e-9, hold=3e-9, points_per_period=24, seed=5):
    """A tone ramped linearly from one amplitude to the next and held at each."""
    corners_t, corners_a = [0.0], [0.0]
    for amplitude in levels:
        corners_t += [corners_t[-1] + ramp, corners_t[-1] + ramp + hold]
        corners_a += [amplitude, amplitude]
    stop = corners_t[-1]
    time = uneven_time(0, stop, int(stop * frequency * points_per_period), seed=seed)
    envelope = np.interp(time, corners_t, corners_a)
    return time, envelope * np.sin(2 * np.pi * frequency * time), corners_t


def test_period_amplitudes_of_a_sine():
    frequency = 125e9
    time = uneven_time(0, 20 / frequency, 20 * 30)
    ends, amplitudes = measure.period_amplitudes(time, 0.3 * np.cos(2 * np.pi * frequency * time + 0.4), frequency)
    assert len(ends) == 20
    assert ends[-1] == pytest.approx(20 / frequency)
    assert np.abs(amplitudes) == pytest.approx(np.full(20, 0.3), rel=1e-3)
    assert np.angle(amplitudes) == pytest.approx(np.full(20, 0.4), abs=2e-3)


def test_level_windows_end_each_level():
    frequency = 140e9
    levels = [0.01, 0.2, 0.25, 0.4]
    time, tone, corners = stepped_tone(levels, frequency)
    windows = measure.level_windows(time, tone, frequency, least_hold=1.5e-9, read_periods=32)
    assert len(windows) == len(levels)
    for (start, end), hold_end in zip(windows, corners[2::2]):
        assert end == pytest.approx(hold_end, abs=1.5 / frequency)
        assert end - start == pytest.approx(32 / frequency)
    for (start, end), amplitude in zip(windows, levels):
        span, part = measure.window(time, {"tone": tone}, start, end)
        assert abs(measure.fundamental(span, part["tone"], frequency)) == pytest.approx(amplitude, rel=2e-3)


def test_level_windows_falling_steps_and_ramps():
    # levels in falling order are found as well, and holds shorter than least_hold are skipped
    frequency = 125e9
    time, tone, _ = stepped_tone([0.5, 0.2, 0.05], frequency)
    assert len(measure.level_windows(time, tone, frequency, 1.5e-9, 32)) == 3
    with pytest.raises(MeasureError, match="no level"):
        measure.level_windows(time, tone, frequency, 3.2e-9, 32)
    time, tone, _ = stepped_tone([0.1, 0.3], frequency, hold=1e-9)
    with pytest.raises(MeasureError, match="no level"):
        measure.level_windows(time, tone, frequency, 1.5e-9, 32)


def test_level_window_longer_than_level_fails():
    frequency = 125e9
    time, tone, _ = stepped_tone([0.1, 0.3], frequency, hold=2e-9)
    with pytest.raises(MeasureError, match="shorter than its read window"):
        measure.level_windows(time, tone, frequency, 1.5e-9, 300)


def test_period_amplitudes_need_a_period():
    with pytest.raises(MeasureError):
        measure.period_amplitudes(np.linspace(0, 5e-12, 40), np.zeros(40), 125e9)
    with pytest.raises(MeasureError):
        measure.period_amplitudes(np.array([0, 2e-12, 1e-12, 9e-12]), np.zeros(4), 125e9)


def test_window_needs_samples():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.window(time, {"v": time}, 2e-9, 3e-9)
    span, part = measure.window(time, {"v": 2 * time}, 0.2e-9, 0.5e-9)
    assert span == pytest.approx([0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9])
    assert part["v"] == pytest.approx(2 * span)


def test_peak_over_finds_crest_between_samples():
    frequency = 125e9
    time = np.arange(0, 10 / frequency, 1 / frequency / 20) + 0.5 / frequency / 20
    value = 1.0 + 0.7 * np.sin(2 * np.pi * frequency * time)
    assert np.max(value) < 1.7 - 0.005
    assert measure.peak_over(time, value, frequency) == pytest.approx(1.7, abs=5e-4)
    assert measure.peak_over(time, -value, frequency) == pytest.approx(-0.3, abs=5e-4)
