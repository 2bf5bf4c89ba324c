import sys
from collections import defaultdict

PAIRS = [("INP", "INN"), ("o1p", "o1n"), ("o2p", "o2n"), ("OUTP", "OUTN"), ("INJP", "INJN"), ("SP", "SN")]
SUPPLIES = {"VDD", "VSS"}


def body(net):
    """A node that Magic named from its place: a resistor body, or the joint of two load segments."""
    return net.startswith("net_")


def read(path):
    """Wire capacitances in fF, by pair of nets, in the schematic's case, and the nets on device terminals."""
    names = {net.lower(): net for pair in PAIRS for net in pair}
    coupling = defaultdict(float)
    terminals = set()
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0].upper().startswith("X"):
                terminals.update(fields[1:4])
            if not fields or not fields[0].upper().startswith("C"):
                continue
            first, second = (names.get(net.lower(), net) for net in fields[1:3])
            value = float(fields[3]) * 1e15
            coupling[first, second] += value
            coupling[second, first] += value
    return coupling, terminals


def table(coupling, terminals):
    total = defaultdict(float)
    for (net, _), value in coupling.items():
        total[net] += value
    lines = [
        "| Net | Total (fF) | To its partner (fF) | Largest to another signal net (fF) |",
        "|---|---|---|---|",
    ]
    for pair in PAIRS:
        for net, partner in (pair, pair[::-1]):
            others = [(value, other) for (one, other), value in coupling.items()
                      if one == net and other not in SUPPLIES and other != partner and not body(other)]
            value, other = max(others, default=(0.0, "none"))
            lines.append(f"| {net} | {total[net]:.2f} | {coupling[net, partner]:.2f} | {value:.2f} ({other}) |")
    wiring = sum(coupling.values()) / 2
    joints = floating = 0.0
    for (first, second), value in coupling.items():
        nodes = [net for net in (first, second) if body(net)]
        if any(net in terminals for net in nodes):
            joints += value / 2
        elif nodes:
            floating += value / 2
    lines.append("")
    lines.append(f"Wiring capacitance in all: {wiring:.1f} fF")
    lines.append(f"On resistor bodies that join no device terminal: {floating:.1f} fF")
    lines.append(f"On the joints between load segments: {joints:.1f} fF")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(*read(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ifchain.spice")))
