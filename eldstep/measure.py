# ---------------------------------------------------------------------------
# measure.py  Tone, compression, settling and port measurements
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

REFERENCE_OHM = 50.0


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _real_vector(values, name):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    array = np.asarray(array, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _complex_vector(values, name):
    array = np.atleast_1d(np.asarray(values, dtype=complex))
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _positive_magnitude(value, name):
    magnitude = abs(complex(value))
    if not math.isfinite(magnitude) or magnitude <= 0.0:
        raise ValueError(f"{name} must be a finite non-zero amplitude, got {value!r}")
    return magnitude


def _same_length(first, second, names):
    if first.size != second.size:
        raise ValueError(f"{names[0]} and {names[1]} differ in length "
                         f"({first.size} against {second.size})")


def _time_axis(t):
    t = _real_vector(t, "t")
    if t.size < 2 or np.any(np.diff(t) <= 0.0):
        raise ValueError("t must rise strictly")
    return t


# ---------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------

def load_wrdata(path):
    """Columns of an ngspice wrdata file (written without wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(rows[-1])} columns, "
                             f"the first row has {len(rows[0])}")

    if not rows:
        raise ValueError(f"wrdata file {path} is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"wrdata file {path} holds a non-finite value")
    return data


# ---------------------------------------------------------------------------
# Tone projection
# ---------------------------------------------------------------------------

def _trapezoid_weights(t):
    weights = np.empty_like(t)
    steps = np.diff(t)
    weights[0] = steps[0] / 2
    weights[-1] = steps[-1] / 2
    weights[1:-1] = (steps[:-1] + steps[1:]) / 2
    return weights


def tone_phasors(t, v, freqs, extra=()):
    """Complex peak amplitudes P at freqs, with v = Re(P exp(j 2 pi f t)).

    DC and the extra frequencies are fitted beside freqs and then dropped.
    Samples are weighted by their share of the time axis, so a non-uniform
    transient grid gives the integral projection and not a point count.
    """
    t = _time_axis(t)
    v = _real_vector(v, "v")
    _same_length(t, v, ("t", "v"))
    wanted = _real_vector(freqs, "freqs")
    nuisance = np.asarray(extra, dtype=float).ravel()
    if not np.all(np.isfinite(nuisance)):
        raise ValueError("extra holds a non-finite frequency")
    every = np.concatenate([wanted, nuisance])
    if np.any(every <= 0.0):
        raise ValueError("tone frequencies must be positive (DC is always fitted)")
    if np.unique(every).size != every.size:
        raise ValueError("a frequency is listed twice in freqs and extra")

    # Time origin at the window centre keeps the cos and sin columns balanced
    centre = (t[0] + t[-1]) / 2
    phase = 2 * np.pi * np.outer(t - centre, every)
    basis = np.hstack([np.ones((t.size, 1)), np.cos(phase), np.sin(phase)])
    if t.size < basis.shape[1]:
        raise ValueError(f"{t.size} samples cannot fit {basis.shape[1]} terms")

    root_weight = np.sqrt(_trapezoid_weights(t))
    solution, _, rank, _ = np.linalg.lstsq(basis * root_weight[:, None], v * root_weight,
                                           rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("tone frequencies are not separable over this window")

    count = every.size
    cosine = solution[1:1 + count]
    sine = solution[1 + count:]
    phasors = (cosine - 1j * sine) * np.exp(-2j * np.pi * every * centre)
    return phasors[:wanted.size]


def envelope(t, v, f, periods=2):
    """Amplitude at f over sliding windows of whole periods, one period apart."""
    t = _time_axis(t)
    v = _real_vector(v, "v")
    _same_length(t, v, ("t", "v"))
    if not (math.isfinite(f) and f > 0):
        raise ValueError(f"frequency must be positive, got {f!r}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")

    period = 1.0 / f
    width = periods * period
    starts = np.arange(t[0], t[-1] - width * (1 - 1e-9), period)
    if starts.size == 0:
        raise ValueError(f"record of {t[-1] - t[0]:.3g} s is shorter than {periods} periods")

    centres = []
    amplitudes = []
    for start in starts:
        inside = (t >= start - 1e-6 * period) & (t <= start + width + 1e-6 * period)
        if np.count_nonzero(inside) < 4 * periods + 1:
            raise ValueError(f"too few samples in the window at {start:.6g} s")
        amplitudes.append(abs(tone_phasors(t[inside], v[inside], [f])[0]))
        centres.append(start + width / 2)
    return np.array(centres), np.array(amplitudes)


# ---------------------------------------------------------------------------
# Power and linearity
# ---------------------------------------------------------------------------

def dbm_from_peak(amplitude, resistance=REFERENCE_OHM):
    """Power in dBm of a sine of this peak voltage across resistance."""
    magnitude = _positive_magnitude(amplitude, "amplitude")
    return 10 * math.log10(magnitude ** 2 / (2 * resistance) / 1e-3)


def iip3_dbm(pin_dbm, fund, im3):
    """Two-tone IIP3 from the worse sideband, each against its neighbouring tone.

    fund holds the output amplitudes at f1 and f2, im3 those at 2f1-f2 and
    2f2-f1, all at one node. pin_dbm is the available power of one tone.
    """
    if not math.isfinite(pin_dbm):
        raise ValueError(f"pin_dbm must be finite, got {pin_dbm!r}")
    if len(fund) != 2 or len(im3) != 2:
        raise ValueError("fund and im3 must each hold two amplitudes")
    lower_tone, upper_tone = (_positive_magnitude(a, "fundamental") for a in fund)
    lower_im3, upper_im3 = (_positive_magnitude(a, "IM3 product") for a in im3)

    lower = pin_dbm + 10 * math.log10(lower_tone / lower_im3)
    upper = pin_dbm + 10 * math.log10(upper_tone / upper_im3)
    return min(lower, upper)


def compression_dbm(pin_dbm, pout_dbm, level_db):
    """Input power at which the gain has fallen level_db below its lowest-power value."""
    if not (math.isfinite(level_db) and level_db > 0):
        raise ValueError(f"level_db must be positive, got {level_db!r}")
    pin = _real_vector(pin_dbm, "pin_dbm")
    pout = _real_vector(pout_dbm, "pout_dbm")
    _same_length(pin, pout, ("pin_dbm", "pout_dbm"))
    if pin.size < 2:
        raise ValueError("a power sweep needs at least two points")
    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) <= 0.0):
        raise ValueError("pin_dbm repeats a power")

    compression = (pout[0] - pin[0]) - (pout - pin)
    beyond = np.nonzero(compression >= level_db)[0]
    if beyond.size == 0:
        raise ValueError(f"gain never compresses by {level_db:g} dB up to {pin[-1]:g} dBm "
                         f"(largest compression {compression.max():.3f} dB)")
    index = beyond[0]
    below, above = compression[index - 1], compression[index]
    fraction = (level_db - below) / (above - below)
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def p1db_dbm(pin_dbm, pout_dbm):
    """Input power at which the gain has fallen 1 dB below its lowest-power value."""
    return compression_dbm(pin_dbm, pout_dbm, 1.0)


def p01db_dbm(pin_dbm, pout_dbm):
    """Input power at which the gain has fallen 0.1 dB below its lowest-power value."""
    return compression_dbm(pin_dbm, pout_dbm, 0.1)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling_time(t, gain_db, t_change, final_db, tol_db=0.1):
    """Seconds after t_change until gain_db stays within tol_db of final_db."""
    t = _time_axis(t)
    gain = _real_vector(gain_db, "gain_db")
    _same_length(t, gain, ("t", "gain_db"))
    if not (math.isfinite(tol_db) and tol_db > 0):
        raise ValueError(f"tol_db must be positive, got {tol_db!r}")
    if not (t[0] <= t_change < t[-1]):
        raise ValueError(f"t_change {t_change:g} s lies outside the record")

    after = t >= t_change
    times = t[after]
    error = np.abs(gain[after] - final_db)
    outside = np.nonzero(error > tol_db)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError(f"gain never settles within {tol_db} dB of {final_db} dB "
                         f"(last sample {gain[-1]:.3f} dB)")

    # Crossing of the tolerance between the last sample outside and the next
    fraction = (error[last] - tol_db) / (error[last] - error[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_change)


def first_crossing(t, v, level, t0, t1):
    """Earliest time in t0 <= t <= t1 at which v crosses level, either way."""
    t = _time_axis(t)
    v = _real_vector(v, "v")
    _same_length(t, v, ("t", "v"))
    if not t1 > t0:
        raise ValueError(f"empty window {t0:g} to {t1:g} s")
    inside = np.nonzero((t >= t0) & (t <= t1))[0]
    if inside.size < 2:
        raise ValueError(f"fewer than two samples between {t0:g} and {t1:g} s")
    side = v[inside] > level
    flips = np.nonzero(side[1:] != side[:-1])[0]
    if flips.size == 0:
        return None
    first, second = inside[flips[0]], inside[flips[0] + 1]
    fraction = (level - v[first]) / (v[second] - v[first])
    return float(t[first] + fraction * (t[second] - t[first]))


def peak_gain_db(t, gain_db, t0, t1):
    """Largest gain_db over t0 <= t <= t1."""
    t = _time_axis(t)
    gain = _real_vector(gain_db, "gain_db")
    _same_length(t, gain, ("t", "gain_db"))
    if not t1 > t0:
        raise ValueError(f"empty window {t0:g} to {t1:g} s")
    inside = (t >= t0) & (t <= t1)
    if not np.any(inside):
        raise ValueError(f"no sample between {t0:g} and {t1:g} s")
    return float(gain[inside].max())


# ---------------------------------------------------------------------------
# Port figures
# ---------------------------------------------------------------------------

def s11(v_in, vs):
    """S11 from the input node voltage, source EMF vs behind 50 ohm."""
    v_in = _complex_vector(v_in, "v_in")
    vs = _complex_vector(vs, "vs")
    if np.any(vs == 0):
        raise ValueError("source EMF vs is zero")
    return 2 * v_in / vs - 1


def s21(v_out, vs):
    """S21 from the 50-ohm load voltage, source EMF vs behind 50 ohm."""
    v_out = _complex_vector(v_out, "v_out")
    vs = _complex_vector(vs, "vs")
    if np.any(vs == 0):
        raise ValueError("source EMF vs is zero")
    return 2 * v_out / vs


def return_loss_db(s11_values):
    magnitude = np.abs(_complex_vector(s11_values, "s11"))
    if np.any(magnitude == 0):
        raise ValueError("S11 of exactly zero gives no finite return loss")
    return -20 * np.log10(magnitude)


def insertion_loss_db(s21_values):
    magnitude = np.abs(_complex_vector(s21_values, "s21"))
    if np.any(magnitude == 0):
        raise ValueError("S21 of exactly zero gives no finite insertion loss")
    return -20 * np.log10(magnitude)


def min_return_loss_db(freq, s11_values, f_lo, f_hi):
    """Smallest return loss over f_lo <= freq <= f_hi."""
    freq = _real_vector(freq, "freq")
    loss = return_loss_db(s11_values)
    _same_length(freq, loss, ("freq", "s11"))
    if not f_hi > f_lo:
        raise ValueError(f"empty band {f_lo:g} to {f_hi:g} Hz")
    inside = (freq >= f_lo) & (freq <= f_hi)
    if not np.any(inside):
        raise ValueError(f"no frequency point between {f_lo:g} and {f_hi:g} Hz")
    return float(loss[inside].min())
