import itertools
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from stages import ROOT, stage
from turnphase.measure import read_columns

DEVICE = "sky130_fd_pr__pfet_01v8"
WELLS = ("wella", "wellb")
LEVELS = [ROOT / "circuits/tp_bpf.spice", ROOT / "circuits/tp_channel.spice"]
RAMPS_US = (1.0, 100.0)
SETTLE_US = 20.0


def subcircuits(texts):
    """{name: (ports, elements)} with each element as (name, nodes, model)."""
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.split("\n"):
            line = re.sub(r"\s\$.*|;.*", "", line).strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = found.setdefault(words[1].lower(), (ports, []))
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0].lower() == "x":
                terminals = [word for word in words[1:] if "=" not in word]
                current[1].append((words[0].lower(), terminals[:-1], terminals[-1].lower()))
    return found


def devices(parts, top, instance, mapping):
    """(path, {d, g, s, b: node name as ngspice saves it}) of every pfet_01v8 below one instance."""
    ports, elements = parts[top]
    for name, nodes, model in elements:
        named = [mapping.get(node, f"{instance}.{node}") if node not in ("0", "gnd") else "0" for node in nodes]
        if model == DEVICE:
            yield f"{instance}.{name}", dict(zip("dgsb", named))
        elif model in parts:
            yield from devices(parts, model, f"{instance}.{name}", dict(zip(parts[model][0], named)))


def ramp(start_us, length_us, level):
    return f"pwl(0 0 {start_us}u 0 {start_us + length_us}u {level})"


def power_deck(order, length_us):
    core_start, trim_start = {"vdd_first": (0.1, 0.1 + length_us + SETTLE_US), "vtrim_first": (0.1 + length_us + SETTLE_US, 0.1),
                              "together": (0.1, 0.1)}[order]
    stop = max(core_start, trim_start) + length_us + SETTLE_US
    lines = [
        f"vsupply supply 0 {ramp(core_start, length_us, '{vdd}')}",
        "rsupply supply vdd 10",
        f"vtrimsupply trimsupply 0 {ramp(trim_start, length_us, '{vtrim}')}",
        "rtrimsupply trimsupply vtrim 10",
        "rmid vdd vcm 100k",
        "rmid_low vcm 0 100k",
        "rtrim_pin trim 0 1k",
        # fuse code 31 on well a (sel low) in one channel and on well b in the other; logic levels follow vdd
        "rsel_a sel_a 0 1k",
        "rsel_b sel_b vdd 1k",
        "rcode code vdd 1k",
    ]
    for well in ("a", "b"):
        lines += [f"rin_{well} in_{well} 0 50",
                  f"xchannel_{well} vdd 0 vtrim vcm quiet_{well} quiet_{well} in_{well} out_{well} trim sel_{well} code code code code code tp_channel",
                  f"xload_{well} out_{well} vdd timer_input"]
    window = (core_start + length_us + SETTLE_US / 2, trim_start) if order == "vdd_first" else None
    # the slow ramps take a coarser largest step, since the step control still resolves each switching event
    step_ns = 20 if length_us < 10 else 100
    return lines, f"tran {step_ns}n {stop}u", window


def search_deck():
    lines = [
        "vsupply supply 0 {vdd}", "rsupply supply vdd 10", "vtrimsupply trimsupply 0 {vtrim}", "rtrimsupply trimsupply vtrim 10",
        "vmid mid 0 {vdd/2}", "rmid mid vcm 100",
        "vclock clock 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)", "vreset reset 0 pwl(0 0 0.2u 0 0.201u {vdd})",
        "vstart start 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0)",
        # the tone stays on through the search at the largest amplitude
        "vgenerator generator 0 sin(0 0.16 1meg)", "rgenerator generator drive 50", "xsensor drive in_a fpw_sensor",
        "xchannel_a vdd 0 vtrim vcm quiet_a quiet_a in_a out trim sel b4 b3 b2 b1 b0 tp_channel", "xload_a out vdd timer_input",
    ]
    return lines, "tran 20n 30u", None


def run(name, lines, analysis, nodes, folder):
    vectors = " ".join(f"v({node})" for node in nodes) + " i(vtrimsupply)"
    logic = "trim_logic" if name == "search" else None
    stage(name, lines, [f"save {vectors}", analysis, f"wrdata {name}.dat {vectors}"], logic=logic)
    return read_columns(folder / f"{name}.dat")


def boosted(terminals):
    """A load in a trim well, picked by its body net because extraction renumbers devices."""
    return terminals["b"].rsplit(".", 1)[-1] in WELLS


def peak(columns, terminals):
    value = {key: columns[f"v({node})"] if node != "0" else 0.0 for key, node in terminals.items()}
    pairs = {"gate-body": ("g", "b"), "gate-source": ("g", "s"), "gate-drain": ("g", "d"), "drain-body": ("d", "b"), "source-body": ("s", "b")}
    spans = {label: float(np.max(np.abs(value[a] - value[b]))) for label, (a, b) in pairs.items()}
    label = max(spans, key=spans.get)
    return spans[label], label


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    parts = subcircuits([Path(os.environ["SIGNOFF_NETLIST"]).read_text(), *(path.read_text() for path in LEVELS)])
    scenarios = {f"{order}_{int(length)}us": power_deck(order, length)
                 for order, length in itertools.product(("vdd_first", "vtrim_first", "together"), RAMPS_US)}
    scenarios["search"] = search_deck()
    worst = (0.0, "")
    boost_worst = (0.0, "")
    for name, (lines, analysis, window) in scenarios.items():
        instances = [line.split()[0].lower() for line in lines if line.lower().startswith("xchannel")]
        found = [(path, terminals) for instance in instances for path, terminals in devices(parts, "tp_channel", instance, {
            port: node.lower() for port, node in zip(parts["tp_channel"][0], next(line for line in lines if line.lower().startswith(instance + " ")).split()[1:])})]
        if not found:
            sys.exit(f"error: no {DEVICE} was found in the channel's netlist")
        nodes = sorted({node for _, terminals in found for node in terminals.values() if node != "0"})
        columns = run(name, lines, analysis, nodes, folder)
        spans = [(*peak(columns, terminals), path, boosted(terminals)) for path, terminals in found]
        value, label, path, _ = max(spans)
        print(f"* {name}: {value:.3f} V {label} at {path}, {len(found)} devices")
        worst = max(worst, (value, f"{name} {label} {path}"))
        loads = [span for span in spans if span[3]]
        if not loads:
            sys.exit(f"error: no {DEVICE} with its body on a trim well was found in {name}")
        value, label, path, _ = max(loads)
        boost_worst = max(boost_worst, (value, f"{name} {label} {path}"))
        if window:
            stamps = columns["time"]
            inside = (stamps > window[0] * 1e-6) & (stamps < window[1] * 1e-6)
            current = 1e6 * float(np.max(np.abs(columns["i(vtrimsupply)"][inside])))
            print(f"trim_pin_vdd_first_ua = {current:.2f}")
    print(f"* worst: {worst[1]}")
    print(f"peak_v = {worst[0]:.4f}")
    print(f"* boosted loads' worst: {boost_worst[1]}")
    print(f"boost_peak_v = {boost_worst[0]:.4f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
