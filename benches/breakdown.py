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


# each current the breakdown reads (the bias's pmos diode, the op-amp's tail, the comparator's bias input and
# the diode that its tails mirror) by the cell, its place in a channel and the device's drain, gate, source
# and body
PROBES = {
    "bias": ("tp_bias", "xbias", ("vbp", "vbp", "vdd", "vdd")),
    "tail": ("tp_opamp", "xfilter.xamp", ("tail", "reference", "vss", "vss")),
    "comparator": ("tp_comparator", "xcomparator", ("bias_p", "vbn", "vss", "vss")),
    "comparator_tail": ("tp_comparator", "xcomparator", ("bias_l", "bias_l", "vss", "vss")),
}


def device(netlist, cell, nets):
    """The name and model of the one transistor of cell on these nets, drain and source either way.

    An extraction flattens and renumbers a cell's devices, so a device is found by its nets, which both the
    schematic and the extraction name alike.
    """
    drain, gate, source, body = nets
    found, inside = [], False
    for line in netlist.split("\n"):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1] == cell
        elif tokens[0].lower().startswith(".ends"):
            inside = False
        elif inside and tokens[0][0] in "xX":
            model = next((token for token in tokens if "fet" in token and "sky130_fd_pr__" in token), None)
            terminals = [token.lower() for token in tokens[1:5]]
            if model and terminals[1:4:2] == [gate, body] and {terminals[0], terminals[2]} == {drain, source}:
                found.append((tokens[0].lower(), model))
    if len(found) != 1:
        sys.exit(f"error: {len(found)} devices of {cell} on drain {drain}, gate {gate}, source {source} and body {body}")
    return found[0]


def probes(netlist):
    """The control lines that name each channel's probed currents for benches/breakdown.ctl."""
    lines = []
    for name, (cell, place, nets) in PROBES.items():
        instance, model = device(netlist, cell, nets)
        for side in SIDES:
            lines.append(f"set {name}_{side} = @m.x{side}.{place}.{instance}.m{model}[id]")
    return lines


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


def operating_point(name):
    """Stop where the stage's operating point failed, since ngspice then takes one from a transient, which has
    left a pair's op-amp tails near 1 uA in place of 45 uA."""
    if "Transient op started" in (Path(os.environ["SIGNOFF_DIR"]) / f"{name}.log").read_text():
        sys.exit(f"error: the operating point of stage {name} failed; see {name}.log")


def currents_and_filters(split):
    """Each pair's bias, tail and comparator currents and the filters' phase difference at 1 MHz."""
    bias = {side: split[f"bias_{side}_ua"] for side in SIDES}
    tail = {side: split[f"tail_{side}_ua"] for side in SIDES}
    print(f"* bias {bias['sensing']:.3f} and {bias['reference']:.3f} uA, tails {tail['sensing']:.2f} and {tail['reference']:.2f} uA")
    print(f"bias_difference_pct = {100 * (bias['sensing'] / bias['reference'] - 1):.3f}")
    print(f"tail_difference_pct = {100 * (tail['sensing'] / tail['reference'] - 1):.3f}")
    print(f"comparator_bias_difference_pct = {100 * (split['comparator_sensing_ua'] / split['comparator_reference_ua'] - 1):.3f}")
    print(f"comparator_tail_difference_pct = "
          f"{100 * (split['comparator_tail_sensing_ua'] / split['comparator_tail_reference_ua'] - 1):.3f}")
    filter_ac = float(wrap_degrees(split["filter_sensing_deg"] - split["filter_reference_deg"]))
    print(f"filter_ac_deg = {filter_ac:.4f}")
    return filter_ac


def filters():
    """The filters' share and the op-amp offsets' share at 100 mVpk from one operating point and one .ac, codes at
    0 and tones off, for many dies at little cost. The offsets' share takes each filter output's amplitude as the
    .ac gain times 100 mV. It is the share before trim, which the search then cancels in the most part, so only
    the full breakdown gives what remains of it."""
    started = time.monotonic()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    split = stage("filters", "channel_pair.spice", probes(netlist) + source("breakdown_op.ctl"))
    operating_point("filters")
    filter_ac = currents_and_filters(split)
    opamp = 180 / math.pi * (split["offset_sensing_mv"] / (100 * split["gain_sensing"])
                             - split["offset_reference_mv"] / (100 * split["gain_reference"]))
    print(f"opamp_100_deg = {opamp:.4f}")
    print(f"filter_deg = {abs(filter_ac):.4f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = stage("search", "channel_pair.spice", at_test("phase_search.ctl"), {"conditions": 0}, logic="trim_pair")
    report_codes(found)
    held = {key: int(found[key]) for key in ("sel_sensing", "code_sensing", "sel_reference", "code_reference")}
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    split = stage("split", ramped_pair(), probes(netlist) + source("breakdown.ctl"), held)
    operating_point("split")

    filter_ac = currents_and_filters(split)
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
    filters() if sys.argv[1:] == ["filters"] else main()
