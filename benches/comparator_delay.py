import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from stages import FAILED, FIGURE  # noqa: E402

# the comparator's devices in groups by their names in its schematic
GROUPS = {
    "bias": ("xmbias_",),
    "preamp_pair": ("xmpre_",),
    "preamp_load": ("xrpre_", "xcpre_"),
    "decision_pair": ("xmdec_",),
    "decision_load": ("xmload_",),
    "buffer": ("xmbuf_", "xminv"),
    "hysteresis": ("xmhyst_",),
}
# the kit's devices take mult only in their mismatch terms, so a large mult draws the same die without that
# device's mismatch
WITHOUT_MISMATCH = "1e12"


def grouped(schematic):
    """The comparator's subcircuit as tp_comparator_grouped, each device's mismatch scaled by its group's mult."""
    lines = []
    for line in schematic.split("\n"):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            line = line.replace(tokens[1], "tp_comparator_grouped", 1)
        elif tokens and tokens[0][0] in "xX":
            group = next((name for name, starts in GROUPS.items() if tokens[0].startswith(starts)), None)
            if group is None:
                sys.exit(f"error: {tokens[0]} of the comparator is in no group")
            line = f"{line.partition(' $ ')[0]} mult={{m_{group}}}"
        lines.append(line)
    return "\n".join(lines)


def subcircuit(netlist, cell):
    """The lines of one subcircuit of a netlist."""
    lines, inside = [], False
    for line in netlist.split("\n"):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = tokens[1] == cell
        if inside:
            lines.append(line)
            if tokens and tokens[0].lower().startswith(".ends"):
                return "\n".join(lines)
    sys.exit(f"error: the netlist holds no subcircuit {cell}")


def delay(folder, name, header, comparator, only):
    """Trip and delay of one comparator with the mismatch of one group only, or of all."""
    mults = " ".join(f"m_{group}={1 if only in ('all', group) else WITHOUT_MISMATCH}" for group in GROUPS)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", header, f".param {mults}", comparator,
                               (ROOT / "benches" / "comparator_delay.sp").read_text(), ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = {key: float(value) for key, value in FIGURE.findall(log)}
    if done.returncode or FAILED.search(log) or "delay_ns" not in found:
        sys.exit(f"error: {name} gave no delay; see {folder / name}.log")
    return found


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    # the groups go by the schematic's device names, so the bench runs with --schematic
    comparator = grouped(subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "tp_comparator"))
    delays = {}
    for only in ("all", *GROUPS):
        found = delay(folder, only, header, comparator, only)
        delays[only] = found["delay_ns"]
        print(f"trip_{only}_mv = {found['trip_mv']:.4f}")
        print(f"delay_{only}_ns = {found['delay_ns']:.4f}")
    print(f"delay_ns = {delays['all']:.4f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
