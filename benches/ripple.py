import os
import sys
import time
from pathlib import Path

import numpy as np

from stages import ROOT, at_test, report_codes, report_search, stage
from turnphase.measure import TONE_HZ, phase_error, read_columns
from turnphase.phase import tone_phase, wrap_degrees

ANGLES = (-90, -45, 0, 45, 90)
WINDOW = "tran 5n 11u 6u"


def ripple():
    """The ripple of the run's conditions (volts peak and degrees), 0 where a row gives none."""
    given = {name: os.environ.get(f"SIGNOFF_{name.upper()}", "0") for name in ("ripple_vcm", "ripple_vdd", "ripple_phase", "lead_us")}
    try:
        return {name: float(value) for name, value in given.items()}
    except ValueError:
        sys.exit(f"error: a ripple condition is not a number: {given}")


def steps_control(lead_us, nodes):
    """phase_steps.ctl with each step's window moved lead_us later, and the ripple's nodes saved beside the tones.

    A step with a lead-in is saved from its start, so that the slow nodes can be seen settling; its window is
    cut out of the record before it is measured.
    """
    text = (ROOT / "benches" / "phase_steps.ctl").read_text()
    if text.count(WINDOW) != 1 or text.count("wrdata step_{$angle}.dat") != 1:
        sys.exit(f"error: phase_steps.ctl no longer holds '{WINDOW}' and one wrdata line")
    if lead_us:
        text = text.replace(WINDOW, f"tran 5n {lead_us + 11:g}u 0")
    extra = " ".join(f"v({node})" for node in nodes)
    if text.count("v(trim_sensing) v(trim_reference)\n") != 2:
        sys.exit("error: phase_steps.ctl no longer saves and writes the trim pins last")
    text = text.replace("v(trim_sensing) v(trim_reference)\n", f"v(trim_sensing) v(trim_reference) {extra}\n")
    return text.split("\n")


def probes():
    """The ripple's path: vcm and vdd at the pins, each filter's output and each comparator's threshold, and the
    filtered mid-rail where the design has one."""
    nodes = ["vcm", "vdd", "xsensing.f", "xreference.f", "vref_sensing", "vref_reference"]
    if "quiet_sensing" in (ROOT / "benches" / "channel_pair.spice").read_text():
        nodes += ["quiet_sensing", "quiet_reference", "xsensing.reference", "xreference.reference"]
    return nodes


def window(columns, lead_us):
    """The columns inside the step's measuring window, 6 to 11 us after the lead-in."""
    if not lead_us:
        return columns
    inside = columns["time"] >= (lead_us + 6) * 1e-6 * (1 - 1e-12)
    if np.count_nonzero(inside) < 100:
        raise SystemExit(f"error: the record holds no window after a {lead_us:g} us lead-in")
    return {name: values[inside] for name, values in columns.items()}


def report_ripple(columns, node):
    """Amplitude and phase of the ripple at a pin, against the reference channel's tone at its input."""
    time_s = columns["time"]
    cycles = int(np.floor((time_s[-1] - time_s[0]) * TONE_HZ * (1 + 1e-9)))
    amplitude, phase = tone_phase(time_s, columns[f"v({node})"], TONE_HZ, time_s[0], cycles)
    _, reference = tone_phase(time_s, columns["v(in_reference)"], TONE_HZ, time_s[0], cycles)
    print(f"ripple_{node}_mvpk = {1e3 * amplitude:.4f}")
    print(f"ripple_{node}_deg = {float(wrap_degrees(phase - reference)):.2f}")


def report_step(path, lead_us, conditions):
    columns = window(read_columns(path), lead_us)
    result = phase_error(columns)
    signed = float(wrap_degrees(result["measured_deg"] - result["true_deg"]))
    print(f"* {path.stem}: true {result['true_deg']:.3f} deg, measured {result['measured_deg']:.3f} deg, "
          f"sensing {result['sensing_mvpk']:.1f} mVpk, reference {result['reference_mvpk']:.1f} mVpk")
    print(f"err_deg = {result['err_deg']:.4f}")
    print(f"err_signed_deg = {signed:.4f}")
    if conditions["ripple_vcm"]:
        report_ripple(columns, "vcm")
    if conditions["ripple_vdd"]:
        report_ripple(columns, "vdd")


def main():
    started = time.monotonic()
    conditions = ripple()
    swapped = float(os.environ.get("SIGNOFF_SWAP", "0")) > 0.5
    target_sensing, target_reference = (0.15, 0.04) if swapped else (0.04, 0.15)
    if conditions["lead_us"] < 0 or conditions["lead_us"] != round(conditions["lead_us"]):
        sys.exit("error: the lead-in is a whole number of microseconds, so that the tones keep their phase")
    lead_us = int(conditions["lead_us"])
    applied = {name: conditions[name] for name in ("ripple_vcm", "ripple_vdd", "ripple_phase")}
    print(f"* ripple {1e3 * applied['ripple_vcm']:g} mVpk on vcm, {1e3 * applied['ripple_vdd']:g} mVpk on vdd, "
          f"{applied['ripple_phase']:g} deg, lead-in {lead_us} us")

    # search at the test condition, quiet as at the tester
    found = stage("search", "channel_pair.spice", at_test("phase_search.ctl"), {"conditions": 0}, logic="trim_pair")
    report_search(found, 40.0)
    report_codes(found)
    held = {key: int(found[key]) for key in ("sel_sensing", "code_sensing", "sel_reference", "code_reference")}

    # steps at the corner with the ripple on
    # the ripple goes in as the deck's last .param lines, since the pair's own defaults follow the header's
    stage("steps", "channel_pair.spice", [f"set target_sensing = {target_sensing}", f"set target_reference = {target_reference}",
                                          *steps_control(lead_us, probes())], {**held, **applied})
    for angle in ANGLES:
        report_step(Path(os.environ["SIGNOFF_DIR"]) / f"step_{angle}.dat", lead_us, conditions)
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
