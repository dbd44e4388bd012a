import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turnphase.measure import phase_error, read_columns  # noqa: E402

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


def main_bench():
    shared = {"vref_shift": "9m", "mid_ohm": os.environ.get("SIGNOFF_MID_OHM", "100")}
    setup = stage("setup", "channel_pair.spice", source("main_setup.ctl"), shared)
    sensor = {key: value for key, value in setup.items() if key.endswith(("_sensing", "_reference"))}
    run = stage("run", "channel_pair.spice", source("main_run.ctl"), {**shared, **sensor}, logic="trim_pair")
    report_codes(run)
    report_phase(Path(os.environ["SIGNOFF_DIR"]) / "main.dat")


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
    result = phase_error(read_columns(path))
    print(f"* {path.stem}: true {result['true_deg']:.3f} deg, measured {result['measured_deg']:.3f} deg, "
          f"sensing {result['sensing_mvpk']:.1f} mVpk, reference {result['reference_mvpk']:.1f} mVpk")
    print(f"err_deg = {result['err_deg']:.4f}")


def main(argv):
    started = time.monotonic()
    swapped = float(os.environ.get("SIGNOFF_SWAP", "0")) > 0.5
    benches = {
        "main": main_bench,
        "trim": trim_bench,
        "phase_equal": lambda: phase_bench(0.1, 0.1),
        "phase_unequal": lambda: phase_bench(0.15, 0.04) if swapped else phase_bench(0.04, 0.15),
    }
    benches[argv[1]]()
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main(sys.argv)
