"""wakeamp behavioural model."""

import argparse
import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Loop and gain bench
LOOP_RESISTANCE = 1.0
LOOP_INDUCTANCE = 1e-3
CALIBRATION_RESISTANCE = 10e3
CALIBRATION_CAPACITANCE = 100e-9
REFERENCE_FREQUENCY = 10e3

# Emitter areas of the core
# QB holds 100 instances of Nx = 10 against QA's 128 of Nx = 1, and each pair side 128 of Nx = 10.
EMITTER_RATIO = 1000 / 128
PAIR_RATIO = 10

# Base resistance of a pair side
# The kit's npn13G2 card gives rbx + rbi = 12.1 ohm at Nx = 10, and a side holds 128 instances.
BASE_RESISTANCE = 12.1 / 128

# Emission coefficient of npn13G2
# The kit's card sets nf = 1.018 at every corner, so each VBE is 1.018 VT ln(Ic / Is).
EMISSION_COEFFICIENT = 1.018

SETTLING_FRACTION = 0.01

PARAMETERS = {
    "temperature_c": "temperature of the corner",
    "load_ohm": "RL, each collector load",
    "input_ohm": "R1, each input resistor of the second stage",
    "feedback_ohm": "R2, each feedback resistor of the second stage",
    "base_ohm": "Rb, each base resistor from the replica's base line",
    "emitter_ohm": "RE, the resistor of the wide replica QB",
    "beta": "current gain of the pair, collector over base current",
    "degeneration_ohm": "re of a pair side, fitted to the core's transconductance, negative where gm exceeds Ic / n VT",
    "collector_pole_hz": "pole of the collectors loaded by RL and R1",
    "core_loop_crossover_hz": "unity-gain frequency of the auto-bias loop",
    "ota_dc_gain": "open-loop differential gain of wa_ota at DC",
    "ota_first_pole_hz": "first pole of wa_ota's open-loop gain",
    "ota_second_pole_hz": "second pole of wa_ota's open-loop gain",
    "ota_noise_v": "input noise density of wa_ota at 10 kHz, V/rtHz",
    "ota_noise_1k_v": "input noise density of wa_ota at 1 kHz, V/rtHz",
    "ota_hd3_dbc": "HD3 of the second stage alone at ota_hd3_output_v",
    "ota_hd3_output_v": "peak differential output of the HD3 reference",
    "bias_start_s": "time from EN until the bias currents are within 1%",
    "core_start_s": "time from a step of ib_ea until the replica current is within 1%",
    "ota_start_s": "time from EN until the output common mode of wa_ota, with its own bias, is within 1%",
    "mute_release_s": "time from EN until the core's collector mute passes a differential signal within 1%",
}


class ModelError(Exception):
    pass


def load_parameters(path):
    """Read a parameter file, failing on a missing, unknown or non-finite entry."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return check_parameters(raw, path)


def check_parameters(raw, path):
    """Check a table of parameters read from path, failing on a missing, unknown or non-finite entry."""
    if not isinstance(raw, dict):
        raise ModelError(f"{path} holds no table of parameters")

    # Check every entry
    missing = [name for name in PARAMETERS if name not in raw]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    unknown = [name for name in raw if name not in PARAMETERS]
    if unknown:
        raise ModelError(f"{path} has unknown entries {', '.join(unknown)}")
    parameters = {}
    for name in PARAMETERS:
        value = raw[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {value!r}, not a finite number")
        parameters[name] = float(value)

    # Check the signs
    positive = [name for name in PARAMETERS if name not in ("temperature_c", "ota_hd3_dbc", "degeneration_ohm")]
    for name in positive:
        if parameters[name] <= 0:
            raise ModelError(f"{path}: {name} is {parameters[name]}, not positive")
    if parameters["ota_noise_1k_v"] < parameters["ota_noise_v"]:
        raise ModelError(f"{path}: ota_noise_1k_v is below ota_noise_v, so the OTA would have no flicker noise "
                         "but less noise at 1 kHz")
    if parameters["ota_hd3_dbc"] >= 0:
        raise ModelError(f"{path}: ota_hd3_dbc is {parameters['ota_hd3_dbc']}, not below the fundamental")

    # Bound the fitted degeneration
    # It lumps every departure from Ic / n VT, so it may be slightly negative, but never near 1 / gm.
    feedback = 1 + pair_current(parameters) / junction_voltage(parameters) * parameters["degeneration_ohm"]
    if not 0.5 < feedback < 2:
        raise ModelError(f"{path}: degeneration_ohm of {parameters['degeneration_ohm']:.4g} ohm changes gm "
                         f"by a factor {1 / feedback:.3g}, which no pair does")
    return parameters


def thermal_voltage(p):
    return BOLTZMANN * (p["temperature_c"] + KELVIN) / CHARGE


def junction_voltage(p):
    """n VT, the voltage that multiplies the collector current e-fold."""
    return EMISSION_COEFFICIENT * thermal_voltage(p)


def thermal_noise(p, resistance):
    """Thermal noise density of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (p["temperature_c"] + KELVIN) * resistance


