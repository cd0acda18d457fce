# ---------------------------------------------------------------------
# model.py  complex-baseband model of the Schivo driver
# ---------------------------------------------------------------------

"""Complex-baseband model of the driver.

Envelopes are scaled so that |x|^2 is power in watts: the available power
of the 50 ohm source at the input, the power into the 50 ohm load at the
output. A complex gain g is then the transducer gain |g|^2, with the phase
of the output against the source EMF.

    I_RF = I(VCTRL, RANGE)            bias law
    g_0  = g(I_RF)                    small-signal gain law
    y    = x g_0 c(|x|, I_RF)         AM-AM and AM-PM, c(0, I) = 1

Every table comes from a block simulation at the corner being modelled.
RANGE is 1 for the high range and 0 for the low range, as at the pin.
"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from schivo.measure import _scalar, _values, compression_point_dbm

HIGH = 1
LOW = 0
RANGES = (HIGH, LOW)

# dB of a complex gain per neper of amplitude
DB_PER_NEPER = 20.0 / math.log(10.0)


# ---------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------

def _axis(name, data, minimum=2):
    array = np.atleast_1d(_values(name, data, minimum=minimum))
    if np.any(np.diff(array) <= 0.0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _gains(name, data, length):
    gains = np.atleast_1d(_values(name, data, allow_complex=True))
    if gains.size != length:
        raise ValueError(f"{name} has {gains.size} points, its axis has {length}")
    if np.any(gains == 0.0):
        raise ValueError(f"{name} contains a zero gain")
    return gains


def _inside(name, value, axis, unit):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{name} contains NaN or infinite values")
    slack = 1e-9 * (axis[-1] - axis[0])
    if np.any(value < axis[0] - slack) or np.any(value > axis[-1] + slack):
        raise ValueError(f"{name} {value.min():.4g}..{value.max():.4g} {unit} is outside "
                         f"the table's {axis[0]:.4g}..{axis[-1]:.4g} {unit}")
    return np.clip(value, axis[0], axis[-1])


def amplitude_of(level_dbm):
    """Envelope amplitude, in root watts, of a power in dBm."""
    return math.sqrt(1e-3 * 10.0 ** (_scalar("power level", level_dbm) / 10.0))


def _polar(gains):
    """Magnitude in dB and unwrapped phase in radians."""
    return 20.0 * np.log10(np.abs(gains)), np.unwrap(np.angle(gains))


def _complex(db, phase):
    return 10.0 ** (db / 20.0) * np.exp(1j * phase)


# ---------------------------------------------------------------------
# Bias law
# ---------------------------------------------------------------------

class BiasLaw:
    """RF bias current against VCTRL, one table for each range.

    The current is interpolated in its logarithm, which the exponential
    law keeps close to a straight line.
    """

    def __init__(self, tables):
        if not tables:
            raise ValueError("bias law tables are missing")
        self._vctrl = {}
        self._log_current = {}
        for rng, (vctrl, current) in tables.items():
            if rng not in RANGES:
                raise ValueError(f"range {rng} is neither {HIGH} nor {LOW}")
            vctrl = _axis(f"range {rng} VCTRL", vctrl)
            current = np.atleast_1d(_values(f"range {rng} current", current))
            if current.size != vctrl.size:
                raise ValueError(f"range {rng} has {current.size} currents for "
                                 f"{vctrl.size} VCTRL points")
            if np.any(current <= 0.0):
                raise ValueError(f"range {rng} has a current that is not positive")
            self._vctrl[rng] = vctrl
            self._log_current[rng] = PchipInterpolator(vctrl, np.log(current))

    def _range(self, rng):
        if rng not in self._vctrl:
            raise ValueError(f"the bias law has no table for range {rng}")
        return self._vctrl[rng]

    def current(self, vctrl, rng):
        """RF bias current, in the unit of the table."""
        vctrl = _inside("VCTRL", vctrl, self._range(rng), "V")
        return np.exp(self._log_current[rng](vctrl))

    def fit(self, rng, low=0.12, high=1.08):
        """Exponential law I = I_0 exp(K VCTRL) fitted over low..high.

        Returns (K in 1/V, I_0 in the unit of the table).
        """
        axis = self._range(rng)
        vctrl = axis[(axis >= low - 1e-9) & (axis <= high + 1e-9)]
        if vctrl.size < 2:
            raise ValueError(f"range {rng} has fewer than 2 points in {low}..{high} V")
        slope, intercept = np.polyfit(vctrl, self._log_current[rng](vctrl), 1)
        return float(slope), float(np.exp(intercept))


# ---------------------------------------------------------------------
# Small-signal gain law
# ---------------------------------------------------------------------

class GainLaw:
    """Small-signal complex gain of the RF stage against its bias current."""

    def __init__(self, current, gain):
        current = _axis("gain law current", current)
        if current[0] <= 0.0:
            raise ValueError("gain law current must be positive")
        gain = _gains("gain law gain", gain, current.size)
        self.current_range = (float(current[0]), float(current[-1]))
        self._axis = current
        db, phase = _polar(gain)
        self._db = PchipInterpolator(np.log(current), db)
        self._phase = PchipInterpolator(np.log(current), phase)

    def __call__(self, current):
        log_current = np.log(_inside("bias current", current, self._axis, "mA"))
        return _complex(self._db(log_current), self._phase(log_current))

    def alpha(self, current):
        """Slope of the gain in dB per dB of bias current."""
        log_current = np.log(_inside("bias current", current, self._axis, "mA"))
        return self._db(log_current, 1) / DB_PER_NEPER


# ---------------------------------------------------------------------
# AM-AM and AM-PM
# ---------------------------------------------------------------------

class AmPm:
    """Memoryless complex gain against input amplitude.

    Below the first amplitude the gain is that of the first point, which
    must be small-signal. Past the last amplitude there is no data, so
    the model refuses rather than extrapolate compression.
    """

    def __init__(self, amplitude, gain):
        amplitude = _axis("AM-AM amplitude", amplitude, minimum=3)
        if amplitude[0] <= 0.0:
            raise ValueError("AM-AM amplitude must be positive")
        gain = _gains("AM-AM gain", gain, amplitude.size)
        self.amplitude = amplitude
        self.small_signal = complex(gain[0])
        db, phase = _polar(gain)
        self._db = PchipInterpolator(np.log(amplitude), db)
        self._phase = PchipInterpolator(np.log(amplitude), phase)

    def gain(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.amplitude[-1] * (1 + 1e-9)):
            raise ValueError(f"amplitude {amplitude.max():.4g} is past the AM-AM table's "
                             f"last point {self.amplitude[-1]:.4g}")
        log_amplitude = np.log(np.clip(amplitude, self.amplitude[0], self.amplitude[-1]))
        return _complex(self._db(log_amplitude), self._phase(log_amplitude))

    def __call__(self, signal):
        signal = _values("signal", signal, allow_complex=True)
        return signal * self.gain(np.abs(signal))

    def compression_point_dbm(self, points=400):
        """Output power at which the gain has fallen 1 dB, single tone."""
        amplitude = np.geomspace(self.amplitude[0], self.amplitude[-1], points)
        p_in = 10.0 * np.log10(amplitude ** 2 * 1e3)
        p_out = p_in + 20.0 * np.log10(np.abs(self.gain(amplitude)))
        return compression_point_dbm(p_in, p_out)


class Compression:
    """AM-AM and AM-PM tables at a set of bias currents.

    Each table is taken relative to its own small-signal point, so the
    small-signal gain always comes from the gain law. Between currents the
    relative gain is interpolated linearly in log current, in dB and phase.
    """

    def __init__(self, currents, amplitude, gains):
        currents = _axis("table currents", currents, minimum=1)
        if currents[0] <= 0.0:
            raise ValueError("table currents must be positive")
        amplitude = _axis("AM-AM amplitude", amplitude, minimum=3)
        if gains is None or len(gains) != currents.size:
            raise ValueError(f"AM-AM gains need one table for each of {currents.size} currents")
        rows = [_gains(f"AM-AM gains at {current:.4g} mA", row, amplitude.size)
                for current, row in zip(currents, gains)]
        self.currents = currents
        self.amplitude = amplitude
        self.tables = [AmPm(amplitude, row / row[0]) for row in rows]

    def relative(self, amplitude, current):
        current = float(_inside("bias current", current, self.currents, "mA"))
        upper = int(np.searchsorted(self.currents, current))
        if upper == 0 or self.currents[upper - 1] == current:
            return self.tables[max(upper - 1, 0)].gain(amplitude)
        lower = upper - 1
        weight = (math.log(current / self.currents[lower])
                  / math.log(self.currents[upper] / self.currents[lower]))
        db_low, phase_low = _polar(np.atleast_1d(self.tables[lower].gain(amplitude)))
        db_high, phase_high = _polar(np.atleast_1d(self.tables[upper].gain(amplitude)))
        result = _complex(db_low + weight * (db_high - db_low),
                          phase_low + weight * (phase_high - phase_low))
        return result if np.ndim(amplitude) else complex(result[0])


# ---------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------

class Driver:
    """The whole driver: bias law, gain law and compression."""

    def __init__(self, bias_law, gain_law, compression):
        self.bias_law = bias_law
        self.gain_law = gain_law
        self.compression = compression

    def current(self, vctrl, rng):
        return self.bias_law.current(vctrl, rng)

    def small_signal_gain(self, vctrl, rng):
        return self.gain_law(self.current(vctrl, rng))

    def gain_db(self, vctrl, rng):
        return 20.0 * np.log10(np.abs(self.small_signal_gain(vctrl, rng)))

    def nonlinearity(self, vctrl, rng):
        """AM-AM and AM-PM at one control setting, as an AmPm table."""
        current = float(self.current(vctrl, rng))
        amplitude = self.compression.amplitude
        gain = self.gain_law(current) * self.compression.relative(amplitude, current)
        return AmPm(amplitude, gain)

    def output(self, signal, vctrl, rng):
        return self.nonlinearity(vctrl, rng)(signal)

    def compression_point_dbm(self, vctrl, rng):
        return self.nonlinearity(vctrl, rng).compression_point_dbm()

    def drive_for(self, output_dbm, vctrl=1.2, rng=HIGH, tolerance_db=1e-6):
        """Input amplitude of a single tone that gives output_dbm at one setting.

        Raises ValueError if the output cannot reach output_dbm inside the
        AM-AM table, or the iteration does not settle.
        """
        table = self.nonlinearity(vctrl, rng)
        target = amplitude_of(output_dbm)
        amplitude = target / abs(table.small_signal)
        for _ in range(50):
            amplitude = min(amplitude, float(table.amplitude[-1]))
            output = amplitude * abs(table.gain(amplitude))
            if abs(20.0 * math.log10(output / target)) < tolerance_db:
                return amplitude
            amplitude *= target / output
        raise ValueError(f"no input inside the AM-AM table gives {output_dbm} dBm "
                         f"at VCTRL {vctrl} V, range {rng}")

    def gain_at_drive_db(self, amplitude, vctrl, rng):
        """Single-tone gain in dB at an input amplitude, over VCTRL."""
        amplitude = _scalar("amplitude", amplitude)
        currents = np.atleast_1d(self.current(vctrl, rng))
        gains = [abs(self.gain_law(current) * self.compression.relative(amplitude, current))
                 for current in currents]
        return 20.0 * np.log10(np.array(gains, dtype=float))
