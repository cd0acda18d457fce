# ---------------------------------------------------------------------
# measure.py  figures of merit from simulated waveforms
# ---------------------------------------------------------------------

import math

import numpy as np


# ---------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------

def _values(name, data, minimum=1, allow_complex=False):
    if data is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=complex if allow_complex else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim > 1:
        raise ValueError(f"{name} must be a scalar or a 1-D sequence, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _scalar(name, value):
    array = _values(name, value)
    if array.ndim != 0:
        raise ValueError(f"{name} must be a single number")
    return float(array)


def _same_length(**arrays):
    lengths = {name: np.atleast_1d(array).size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        detail = ", ".join(f"{name} {size}" for name, size in lengths.items())
        raise ValueError(f"lengths differ: {detail}")


def _positive(name, value):
    value = _scalar(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _nondecreasing(name, array):
    if np.any(np.diff(array) < 0.0):
        raise ValueError(f"{name} is not in increasing order")


def _waveform(t, y, minimum=2):
    t = np.atleast_1d(_values("t", t, minimum=minimum))
    y = np.atleast_1d(_values("y", y, minimum=minimum))
    _same_length(t=t, y=y)
    _nondecreasing("t", t)
    return t, y


def _shaped(result, *inputs):
    if all(np.ndim(item) == 0 for item in inputs):
        return float(result)
    return result


# ---------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------

def transducer_gain_db(v_out, v_emf, r_source=50.0, r_load=50.0):
    """Transducer gain in dB from load voltage and source EMF.

    G_T = 10 log10((|v_out|^2 / r_load) / (|v_emf|^2 / (4 r_source))).
    Works elementwise on scalars or arrays, real or complex amplitudes.
    """
    out = np.abs(_values("v_out", v_out, allow_complex=True))
    emf = np.abs(_values("v_emf", v_emf, allow_complex=True))
    r_source = _positive("r_source", r_source)
    r_load = _positive("r_load", r_load)
    if out.ndim and emf.ndim:
        _same_length(v_out=out, v_emf=emf)

    if np.any(emf == 0.0):
        raise ValueError("v_emf is zero, so the available power is zero")
    if np.any(out == 0.0):
        raise ValueError("v_out is zero, so the gain is minus infinity")

    p_load = out ** 2 / r_load
    p_available = emf ** 2 / (4.0 * r_source)
    return _shaped(10.0 * np.log10(p_load / p_available), v_out, v_emf)


def gain_error_db(gain_db, final_db):
    """Absolute difference |gain_db - final_db| in dB."""
    gain = _values("gain_db", gain_db)
    final = _values("final_db", final_db)
    if gain.ndim and final.ndim:
        _same_length(gain_db=gain, final_db=final)
    return _shaped(np.abs(gain - final), gain_db, final_db)


def linearity_residuals_db(x, gain_db, lo, hi):
    """Points in lo..hi and the gain's distance from its least-squares line there.

    Returns (x_window, residual_db), residual_db being gain less line.
    Points within 1e-9 of either end belong to the window, so a sweep
    grid built by repeated addition still keeps its end points.
    At least 3 points must fall inside the window.
    """
    x = np.atleast_1d(_values("x", x))
    gain = np.atleast_1d(_values("gain_db", gain_db))
    _same_length(x=x, gain_db=gain)
    lo = _scalar("lo", lo)
    hi = _scalar("hi", hi)
    if hi <= lo:
        raise ValueError(f"window is empty: lo {lo} is not below hi {hi}")

    tolerance = 1e-9
    inside = (x >= lo - tolerance) & (x <= hi + tolerance)
    count = int(np.count_nonzero(inside))
    if count < 3:
        raise ValueError(f"only {count} points lie in {lo}..{hi}, at least 3 are needed")
    x_fit = x[inside]
    gain_fit = gain[inside]
    if np.ptp(x_fit) == 0.0:
        raise ValueError("every point in the window has the same x")

    # centred fit
    x_centre = x_fit - x_fit.mean()
    slope = np.dot(x_centre, gain_fit - gain_fit.mean()) / np.dot(x_centre, x_centre)
    line = gain_fit.mean() + slope * x_centre
    return x_fit, gain_fit - line


def linearity_error_db(x, gain_db, lo, hi):
    """Largest distance of the gain from its least-squares line over lo..hi.

    The window and the fit are those of linearity_residuals_db.
    """
    _, residual = linearity_residuals_db(x, gain_db, lo, hi)
    return float(np.max(np.abs(residual)))


# ---------------------------------------------------------------------
# Transients
# ---------------------------------------------------------------------

def settling_error_pct(t, y, final, t_from):
    """Largest |y - final| / |final| in percent over samples with t >= t_from."""
    t, y = _waveform(t, y, minimum=1)
    final = _scalar("final", final)
    t_from = _scalar("t_from", t_from)
    if final == 0.0:
        raise ValueError("final is zero, so a relative error has no meaning")

    after = t >= t_from
    if not np.any(after):
        raise ValueError(f"no sample at or after t_from = {t_from} (last sample at {t[-1]})")
    return float(np.max(np.abs(y[after] - final)) / abs(final) * 100.0)


def settling_time(t, y, final, tolerance_pct, t_from):
    """Time from t_from until y stays within tolerance_pct of final.

    The last sample outside the band and the one after it are joined by a
    straight line, and the time where the error meets the band is taken.
    A signal that is inside the band from t_from onward gives 0. A signal
    still outside at its last sample raises, because it has not settled.
    """
    t, y = _waveform(t, y)
    final = _scalar("final", final)
    tolerance = _positive("tolerance_pct", tolerance_pct)
    t_from = _scalar("t_from", t_from)
    if final == 0.0:
        raise ValueError("final is zero, so a relative band has no meaning")
    if t_from < t[0] or t_from >= t[-1]:
        raise ValueError(f"t_from = {t_from} is outside the data {t[0]}..{t[-1]}")

    error = np.abs(y - final) / abs(final) * 100.0 - tolerance
    outside = np.nonzero((error > 0.0) & (t >= t_from))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise ValueError(f"y is still {error[k] + tolerance:.3g}% from final at the last sample")

    # band crossing between samples k and k + 1
    fraction = error[k] / (error[k] - error[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t_from)


def _carrier_amplitude(name, t, v, t_start, t_stop, freq):
    # Projection is done over the window with linear values at its ends,
    # so the integral spans exactly the requested whole periods.
    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.interp(times, t, v)
    span = t_stop - t_start
    omega = 2.0 * np.pi * freq

    in_phase = 2.0 / span * np.trapezoid(values * np.cos(omega * times), times)
    quadrature = 2.0 / span * np.trapezoid(values * np.sin(omega * times), times)
    amplitude = complex(in_phase, -quadrature)
    if amplitude == 0.0:
        raise ValueError(f"{name} has no component at {freq} Hz")
    return amplitude


def carrier_ratio(t, v_out, v_emf, t_start, t_stop, freq):
    """Complex ratio of v_out to v_emf at freq from a transient carrier.

    The complex amplitudes of v_out and v_emf at freq are found by projecting
    each waveform onto cos and sin over [t_start, t_stop] with the trapezoid
    rule on the simulator's own (uneven) time grid. The window must hold a
    whole number of periods, so offsets and harmonics drop out.
    """
    t = np.atleast_1d(_values("t", t, minimum=2))
    v_out = np.atleast_1d(_values("v_out", v_out, minimum=2))
    v_emf = np.atleast_1d(_values("v_emf", v_emf, minimum=2))
    _same_length(t=t, v_out=v_out, v_emf=v_emf)
    _nondecreasing("t", t)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    freq = _positive("freq", freq)

    # window checks
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop} is not after t_start {t_start}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start}..{t_stop} is outside the data {t[0]}..{t[-1]}")
    periods = (t_stop - t_start) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6:
        raise ValueError(f"window holds {periods:.6f} periods, a whole number is needed")
    inner = int(np.count_nonzero((t > t_start) & (t < t_stop)))
    if inner < 8 * whole:
        raise ValueError(f"{inner} samples over {whole} periods is too coarse (8 a period at least)")

    out = _carrier_amplitude("v_out", t, v_out, t_start, t_stop, freq)
    emf = _carrier_amplitude("v_emf", t, v_emf, t_start, t_stop, freq)
    return out / emf


def carrier_gain_db(t, v_out, v_emf, t_start, t_stop, freq, r_source=50.0, r_load=50.0):
    """Transducer gain at freq from a transient carrier (see carrier_ratio)."""
    return transducer_gain_db(carrier_ratio(t, v_out, v_emf, t_start, t_stop, freq),
                              1.0, r_source, r_load)


# ---------------------------------------------------------------------
# Stability
# ---------------------------------------------------------------------

def loop_gain_tian(v_x1, v_y1, i_1, v_x2, v_y2, i_2, i_inject=1.0):
    """Loop gain T(f) from the two .ac runs of Tian's method.

    The loop is broken at one net, whose two sides are named x and y. The
    probe is a voltage source in series and a current source into side x:

        vprobe x y dc 0 ac 1
        iprobe 0 x dc 0 ac 0
        ...
        ac dec 20 1 10g                 $ run 1, voltage injection
        alter vprobe acmag=0
        alter iprobe acmag=1
        ac dec 20 1 10g                 $ run 2, current injection

    Arguments, as the deck prints them in each run:

        v_x1, v_y1, i_1   v(x), v(y), i(vprobe) in run 1
        v_x2, v_y2, i_2   v(x), v(y), i(vprobe) in run 2
        i_inject          AC magnitude of iprobe in run 2 (A)

    i(vprobe) is ngspice's branch current, flowing from x through the source
    to y. Run 1 is normalised to its injected voltage v(x) - v(y), so any AC
    magnitude of vprobe works. In run 2 v(x) must equal v(y). The result does
    not depend on which side of the break is called x.

    With V1 = v(x)/v_inject, I1 = i(vprobe)/v_inject from run 1 and
    V2 = v(x)/i_inject, I2 = i(vprobe)/i_inject from run 2,

        D = 2 (I1 V2 - V1 I2) + V1 + I2,    T = D / (1 - D).

    T is the return ratio, positive real at DC for negative feedback, so the
    closed loop has 1 + T in its denominator. Tian et al. define the loop gain
    with the opposite sign (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert,
    "Striving for small-signal stability", IEEE Circuits and Devices
    Magazine, vol. 17, no. 1, 2001).
    """
    run_1 = {"v_x1": v_x1, "v_y1": v_y1, "i_1": i_1}
    run_2 = {"v_x2": v_x2, "v_y2": v_y2, "i_2": i_2}
    arrays = {name: np.atleast_1d(_values(name, value, allow_complex=True))
              for name, value in {**run_1, **run_2}.items()}
    _same_length(**arrays)
    i_inject = _scalar("i_inject", i_inject)
    if i_inject == 0.0:
        raise ValueError("i_inject is zero")

    # injection checks
    v_inject = arrays["v_x1"] - arrays["v_y1"]
    if np.any(v_inject == 0.0):
        raise ValueError("run 1 has no voltage across the probe, so vprobe was not driven")
    scale = np.maximum(np.abs(arrays["v_x2"]), np.abs(arrays["v_y2"]))
    if np.any(np.abs(arrays["v_x2"] - arrays["v_y2"]) > 1e-6 * scale + 1e-15):
        raise ValueError("run 2 has a voltage across the probe, so vprobe was still driven")

    v_1 = arrays["v_x1"] / v_inject
    i_1 = arrays["i_1"] / v_inject
    v_2 = arrays["v_x2"] / i_inject
    i_2 = arrays["i_2"] / i_inject

    d = 2.0 * (i_1 * v_2 - v_1 * i_2) + v_1 + i_2
    if np.any(d == 1.0):
        raise ValueError("loop gain is infinite at some frequency")
    return d / (1.0 - d)


def _loop_response(freq, loop_gain):
    """Checked frequencies, |T| and T's phase unwrapped from the lowest frequency.

    The lowest frequency's phase must lie within 135 degrees of zero, to
    catch a loop gain passed with the opposite sign.
    """
    freq = np.atleast_1d(_values("freq", freq, minimum=2))
    loop_gain = np.atleast_1d(_values("loop_gain", loop_gain, minimum=2, allow_complex=True))
    _same_length(freq=freq, loop_gain=loop_gain)
    if np.any(freq <= 0.0):
        raise ValueError("freq must be positive")
    if np.any(np.diff(freq) <= 0.0):
        raise ValueError("freq must be strictly increasing")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0.0):
        raise ValueError("loop_gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 135.0:
        raise ValueError(f"T has phase {phase[0]:.1f} deg at {freq[0]:.4g} Hz, "
                         "expected the return ratio (positive at DC)")
    return freq, magnitude, phase


def phase_margin_deg(freq, loop_gain):
    """Phase margin 180 + angle(T) in degrees at the unity-gain crossing.

    T is the return ratio, positive real at DC for negative feedback, so the
    margin is 180 degrees less the phase lag. The phase is unwrapped from
    the lowest frequency, which must lie within 135 degrees of zero to catch
    a loop gain passed with the opposite sign. The crossing where |T| falls
    through 1 is interpolated in log frequency (log |T| and phase both
    linear). Where |T| falls through 1 more than once, the smallest margin
    is returned.
    """
    freq, magnitude, phase = _loop_response(freq, loop_gain)
    if magnitude[0] < 1.0:
        raise ValueError(f"|T| starts below 1 ({magnitude[0]:.4g}) at {freq[0]:.4g} Hz")

    # downward crossings of |T| = 1
    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    falling = np.nonzero((log_magnitude[:-1] >= 0.0) & (log_magnitude[1:] < 0.0))[0]
    if falling.size == 0:
        raise ValueError("|T| never drops below 1 over the sweep")

    margins = []
    for k in falling:
        fraction = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append(180.0 + crossing_phase)
    return float(min(margins))


def gain_margin_db(freq, loop_gain):
    """Gain margin -20 log10 |T| in dB where the phase of T reaches -180 degrees.

    T is the return ratio, as for phase_margin_deg, and the phase is
    unwrapped from the lowest frequency, which must lie within 135 degrees
    of zero. Every crossing of an odd multiple of 180 degrees, falling or
    rising, is interpolated in log frequency (phase and log |T| both
    linear), and the smallest margin is returned. A margin is positive
    when |T| is below 1 there, so a crossing with |T| above 1 gives a
    negative figure. A phase that never reaches -180 degrees over the
    sweep has no crossing, and math.inf is returned.
    """
    freq, magnitude, phase = _loop_response(freq, loop_gain)

    # crossings of -180, +180, -540, ... between neighbouring points
    log_magnitude = np.log10(magnitude)
    margins = []
    for k in range(freq.size - 1):
        low, high = sorted((phase[k], phase[k + 1]))
        if low == high:
            continue
        for turn in range(math.ceil((low - 180.0) / 360.0), math.floor((high - 180.0) / 360.0) + 1):
            level = 180.0 + 360.0 * turn
            fraction = (level - phase[k]) / (phase[k + 1] - phase[k])
            crossing = log_magnitude[k] + fraction * (log_magnitude[k + 1] - log_magnitude[k])
            margins.append(-20.0 * crossing)
    if not margins:
        return math.inf
    return float(min(margins))


def s_parameters(v1_drive1, v2_drive1, v1_drive2, v2_drive2, emf=1.0):
    """S11, S21, S12 and S22 from two .ac runs of a two-port.

    Each port is fed through a resistor equal to the reference impedance.
    In the first run only port 1's source has AC magnitude emf, in the
    second only port 2's, and v1, v2 are the port voltages of each run.
    The incident wave at a driven port is emf / 2, so

        S11 = 2 v1 / emf - 1,   S21 = 2 v2 / emf     (first run)
        S22 = 2 v2 / emf - 1,   S12 = 2 v1 / emf     (second run)
    """
    arrays = {name: np.atleast_1d(_values(name, value, allow_complex=True))
              for name, value in (("v1_drive1", v1_drive1), ("v2_drive1", v2_drive1),
                                  ("v1_drive2", v1_drive2), ("v2_drive2", v2_drive2))}
    _same_length(**arrays)
    emf = _scalar("emf", emf)
    if emf == 0.0:
        raise ValueError("emf is zero")
    s11 = 2.0 * arrays["v1_drive1"] / emf - 1.0
    s21 = 2.0 * arrays["v2_drive1"] / emf
    s12 = 2.0 * arrays["v1_drive2"] / emf
    s22 = 2.0 * arrays["v2_drive2"] / emf - 1.0
    return s11, s21, s12, s22


def stability_mu(s11, s21, s12, s22):
    """Edwards-Sinsky factor mu of a two-port at each frequency.

        mu = (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|),
        D  = S11 S22 - S12 S21

    mu > 1 is necessary and sufficient for unconditional stability, and a
    larger mu is a larger distance from the unstable source region.
    """
    arrays = {name: np.atleast_1d(_values(name, value, allow_complex=True))
              for name, value in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22))}
    _same_length(**arrays)
    s11, s21, s12, s22 = (arrays[name] for name in ("s11", "s21", "s12", "s22"))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0.0):
        raise ValueError("mu is undefined where S22 - conj(S11) D and S12 S21 both vanish")
    return (1.0 - np.abs(s11) ** 2) / denominator


