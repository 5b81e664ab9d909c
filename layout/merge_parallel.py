# Parallel device merge of an extracted netlist

import re
import sys

# Devices whose terminals may be swapped without changing the circuit
SYMMETRIC = {
    "sg13_lv_nmos": (0, 2),
    "sg13_lv_pmos": (0, 2),
    "rppd": (0, 1),
    "rsil": (0, 1),
    "rhigh": (0, 1),
}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rsil": 3, "rhigh": 3}
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_device(line):
    """Name, model, terminals and parameters of one device line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    words = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    if not words or words[-1] not in TERMINALS:
        return None
    model = words[-1]
    terminals = words[:-1]
    if len(terminals) != TERMINALS[model]:
        raise NetlistError(f"{fields[0]}: {model} needs {TERMINALS[model]} terminals, has {len(terminals)}")
    return fields[0], model, terminals, parameters


def key(model, terminals, parameters):
    """What two devices must share to be one device with a multiplier."""
    first, second = SYMMETRIC[model]
    nets = list(terminals)
    pair = sorted((nets[first], nets[second]))
    nets[first], nets[second] = pair
    sizes = tuple(sorted((name, text) for name, text in parameters.items() if name not in SUMMED + ("m",)))
    return model, tuple(nets), sizes


def merge(lines):
    """Lines of the netlist with every group of parallel equal devices written as one device."""
    groups = {}
    order = []
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, model, terminals, parameters = device
        group_key = key(model, terminals, parameters)
        if group_key not in groups:
            groups[group_key] = {"name": name, "terminals": terminals, "count": 0.0,
                                 "sums": {field: 0.0 for field in SUMMED}, "parameters": parameters}
            order.append(group_key)
            out.append(group_key)
        group = groups[group_key]
        multiplier = value(parameters.get("m", "1"))
        group["count"] += multiplier

        # Swap the drain and source sizes of a device written the other way round
        first, second = SYMMETRIC[model]
        sizes = dict(parameters)
        if terminals[first] != terminals[second] and terminals[first] == group["terminals"][second]:
            for one, other in (("ad", "as"), ("pd", "ps")):
                sizes[one], sizes[other] = parameters.get(other), parameters.get(one)
        for field in SUMMED:
            if sizes.get(field) is not None:
                group["sums"][field] += value(sizes[field]) * multiplier

    # Write each group once, with the junction sizes of its average device
    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        group = groups[item]
        count = group["count"]
        fields = [group["name"], *group["terminals"], item[0]]
        for name, text in group["parameters"].items():
            if name == "m":
                continue
            if name in SUMMED:
                text = f"{group['sums'][name] / count:.6g}"
            fields.append(f"{name}={text}")
        if count != 1:
            fields.append(f"m={count:g}")
        written.append(" ".join(fields))
    return written, len(order)


def capacitor_only_nets(lines):
    """Inner nets that only capacitors touch, apart from a high-ohm tie to ground."""
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    ports = set(header.split()[2:])
    touched, held = set(), set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        device = parse_device(line)
        if device:
            held.update(device[2])
        elif fields[0][0] in "cC":
            touched.update(fields[1:3])
        elif fields[0][0] in "rR" and "0" in fields[1:3] and value(fields[3]) >= 1e12:
            touched.update(fields[1:3])
        else:
            held.update(fields[1:-1])
    return touched - held - ports - {"0"}


def eliminate(lines):
    """Lines with every capacitor-only net taken out by its exact star-mesh equivalent.

    Such a net (the body of a resistor, which the extraction gives a net of its
    own) carries no current at DC, so at every frequency its capacitors act on
    their other nets as the mesh of series pairs C_i C_j / sum C. It still costs
    the simulator a node and can leave the operating point nearly singular.
    """
    floating = capacitor_only_nets(lines)
    neighbours = {}
    kept = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4:
            first, second = fields[1:3]
            if first == second:
                continue
            pair = tuple(sorted((first, second)))
            neighbours.setdefault(pair[0], {})
            neighbours.setdefault(pair[1], {})
            neighbours[pair[0]][pair[1]] = neighbours[pair[0]].get(pair[1], 0.0) + value(fields[3])
            neighbours[pair[1]][pair[0]] = neighbours[pair[0]][pair[1]]
        elif fields and fields[0][0] in "rR" and set(fields[1:3]) & floating:
            continue
        elif line.lower().startswith(".ends"):
            kept.append(None)
            kept.append(line)
        else:
            kept.append(line)

    # Take the nets out one by one, fewest neighbours first
    remaining = set(floating)
    while remaining:
        net = min(remaining, key=lambda name: (len(neighbours.get(name, {})), name))
        remaining.discard(net)
        around = neighbours.pop(net, {})
        total = sum(around.values())
        for other in around:
            del neighbours[other][net]
        others = sorted(around)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                added = around[first] * around[second] / total
                neighbours[first][second] = neighbours[first].get(second, 0.0) + added
                neighbours[second][first] = neighbours[first][second]

    # Write each remaining pair once where the subcircuit ends
    written = []
    count = 0
    for line in kept:
        if line is not None:
            written.append(line)
            continue
        for first in sorted(neighbours):
            for second in sorted(neighbours[first]):
                if first < second:
                    written.append(f"Cm{count} {first} {second} {neighbours[first][second]:.6g}")
                    count += 1
    return written, len(floating)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_parallel.py IN.spice OUT.spice")
    source, target = argv[1:]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_parallel.py: {source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"merge_parallel.py: {source} has continuation lines, which this merge does not read")
    before = sum(parse_device(line) is not None for line in lines)
    try:
        merged, after = merge(lines)
        reduced, floating = eliminate(merged)
    except NetlistError as error:
        raise SystemExit(f"merge_parallel.py: {source}: {error}")
    with open(target, "w") as handle:
        handle.write("\n".join(reduced) + "\n")
    print(f"merge_parallel.py: {source}: {before} devices written as {after} and {floating} "
          f"capacitor-only nets taken out, to {target}")


if __name__ == "__main__":
    main(sys.argv)
