import json
import math
from pathlib import Path

import numpy as np

SIDES = ("sensing", "reference")
CHANNEL_KEYS = ("filter", "offset_v", "held_code", "codes", "noise")
FILTER_KEYS = ("f0_hz", "q", "gain", "excess_delay_s")
CODE_KEYS = ("trip_v", "t0_s", "k_v")
NOISE_KEYS = ("density_v_per_rthz", "band_hz")
CODES = 32
# the search's FINE_TOP (rtl/trim_search.sv), the last code of the string's fine steps
FINE_TOP = 26


class ModelError(ValueError):
    pass


def code_label(sel, code):
    """A code as the parameter file names it: code 0 is the same on both wells."""
    if int(code) != code or not 0 <= code < CODES:
        raise ModelError(f"code {code} is not one of 0 to {CODES - 1}")
    return "0" if code == 0 else f"{'b' if sel else 'a'}/{int(code)}"


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


# parameter file

def read_json(path, missing):
    """A JSON file, or a ModelError naming the file when it is missing (with the words given) or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: {missing}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None


def read_parameters(path):
    """The model's parameters of one channel pair, checked key by key."""
    path = Path(path)
    parameters = read_json(path, "no such parameter file")
    check_parameters(parameters, str(path))
    # kept beside the figures so that a prediction's error can name the file
    parameters["file"] = str(path)
    return parameters


def write_parameters(parameters, path):
    check_parameters(parameters, str(path))
    figures = {key: value for key, value in parameters.items() if key != "file"}
    Path(path).write_text(json.dumps(figures, indent=2) + "\n")


def check_parameters(parameters, where):
    number(parameters, "tone_hz", where, positive=True)
    channels = entry(parameters, "channels", where, dict)
    for side in SIDES:
        channel = entry(channels, side, f"{where}: channels", dict)
        place = f"{where}: channels.{side}"
        for key in CHANNEL_KEYS:
            entry(channel, key, place)
        filter_ = entry(channel, "filter", place, dict)
        for key in FILTER_KEYS:
            number(filter_, key, f"{place}.filter", positive=key != "excess_delay_s")
        number(channel, "offset_v", place)
        codes = entry(channel, "codes", place, dict)
        if not codes:
            raise ModelError(f"{place}.codes: no code is given")
        held = entry(channel, "held_code", place, str)
        if held not in codes:
            raise ModelError(f"{place}: held_code '{held}' has no figures under codes")
        for label, figures in codes.items():
            if not isinstance(figures, dict):
                raise ModelError(f"{place}.codes.{label}: not a table")
            for key in CODE_KEYS:
                number(figures, key, f"{place}.codes.{label}")
        noise = entry(channel, "noise", place, dict)
        for key in NOISE_KEYS:
            number(noise, key, f"{place}.noise", positive=True)


def entry(table, key, where, kind=None):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: not a table")
    if key not in table:
        raise ModelError(f"{where}: key '{key}' is missing")
    if kind is not None and not isinstance(table[key], kind):
        raise ModelError(f"{where}: key '{key}' is not a {kind.__name__}")
    return table[key]