# Auto-bias loop

def base_current_error(p):
    """Share of QA's current lost to the bases of the pair and both replicas."""
    return (2 * PAIR_RATIO + 2) / p["beta"]


def replica_current(p):
    """Collector current of QB, from n VT ln(N Ic_A / Ic_B) = I_E RE with QA short by the base currents."""
    error = base_current_error(p)
    return junction_voltage(p) * (math.log(EMITTER_RATIO) + math.log(1 - error)) \
        / (p["emitter_ohm"] * (1 + 1 / p["beta"]))


def pair_current(p):
    """Collector current of a pair side, M times QA's at the same VBE."""
    return PAIR_RATIO * replica_current(p) * (1 - base_current_error(p))


def pair_transconductance(p):
    """gm of a pair side, degenerated by re."""
    intrinsic = pair_current(p) / junction_voltage(p)
    return intrinsic / (1 + intrinsic * p["degeneration_ohm"])


# Signal path

def input_impedance(p):
    """Differential impedance of the pair's bases, Rb against r_pi on each side."""
    r_pi = p["beta"] * (junction_voltage(p) / pair_current(p) + p["degeneration_ohm"])
    return 2 * (p["base_ohm"] * r_pi / (p["base_ohm"] + r_pi))


def loop_impedance(frequency):
    return LOOP_RESISTANCE + 2j * np.pi * frequency * LOOP_INDUCTANCE


def emf_to_input(p, frequency):
    """Base voltage per volt of EMF in series with the loop."""
    z_in = input_impedance(p)
    return z_in / (z_in + loop_impedance(frequency))


def calibration_to_input(p, frequency):
    """Base voltage per volt of the gain bench's calibration source, through Rcal and Ccal."""
    z_in = input_impedance(p)
    z_loop = loop_impedance(frequency)
    shunt = z_in * z_loop / (z_in + z_loop)
    series = CALIBRATION_RESISTANCE + 1 / (2j * np.pi * frequency * CALIBRATION_CAPACITANCE)
    return shunt / (shunt + series)


def calibration_emf(frequency):
    """Equivalent EMF per volt of calibration source, Vcal w La / Rcal."""
    return 2 * np.pi * frequency * LOOP_INDUCTANCE / CALIBRATION_RESISTANCE


def core_gain(p, frequency):
    """Differential open-circuit collector voltage per volt at the bases, source impedance RL."""
    return -pair_transconductance(p) * p["load_ohm"] / (1 + 1j * frequency / p["collector_pole_hz"])


def ota_gain(p, frequency):
    """Open-loop differential gain of wa_ota with two poles."""
    s = 1j * frequency
    return p["ota_dc_gain"] / ((1 + s / p["ota_first_pole_hz"]) * (1 + s / p["ota_second_pole_hz"]))


def source_resistance(p):
    """Resistance from a collector's Thevenin source to the summing node, RL + R1."""
    return p["load_ohm"] + p["input_ohm"]


def feedback_factor(p):
    return source_resistance(p) / (source_resistance(p) + p["feedback_ohm"])


