"""Measurements of ponquadmixer's benches, as one module.

Each function takes plain arrays (as ngspice's wrdata writes them) and returns a figure in
the unit that the specification uses, or raises MeasureError. A measurement that cannot be
made is an error, never a zero or a default.

Conventions (the plan's frequency plan and figures):
- A tone is fitted with DC over one whole window: y = dc + A cos(2 pi f t + phi).
- Conversion gain is 20 log10(A_out / (V_emf / 2)), V_emf the open-circuit differential
  amplitude of the 200 ohm source.
- Available input power is V_emf,pk^2 / (8 R_s), R_s = 200 ohm differential.
- iq_phase_deg is phase(I) - phase(Q), wrapped to (-180, 180].
- Sideband suppression: g = A_Q / A_I, p = iq_phase - 90,
  10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)).
"""

import math
import sys

import numpy as np

R_SOURCE = 200.0  # differential source resistance, ohm


class MeasureError(Exception):
    """A figure that can't be measured from what the bench wrote."""


def read_wrdata(path, vectors):
    """Read a file from ngspice's wrdata with `vectors` vectors: returns (t, [y1, y2, ...]).

    wrdata writes, per line, the scale and the value of each vector in turn
    (t v1 t v2 ...). A missing file, a short line, a text token or a non-finite number fails.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    if lines[0] and not _is_number(lines[0][0]):
        lines = lines[1:]  # a header line, as 'set wr_vecnames' writes
    if len(lines) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    width = 2 * vectors
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise MeasureError(f"{path}, line {number}: {len(words)} columns, not {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return t, [data[:, 2 * k + 1] for k in range(vectors)]


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def window(t, y, t0, t1, points=4096):
    """y resampled on a uniform grid of `points` over [t0, t1) (t1 excluded, one whole period)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t.size != y.size:
        raise MeasureError("a trace with fewer than two points, or unequal time and value arrays")
    if not (t1 > t0):
        raise MeasureError(f"an empty window {t0} to {t1}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"the window {t0:.4g} to {t1:.4g} s lies outside the trace ({t[0]:.4g} to {t[-1]:.4g} s)")
    grid = t0 + (t1 - t0) * np.arange(points) / points
    return grid, np.interp(grid, t, y)


def tones_fit(t, y, freqs, t0, t1):
    """Least-squares fit of DC plus a cosine and sine at each frequency over [t0, t1).

    Returns (dc, [(amplitude, phase_deg), ...]) with y = dc + sum A cos(2 pi f t + phi).
    """
    grid, values = window(t, y, t0, t1)
    columns = [np.ones_like(grid)]
    for f in freqs:
        if f <= 0:
            raise MeasureError(f"a tone at {f} Hz")
        columns += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    basis = np.stack(columns, axis=1)
    coeffs, *_ = np.linalg.lstsq(basis, values, rcond=None)
    found = []
    for k in range(len(freqs)):
        a, b = coeffs[1 + 2 * k], coeffs[2 + 2 * k]
        # a cos + b sin = A cos(wt + phi) with A cos phi = a, A sin phi = -b
        found.append((math.hypot(a, b), math.degrees(math.atan2(-b, a))))
    return coeffs[0], found


def tone_fit(t, y, f, t0, t1):
    """(amplitude, phase_deg, dc) of one tone fitted with DC over [t0, t1)."""
    dc, [(amplitude, phase)] = tones_fit(t, y, [f], t0, t1)
    return amplitude, phase, dc


def wrap_deg(angle):
    """An angle in degrees wrapped to (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def iq(t, yi, yq, f, t0, t1):
    """(A_I, A_Q, iq_phase_deg) of the I and Q outputs over one window."""
    a_i, p_i, _ = tone_fit(t, yi, f, t0, t1)
    a_q, p_q, _ = tone_fit(t, yq, f, t0, t1)
    if a_i <= 0 or a_q <= 0:
        raise MeasureError("an output with no tone")
    return a_i, a_q, wrap_deg(p_i - p_q)


def ssb_db(gain_ratio, iq_phase_deg):
    """Sideband suppression in dB from g = A_Q / A_I and the I/Q phase (ideal: g = 1, 90 deg)."""
    if not (gain_ratio > 0) or not math.isfinite(gain_ratio):
        raise MeasureError(f"a gain ratio of {gain_ratio}")
    p = math.radians(iq_phase_deg - 90.0)
    wanted = 1 + 2 * gain_ratio * math.cos(p) + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * math.cos(p) + gain_ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def gain_db(a_out, v_emf):
    """Conversion gain in dB: the output's differential amplitude over half the source EMF."""
    if not (a_out > 0 and v_emf > 0):
        raise MeasureError(f"a gain from amplitudes {a_out} and {v_emf}")
    return 20 * math.log10(a_out / (v_emf / 2))


def pin_dbm(v_emf, r=R_SOURCE):
    """Available power, in dBm, of a source of peak EMF v_emf behind r."""
    if not (v_emf > 0):
        raise MeasureError(f"an EMF of {v_emf}")
    return 10 * math.log10(v_emf ** 2 / (8 * r) / 1e-3)


def emf_for_dbm(p_dbm, r=R_SOURCE):
    """The peak EMF that makes p_dbm available from r (the inverse of pin_dbm)."""
    return math.sqrt(8 * r * 1e-3 * 10 ** (p_dbm / 10))


def power_dbm(v_pk, r=R_SOURCE):
    """Power, in dBm, that a tone of peak amplitude v_pk across r delivers: |V|^2 / (2 r)."""
    if not (v_pk >= 0) or not math.isfinite(v_pk):
        raise MeasureError(f"an amplitude of {v_pk}")
    if v_pk == 0:
        return -math.inf
    return 10 * math.log10(v_pk ** 2 / (2 * r) / 1e-3)


def p1db(pin, gain, drop=1.0):
    """Input power where the gain first falls `drop` dB below the gain at the lowest level.

    pin and gain are the staircase's levels (dBm, dB), in rising order of power. The crossing
    is interpolated linearly between the two levels around it. A staircase that never
    compresses by `drop` can't give a figure, and fails.
    """
    pin, gain = np.asarray(pin, float), np.asarray(gain, float)
    if pin.size < 2 or pin.size != gain.size or not np.all(np.isfinite(pin)) or not np.all(np.isfinite(gain)):
        raise MeasureError("a staircase needs two or more finite levels, each with its gain")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("the staircase's levels do not rise")
    target = gain[0] - drop
    for k in range(1, pin.size):
        if gain[k] <= target:
            g0, g1 = gain[k - 1], gain[k]
            return float(pin[k - 1] + (pin[k] - pin[k - 1]) * (g0 - target) / (g0 - g1))
    raise MeasureError(f"the gain never fell {drop} dB below its lowest level's (top level {pin[-1]:.1f} dBm)")


def iip2_dbm(pin_tone_dbm, out_tone, out_im2):
    """IIP2 from a tone pair: each tone at pin_tone_dbm (available), out_tone the output amplitude
    of one tone's product, out_im2 that of the difference product (same units).

    A second-order product rises 2 dB a dB against 1 for the tone: the two meet at
    IIP2 = P_in + 20 log10(out_tone / out_im2).
    """
    if not (out_tone > 0 and out_im2 > 0):
        raise MeasureError(f"tone and IM2 amplitudes {out_tone} and {out_im2}")
    return pin_tone_dbm + 20 * math.log10(out_tone / out_im2)


def settle_time(t, y, t_ref, design, band=0.05, design_tol=0.25, tail=0.02):
    """Time after t_ref from which y stays within `band` of its final value.

    The final value is the mean of the last `tail` share of the trace. It must lie within
    design_tol of `design`, or the trace is a dead (or runaway) start and fails: a reference
    stuck at leakage also 'settles', to the wrong value (design-review R8).
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 10 or t.size != y.size or not np.all(np.isfinite(y)) or not np.all(np.isfinite(t)):
        raise MeasureError("a start-up trace with fewer than 10 finite points")
    if not (t[0] <= t_ref < t[-1]):
        raise MeasureError(f"the reference time {t_ref:.4g} s lies outside the trace")
    if design == 0:
        raise MeasureError("a design value of zero")
    last = t >= t[-1] - tail * (t[-1] - t[0])
    final = float(np.mean(y[last]))
    if abs(final - design) > design_tol * abs(design):
        raise MeasureError(f"the final value {final:.4g} is not within {design_tol:.0%} of the design's {design:.4g}: no start")
    outside = np.abs(y - final) > band * abs(final)
    if np.any(outside & last):
        raise MeasureError("the trace still moves in its last stretch: it has not settled within the run")
    after = t >= t_ref
    if not np.any(outside & after):
        return 0.0
    k = int(np.nonzero(outside & after)[0][-1])
    if k == t.size - 1:
        raise MeasureError("the trace is still outside its band at its end")
    return float(t[k + 1] - t_ref)


def crossing_time(t, y, level, rising=True, after=0.0):
    """The first time after `after` when y crosses `level` (interpolated)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    d = y - level
    for k in range(1, t.size):
        if t[k] <= after:
            continue
        if (rising and d[k - 1] < 0 <= d[k]) or (not rising and d[k - 1] > 0 >= d[k]):
            return float(t[k - 1] + (t[k] - t[k - 1]) * d[k - 1] / (d[k - 1] - d[k]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")


def weakest(values):
    """(index, value) of the smallest value: the worse of I and Q, of two ranges, of samples."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no worst of {values}")
    k = int(np.argmin(values))
    return k, values[k]


def farthest(values, target):
    """(index, value) of the value farthest from target: the worse of two gain steps."""
    k, _ = largest([abs(float(value) - target) for value in values])
    return k, float(values[k])


def largest(values):
    """(index, value) of the largest value: the worse of two settling times or currents."""
    k, value = weakest([-float(value) for value in values])
    return k, -value


def run_post(name, main):
    """Run a bench's post: a MeasureError exits non-zero and prints no figure."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
