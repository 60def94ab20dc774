"""Tests of the datasheet's behaviour measurements on made-up run folders."""

import subprocess
import sys

import numpy as np
import pytest

from test_benches import ROOT, bandpass, figures, run, sweep, write_settings, write_table

UNIT = 0.625e-9


# centre frequency against iref

def iref_folder(folder, centres):
    frequency = sweep()
    for iref, centre in zip((5, 10, 15), centres):
        write_table(folder / f"ac_iref_{iref}.dat", "frequency", frequency,
                    {"v(iout)": bandpass(frequency, centre, 2.0)})


def test_iref_tracking(tmp_path):
    iref_folder(tmp_path, (4400.0, 8800.0, 13000.0))
    values = figures(run("iref_tracking", tmp_path))
    assert list(values) == ["f0_khz_5na", "f0_khz_10na", "f0_khz_15na", "tracking"]
    assert values["f0_khz_5na"] == pytest.approx(4.4, rel=1e-3)
    assert values["f0_khz_15na"] == pytest.approx(13.0, rel=1e-3)
    assert values["tracking"] == pytest.approx((13000 - 4400) / 8800, rel=2e-3)


def test_iref_tracking_with_a_repeated_pass_fails(tmp_path):
    iref_folder(tmp_path, (8800.0, 8800.0, 13000.0))
    result = run("iref_tracking", tmp_path)
    assert result.returncode == 1
    assert "does not rise with iref" in result.stderr
    assert result.stdout == ""


# switch-on and code changes

def triangle(time, centre, height, half_width):
    return height * np.maximum(0.0, 1 - np.abs(time - centre) / half_width)


def decay(time, start, size, constant):
    return np.where(time >= start, size * np.exp(-np.maximum(time - start, 0) / constant), 0.0)


def switch_on_folder(folder, idle_early=0.4e-9, stuck=False, late_output=False):
    write_settings(folder / "stimulus.txt", on15_change=3e-3, on15_code=15, down_change=6e-3, down_code=1,
                   down_stop=12e-3, on1_change=3e-3, on1_code=1, up_change=15e-3, up_code=15, up_stop=18e-3,
                   late_change=1.5, late_code=15, late_stop=1.505)
    level = 0.5

    # off, then N = 15 at 3 ms, then N = 1 at 6 ms
    time = np.arange(12001) * 1e-6
    output = (triangle(time, 3.42e-3, 200e-9, 20e-6) + triangle(time, 3.5e-3, -40e-9, 20e-6)
              + triangle(time, 7.5e-3, 0.5e-9, 20e-6) + decay(time, 6e-3, -13e-9, 0.1e-3))
    supply = np.where(time <= 3e-3, 0.1e-9, 370e-9)
    offset = np.where(time < 3.4e-3, -20e-3, decay(time, 3.4e-3, -20e-3, 0.1e-3))
    offset = offset + (np.where(time > 6.01e-3, -20e-3, 0.0) if stuck else decay(time, 6.01e-3, 10e-3, 0.3e-3))
    write_table(folder / "switch_on.dat", "time", time, {"v(iout)": output, "i(vdd_sense)": supply,
                "v(xdut.inner)": level + offset, "v(xdut.vq)": np.full(len(time), level)})

    # off, then N = 1 at 3 ms, then N = 15 at 15 ms
    time = np.arange(18001) * 1e-6
    output = triangle(time, 8.3e-3, 14e-9, 0.1e-3) + triangle(time, 15.08e-3, 60e-9, 10e-6)
    if late_output:
        output = output + np.where(time > 17.5e-3, 5e-9, 0.0)
    supply = np.where(time <= 3e-3, 0.1e-9, 22e-9)
    offset = np.where(time < 8.2e-3, -20e-3, decay(time, 8.2e-3, -20e-3, 1e-3)) + decay(time, 15.01e-3, 8e-3, 0.1e-3)
    write_table(folder / "code_up.dat", "time", time, {"v(iout)": output, "i(vdd_sense)": supply,
                "v(xdut.inner)": level + offset, "v(xdut.vq)": np.full(len(time), level)})

    # off for 1.5 s in coarse steps, then N = 15
    time = np.concatenate((np.arange(1500) * 1e-3, 1.5 + np.arange(5001) * 1e-6))
    output = triangle(time, 1.50015, 120e-9, 10e-6)
    supply = np.select([time < 0.5, time < 1.0, time <= 1.5], [0.1e-9, idle_early, 0.4e-9], 370e-9)
    offset = np.where(time < 1.5001, -50e-3, decay(time, 1.5001, -50e-3, 0.1e-3))
    write_table(folder / "late_on.dat", "time", time, {"v(iout)": output, "i(vdd_sense)": supply,
                "v(xdut.inner)": level + offset, "v(xdut.vq)": np.full(len(time), level)})


