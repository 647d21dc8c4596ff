# ---------------------------------------------------------------------------
# test_measure.py  Known-answer tests for the measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from eldstep import measure

F1 = 1.00e9
F2 = 1.03e9
BEAT = 1 / (F2 - F1)


def jittered_time(start, stop, step, seed=1):
    """A strictly rising grid with steps between 0.3 and 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * (stop - start) / step))
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < stop]
    return np.append(t, stop)


def two_tone(t, low_im3, high_im3):
    return (0.5 * np.cos(2 * np.pi * F1 * t)
            + 0.4 * np.sin(2 * np.pi * F2 * t + 0.3)
            + low_im3 * np.cos(2 * np.pi * (2 * F1 - F2) * t + 1.1)
            + high_im3 * np.cos(2 * np.pi * (2 * F2 - F1) * t - 0.7)
            + 0.2
            + 0.05 * np.cos(2 * np.pi * (F2 - F1) * t)
            + 0.01 * np.cos(2 * np.pi * 2 * F1 * t))


# ---------------------------------------------------------------------------
# load_wrdata
# ---------------------------------------------------------------------------

def test_load_wrdata_reads_columns(tmp_path):
    path = tmp_path / "ok.data"
    path.write_text(" 0.000000e+00  1.5e-03 -2.0e+00\n 1.0e-12  2.5e-03  4.0e+00\n")
    data = measure.load_wrdata(path)
    assert data.shape == (2, 3)
    assert data[1, 0] == 1.0e-12
    assert data[0, 2] == -2.0


def test_load_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        measure.load_wrdata(tmp_path / "absent.data")


def test_load_wrdata_empty(tmp_path):
    path = tmp_path / "empty.data"
    path.write_text("\n\n")
    with pytest.raises(ValueError, match="empty"):
        measure.load_wrdata(path)


@pytest.mark.parametrize("text", ["0 1\n1 x\n", "0 1 2\n1 2\n", "0 nan\n1 2\n"])
def test_load_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.load_wrdata(path)


# ---------------------------------------------------------------------------
# tone_phasors and envelope
# ---------------------------------------------------------------------------

def test_tone_phasors_known_amplitudes_and_phases():
    t = jittered_time(50e-9, 50e-9 + BEAT, 5e-12)
    v = two_tone(t, 3e-4, 1e-4)
    freqs = [F1, F2, 2 * F1 - F2, 2 * F2 - F1]
    extra = [F2 - F1, 2 * F1]
    phasors = measure.tone_phasors(t, v, freqs, extra)

    assert phasors[0] == pytest.approx(0.5, abs=1e-9)
    assert phasors[1] == pytest.approx(0.4 * np.exp(1j * (0.3 - np.pi / 2)), abs=1e-9)
    assert phasors[2] == pytest.approx(3e-4 * np.exp(1.1j), abs=1e-9)
    assert phasors[3] == pytest.approx(1e-4 * np.exp(-0.7j), abs=1e-9)


def test_tone_phasors_nuisance_terms_matter_on_short_window():
    # Over half a beat the 30 MHz term is not orthogonal to the products
    t = jittered_time(0.0, BEAT / 2, 5e-12)
    v = two_tone(t, 3e-4, 1e-4)
    freqs = [2 * F1 - F2]
    fitted = measure.tone_phasors(t, v, freqs, [F1, F2, 2 * F2 - F1, F2 - F1, 2 * F1])
    assert abs(fitted[0]) == pytest.approx(3e-4, rel=1e-6)
    careless = measure.tone_phasors(t, v, freqs, [F1, F2, 2 * F2 - F1])
    assert abs(abs(careless[0]) - 3e-4) > 1e-6


def test_tone_phasors_rejects_bad_input():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.tone_phasors(t, np.ones(99), [F1])
    with pytest.raises(ValueError):
        measure.tone_phasors(t[::-1], np.ones(100), [F1])
    with pytest.raises(ValueError):
        measure.tone_phasors(t, np.full(100, np.nan), [F1])
    with pytest.raises(ValueError):
        measure.tone_phasors(t, np.ones(100), [F1], [F1])
    with pytest.raises(ValueError):
        measure.tone_phasors(t, np.ones(100), [0.0])


def test_envelope_follows_a_step():
    f = 1e9
    t = jittered_time(0.0, 40e-9, 10e-12)
    amplitude = np.where(t < 20e-9, 0.1, 0.3)
    centres, found = measure.envelope(t, amplitude * np.sin(2 * np.pi * f * t), f, periods=2)
    assert centres[1] - centres[0] == pytest.approx(1e-9)
    assert centres[0] == pytest.approx(1e-9)
    early = found[centres < 18e-9]
    late = found[centres > 22e-9]
    assert early == pytest.approx(0.1, rel=1e-6)
    assert late == pytest.approx(0.3, rel=1e-6)


def test_envelope_rejects_short_record():
    t = np.linspace(0, 1.5e-9, 200)
    with pytest.raises(ValueError, match="shorter"):
        measure.envelope(t, np.sin(2 * np.pi * 1e9 * t), 1e9, periods=2)
    with pytest.raises(ValueError):
        measure.envelope(t, np.sin(2 * np.pi * 1e9 * t), 1e9, periods=1.5)


# ---------------------------------------------------------------------------
# iip3_dbm and p1db_dbm
# ---------------------------------------------------------------------------

def test_dbm_from_peak():
    assert measure.dbm_from_peak(math.sqrt(0.1)) == pytest.approx(0.0)
    assert measure.dbm_from_peak(0.1125 / 2) == pytest.approx(-15.0, abs=0.01)


def test_iip3_known_answer():
    # 60 dBc sidebands at -15 dBm per tone: -15 + 60 / 2 = +15 dBm
    assert measure.iip3_dbm(-15.0, (0.1, 0.1), (1e-4, 1e-4)) == pytest.approx(15.0)


def test_iip3_takes_worse_sideband_in_either_order():
    # 60 dBc on one side and 40 dBc on the other: the 40 dBc side sets +5 dBm
    assert measure.iip3_dbm(-15.0, (0.1, 0.1), (1e-4, 1e-3)) == pytest.approx(5.0)
    assert measure.iip3_dbm(-15.0, (0.1, 0.1), (1e-3, 1e-4)) == pytest.approx(5.0)


def test_iip3_pairs_each_sideband_with_its_neighbour():
    # Paired with the wrong tones these would give +20 dBm
    assert measure.iip3_dbm(0.0, (0.1, 0.01), (1e-4, 1e-6)) == pytest.approx(30.0)
    assert measure.iip3_dbm(0.0, (0.01, 0.1), (1e-6, 1e-4)) == pytest.approx(30.0)


def test_iip3_accepts_phasors():
    assert measure.iip3_dbm(-15.0, (0.1j, -0.1), (1e-4j, -1e-4)) == pytest.approx(15.0)


@pytest.mark.parametrize("fund, im3", [((0.1,), (1e-4, 1e-4)),
                                       ((0.1, 0.1), (0.0, 1e-4)),
                                       ((0.1, math.nan), (1e-4, 1e-4))])
def test_iip3_rejects_bad_amplitudes(fund, im3):
    with pytest.raises(ValueError):
        measure.iip3_dbm(-15.0, fund, im3)


def test_p1db_interpolates():
    pin = np.arange(-10.0, 11.0, 2.0)
    compression = np.where(pin > 2.0, 0.25 * (pin - 2.0), 0.0)
    pout = pin - 12.0 - compression
    # 0.25 dB/dB past +2 dBm reaches 1 dB at +6 dBm
    assert measure.p1db_dbm(pin, pout) == pytest.approx(6.0)
    order = np.arange(pin.size)[::-1]
    assert measure.p1db_dbm(pin[order], pout[order]) == pytest.approx(6.0)


def test_p01db_interpolates_below_p1db():
    pin = np.arange(-10.0, 11.0, 2.0)
    compression = np.where(pin > 2.0, 0.25 * (pin - 2.0), 0.0)
    pout = pin - 12.0 - compression
    # 0.1 dB at +2.4 dBm, 1 dB at +6 dBm
    assert measure.p01db_dbm(pin, pout) == pytest.approx(2.4)
    assert measure.p01db_dbm(pin, pout) < measure.p1db_dbm(pin, pout)
    with pytest.raises(ValueError, match="never compresses by 0.1 dB"):
        measure.p01db_dbm(pin, pin - 12.0 - 0.004 * (pin + 10))


@pytest.mark.parametrize("level", [0.0, -0.1, math.nan])
def test_compression_level_must_be_positive(level):
    pin = np.arange(-10.0, 11.0, 2.0)
    with pytest.raises(ValueError, match="level_db"):
        measure.compression_dbm(pin, pin - 12.0, level)


def test_p1db_ignores_gain_expansion_below():
    pin = np.array([-10.0, -8.0, -6.0, -4.0])
    pout = pin - 12.0 + np.array([0.0, 0.3, -0.5, -1.5])
    assert measure.p1db_dbm(pin, pout) == pytest.approx(-5.0)


def test_p1db_never_compressed():
    pin = np.arange(-10.0, 11.0, 2.0)
    with pytest.raises(ValueError, match="never compresses"):
        measure.p1db_dbm(pin, pin - 12.0 - 0.04 * (pin + 10))


@pytest.mark.parametrize("pin, pout", [([0.0], [-12.0]),
                                       ([0.0, 0.0, 2.0], [-12.0, -12.0, -11.0]),
                                       ([0.0, 2.0], [-12.0]),
                                       ([0.0, math.inf], [-12.0, -11.0])])
def test_p1db_rejects_bad_sweep(pin, pout):
    with pytest.raises(ValueError):
        measure.p1db_dbm(pin, pout)


# ---------------------------------------------------------------------------
# settling_time and peak_gain_db
# ---------------------------------------------------------------------------

def exponential_step(t, t_change, start_db, final_db, tau):
    gain = np.full_like(t, start_db)
    after = t >= t_change
    gain[after] = final_db + (start_db - final_db) * np.exp(-(t[after] - t_change) / tau)
    return gain


def test_settling_time_falling_and_rising():
    t = np.linspace(0.0, 400e-9, 40001)
    tau = 10e-9
    expected = tau * math.log(12.0 / 0.1)
    falling = exponential_step(t, 100e-9, 0.0, -12.0, tau)
    rising = exponential_step(t, 100e-9, -12.0, 0.0, tau)
    assert measure.settling_time(t, falling, 100e-9, -12.0) == pytest.approx(expected, rel=1e-3)
    assert measure.settling_time(t, rising, 100e-9, 0.0) == pytest.approx(expected, rel=1e-3)


def test_settling_time_counts_the_last_excursion():
    t = np.linspace(0.0, 200e-9, 2001)
    gain = np.full_like(t, -12.0)
    gain[(t > 120e-9) & (t < 130e-9)] = -11.0
    assert measure.settling_time(t, gain, 100e-9, -12.0) == pytest.approx(30e-9, abs=0.2e-9)


def test_settling_time_never_settles():
    t = np.linspace(0.0, 200e-9, 2001)
    gain = exponential_step(t, 100e-9, 0.0, -12.0, 1e-6)
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time(t, gain, 100e-9, -12.0)


def test_settling_time_rejects_bad_input():
    t = np.linspace(0.0, 200e-9, 2001)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.zeros(2000), 100e-9, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.zeros(2001), 300e-9, 0.0)


def test_peak_gain_window():
    t = np.linspace(0.0, 10.0, 11)
    gain = np.array([-24, -24, -20, -30, -12, -12, -5, -12, -12, -12, -12.0])
    assert measure.peak_gain_db(t, gain, 1.5, 3.5) == -20.0
    assert measure.peak_gain_db(t, gain, 3.5, 7.5) == -5.0
    with pytest.raises(ValueError):
        measure.peak_gain_db(t, gain, 3.2, 3.8)
    with pytest.raises(ValueError):
        measure.peak_gain_db(t, gain, 5.0, 4.0)


# ---------------------------------------------------------------------------
# Port figures
# ---------------------------------------------------------------------------

def divider(load_ohm, vs=1.0):
    return vs * load_ohm / (50.0 + load_ohm)


def test_s11_of_known_loads():
    assert measure.s11(divider(50.0), 1.0) == pytest.approx(0.0)
    assert measure.s11(divider(150.0, 2.0), 2.0) == pytest.approx(0.5)
    assert measure.s11(divider(50.0 / 3, 2.0), 2.0) == pytest.approx(-0.5)


def test_s21_and_insertion_loss():
    through = measure.s21(divider(50.0, 2.0), 2.0)
    assert through == pytest.approx(1.0)
    halved = measure.s21(0.25, 1.0)
    assert measure.insertion_loss_db(halved) == pytest.approx(20 * math.log10(2))
    assert measure.insertion_loss_db(2 * halved) == pytest.approx(0.0, abs=1e-12)


def test_return_loss():
    assert measure.return_loss_db(0.1) == pytest.approx(20.0)
    assert measure.return_loss_db(-0.1j) == pytest.approx(20.0)


def test_min_return_loss_picks_band_minimum_in_either_order():
    freq = np.array([0.1e9, 0.4e9, 1.0e9, 2.5e9, 3.0e9])
    gamma = np.array([0.9, 0.1, 0.2, 0.3, 0.9])
    assert measure.min_return_loss_db(freq, gamma, 0.4e9, 2.5e9) == pytest.approx(
        -20 * math.log10(0.3))
    assert measure.min_return_loss_db(freq[::-1], gamma[::-1], 0.4e9, 2.5e9) == pytest.approx(
        -20 * math.log10(0.3))
    gamma = np.array([0.9, 0.3, 0.2, 0.1, 0.9])
    assert measure.min_return_loss_db(freq, gamma, 0.4e9, 2.5e9) == pytest.approx(
        -20 * math.log10(0.3))


def test_port_figures_reject_bad_input():
    with pytest.raises(ValueError):
        measure.s21(0.5, 0.0)
    with pytest.raises(ValueError):
        measure.s11(math.nan, 1.0)
    with pytest.raises(ValueError):
        measure.min_return_loss_db([1e9, 2e9], [0.1], 0.4e9, 2.5e9)
    with pytest.raises(ValueError, match="no frequency"):
        measure.min_return_loss_db([3e9], [0.1], 0.4e9, 2.5e9)
