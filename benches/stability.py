#!/usr/bin/env python3
# Local loop stability

import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ModelError, ngspice  # noqa: E402

TOP = "calmbandpass"
TOP_FILE = Path("cells") / "calmbandpass.spice"
FIXTURE_FILE = Path("benches") / "fixture.spice"
CODES = (1, 15)
Q_CODE = 2
POINTS_PER_DECADE = 100
START_HZ = 1.0
STOP_HZ = 1e8
SUFFIX = "_tian"

# Each loop is broken at the gate of its shunt device. The device is found by its nets,
# because extracted cells renumber their devices and may split one into fingers.
LOOPS = (
    {"name": "x1", "instance": "X1", "kind": "nfet", "gate": "f", "terminal": "vss"},
    {"name": "x2", "instance": "X2", "kind": "nfet", "gate": "f", "terminal": "vss"},
    {"name": "xq", "instance": "XQ", "kind": "nfet", "gate": "f", "terminal": "vss"},
    {"name": "vref", "instance": "Xref", "kind": "pfet", "gate": "fb", "terminal": "vqx"},
)


DECK = """* stability loop {loop}
.include "{header}"
.include "{netlist}"
.include "{fixture}"

* code pins and an idle sensor
xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={code} q_code={q_code}
isensor vmid signal dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* log the operating point
op
print v(xdut.tian_a) v(xdut.tian_b) v(in) v(out)
destroy all

* inject voltage
ac dec {points} {start} {stop}
wrdata tian_{loop}_v.dat v(xdut.tian_b) i(v.xdut.vprobe)
destroy all

* inject current
alter v.xdut.vprobe acmag=0
alter i.xdut.iprobe acmag=1
ac dec {points} {start} {stop}
wrdata tian_{loop}_i.dat v(xdut.tian_b) i(v.xdut.vprobe)
quit 0
.endc

.end
"""



def fail(message):
    print(f"stability: {message}", file=sys.stderr)
    sys.exit(1)


