"""Operating-point seed for the small-signal benches."""

import argparse
import re
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
CELLS = ["wa_core", "wa_ota", "wa_bias"]
DRAWN = ["wa_core", "wa_ota"]
HBT = "npn13g2"
SUPPLIES = {"vdd", "vss", "0"}

# Name each bench level by the subcircuit under test, its path and the bench's own nets
# A level that holds the drawn OTA starts its transient from every node at 0 V, see seed_text.
LEVELS = {
    "guess_top.spice": {"cell": "wakeamp_open", "path": "xdut.xopen.", "from_zero": True,
                        "top_nets": ["xdut.pgate", "inp", "inn", "outp", "outn"]},
    "guess_open.spice": {"cell": "wakeamp_open", "path": "xdut.", "from_zero": True,
                         "top_nets": ["pgate", "inp", "inn", "outp", "outn"]},
    "guess_core.spice": {"cell": "wa_core", "path": "xdut.xcore.", "from_zero": False,
                         "top_nets": ["pgate", "inp", "inn", "cp", "cn"]},
    "guess_ota.spice": {"cell": "wa_ota", "path": "xdut.", "from_zero": True,
                        "top_nets": ["sum_p", "sum_n", "cp", "cn", "drive_p", "drive_n", "outp", "outn",
                                     "ib_ota"]},
}

# Seed the whole drawn macro, extracted flat, by the schematic's nets joined with underscores
# LVS merges the series segments of the replica base resistors, so the flat netlist lacks their joints.
MACRO = {"name": "guess_macro.spice", "cell": "wakeamp", "path": "xbench.xdut.", "from_zero": True,
         "top_nets": ["inp", "inn", "outp", "outn"]}
MERGED = {f"xopen_xcore_{chain}_tap{index}" for chain in ("unit", "wide") for index in (1, 2, 3)}


def subcircuits(text):
    """Map each subcircuit to its ports and its lines."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        ports = [word for word in match.group(2).split() if "=" not in word]
        found[match.group(1).lower()] = (ports, match.group(3).splitlines())
    return found


def inner_nets(ports, lines, known):
    """Nets of a subcircuit that are not its ports, in order of appearance."""
    nets = []
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.+":
            continue
        words = [word for word in line.split() if "=" not in word]
        name, rest = words[0].lower(), words[1:]
        if name.startswith("x"):
            model = rest[-1].lower()
            count = len(known[model][0]) if model in known else len(rest) - 1
            terminals = rest[:count]
        else:
            terminals = rest[:2]
        for net in terminals:
            if net not in ports and net.lower() not in SUPPLIES and net not in nets:
                nets.append(net)
    return nets


def devices(cell, path, known):
    """Path and model of every instance under a subcircuit, down to the leaves."""
    for line in known[cell][1]:
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.+":
            continue
        words = [word for word in line.split() if "=" not in word]
        name = words[0].lower()
        model = words[-1].lower() if name.startswith("x") else ""
        yield path + name, model
        if model in known:
            yield from devices(model, f"{path}{name}.", known)


def cell_subcircuits():
    texts = [(PROJECT / "cells" / f"{cell}.spice").read_text() for cell in CELLS + ["wakeamp"]]
    return subcircuits("\n".join(texts))


def extracted_subcircuits(folder, cell):
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise SystemExit(f"make_guess: error: {path} is missing; run make extract first")
    found = subcircuits(path.read_text())
    if cell not in found:
        raise SystemExit(f"make_guess: error: {path} holds no subcircuit {cell}")
    return found


def drawn_places(level, known):
    """Each drawn cell of a bench level with the path where it sits."""
    places = [(level["cell"], level["path"])] if level["cell"] in DRAWN else []
    places += [(model, f"{path}.") for path, model in devices(level["cell"], level["path"], known)
               if model in DRAWN]
    return places


def extracted_nets(found, cell):
    """Ports and nets of an extracted cell's devices."""
    ports, lines = found[cell]
    nets = set(ports)
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*.+":
            continue
        nets.update(words[1:-1] if words[0][0] in "xX" else words[1:3])
    return nets


def check_drawn_nets(level, nets, extracted):
    """Fail on a seeded net inside a drawn cell that its extracted netlist lacks."""
    for cell, prefix in drawn_places(level, cell_subcircuits()):
        found = extracted_nets(extracted_subcircuits(extracted, cell), cell)
        for net in nets:
            inner = net[len(prefix):]
            if net.startswith(prefix) and "." not in inner and inner not in found:
                raise SystemExit(f"make_guess: error: the extracted {cell} lacks the net {inner}; "
                                 "label it in the layout")


def thermal_nodes(level, extracted):
    """Thermal node of every npn13G2 in the schematic and in the extracted drawn cells."""
    known = cell_subcircuits()
    schematic = [f"{path}.t" for path, model in devices(level["cell"], level["path"], known)
                 if model == HBT]

    # List the extracted devices under each drawn cell
    drawn = []
    for cell, prefix in drawn_places(level, known):
        found = extracted_subcircuits(extracted, cell)
        nodes = [f"{path}.t" for path, model in devices(cell, prefix, found) if model == HBT]
        wanted = sum(1 for _, model in devices(cell, "", known) if model == HBT)
        if wanted and not nodes:
            raise SystemExit(f"make_guess: error: the extracted {cell} holds no {HBT}, "
                             f"against {wanted} in its schematic")
        drawn += nodes
    return schematic, drawn