def stage_gain(p, frequency):
    """Inverting gain of the second stage from the collectors' Thevenin voltage, -R2 / (RL + R1) T / (1 + T)."""
    loop_gain = ota_gain(p, frequency) * feedback_factor(p)
    return -p["feedback_ohm"] / source_resistance(p) * loop_gain / (1 + loop_gain)


def gain(p, frequency):
    """Output per volt of EMF in series with the loop."""
    return emf_to_input(p, frequency) * core_gain(p, frequency) * stage_gain(p, frequency)


def bench_gain(p, frequency):
    """Output per volt of equivalent EMF, as the gain bench injects it through Rcal and Ccal."""
    path = calibration_to_input(p, frequency) * core_gain(p, frequency) * stage_gain(p, frequency)
    return path / calibration_emf(frequency)


def ideal_gain(p):
    """Gain of the resistor ratios alone, M ln N RL / RE R2 / (R1 + RL), with ideal devices."""
    return PAIR_RATIO * math.log(EMITTER_RATIO) * p["load_ohm"] / p["emitter_ohm"] \
        * p["feedback_ohm"] / source_resistance(p)


# Noise

def noise_contributions(p, frequency):
    """Each source's noise density referred to the loop EMF, V^2/Hz."""
    temperature = p["temperature_c"] + KELVIN
    gm = pair_transconductance(p)
    to_emf = 1 / abs(emf_to_input(p, frequency)) ** 2
    contributions = {}

    # Take the loop's own resistance
    contributions["loop resistance"] = thermal_noise(p, LOOP_RESISTANCE)

    # Refer the pair's sources at its bases
    contributions["pair collector shot"] = 2 * 2 * CHARGE * pair_current(p) / gm ** 2 * to_emf
    contributions["pair base resistance"] = 2 * thermal_noise(p, BASE_RESISTANCE) * to_emf

    # Refer the currents into each base node to the EMF
    # A current into one base node gives the same differential base voltage as an EMF of Z_loop/2 times it,
    # when each node sees Rb against r_pi to AC ground.
    base_current = pair_current(p) / p["beta"]
    current_to_emf = abs(loop_impedance(frequency)) ** 2 / 4
    contributions["base shot"] = 2 * 2 * CHARGE * base_current * current_to_emf
    contributions["Rb"] = 2 * 4 * BOLTZMANN * temperature / p["base_ohm"] * current_to_emf

    # Refer the second stage's sources through the collectors' Thevenin gain
    to_bases = 1 / (gm * p["load_ohm"]) ** 2 * to_emf
    source = source_resistance(p)
    contributions["RL"] = 2 * thermal_noise(p, p["load_ohm"]) * to_bases
    contributions["R1"] = 2 * thermal_noise(p, p["input_ohm"]) * to_bases
    contributions["R2"] = 2 * thermal_noise(p, p["feedback_ohm"]) * (source / p["feedback_ohm"]) ** 2 * to_bases
    ota_to_source = (source + p["feedback_ohm"]) / p["feedback_ohm"]
    contributions["OTA"] = ota_noise(p, frequency) * ota_to_source ** 2 * to_bases
    return contributions


def ota_noise(p, frequency):
    """Input noise of wa_ota, V^2/Hz, a white floor plus a 1/f part through its values at 1 and 10 kHz."""
    at_1k = p["ota_noise_1k_v"] ** 2
    at_10k = p["ota_noise_v"] ** 2
    flicker = (at_1k - at_10k) / (1 / 1e3 - 1 / 10e3)
    return at_10k - flicker / 10e3 + flicker / frequency


def noise_density(p, frequency):
    """Total EMF-referred noise density, V/rtHz."""
    return math.sqrt(sum(noise_contributions(p, frequency).values()))


# Distortion

def pair_hd3(p, output_peak):
    """HD3 of the grounded-emitter pair, whose differential current is 2 Ic sinh(v / 2VT), with re's feedback."""
    gm_intrinsic = pair_current(p) / junction_voltage(p)
    feedback = 1 + gm_intrinsic * p["degeneration_ohm"]
    input_peak = output_peak / abs(gain(p, REFERENCE_FREQUENCY))
    junction_peak = input_peak / feedback
    return (junction_peak / junction_voltage(p)) ** 2 / 96 / feedback


