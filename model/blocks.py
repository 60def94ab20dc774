"""Block testbenches of the conveyors and the model parameters that they give."""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.wrdata import read_table

from . import ModelError
from .ngspice import run

# the measured ends of the tuning range, and the frequency of each near the filter's f0
N_ENDS = (1, 15)
Q_CODES = (0, 1, 2, 3)
F_UNIT = 600.0

# Each conveyor is measured where it sits in the filter: the cell, and the node whose
# level each Z terminal is held at. Y sits at vq, the level of both in and inner.
# Conveyor 2's second Z output is measured through the output copy, as `out` takes it, so
# its gain and pole hold the copy's inversion and low-pass.
POSITIONS = {
    "x1": {"cell": "cccii", "z": {"z1": "vdd", "z2": "vdd"}, "inverted": (),
           "netlist": "y x z1 z2 z2 bp cp vdd 0 cccii"},
    "x2": {"cell": "cccii", "z": {"z1": "vq", "z2": "load"}, "inverted": ("z2",),
           "netlist": "y x z1 z2t z2b bp cp vdd 0 cccii\nxo z2t z2b z2 vdd 0 outcopy"},
    "xq": {"cell": "cccii_q", "z": {"z": "vq"}, "inverted": (),
           "netlist": "y x z q0 q1 bp cp vdd 0 cccii_q"},
}

DECK = """* model block testbench {position} ({cell}) N = {n_code} Q code {q_code}
.include "{header}"
.include "{cells}"

* supply, reference and static codes
vsupply vdd 0 {{vdd}}
iref_source vdd iref 10n
vn0 n0 0 {n0}
vn1 n1 0 {n1}
vn2 n2 0 {n2}
vn3 n3 0 {n3}
vq0 q0 0 {q0}
vq1 q1 0 {q1}

* bias chain as in the filter
xdac iref n0 n1 n2 n3 bp vdd 0 idac
xbias bp cp vdd 0 bias
xref vq vqx bp cp vdd 0 vref
ilevel 0 vqx dc 0 ac 0

* comparator input as in the testbenches, which sets the level of out
iload_ref pbias 0 40n
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpsource load pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndiode load load 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Y on vq, X fed by a current source, each Z held at its node's level
ey ylevel 0 vq 0 1
vy y ylevel dc 0 ac 0
ix 0 x dc 0 ac 0
xdut {ports}
{holds}

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let one = 1
wrdata {tag}_op.dat one v(y) v(x) v(vq) v(vqx) v(iref) {op_vectors}

* drive X with Y and Z at AC ground
alter ix acmag=1
ac lin 1 {frequency} {frequency}
wrdata {tag}_x.dat v(x) {z_currents}
alter ix acmag=0

* drive Y with X open
alter vy acmag=1
ac lin 1 {frequency} {frequency}
wrdata {tag}_y.dat v(x) i(vy) {z_currents}
alter vy acmag=0
{z_runs}
* drive vqx, which conveyor Q's X returns to
alter ilevel acmag=1
ac lin 1 {frequency} {frequency}
wrdata {tag}_vqx.dat v(vqx)
quit 0
.endc
.end
"""

HOLD = """e{z}level {z}level 0 {level} 0 1
v{z}drive {z}drive {z}level dc 0 ac 0
v{z}sense {z}drive {z} 0"""

Z_RUN = """
* drive {z} with X open
alter v{z}drive acmag=1
ac lin 1 {frequency} {frequency}
wrdata {tag}_{z}.dat v(x) i(v{z}sense)
alter v{z}drive acmag=0
"""


def _bits(code, count):
    return [f"{{vdd*{(code >> bit) & 1}}}" for bit in range(count)]


def deck(position, n_code, q_code, header, cells):
    """Return the testbench of the conveyor at POSITION at codes N and Q, and its file tag."""
    tag = f"{position}_n{n_code}_q{q_code}"
    cell = POSITIONS[position]["cell"]
    zs = POSITIONS[position]["z"]
    n_bits = _bits(n_code, 4)
    q_bits = _bits(q_code, 2)
    frequency = f"{F_UNIT * n_code:g}"
    text = DECK.format(
        position=position, cell=cell, n_code=n_code, q_code=q_code, header=header, cells=cells,
        tag=tag, n0=n_bits[0], n1=n_bits[1], n2=n_bits[2], n3=n_bits[3], q0=q_bits[0], q1=q_bits[1],
        ports=POSITIONS[position]["netlist"],
        holds="\n".join(HOLD.format(z=z, level=level) for z, level in zs.items()),
        op_vectors=" ".join(f"v({z}) i(v{z}sense)" for z in zs),
        z_currents=" ".join(f"i(v{z}sense)" for z in zs),
        z_runs="".join(Z_RUN.format(z=z, frequency=frequency, tag=tag) for z in zs),
        frequency=frequency,
    )
    return tag, text