# ---------------------------------------------------------------------
# Large signal
# ---------------------------------------------------------------------

def compression_point_dbm(p_in_dbm, p_out_dbm):
    """Output power at which the gain is 1 dB below its small-signal value.

    The small-signal gain is the mean gain of the first two points. The
    crossing is interpolated linearly between the sweep points around it.
    """
    p_in = np.atleast_1d(_values("p_in_dbm", p_in_dbm, minimum=3))
    p_out = np.atleast_1d(_values("p_out_dbm", p_out_dbm, minimum=3))
    _same_length(p_in_dbm=p_in, p_out_dbm=p_out)
    if np.any(np.diff(p_in) <= 0.0):
        raise ValueError("p_in_dbm must be strictly increasing")

    gain = p_out - p_in
    target = 0.5 * (gain[0] + gain[1]) - 1.0
    below = np.nonzero(gain[1:] <= target)[0]
    if below.size == 0:
        raise ValueError(f"gain never falls 1 dB (least drop reached "
                         f"{0.5 * (gain[0] + gain[1]) - gain.min():.3f} dB)")
    k = below[0] + 1
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(p_out[k - 1] + fraction * (p_out[k] - p_out[k - 1]))


# ---------------------------------------------------------------------
# Settled values
# ---------------------------------------------------------------------

