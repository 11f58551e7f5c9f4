"""Emitter count of the core."""

import argparse
import csv
import math
import sys
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(PROJECT / "model"))
import wakeamp  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
PARAMETERS = PROJECT / "doc" / "records" / "model_parameters.csv"
LIMITS = PROJECT / "signoff" / "wakeamp.limits.toml"
OUTPUT = PROJECT / "doc" / "records" / "emitter_count.csv"
REFERENCE_FREQUENCY = 10e3

# Size the chip and the array
# The SG13G2 Layout Rules recommend at most 4,000 npn13G2 emitters on a chip (section 6.1.3).
CHIP_EMITTERS = 4000
WIDE_NX = 10
SLOT_AREA_UM2 = 27.0 * 11.0
UNITS_PER_SLOT = 2

# Take the enabled supply power, mW
# These come from the supply bench on the extracted blocks, run by
# signoff sim signoff/wakeamp.toml supply --corner typical,slow,fast --samples 0.
SUPPLY_POWER_MW = {"typical": 2.4962, "slow": 1.9421, "fast": 3.4040}

# Take each group's spread of the gain, dB
# Each group was drawn alone over 20 samples at the typical corner (ac bench, schematic).
GROUP_SIGMA_DB = {"pair": 0.054, "unit": 0.109, "wide": 0.043, "mirror": 0.026}

# Take the gain of the 20-sample row, dB
# These are the gain without mismatch and the lowest and highest of the 20 samples at the
# typical corner (ac bench in .ci/run, extracted blocks).
NOMINAL_GAIN_DB = 40.000
LOWEST_SAMPLE_DB = 39.699
HIGHEST_SAMPLE_DB = 40.161


class CountError(Exception):
    pass


def progress(message):
    print(f"emitter_count: {message}", file=sys.stderr)


@dataclass(frozen=True)
class Array:
    """The core's npn13G2 devices, pair and QB of Nx=10 and QA of Nx=1."""
    name: str
    pair: int
    wide: int
    unit: int

    def emitters(self):
        return 2 * self.pair * WIDE_NX + self.wide * WIDE_NX + self.unit

    def slots(self):
        return 2 * self.pair + self.wide + math.ceil(self.unit / UNITS_PER_SLOT)

    def pair_ratio(self):
        return self.pair * WIDE_NX / self.unit

    def emitter_ratio(self):
        return self.wide * WIDE_NX / self.unit


TODAY = Array("today", pair=128, wide=100, unit=128)
CASES = [
    TODAY,
    Array("pair halved", pair=64, wide=100, unit=128),
    Array("all halved", pair=64, wide=50, unit=64),
]

# Take one Nx=10 device's base resistance
DEVICE_BASE_OHM = wakeamp.BASE_RESISTANCE * TODAY.pair


@contextmanager
def drawn(array):
    """Give the model another array, and put the drawn one back afterwards.

    The model holds the array as module constants, which its functions read when they are called.
    """
    saved = wakeamp.PAIR_RATIO, wakeamp.EMITTER_RATIO, wakeamp.BASE_RESISTANCE
    wakeamp.PAIR_RATIO = array.pair_ratio()
    wakeamp.EMITTER_RATIO = array.emitter_ratio()
    wakeamp.BASE_RESISTANCE = DEVICE_BASE_OHM / array.pair
    try:
        yield
    finally:
        wakeamp.PAIR_RATIO, wakeamp.EMITTER_RATIO, wakeamp.BASE_RESISTANCE = saved


def check_model_array():
    """Fail when the model's constants no longer describe today's array."""
    for name, value in [("PAIR_RATIO", TODAY.pair_ratio()), ("EMITTER_RATIO", TODAY.emitter_ratio())]:
        if not math.isclose(getattr(wakeamp, name), value, rel_tol=1e-12):
            raise CountError(f"the model's {name} is {getattr(wakeamp, name)}, not today's {value}")


def as_number(text):
    try:
        return float(text)
    except ValueError:
        return text


