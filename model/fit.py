"""Fits of the model's device laws to block waveforms."""

import numpy as np

from .equations import pass_current


class FitError(Exception):
    """A block waveform that does not show the law the model expects."""


def straight_line(x, y):
    """Slope and intercept of y against x, least squares."""
    if len(x) < 3:
        raise FitError(f"{len(x)} points, too few for a line")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def exponential(x, current, floor, ceiling):
    """I0 and the voltage V1 of current = I0 exp(x / V1), from the points between floor and ceiling."""
    inside = (current > floor) & (current < ceiling)
    if inside.sum() < 5:
        raise FitError(f"only {inside.sum()} points between {floor:.3g} and {ceiling:.3g} A")
    slope, intercept = straight_line(x[inside], np.log(current[inside]))
    if not slope > 0:
        raise FitError("the current does not grow along the sweep")
    return float(np.exp(intercept)), 1.0 / slope


def first_crossing(t, y, level, rising, start=0.0):
    """Time at which y first crosses level after start, interpolated."""
    after = t >= start
    side = (y >= level) if rising else (y <= level)
    hits = np.nonzero(after & side)[0]
    if not hits.size:
        raise FitError(f"never {'above' if rising else 'below'} {level:.4g} after {start:.4g} s")
    k = hits[0]
    if k == 0 or not after[k - 1]:
        return float(t[k])
    fraction = (level - y[k - 1]) / (y[k] - y[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]))


def pass_device(vsg, vsd, current, thermal, floor=1e-8, output_slopes=np.arange(0.0, 2.01, 0.25)):
    """Specific current, threshold, slope factor and output slope of a PMOS.

    The threshold, slope factor and output slope are searched on a grid; for each
    the specific current follows as the mean log ratio, so the fit weighs every
    decade of current alike.
    """
    used = current > floor
    if used.sum() < 20:
        raise FitError(f"only {used.sum()} pass points above {floor:.3g} A")
    vsg, vsd, log_current = vsg[used], vsd[used], np.log(current[used])

    def best_for(thresholds, slopes, outputs):
        best = None
        for threshold in thresholds:
            for slope in slopes:
                for output in outputs:
                    shape = pass_current(1.0, threshold, slope, output, thermal, vsg, vsd)
                    error = log_current - np.log(shape)
                    specific = error.mean()
                    rms = np.sqrt(((error - specific) ** 2).mean())
                    if best is None or rms < best[0]:
                        best = (rms, float(np.exp(specific)), threshold, slope, output)
        return best

    rms, specific, threshold, slope, output = best_for(
        np.arange(0.0, 1.0, 0.02), np.arange(0.6, 2.5, 0.05), output_slopes)
    fine_outputs = np.arange(max(0.0, output - 0.25), output + 0.2501, 0.05) if len(output_slopes) > 1 else output_slopes
    rms, specific, threshold, slope, output = best_for(
        np.arange(threshold - 0.02, threshold + 0.0201, 0.002),
        np.arange(slope - 0.05, slope + 0.0501, 0.005), fine_outputs)
    return {"i_specific": specific, "v_threshold": threshold, "n_pass": slope,
            "lambda_pass": output, "pass_fit_rms": rms}


def logistic(log_drive, output, level=0.5):
    """Centre and width (in log_drive) of an output that rises from zero to its top."""
    top = output.max()
    if not top > 0:
        raise FitError("the output never rises")
    order = np.argsort(log_drive)
    x, y = log_drive[order], np.maximum.accumulate(output[order] / top)
    low, centre, high = np.interp([0.1, level, 0.9], y, x)
    # 10 to 90 % of a logistic spans 4.39 widths
    width = max((high - low) / 4.39, 1e-3)
    return float(top), float(centre), float(width)
