"""Figures of each testbench from the files its deck writes."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError
from . import budget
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
COMPARATOR_INPUT = "v(out)"

LAST_WINDOW = 2e-3
SETTLE_BAND = 5e-3
GAIN_PERIODS = 5
DEAD_GAIN = 0.1
THD_TONE_BAND = 1e-3
LEVEL_BAND = 5e-3


def _stimulus(folder):
    path = folder / "stimulus.txt"
    return path, read_settings(path)


def _tuned_frequency(folder, tolerance=0.015):
    """Return the tone frequency after checking it against the deck's own AC pass."""
    path, settings = _stimulus(folder)
    frequency = setting(settings, "frequency", path)
    table = read_table(folder / "ac.dat")
    centre, _ = response.peak(table.scale, table[OUTPUT])
    if abs(frequency / centre - 1) > tolerance:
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
    frequency, path, settings = _tuned_frequency(folder, THD_TONE_BAND)
    table = read_table(folder / "thd.dat")
    start = setting(settings, "start", path)
    periods = setting(settings, "periods", path)
    ratio = spectrum.thd(table.scale, table[OUTPUT], frequency, start, periods)

    # check that out sat where the deck was asked to hold it
    target = setting(settings, "target", path)
    level = transient.average(table.scale, table[COMPARATOR_INPUT], start, start + periods / frequency)
    if target > 0 and abs(level - target) > LEVEL_BAND:
        raise MeasureError(f"{path}: out averaged {level:.4g} V over the window, not the {target:.4g} V asked for")
    return [("thd_pct", 100 * ratio), ("out_v", level)]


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


STARTUP_BAND = 0.1e-9
STARTUP_HOLD = 10e-3
LEVEL_FLOOR = 0.2


def startup(folder):
    path, settings = _stimulus(folder)
    table = read_table(folder / "startup.dat")
    stop = setting(settings, "stop", path)

    # A filter whose bias never came up holds inner on vq at ground, with a quiet output.
    level = float(np.interp(stop, table.scale, table[LEVEL]))
    if level < LEVEL_FLOOR:
        raise MeasureError(f"{table.path}: vq is {level * 1e3:.3g} mV at {stop:.6g} s, so the filter never started")

    # settle inner on vq, then the output on its final current
    final = transient.average(table.scale, table[OUTPUT], stop - LAST_WINDOW, stop)
    try:
        inner = transient.settling_time(table.scale, table[INNER] - table[LEVEL], 0, stop, SETTLE_BAND)
        output = transient.settling_time(table.scale, table[OUTPUT] - final, 0, stop, STARTUP_BAND)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None
    settle = max(inner, output)
    if settle > stop - STARTUP_HOLD:
        raise MeasureError(f"{table.path}: the filter settles only {(stop - settle) * 1e3:.3g} ms before the end")
    return [("startup_ms", settle * 1e3), ("inner_ms", inner * 1e3), ("output_ms", output * 1e3),
            ("output_na", final * 1e9)]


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


IREF_STEPS_NA = (5, 10, 15)
UNIT_CURRENT = 0.625e-9
COMPARATOR_THRESHOLD = 4e-9
QUIET_HOLD = 1e-3
IDLE_WINDOW = 0.5
IDLE_DRIFT = 0.05


def iref_tracking(folder):
    centres = []
    for iref in IREF_STEPS_NA:
        table = read_table(folder / f"ac_iref_{iref}.dat")
        try:
            centres.append(response.centre_and_q(table.scale, table[OUTPUT])[0])
        except MeasureError as error:
            raise MeasureError(f"{table.path}: {error}") from None

    # A pass that missed its reference current repeats its neighbour's f0.
    if not all(low < high for low, high in zip(centres, centres[1:])):
        raise MeasureError(f"{folder}: f0 does not rise with iref ({', '.join(f'{c:.6g}' for c in centres)} Hz)")
    # compare the relative changes about 10 nA
    low, middle, high = centres
    spread = (IREF_STEPS_NA[-1] - IREF_STEPS_NA[0]) / IREF_STEPS_NA[1]
    figures = [(f"f0_khz_{iref}na", centre / 1e3) for iref, centre in zip(IREF_STEPS_NA, centres)]
    return figures + [("tracking", (high - low) / middle / spread)]


