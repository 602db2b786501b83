import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.loop import margins, return_ratio

FREQUENCY = np.logspace(0, 9, 901)
S = 2j * np.pi * FREQUENCY


def parallel_rc(r, c):
    return r / (1 + S * r * c)


def probe_runs(network, positive, negative):
    """Both Tian runs on a two-node network, probe source from positive to negative node.

    network[i] @ (va, vb) is the current the network drives into node i. The
    probe current ip leaves the positive node through the source, and run 2
    injects 1 A into the negative node.
    """
    runs = []
    for v_probe, i_probe in ((1, 0), (0, 1)):
        vp, vn, ip = [], [], []
        for k in range(len(FREQUENCY)):
            m = np.zeros((3, 3), complex)
            m[0, :2], m[0, 2] = network[positive][:, k], -1
            m[1, :2], m[1, 2] = network[negative][:, k], 1
            m[2, positive], m[2, negative] = 1, -1
            solution = np.linalg.solve(m, [0, -i_probe, v_probe])
            vp.append(solution[positive])
            vn.append(solution[negative])
            ip.append(solution[2])
        runs += [np.array(vp), np.array(vn), np.array(ip)]
    return runs


def driver_and_load(gain, zo, zi, zf=None):
    """A source gain * v(b) behind zo drives a, zi loads b, zf (if any) bridges a and b."""
    yf = np.zeros_like(zo) if zf is None else 1 / zf
    node_a = np.array([-1 / zo - yf, gain / zo + yf])
    node_b = np.array([yf, -1 / zi - yf])
    return [node_a, node_b]


# Loading on both sides matters here: zo and zi are within a factor of a few
GAIN = -2000 / ((1 + S / (2 * np.pi * 1e3)) * (1 + S / (2 * np.pi * 3e6)))
ZO = parallel_rc(20e3, 2e-12)
ZI = parallel_rc(50e3, 1e-12)


def test_return_ratio_matches_the_exact_loop():
    # Replace gain * v(b) by a test source s: with the probe shorted the loop returns
    # gain * s * zi / (zo + zi), so the return ratio is -gain * zi / (zo + zi)
    exact = -GAIN * ZI / (ZO + ZI)
    va1, vb1, ip1, va2, vb2, ip2 = probe_runs(driver_and_load(GAIN, ZO, ZI), 0, 1)
    T = return_ratio(va1, vb1, ip1, va2, vb2, ip2)
    assert np.max(np.abs(T / exact - 1)) < 1e-9
    assert T[0].real > 1000 and abs(T[0].imag) < 0.01 * T[0].real


def test_either_injection_alone_misses_the_loading():
    exact = -GAIN * ZI / (ZO + ZI)
    va1, vb1, ip1, va2, vb2, ip2 = probe_runs(driver_and_load(GAIN, ZO, ZI), 0, 1)
    voltage_only = -va1 / vb1
    current_only = -ip2 / (ip2 + 1)
    assert np.max(np.abs(voltage_only / exact - 1)) > 0.3
    assert np.max(np.abs(current_only / exact - 1)) > 0.3


def test_probe_orientation_does_not_matter():
    network = driver_and_load(GAIN, ZO, ZI, zf=parallel_rc(1e6, 50e-15))
    forward = return_ratio(*probe_runs(network, 0, 1))
    backward = return_ratio(*probe_runs(network, 1, 0))
    assert np.max(np.abs(backward / forward - 1)) < 1e-9


def test_wrongly_wired_probe_fails():
    va1, vb1, ip1, va2, vb2, ip2 = probe_runs(driver_and_load(GAIN, ZO, ZI), 0, 1)
    with pytest.raises(MeasureError, match="v\\(a\\) - v\\(b\\) = 1"):
        return_ratio(-va1, -vb1, -ip1, va2, vb2, ip2)
    with pytest.raises(MeasureError, match="v\\(a\\) = v\\(b\\)"):
        return_ratio(va1, vb1, ip1, va2 + 0.1, vb2, ip2)


def test_three_equal_poles():
    pole = 2 * np.pi * 1e5
    T = 2 / (1 + S / pole) ** 3
    phase_margin, crossover, gain_margin = margins(FREQUENCY, T)
    x = np.sqrt(2 ** (2 / 3) - 1)
    assert phase_margin == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.05)
    assert crossover == pytest.approx(1e5 * x, rel=1e-3)
    assert gain_margin == pytest.approx(20 * np.log10(4), abs=0.01)


def test_two_poles_have_no_gain_margin():
    p1, p2, dc = 2 * np.pi * 1e3, 2 * np.pi * 3e5, 1000
    T = dc / ((1 + S / p1) * (1 + S / p2))
    phase_margin, crossover, gain_margin = margins(FREQUENCY, T)

    # |T| = 1 where (1 + w^2/p1^2)(1 + w^2/p2^2) = dc^2, a quadratic in w^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc ** 2
    w = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert crossover == pytest.approx(w / (2 * np.pi), rel=1e-3)
    assert phase_margin == pytest.approx(180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2)), abs=0.05)
    assert gain_margin is None


def shaped(gain_corners, phase_corners):
    log_frequency = np.log10(FREQUENCY)
    gain_db = np.interp(log_frequency, *zip(*gain_corners))
    phase = np.interp(log_frequency, *zip(*phase_corners))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


# Unity crossings at 10 Hz (down), 100 Hz (up) and 1 kHz (down)
WAVY_GAIN = [(0, 20), (1.5, -10), (2.5, 10), (4.5, -30), (9, -120)]


@pytest.mark.parametrize("phases, worst", [
    ([-130, -110, -145], 35),
    ([-150, -110, -130], 30),
])
def test_worst_of_several_unity_crossings(phases, worst):
    T = shaped(WAVY_GAIN, [(0, 0), (1, phases[0]), (2, phases[1]), (3, phases[2]), (9, -170)])
    phase_margin, crossover, gain_margin = margins(FREQUENCY, T)
    assert phase_margin == pytest.approx(worst, abs=0.01)
    assert crossover == pytest.approx(10, rel=1e-6)
    assert gain_margin is None


def test_phase_wraps_past_minus_180():
    T = shaped([(0, 40), (4, 0), (9, -100)], [(0, 0), (4, -150), (5, -200), (9, -250)])
    phase_margin, crossover, gain_margin = margins(FREQUENCY, T)
    assert phase_margin == pytest.approx(30, abs=0.01)
    assert gain_margin == pytest.approx(12, abs=0.01)


@pytest.mark.parametrize("T, message", [
    (0.5 / (1 + S / 1e3), "below 1"),
    (-100 / (1 + S / 1e3), "not near 0"),
    (1e12 / (1 + S / 1e3), "still above 1"),
])
def test_bad_loops_fail(T, message):
    with pytest.raises(MeasureError, match=message):
        margins(FREQUENCY, T)

