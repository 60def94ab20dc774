"""Pocket junctions at the PDK's value, added to Magic's extracted netlist."""
import re
import sys

# Magic's plain capacitance of p-well over deep n-well, aF/um2 (sky130A.tech, extract section)
MAGIC_POCKET_AF_UM2 = 120.0

# pw2dn (the kit's pw2dn model): area and sidewall terms before the corner multipliers
CJ = 3.8945e-4                # F/m2
MJ, PB = 0.33982, 0.58758
CJSW = 3.743e-10              # F/m
MJSW, PHP = 0.23357, 0.5348

# the kit's area and perimeter multipliers of each process corner, with the supply of the
# sign-off corner that uses it (tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V)
PROCESS = {
    "tt": (0.982, 0.96304, 1.80),
    "ss": (1.189, 1.008, 1.62),
    "ff": (0.77428, 0.91799, 1.98),
}

# Each pocket sits at its level in the filter's operating point at N = 15 (d near
# 0.14 V, m and x near vq), reverse biased from vdd. signoff reads one plain number
# for every corner, so the netlist that it simulates holds the tt value; the ss and ff
# values serve the stand-in runs (doc/notes/pocket-junctions.md). Temperature is left out.
LEVELS = {"d": 0.14, "m": 0.50, "x": 0.50}


def junction(net, area, perimeter, process="tt"):
    """pw2dn depletion capacitance in F for a pocket of area um2 and perimeter um."""
    if net not in LEVELS:
        sys.exit(f"no operating level is known for pocket {net}")
    area_mult, perimeter_mult, vdd = PROCESS[process]
    bias = vdd - LEVELS[net]
    return (area * 1e-12 * CJ * area_mult * (1 + bias / PB) ** -MJ
            + perimeter * 1e-6 * CJSW * perimeter_mult * (1 + bias / PHP) ** -MJSW)


def read_pockets(path):
    """Net, p-well area (um2) and perimeter (um) of each pocket, as the layout script wrote them."""
    pockets = []
    for number, line in enumerate(open(path), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            sys.exit(f"{path}:{number}: expected 'net area perimeter', got {line!r}")
        try:
            net, area, perimeter = fields[0], float(fields[1]), float(fields[2])
        except ValueError:
            sys.exit(f"{path}:{number}: area and perimeter must be numbers, got {line!r}")
        if area <= 0 or perimeter <= 0:
            sys.exit(f"{path}:{number}: area and perimeter must be positive")
        pockets.append((net, area, perimeter))
    if not pockets:
        sys.exit(f"{path}: no pocket listed")
    return pockets


def value(text):
    """A SPICE number, plain or with one scale suffix; anything else is refused."""
    scales = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
              "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in scales:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scales[match.group(2).lower()]


def main(cell, extracted, pockets_path, output, process="tt"):
    pockets = read_pockets(pockets_path)
    lines = open(extracted).read().splitlines()
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        sys.exit(f"{extracted}: expected one subcircuit")

    # take Magic's area term off each pocket's capacitor to vdd
    for net, area, perimeter in pockets:
        magic_f = MAGIC_POCKET_AF_UM2 * area * 1e-18
        found = False
        for i, line in enumerate(lines):
            fields = line.split()
            if len(fields) == 4 and fields[0].upper().startswith("C") and set(fields[1:3]) == {net, "vdd"}:
                try:
                    held = value(fields[3])
                except ValueError as error:
                    sys.exit(f"{extracted}:{i + 1}: {error}")
                remainder = held - magic_f
                if remainder < -1e-18:
                    sys.exit(f"{extracted}: {net} to vdd holds {held:.4g} F, less than the "
                             f"{magic_f:.4g} F of its pocket")
                lines[i] = f"{fields[0]} {fields[1]} {fields[2]} {max(remainder, 0.0):.6g}"
                found = True
                break
        if not found:
            sys.exit(f"{extracted}: no capacitor from {net} to vdd, so the pocket of {net} was not extracted")
        print(f"{cell}: pocket {net}, {area:.1f} um2, {perimeter:.1f} um, "
              f"Magic's {magic_f * 1e15:.2f} fF taken off")

    # add the PDK's junction of each pocket to vdd
    added = []
    for net, area, perimeter in pockets:
        capacitance = junction(net, area, perimeter, process)
        added.append(f"Cpocket_{net} {net} vdd {capacitance:.4g}")
        print(f"{cell}: pocket {net}, PDK junction {capacitance * 1e15:.1f} fF at {process}")
    lines[ends[0]:ends[0]] = added
    lines.insert(1, f"* Magic's extraction of {cell} with each pocket's junction at the PDK's pw2dn value "
                    f"for process {process}, written by layout/junctions.py")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{cell}: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6) or (len(sys.argv) == 6 and sys.argv[5] not in PROCESS):
        sys.exit("usage: junctions.py CELL EXTRACTED POCKETS OUTPUT [tt|ss|ff]")
    main(*sys.argv[1:])
