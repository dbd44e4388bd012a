import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from stages import stage, trim_trips  # noqa: E402

CODES = range(32)
WELLS = ("a", "b")
PLACES = ("test", "corner")
PINS = ("sel", "b4", "b3", "b2", "b1", "b0")
# trips are ramped at the nodes and interpolated against well voltage between them, and the check codes are
# ramped too, to be compared with the interpolation
NODES = (5, 11, 17, 22, 26, 28, 30, 31)
CHECKS = (3, 14, 24, 29)
TREE_CHECKS = (1, 13, 26, 31)
SLOPES_V_PER_US = (0.3, 0.6, 1.2, 2.5, 5.0)
FREQUENCIES = "dec 50 100k 10meg"
FINE_CODES = 26

LOW = -0.1
RAMP = 3e-6 / 1e-9
TAIL = 10 * RAMP
RESET_S = 0.5e-6
FIRST_RESET_S = 0.7e-6
# a rise this soon after the window opens may come from a trip below the window
EARLY_S = 100e-9
# the shift against well voltage bends like (1 + c) x / (1 + c x) of x = boost over full boost, c fitted on a
# typical die; it only places the ramp windows, and a trip outside its window is ramped again wider
BEND = 0.43
WINDOW_V = 0.6e-3
WINDOW_SHARE = 0.1
TAIL_V = 3e-3
TAIL_SHARE = 0.25
# delay ramps start below the slow trip and wait there first, as in the comparator's own bench
DELAY_BELOW_V = 20e-3
DELAY_ABOVE_V = 60e-3
DELAY_WAIT_S = 0.3e-6
DELAY_AFTER_S = 0.1e-6
# the trips' transients need a tighter time-step control than the trim bench's, which moves a trip by up to
# 0.12 mV at the comparator between otherwise equal slots
ACCURACY = ["option trtol=1"]


def pins(sel, code):
    return {"sel": sel, **{f"b{bit}": (code >> bit) & 1 for bit in range(5)}}


def conditions(place):
    """Parameters, temperature and core supply of the test condition or the corner."""
    if place == "test":
        return {"conditions": 0}, 27.0, 1.8
    return {"conditions": 1}, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def channel(extra):
    return (ROOT / "benches" / "curves_channel.spice").read_text().split("\n") + extra


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + ")"


class Slots:
    """Threshold and code pins of one transient. Each slot resets the output low on its code and then ramps
    u = vcm - vref up through a window, slowly where the trip is expected and faster beyond."""

    def __init__(self, high):
        self.high = high
        # u starts low so that every operating point finds the comparator latched low; balanced at u = 0 it can
        # settle part way into regeneration, where its input loads the filter
        self.points = [(0.0, LOW)]
        self.codes = []
        self.time = 0.3e-6
        self.slots = []

    def add(self, name, sel, code, low, high, beyond=None, slope=RAMP, wait=0.0, after=0.0):
        start = self.time
        reset = FIRST_RESET_S if not self.slots else RESET_S
        self.codes.append((start, sel, code))
        if self.slots:
            self.points.append((start + 1e-9, LOW))
        opened = start + reset
        ramp = opened + wait
        slow = ramp + (high - low) / slope
        self.points += [(opened - 1e-9, LOW), (opened, low)]
        if wait:
            self.points.append((ramp, low))
        self.points.append((slow, high))
        stop = slow
        if beyond is not None:
            stop = slow + (beyond - high) / TAIL
            self.points.append((stop, beyond))
        if after:
            stop = slow + after
            self.points.append((stop, high))
        self.slots.append({"name": name, "sel": sel, "code": code, "low": low, "high": high, "slope": slope,
                           "opened": opened, "ramp": ramp, "slow": slow, "stop": stop})
        self.time = stop

    def netlist(self):
        lines = [f"vramp vcm vref_pin {pwl(self.points)}"]
        for pin in PINS:
            points = []
            for start, sel, code in self.codes:
                value = pins(sel, code)[pin] * self.high
                if not points:
                    points.append((0.0, value))
                elif value != points[-1][1]:
                    points += [(start, points[-1][1]), (start + 1e-9, value)]
            lines.append(f"vfuse_{pin} fuse_{pin} 0 {pwl(points)}")
        return lines

    def control(self):
        lines = ["save v(vcm) v(vref) v(out)", f"tran 40n {self.time + 0.05e-6:.9g}"]
        for slot in self.slots:
            name = slot["name"]
            lines += [f"meas tran rise_{name} when v(out)={self.high / 2:.6g} rise=1 from={slot['opened']:.9g} to={slot['stop']:.9g}",
                      f"meas tran vcm_{name} find v(vcm) at=rise_{name}",
                      f"meas tran vref_{name} find v(vref) at=rise_{name}",
                      f"let found = 1e3*(vcm_{name} - vref_{name})",
                      f'echo "trip_{name}_cmv = $&found"',
                      f'echo "rise_{name}_s = $&rise_{name}"']
        return lines


