"""The model's parameter set: names, units and the checks a fitted or read set must pass."""

import json
import math
from pathlib import Path

# name: (unit, may be negative or zero)
NAMES = {
    "vin": ("V", False), "vout_0": ("V", False), "thermal": ("V", False), "i_load_min": ("A", False),
    "c_out": ("F", False), "c_m": ("F", False), "c_g": ("F", False),
    "i_specific": ("A", False), "v_threshold": ("V", True), "n_pass": ("", False), "lambda_pass": ("1/V", True),
    "pass_fit_rms": ("", True), "replica_ratio": ("", False),
    "vctrl": ("V", False), "n_mc1": ("", False), "i_fold": ("A", False), "a_fold": ("", True),
    "i_load_g": ("A", False), "a_load_g": ("", True),
    "k_release": ("", False), "i_release_max": ("A", False), "i_release": ("A", True), "a_release": ("", True),
    "c_couple": ("F", False), "k_couple": ("", False), "tau_couple": ("s", False), "vsg_md": ("V", False),
    "i_specific_md": ("A", False), "v_threshold_md": ("V", True), "n_md": ("", False),
    "i_sub": ("A", True), "k_excess": ("", False), "i_fold_max": ("A", False),
    "log_i_on": ("", True), "boost_width": ("", False), "i_specific_boost": ("A", False),
    "v_threshold_boost": ("V", True), "n_boost": ("", False),
    "c_stage_couple": ("F", False), "c_stage": ("F", False), "i_stage": ("A", False), "n_stage": ("", False),
    "i_trip": ("A", False), "i_off": ("A", False), "t_delay": ("s", False), "i_pull": ("A", False), "v_pull": ("V", False),
}


class ParameterError(Exception):
    """A parameter set with a missing, unknown or impossible value."""


def check(parameters):
    missing = sorted(set(NAMES) - set(parameters))
    unknown = sorted(set(parameters) - set(NAMES))
    if missing or unknown:
        raise ParameterError(f"missing {', '.join(missing) or 'none'}; unknown {', '.join(unknown) or 'none'}")
    checked = {}
    for name, (unit, signed) in NAMES.items():
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name} is {value!r}, not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {value}")
        if not signed and not value > 0:
            raise ParameterError(f"{name} is {value:g} {unit}, and it must be above zero")
        checked[name] = value
    return checked


def load(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not a parameter file: {error}") from None
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path} holds no table of parameters")
    return check(parameters)


def save(parameters, path):
    Path(path).write_text(json.dumps(check(parameters), indent=1, sort_keys=True) + "\n")
