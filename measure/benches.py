"""Figures of each testbench from the files its deck writes."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError
from . import loop
from . import noise as noise_math
from . import response
from . import spectrum
from . import transient
from .wrdata import read_settings, read_table, setting

OUTPUT = "v(iout)"
SOURCE = "i(vsignal_sense)"
INNER = "v(xdut.inner)"
LEVEL = "v(xdut.vq)"
SUPPLY = "i(vdd_sense)"

LAST_WINDOW = 2e-3
SETTLE_BAND = 5e-3
GAIN_PERIODS = 5
DEAD_GAIN = 0.1


def _stimulus(folder):
    path = folder / "stimulus.txt"
    return path, read_settings(path)


def _tuned_frequency(folder):
    """Return the tone frequency after checking it against the deck's own AC pass."""
    path, settings = _stimulus(folder)
    frequency = setting(settings, "frequency", path)
    table = read_table(folder / "ac.dat")
    centre, _ = response.peak(table.scale, table[OUTPUT])
    if abs(frequency / centre - 1) > 0.015:
        raise MeasureError(f"{path}: tone at {frequency:.6g} Hz, but the AC peak is at {centre:.6g} Hz")
    return frequency, path, settings


def ac(folder):
    results = {}
    for n_code, q_code in ((15, 2), (1, 2), (15, 3), (1, 3)):
        table = read_table(folder / f"ac_n{n_code}_q{q_code}.dat")
        try:
            results[n_code, q_code] = response.centre_and_q(table.scale, table[OUTPUT])
        except MeasureError as error:
            raise MeasureError(f"{table.path}: {error}") from None
    return [
        ("f0_khz", results[15, 2][0] / 1e3),
        ("q", results[15, 2][1]),
        ("f0_ratio", results[15, 2][0] / results[1, 2][0]),
        ("f0_n1_khz", results[1, 2][0] / 1e3),
        ("q_n1", results[1, 2][1]),
        ("q3", results[15, 3][1]),
        ("q3_n1", results[1, 3][1]),
    ]


def step(folder):
    frequency, path, settings = _tuned_frequency(folder)
    table = read_table(folder / "step.dat")
    ratio = transient.decay_ratio(table.scale, table[OUTPUT], table[SOURCE], setting(settings, "step", path), frequency)
    return [("decay_ratio", ratio)]


def thd(folder):
    frequency, path, settings = _tuned_frequency(folder)
    table = read_table(folder / "thd.dat")
    start = setting(settings, "start", path)
    periods = setting(settings, "periods", path)
    ratio = spectrum.thd(table.scale, table[OUTPUT], frequency, start, periods)
    return [("thd_pct", 100 * ratio)]


def noise(folder):
    frequency, path, settings = _tuned_frequency(folder)

    # measure the output sine
    table = read_table(folder / "signal.dat")
    start = setting(settings, "start", path)
    periods = setting(settings, "periods", path)
    amplitude = spectrum.amplitudes(table.scale, table[OUTPUT], frequency, start, periods, [1])[0]
    signal = amplitude / math.sqrt(2)

    # integrate the output noise, read through 1 V/A
    spectrum_table = read_table(folder / "noise.dat")
    rms = noise_math.integrated_rms(spectrum_table.scale, spectrum_table["onoise_spectrum"])
    if rms <= 0:
        raise MeasureError(f"{spectrum_table.path}: no output noise")
    return [
        ("dr_db", 20 * math.log10(signal / rms)),
        ("signal_na", signal * 1e9),
        ("noise_pa", rms * 1e12),
    ]


def supply(folder):
    table = read_table(folder / "supply.dat")
    stop = table.scale[-1]
    start = stop - LAST_WINDOW
    current = transient.average(table.scale, table[SUPPLY], start, stop)
    offset = transient.largest_magnitude(table.scale, table[INNER] - table[LEVEL], start, stop)
    return [("idd_ua", current * 1e6), ("settle_mv", offset * 1e3)]


def tone(folder):
    frequency, path, settings = _tuned_frequency(folder)
    table = read_table(folder / "tone.dat")
    start = setting(settings, "start", path)
    periods = setting(settings, "periods", path)
    centre = transient.gain(table.scale, table[OUTPUT], table[SOURCE], frequency, start, periods)
    high = transient.gain(table.scale, table[OUTPUT], table[SOURCE], frequency, start, periods, order=10)
    if high <= 0:
        raise MeasureError(f"{table.path}: no output at {10 * frequency:.6g} Hz")
    return [("gain_f0", centre), ("reject_db", 20 * math.log10(centre / high))]


