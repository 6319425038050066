"""Measurements on simulated waveforms and responses"""
import numpy as np


_integrate = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given"""


def _check_axis(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"{name}: need a 1-D axis of at least 2 points, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name}: axis holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: axis is not strictly increasing")
    return x


def _check_values(y, n, name, complex_ok=True):
    y = np.asarray(y, dtype=complex if complex_ok else float)
    if y.shape != (n,):
        raise MeasureError(f"{name}: expected {n} values, got shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"{name}: values hold NaN or inf")
    return y


# single-frequency DFT over a coherent window

def tone(t, z, freq, t_start, t_stop, points=8192):
    """Complex amplitude of exp(+j 2 pi freq t) in z over [t_start, t_stop].

    z may be real or complex (I + jQ). The window must hold a whole number of
    cycles of freq; a real cosine of amplitude A gives A/2 at +freq and at -freq.
    """
    t = _check_axis(t, "tone time")
    z = _check_values(z, len(t), "tone signal")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"tone window {t_start:g}..{t_stop:g} s lies outside the record "
                           f"{t[0]:g}..{t[-1]:g} s")
    cycles = abs(freq) * (t_stop - t_start)
    if freq != 0 and abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"tone window is not coherent: {cycles:.4f} cycles of {freq:g} Hz")
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if inside < 8 * max(cycles, 1):
        raise MeasureError(f"tone window holds only {inside} samples for {cycles:.1f} cycles")
    grid = t_start + (t_stop - t_start) * np.arange(points) / points
    samples = np.interp(grid, t, z.real) + 1j * np.interp(grid, t, z.imag)
    return np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def im3_dbc(t, z, f1, f2, t_start, t_stop):
    """Worse third-order product (2f1-f2 or 2f2-f1) over the smaller tone, in dBc"""
    a1 = abs(tone(t, z, f1, t_start, t_stop))
    a2 = abs(tone(t, z, f2, t_start, t_stop))
    low = abs(tone(t, z, 2 * f1 - f2, t_start, t_stop))
    high = abs(tone(t, z, 2 * f2 - f1, t_start, t_stop))
    carrier = min(a1, a2)
    if carrier <= 0:
        raise MeasureError("im3: a tone is missing from the output")
    return 20 * np.log10(max(low, high, 1e-30) / carrier)


# frequency responses

def _crossing(f, db, level, side):
    """Frequency where db crosses level, walking out from the peak to one side"""
    peak = int(np.argmax(db))
    steps = range(peak, 0, -1) if side == "low" else range(peak, len(f) - 1)
    for k in steps:
        j = k - 1 if side == "low" else k + 1
        if db[j] < level <= db[k]:
            frac = (db[k] - level) / (db[k] - db[j])
            return float(np.exp(np.log(f[k]) + frac * (np.log(f[j]) - np.log(f[k]))))
    raise MeasureError(f"response never falls {level:.2f} dB on the {side} side of its peak")


def band_edges(f, mag, drop_db=3.0):
    """Lower and upper frequencies where |mag| falls drop_db below its peak"""
    f = _check_axis(f, "band_edges frequency")
    if f[0] <= 0:
        raise MeasureError("band_edges: frequencies must be positive")
    mag = np.abs(_check_values(mag, len(f), "band_edges magnitude"))
    if np.any(mag <= 0):
        raise MeasureError("band_edges: magnitude is zero somewhere")
    db = 20 * np.log10(mag)
    level = db.max() - drop_db
    return _crossing(f, db, level, "low"), _crossing(f, db, level, "high")


def centre(f, mag, drop_db=3.0):
    """Midpoint of the -drop_db edges"""
    low, high = band_edges(f, mag, drop_db)
    return 0.5 * (low + high)


def ripple_db(f, mag, f_low, f_high):
    """Largest minus smallest gain in dB over [f_low, f_high]"""
    f = _check_axis(f, "ripple frequency")
    mag = np.abs(_check_values(mag, len(f), "ripple magnitude"))
    if not (f[0] <= f_low < f_high <= f[-1]):
        raise MeasureError(f"ripple band {f_low:g}..{f_high:g} Hz lies outside the sweep")
    inner = f[(f > f_low) & (f < f_high)]
    grid = np.concatenate(([f_low], inner, [f_high]))
    db = 20 * np.log10(np.interp(grid, f, mag))
    return float(db.max() - db.min())


def centred_ripple_db(f, mag, low=0.75, high=1.25):
    """Ripple over [low, high] times the response's own centre (midpoint of the -3 dB edges)"""
    if not 0 < low < 1 < high:
        raise MeasureError(f"centred ripple: band {low:g}..{high:g} of f0 does not hold f0")
    f0 = centre(f, mag)
    return ripple_db(f, mag, low * f0, high * f0)


