import sys
from collections import OrderedDict

GEOMETRY = ("ad", "as", "pd", "ps")


def parameters(tokens):
    values = OrderedDict()
    for token in tokens:
        name, value = token.split("=")
        values[name] = value
    return values


def merge(lines):
    kept = []
    groups = OrderedDict()
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            kept.append(line)
            continue
        model = next(i for i, token in enumerate(tokens) if "sky130_fd_pr__" in token)
        nets = tokens[1:model]
        if len(set(nets)) == 1:
            # a dummy with every terminal on one net carries no current and no charge
            continue
        if "fet" not in tokens[model]:
            kept.append(line)
            continue
        values = parameters(tokens[model + 1:])
        drain, gate, source, body = nets
        if source < drain:
            # fingers alternate their drain and source; the model is symmetric, so take one order
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (tokens[model], drain, gate, source, body, values["l"], values["w"])
        groups.setdefault(key, []).append((tokens[0], values))
    merged = []
    for (device, drain, gate, source, body, length, width), members in groups.items():
        name = members[0][0]
        fingers = sum(float(values.get("nf", "1")) for _, values in members)
        total = {part: sum(float(values.get(part, "0")) for _, values in members) for part in GEOMETRY + ("w",)}
        # the kit's mismatch scales with the total width, and its model bins on the width a finger
        merged.append(f"{name} {drain} {gate} {source} {body} {device} "
                      + " ".join(f"{part}={total[part]:.6g}" for part in GEOMETRY)
                      + f" w={total['w']:.6g} l={length} nf={fingers:.0f}")
    end = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + merged + kept[end:], len(lines), len(kept) + len(merged)


def main(source, target):
    lines = [line.rstrip("\n") for line in open(source)]
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source}: continuation lines are not read")
    result, before, after = merge(lines)
    with open(target, "w") as out:
        out.write(f"* written by layout/merge.py from {source}: parallel fingers of each transistor as one device\n")
        out.write("\n".join(result) + "\n")
    print(f"{target}: {before} lines to {after}")


if __name__ == "__main__":
    main(*sys.argv[1:])
