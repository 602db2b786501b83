"""Loop gain by Tian's double injection, and its margins.

A break point holds `Vprobe a b` (driver side a, positive terminal) and
`Iprobe 0 b` (current into the load side b). Run 1 has Vprobe ac 1, run 2 has
Iprobe ac 1. Each run gives v(a), v(b) and ip = i(Vprobe), the current from a
through the source to b.

Seen from the probe, the rest of the circuit is a two-port with a as port 1
and b as port 2, port currents flowing into the circuit. The probe current
leaves port 1 and enters port 2, so in run 1 the port currents are (-ip1, ip1)
and in run 2 (-ip2, ip2 + 1). Solving the four port equations gives

    z12 = (ip1 va2 - ip2 va1) / ip1      z11 = z12 - va1 / ip1
    z22 = (ip1 vb2 - ip2 vb1) / ip1      z21 = z22 - vb1 / ip1

and Tian's return ratio is T = -(z12 + z21) / (z11 + z22). This is the form
common in ngspice decks, T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)),
rewritten for our probe (that form injects its current at the positive
terminal and reads v there). Negative feedback gives T positive at low
frequency, and the closed loop goes as 1 / (1 + T). When the loop crosses the
break in one direction only, T is the return ratio of its controlled source.
The result does not depend on which way round the probe sits.
"""

import numpy as np

from .waveform import MeasureError

# Run 1 must show va - vb = 1 and run 2 va = vb, to this fraction of the node voltages
PROBE_TOLERANCE = 1e-4


def return_ratio(va1, vb1, ip1, va2, vb2, ip2):
    check_probe(va1, vb1, va2, vb2)
    if np.any(ip1 == 0):
        raise MeasureError("the probe carries no current in the voltage run, so the loop is open")

    z12 = (ip1 * va2 - ip2 * va1) / ip1
    z22 = (ip1 * vb2 - ip2 * vb1) / ip1
    z11 = z12 - va1 / ip1
    z21 = z22 - vb1 / ip1
    return -(z12 + z21) / (z11 + z22)


def check_probe(va1, vb1, va2, vb2):
    size = np.maximum(1.0, np.maximum(np.abs(va1), np.abs(vb1)))
    if np.any(np.abs(va1 - vb1 - 1) > PROBE_TOLERANCE * size):
        raise MeasureError(
            "run 1 does not show v(a) - v(b) = 1; the probe source must be 'Vprobe a b' with ac 1 in run 1")
    size = np.maximum(1.0, np.maximum(np.abs(va2), np.abs(vb2)))
    if np.any(np.abs(va2 - vb2) > PROBE_TOLERANCE * size):
        raise MeasureError("run 2 does not show v(a) = v(b); the probe source must be ac 0 in run 2")


def phase_deg(T):
    """Phase of T in degrees, unwrapped from the lowest frequency up."""
    return np.degrees(np.unwrap(np.angle(T)))


def crossings(x, y, level):
    """Interpolated x where y passes level, with the sample before each and the fraction past it."""
    above = y >= level
    before = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - y[before]) / (y[before + 1] - y[before])
    return x[before] + fraction * (x[before + 1] - x[before]), before, fraction


def margins(frequency, T):
    """Phase margin, lowest unity crossing and gain margin of one loop.

    The gain margin is None when the phase never reaches -180 degrees.
    """
    if frequency[0] <= 0:
        raise MeasureError("the AC sweep starts at 0 Hz; the margins need a logarithmic sweep")
    gain_db = 20 * np.log10(np.abs(T))
    phase = phase_deg(T)
    log_frequency = np.log10(frequency)

    if gain_db[0] < 0:
        raise MeasureError(
            f"|T| is {abs(T[0]):.4g} at {frequency[0]:.4g} Hz, below 1; the loop or the probe is wrong")
    if abs(phase[0]) > 60:
        raise MeasureError(
            f"T has phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not near 0; "
            "the loop is not negative feedback or the probe is wrong")
    if gain_db[-1] >= 0:
        raise MeasureError(f"|T| is still above 1 at {frequency[-1]:.4g} Hz; the sweep ends too early")

    unity, before, fraction = crossings(log_frequency, gain_db, 0.0)
    phase_at_unity = phase[before] + fraction * (phase[before + 1] - phase[before])
    phase_margin = np.min(180 + phase_at_unity)

    minus180, before, fraction = crossings(log_frequency, phase, -180.0)
    gain_margin = None
    if minus180.size:
        gain_at_minus180 = gain_db[before] + fraction * (gain_db[before + 1] - gain_db[before])
        gain_margin = np.min(-gain_at_minus180)

    return phase_margin, 10 ** unity.min(), gain_margin

