import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from curves import ramp_trips  # noqa: E402
from stages import TRIM_SEARCH_US, at_test, edited, report_search, stage  # noqa: E402

# totals at the channel input, the die's own offset included, across each well's fine codes
OFFSETS_MV = (1.0, 3.0, 5.0, 5.8, -1.0, -3.0, -5.0, -5.8)
GAIN = ["ac lin 1 1meg 1meg", "let gain = mag(v(xchannel.f)/v(in))", 'echo "gain_test = $&gain"']
# windows at the comparator, about the expected trip: code 0 spans the die's own offset, and the held code
# spans a step below and above the offset that the search trimmed against
ZERO_WINDOW_V = 12e-3
HELD_WINDOW_V = 4e-3


def trip(name, well, code, centre, half, before=()):
    """The rising trip (vcm - vref at the output's rise, mV at the comparator) of one code, at the test condition.

    A trip outside its window is a failed run, never a clipped value."""
    trips, missed, run = ramp_trips(name, "test", [(well, code, centre - half, centre + half, None)], before=list(before))
    if missed:
        sys.exit(f"error: the trip at {well}/{code} lies outside {1e3 * (centre - half):.2f} to "
                 f"{1e3 * (centre + half):.2f} mV at the comparator; see {name}.log")
    return trips[(well, code)], run["found"]


def vref_shift(total_mv, zero_cmv, gain):
    """The drop of vref below vcm (volts) that makes the search see a total offset at the channel input, the
    die's own trip at code 0 (mV at the comparator) included: vref = vcm - shift lowers every trip by shift."""
    return 1e-3 * (zero_cmv - total_mv * gain)


def residual(held_cmv, shift, gain):
    """The held code's rising trip less the shift that the search trimmed against, at the channel input (mV)."""
    if gain <= 0:
        raise ValueError(f"the gain must be positive ({gain})")
    return (held_cmv - 1e3 * shift) / gain


def search(name, shift):
    """The search at the test condition with vref lowered by shift (volts), a dc source present from the
    operating point on, so that every node has settled long before the first read."""
    channel = edited("trim_channel.spice", {"rvref vref_pin vref 100": "vshift vref_pin shifted {vref_shift}\nrvref shifted vref 100"},
                     f"vref_shift={shift:.9g}")
    found = stage(name, channel, at_test("trim_search.ctl"), logic="trim_logic")
    report_search(found, TRIM_SEARCH_US)
    return int(found["held_sel"]), int(found["held_code"]), int(found["sat"])


def main():
    started = time.monotonic()
    zero, found = trip("zero", "a", 0, 0.0, ZERO_WINDOW_V, GAIN)
    gain = found["gain_test"]
    print(f"gain_test = {gain:.4f}")
    print(f"offset_own_mv = {zero / gain:.4f}")
    for total in OFFSETS_MV:
        label = f"{'p' if total > 0 else 'n'}{abs(total):g}".replace(".", "p")
        shift = vref_shift(total, zero, gain)
        sel, code, sat = search(f"search_{label}", shift)
        well = "b" if sel else "a"
        held, _ = trip(f"trip_{label}", well, code, shift, HELD_WINDOW_V)
        left = residual(held, shift, gain)
        print(f"* total offset {total:+.1f} mV: vref at vcm {-1e3 * shift:+.4f} mV, code {well}/{code}, sat {sat}, "
              f"trip {held:.4f} mV at the comparator, residual {left:+.4f} mV")
        print(f"code_signed_{label} = {(1 if sel else -1) * code}")
        print(f"residual_signed_{label}_mv = {left:.4f}")
        print(f"residual_mv = {abs(left):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_time_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
