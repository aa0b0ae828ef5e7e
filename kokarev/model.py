# Kokarev model of errors and noise
import json
import math

import numpy as np

from kokarev.measure import MeasurementError, box_drift_ppm

TRIM_CODES = 16

# per-temperature parameters, one value for each entry of temperatures_c
CURVES = ("bench_current_a", "vbe1_v", "dvbe_v", "slope_q1_v", "slope_q2_v", "rb_ohm", "rsa_ohm",
          "rsb_ohm", "rout_ohm", "branch_ratio", "mirror_ratio", "offset_v")
# current noise at each node, and the amplifier's input noise, at 1 kHz
NOISE_SOURCES = ("amplifier_v", "va_a", "vb_a", "vq2_a", "vtop_a", "rb_a", "rsa_a", "rsb_a", "rout_a")


class Parameters:
    # Block figures at one corner, each a curve over the same temperatures.

    def __init__(self, data, source="parameters"):
        if not isinstance(data, dict):
            raise MeasurementError(f"{source}: not a table of parameters")
        self.source = source
        self.corner = str(data.get("corner", ""))
        self.temperatures_c = self._curve(data, "temperatures_c", None)
        count = len(self.temperatures_c)
        if count < 2 or np.any(np.diff(self.temperatures_c) <= 0):
            raise MeasurementError(f"{source}: temperatures_c must rise, got {list(self.temperatures_c)}")
        for name in CURVES:
            setattr(self, name, self._curve(data, name, count))
        for name in ("bench_current_a", "rb_ohm", "rsa_ohm", "rsb_ohm", "rout_ohm", "branch_ratio",
                     "mirror_ratio", "vbe1_v", "dvbe_v"):
            if np.any(getattr(self, name) <= 0):
                raise MeasurementError(f"{source}: {name} must be positive")
        # a zero slope stands for a diode whose voltage does not move with its current
        for name in ("slope_q1_v", "slope_q2_v"):
            if np.any(getattr(self, name) < 0):
                raise MeasurementError(f"{source}: {name} must not be negative")

        # tap ratio of each trim code, at each temperature
        taps = data.get("tap_ratio")
        try:
            self.tap_ratio = np.asarray(taps, dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{source}: tap_ratio is not a table of numbers") from None
        if self.tap_ratio.shape != (count, TRIM_CODES) or not np.all(np.isfinite(self.tap_ratio)):
            raise MeasurementError(f"{source}: tap_ratio must be {count} rows of {TRIM_CODES} finite ratios")
        if np.any(self.tap_ratio <= 0) or np.any(self.tap_ratio > 1):
            raise MeasurementError(f"{source}: a tap ratio lies outside 0 to 1")

        # noise at 1 kHz, optional for a curve-only model
        noise = data.get("noise_1khz")
        self.noise_1khz = None
        if noise is not None:
            if not isinstance(noise, dict) or set(noise) != set(NOISE_SOURCES):
                raise MeasurementError(f"{source}: noise_1khz must name exactly {', '.join(NOISE_SOURCES)}")
            self.noise_1khz = {}
            for name in NOISE_SOURCES:
                value = noise[name]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                    raise MeasurementError(f"{source}: noise_1khz.{name} is not a density ({value!r})")
                self.noise_1khz[name] = float(value)
            self.noise_temp_c = float(data.get("noise_temp_c", 27.0))

    def _curve(self, data, name, count):
        if name not in data:
            raise MeasurementError(f"{self.source}: {name} is missing")
        try:
            values = np.asarray(data[name], dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{self.source}: {name} is not a list of numbers") from None
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{self.source}: {name} is not a list of finite numbers")
        if count is not None and len(values) != count:
            raise MeasurementError(f"{self.source}: {name} has {len(values)} values, expected {count}")
        return values

    def at(self, temp_c):
        # Interpolate every curve at one temperature inside the benches' range.
        low, high = self.temperatures_c[0], self.temperatures_c[-1]
        if not low - 1e-9 <= temp_c <= high + 1e-9:
            raise MeasurementError(f"{temp_c} C lies outside the benches' {low} to {high} C")
        point = {name: float(np.interp(temp_c, self.temperatures_c, getattr(self, name))) for name in CURVES}
        point["tap_ratio"] = [float(np.interp(temp_c, self.temperatures_c, self.tap_ratio[:, code]))
                              for code in range(TRIM_CODES)]
        point["temp_c"] = temp_c
        return point


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    return Parameters(data, source=str(path))


def _bisect(function, low, high, what):
    # Find the root of a function that falls through zero between low and high, on a log scale.
    if not function(low) > 0 > function(high):
        raise MeasurementError(f"{what}: no solution between {low:g} and {high:g}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-13:
            break
    return math.sqrt(low * high)


def operating_point(point, code, offset_v=None, inject=None):
    # Solve the core at one temperature and code.
    #   Q1:  va = Vbe1 + s1 ln(Iq1/I0)
    #   Q2:  vq2 = Vbe1 - dVbe + s2 ln(Iq2/I0)
    #   amplifier:  vb = va + Vos
    #   Rb:  Iq2 = (vb - vq2)/Rb + jq2
    #   branches:  Ib = vb/Rsb + (vb - vq2)/Rb - jb,  Ia = ma Ib,  Iq1 = Ia + ja - va/Rsa
    #   output:  Vref = k(code) Rout (mo Ib + jo)
    # ma and mo are the currents into va and vtop over the current into vb, from the bench.
    # j are extra currents into va, vb, vq2 and vtop, for the noise gains.
    inject = dict(inject or {})
    ja, jb, jq2, jo = (inject.pop(name, 0.0) for name in ("va", "vb", "vq2", "vtop"))
    if inject:
        raise MeasurementError(f"unknown injection nodes {sorted(inject)}")
    vos = point["offset_v"] if offset_v is None else offset_v
    current0 = point["bench_current_a"]
    vbe1_bench = point["vbe1_v"]
    vbe2_bench = point["vbe1_v"] - point["dvbe_v"]
    rb, rsa, rsb = point["rb_ohm"], point["rsa_ohm"], point["rsb_ohm"]

    def q2_current(vb):
        # Rb and Q2 in series from vb: the current where the diode and the resistor agree
        def excess(current):
            vq2 = vbe2_bench + point["slope_q2_v"] * math.log(current / current0)
            return (vb - vq2) / rb + jq2 - current
        return _bisect(excess, 1e-15, 1e-3, "Q2 branch")

    def state(iq1):
        va = vbe1_bench + point["slope_q1_v"] * math.log(iq1 / current0)
        vb = va + vos
        iq2 = q2_current(vb)
        vq2 = vbe2_bench + point["slope_q2_v"] * math.log(iq2 / current0)
        ib = vb / rsb + (vb - vq2) / rb - jb
        return {"iq1": iq1, "iq2": iq2, "va": va, "vb": vb, "vq2": vq2, "ib": ib,
                "iq1_next": point["branch_ratio"] * ib + ja - va / rsa}

    # Search Q1's current within a factor of 100 of the bench current: the core also has a
    # state with no current in it, which a wider search would find.
    iq1 = _bisect(lambda current: state(current)["iq1_next"] - current, current0 / 100, current0 * 100,
                  "Q1 branch")
    result = state(iq1)
    ratio = point["tap_ratio"][code]
    result["vtop"] = point["rout_ohm"] * (point["mirror_ratio"] * result["ib"] + jo)
    result["vref"] = ratio * result["vtop"]
    result["dvbe"] = result["va"] - result["vq2"]
    return result


def vref_curve(parameters, code, temps_c=None, offset_v=None):
    temps = parameters.temperatures_c if temps_c is None else temps_c
    return np.array([operating_point(parameters.at(temp), code, offset_v)["vref"] for temp in temps])


def offset_gain(parameters, code, temp_c, step_v=1e-4):
    # dVref/dVos about the benches' offset, by a central difference
    point = parameters.at(temp_c)
    upper = operating_point(point, code, point["offset_v"] + step_v)["vref"]
    lower = operating_point(point, code, point["offset_v"] - step_v)["vref"]
    return (upper - lower) / (2 * step_v)


def current_gain(parameters, code, temp_c, node, step_a=1e-10):
    # dVref/dI for a current pushed into one node
    point = parameters.at(temp_c)
    upper = operating_point(point, code, inject={node: step_a})["vref"]
    lower = operating_point(point, code, inject={node: -step_a})["vref"]
    return (upper - lower) / (2 * step_a)


def noise_terms(parameters, code):
    # Output noise at 1 kHz of each block's source, through the model's gains. The densities
    # come from the blocks' .noise, so the sum is an estimate: it leaves out correlation
    # between the sources and the noise of the start-up and the trim switches.
    if parameters.noise_1khz is None:
        raise MeasurementError(f"{parameters.source}: no noise_1khz table")
    density = parameters.noise_1khz
    temp = parameters.noise_temp_c
    gain = {node: current_gain(parameters, code, temp, node) for node in ("va", "vb", "vq2", "vtop")}
    return {
        "amplifier": abs(offset_gain(parameters, code, temp)) * density["amplifier_v"],
        "va": abs(gain["va"]) * density["va_a"],
        "vb": abs(gain["vb"]) * density["vb_a"],
        "vq2": abs(gain["vq2"]) * density["vq2_a"],
        "vtop": abs(gain["vtop"]) * density["vtop_a"],
        "rb": abs(gain["vq2"] - gain["vb"]) * density["rb_a"],
        "rsa": abs(gain["va"]) * density["rsa_a"],
        "rsb": abs(gain["vb"]) * density["rsb_a"],
        "rout": abs(gain["vtop"]) * density["rout_a"],
    }


def noise_estimate(parameters, code):
    return math.sqrt(sum(value ** 2 for value in noise_terms(parameters, code).values()))


def largest_gap(model_v, transistors_v):
    # Largest gap, either sign, between two curves at the same temperatures
    model_v = np.asarray(model_v, dtype=float)
    transistors_v = np.asarray(transistors_v, dtype=float)
    if model_v.shape != transistors_v.shape or model_v.ndim != 1 or len(model_v) == 0:
        raise MeasurementError(f"curves of {model_v.shape} and {transistors_v.shape} points do not match")
    if not (np.all(np.isfinite(model_v)) and np.all(np.isfinite(transistors_v))):
        raise MeasurementError("a curve holds a value that is not finite")
    return float(np.max(np.abs(model_v - transistors_v)))


def drift_ppm(parameters, code, reference_temp_c=27.0):
    return box_drift_ppm(parameters.temperatures_c, vref_curve(parameters, code), reference_temp_c)
