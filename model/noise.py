"""Output noise model."""

import math

import numpy as np

from toprailbias import noise as runs

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Drawn mirror ratios
FIXED_UNITS = 28
INPUT_UNITS = 43
LEGS_GAIN = 1.0


class ModelError(ValueError):
    pass


def trim_gain(code):
    """Drawn ratio of itrim to is at a trim code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise ModelError(f"trim code {code!r} is outside 0..31")
    return (FIXED_UNITS + code) / INPUT_UNITS


def _density(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} density must be a non-empty table")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} density holds NaN or infinite values")
    if np.any(array < 0):
        raise ModelError(f"{name} density is negative somewhere, so it is no noise power")
    return array


def _scale(value, name):
    value = float(value)
    if not math.isfinite(value) or not 0.5 < value < 2:
        raise ModelError(f"{name} DC ratio over its drawn ratio is {value!r}, not near 1")
    return value


def output_density(is_density, trim_density, legs_density, code, trim_scale=1.0, legs_scale=1.0):
    """Noise power density at out0 (A^2/Hz) from the block densities on one frequency grid.

    is_density is the core's current into the trim mirror input, trim_density the trim
    mirror's own noise at itrim and legs_density the legs' own noise at out0. Each gain is
    the drawn ratio times the block's measured DC ratio over its drawn ratio.
    """
    core = _density(is_density, "is")
    trim = _density(trim_density, "trim mirror")
    legs = _density(legs_density, "output legs")
    if not core.size == trim.size == legs.size:
        raise ModelError(f"block densities have {core.size}, {trim.size} and {legs.size} points")
    g_trim = trim_gain(code) * _scale(trim_scale, "trim mirror")
    g_legs = LEGS_GAIN * _scale(legs_scale, "output legs")
    return (g_trim * g_legs) ** 2 * core + g_legs ** 2 * trim + legs


def switch_bound(on_resistance, conductance, gain, temp_c):
    """Upper bound of a fully-on switch's thermal noise at the output (A^2/Hz).

    The switch sits in series between a mirror device of output conductance `conductance`
    and a cascode source. Its noise voltage 4kT*R_on moves that device's drain, so at most
    conductance times that voltage reaches the cascode, which passes it on with the gain
    given. The cascode's source impedance and R_on itself only lower the current.
    """
    for value, name in ((on_resistance, "on-resistance"), (conductance, "output conductance"),
                        (gain, "gain")):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"switch {name} {value!r} must be positive")
    if not math.isfinite(temp_c) or temp_c <= -KELVIN:
        raise ModelError(f"temperature {temp_c!r} C is not physical")
    voltage = 4 * BOLTZMANN * (temp_c + KELVIN) * on_resistance
    return voltage * (conductance * gain) ** 2


def switch_bounds(values, code, temp):
    """Bound of each fully-on switch at out0 over the band (A^2), from the operating point."""
    bounds = {}
    for switch in runs.switch_names(code):
        below = {**runs.ALWAYS_ON, **runs.SEGMENTS}[switch]
        gain = LEGS_GAIN
        if switch == "xsin":
            gain *= trim_gain(code)
        density = switch_bound(1 / values[f"gds_{switch}"], values[f"gds_{below}"], gain, temp)
        bounds[switch] = density * (runs.BAND[1] - runs.BAND[0])
    return bounds


def compose(result, temp):
    """Add the model of out0 and the switch bounds to a result of toprailbias.noise.measure."""
    code = result["code"]
    values = result["outputs"][0]["values"]
    trim_scale = result["itrim_a"] / values["is_a"] / trim_gain(code)
    legs_scale = result["out0_a"] / values["itrim_a"] / LEGS_GAIN
    result["model"] = output_density(result["core"], result["trim"], result["legs"], code,
                                     trim_scale, legs_scale)
    result["trim_scale"], result["legs_scale"] = trim_scale, legs_scale
    result["bounds"] = switch_bounds(values, code, temp)
    return result