def _point(folder, name):
    try:
        table = read_table(folder / name)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if len(table.scale) != 1:
        raise ModelError(f"{table.path}: expected one point, found {len(table.scale)}")
    return table, {key: complex(table[key][0]) for key in table.names()}


def _lag(tag, what, value, inverting=False):
    # a first-order lag, so a phase lead or more than 45 degrees is no fit
    sign = -1 if inverting else 1
    lag = -math.atan2(sign * value.imag, sign * value.real)
    if not 0 < lag < math.pi / 4:
        raise ModelError(f"{tag}: {what} has a phase of {-math.degrees(lag):.3g} deg")
    return sign * abs(value) / math.cos(lag), math.tan(lag)


def parameters(folder, position, tag):
    """Read the runs of one testbench into the model's parameters."""
    _, op = _point(folder, f"{tag}_op.dat")
    table, x_run = _point(folder, f"{tag}_x.dat")
    frequency = table.scale[0]
    omega = 2 * math.pi * frequency
    _, y_run = _point(folder, f"{tag}_y.dat")
    _, level_run = _point(folder, f"{tag}_vqx.dat")

    # X port: Zx with 1 A into X, and Y's gain and capacitance with X open
    zx = x_run["v(x)"]
    if zx.real <= 0:
        raise ModelError(f"{tag}: Rx is not positive ({zx.real:g} Ohm)")
    beta, beta_lag = _lag(tag, "the gain from Y to X", y_run["v(x)"])
    values = {
        "vy0": op["v(y)"].real,
        "vx0": op["v(x)"].real,
        "gx": 1 / zx.real,
        "thetax": zx.imag / zx.real,
        "beta": beta,
        "poley": frequency / beta_lag,
        "cy": -y_run["i(vy)"].imag / omega,
    }

    # Z ports: current gain and lag with Z shorted, admittance and feed from Y with X open
    for z in POSITIONS[position]["z"]:
        suffix = z[1:]
        inverting = z in POSITIONS[position]["inverted"]
        alpha, alpha_lag = _lag(tag, f"the current gain to {z}", x_run[f"i(v{z}sense)"], inverting)
        _, z_run = _point(folder, f"{tag}_{z}.dat")
        admittance = z_run[f"i(v{z}sense)"]
        feed = y_run[f"i(v{z}sense)"]
        values.update({
            f"vz{suffix}0": op[f"v({z})"].real,
            f"iz{suffix}0": op[f"i(v{z}sense)"].real,
            f"alpha{suffix}": alpha,
            f"pole{suffix}": frequency / alpha_lag,
            f"gz{suffix}": admittance.real,
            f"cz{suffix}": admittance.imag / omega,
            f"gyz{suffix}": feed.real,
            f"cyz{suffix}": feed.imag / omega,
        })

    # levels of the bias cells, and vqx's output impedance
    zq = level_run["v(vqx)"]
    values.update({
        "vq": op["v(vq)"].real,
        "vqx": op["v(vqx)"].real,
        "viref": op["v(iref)"].real,
        "gqx": 1 / zq.real,
        "thetaqx": zq.imag / zq.real,
    })
    if not all(np.isfinite(list(values.values()))):
        raise ModelError(f"{tag}: a parameter is not finite")
    return values


def measure(folder, header, cells):
    """Run every block testbench and return {(position, N, Q code): parameters}."""
    folder = Path(folder)
    results = {}
    for position, place in POSITIONS.items():
        q_codes = Q_CODES if place["cell"] == "cccii_q" else (2,)
        for n_code in N_ENDS:
            for q_code in q_codes:
                tag, text = deck(position, n_code, q_code, header, cells)
                print(f"model: block testbench {tag}", flush=True)
                run(folder, tag, text)
                results[position, n_code, q_code] = parameters(folder, position, tag)
    return results