def logical_lines(path):
    if not path.is_file():
        fail(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_cells(lines):
    cells = {}
    rest = []
    block = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if block is not None:
                fail(f"nested subcircuit in {block[0]}")
            block = [line]
        elif block is not None:
            block.append(line)
            if keyword == ".ends":
                cells[block[0].split()[1].lower()] = block
                block = None
        else:
            rest.append(line)
    if block is not None:
        fail(f"no .ends for {block[0]}")
    return cells, rest


# Take the listed cells from the netlist and the others from the top cell's includes
def gather_cells(netlist):
    cells, preamble = split_cells(logical_lines(netlist))
    print(f"stability: cells from the netlist: {' '.join(sorted(cells))}")
    for line in logical_lines(TOP_FILE):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include":
            path = TOP_FILE.parent / words[1].strip("'\"")
            for name, block in split_cells(logical_lines(path))[0].items():
                cells.setdefault(name, block)
    top_cells, _ = split_cells(logical_lines(TOP_FILE))
    if TOP not in top_cells:
        fail(f"{TOP_FILE} has no subcircuit {TOP}")
    cells.setdefault(TOP, top_cells[TOP])
    return cells, preamble


# Check that the fixture instantiates the top cell as xdut
def fixture_file():
    for line in logical_lines(FIXTURE_FILE):
        words = [word.lower() for word in line.split()]
        if words and words[0] == "xdut" and TOP in words:
            return FIXTURE_FILE.resolve()
    fail(f"{FIXTURE_FILE} has no instance xdut of {TOP}")


# Copy the top cell with the probe inside and the instance under test on the probed cell
def probe_top(block, instance):
    lines = [block[0]]
    cell = None
    for line in block[1:-1]:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            if cell is not None:
                fail(f"{TOP} has two instances named {instance}")
            index = max(i for i, word in enumerate(words) if i > 0 and "=" not in word)
            cell = words[index].lower()
            words[index:index + 1] = ["tian_a", "tian_b", cell + SUFFIX]
            line = " ".join(words)
        lines.append(line)
    if cell is None:
        fail(f"{TOP} has no instance {instance}")
    lines += ["Vprobe tian_a tian_b dc 0 ac 1", "Iprobe 0 tian_b dc 0 ac 0", block[-1]]
    return lines, cell


# Copy the cell with its shunt gate moved onto a port of its own
def probe_cell(block, loop):
    words = block[0].split()
    words[1] += SUFFIX
    end = next(
        (i for i, word in enumerate(words) if i > 1 and ("=" in word or word.lower() == "params:")),
        len(words),
    )
    lines = [" ".join(words[:end] + [loop["gate"], "tian_b"] + words[end:])]
    found = []
    for line in block[1:]:
        words = line.split(";")[0].split()
        if len(words) >= 6 and words[0][0].lower() in "xm":
            drain, gate, source = (word.lower() for word in words[1:4])
            if (
                loop["kind"] in words[5].lower()
                and gate == loop["gate"]
                and loop["terminal"] in (drain, source)
            ):
                words[2] = "tian_b"
                found.append(words[0])
                line = " ".join(words)
        lines.append(line)
    if not found:
        fail(
            f"{block[0].split()[1]} has no {loop['kind']} with its gate on {loop['gate']} "
            f"and a terminal on {loop['terminal']}"
        )
    return lines, found


def read_data(path):
    if not path.is_file():
        fail(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(names) != 5 or names[0].lower() != "frequency":
        fail(f"{path.name} does not hold frequency and two complex vectors")
    expected = round(math.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE) + 1
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != expected:
        fail(f"{path.name} holds {len(rows)} points, not {expected}")
    values = []
    for row in rows:
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            numbers = []
        if len(numbers) != len(names) or not all(map(math.isfinite, numbers)):
            fail(f"{path.name} has a bad row: {' '.join(row)}")
        values.append(numbers)
    if abs(values[0][0] / START_HZ - 1) > 1e-6 or abs(values[-1][0] / STOP_HZ - 1) > 1e-6:
        fail(f"{path.name} does not span {START_HZ:g} to {STOP_HZ:g} Hz")
    return values


def simulate(run_dir, name, deck):
    for side in ("v", "i"):
        (run_dir / f"tian_{name}_{side}.dat").unlink(missing_ok=True)

    # run both injections
    print(f"stability: simulating {name}")
    try:
        ngspice.run(run_dir, f"tian_{name}", deck)
    except ModelError as error:
        fail(str(error))

    # check the data
    voltage = read_data(run_dir / f"tian_{name}_v.dat")
    current = read_data(run_dir / f"tian_{name}_i.dat")
    if voltage == current:
        fail(f"the two injections of {name} gave the same data")


def main():
    try:
        header, netlist, run_dir, corner = ngspice.signoff_paths()
    except ModelError as error:
        fail(str(error))
    print(f"stability: corner {corner} in {run_dir}")

    cells, preamble = gather_cells(netlist)
    fixture = fixture_file()

    for loop in LOOPS:
        top, cell = probe_top(cells[TOP], loop["instance"])
        if cell not in cells:
            fail(f"no subcircuit {cell} for {loop['instance']}")
        probed, found = probe_cell(cells[cell], loop)
        print(
            f"stability: loop {loop['name']} is broken in {loop['instance']} ({cell}) "
            f"at the gate of {' '.join(found)} on net {loop['gate']}"
        )

        # write the probed netlist
        text = list(preamble)
        for name, block in cells.items():
            if name != TOP:
                text += block + [""]
        text += probed + [""] + top + [""]
        netlist_path = run_dir / f"cells_{loop['name']}.spice"
        netlist_path.write_text("\n".join(text))

        for code in CODES:
            name = f"{loop['name']}_n{code}"
            deck = DECK.format(
                loop=name,
                header=header,
                netlist=netlist_path,
                fixture=fixture,
                code=code,
                q_code=Q_CODE,
                points=POINTS_PER_DECADE,
                start=f"{START_HZ:g}",
                stop=f"{STOP_HZ:g}",
            )
            simulate(run_dir, name, deck)

    # compute the margins
    print("stability: phase margins from the Tian data")
    result = subprocess.run(
        [sys.executable, "-m", "measure", "stability", str(run_dir)],
        capture_output=True,
        text=True,
    )
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail(f"measure stability exited with {result.returncode}")
    if not any(line.split("=")[0].strip() == "pm_deg" for line in result.stdout.splitlines()):
        fail("measure stability printed no pm_deg")


if __name__ == "__main__":
    main()