def read_parameters(path, temperatures):
    """Each corner's parameters from the model's parameter record."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in csv.reader(handle) if line and not line[0].startswith("#")]
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from None
    header = ["parameter"] + CORNERS
    if not lines or lines[0] != header:
        raise CountError(f"{path} does not start with the header {','.join(header)}")

    # Split the columns by corner
    raw = {corner: {} for corner in CORNERS}
    for line in lines[1:]:
        if len(line) != len(header):
            raise CountError(f"{path}: the row of {line[0]} has {len(line)} fields, not {len(header)}")
        name = line[0]
        if name in raw["typical"]:
            raise CountError(f"{path} gives {name} twice")
        for corner, text in zip(CORNERS, line[1:]):
            raw[corner][name] = as_number(text)

    # Check each corner as the model does
    by_corner = {}
    for corner in CORNERS:
        try:
            p = wakeamp.check_parameters(raw[corner], f"{path} ({corner})")
        except wakeamp.ModelError as error:
            raise CountError(str(error)) from None
        if abs(p["temperature_c"] - temperatures[corner]) > 0.5:
            raise CountError(f"{path}: the {corner} column is at {p['temperature_c']} C, "
                             f"not at the corner's {temperatures[corner]} C")
        by_corner[corner] = p
    progress(f"read {path}")
    return by_corner


def read_limits(path):
    """Supply and temperature of each corner, and the window and samples of the mismatch row."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
        corners = {corner["name"]: corner for corner in limits["corner"]}
        supplies = {name: float(corners[name]["vdd"]) for name in CORNERS}
        temperatures = {name: float(corners[name]["temp"]) for name in CORNERS}
        row = next(spec for spec in limits["spec"] if spec["name"] == "gain_mismatch")
        window = float(row["min"]), float(row["max"]), int(row["samples"])
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise CountError(f"{path} gives no corners or no gain_mismatch row ({error!r})") from None
    progress(f"read {path}")
    return supplies, temperatures, window


def operating_point(p):
    """The model's currents, gain and noise at one corner."""
    split = wakeamp.noise_contributions(p, REFERENCE_FREQUENCY)
    return {
        "replica": wakeamp.replica_current(p),
        "pair": wakeamp.pair_current(p),
        "junction": wakeamp.junction_voltage(p),
        "gain_db": 20 * math.log10(abs(wakeamp.bench_gain(p, REFERENCE_FREQUENCY))),
        "noise_nv": 1e9 * wakeamp.noise_density(p, REFERENCE_FREQUENCY),
        "base_resistance_nv": 1e9 * math.sqrt(split["pair base resistance"]),
        "base_shot_nv": 1e9 * math.sqrt(split["base shot"]),
    }


def emitter_scale(array, by_corner):
    """Factor on RE that keeps the pair's current of today at the typical corner.

    The model's replica and pair currents are inversely proportional to RE.
    """
    with drawn(TODAY):
        today = wakeamp.pair_current(by_corner["typical"])
    with drawn(array):
        return wakeamp.pair_current(by_corner["typical"]) / today


def spread(array, replica_ratio, window):
    """The 20-sample gain scaled from today's by each group's count of devices.

    The kit draws a 10% area error for every npn13G2 instance whatever its Nx, so a
    group's sigma goes with one over the root of its instances. PA and PB are taken
    to grow with the replica current, as they must to keep their VSD. The chance that
    a new draw fails the row takes the gain as normal about its nominal value.
    """
    counts = {"pair": TODAY.pair / array.pair, "unit": TODAY.unit / array.unit,
              "wide": TODAY.wide / array.wide, "mirror": 1 / replica_ratio}
    today = math.sqrt(sum(sigma ** 2 for sigma in GROUP_SIGMA_DB.values()))
    sigma = math.sqrt(sum(GROUP_SIGMA_DB[group] ** 2 * counts[group] for group in GROUP_SIGMA_DB))
    scale = sigma / today
    lowest = NOMINAL_GAIN_DB - scale * (NOMINAL_GAIN_DB - LOWEST_SAMPLE_DB)
    highest = NOMINAL_GAIN_DB + scale * (HIGHEST_SAMPLE_DB - NOMINAL_GAIN_DB)

    # Estimate how often a new draw of the row's samples leaves its window
    minimum, maximum, samples = window
    outside = 0.5 * math.erfc((NOMINAL_GAIN_DB - minimum) / (sigma * math.sqrt(2))) \
        + 0.5 * math.erfc((maximum - NOMINAL_GAIN_DB) / (sigma * math.sqrt(2)))
    return {
        "spread_scale": scale,
        "sigma_db": sigma,
        "lowest_db": lowest,
        "highest_db": highest,
        "margin_db": min(lowest - minimum, maximum - highest),
        "redraw_failure": 1 - (1 - outside) ** samples,
    }


