"""Noise budget tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import budget
from test_benches import figures, run as run_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# tests/cases/budget_run.txt holds power densities in units of 1e-26 A^2/Hz at 100 Hz, 20 kHz and
# 100 kHz, each linear between the points, so the trapezoid sums below are exact:
#   conveyor 2 follower M1, XM1A: 3 flat + flicker 4 falling to 0 at 20 kHz; X7: 1 flat
#   conveyor 2 M3: 2 flat
#   conveyor 1 dummy: 0
#   vref follower M1: 0.5 flat + flicker 6 falling to 0 at 20 kHz
#   output copy nfet mirror: 0 up to 20 kHz, rising to 5 at 100 kHz
#   C1 substrate tie: 0
#   bench sensor: 0.1 flat
UNIT = 1e-26
BAND = 100e3 - 100
LOW_PART = 20e3 - 100
HIGH_PART = 100e3 - 20e3
FOLLOWER = 3 * BAND + 4 * LOW_PART / 2 + 1 * BAND
M3 = 2 * BAND
VREF = 0.5 * BAND + 6 * LOW_PART / 2
MIRROR = 5 * HIGH_PART / 2
SENSOR = 0.1 * BAND
TOTAL = FOLLOWER + M3 + VREF + MIRROR + SENSOR


def case_folder(folder, raw=None, cells=None):
    """A run folder with the test case, its raw text or netlist text replaced where given."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_budget.raw").write_text(raw if raw is not None else (CASES / "budget_run.txt").read_text())
    (folder / "cells.spice").write_text(cells if cells is not None else (CASES / "budget_cells.spice").read_text())
    shutil.copy(CASES / "budget_codes.txt", folder / "codes.txt")
    return folder


def case_text():
    return (CASES / "budget_run.txt").read_text()


def write_raw(path, names, vectors):
    """Write real vectors the way ngspice writes an ascii raw file."""
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            lines.append((f" {point}\t" if index == 0 else "\t") + f"{vectors[name][point]:.15e}")
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    return run_bench("noise_budget", folder)


# the command prints six digits
PRINTED = 1e-5


def share(power):
    return pytest.approx(100 * power / TOTAL, rel=PRINTED)


def table_rows(folder, heading):
    lines = (folder / "budget.md").read_text().split(f"## {heading}\n")[1].split("\n## ")[0].splitlines()
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("| ")][1:]


# known budget

def test_total_and_blocks(tmp_path):
    values = figures(run(case_folder(tmp_path)))
    assert values["total_pa"] == pytest.approx(np.sqrt(TOTAL * UNIT) * 1e12, rel=PRINTED)
    assert values["conveyor2_pct"] == share(FOLLOWER + M3)
    assert values["vref_pct"] == share(VREF)
    assert values["output_copy_pct"] == share(MIRROR)
    assert values["bench_pct"] == share(SENSOR)
    for block in ("conveyor1", "conveyor_q", "dac", "bias", "capacitors"):
        assert values[f"{block}_pct"] == 0
    assert values["flicker_pct"] == share(4 * LOW_PART / 2 + 6 * LOW_PART / 2)
    assert values["above_20k_pct"] == share((3 + 1 + 2 + 0.5 + 0.1) * HIGH_PART + MIRROR)


def test_groups(tmp_path):
    result = budget.budget(case_folder(tmp_path))
    groups = {key: (count, figures / UNIT) for key, (count, figures) in result["groups"].items()}
    assert result["total"] == pytest.approx(TOTAL * UNIT, rel=1e-9)

    # the schematic finger and the drawn-style one fall in one group
    count, (power, high, flicker) = groups["conveyor2", "follower M1"]
    assert count == 2
    assert power == pytest.approx(FOLLOWER, rel=1e-9)
    assert high == pytest.approx(4 * HIGH_PART, rel=1e-9)
    assert flicker == pytest.approx(4 * LOW_PART / 2, rel=1e-9)

    assert groups["conveyor2", "M3"][1][0] == pytest.approx(M3, rel=1e-9)
    assert groups["vref", "follower M1"][1][2] == pytest.approx(6 * LOW_PART / 2, rel=1e-9)
    assert groups["output_copy", "nfet mirror"][1][1] == pytest.approx(MIRROR, rel=1e-9)
    assert groups["conveyor1", "dummies"][1][0] == 0
    assert groups["capacitors", "substrate ties"][0] == 1
    assert groups["bench", "sensor"][1][0] == pytest.approx(SENSOR, rel=1e-9)


def test_table(tmp_path):
    folder = case_folder(tmp_path)
    figures(run(folder))
    blocks = {row[0]: row for row in table_rows(folder, "Blocks")}
    assert blocks["conveyor 2"][1:3] == ["3", f"{100 * (FOLLOWER + M3) / TOTAL:.2f}"]
    groups = {(row[0], row[1]): row for row in table_rows(folder, "Groups")}
    assert groups["vref", "follower M1"][3:] == [
        f"{100 * VREF / TOTAL:.2f}", f"{100 * 0.5 * HIGH_PART / TOTAL:.2f}", f"{100 * 6 * LOW_PART / 2 / TOTAL:.2f}"]


