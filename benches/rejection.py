import math
import os
import re
import sys
import time
from pathlib import Path

from stages import ROOT, stage

SOURCES = {"in": ("vgenerator", "v(in)"), "vcm": ("vmid", "v(vcm)"), "vdd": ("vsupply", "v(vdd)"),
           "vtrim": ("vtrimsupply", "v(vtrim)")}
# code settings as (label, sel, code, threshold ramp at the comparator in volts)
SETTINGS = (("code0", 0, 0, (-20e-3, 20e-3)), ("a31", 0, 31, (-90e-3, 0.0)), ("b31", 1, 31, (0.0, 90e-3)))
RAMP_RATE = 10e3
# the operating point sits this far below the rising trip, past the hysteresis, so that the output is low and
# holds the hysteresis branch in one state while the decision stage still amplifies
BELOW_TRIP = 4e-3
# the decision stage must amplify the preamp's output at the operating point, or it has latched
LEAST_DECISION_GAIN = 2.0
PROBES = {"pre": "v(xchannel.xcomparator.pre_p) - v(xchannel.xcomparator.pre_n)",
          "decision": "v(xchannel.xcomparator.dec_a) - v(xchannel.xcomparator.dec_b)"}
# a split of tp_channel's supplies by block cuts mirrors in two (the op-amp's tail reference sits on vbp, the
# comparator's boosted loads on the tree's ties), so each group keeps both ends of such a pair
GROUPS = {"xfilter": "filter_and_bias", "xbias": "filter_and_bias", "xfollower": "filter_and_bias",
          "xsnubber": "filter_and_bias", "xquiet": "filter_and_bias", "xcomparator": "comparator_and_wells",
          "xtrim": "comparator_and_wells",
          "xswitch": "input_switch", "xdecision": "output_hold", "xrelease": "output_hold", "xout": "output_hold"}
# while the trim path is a schematic its level is split as well, so that the dac's string, whose boosted tap
# follows vdd, stands apart from the wells
TRIM_GROUPS = {"xtree": "comparator_and_wells", "xwellcap": "comparator_and_wells", "xdac": "dac",
               "xshift": "shifters", "xhold": "hold"}


def code_lines(sel, code, vdd):
    lines = [f"alter vsel = {sel * vdd}"]
    return lines + [f"alter vb{bit} = {((code >> bit) & 1) * vdd}" for bit in range(5)]


def transfers(label, name, source, node, injected):
    """Control lines for one .ac at the tone's frequency with one source switched on, printing each probe's
    transfer from the source's node as real and imaginary parts."""
    lines = [f"alter @{other}[acmag] = {int(other == source)}" for other in injected]
    lines.append("ac lin 1 1meg 1meg")
    for probe, expression in PROBES.items():
        lines.append(f"let ratio = ({expression})/{node}")
        for part in ("real", "imag"):
            lines += [f"let value = {part}(ratio)", f'echo "{label}_{name}_{probe}_{part} = $&value"']
    return lines


def control(vdd, injections):
    """Per code setting, a slow ramp of the threshold for the rising trip, then the .ac transfers from each
    source below it."""
    lines = []
    injected = [source for source, _ in injections.values()]
    for label, sel, code, (low, high) in SETTINGS:
        ramp_end = 1e-6 + (high - low) / RAMP_RATE
        lines += code_lines(sel, code, vdd)
        lines += [f"alter @vthreshold[pwl] = [ 0 {low} 1e-6 {low} {ramp_end:.4e} {high} ]",
                  f"tran 20n {ramp_end:.4e}",
                  f"meas tran rise when v(out)={vdd / 2} rise=1",
                  "meas tran trip_quiet find v(quiet) at=rise",
                  "meas tran trip_vref find v(vref) at=rise",
                  "let trip = trip_quiet - trip_vref",
                  f'echo "{label}_trip = $&trip"',
                  f"let below = trip - {BELOW_TRIP}",
                  "alter vthreshold dc = $&below",
                  "op",
                  "let value = v(out)",
                  f'echo "{label}_out = $&value"']
        for name, (source, node) in injections.items():
            lines += transfers(label, name, source, node, injected)
    return lines


def subcircuits(text):
    """Each subcircuit of a netlist as its lines, continuations joined, by its lower-case name."""
    found, lines = {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            lines = [line]
        elif lines is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[lines[0].split()[1].lower()] = lines
                lines = None
    return found


def split(lines, name, groups, inner=None):
    """A subcircuit as name, with each group of instances on vdd and vtrim nets of its own.

    inner maps an instance's prefix to a subcircuit already split, whose extra rails that instance takes.
    """
    header, body, extra = lines[0].split(), [], []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0].lower() == "x":
            prefix = next((prefix for prefix in groups if words[0].lower().startswith(prefix)), None)
            if prefix is None:
                sys.exit(f"error: {header[1]}'s instance {words[0]} belongs to no group of the breakdown")
            if inner and prefix in inner:
                inner_name, inner_extra = inner[prefix]
                words = [*words[:-1], *inner_extra, inner_name]
                extra += [net for net in inner_extra if net not in extra]
            else:
                for rail in ("vdd", "vtrim"):
                    if rail in words[1:]:
                        words = [f"{rail}_{groups[prefix]}" if word == rail else word for word in words]
                        if f"{rail}_{groups[prefix]}" not in extra:
                            extra.append(f"{rail}_{groups[prefix]}")
            line = " ".join(words)
        if line.strip():
            body.append(line)
    return [" ".join([".subckt", name, *header[2:], *extra]), *body, f".ends {name}"], extra


