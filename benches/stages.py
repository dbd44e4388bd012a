import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from turnphase.edges import first_rise_through_half, last_fall_through_half, rising_edges, time_window  # noqa: E402
from turnphase.measure import TONE_HZ, phase_error, read_columns  # noqa: E402
from turnphase.phase import tone_phase  # noqa: E402

LEVELS = ["circuits/tp_bpf.spice", "circuits/tp_channel.spice", "benches/sensor.spice"]
FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|mismatched XSPICE|already run|"
                    r"^\s*\w+\s*=\s*failed|measure .* failed")
FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$")
# the searches' transients (benches/phase_search.ctl, benches/trim_search.ctl), which a search running up well
# a to sat nearly fills
PAIR_SEARCH_US = 48.0
TRIM_SEARCH_US = 44.0


def stage(name, circuit, control, parameters=None, logic=None, klu=True):
    """Run one ngspice process on the corner's header and the cells, and return its 'name = number' lines.

    circuit is a file in benches/ or a list of netlist lines. klu takes about a third off a channel transient,
    but breaks .noise, so a stage with a noise analysis runs without it.

    Icarus runs one analysis a process, so a deck with the trim logic runs a single transient. Mismatch is drawn
    per device in netlist order from the header's seed, so every stage of a run sees the same sample.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    parts = [f"* {name}", Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    parts += [(ROOT / path).read_text() for path in LEVELS]
    parts += circuit if isinstance(circuit, list) else [(ROOT / "benches" / circuit).read_text()]
    if logic:
        compiled = ROOT / "build/rtl" / f"{logic}.vvp"
        if not compiled.exists():
            sys.exit(f"error: {compiled} is missing; run make first")
        # ngspice lowers the case of sim_args, so the compiled logic is linked into the run folder
        link = folder / f"{logic}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(compiled)
        parts.append((ROOT / "benches" / f"{logic}.spice").read_text().replace(f"$ROOT/build/rtl/{logic}.vvp", f"./{logic}.vvp"))
        parts.append((ROOT / "benches" / f"logic_{'pair' if logic == 'trim_pair' else 'single'}.spice").read_text())
    parts += [f".param {key}={value}" for key, value in (parameters or {}).items()]
    if klu:
        parts.append(".option klu")
    parts += [".control", "set num_threads=1", f"set root = {ROOT}", "set wr_singlescale", "set wr_vecnames", *control,
              "rusage totalcputime", ".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(parts).replace("$ROOT", str(ROOT)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or FAILED.search(log):
        line = FAILED.search(log)
        sys.exit(f"error: stage {name} failed ({line[0] if line else 'exit ' + str(done.returncode)}); see {folder / name}.log")
    return {key: float(value) for key, value in FIGURE.findall(log)}


def source(script):
    return [f"source $root/benches/{script}"]


def edited(deck, changes, parameters):
    """The lines of a bench deck with whole lines replaced, and a .param line for what the new lines use.

    A deck that no longer holds a line to replace stops the bench, rather than run with the line unchanged.
    """
    text = (ROOT / "benches" / deck).read_text()
    for line, changed in changes.items():
        if line not in text:
            sys.exit(f"error: {deck} no longer holds '{line}'")
        text = text.replace(line, changed)
    return text.split("\n") + [f".param {parameters}"]


def at_test(script):
    """A control script that starts at the test condition's 27 C.

    ngspice ignores an option line inside a sourced script, so the temperature is set in the deck's own control
    block. A reset brings back the corner's temperature from the header.
    """
    return ["option temp=27", *source(script)]


# the datasheet's wait after trim falls before a phase is read, and the longest search in clocks with its
# synchroniser, frame and a margin
EXIT_WAIT_S = 20e-6
WINDOW_CYCLES = 10
SEARCH_CLOCKS = 320


def main_bench():
    """Both channels trim themselves with the tone on, and ten cycles are read once the datasheet's wait after
    the later exit has passed.

    Every wait of the search is counted in clocks, so the clock period sets the reset, start and the
    transient's bound. The clock may be stopped once both searches have ended.
    """
    period = float(os.environ.get("SIGNOFF_CLOCK_NS", "100")) * 1e-9
    stops = float(os.environ.get("SIGNOFF_CLOCK_STOPS", "0")) > 0.5
    shared, sensor = main_setup(period)
    read_after_exit("channel_pair.spice", {**shared, **sensor}, period, 5 * period, stops)


def main_setup(period):
    """The parameters of main's pair, with each sensor's state for its tone at t = 0."""
    shared = {"vref_shift": "9m", "mid_ohm": os.environ.get("SIGNOFF_MID_OHM", "100"), "clock_period": f"{period:.6g}"}
    setup = stage("setup", "channel_pair.spice", source("main_setup.ctl"), shared)
    return shared, {key: value for key, value in setup.items() if key.endswith(("_sensing", "_reference"))}


def read_after_exit(circuit, parameters, period, start, stops, saved=""):
    """The search from start, then the phase over ten cycles once the wait after the later exit has passed."""
    cycles_end = EXIT_WAIT_S + (WINDOW_CYCLES + 0.05) / TONE_HZ
    bound = start + SEARCH_CLOCKS * period + cycles_end
    control = [f"save {saved}"] if saved else []
    control += [f"let entered = {start + 25 * period:.6g}", f"let cycles_end = {cycles_end:.6g}",
                f"let clock_stops = {int(stops)}", f"set bound = {bound:.6g}", *source("main_run.ctl")]
    if saved:
        control.append(f"wrdata probes.dat {saved}")
    run = stage("run", circuit, control, {**parameters, "start_at": f"{start:.6g}"}, logic="trim_pair")
    if run["searches_ended"] < 0.5:
        sys.exit("error: a search had not ended when the transient reached its bound; see run.log")
    report_codes(run)
    columns = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "main.dat")
    exits = [last_fall_through_half(columns["time"], columns[f"v(trim_{side})"]) for side in ("sensing", "reference")]
    opened = max(exits) + EXIT_WAIT_S
    print(f"* exits at {1e6 * exits[0]:.2f} and {1e6 * exits[1]:.2f} us, window from {1e6 * opened:.2f} us")
    for side, exited in zip(("sensing", "reference"), exits):
        report_hold(columns, side, exited)
    print(f"search_us = {1e6 * (max(exits) - start):.2f}")
    window = time_window(columns, opened, opened + WINDOW_CYCLES / TONE_HZ)
    ticks = rising_edges(window["time"], window["v(clock)"], 0.5 * np.max(columns["v(clock)"]))
    print(f"* {ticks.size} rising clock edges in the window")
    for side in ("sensing", "reference"):
        first, last = (1e3 * tone_phase(window["time"], window[f"v(in_{side})"], TONE_HZ, moment, 1)[0]
                       for moment in (opened, opened + (WINDOW_CYCLES - 1) / TONE_HZ))
        print(f"* {side} tone {first:.2f} mVpk in the window's first cycle, {last:.2f} mVpk in its last")
    report_window(window, "main")


# a fall of out this soon after trim's fall is the hold taking it low, not an edge the timer would see
HOLD_S = 20e-9


def held_edges(time, out, fall, close):
    """Rises and falls of out after trim's fall and before the series switch closes."""
    half = 0.5 * np.max(out)
    rises = rising_edges(time, out, half, start=fall, stop=close).size
    falls = rising_edges(time, -out, -half, start=fall + HOLD_S, stop=close).size
    return rises, falls


