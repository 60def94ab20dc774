"""Temperature coefficient of f0 from the ac runs at the datasheet's corners."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "datasheet" / "calmbandpass.toml"
CORNERS = ("tt_cold", "tt", "tt_hot")
REFERENCE = "tt"
LINE = re.compile(r"^ac (\S+): (.*)$")


def corner_temperatures(config):
    """Temperature of every corner in a configuration and the files it includes."""
    settings = tomllib.loads(config.read_text())
    included = settings.get("include", [])
    if isinstance(included, str):
        included = [included]
    temperatures = {}
    for name in included:
        temperatures.update(corner_temperatures(ROOT / name))
    for corner in settings.get("corner", []):
        temperatures[corner["name"]] = float(corner["temp"])
    return temperatures


def centre_frequencies(lines):
    """f0 in kHz of each corner from the lines that signoff sim printed for the ac bench."""
    centres = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = dict(item.split("=", 1) for item in match.group(2).split(", ") if "=" in item)
        if "f0_khz" not in figures:
            raise ValueError(f"no f0_khz in: {line.strip()}")
        centres[match.group(1)] = float(figures["f0_khz"])
    return centres


def coefficient(temperatures, centres):
    """Least-squares slope of f0 over temperature, in % of f0 at the reference corner per K."""
    missing = [corner for corner in CORNERS if corner not in centres or corner not in temperatures]
    if missing:
        raise ValueError(f"no f0 or temperature for {', '.join(missing)}")
    x = [temperatures[corner] for corner in CORNERS]
    y = [centres[corner] for corner in CORNERS]
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread <= 0:
        raise ValueError("the corners share one temperature")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return 100 * slope / centres[REFERENCE]


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 datasheet/tempco.py OUT_TXT", file=sys.stderr)
        return 2
    try:
        centres = centre_frequencies(Path(arguments[0]).read_text().splitlines())
        value = coefficient(corner_temperatures(CONFIG), centres)
    except (OSError, ValueError, KeyError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    print(f"f0_tc_pct_per_k = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