def well_voltages():
    """Each well's boost over vdd at every code, at test and at the corner, from operating points.

    The selected well draws no current at DC, so it sits at its tap. One operating point gives the taps, and a
    few more with the tree switched to each well check that the well follows its tap."""
    sources = [f"vramp vcm vref_pin {LOW}"] + [f"vfuse_{pin} fuse_{pin} 0 0" for pin in PINS]
    control = []
    for place in PLACES:
        _, temperature, high = conditions(place)
        if place == "corner":
            control += ["alterparam conditions=1", "reset"]
        control += [f"option temp={temperature:g}", "op"]
        for code in CODES[1:]:
            control += [f"let boost = v(xchannel.t{code}) - v(vdd)", f'echo "tap_{code}_{place}_v = $&boost"']
        for well in WELLS:
            for code in TREE_CHECKS:
                for pin, level in pins(int(well == "b"), code).items():
                    control.append(f"alter vfuse_{pin} dc = {level * high:g}")
                control += ["op", f"let boost = v(xchannel.well{well}) - v(vdd)",
                            f'echo "well_{well}_{code}_{place}_v = $&boost"']
    found = stage("wells", channel(sources), control)
    boosts, tree = {}, 0.0
    for place in PLACES:
        boosts[place] = np.array([0.0] + [found[f"tap_{code}_{place}_v"] for code in CODES[1:]])
        for well in WELLS:
            for code in TREE_CHECKS:
                tree = max(tree, abs(found[f"well_{well}_{code}_{place}_v"] - boosts[place][code]))
    return boosts, tree


def expected_shift(boost, full):
    x = boost / boost[31]
    return full * (1 + BEND) * x / (1 + BEND * x)


def trip_windows(requests, zero, boost, full, widen=1.0):
    """Windows of u for (well, code) requests around the expected trips, all in volts at the comparator."""
    windows = []
    for well, code in requests:
        centre = zero + (expected_shift(boost, full[well])[code] if code else 0.0)
        half = widen * (WINDOW_V + WINDOW_SHARE * abs(centre - zero))
        tail = widen * (TAIL_V + TAIL_SHARE * abs(centre - zero))
        windows.append((well, code, centre - half, centre + half, centre + half + tail))
    return windows