def report_hold(columns, side, exited):
    """The edges of a channel's out from its trim's fall until its series switch closes, where out is held low."""
    time, closed, out = columns["time"], columns[f"v(x{side}.closed)"], columns[f"v(out_{side})"]
    after = np.nonzero((time > exited) & (closed > 0.5 * np.max(closed)))[0]
    if after.size == 0:
        sys.exit(f"error: the {side} channel's series switch never closed after its exit")
    close = float(time[after[0]])
    rises, falls = held_edges(time, out, exited, close)
    print(f"* {side}: out rises {rises} and falls {falls} times in the {1e6 * (close - exited):.2f} us from trim's fall "
          f"to the switch closing")


# supplies ramp up together in 1 us, rst_n is released two clocks after they are in range and start rises one
# clock later, the least that the synchroniser takes as an edge
POWER_AT_S = 0.1e-6
POWER_RAMP_S = 1e-6
FIRST_READ_CLOCKS = 80
PROBES = ("f", "reference", "x", "xfilter.xnetwork.a", "wella", "wellb", "vbn")
POWER_UP = {
    "vsupply supply 0 dc {conditions > 0.5 ? vdd : 1.8} sin({conditions > 0.5 ? vdd : 1.8} {ripple_vdd} 1meg 0 0 {ripple_phase})":
        "vsupply supply 0 pwl(0 0 {power_at} 0 {powered} {vdd})",
    "vtrimsupply trimsupply 0 {conditions > 0.5 ? vtrim : 3.3}": "vtrimsupply trimsupply 0 pwl(0 0 {power_at} 0 {powered} {vtrim})",
    "vmid mid 0 dc {conditions > 0.5 ? vdd/2 : 0.9} sin({conditions > 0.5 ? vdd/2 : 0.9} {ripple_vcm} 1meg 0 0 {ripple_phase})":
        "vmid mid 0 pwl(0 0 {power_at} 0 {powered} {vdd/2})",
    "vreset reset 0 pwl(0 0 {2*clock_period} 0 {2*clock_period+1n} {conditions > 0.5 ? vdd : 1.8})":
        "vreset reset 0 pwl(0 0 {powered+2*clock_period} 0 {powered+2*clock_period+1n} {vdd})",
}


