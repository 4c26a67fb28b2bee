"""Wire capacitance of named nets in an extracted netlist."""
import argparse
import re
import sys
from pathlib import Path

from .waves import MeasurementError

# node budget of the drawn slice, fF
BUDGET = {
    "S1P": 3.0, "S1N": 3.0, "S2P": 3.0, "S2N": 3.0, "S3P": 3.0, "S3N": 3.0,
    "OUT1": 1.5, "OUT2": 1.5, "O2B": 1.5,
}

# the extraction names a net inside an instance by its path, xlat/out1 as xlat_out1
NETS = {"OUT1": "xlat_out1", "OUT2": "xlat_out2", "O2B": "xlat_o2b"}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")


def value(word):
    """A SPICE number such as 4.2e-17, 0.5f or 0.5fF, in farads; letters after the scale are units."""
    match = NUMBER.fullmatch(word.lower())
    if not match or (match.group(2) and match.group(2)[0] not in SCALE):
        raise MeasurementError(f"{word!r} is not a capacitance")
    number, suffix = match.groups()
    if suffix.startswith("meg"):
        return float(number) * 1e6
    return float(number) * (SCALE[suffix[0]] if suffix else 1.0)


def capacitances(path):
    """Every capacitor of a netlist as (net, net, farads), net names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise MeasurementError(f"{path}:{number}: a capacitor needs two nets and a value: {line!r}")
        farads = value(words[3])
        if farads < 0:
            raise MeasurementError(f"{path}:{number}: negative capacitance {words[3]}")
        found.append((words[1].lower(), words[2].lower(), farads))
    if not found:
        raise MeasurementError(f"{path}: no capacitors")
    return found


def wire_capacitance(path, nets):
    """{net: farads} summed over every capacitor on each net, coupling ones counted on both sides."""
    totals = {net: 0.0 for net in nets}
    seen = set()
    for first, second, farads in capacitances(path):
        for net in nets:
            if net.lower() in (first, second):
                totals[net] += farads
                seen.add(net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise MeasurementError(f"{path}: no capacitance on {', '.join(missing)}; is the net in the netlist?")
    return totals


def table(path, budget=BUDGET, names=NETS):
    """Rows of node, wire fF and budget fF, and the nodes over their budget."""
    nets = {node: names.get(node, node) for node in budget}
    totals = wire_capacitance(path, list(nets.values()))
    rows = ["node, wire fF, budget fF"]
    over = []
    for node, limit in budget.items():
        femtofarads = totals[nets[node]] * 1e15
        rows.append(f"{node}, {femtofarads:.2f}, {limit:g}")
        if femtofarads > limit:
            over.append(node)
    return rows, over


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/slice.spice")
    args = parser.parse_args(argv)
    print(f"reading {args.netlist}", file=sys.stderr)
    rows, over = table(args.netlist)
    print("\n".join(rows))
    if over:
        print(f"over budget: {', '.join(over)}", file=sys.stderr)
        return 1
    print("every node within its budget", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