# largest group, first in the file and then last

def test_largest_group_listed_first(tmp_path):
    folder = case_folder(tmp_path)
    values = figures(run(folder))
    assert values["largest_group_pct"] == share(FOLLOWER)
    assert table_rows(folder, "Largest groups")[0][:2] == ["conveyor 2", "follower M1"]


def test_largest_group_listed_last(tmp_path):
    # swap XM1A with the output copy's XMN, so the mirror becomes the largest group and comes later in the file
    text = case_text().replace("xdut.x2.xm1a.", "SWAP.").replace("xdut.xo.xmn.", "xdut.x2.xm1a.").replace(
        "SWAP.", "xdut.xo.xmn.")
    folder = case_folder(tmp_path, raw=text)
    values = figures(run(folder))
    mirror = 3 * BAND + 4 * LOW_PART / 2
    assert values["largest_group_pct"] == share(mirror)
    assert values["output_copy_pct"] == share(mirror)
    rows = table_rows(folder, "Largest groups")
    assert rows[0][:2] == ["output copy", "nfet mirror"]
    assert rows[1][:2] == ["conveyor 2", "follower M1"]


# inputs that must fail

@pytest.mark.parametrize("name", ["noise_budget.raw", "cells.spice", "codes.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = case_folder(tmp_path)
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode == 1
    assert "missing" in result.stderr


@pytest.mark.parametrize("change", ["truncated", "text value", "nan value", "wrong count", "complex"])
def test_garbled_raw_fails(tmp_path, change):
    text = case_text()
    if change == "truncated":
        text = "\n".join(text.splitlines()[:-4]) + "\n"
    elif change == "text value":
        text = text.replace("e-13\n", "e-1x\n", 1)
    elif change == "nan value":
        text = text.replace("\t0.000000000000000e+00", "\tnan", 1)
    elif change == "wrong count":
        text = text.replace("No. Variables: 27", "No. Variables: 26")
    else:
        text = text.replace("Flags: real", "Flags: complex")
    with pytest.raises(MeasureError):
        budget.budget(case_folder(tmp_path, raw=text))
    assert run(tmp_path).returncode == 1


@pytest.mark.parametrize("old, new", [
    ("xm3.msky130_fd_pr__nfet_01v8.id", "xm3.msky130_fd_pr__nfet_01v8.idd"),
    ("onoise_rsensor", "onoise.q.xsensor"),
    ("onoise.m.xdut.x2.x7.", "onoise.m.xdut.x2.x7.mystery."),
])
def test_unparsed_vector_fails(tmp_path, old, new):
    with pytest.raises(MeasureError):
        budget.budget(case_folder(tmp_path, raw=case_text().replace(old, new)))


@pytest.mark.parametrize("old, new", [
    ("XM3 t b x x", "XM3 t q x x"),
    ("XMN out zt vss vss", "XMQ out zt vss vss"),
    (".subckt outcopy", ".subckt outcopy_old"),
])
def test_device_without_group_fails(tmp_path, old, new):
    cells = (CASES / "budget_cells.spice").read_text()
    assert old in cells
    with pytest.raises(MeasureError):
        budget.budget(case_folder(tmp_path, cells=cells.replace(old, new)))


def edited_case(folder, edit):
    names, vectors = budget.read_raw(CASES / "budget_run.txt")
    names = edit(names, vectors)
    folder = case_folder(folder)
    write_raw(folder / "noise_budget.raw", names, vectors)
    return folder


def test_rewritten_case_still_closes(tmp_path):
    folder = edited_case(tmp_path, lambda names, vectors: names)
    assert figures(run(folder))["total_pa"] == pytest.approx(np.sqrt(TOTAL * UNIT) * 1e12, rel=PRINTED)


def test_total_above_the_devices_fails(tmp_path):
    def raise_total(names, vectors):
        vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.001
        return names

    with pytest.raises(MeasureError, match="misses onoise_spectrum"):
        budget.budget(edited_case(tmp_path, raise_total))


def test_device_left_out_fails(tmp_path):
    def drop_sensor(names, vectors):
        return [name for name in names if not name.startswith("onoise_rsensor")]

    with pytest.raises(MeasureError, match="misses onoise_spectrum"):
        budget.budget(edited_case(tmp_path, drop_sensor))


def test_parts_off_their_total_fail(tmp_path):
    def drop_flicker(names, vectors):
        return [name for name in names if not name.endswith("xm1a.msky130_fd_pr__nfet_01v8.1overf")]

    with pytest.raises(MeasureError, match="parts miss its total"):
        budget.budget(edited_case(tmp_path, drop_flicker))