def evaluate(array, by_corner, supplies, window):
    """Each corner's figures of one array against today's."""
    scale = emitter_scale(array, by_corner)
    rows = []
    for corner in CORNERS:
        p = by_corner[corner]
        q = dict(p, emitter_ohm=p["emitter_ohm"] * scale)

        # Evaluate the model on both arrays
        with drawn(TODAY):
            before = operating_point(p)
        with drawn(array):
            after = operating_point(q)

        # Add the replica and pair currents that change
        extra = 2 * (after["replica"] - before["replica"]) + 2 * (after["pair"] - before["pair"])
        density = (after["pair"] / array.pair) / (before["pair"] / TODAY.pair)
        row = {
            "case": array.name,
            "corner": corner,
            "pair_emitters": 2 * array.pair * WIDE_NX,
            "wide_emitters": array.wide * WIDE_NX,
            "unit_emitters": array.unit,
            "emitters": array.emitters(),
            "emitters_left": CHIP_EMITTERS - array.emitters(),
            "area_saved_um2": (TODAY.slots() - array.slots()) * SLOT_AREA_UM2,
            "emitter_ohm": q["emitter_ohm"],
            "replica_ua": 1e6 * after["replica"],
            "pair_ma": 2e3 * after["pair"],
            "extra_supply_ua": 1e6 * extra,
            "extra_power_mw": 1e3 * extra * supplies[corner],
            "power_mw": SUPPLY_POWER_MW[corner] + 1e3 * extra * supplies[corner],
            "noise_10k_nv": after["noise_nv"],
            "base_resistance_nv": after["base_resistance_nv"],
            "base_shot_nv": after["base_shot_nv"],
            "gain_db": after["gain_db"],
            "vbe_shift_mv": 1e3 * after["junction"] * math.log(density),
        }

        # Scale the spread at the corner of the mismatch run
        if corner == "typical":
            row.update(spread(array, after["replica"] / before["replica"], window))
        rows.append(row)
    return rows


COLUMNS = {
    "case": "{}", "corner": "{}", "pair_emitters": "{}", "wide_emitters": "{}", "unit_emitters": "{}",
    "emitters": "{}", "emitters_left": "{}", "area_saved_um2": "{:.0f}", "emitter_ohm": "{:.2f}",
    "replica_ua": "{:.2f}", "pair_ma": "{:.4f}", "extra_supply_ua": "{:.2f}", "extra_power_mw": "{:.4f}",
    "power_mw": "{:.4f}", "noise_10k_nv": "{:.4f}", "base_resistance_nv": "{:.4f}", "base_shot_nv": "{:.4f}",
    "gain_db": "{:.4f}", "vbe_shift_mv": "{:.2f}", "spread_scale": "{:.4f}", "sigma_db": "{:.4f}",
    "lowest_db": "{:.3f}", "highest_db": "{:.3f}", "margin_db": "{:.3f}", "redraw_failure": "{:.4f}",
}


def write(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by doc/records/emitter_count.py from the model at the parameters of "
                     "doc/records/model_parameters.csv, with the supply power of the extracted blocks\n")
        handle.write("# The spread columns hold the typical corner alone, scaled from the 20-sample runs by "
                     "each group's count of devices, not simulated\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([form.format(row[name]) if name in row else "" for name, form in COLUMNS.items()])
    progress(f"wrote {path}")


def print_table(rows):
    print(f"{'case':<12} {'corner':<8} {'emitters':>8} {'left':>5} {'area saved':>10} {'noise':>7} "
          f"{'power':>6} {'extra':>7} {'sigma':>6} {'lowest':>7} {'margin':>6} {'redraw':>6}")
    print(f"{'':<12} {'':<8} {'':>8} {'':>5} {'um2':>10} {'nV/rtHz':>7} {'mW':>6} {'uA':>7} {'dB':>6} "
          f"{'dB':>7} {'dB':>6} {'fails':>6}")
    for row in rows:
        spread = ""
        if "sigma_db" in row:
            spread = f"{row['sigma_db']:>6.3f} {row['lowest_db']:>7.3f} {row['margin_db']:>6.3f} " \
                f"{row['redraw_failure']:>6.1%}"
        print(f"{row['case']:<12} {row['corner']:<8} {row['emitters']:>8} {row['emitters_left']:>5} "
              f"{row['area_saved_um2']:>10.0f} {row['noise_10k_nv']:>7.4f} {row['power_mw']:>6.3f} "
              f"{row['extra_supply_ua']:>7.1f} {spread}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Weigh the core's npn13G2 count with the model at the three corners.")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="the model's parameter record")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the limits file that gives the corners")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="the table to write")
    arguments = parser.parse_args(argv)
    try:
        check_model_array()
        supplies, temperatures, window = read_limits(arguments.limits)
        by_corner = read_parameters(arguments.parameters, temperatures)
    except CountError as error:
        print(f"emitter_count: {error}", file=sys.stderr)
        return 1

    # Weigh each array
    rows = []
    for array in CASES:
        progress(f"evaluating {array.name}, {array.emitters()} emitters")
        rows += evaluate(array, by_corner, supplies, window)

    print_table(rows)
    write(arguments.output, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
