"""Wiring capacitance of the macro's nets outside a leaf, from signoff's extracted netlist.

Each extracted subcircuit lists its wiring as capacitors named Cw. A net's wiring is the sum of the
capacitors that touch it. The macro is flat, so its figure holds the leaf's own wiring of that net too;
the leaf's extracted subcircuit gives that part, which is taken off.
"""
import os
import sys

# net in the macro, the same net's port in the leaf
NETS = (("ramp", "ramp"), ("rst", "rst"))
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def subcircuits(path):
    """{name: (ports, [(a, b, farads)])} for every subcircuit's Cw capacitors."""
    found, current = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current and words[0].startswith("Cw"):
                if len(words) < 4:
                    raise ValueError(f"{path}:{number}: unreadable capacitor: {line.strip()}")
                try:
                    farads = value(words[3])
                except ValueError:
                    raise ValueError(f"{path}:{number}: unreadable value: {line.strip()}") from None
                found[current][1].append((words[1], words[2], farads))
    return found


def net_ff(caps, net):
    return sum(c for a, b, c in caps if net in (a, b)) / 1e-15


def outside(netlist, macro, leaf, nets=NETS):
    """fF of each macro net's wiring that lies outside the leaf."""
    cells = subcircuits(netlist)
    for name in (macro, leaf):
        if name not in cells:
            raise ValueError(f"{netlist}: no subcircuit {name}")
    figures = {}
    for net, port in nets:
        if port not in cells[leaf][0]:
            raise ValueError(f"{netlist}: {leaf} has no port {port}")
        total = net_ff(cells[macro][1], net)
        if total == 0:
            raise ValueError(f"{netlist}: no wiring on {net} in {macro}")
        figures[net] = total - net_ff(cells[leaf][1], port)
        if figures[net] < 0:
            raise ValueError(f"{netlist}: {net} has less wiring in {macro} than in {leaf}")
    return figures


def main():
    figures = outside(os.environ["SIGNOFF_NETLIST"], "lfc_channel", "lfc_core")
    for net, ff in figures.items():
        print(f"{net}_ff = {ff:.3f}")


if __name__ == "__main__":
    main()