def test_switch_on(tmp_path):
    switch_on_folder(tmp_path)
    values = figures(run("switch_on", tmp_path))
    assert values["idd_off_na"] == pytest.approx(0.4, rel=1e-5)
    expected = {
        "on15": (200 / 9.375, 0.42, -40, 0.42 + 0.02 * 196 / 200, 0.4 + 0.1 * np.log(4)),
        "down": (0.5 / 0.625, 1.5, -13, 0.0, 0.01 + 0.3 * np.log(2)),
        "on1": (14 / 0.625, 5.3, 0, 5.3 + 0.1 * 10 / 14, 5.2 + np.log(4)),
        "up": (60 / 9.375, 0.08, 0, 0.08 + 0.01 * 56 / 60, 0.01 + 0.1 * np.log(1.6)),
        "late": (120 / 9.375, 0.15, 0, 0.15 + 0.01 * 116 / 120, 0.1 + 0.1 * np.log(10)),
    }
    for name, (peak, when, low, ignore, settle) in expected.items():
        print("checking", name)
        assert values[f"{name}_peak_i0"] == pytest.approx(peak, rel=1e-5)
        assert values[f"{name}_peak_ms"] == pytest.approx(when, abs=1e-5)
        assert values[f"{name}_low_na"] == pytest.approx(low, abs=1e-3)
        assert values[f"{name}_ignore_ms"] == pytest.approx(ignore, abs=1e-5)
        assert values[f"{name}_settle_ms"] == pytest.approx(settle, abs=2e-3)


def test_switch_on_with_a_drifting_idle_current_fails(tmp_path):
    switch_on_folder(tmp_path, idle_early=0.5e-9)
    result = run("switch_on", tmp_path)
    assert result.returncode == 1
    assert "still drifts" in result.stderr
    assert result.stdout == ""


def test_switch_on_with_a_stuck_filter_fails(tmp_path):
    switch_on_folder(tmp_path, stuck=True)
    result = run("switch_on", tmp_path)
    assert result.returncode == 1
    assert "down: still 20 mV off" in result.stderr


def test_switch_on_with_the_output_above_the_threshold_at_the_end_fails(tmp_path):
    switch_on_folder(tmp_path, late_output=True)
    result = run("switch_on", tmp_path)
    assert result.returncode == 1
    assert "still above 4 nA" in result.stderr


# temperature coefficient

def tempco(tmp_path, lines):
    path = tmp_path / "out.txt"
    path.write_text("".join(line + "\n" for line in lines))
    command = [sys.executable, "datasheet/tempco.py", str(path)]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_tempco(tmp_path):
    result = tempco(tmp_path, ["ac tt_cold: f0_khz=9.5, q=2.04", "ac tt: f0_khz=8.9, q=2.04",
                               "switch_on tt: idd_off_na=0.1165", "ac tt_hot: f0_khz=7.9, q=2.0"])
    assert result.returncode == 0, result.stderr
    name, _, value = result.stdout.strip().partition(" = ")
    assert name == "f0_tc_pct_per_k"

    # least-squares slope through 0, 27 and 70 C
    x = np.array([0.0, 27.0, 70.0])
    slope = np.polyfit(x, [9.5, 8.9, 7.9], 1)[0]
    assert float(value) == pytest.approx(100 * slope / 8.9, rel=1e-3)


def test_tempco_without_a_corner_fails(tmp_path):
    result = tempco(tmp_path, ["ac tt_cold: f0_khz=9.5, q=2.04", "ac tt: f0_khz=8.9, q=2.04"])
    assert result.returncode == 1
    assert "no f0 or temperature for tt_hot" in result.stderr
    assert result.stdout == ""
