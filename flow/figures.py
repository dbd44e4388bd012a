import json
import math
import sys
from pathlib import Path

logs = Path(__file__).resolve().parent.parent / "build/flow/logs/sky130hd/trim_search/base"


def metric(stage, key):
    path = logs / f"{stage}.json"
    if not path.is_file():
        sys.exit(f"flow figures: {path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        sys.exit(f"flow figures: {path} does not parse ({error})")
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        sys.exit(f"flow figures: {key} in {path} is missing or not a number ({value!r})")
    return value


# the final report's worst slacks span both corners, since the session loads slow and fast
setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
drc = metric("5_2_route", "detailedroute__route__drc_errors")
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {drc + antenna}")