def split_channel():
    """tp_channel as tp_channel_split, with each group of instances on vdd and vtrim nets of its own.

    A series source on each group's rails injects into that group alone, and the groups together make the
    whole channel's transfer, because the analysis is linear. The trim path is split one level down while the
    cells hold it as a schematic, whose instances are named; a drawn trim path stays whole in its group.
    """
    channel = subcircuits((ROOT / "circuits/tp_channel.spice").read_text())["tp_channel"]
    trim = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text()).get("tp_trim")
    if trim and all(any(line.lower().startswith(prefix) for line in trim) for prefix in TRIM_GROUPS):
        trim_lines, trim_extra = split(trim, "tp_trim_split", TRIM_GROUPS)
        channel_lines, extra = split(channel, "tp_channel_split", GROUPS, {"xtrim": ("tp_trim_split", trim_extra)})
        return [*trim_lines, *channel_lines], extra
    return split(channel, "tp_channel_split", GROUPS)


def breakdown_circuit():
    channel, extra = split_channel()
    bench = (ROOT / "benches/rejection.spice").read_text()
    line = next((line for line in bench.split("\n") if line.startswith("xchannel ")), None)
    if line is None or not line.endswith(" tp_channel"):
        sys.exit("error: rejection.spice no longer holds the channel line that the breakdown splits")
    bench = bench.replace(line, f"{line[:-len(' tp_channel')]} {' '.join(extra)} tp_channel_split")
    sources = [f"vinject_{net} {net} {net.split('_')[0]} dc 0 ac 0" for net in extra]
    return [*channel, *bench.split("\n"), *sources], {net: (f"vinject_{net}", "1") for net in extra}


def transfer(found, label, sources, probe):
    return sum(complex(found[f"{label}_{source}_{probe}_real"], found[f"{label}_{source}_{probe}_imag"])
               for source in sources)


def rejection_db(found, label, sources, probe="decision"):
    """The channel input's transfer to the probe over that of the sources together, in dB.

    The decision stage's differential output follows every path into the decision: the preamp's, and a boosted
    well's, which moves the decision stage's own threshold. Below the trip, with the output low, that stage
    still amplifies, so the ratio of two transfers to it is the source's ripple referred to the channel input.
    """
    return 20 * math.log10(abs(transfer(found, label, ["in"], probe)) / abs(transfer(found, label, sources, probe)))


def main(argv):
    started = time.monotonic()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if len(argv) > 1 and argv[1] == "breakdown":
        circuit, groups = breakdown_circuit()
        injections = {**SOURCES, **groups}
    else:
        circuit, groups, injections = "rejection.spice", {}, SOURCES
    # klu stops the split deck's first transient with too small a timestep at tt and slow_cold, where the
    # unsplit deck runs with it, so the breakdown runs on ngspice's own solver
    found = stage("rejection", circuit, control(vdd, injections), klu=len(argv) < 2)
    for label, *_ in SETTINGS:
        if found[f"{label}_out"] > vdd / 2:
            sys.exit(f"error: the output was high below the rising trip at {label}")
        gain = abs(transfer(found, label, ["in"], "decision")) / abs(transfer(found, label, ["in"], "pre"))
        if gain < LEAST_DECISION_GAIN:
            sys.exit(f"error: the decision stage had latched at {label}, with a gain of {gain:.3f} from the preamp")
        print(f"* {label}: trip {1e3 * found[f'{label}_trip']:+.3f} mV at the comparator, decision stage gain {gain:.2f}")
    for label, *_ in SETTINGS:
        for source in ("vcm", "vdd", "vtrim"):
            print(f"rejection_{source}_db = {rejection_db(found, label, [source]):.2f}")
            print(f"* {label} {source}: {rejection_db(found, label, [source]):.2f} dB at the decision stage, "
                  f"{rejection_db(found, label, [source], 'pre'):.2f} dB at the preamp's output")
        for group in groups:
            print(f"* {label} {group}: {rejection_db(found, label, [group]):.2f} dB at the decision stage, "
                  f"{rejection_db(found, label, [group], 'pre'):.2f} dB at the preamp's output")
        if groups:
            rails = [name for name in groups if name.startswith("vdd_")]
            print(f"* {label} every vdd group: {rejection_db(found, label, rails):.2f} dB")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main(sys.argv)
