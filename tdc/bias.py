# ============================================================================
# tdc/bias.py    loop gain peak and phase margins
# ============================================================================

import numpy as np


class LoopError(ValueError):
    pass


def _loop(frequency, real, imag):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != gain.shape:
        raise LoopError("frequency and gain must be equal arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise LoopError("frequency or gain is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must be positive and rising")
    return frequency, gain


def peak_gain(frequency, real, imag):
    """Largest magnitude of a loop gain over the sweep."""
    _, gain = _loop(frequency, real, imag)
    return float(np.max(np.abs(gain)))


def crossovers(frequency, real, imag):
    """Frequency and phase in degrees at every fall of the loop gain's
    magnitude through one, interpolated in log frequency."""
    frequency, gain = _loop(frequency, real, imag)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise LoopError("loop gain does not fall through one within the sweep")

    level = np.log(magnitude)
    share = level[falls] / (level[falls] - level[falls + 1])
    at = np.exp(np.log(frequency[falls]) + share * np.log(frequency[falls + 1] / frequency[falls]))
    angle = phase[falls] + share * (phase[falls + 1] - phase[falls])
    return at, angle


def phase_margin(frequency, real, imag):
    """Smallest phase margin in degrees over the crossovers of a
    negative-feedback loop gain, given with its inversion taken out, so that
    it is positive and above one at the first frequency."""
    _, gain = _loop(frequency, real, imag)
    if abs(gain[0]) <= 1:
        raise LoopError(f"loop gain {abs(gain[0]):.3g} at the first frequency is not above one")
    if gain.real[0] <= 0:
        raise LoopError("loop gain is not positive at the first frequency, so the loop is not negative")
    _, angle = crossovers(frequency, real, imag)
    return float(np.min(180.0 + angle))


def worst_margin(loops):
    """Smallest phase margin in degrees over several loop gains, each given
    as (frequency, real, imag) in the form that phase_margin takes."""
    loops = list(loops)
    if not loops:
        raise LoopError("no loop gains given")
    return min(phase_margin(*loop) for loop in loops)