def main_powerup_bench():
    """main from a power-up with start at the least delay the datasheet allows, against a run on steady supplies:
    each probe at the search's first read, 80 clocks after trim rises, in both runs."""
    period = 100e-9
    shared, sensor = main_setup(period)
    nodes = [f"v(x{side}.{probe})" for side in ("sensing", "reference") for probe in PROBES]
    nodes += ["v(quiet_sensing)", "v(quiet_reference)", "v(vcm)", "v(vdd)", "v(vtrim)"]
    saved = " ".join([*nodes, "v(trim_sensing)"])

    start = 5 * period
    read = start + (FIRST_READ_CLOCKS + 10) * period
    stage("steady", "channel_pair.spice", [f"save {saved}", f"tran 5n {read:.6g}", f"wrdata steady.dat {saved}"],
          {**shared, **sensor, "start_at": f"{start:.6g}"}, logic="trim_pair")

    powered = POWER_AT_S + POWER_RAMP_S
    start = powered + 3 * period
    print(f"* supplies in range at {1e6 * powered:.2f} us, rst_n released two clocks later, start at {1e6 * start:.2f} us")
    circuit = edited("channel_pair.spice", POWER_UP, f"power_at={POWER_AT_S:.6g} powered={powered:.6g}")
    read_after_exit(circuit, {**shared, **sensor}, period, start, False, saved)

    values = {}
    for name in ("steady", "probes"):
        columns = read_columns(Path(os.environ["SIGNOFF_DIR"]) / f"{name}.dat")
        entered = first_rise_through_half(columns["time"], columns["v(trim_sensing)"])
        moment = entered + FIRST_READ_CLOCKS * period
        values[name] = {node: float(np.interp(moment, columns["time"], columns[node])) for node in nodes}
        print(f"* {'steady supplies' if name == 'steady' else 'powered up'}: trim rises at {1e6 * entered:.2f} us, "
              f"first read at {1e6 * moment:.2f} us")
    for node in nodes:
        print(f"* {node}: {values['steady'][node]:.5f} V on steady supplies, "
              f"{1e3 * (values['probes'][node] - values['steady'][node]):+.4f} mV powered up")
    shifts = [values[name][f"v(x{side}.f)"] - values[name][f"v(x{side}.reference)"]
              for side in ("sensing", "reference") for name in ("probes", "steady")]
    print(f"first_read_mv = {1e3 * max(abs(shifts[0] - shifts[1]), abs(shifts[2] - shifts[3])):.4f}")


def phase_bench(target_sensing, target_reference):
    found = stage("search", "channel_pair.spice", at_test("phase_search.ctl"), {"conditions": 0}, logic="trim_pair")
    report_search(found, PAIR_SEARCH_US)
    report_codes(found)
    held = {key: int(found[key]) for key in ("sel_sensing", "code_sensing", "sel_reference", "code_reference")}
    stage("steps", "channel_pair.spice", [f"set target_sensing = {target_sensing}", f"set target_reference = {target_reference}",
                                          *source("phase_steps.ctl")], held)
    for angle in (-90, -45, 0, 45, 90):
        report_phase(Path(os.environ["SIGNOFF_DIR"]) / f"step_{angle}.dat")