def at_frequency(f, values, freq):
    """Complex value at freq, interpolated in re and im"""
    f = _check_axis(f, "frequency")
    values = _check_values(values, len(f), "response")
    if not (f[0] <= freq <= f[-1]):
        raise MeasureError(f"{freq:g} Hz lies outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    return np.interp(freq, f, values.real) + 1j * np.interp(freq, f, values.imag)


def image_rejection_db(wanted, image):
    """Worst (smallest) of 20 log |wanted/image| over the outputs given as pairs"""
    if len(wanted) == 0 or len(wanted) != len(image):
        raise MeasureError("image_rejection_db: need one image value per wanted value")
    ratios = []
    for w, i in zip(wanted, image):
        if abs(w) == 0 or not np.isfinite(abs(w)) or not np.isfinite(abs(i)):
            raise MeasureError("image_rejection_db: a wanted output is zero or not finite")
        ratios.append(20 * np.log10(abs(w) / max(abs(i), 1e-30)))
    return float(min(ratios))


# noise

def input_noise_rms(f, out_psd, gain_i, gain_q, f_low, f_high):
    """Noise per input pin, rms over [f_low, f_high].

    out_psd is the output noise density in V^2/Hz; uncorrelated noise on the I and
    Q input pins reaches the output through |A_I|^2 + |A_Q|^2.
    """
    f = _check_axis(f, "noise frequency")
    psd = _check_values(out_psd, len(f), "noise density", complex_ok=False)
    gain_i = np.abs(_check_values(gain_i, len(f), "I gain"))
    gain_q = np.abs(_check_values(gain_q, len(f), "Q gain"))
    if np.any(psd < 0):
        raise MeasureError("noise density is negative somewhere")
    power_gain = gain_i ** 2 + gain_q ** 2
    if np.any(power_gain <= 0):
        raise MeasureError("input-to-output gain is zero somewhere")
    if not (f[0] <= f_low < f_high <= f[-1]):
        raise MeasureError(f"noise band {f_low:g}..{f_high:g} Hz lies outside the sweep")
    referred = psd / power_gain
    inner = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inner], [f_high]))
    density = np.interp(grid, f, referred)
    return float(np.sqrt(_integrate(density, grid)))


# settling

def last_exit(t, x, reference, band, t_event):
    """Time after t_event at which x last entered the band reference*(1 +- band).

    Floored at 0 (settled before the event). Raises if the record ends outside
    the band, so a circuit that never settles gives no figure.
    """
    t = _check_axis(t, "settling time")
    x = _check_values(x, len(t), "settling signal", complex_ok=False)
    if not np.isfinite(reference) or reference == 0:
        raise MeasureError("settling reference is zero or not finite")
    if not (0 < band < 1):
        raise MeasureError(f"settling band {band} is not a fraction")
    error = np.abs(x / reference - 1)
    outside = error > band
    if outside[-1]:
        raise MeasureError(f"the record ends outside the band: {x[-1]:.4g} against "
                           f"{reference:.4g} +- {100 * band:g} %")
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    frac = (error[k] - band) / (error[k] - error[k + 1])
    t_enter = t[k] + frac * (t[k + 1] - t[k])
    return max(0.0, float(t_enter - t_event))


# stability

def loop_gain(v_x, v_y, i_probe):
    """Loop gain from Middlebrook's double injection at a loop break.

    The probe voltage source runs from the driving end x to the driven end y.
    Voltage injection gives v_x and v_y; current injection of 1 A into y gives the
    current i_probe through the probe from x to y. Returns T with 1 + T the
    return difference (T > 0 at low frequency for negative feedback).
    """
    v_x, v_y, i_probe = (np.asarray(a, dtype=complex) for a in (v_x, v_y, i_probe))
    if not (v_x.shape == v_y.shape == i_probe.shape) or v_x.ndim != 1:
        raise MeasureError("loop_gain: the three vectors differ in length")
    if not (np.all(np.isfinite(v_x)) and np.all(np.isfinite(v_y)) and np.all(np.isfinite(i_probe))):
        raise MeasureError("loop_gain: vectors hold NaN or inf")
    if np.any(v_y == 0) or np.any(i_probe == -1):
        raise MeasureError("loop_gain: a probe reading is degenerate")
    t_voltage = -v_x / v_y
    t_current = -i_probe / (i_probe + 1)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(f, loop):
    """Phase margin in degrees at the first unity crossing of |T|"""
    f = _check_axis(f, "loop frequency")
    loop = _check_values(loop, len(f), "loop gain")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasureError(f"loop gain {mag[0]:.3g} at {f[0]:g} Hz: no unity crossing to judge")
    below = np.nonzero(mag <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1 within the sweep")
    k = int(below[0])
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    lm = np.log(mag[k - 1:k + 1])
    frac = (0 - lm[0]) / (lm[1] - lm[0])
    at_unity = phase[k - 1] + frac * (phase[k] - phase[k - 1])
    return float(180 + np.degrees(at_unity))


# trim search

def search_code(f0_of_code, target, lowest=0, highest=15):
    """Code whose centre frequency is nearest target; f0 rises with the code.

    A binary search for the first code at or above target, then a look at its
    lower neighbour. Returns (code, f0, {code: f0 evaluated}).
    """
    seen = {}

    def f0(code):
        if code not in seen:
            value = float(f0_of_code(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"trim search: f0 at code {code} is {value}")
            seen[code] = value
        return seen[code]

    low, high = lowest, highest
    while low < high:
        middle = (low + high) // 2
        if f0(middle) < target:
            low = middle + 1
        else:
            high = middle
    best = low
    if best > lowest and abs(f0(best - 1) - target) < abs(f0(best) - target):
        best -= 1
    codes = sorted(seen)
    values = [seen[c] for c in codes]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError(f"trim search: f0 does not rise with the code: {seen}")
    return best, f0(best), dict(seen)


def average(t, x, t_start, t_stop):
    """Time average of x over [t_start, t_stop] on a non-uniform time axis"""
    t = _check_axis(t, "average time")
    x = _check_values(x, len(t), "average signal", complex_ok=False)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"average window {t_start:g}..{t_stop:g} s lies outside the record")
    inner = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inner], [t_stop]))
    return float(_integrate(np.interp(grid, t, x), grid) / (t_stop - t_start))