def ota_hd3(p, output_peak):
    """HD3 of the second stage, a cubic term scaled from its reference amplitude."""
    reference = 10 ** (p["ota_hd3_dbc"] / 20)
    return reference * (output_peak / p["ota_hd3_output_v"]) ** 2


def third_harmonic_turn(p):
    """Angle of the second stage's term against the pair's, in radians.

    The model takes the two terms in antiphase before the loop, and turns the stage's term by the phase
    of 1 / (1 + T) at the third harmonic, by which the loop suppresses it.
    """
    loop_gain = ota_gain(p, 3 * REFERENCE_FREQUENCY) * feedback_factor(p)
    return np.pi - np.angle(1 + loop_gain)


def hd3_dbc(p, output_peak):
    """HD3 at a peak differential output, the two stages' terms added at their angle."""
    turn = np.exp(1j * third_harmonic_turn(p))
    return 20 * math.log10(abs(pair_hd3(p, output_peak) + ota_hd3(p, output_peak) * turn))


def hd3_angle_deg(p):
    """Angle between the pair's and the second stage's third harmonics at the output."""
    angle = math.degrees(third_harmonic_turn(p)) % 360
    return 360 - angle if angle > 180 else angle


# Wake-up

def settling_time(crossover_hz):
    """Time for a first-order loop to settle within SETTLING_FRACTION."""
    return math.log(1 / SETTLING_FRACTION) / (2 * math.pi * crossover_hz)


def ota_loop_crossover(p):
    """Unity-gain frequency of the second stage's loop, GBW times the feedback factor."""
    return p["ota_dc_gain"] * p["ota_first_pole_hz"] * feedback_factor(p)


def wake_time(p):
    """Time from EN until the gain is within 1%, the blocks starting one after the other.

    The bias starts first. The core then starts from its bias current, and the second stage
    follows the collectors. The second stage's own start includes its bias, taken off once.
    The collector mute lets the signal in only once its own ramp is done, which may be later.
    """
    stage_start = max(p["ota_start_s"] - p["bias_start_s"], settling_time(ota_loop_crossover(p)))
    return max(p["bias_start_s"] + p["core_start_s"] + stage_start, p["mute_release_s"])


# Figures

def figures(p):
    """The model's own figures, each named as the model's."""
    frequency = REFERENCE_FREQUENCY
    return {
        "model_gain_db": 20 * math.log10(abs(bench_gain(p, frequency))),
        "model_emf_gain_db": 20 * math.log10(abs(gain(p, frequency))),
        "model_ideal_gain_db": 20 * math.log10(ideal_gain(p)),
        "model_replica_ua": 1e6 * replica_current(p),
        "model_pair_ma": 1e3 * pair_current(p),
        "model_ota_gbw_mhz": 1e-6 * p["ota_dc_gain"] * p["ota_first_pole_hz"],
        "model_ota_loop_crossover_khz": 1e-3 * ota_loop_crossover(p),
        "model_ota_second_pole_mhz": 1e-6 * p["ota_second_pole_hz"],
        "model_collector_pole_mhz": 1e-6 * p["collector_pole_hz"],
        "model_noise_10k_nv": 1e9 * noise_density(p, frequency),
        "model_hd3_100mv_dbc": hd3_dbc(p, 0.1),
        "model_hd3_angle_deg": hd3_angle_deg(p),
        "model_core_loop_settling_us": 1e6 * settling_time(p["core_loop_crossover_hz"]),
        "model_wake_us": 1e6 * wake_time(p),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wakeamp model's figures for one parameter file.")
    parser.add_argument("parameters", help="JSON file of the parameters at one corner")
    arguments = parser.parse_args(argv)
    try:
        p = load_parameters(arguments.parameters)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: parameters from {arguments.parameters}", file=sys.stderr)
    for name, value in figures(p).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
