import numpy as np

from . import MeasureError


def tian_gain(v1, i1, v2, i2):
    """Loop gain from Tian's double injection (Striving for small-signal stability, IEEE
    Circuits and Devices Magazine, 2001), positive for negative feedback.

    The probe's voltage source has its + terminal toward the amplifier input that the
    loop feeds, and its current source drives that same node. v is the node's voltage and
    i is ngspice's current through the voltage source. Run 1 drives the voltage source
    alone and run 2 the current source alone. A probe turned round is not detected here.
    """
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return d / (1 - d)


def _check(frequency):
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep must be positive and rising")


def margins(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz.

    The phase is unwrapped from the peak of the loop gain, so lag beyond 180 degrees gives
    a negative margin. The margin is the least over all unity crossings, including the
    rising one of an AC-coupled loop, and the unity-gain frequency is the last falling
    crossing. A gain that is negative at its peak (positive feedback or a turned probe)
    fails, as does a sweep that ends above unity.
    """
    _check(frequency)
    level = np.log(np.abs(gain))
    if not np.any(level >= 0):
        raise MeasureError("loop gain never reaches 1")
    if level[-1] >= 0:
        raise MeasureError(f"loop gain is still above 1 at {frequency[-1] / 1e6:g} MHz, the top of the sweep")
    peak = np.argmax(level)
    if gain[peak].real < 0:
        raise MeasureError(f"loop gain is negative at its peak ({gain[peak]:.3g} at {frequency[peak] / 1e6:g} MHz)")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[peak] / 360)
    x = np.log(frequency)
    margin = np.inf
    unity = None
    for k in np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0)):
        share = level[k] / (level[k] - level[k + 1])
        margin = min(margin, 180 - abs(phase[k] + share * (phase[k + 1] - phase[k])))
        if level[k + 1] < 0:
            unity = np.exp(x[k] + share * (x[k + 1] - x[k]))
    return margin, unity


def peak_db(frequency, gain):
    """Largest loop-gain magnitude over the sweep. A loop whose magnitude stays below 1 at
    every frequency cannot oscillate, whatever its phase."""
    _check(frequency)
    return float(20 * np.log10(np.abs(gain)).max())


def gain_db(frequency, gain, at):
    _check(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at / 1e6:g} MHz lies outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(np.abs(gain))))
