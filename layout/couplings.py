import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from hoiru.netlist import NetlistError, logical_lines  # noqa: E402

CELL = "ptat_core"
CLOCKS = ["phr1", "phr2"]
QUIET = ["r", "g", "a1", "s", "cs2"]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def base(net):
    """A net's name without the piece suffix that resistance extraction adds."""
    return net.split("__")[0].lower()


def read(text, cell=CELL):
    """Returns the nets of the cell's subcircuit and its capacitance between each pair of
    nets, in farads, keyed by the sorted pair."""
    nets = set()
    pairs = {}
    inside = False
    found = False
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            inside = words[1].lower() == cell
            found = found or inside
            if inside:
                nets.update(base(word) for word in words[2:] if "=" not in word)
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if key[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor without two nets and a value: {line}")
            first, second = base(words[1]), base(words[2])
            nets.update((first, second))
            if first != second:
                pair = tuple(sorted((first, second)))
                pairs[pair] = pairs.get(pair, 0.0) + value(words[3])
        elif key[0] == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            if not terminals:
                raise NetlistError(f"instance without terminals: {line}")
            nets.update(base(word) for word in terminals)
        elif key[0] == "r":
            if len(words) < 4:
                raise NetlistError(f"resistor without two nets and a value: {line}")
            nets.update((base(words[1]), base(words[2])))
        else:
            raise NetlistError(f"unexpected line in {cell}: {line}")
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if not pairs:
        raise NetlistError(f"no capacitance in {cell}")
    return nets, pairs


def couplings(nets, pairs, quiet=QUIET, clocks=CLOCKS):
    """Coupling of each quiet net to each clock, in fF, and the largest of them."""
    missing = [net for net in quiet + clocks if net not in nets]
    if missing:
        raise NetlistError(f"nets missing from the extraction: {', '.join(missing)}")
    figures = {}
    for net in quiet:
        for clock in clocks:
            figures[f"{net}_{clock}"] = pairs.get(tuple(sorted((net, clock))), 0.0) * 1e15
    worst = max(figures, key=figures.get)
    return figures, worst


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("couplings: no netlist named and SIGNOFF_NETLIST is not set")
    try:
        with open(path) as handle:
            nets, pairs = read(handle.read())
        figures, worst = couplings(nets, pairs)
    except (OSError, NetlistError) as error:
        sys.exit(f"couplings: {path}: {error}")

    for name, figure in figures.items():
        print(f"{name} = {figure:.4f}")
    print(f"largest: {worst}")
    print(f"max_ff = {figures[worst]:.4f}")


if __name__ == "__main__":
    main()
