"""The model filter and the transistor filter in one AC testbench."""

from pathlib import Path

from measure import MeasureError, response
from measure.wrdata import read_table

from . import ModelError
from .blocks import F_UNIT, N_ENDS, POSITIONS
from .ngspice import run

TOP = "calmbandpass"
TOP_FILE = Path("cells") / "calmbandpass.spice"
FIXTURE_FILE = Path("benches") / "fixture.spice"
OUTPUT = "v(iout)"

# subcircuit ports that each conveyor's Verilog-A module keeps
MODULE_PORTS = {"cccii": (0, 1, 2, 3, 8), "cccii_q": (0, 1, 2, 8)}

# the output copy, which the model of conveyor 2's second Z output includes
COPY_CELL = "outcopy"

# cells whose work the model's fixed levels take over
LEVEL_CELLS = ("idac", "bias", "vref")

DECK = """* {title}
.include "{header}"
.include "{cells}"
.include "{top}"
.include "{fixture}"
{models}
xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1

.control
{osdi}
set wr_singlescale
set wr_vecnames
save v(iout)
ac dec {points} {start} {stop}
wrdata {name}.dat v(iout)
quit 0
.endc
.end
"""


def top_block(path=TOP_FILE):
    """Return the lines of the top subcircuit, joined where they continue."""
    lines = []
    inside = False
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == TOP:
            inside = True
        if not inside:
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
        if keyword == ".ends":
            return lines
    raise ModelError(f"{path} has no complete subcircuit {TOP}")


def model_top(block, levels):
    """Rewrite the top cell with Verilog-A conveyors and the bias cells' levels as sources."""
    lines = []
    swapped = []

    # find the output copy, whose output the model's second Z terminal drives directly
    copies = {}
    for line in block:
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == COPY_CELL:
            copies[words[1]] = words[3]
    if len(copies) != 1:
        raise ModelError(f"{TOP_FILE} holds {len(copies)} instances of {COPY_CELL}, not one")

    for line in block:
        words = line.split(";")[0].split()
        name = words[0].lower() if words else ""
        cell = words[-1].lower() if name.startswith("x") else None
        if name in POSITIONS:
            if cell != POSITIONS[name]["cell"]:
                raise ModelError(f"{TOP_FILE}: {words[0]} is a {cell}, not a {POSITIONS[name]['cell']}")
            ports = [copies.get(words[1 + index], words[1 + index]) for index in MODULE_PORTS[cell]]
            lines.append(f"N{words[0]} {' '.join(ports)} conveyor_{name}")
            swapped.append(name)
        elif cell in LEVEL_CELLS or cell == COPY_CELL:
            continue
        else:
            lines.append(line)

        # vqx keeps the follower's output impedance, which sets part of conveyor Q's load
        if name == ".subckt":
            lines += [
                "* levels of the bias cells, from the block testbenches",
                f"vlevel_q vq vss dc {levels['vq']:.6g}",
                f"vlevel_qx vqx_source vss dc {levels['vqx']:.6g}",
                f"rlevel_qx vqx_source vqx_middle {levels['rqx']:.6g}",
                f"llevel_qx vqx_middle vqx {levels['lqx']:.6g}",
                f"vlevel_ref iref vss dc {levels['viref']:.6g}",
            ]
    if sorted(swapped) != sorted(POSITIONS):
        raise ModelError(f"{TOP_FILE} holds conveyors {swapped}, not {list(POSITIONS)}")
    return "\n".join(lines) + "\n"


def _tuned(low, high, n_code):
    return low + (high - low) * (n_code - N_ENDS[0]) / (N_ENDS[1] - N_ENDS[0])


LEVELS = ("vq", "vqx", "viref", "gqx", "thetaqx")


def _ends(parameters, position, q_code):
    code = q_code if POSITIONS[position]["cell"] == "cccii_q" else 2
    return parameters[position, N_ENDS[0], code], parameters[position, N_ENDS[1], code]


def model_cards(parameters, n_code, q_code):
    """Return the .model card of each conveyor at codes N and Q."""
    cards = []
    for position, place in POSITIONS.items():
        low, high = _ends(parameters, position, q_code)
        fields = [f"n={n_code}"]
        for name in low:
            if name in LEVELS:
                continue
            if name.startswith(("vy", "vx", "vz", "iz")):
                fields.append(f"{name}={_tuned(low[name], high[name], n_code):.8g}")
            else:
                fields.append(f"{name}_1={low[name]:.8g} {name}_15={high[name]:.8g}")
        cards.append(f".model conveyor_{position} {place['cell']}\n+ " + "\n+ ".join(fields))
    return "\n".join(cards)


def levels(parameters, n_code, q_code):
    """Return vq, vqx with its output impedance, and the iref pin's level at codes N and Q."""
    low, high = _ends(parameters, "xq", q_code)
    values = {name: _tuned(low[name], high[name], n_code) for name in ("vq", "vqx", "viref")}
    values["rqx"] = 1 / _tuned(low["gqx"], high["gqx"], n_code)
    theta = _tuned(low["thetaqx"], high["thetaqx"], n_code)
    values["lqx"] = theta * values["rqx"] / (2 * 3.141592653589793 * F_UNIT * n_code)
    return values


def ac_deck(name, header, cells, top, n_code, q_code, models="", osdi=(), sweep=(200, 100, 1e5)):
    """Return an AC testbench of the top cell in TOP through the filter's own fixture."""
    points, start, stop = sweep
    return DECK.format(
        title=name, header=Path(header).resolve(), cells=Path(cells).resolve(), top=Path(top).resolve(),
        fixture=FIXTURE_FILE.resolve(), models=models, n_code=n_code, q_code=q_code, name=name,
        osdi="\n".join(f"pre_osdi {Path(path).resolve()}" for path in osdi),
        points=points, start=f"{start:g}", stop=f"{stop:g}",
    )


def measure(folder, name):
    """Return f0, Q and the gain at f0 of one AC run."""
    try:
        table = read_table(Path(folder) / f"{name}.dat")
        f0, q = response.centre_and_q(table.scale, table[OUTPUT])
        _, gain = response.peak(table.scale, table[OUTPUT])
    except MeasureError as error:
        raise ModelError(f"{name}: {error}") from None
    return f0, q, gain


def simulate(folder, name, deck):
    run(folder, name, deck)
    return measure(folder, name)