def window_mean(t, y, start, stop):
    """Mean of y over the samples with start < t <= stop.

    Fewer than two samples in the window raise, because a settled value
    taken from one point hides a waveform that is still moving.
    """
    t, y = _waveform(t, y)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    inside = (t > start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.mean(y[inside]))


# ---------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------

def _step_span(t, y, t_step):
    t, y = _waveform(t, y)
    t_step = _scalar("t_step", t_step)
    after = t >= t_step
    if after.sum() < 2:
        raise ValueError(f"fewer than two samples at or after t_step = {t_step}")
    return y[after]


def step_overshoot_pct(t, y, t_step, initial, final):
    """Overshoot of a step response in percent of the step.

    The step runs from initial to final. The largest excursion beyond
    final in the direction of the step, from t_step on, is divided by the
    step size. A response that never passes final gives 0.
    """
    y = _step_span(t, y, t_step)
    initial = _scalar("initial", initial)
    final = _scalar("final", final)
    step = final - initial
    if step == 0.0:
        raise ValueError("initial and final are equal, so the step has no size")
    beyond = np.max((y - final) * np.sign(step))
    return float(max(beyond, 0.0) / abs(step) * 100.0)


def ring_count(t, y, t_step, final, band):
    """Times a step response crosses final by more than band, from t_step on.

    Samples within band of final are passed over, so that the slow tail of
    a settled response counts no crossings. A response that approaches
    final from one side gives 0, a single overshoot 1.
    """
    y = _step_span(t, y, t_step)
    final = _scalar("final", final)
    band = _positive("band", band)
    side = np.sign(y - final)[np.abs(y - final) > band]
    return int(np.count_nonzero(np.diff(side) != 0))


# ---------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------

def worst(values, sense):
    """Worst of a sequence: its largest for sense 'max', smallest for 'min'."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    values = np.atleast_1d(_values("values", values))
    return float(values.max() if sense == "max" else values.min())
