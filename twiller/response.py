# ----------------------------------------------------------------------
# response.py  margins and levels read from a frequency response
# ----------------------------------------------------------------------
import numpy as np


class ResponseError(ValueError):
    pass


def _checked(frequency, response):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 3:
        raise ResponseError("frequency and response must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ResponseError("response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ResponseError("frequencies must be positive and rising")
    return frequency, response


def _crossing(frequency, level, target):
    """Log frequency and index where level first falls through target."""
    below = np.nonzero((level[:-1] >= target) & (level[1:] < target))[0]
    if len(below) == 0:
        return None, None
    i = below[0]
    fraction = (level[i] - target) / (level[i] - level[i + 1])
    log_f = np.log(frequency[i]) + fraction * (np.log(frequency[i + 1]) - np.log(frequency[i]))
    return np.exp(log_f), i + fraction


def _at(frequency, values, where):
    return np.interp(np.log(where), np.log(frequency), values)


def margins(frequency, loop):
    """Unity-gain frequency (Hz), phase margin (deg) and gain margin (dB).

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop sits between 0 and -180 degrees. The gain margin is read
    where the phase first falls through -180 degrees above the unity-gain
    frequency, or at the top of the sweep when it never does.
    """
    frequency, loop = _checked(frequency, loop)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not (gain_db[0] > 0 and -180 < phase[0] < 0):
        raise ResponseError("no negative-feedback loop gain at the lowest frequency")
    ugf, _ = _crossing(frequency, gain_db, 0.0)
    if ugf is None:
        raise ResponseError("the loop gain never falls through 0 dB")
    phase_margin = 180 + _at(frequency, phase, ugf)
    above = frequency > ugf
    crossing, _ = _crossing(frequency[above], phase[above], -180.0)
    if crossing is None:
        gain_margin = -gain_db[-1]
    else:
        gain_margin = -_at(frequency, gain_db, crossing)
    return ugf, phase_margin, gain_margin


def level_db(frequency, response, at):
    """Magnitude in dB at one frequency, interpolated in log frequency."""
    frequency, response = _checked(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise ResponseError(f"{at} Hz lies outside the sweep")
    return float(_at(frequency, 20 * np.log10(np.abs(response)), at))