def ramp_trips(name, place, windows, delay_zero=None, before=()):
    """Rising trips at the comparator (vcm - vref at the output's rise, mV) through the given windows, and with
    delay_zero, the trip at code 0 in volts, the delay ramps at code 0 after them.

    Returns the trips that fell in the slow part of their windows, the requests that did not, and the slots with
    their output rises."""
    parameters, temperature, high = conditions(place)
    slots = Slots(high)
    for index, (well, code, low, top, beyond) in enumerate(windows):
        slots.add(f"{well}{code}", int(well == "b"), code, low, top, beyond)
        # the delay ramps follow code 0 at once, before any well has been boosted
        if index == 0 and delay_zero is not None:
            for number, slope in enumerate(SLOPES_V_PER_US):
                slots.add(f"delay{number}", 0, 0, delay_zero - DELAY_BELOW_V, delay_zero + DELAY_ABOVE_V, slope=slope * 1e6,
                          wait=DELAY_WAIT_S, after=DELAY_AFTER_S)
    found = stage(name, channel(slots.netlist()), [f"option temp={temperature:g}", *ACCURACY, *before, *slots.control()],
                  parameters)
    trips, missed, rises = {}, [], {}
    for slot in slots.slots:
        label = slot["name"]
        if f"rise_{label}_s" not in found or f"trip_{label}_cmv" not in found:
            sys.exit(f"error: stage {name} printed no rise for {label}; see {name}.log")
        rises[label] = found[f"rise_{label}_s"]
        if label.startswith("delay"):
            continue
        if rises[label] < slot["opened"] + EARLY_S or rises[label] > slot["slow"]:
            missed.append((label[0], slot["code"]))
        else:
            trips[(label[0], slot["code"])] = found[f"trip_{label}_cmv"]
    return trips, missed, {"slots": slots.slots, "rises": rises, "found": found}


def delays(run, zero):
    """Delay from u crossing the slow trip at code 0 to the output's rise, at each slope, in ns."""
    found = []
    for index, slope in enumerate(SLOPES_V_PER_US):
        slot = next(item for item in run["slots"] if item["name"] == f"delay{index}")
        crossing = slot["ramp"] + (zero - slot["low"]) / slot["slope"]
        found.append((slope, 1e9 * (run["rises"][f"delay{index}"] - crossing)))
    return found


def measured_trips(name, place, requests, zero, boost, full, **delay):
    """Trips of the requested codes, ramped again through wider windows where a first window missed."""
    trips, missed, run = ramp_trips(name, place, trip_windows(requests, zero, boost, full), **delay)
    if missed:
        print(f"* {place}: trips outside their first windows at {', '.join(f'{w}/{c}' for w, c in missed)}, ramped again")
        again, still, _ = ramp_trips(f"{name}_again", place, trip_windows(missed, zero, boost, full, widen=4.0))
        if still:
            sys.exit(f"error: trips outside even the wider windows at {still}; see {name}_again.log")
        trips.update(again)
    return trips, run


def pchip(x, y, at):
    """Monotone cubic interpolation through (x, y), x increasing."""
    x, y, at = (np.asarray(v, dtype=float) for v in (x, y, at))
    step = np.diff(x)
    slope = np.diff(y) / step
    derivative = np.zeros_like(y)
    for index in range(1, len(x) - 1):
        left, right = slope[index - 1], slope[index]
        if left * right > 0:
            weight_left, weight_right = 2 * step[index] + step[index - 1], step[index] + 2 * step[index - 1]
            derivative[index] = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    for end, first, second in ((0, 0, 1), (-1, -1, -2)):
        value = ((2 * step[first] + step[second]) * slope[first] - step[first] * slope[second]) / (step[first] + step[second])
        if np.sign(value) != np.sign(slope[first]):
            value = 0.0
        elif np.sign(slope[first]) != np.sign(slope[second]) and abs(value) > abs(3 * slope[first]):
            value = 3 * slope[first]
        derivative[end] = value
    index = np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2)
    h = step[index]
    t = (at - x[index]) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[index] + (t ** 3 - 2 * t ** 2 + t) * h * derivative[index]
            + (-2 * t ** 3 + 3 * t ** 2) * y[index + 1] + (t ** 3 - t ** 2) * h * derivative[index + 1])


def shift_curve(trips, well, boost, codes):
    """Shift at the comparator against code on one well, from the trips at the given codes, interpolated in boost."""
    ramped = sorted(codes)
    shifts = [trips[(well if code else "a", code)] - trips[("a", 0)] for code in ramped]
    return pchip(boost[ramped], shifts, boost)