def number(table, key, where, positive=False):
    value = entry(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: key '{key}' is not a number ({value!r})")
    if positive and value <= 0:
        raise ModelError(f"{where}: key '{key}' must be positive ({value!r})")
    return float(value)


# filter

def filter_response(filter_, frequency):
    """H(s) = -G (s w0/Q) / (s^2 + s w0/Q + w0^2) exp(-s tau), tau being the op-amp's excess delay."""
    w0 = 2 * math.pi * filter_["f0_hz"]
    if filter_["q"] <= 0 or w0 <= 0:
        raise ModelError(f"the filter needs a positive f0 and Q ({filter_})")
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    damping = s * w0 / filter_["q"]
    return -filter_["gain"] * damping / (s * s + damping + w0 * w0) * np.exp(-s * filter_["excess_delay_s"])


def fit_filter(frequency, response, iterations=30):
    """f0, Q, G and the excess delay of the band-pass that fits a complex response by least squares.

    Levy's linearisation gives the start, H (s^2 + a s + b) = -c s with a = w0/Q, b = w0^2, c = G a and no
    excess delay; Gauss-Newton on the relative complex error then weights every point alike. The op-amp's finite
    bandwidth adds phase that grows with frequency, which the excess delay takes up.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 4:
        raise ModelError("the filter fit needs at least four points of frequency and response")
    s = 2j * math.pi * frequency
    scale = 2 * math.pi * np.sqrt(frequency.min() * frequency.max())
    x = s / scale
    columns = np.stack([x * response, response, x], axis=1)
    target = -(x * x) * response
    system = np.concatenate([columns.real, columns.imag])
    goal = np.concatenate([target.real, target.imag])
    (a, b, c), *_ = np.linalg.lstsq(system, goal, rcond=None)
    if a <= 0 or b <= 0 or c <= 0:
        raise ModelError("the response is not that of an inverting band-pass")
    # log f0, log Q, log G and the excess delay in units of 1 / scale
    values = np.array([math.log(math.sqrt(b) * scale / (2 * math.pi)), math.log(math.sqrt(b) / a), math.log(c / a), 0.0])

    def figures(values):
        f0, q, gain = np.exp(values[:3])
        return {"f0_hz": float(f0), "q": float(q), "gain": float(gain), "excess_delay_s": float(values[3] / scale)}

    def residual(values):
        error = filter_response(figures(values), frequency) / response - 1
        return np.concatenate([error.real, error.imag])

    for _ in range(iterations):
        error = residual(values)
        jacobian = np.stack([(residual(values + step) - error) / 1e-7 for step in 1e-7 * np.eye(4)], axis=1)
        change, *_ = np.linalg.lstsq(jacobian, -error, rcond=None)
        values = values + change
        if np.max(np.abs(change)) < 1e-12:
            break
    return figures(values)



# placement

def rc_phase_error(filter_, tone_hz, rc_fraction):
    """The pair's signed error in degrees when the sensing filter's RC is rc_fraction above the reference one's.

    Both filters are otherwise the one given. A common change of R or C scales f0 as 1/RC and leaves G and Q,
    which are ratios, and the op-amp's excess delay alone; the sensing edge follows its filter's phase.
    """
    if not math.isfinite(rc_fraction) or rc_fraction <= -1:
        raise ModelError(f"an RC difference must be a finite fraction above -1 ({rc_fraction!r})")
    shifted = {**filter_, "f0_hz": filter_["f0_hz"] / (1 + rc_fraction)}
    turn = np.angle(filter_response(shifted, tone_hz)) - np.angle(filter_response(filter_, tone_hz))
    return float(wrap_degrees(math.degrees(turn)))


def temperature_coefficient(tc1, tc2, tnom_c, temp_c):
    """Fractional change per kelvin at temp_c of a value v0 (1 + tc1 dt + tc2 dt^2), dt = temp_c - tnom_c."""
    dt = temp_c - tnom_c
    scale = 1 + tc1 * dt + tc2 * dt * dt
    if not all(map(math.isfinite, (tc1, tc2, tnom_c, temp_c))) or scale <= 0:
        raise ModelError(f"no temperature coefficient from tc1 {tc1!r}, tc2 {tc2!r}, tnom {tnom_c!r} at {temp_c!r} C")
    return (tc1 + 2 * tc2 * dt) / scale


def placement_sensitivity(filter_, tone_hz, rc_per_kelvin, rc_step=1e-3):
    """The pair's error in degrees per rc_step of RC difference between the two filters, and per kelvin between
    the two channels, whose RC moves by rc_per_kelvin (the resistor's and the capacitor's coefficients summed)."""
    return {"per_rc_step_deg": rc_phase_error(filter_, tone_hz, rc_step),
            "per_kelvin_deg": rc_phase_error(filter_, tone_hz, rc_per_kelvin)}


# one channel's edge

def channel_code(channel, label, where="channel"):
    codes = channel["codes"]
    if label not in codes:
        raise ModelError(f"{where}.codes: no figures for code {label} (it holds {', '.join(codes)})")
    return codes[label]


def crossing(channel, amplitude, vref_shift, label, tone_hz, where="channel"):
    """Angle psi of the filter output's tone where f - vref rises through the trip, and the slope there.

    f - vref = offset + |H| A sin(psi) - (vref - vcm), so the trip is reached at sin(psi) = (trip - offset + shift) / (|H| A).
    """
    if amplitude <= 0:
        raise ModelError(f"the amplitude must be positive ({amplitude})")
    peak = abs(filter_response(channel["filter"], tone_hz)) * amplitude
    level = channel_code(channel, label, where)["trip_v"] - channel["offset_v"] + vref_shift
    if abs(level) >= peak:
        raise ModelError(f"{where}.codes.{label}: key 'trip_v' puts the trip {1e3 * level:.3f} mV from the tone's "
                         f"centre, beyond its peak of {1e3 * peak:.3f} mV, so the output never rises")
    psi = math.asin(level / peak)
    return psi, peak * 2 * math.pi * tone_hz * math.cos(psi)


def delay(channel, slope, label):
    """t_d = t0 + k / slope."""
    figures = channel_code(channel, label)
    return figures["t0_s"] + figures["k_v"] / slope


def edge_lag(channel, amplitude, vref_shift, label, tone_hz, where="channel"):
    """Phase in degrees by which a channel's rising edge trails its input tone.

    The tone sin(w t + phase) gives the filter output's tone at phase + arg H, whose angle psi marks the trip, so
    the edge falls at w t = psi - phase - arg H + w t_d and its phase is phase + arg H - psi - w t_d.
    """
    psi, slope = crossing(channel, amplitude, vref_shift, label, tone_hz, where)
    turn = np.angle(filter_response(channel["filter"], tone_hz))
    return math.degrees(psi - turn) + 360.0 * tone_hz * delay(channel, slope, label)


def pair_error(parameters, amplitude_sensing, amplitude_reference, codes, vref_shift=0.0):
    """The pair's signed error in degrees: measured minus true phase difference, sensing minus reference.

    codes maps each side to its label (code_label); vref_shift lifts the sensing threshold and lowers the
    reference one, as channel_pair.spice does. The error does not depend on the tones' phases.
    """
    tone_hz = parameters["tone_hz"]
    channels = parameters["channels"]
    where = parameters.get("file", "parameters")
    sensing = edge_lag(channels["sensing"], amplitude_sensing, vref_shift, codes["sensing"], tone_hz,
                       f"{where}: channels.sensing")
    reference = edge_lag(channels["reference"], amplitude_reference, -vref_shift, codes["reference"], tone_hz,
                         f"{where}: channels.reference")
    return float(wrap_degrees(reference - sensing))


# noise

def edge_jitter(parameters, side, amplitude, label, vref_shift=0.0):
    """Rms edge jitter in degrees: rms noise at the comparator input over the slope at the crossing."""
    channel = parameters["channels"][side]
    noise = channel["noise"]
    _, slope = crossing(channel, amplitude, vref_shift, label, parameters["tone_hz"],
                        f"{parameters.get('file', 'parameters')}: channels.{side}")
    rms_v = noise["density_v_per_rthz"] * math.sqrt(noise["band_hz"])
    return 360.0 * parameters["tone_hz"] * rms_v / slope


def noisy_record(parameters, amplitude, codes, cycles, average, seed):
    """Per-cycle signed errors of a record with each edge jittered, and the means of blocks of average cycles."""
    mean = pair_error(parameters, amplitude, amplitude, codes)
    spread = [edge_jitter(parameters, side, amplitude, codes[side]) for side in SIDES]
    generator = np.random.default_rng(seed)
    # a late sensing edge lowers the reading and a late reference edge raises it
    errors = mean - spread[0] * generator.standard_normal(cycles) + spread[1] * generator.standard_normal(cycles)
    readings = errors[: cycles // average * average].reshape(-1, average).mean(axis=1)
    return errors, readings


# trim search

def search_pick(trips_a, trips_b):
    """The well, code and sat flag that rtl/trim_search.sv ends on, for a die's rising trips against code.

    trips_a and trips_b hold the trip at codes 0 to 31 of each well, referred to where the search reads it (the
    output reads high where the trip is at or below zero); index 0 of both is the untrimmed trip. The search
    reads code 0 and steps up well A while the output reads low, or reads well B at its top fine code and then
    its middle one and steps down from wherever it stayed low, so it ends on the first code whose trip is at or
    below zero. Each read takes the rising trip, as if the output were low before it.
    """
    trips = {"a": checked_curve(trips_a, "a"), "b": checked_curve(trips_b, "b")}
    if trips["a"][0] != trips["b"][0]:
        raise ModelError("code 0 is the same on both wells, so the two curves must start alike")

    def high(well, code):
        return trips[well][code] <= 0

    if high("b", 31):
        return "b", 31, True
    if not high("a", 0):
        for code in range(1, CODES):
            if high("a", code):
                return "a", code, False
        return "a", 31, True
    top, middle = FINE_TOP, FINE_TOP // 2
    if high("b", top):
        start = 30
    elif high("b", middle):
        start = top - 1
    else:
        start = middle - 1
    for code in range(start, 0, -1):
        if high("b", code):
            return "b", code, False
    return "b", 0, False


def search_residual(trips_a, trips_b):
    """The trip left at the code the search picks, in the units of the curves."""
    well, code, _ = search_pick(trips_a, trips_b)
    return float((trips_a if well == "a" else trips_b)[code])


def checked_curve(trips, well):
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (CODES,) or not np.all(np.isfinite(trips)):
        raise ModelError(f"well {well} needs {CODES} finite trips, codes 0 to {CODES - 1}")
    return trips