def _quiet_time(time, current, start, stop, threshold, hold):
    """Time from start until current stays at or below threshold, held for at least hold before stop."""
    t, i = transient._window(time, current, start, stop)
    above = np.nonzero(i > threshold)[0]
    if len(above) == 0:
        return 0.0

    # interpolate the last fall through the threshold
    last = int(above[-1])
    if last == len(i) - 1:
        raise MeasureError(f"the output is still above {threshold * 1e9:.3g} nA at {stop:.6g} s")
    crossing = t[last] + (i[last] - threshold) / (i[last] - i[last + 1]) * (t[last + 1] - t[last])
    if crossing > stop - hold:
        raise MeasureError(
            f"the output falls below {threshold * 1e9:.3g} nA only {(stop - crossing) * 1e3:.3g} ms before {stop:.6g} s")
    return float(crossing - start)


def _code_change(table, name, change, stop, code):
    """Peak, lowest current, quiet time and settling after one code change."""
    t, i = transient._window(table.scale, table[OUTPUT], change, stop)
    unit = code * UNIT_CURRENT
    if unit <= 0:
        raise MeasureError(f"{table.path}: {name} changes to code {code:g}, which turns the filter off")
    top = int(np.argmax(i))

    # A filter that never started stays far from vq, so its quiet output proves nothing.
    offset = table[INNER] - table[LEVEL]
    try:
        quiet = _quiet_time(table.scale, table[OUTPUT], change, stop, COMPARATOR_THRESHOLD, QUIET_HOLD)
        settle = transient.settling_time(table.scale, offset, change, stop, SETTLE_BAND)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {name}: {error}") from None
    if settle > stop - change - QUIET_HOLD:
        raise MeasureError(f"{table.path}: {name}: inner settles only {(stop - change - settle) * 1e3:.3g} ms before the end")
    return [
        (f"{name}_peak_i0", i[top] / unit),
        (f"{name}_peak_ms", (t[top] - change) * 1e3),
        (f"{name}_low_na", np.min(i) * 1e9),
        (f"{name}_ignore_ms", quiet * 1e3),
        (f"{name}_settle_ms", settle * 1e3),
    ]


def switch_on(folder):
    path, settings = _stimulus(folder)
    early = read_table(folder / "switch_on.dat")
    slow = read_table(folder / "code_up.dat")
    late = read_table(folder / "late_on.dat")

    def value(name):
        return setting(settings, name, path)

    # take the idle current before the late switch-on, once it has stopped drifting
    change = value("late_change")
    idle = transient.average(late.scale, late[SUPPLY], change - IDLE_WINDOW, change)
    before = transient.average(late.scale, late[SUPPLY], change - 2 * IDLE_WINDOW, change - IDLE_WINDOW)
    if idle <= 0:
        raise MeasureError(f"{late.path}: the supply current at N = 0 is {idle:.3g} A")
    if abs(before / idle - 1) > IDLE_DRIFT:
        raise MeasureError(f"{late.path}: the supply current at N = 0 still drifts ({before:.3g} A, then {idle:.3g} A)")
    figures = [("idd_off_na", idle * 1e9)]

    figures += _code_change(early, "on15", value("on15_change"), value("down_change"), value("on15_code"))
    figures += _code_change(early, "down", value("down_change"), value("down_stop"), value("down_code"))
    figures += _code_change(slow, "on1", value("on1_change"), value("up_change"), value("on1_code"))
    figures += _code_change(slow, "up", value("up_change"), value("up_stop"), value("up_code"))
    figures += _code_change(late, "late", change, value("late_stop"), value("late_code"))
    return figures


BENCHES = {
    "ac": ac,
    "step": step,
    "thd": thd,
    "noise": noise,
    "supply": supply,
    "startup": startup,
    "tone": tone,
    "overload": overload,
    "code_change": code_change,
    "stability": stability,
    "comparator": comparator,
    "iref_tracking": iref_tracking,
    "switch_on": switch_on,
    "noise_budget": budget.noise_budget,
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
