import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from stages import at_test, edited, report_codes, source, stage  # noqa: E402
from turnphase.measure import phase_error, read_columns  # noqa: E402
from turnphase.phase import wrap_degrees  # noqa: E402
from turnphase.split import crossing_phase, first_rise, fundamental, signed_error  # noqa: E402

SIDES = ("sensing", "reference")
LEVELS = (40, 100, 150)
RAMP_START = 2e-6

# the thresholds ramp only in the trip stage; a source that draws no mismatch keeps the sample
THRESHOLDS = {
    "vshift_sensing vref_sensing quiet_sensing {vref_shift}":
        "vshift_sensing vref_sensing quiet_sensing dc {vref_shift} pwl(0 {vref_shift+20m*ramp} 2u {vref_shift+20m*ramp} 15u {vref_shift-20m*ramp})",
    "vshift_reference vref_reference quiet_reference {-vref_shift}":
        "vshift_reference vref_reference quiet_reference dc {-vref_shift} pwl(0 {-vref_shift+20m*ramp} 2u {-vref_shift+20m*ramp} 15u {-vref_shift-20m*ramp})",
}


def ramped_pair():
    return edited("channel_pair.spice", THRESHOLDS, "ramp=0")


def trips(folder):
    """Each comparator's rising trip, filter output minus threshold in mV where its output rises."""
    columns = read_columns(folder / "ramp.dat")
    time = columns["time"]
    found = {}
    for side in SIDES:
        channel = "xsensing" if side == "sensing" else "xreference"
        out = columns[f"v(out_{side})"]
        late = time >= RAMP_START
        edge = first_rise(time[late], out[late], 0.5 * (out.max() + out.min()))
        difference = columns[f"v({channel}.f)"] - columns[f"v(vref_{side})"]
        found[side] = 1e3 * float(np.interp(edge, time, difference))
    return found


def shares(columns, trip):
    """Each channel's phase from the in pin to the output edge, split at the filter output's crossings."""
    time = columns["time"]
    split = {}
    for side in SIDES:
        channel = "xsensing" if side == "sensing" else "xreference"
        difference = columns[f"v({channel}.f)"] - columns[f"v(vref_{side})"]
        out = columns[f"v(out_{side})"]
        amplitude, filtered = fundamental(time, difference)
        _, tone = fundamental(time, columns[f"v(in_{side})"])
        zero = crossing_phase(time, difference, 0.0)
        at_trip = crossing_phase(time, difference, 1e-3 * trip[side])
        edge = crossing_phase(time, out, 0.5 * (out.max() + out.min()))
        split[side] = {"amplitude_mv": 1e3 * amplitude, "filter": float(wrap_degrees(filtered - tone)),
                       "offset": float(wrap_degrees(zero - filtered)), "trip": float(wrap_degrees(at_trip - zero)),
                       "delay": float(wrap_degrees(edge - at_trip))}
    return split


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = stage("search", "channel_pair.spice", at_test("phase_search.ctl"), {"conditions": 0}, logic="trim_pair")
    report_codes(found)
    held = {key: int(found[key]) for key in ("sel_sensing", "code_sensing", "sel_reference", "code_reference")}
    split = stage("split", ramped_pair(), source("breakdown.ctl"), held)

    bias = {side: split[f"bias_{side}_ua"] for side in SIDES}
    tail = {side: split[f"tail_{side}_ua"] for side in SIDES}
    print(f"* bias {bias['sensing']:.3f} and {bias['reference']:.3f} uA, tails {tail['sensing']:.2f} and {tail['reference']:.2f} uA")
    print(f"bias_difference_pct = {100 * (bias['sensing'] / bias['reference'] - 1):.3f}")
    print(f"comparator_bias_difference_pct = {100 * (split['comparator_sensing_ua'] / split['comparator_reference_ua'] - 1):.3f}")
    filter_ac = float(wrap_degrees(split["filter_sensing_deg"] - split["filter_reference_deg"]))
    print(f"filter_ac_deg = {filter_ac:.4f}")
    trip = trips(folder)
    for side in SIDES:
        offset = split[f"offset_{side}_mv"]
        print(f"* {side}: op-amp output offset {offset:.3f} mV, comparator rising trip {trip[side]:.3f} mV, "
              f"channel residual {offset - trip[side]:.3f} mV, filter {split[f'filter_{side}_deg']:.3f} deg, "
              f"gain {split[f'gain_{side}']:.4f}")

    for level in LEVELS:
        columns = read_columns(folder / f"tone_{level}.dat")
        error = signed_error(phase_error(columns))
        parts = shares(columns, trip)
        sensing, reference = parts["sensing"], parts["reference"]
        degrees = 180 / math.pi
        opamp = degrees * (split["offset_sensing_mv"] / sensing["amplitude_mv"]
                           - split["offset_reference_mv"] / reference["amplitude_mv"])
        residual = -degrees * (trip["sensing"] / sensing["amplitude_mv"] - trip["reference"] / reference["amplitude_mv"])
        delay = float(wrap_degrees(sensing["delay"] - reference["delay"]))
        total = filter_ac + opamp + residual + delay
        print(f"* {level} mVpk: filter outputs {sensing['amplitude_mv']:.1f} and {reference['amplitude_mv']:.1f} mVpk, "
              f"comparator delays {-sensing['delay'] / 0.36:.2f} and {-reference['delay'] / 0.36:.2f} ns")
        pair = {name: float(wrap_degrees(sensing[name] - reference[name])) for name in ("filter", "offset", "trip")}
        print(f"* {level} mVpk transient shares: filter {pair['filter']:.4f}, offset {pair['offset']:.4f}, "
              f"trip {pair['trip']:.4f}, delay {delay:.4f} deg")
        print(f"opamp_{level}_deg = {opamp:.4f}")
        print(f"delay_{level}_deg = {delay:.4f}")
        print(f"residual_{level}_deg = {residual:.4f}")
        print(f"sum_{level}_deg = {total:.4f}")
        print(f"signed_err_{level}_deg = {error:.4f}")
        if level == 100:
            print(f"err_deg = {abs(error):.4f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