def seeded_nets(level):
    known = cell_subcircuits()
    ports, lines = known[level["cell"]]
    nets = [level["path"] + net for net in inner_nets(ports, lines, known)]
    for line in lines:
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in CELLS:
            cell_ports, cell_lines = known[words[-1]]
            nets += [f"{level['path']}{words[0]}.{net}" for net in inner_nets(cell_ports, cell_lines, known)]
    nets = level["top_nets"] + nets

    # Keep the names ending in .t for thermal nodes, whose missing seeds the check tolerates
    for net in nets:
        if net.lower().endswith(".t"):
            raise SystemExit(f"make_guess: error: the net {net} would read as a thermal node; rename it")
    return nets


def macro_seed(extracted):
    """Nets and thermal nodes of the macro extracted flat, with the joints that LVS merged away."""
    path = MACRO["path"]
    found = extracted_subcircuits(extracted, MACRO["cell"])
    nets = extracted_nets(found, MACRO["cell"])
    inner = seeded_nets({"cell": "wakeamp_open", "path": "xopen.", "top_nets": ["pgate"]})
    flat = [net.replace(".", "_") for net in inner]
    merged = [net for net in flat if net not in nets]
    unexpected = [net for net in merged if net not in MERGED]
    if unexpected:
        raise SystemExit(f"make_guess: error: the extracted {MACRO['cell']} lacks the nets "
                         f"{', '.join(unexpected)}; label them in the layout")
    seeded = MACRO["top_nets"] + [path + net for net in flat if net in nets]
    thermal = [f"{path}{name}.t" for name, model in devices(MACRO["cell"], "", found) if model == HBT]
    if not thermal:
        raise SystemExit(f"make_guess: error: the extracted {MACRO['cell']} holds no {HBT}")
    return seeded, thermal, merged


def seed_text(nets, thermal, from_zero):
    lines = ["* Operating-point seed, generated by benches/make_guess.py; do not edit", ""]
    lines.append("* Seed every net once a first solution exists, and leave the first solution free")
    lines.append(".param seeded=0")
    lines += [f".param guess{index}=0" for index in range(len(nets))]
    lines.append(".if (seeded == 1)")
    lines += [f".nodeset v({net})={{guess{index}}}" for index, net in enumerate(nets)]
    lines += ["* Hold the thermal node of every npn13G2 at no temperature rise",
              "* Without these the seeded operating point fails to converge at the fast corner.",
              "* The list names the schematic's devices and the extracted core's, and ngspice",
              "* ignores with a warning the set that the run lacks."]
    lines += [f".nodeset v({node})=0" for node in thermal]
    lines.append(".endif")
    lines += ["", "* Power up by a transient from EN low, then seed every net with its last value",
              "* The operating point of the enabled macro often fails to converge from nothing,",
              "* and ngspice's pseudo-transient fallback gives small-signal results that are off.",
              "* The bench's EN source is low at the start of a transient and high in DC."]
    if from_zero:
        lines += ["* Start from every node at 0 V rather than from the enabled operating point, which",
                  "* failed at the slow corner once the extracted OTA's resistor bodies joined the netlist."]
    lines += [".control", "tran 0.1u 100u 0 0.2u" + " uic" * from_zero, "let last = length(time) - 1"]
    for index, net in enumerate(nets):
        lines += [f"let guess = v({net})[last]", f"alterparam guess{index} = $&guess"]
    lines += ["alterparam seeded = 1", "reset", "echo measure: trusted operating point follows", ".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the operating-point seeds of the small-signal benches.")
    parser.add_argument("--out", type=Path, default=PROJECT / "benches",
                        help="folder for the seed files (default benches/)")
    parser.add_argument("--extracted", type=Path, default=PROJECT / "build" / "extracted",
                        help="folder of the extracted netlists (default build/extracted/)")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Write one seed file for each bench level
    for name, level in LEVELS.items():
        nets = seeded_nets(level)
        schematic, drawn = thermal_nodes(level, arguments.extracted)
        check_drawn_nets(level, nets, arguments.extracted)
        path = arguments.out / name
        path.write_text(seed_text(nets, schematic + drawn, level["from_zero"]))
        print(f"make_guess: {path} seeds {len(nets)} nets and the thermal nodes of "
              f"{len(schematic)} schematic and {len(drawn)} extracted {HBT}", file=sys.stderr)

    # Write the seed of the macro extracted flat
    nets, thermal, merged = macro_seed(arguments.extracted)
    path = arguments.out / MACRO["name"]
    path.write_text(seed_text(nets, thermal, MACRO["from_zero"]))
    print(f"make_guess: {path} seeds {len(nets)} nets and the thermal nodes of {len(thermal)} extracted "
          f"{HBT}, leaving out {len(merged)} joints that LVS merges", file=sys.stderr)


if __name__ == "__main__":
    main()
