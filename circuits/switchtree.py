def mos(name, d, g, s, b, model, w, l, comment):
    a = round(0.29 * w, 4); p = round(2 * (w + 0.29), 4)
    return f"x{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} nf=1 ad={a} as={a} pd={p} ps={p} $ {comment}"

lines = ["* written by switchtree.py, which is the source to edit", ".subckt tp_switchtree vdd vtrim " + " ".join(f"t{i}" for i in range(32)) + " "
         + " ".join(f"q{i}" for i in range(5, -1, -1)) + " " + " ".join(f"qb{i}" for i in range(5, -1, -1)) + " wella wellb", ""]
lines.append("* tree n-well on the higher rail")
lines.append(mos("well_trim", "nwell", "vdd", "vtrim", "nwell", "pfet_g5v0d10v5", 4, 0.5, "on once vtrim passes vdd by a threshold"))
lines.append(mos("well_core", "nwell", "vtrim", "vdd", "nwell", "pfet_g5v0d10v5", 4, 0.5, "holds the well at vdd while vtrim is down"))
lines.append("")
nodes = [f"t{i}" for i in range(32)]
for level in range(5):
    lines.append(f"* level {level}, bit {level}")
    parent = []
    for i in range(0, len(nodes), 2):
        node = "tap" if len(nodes) == 2 else f"n{level}_{i // 2}"
        lines.append(mos(f"l{level}_{i}", node, f"q{level}", nodes[i], "nwell", "pfet_g5v0d10v5", 10, 0.5, "even branch" if i else "five in series stay under 30 kohm"))
        lines.append(mos(f"l{level}_{i + 1}", node, f"qb{level}", nodes[i + 1], "nwell", "pfet_g5v0d10v5", 10, 0.5, "odd branch"))
        parent.append(node)
    nodes = parent
    lines.append("")
lines.append("* well demux and vdd ties")
lines.append(mos("select_a", "wella", "q5", "tap", "nwell", "pfet_g5v0d10v5", 10, 0.5, "sel low boosts well a"))
lines.append(mos("select_b", "wellb", "qb5", "tap", "nwell", "pfet_g5v0d10v5", 10, 0.5, "sel high boosts well b"))
lines.append(mos("tie_a", "wella", "qb5", "vdd", "nwell", "pfet_g5v0d10v5", 4, 0.5, "holds the idle well at vdd"))
lines.append(mos("tie_b", "wellb", "q5", "vdd", "nwell", "pfet_g5v0d10v5", 4, 0.5, "holds the idle well at vdd"))
lines.append("* well edges")
lines.append("* each well gets 1 pf, so that a code step reaches it in tens of ns and its edge cannot kick the comparator")
lines.append("* across its hysteresis, which latches a false high during the search")
lines.append("xslow_a wella vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, 25 kohm of tree gives 25 ns")
lines.append("xslow_b wellb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, as well a")
lines.append(".ends tp_switchtree")
open(__file__.replace("switchtree.py", "tp_switchtree.spice"), "w").write("\n".join(lines) + "\n")