def filter_response(folder):
    lines = (folder / "filter.dat").read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 40 or any(len(row) != 3 for row in rows):
        sys.exit(f"error: {folder / 'filter.dat'} is not the filter's .ac")
    return [[float(value) for value in row] for row in rows]


def centre(response):
    """Centre of the inverting band-pass, where its response crosses the negative real axis, and the gain there."""
    response = np.array(response)
    hertz, real, imaginary = response.T
    for index in range(len(hertz) - 1):
        if real[index] < 0 and imaginary[index] * imaginary[index + 1] <= 0 and imaginary[index] != imaginary[index + 1]:
            share = imaginary[index] / (imaginary[index] - imaginary[index + 1])
            found = np.exp(np.log(hertz[index]) + share * np.log(hertz[index + 1] / hertz[index]))
            magnitude = np.hypot(real, imaginary)
            return float(found), float(magnitude[index] + share * (magnitude[index + 1] - magnitude[index]))
    sys.exit("error: the filter's response never crosses the negative real axis")


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    boosts, tree = well_voltages()
    trim = trim_trips({"held_sel": 0, "held_code": 0})
    requests = [("a", 0)] + [(well, code) for well in WELLS for code in sorted(NODES + CHECKS)]
    result = {}
    curves = {}
    checks = []
    for place in PLACES:
        gain = trim[f"gain_{place}"]
        zero = 1e-3 * trim[f"trip_zero_{place}_cmv"]
        full = {well: 1e-3 * (trim[f"trip_{well}_{place}_cmv"] - trim[f"trip_zero_{place}_cmv"]) for well in WELLS}
        extra = {"before": ["ac lin 1 1meg 1meg", "let gain = mag(v(xchannel.f)/v(in))", 'echo "gain_latched = $&gain"']}
        if place == "corner":
            response = [f"ac {FREQUENCIES}", "let response = v(xchannel.f)/v(in)", "let re = real(response)",
                        "let im = imag(response)", "wrdata filter.dat re im"]
            extra = {"delay_zero": zero, "before": extra["before"] + response}
        trips, run = measured_trips(f"shifts_{place}", place, requests, zero, boosts[place], full, **extra)
        result[f"gain_latched_{place}"] = run["found"]["gain_latched"]
        result[f"offset_{place}_mv"] = trim[f"trip_zero_{place}_cmv"] / gain
        result[f"gain_{place}"] = gain
        result[f"zero_difference_{place}_cmv"] = trips[("a", 0)] - trim[f"trip_zero_{place}_cmv"]
        for well in WELLS:
            nodes = (0,) + NODES
            coarse = shift_curve(trips, well, boosts[place], nodes)
            for code in CHECKS:
                direct = trips[(well, code)] - trips[("a", 0)]
                checks.append((place, well, code, direct, coarse[code]))
            curves[(place, well)] = shift_curve(trips, well, boosts[place], nodes + CHECKS)
            result[f"shift_{well}_{place}_mv"] = [float(value) / gain for value in curves[(place, well)]]
        if place == "corner":
            result["delay_ns"] = delays(run, trips[("a", 0)] * 1e-3)
            result["filter"] = filter_response(folder)
    result["boost_v"] = {place: boosts[place].tolist() for place in PLACES}

    # figures
    print(f"* wells follow their taps within {1e3 * tree:.3f} mV at the codes {TREE_CHECKS}")
    print(f"tree_error_mv = {1e3 * tree:.4f}")
    for place in PLACES:
        print(f"gain_{place} = {result[f'gain_{place}']:.4f}")
        print(f"offset_{place}_mv = {result[f'offset_{place}_mv']:.4f}")
        suffix = "" if place == "test" else "_corner"
        for well in WELLS:
            print(f"shift_{well}_31{suffix}_mv = {result[f'shift_{well}_{place}_mv'][31]:.4f}")
        print(f"zero_difference_{place}_cmv = {result[f'zero_difference_{place}_cmv']:.4f}")
        # the offsets follow the trim bench's gain, shown here against one taken with the comparator latched
        print(f"gain_difference_{place}_pct = {100 * (result[f'gain_{place}'] / result[f'gain_latched_{place}'] - 1):.3f}")
    steps = {key: np.diff(curve) * (1 if key[1] == "b" else -1) for key, curve in curves.items()}
    for place in PLACES:
        fine = np.concatenate([step[:FINE_CODES] for (where, _), step in steps.items() if where == place])
        print(f"step_fine_max_{place}_cmv = {fine.max():.4f}")
        print(f"step_fine_min_{place}_cmv = {fine.min():.4f}")
        print(f"step_fine_max_{place}_mv = {fine.max() / result[f'gain_{place}']:.4f}")
    largest = max(float((step / result[f'gain_{place}']).max()) for (place, _), step in steps.items())
    print(f"step_max_mv = {largest:.4f}")
    print(f"nonmonotonic_steps = {int(sum((step <= 0).sum() for step in steps.values()))}")
    for place, well, code, direct, coarse in checks:
        print(f"* {place} {well}/{code}: ramped {direct:.4f} mV, interpolated {coarse:.4f} mV at the comparator")
    print(f"interpolation_error_fine_cmv = {max(abs(d - c) for _, _, code, d, c in checks if code <= FINE_CODES):.4f}")
    print(f"interpolation_error_cmv = {max(abs(d - c) for *_, d, c in checks):.4f}")
    least = min(min(abs(result[f'shift_{well}_{place}_mv'][31]) for well in WELLS) for place in PLACES)
    print(f"shift_full_least_mv = {least:.4f}")
    for slope, delay in result["delay_ns"]:
        print(f"delay_{str(slope).replace('.', 'p')}_ns = {delay:.4f}")
    hertz, gain = centre(result["filter"])
    print(f"filter_centre_khz = {1e-3 * hertz:.2f}")
    print(f"filter_gain_centre = {gain:.4f}")

    result["sample"] = int(os.environ.get("SIGNOFF_SEED", "0"))
    result["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    (folder / "curves.json").write_text(json.dumps(result, indent=1))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_time_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


KEYS = ("offset_test_mv", "offset_corner_mv", "shift_a_test_mv", "shift_b_test_mv", "shift_a_corner_mv",
        "shift_b_corner_mv", "delay_ns", "filter")


def collect(out, target, corners, samples, command):
    """Gathers every run's curves.json of one signoff sim into one file, and fails on a missing run or key."""
    gathered = {}
    for corner in corners:
        runs = []
        for sample in range(1, samples + 1):
            path = Path(out) / "spec" / "curves" / f"{corner}_sample_{sample}" / "curves.json"
            if not path.exists():
                sys.exit(f"error: {path} is missing; the run failed or has not been made")
            found = json.loads(path.read_text())
            missing = [key for key in KEYS if key not in found]
            if missing:
                sys.exit(f"error: {path} has no {', '.join(missing)}")
            for key in KEYS[2:6]:
                if len(found[key]) != 32 or found[key][0] != 0:
                    sys.exit(f"error: {path}: {key} does not hold 32 codes from a zero at code 0")
            if len(found["delay_ns"]) != len(SLOPES_V_PER_US) or len(found["filter"]) < 40:
                sys.exit(f"error: {path}: the delays or the filter's response are short")
            runs.append({"sample": sample, **{key: found[key] for key in KEYS}})
        gathered[corner] = runs
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(json.dumps({"run": command, "corners": gathered}))
    print(f"wrote {target}: {', '.join(f'{corner} {len(runs)}' for corner, runs in gathered.items())} samples")


if __name__ == "__main__":
    if sys.argv[1:2] == ["collect"]:
        if len(sys.argv) != 7:
            sys.exit("usage: curves.py collect SIM_OUT TARGET CORNERS SAMPLES COMMAND")
        collect(sys.argv[2], sys.argv[3], sys.argv[4].split(","), int(sys.argv[5]), sys.argv[6])
    else:
        main()