def trim_bench():
    found = stage("search", "trim_channel.spice", at_test("trim_search.ctl"), logic="trim_logic")
    report_search(found, TRIM_SEARCH_US)
    held = {"held_sel": int(found["held_sel"]), "held_code": int(found["held_code"])}
    trips = trim_trips(held)
    print(f"* code found at test: {'b' if held['held_sel'] else 'a'}/{held['held_code']}, sat {int(found['sat'])}")
    print(f"code_signed = {(1 if held['held_sel'] else -1) * held['held_code']}")
    referred = {}
    for place, label in (("test", "test"), ("corner", "1mhz")):
        gain = trips[f"gain_{place}"]
        trip = {slot: trips[f"trip_{slot}_{place}_cmv"] / gain for slot in ("zero", "a", "b", "held")}
        trip["shift_a"], trip["shift_b"] = trip["a"] - trip["zero"], trip["b"] - trip["zero"]
        referred[place] = trip
        print(f"gain_{label} = {gain:.4f}")
        print(f"offset_{place}_mv = {trip['zero']:.4f}")
        print(f"shift_a_{place}_mv = {trip['shift_a']:.4f}")
        print(f"shift_b_{place}_mv = {trip['shift_b']:.4f}")
        print(f"residual_signed_{place}_mv = {trip['held']:.4f}")
    # the rows: offset before trim and residual at test, residual held and range at the corner
    test, corner = referred["test"], referred["corner"]
    print(f"offset_before_mv = {test['zero']:.4f}")
    # a negative trip at code 0 needs well b; a pick within one fine step of zero costs little
    print(f"wrong_well = {int((test['zero'] < 0) != bool(held['held_sel']))}")
    print(f"residual_mv = {abs(test['held']):.4f}")
    print(f"residual_held_mv = {abs(corner['held']):.4f}")
    print(f"range_mv = {min(abs(corner['shift_a']), abs(corner['shift_b'])):.4f}")


def trim_trips(held):
    """Gain and the trips of the four slots at the test condition and at the corner, on one channel.

    The trips need a tighter time-step control than the default, which moves a trip by up to 0.12 mV at the
    comparator against 2 ns steps.
    """
    channel = (ROOT / "benches" / "trim_channel.spice").read_text().split("\n") + [".option trtol=1"]
    return stage("measure", channel, at_test("trim_corner.ctl"), held)


def report_search(found, window_us):
    """The search stage stops once the search has ended, so a stage that ran to its whole window did not see it end."""
    if found["search_us"] > window_us - 0.1:
        sys.exit("error: a search had not ended when its transient stopped; see search.log")
    print(f"search_us = {found['search_us']:.2f}")


def report_codes(found):
    for side in ("sensing", "reference"):
        well = "b" if found[f"sel_{side}"] else "a"
        print(f"* {side} channel: code {well}/{int(found[f'code_{side}'])}, sat {int(found[f'sat_{side}'])}")


def report_phase(path):
    report_window(read_columns(path), path.stem)


def report_window(columns, name):
    result = phase_error(columns)
    print(f"* {name}: true {result['true_deg']:.3f} deg, measured {result['measured_deg']:.3f} deg, "
          f"sensing {result['sensing_mvpk']:.1f} mVpk, reference {result['reference_mvpk']:.1f} mVpk")
    print(f"err_deg = {result['err_deg']:.4f}")


def main(argv):
    started = time.monotonic()
    swapped = float(os.environ.get("SIGNOFF_SWAP", "0")) > 0.5
    benches = {
        "main": main_bench,
        "main_powerup": main_powerup_bench,
        "trim": trim_bench,
        "phase_equal": lambda: phase_bench(0.1, 0.1),
        "phase_unequal": lambda: phase_bench(0.15, 0.04) if swapped else phase_bench(0.04, 0.15),
    }
    benches[argv[1]]()
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main(sys.argv)
