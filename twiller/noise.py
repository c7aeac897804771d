# ----------------------------------------------------------------------
# noise.py  input-referred noise and integrated output noise
# ----------------------------------------------------------------------
import numpy as np

from twiller import ota as node


def input_density(noise, frequency):
    """Input-referred noise density in V/rtHz, white with a flicker corner.

    S(f) = white^2 (1 + flicker_corner / f)
    """
    frequency = np.asarray(frequency, float)
    return noise["white"] * np.sqrt(1 + noise["flicker_corner"] / frequency)


def integrated_output(parameters, low=1.0, high=10e6, points_per_decade=50):
    """RMS output noise in V over [low, high], through the unity-gain buffer."""
    decades = np.log10(high / low)
    frequency = np.logspace(np.log10(low), np.log10(high), int(decades * points_per_decade) + 1)
    gain = np.abs(node.closed_loop(parameters["ota"], frequency))
    return integrated(frequency, input_density(parameters["noise"], frequency) * gain, low, high)


def integrated(frequency, density, low=1.0, high=10e6):
    """RMS of a density in V/rtHz over [low, high] of its own sweep."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2 or frequency[inside][0] > low * 1.001 or frequency[inside][-1] < high * 0.999:
        raise ValueError(f"the sweep does not span {low:g} Hz to {high:g} Hz")
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))
