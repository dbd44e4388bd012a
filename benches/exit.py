import os
import sys
import time
from pathlib import Path

import numpy as np

from stages import held_edges, stage
from turnphase.edges import last_fall_through_half, rising_edges
from turnphase.measure import TONE_HZ, read_columns
from turnphase.phase import edge_phase, tone_phase, wrap_degrees

EXIT_S = 15e-6
AFTER_S = 45e-6
TONE_V = 0.04
WINDOW_CYCLES = 10
# a window is settled once its phase error and every later one's stay this close to the last window's
SETTLED_DEG = 0.05
NODES = ("v(in)", "v(out)", "v(trim)", "v(xchannel.x)", "v(xchannel.xfilter.xnetwork.a)", "v(xchannel.f)",
         "v(xchannel.closed)")

# the sensor's state at t = 0 for a tone of TONE_V at the in pin, from an .ac at 1 mhz with trim low
STEADY_STATE = [
    "ac lin 1 1meg 1meg",
    f"let scale = {TONE_V}/mag(v(in))",
    "let angle = -ph(v(in))",
    "let angle_deg = 180*angle/pi",
    "let motion = scale*mag(v(xsensor.motion_c))*sin(angle + ph(v(xsensor.motion_c)))",
    "let drive = scale*mag(v(drive))*sin(angle + ph(v(drive)))",
    "let port = scale*mag(v(in))*sin(angle + ph(v(in)))",
    "let current = scale*mag(i(l.xsensor.lmotion))*sin(angle + ph(i(l.xsensor.lmotion)))",
    "let across = v(xsensor.motion_a) - v(xsensor.motion_c)",
    "let inductor = scale*mag(across)*sin(angle + ph(across))",
    "alterparam generator=$&scale",
    "alterparam phase=$&angle_deg",
    "alterparam motion=$&motion",
    "alterparam drive=$&drive",
    "alterparam port=$&port",
    "alterparam current=$&current",
    "alterparam inductor=$&inductor",
    "reset",
]


def run(name, tone):
    vectors = " ".join(NODES)
    control = (STEADY_STATE if tone else []) + [f"save {vectors}", f"tran 5n {EXIT_S + AFTER_S:.6g}", f"wrdata {name}.dat {vectors}"]
    stage(name, "exit_channel.spice", control, {"exit_at": f"{EXIT_S:.6g}"})
    return read_columns(Path(os.environ["SIGNOFF_DIR"]) / f"{name}.dat")


def closing(columns):
    """The moment the series switch's gate rises through half the supply after the exit."""
    time, gate = columns["time"], columns["v(xchannel.closed)"]
    after = np.nonzero((time > EXIT_S) & (gate > 0.5 * np.max(gate)))[0]
    if after.size == 0:
        sys.exit("error: the series switch never closed after the exit")
    return float(time[after[0]])


def edges_before_close(columns, close):
    """Edges of out, rising or falling, after trim's fall and before the series switch closes."""
    fall = last_fall_through_half(columns["time"], columns["v(trim)"])
    return (fall, *held_edges(columns["time"], columns["v(out)"], fall, close))


def windows(columns):
    """(start after the exit, amplitude at in, phase of out's rising edges against in's tone) for ten-cycle
    windows stepped by 0.5 us."""
    time = columns["time"]
    found = []
    for offset in np.arange(0.0, AFTER_S - WINDOW_CYCLES / TONE_HZ + 1e-9, 0.5e-6):
        start = EXIT_S + offset
        amplitude, tone = tone_phase(time, columns["v(in)"], TONE_HZ, start, WINDOW_CYCLES)
        edges = rising_edges(time, columns["v(out)"], 0.5 * np.max(columns["v(out)"]), start=start,
                             stop=start + WINDOW_CYCLES / TONE_HZ)
        error = float(wrap_degrees(edge_phase(edges, TONE_HZ) - tone)) if edges.size >= WINDOW_CYCLES - 1 else np.nan
        found.append((offset, amplitude, error))
    return found


def settled_after(found):
    """The first window start after which every window's error stays within SETTLED_DEG of the last one's."""
    last = found[-1][2]
    if not np.isfinite(last):
        sys.exit("error: the last window has no rising edge in each cycle")
    outside = [offset for offset, _, error in found if not (abs(error - last) <= SETTLED_DEG)]
    if outside and outside[-1] > found[-1][0] - 5e-6:
        sys.exit("error: the phase was still moving 5 us before the last window")
    return (outside[-1] + 0.5e-6) if outside else 0.0


def report_hold(label, columns, close):
    fall, rises, falls = edges_before_close(columns, close)
    print(f"* {label}: out rises {rises} and falls {falls} times in the {1e6 * (close - fall):.2f} us from trim's fall "
          f"to the switch closing")
    print(f"edges_before_close = {rises + falls}")


def main():
    started = time.monotonic()
    quiet = run("tone_off", False)
    close = closing(quiet)
    print(f"close_delay_us = {1e6 * (close - EXIT_S):.2f}")
    after = (quiet["time"] > close + 1e-6) & (quiet["time"] < close + 11e-6)
    print(f"ring_off_mv = {1e3 * np.max(np.abs(quiet['v(in)'][after])):.4f}")
    toggles = rising_edges(quiet["time"], quiet["v(out)"], 0.5 * np.max(quiet["v(out)"]), start=close)
    print(f"* out rises {toggles.size} times after the switch closes with the tone off")
    report_hold("tone off", quiet, close)

    tone = run("tone_on", True)
    report_hold("tone on", tone, closing(tone))
    found = windows(tone)
    last = found[-1]
    print(f"* tone on, settled window at {1e6 * (EXIT_S + last[0]):.1f} us: {1e3 * last[1]:.2f} mVpk, phase {last[2]:.3f} deg")
    for offset, amplitude, error in found[::4]:
        print(f"* window {1e6 * offset:4.1f} us after the exit: {1e3 * amplitude:.2f} mVpk, {error - last[2]:+.3f} deg")
    print(f"settled_us = {1e6 * settled_after(found):.1f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


def plot(target, folders):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(4, 1, figsize=(10, 11), sharex=True)
    for folder in folders:
        label = Path(folder).name
        for name, row in (("tone_off", 0), ("tone_on", 2)):
            columns = read_columns(Path(folder) / f"{name}.dat")
            moments = 1e6 * columns["time"]
            axes[row].plot(moments, 1e3 * columns["v(in)"], lw=0.6, label=label)
            axes[row + 1].plot(moments, columns["v(out)"], lw=0.6, label=label)
    for axis, title in zip(axes, ("in, tone off, mV", "out, tone off, V", "in, tone on, mV", "out, tone on, V")):
        axis.set_ylabel(title)
        axis.axvline(1e6 * EXIT_S, color="grey", lw=0.5)
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time, us (trim high from 1 us to the grey line)")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "plot":
        plot(sys.argv[2], sys.argv[3:])
    else:
        main()