def overload(folder):
    frequency, path, settings = _tuned_frequency(folder)
    table = read_table(folder / "overload.dat")
    release = setting(settings, "release", path)
    stop = table.scale[-1]

    # Check the gain first, because a filter stuck after the overload "recovers" at once to its dead level.
    start = release + (math.floor((stop - release) * frequency + 1e-9) - GAIN_PERIODS) / frequency
    after = transient.gain(table.scale, table[OUTPUT], table[SOURCE], frequency, start, GAIN_PERIODS)
    if after < DEAD_GAIN:
        raise MeasureError(f"{table.path}: the output has not come back after the overload (gain {after:.3g} at f0)")
    recovery = transient.recovery_time(table.scale, table[OUTPUT], frequency, release, stop)
    return [("recovery_ms", recovery * 1e3), ("gain_after", after)]


def code_change(folder):
    frequency, path, settings = _tuned_frequency(folder)
    table = read_table(folder / "code_change.dat")
    second = setting(settings, "second", path)
    third = setting(settings, "third", path)
    stop = setting(settings, "stop", path)
    offset = table[INNER] - table[LEVEL]

    def gain_before(end):
        start = end - GAIN_PERIODS / frequency
        return transient.gain(table.scale, table[OUTPUT], table[SOURCE], frequency, start, GAIN_PERIODS)

    return [
        ("gain_start", gain_before(second)),
        ("settle_after_ms_1", 1e3 * transient.settling_time(table.scale, offset, second, third, SETTLE_BAND)),
        ("gain_after_1", gain_before(third)),
        ("settle_after_ms_2", 1e3 * transient.settling_time(table.scale, offset, third, stop, SETTLE_BAND)),
        ("gain_after_2", gain_before(stop)),
    ]


def comparator(folder):
    frequency, path, settings = _tuned_frequency(folder)
    start = setting(settings, "start", path)
    stop = start + setting(settings, "periods", path) / frequency
    figures = []
    for case in ("signal", "quiet"):
        table = read_table(folder / f"comparator_{case}.dat")
        levels = 0.5 * table["v(supply)"]
        figures.append((f"edges_{case}", transient.rising_edges(table.scale, table["v(decision)"], levels, start, stop)))
    return figures


def _probe_vectors(table):
    voltages = [name for name in table.names() if name.startswith("v(")]
    currents = [name for name in table.names() if name.startswith("i(") or name.endswith("#branch")]
    if len(voltages) != 1 or len(currents) != 1 or len(table.names()) != 2:
        raise MeasureError(f"{table.path}: expected one v(b) and one i(Vprobe), found {', '.join(table.names())}")
    return table[voltages[0]], table[currents[0]]


def stability(folder):
    names = sorted(path.name[len("tian_"):-len("_v.dat")] for path in folder.glob("tian_*_v.dat"))
    currents = sorted(path.name[len("tian_"):-len("_i.dat")] for path in folder.glob("tian_*_i.dat"))
    if not names:
        raise MeasureError(f"{folder}: no tian_*_v.dat files")
    if names != currents:
        raise MeasureError(f"{folder}: unpaired probe files (voltage runs {names}, current runs {currents})")

    figures = []
    for name in names:
        voltage_run = read_table(folder / f"tian_{name}_v.dat")
        current_run = read_table(folder / f"tian_{name}_i.dat")
        if voltage_run.scale.shape != current_run.scale.shape or not np.allclose(
                voltage_run.scale, current_run.scale, rtol=1e-9):
            raise MeasureError(f"{folder}: the two runs of loop {name} have different sweeps")
        b_voltage, _ = _probe_vectors(voltage_run)
        _, probe_current = _probe_vectors(current_run)
        try:
            _, margin = loop.phase_margin(voltage_run.scale, loop.loop_gain(b_voltage, probe_current))
        except MeasureError as error:
            raise MeasureError(f"loop {name}: {error}") from None
        figures.append((f"pm_deg_{name}", margin))
    figures.append(("pm_deg", min(value for _, value in figures)))
    return figures


BENCHES = {
    "ac": ac,
    "step": step,
    "thd": thd,
    "noise": noise,
    "supply": supply,
    "tone": tone,
    "overload": overload,
    "code_change": code_change,
    "stability": stability,
    "comparator": comparator,
}


def measure(bench, folder):
    """Return the figures of one bench as (name, value) pairs, all finite."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    figures = BENCHES[bench](folder)
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures
