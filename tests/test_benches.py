"""Command-line tests on made-up run folders."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
F0 = 9015.71
PERIOD = 1 / F0


def write_table(path, scale_name, scale, vectors):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(np.asarray(values, dtype=float))
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + "".join(f"{value: .10e}  " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_settings(path, **settings):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in settings.items()))


def run(bench, folder=None, environment=None):
    command = [sys.executable, "-m", "measure", bench] + ([str(folder)] if folder else [])
    print("running", " ".join(command[1:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def sweep():
    return 100 * 10 ** (np.arange(601) / 200)


def bandpass(frequency, centre, quality):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    return quality * (s * w0 / quality) / (s * s + s * w0 / quality + w0 * w0)


def time_grid(stop, step=PERIOD / 400):
    return np.arange(0, stop + step / 2, step)


def tone(time, amplitude, frequency=F0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def tuned(folder, **settings):
    """AC pass and stimulus file of a bench that finds its own f0."""
    frequency = sweep()
    write_table(folder / "ac.dat", "frequency", frequency, {"v(iout)": bandpass(frequency, F0, 2.0)})
    write_settings(folder / "stimulus.txt", frequency=F0, **settings)


# ac

def ac_folder(folder, low_centre=600.0):
    """Four passes with unequal centres, so a swapped pass shows."""
    frequency = sweep()
    passes = {(15, 2): (9000.0, 2.0), (1, 2): (low_centre, 2.1), (15, 3): (9100.0, 4.0), (1, 3): (620.0, 4.4)}
    for (n_code, q_code), (centre, quality) in passes.items():
        write_table(folder / f"ac_n{n_code}_q{q_code}.dat", "frequency", frequency,
                    {"v(iout)": bandpass(frequency, centre, quality)})


def test_ac_figures(tmp_path):
    ac_folder(tmp_path, low_centre=650.0)
    values = figures(run("ac", tmp_path))
    assert list(values) == ["f0_khz", "q", "f0_ratio", "f0_n1_khz", "q_n1", "q3", "q3_n1"]
    assert values["f0_khz"] == pytest.approx(9.0, rel=1e-3)
    assert values["f0_n1_khz"] == pytest.approx(0.65, rel=1e-3)
    assert values["f0_ratio"] == pytest.approx(9000 / 650, rel=2e-3)
    assert values["q"] == pytest.approx(2.0, rel=5e-3)
    assert values["q_n1"] == pytest.approx(2.1, rel=5e-3)
    assert values["q3"] == pytest.approx(4.0, rel=5e-3)
    assert values["q3_n1"] == pytest.approx(4.4, rel=5e-3)


def test_ac_missing_pass_fails(tmp_path):
    ac_folder(tmp_path)
    (tmp_path / "ac_n1_q3.dat").unlink()
    result = run("ac", tmp_path)
    assert result.returncode == 1
    assert "ac_n1_q3.dat: missing" in result.stderr
    assert result.stdout == ""


def test_ac_garbled_pass_fails(tmp_path):
    ac_folder(tmp_path)
    path = tmp_path / "ac_n15_q2.dat"
    path.write_text(path.read_text()[:5000] + " 1.0e+03 garbled\n")
    result = run("ac", tmp_path)
    assert result.returncode == 1
    assert "ac_n15_q2.dat: line" in result.stderr


def test_ac_without_peak_fails(tmp_path):
    ac_folder(tmp_path)
    frequency = sweep()
    write_table(tmp_path / "ac_n1_q2.dat", "frequency", frequency, {"v(iout)": 1 / (1 + 1j * frequency / 50)})
    result = run("ac", tmp_path)
    assert result.returncode == 1
    assert "no peak" in result.stderr


# transient benches

def test_step_decay(tmp_path):
    step = 2e-3
    tuned(tmp_path, step=step)
    time = time_grid(step + 16 * PERIOD)
    since = np.maximum(time - step, 0)
    output = 1e-10 + np.where(time >= step, 1e-9 * np.exp(-since / (4 * PERIOD)) * np.sin(2 * np.pi * F0 * since), 0)
    source = np.where(time >= step, 0.94e-9, 0.0)
    write_table(tmp_path / "step.dat", "time", time, {"v(iout)": output, "i(vsignal_sense)": source})
    assert figures(run("step", tmp_path))["decay_ratio"] == pytest.approx(np.exp(-2.5), rel=1e-3)


def test_tone_off_the_ac_peak_fails(tmp_path):
    tuned(tmp_path, step=2e-3)
    write_settings(tmp_path / "stimulus.txt", frequency=1.05 * F0, step=2e-3)
    time = time_grid(4e-3)
    write_table(tmp_path / "step.dat", "time", time, {"v(iout)": tone(time, 1e-9), "i(vsignal_sense)": tone(time, 1e-9)})
    result = run("step", tmp_path)
    assert result.returncode == 1
    assert "AC peak" in result.stderr


def thd_window(tmp_path, record_periods, target=0.0, frequency=F0):
    """Tune the bench for 10 periods from 1.9 ms and return a time grid of record_periods more."""
    start = 1.9e-3
    tuned(tmp_path, start=start, periods=10, target=target)
    if frequency != F0:
        write_settings(tmp_path / "stimulus.txt", frequency=frequency, start=start, periods=10, target=target)
    return time_grid(start + record_periods * PERIOD)


def comparator_input(time, level):
    """A diode's level with the output's swing on it, which averages out over whole periods."""
    return level + tone(time, 0.012)


def test_thd(tmp_path):
    time = thd_window(tmp_path, 11)
    output = tone(time, 9e-9) + tone(time, 4.5e-11, 2 * F0, 1.0) + tone(time, 9e-11, 3 * F0, 2.0)
    write_table(tmp_path / "thd.dat", "time", time, {"v(iout)": output, "v(out)": comparator_input(time, 0.62)})
    values = figures(run("thd", tmp_path))
    assert values["thd_pct"] == pytest.approx(100 * np.hypot(0.005, 0.01), rel=1e-3)
    assert values["out_v"] == pytest.approx(0.62, abs=1e-4)


def test_thd_at_a_held_level(tmp_path):
    time = thd_window(tmp_path, 11, target=0.45)
    output = tone(time, 9e-9) + tone(time, 9e-11, 2 * F0, 1.0)
    write_table(tmp_path / "thd.dat", "time", time, {"v(iout)": output, "v(out)": comparator_input(time, 0.451)})
    values = figures(run("thd", tmp_path))
    assert values["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert values["out_v"] == pytest.approx(0.451, abs=1e-4)


def test_thd_off_its_held_level_fails(tmp_path):
    time = thd_window(tmp_path, 11, target=0.45)
    write_table(tmp_path / "thd.dat", "time", time, {"v(iout)": tone(time, 9e-9), "v(out)": comparator_input(time, 0.62)})
    result = run("thd", tmp_path)
    assert result.returncode == 1
    assert "not the 0.45 V asked for" in result.stderr


def test_thd_tone_on_the_sweep_grid_fails(tmp_path):
    time = thd_window(tmp_path, 11, frequency=F0 * 0.997)
    write_table(tmp_path / "thd.dat", "time", time, {"v(iout)": tone(time, 9e-9), "v(out)": comparator_input(time, 0.62)})
    result = run("thd", tmp_path)
    assert result.returncode == 1
    assert "AC peak" in result.stderr


def test_thd_with_too_few_periods_fails(tmp_path):
    time = thd_window(tmp_path, 9)
    write_table(tmp_path / "thd.dat", "time", time, {"v(iout)": tone(time, 9e-9), "v(out)": comparator_input(time, 0.62)})
    result = run("thd", tmp_path)
    assert result.returncode == 1
    assert "too few periods" in result.stderr


def test_dynamic_range(tmp_path):
    start = 1.9e-3
    tuned(tmp_path, start=start, periods=10)
    time = time_grid(start + 11 * PERIOD)
    write_table(tmp_path / "signal.dat", "time", time, {"v(iout)": tone(time, 9e-9)})
    frequency = 100 * 10 ** (np.arange(301) / 100)
    write_table(tmp_path / "noise.dat", "frequency", frequency, {"onoise_spectrum": np.full(301, 2e-13)})
    values = figures(run("noise", tmp_path))
    signal = 9e-9 / np.sqrt(2)
    noise = 2e-13 * np.sqrt(100e3 - 100)
    assert values["signal_na"] == pytest.approx(signal * 1e9, rel=1e-4)
    assert values["noise_pa"] == pytest.approx(noise * 1e12, rel=1e-4)
    assert values["dr_db"] == pytest.approx(20 * np.log10(signal / noise), abs=0.01)


def test_dynamic_range_without_noise_file_fails(tmp_path):
    start = 1.9e-3
    tuned(tmp_path, start=start, periods=10)
    time = time_grid(start + 11 * PERIOD)
    write_table(tmp_path / "signal.dat", "time", time, {"v(iout)": tone(time, 9e-9)})
    result = run("noise", tmp_path)
    assert result.returncode == 1
    assert "noise.dat: missing" in result.stderr


def supply_record(folder, inner_offset):
    time = np.linspace(0, 4e-3, 4001)
    current = np.where(time < 1e-3, 1e-6, 0.3e-6) + 0.02e-6 * np.sin(2 * np.pi * 5e3 * time)
    level = np.full(len(time), 0.6)
    write_table(folder / "supply.dat", "time", time,
                {"i(vdd_sense)": current, "v(xdut.inner)": level + inner_offset(time), "v(xdut.vq)": level})


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_takes_the_largest_offset(tmp_path, sign):
    def offset(time):
        return np.where(time > 3e-3, -sign * 4e-3, sign * 3e-3) * (time > 1.5e-3)
    supply_record(tmp_path, offset)
    values = figures(run("supply", tmp_path))
    assert values["idd_ua"] == pytest.approx(0.3, rel=1e-3)
    assert values["settle_mv"] == pytest.approx(4.0, rel=1e-6)


def test_supply_with_inner_stuck_low(tmp_path):
    supply_record(tmp_path, lambda time: -0.6 * np.ones(len(time)))
    assert figures(run("supply", tmp_path))["settle_mv"] == pytest.approx(600.0)


def test_startup_takes_the_later_of_inner_and_output(tmp_path):
    # inner is 50 mV off at 3 ms, the output 2 nA off at 4 ms, both decaying with 1 ms
    shutil.copytree(ROOT / "tests" / "cases" / "startup", tmp_path, dirs_exist_ok=True)
    values = figures(run("startup", tmp_path))
    assert values["inner_ms"] == pytest.approx(3 + np.log(10), abs=0.02)
    assert values["output_ms"] == pytest.approx(4 + np.log(20), abs=0.02)
    assert values["startup_ms"] == values["output_ms"]
    assert values["output_na"] == pytest.approx(0.1, rel=1e-6)

    # cut the same record short of the 10 ms hold
    write_settings(tmp_path / "stimulus.txt", stop=12e-3)
    result = run("startup", tmp_path)
    assert result.returncode == 1
    assert "settles only" in result.stderr
    assert result.stdout == ""


def test_tone_gain_and_rejection(tmp_path):
    start = 1.9e-3
    tuned(tmp_path, start=start, periods=10)
    time = time_grid(start + 11 * PERIOD, step=PERIOD / 2000)
    source = tone(time, 0.94e-9) + tone(time, 0.94e-9, 10 * F0)
    output = tone(time, 2 * 0.94e-9, F0, 0.1) + tone(time, 0.1 * 0.94e-9, 10 * F0, -1.5)
    write_table(tmp_path / "tone.dat", "time", time, {"v(iout)": output, "i(vsignal_sense)": source})
    values = figures(run("tone", tmp_path))
    assert values["gain_f0"] == pytest.approx(2.0, rel=1e-4)
    assert values["reject_db"] == pytest.approx(20 * np.log10(20), abs=0.01)


def test_overload_recovery(tmp_path):
    release = 2.5e-3
    tuned(tmp_path, release=release)
    time = time_grid(release + 3e-3)
    since = np.maximum(time - release, 0)
    source = np.where(time < release, 10, 0.1) * tone(time, 0.94e-8)
    amplitude = np.where(time < release, 10, 0.2 + 9.8 * np.exp(-since / 0.2e-3))
    write_table(tmp_path / "overload.dat", "time", time,
                {"v(iout)": amplitude * tone(time, 0.94e-8), "i(vsignal_sense)": source})
    values = figures(run("overload", tmp_path))
    # within 10% of the final amplitude from tau ln(9.8 / 0.02) on, in whole periods
    assert 0.2 * np.log(490) - PERIOD * 1e3 < values["recovery_ms"] < 0.2 * np.log(490) + PERIOD * 1e3
    assert values["gain_after"] == pytest.approx(2.0, rel=1e-3)


def test_dead_output_after_overload_fails(tmp_path):
    release = 2.5e-3
    tuned(tmp_path, release=release)
    time = time_grid(release + 3e-3)
    source = np.where(time < release, 10, 0.1) * tone(time, 0.94e-8)
    output = np.where(time < release, 10, 1e-4) * tone(time, 0.94e-8)
    write_table(tmp_path / "overload.dat", "time", time, {"v(iout)": output, "i(vsignal_sense)": source})
    result = run("overload", tmp_path)
    assert result.returncode == 1
    assert "not come back" in result.stderr


def test_code_change(tmp_path):
    second, third, stop = 1.5e-3, 7.5e-3, 9e-3
    tuned(tmp_path, second=second, third=third, stop=stop)
    time = time_grid(stop)
    gain = np.select([time < second, time < third], [2.0, 0.07], 1.33)
    offset = (np.where((time >= second) & (time < third), 0.08 * np.exp(-(time - second) / 1e-3), 0)
              - np.where(time >= third, 0.02 * np.exp(-(time - third) / 0.1e-3), 0))
    source = tone(time, 0.47e-9)
    write_table(tmp_path / "code_change.dat", "time", time, {
        "v(iout)": gain * source, "i(vsignal_sense)": source,
        "v(xdut.inner)": 0.6 + offset, "v(xdut.vq)": np.full(len(time), 0.6)})
    values = figures(run("code_change", tmp_path))
    assert values["gain_start"] == pytest.approx(2.0, rel=1e-4)
    assert values["gain_after_1"] == pytest.approx(0.07, rel=1e-4)
    assert values["gain_after_2"] == pytest.approx(1.33, rel=1e-4)
    assert values["settle_after_ms_1"] == pytest.approx(np.log(16), rel=1e-3)
    assert values["settle_after_ms_2"] == pytest.approx(0.1 * np.log(4), rel=1e-3)


def test_code_change_without_settling_fails(tmp_path):
    second, third, stop = 1.5e-3, 7.5e-3, 9e-3
    tuned(tmp_path, second=second, third=third, stop=stop)
    time = time_grid(stop)
    source = tone(time, 0.47e-9)
    inner = np.where(time >= second, 0.5, 0.6)
    write_table(tmp_path / "code_change.dat", "time", time, {
        "v(iout)": 2 * source, "i(vsignal_sense)": source,
        "v(xdut.inner)": inner, "v(xdut.vq)": np.full(len(time), 0.6)})
    result = run("code_change", tmp_path)
    assert result.returncode == 1
    assert "5 mV band" in result.stderr


# stability

def write_loop(folder, name, margin):
    """Probe files of a loop T = 10 exp(-j (90 - margin) deg) / (1 + j f / 1 kHz)."""
    frequency = np.logspace(2, 6, 81)
    gain = 10 / (1 + 1j * frequency / 1e3) * np.exp(-1j * np.radians(90 - margin))

    # split T / (1 + T) between v(b) of the voltage run and -i(Vprobe) of the current run
    ratio = gain / (1 + gain)
    unused = np.ones(len(frequency), dtype=complex)
    write_table(folder / f"tian_{name}_v.dat", "frequency", frequency,
                {"v(xdut.x2.b)": 0.3 * ratio, f"i(vprobe_{name})": unused})
    write_table(folder / f"tian_{name}_i.dat", "frequency", frequency,
                {"v(xdut.x2.b)": unused, f"i(vprobe_{name})": -0.7 * ratio})


@pytest.mark.parametrize("margins", [(60.0, 45.0), (45.0, 60.0)])
def test_stability_takes_the_smallest_margin(tmp_path, margins):
    write_loop(tmp_path, "fvf", margins[0])
    write_loop(tmp_path, "vref", margins[1])
    values = figures(run("stability", tmp_path))
    # the unity crossing sits where the pole has turned the phase by nearly 90 degrees
    lag = np.degrees(np.arctan(np.sqrt(99)))
    assert values["pm_deg_fvf"] == pytest.approx(margins[0] + 90 - lag, abs=0.2)
    assert values["pm_deg_vref"] == pytest.approx(margins[1] + 90 - lag, abs=0.2)
    assert values["pm_deg"] == pytest.approx(min(margins) + 90 - lag, abs=0.2)


def test_stability_with_unpaired_run_fails(tmp_path):
    write_loop(tmp_path, "fvf", 60.0)
    write_loop(tmp_path, "vref", 50.0)
    (tmp_path / "tian_vref_i.dat").unlink()
    result = run("stability", tmp_path)
    assert result.returncode == 1
    assert "unpaired" in result.stderr


def test_stability_without_probe_files_fails(tmp_path):
    result = run("stability", tmp_path)
    assert result.returncode == 1
    assert "no tian_" in result.stderr


# command line

def test_folder_from_environment(tmp_path):
    ac_folder(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run("ac", environment=environment))["f0_khz"] == pytest.approx(9.0, rel=1e-3)


def test_usage_errors(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert run("ac", environment=environment).returncode == 2
    assert run("bode", tmp_path).returncode == 2
    result = run("ac", tmp_path / "absent")
    assert result.returncode == 1
    assert "no such folder" in result.stderr
