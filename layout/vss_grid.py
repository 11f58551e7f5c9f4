"""Resistance of the core's vss grid."""

import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

# Give each layer its GDS number and resistances
# The resistances per square or per cut, in ohm, are the typical and high-end corner sections of the kit's
# ihp-sg13g2-extract.tech.
METALS = {"Metal1": (8, 0.110, 0.135), "Metal2": (10, 0.088, 0.103), "Metal3": (30, 0.088, 0.103),
          "Metal4": (50, 0.088, 0.103), "Metal5": (67, 0.088, 0.103), "TopMetal1": (126, 0.018, 0.021),
          "TopMetal2": (134, 0.011, 0.015)}
VIAS = {"Via1": (19, 9.0, 20.0, "Metal1", "Metal2"), "Via2": (29, 9.0, 20.0, "Metal2", "Metal3"),
        "Via3": (49, 9.0, 20.0, "Metal3", "Metal4"), "Via4": (66, 9.0, 20.0, "Metal4", "Metal5"),
        "TopVia1": (125, 2.2, 4.0, "Metal5", "TopMetal1"), "TopVia2": (133, 1.1, 2.2, "TopMetal1", "TopMetal2")}
RESISTANCE = {name: {layer: values[column] for layer, values in {**METALS, **VIAS}.items()}
              for column, name in ((1, "typical"), (2, "high"))}
EMITTER_WINDOW, LABEL_DATATYPE = 33, 25

# Take the fast corner's operating point
# signoff sim signoff/wakeamp.toml model --corner fast --samples 0 printed the pair's and the replica's
# currents measured on the transistors, RL and R1 among its parameters, and delta-VBE as v(emitter_wide).
FAST = {"pair_ma": 0.9522, "replica_ua": 97.55, "delta_vbe_mv": 64.61, "load_ohm": 506.076,
        "input_ohm": 506.076, "temperature_c": 85.0}
LIMIT_MV, LIMIT_DB = 0.1, 0.05


class GridError(Exception):
    pass


def progress(message):
    print(f"vss_grid: {message}", flush=True)


class Layout:
    """The flattened layout with its nets, its top cell's labels and the Metal1 pads of its rsil bars."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise GridError(f"{path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise GridError(f"cannot read {path}: {error}") from None
        if len(self.layout.top_cells()) != 1:
            raise GridError(f"{path} has {len(self.layout.top_cells())} top cells, not one")
        self.top, metal1 = self.layout.top_cells()[0], self.layout.layer(METALS["Metal1"][0], 0)
        self.blocks = {instance.cell.name: instance.bbox() for instance in self.top.each_inst()}
        texts = [self.top.shapes(self.layout.layer(number, LABEL_DATATYPE)) for number, *_ in METALS.values()]
        self.labels = [(shape.text_string, shape.text_pos.x, shape.text_pos.y) for shapes in texts
                       for shape in shapes.each() if shape.is_text()]
        self.resistors, found = [], db.RecursiveInstanceIterator(self.layout, self.top)
        while not found.at_end():
            if found.inst_cell().name.startswith("rsil"):
                place = found.trans() * found.inst_trans()
                pads = [place * shape.bbox() for shape in found.inst_cell().shapes(metal1).each()]
                self.resistors.append((self.layout.cell(found.cell_index()).name, pads))
            found.next()

        # Extract the flattened nets
        self.top.flatten(-1, True)
        self.extraction, self.layers = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, [])), {}
        for metal, (number, *_) in METALS.items():
            self.layers[metal] = self.extraction.make_polygon_layer(self.layout.layer(number, 0), metal)
            text = self.extraction.make_text_layer(self.layout.layer(number, LABEL_DATATYPE))
            self.extraction.connect(self.layers[metal])
            self.extraction.connect(self.layers[metal], text)
        for via, (number, _, _, lower, upper) in VIAS.items():
            self.layers[via] = self.extraction.make_polygon_layer(self.layout.layer(number, 0), via)
            self.extraction.connect(self.layers[lower], self.layers[via])
            self.extraction.connect(self.layers[via], self.layers[upper])
        self.extraction.extract_netlist()
        self.circuit = next(self.extraction.netlist().each_circuit_top_down(), None)

    def net(self, name):
        nets = [net for net in self.circuit.each_net() if name in net.name.split(",")] if self.circuit else []
        if len(nets) != 1:
            raise GridError(f"the layout has {len(nets)} nets labelled {name}, not one")
        return nets[0]


def centres(region):
    return np.array([[p.bbox().center().x, p.bbox().center().y] for p in region.each()], dtype=float).reshape(-1, 2)


def locate(boxes, points):
    edges, found = np.array([[b.left, b.bottom, b.right, b.top] for b in boxes]).reshape(-1, 4), []
    for start in range(0, len(points), 2000):
        x, y = points[start:start + 2000, 0, None], points[start:start + 2000, 1, None]
        inside = (x >= edges[:, 0]) & (x <= edges[:, 2]) & (y >= edges[:, 1]) & (y <= edges[:, 3])
        found += list(np.where(inside.any(1), inside.argmax(1), -1))
    return found


def arrays(points, gap):
    """Split the cuts between two wires into arrays, wherever two cuts lie more than a gap apart."""
    groups, order = [], np.argsort(points[:, 0])
    for column in np.split(order, np.where(np.diff(points[order, 0]) > gap)[0] + 1):
        column = column[np.argsort(points[column, 1])]
        groups += np.split(column, np.where(np.diff(points[column, 1]) > gap)[0] + 1)
    return groups


class Grid:
    """Resistor network of one net, with a node wherever a wire meets a via array or another wire."""

    def __init__(self, layout, name, window=None):
        self.nodes, self.on_piece, self.links, self.pieces = {}, {}, [], {}
        net, clip = layout.net(name), db.Region(window) if window else None
        for metal in METALS:
            region = layout.extraction.shapes_of_net(net, layout.layers[metal], True).merged()
            self.pieces[metal] = [part.bbox() for polygon in (region & clip if clip else region).each()
                                  for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]

            # Join touching pieces
            edges = [(box.left, box.bottom, box.right, box.top) for box in self.pieces[metal]]
            for axis in (0, 1):
                starting = {}
                for index, edge in enumerate(edges):
                    starting.setdefault(edge[1 - axis], []).append(index)
                for index, edge in enumerate(edges):
                    for other in starting.get(edge[3 - axis], []):
                        low, high = max(edge[axis], edges[other][axis]), min(edge[axis + 2], edges[other][axis + 2])
                        point = ((low + high) / 2, edge[3]) if axis == 0 else (edge[2], (low + high) / 2)
                        if high > low:
                            self.node(metal, index, *point)
                            self.node(metal, other, *point)

        # Link wires through via arrays
        for via, (_, _, _, lower, upper) in VIAS.items():
            cuts = layout.extraction.shapes_of_net(net, layout.layers[via], True)
            points, pairs = centres(cuts & clip if clip else cuts), {}
            for index, key in enumerate(zip(locate(self.pieces[lower], points), locate(self.pieces[upper], points))):
                if min(key) >= 0:
                    pairs.setdefault(key, []).append(index)
            gap = 2 * max((cut.bbox().width() for cut in cuts.each()), default=0) + 500
            for (below, above), indexes in pairs.items():
                for group in arrays(points[indexes], gap):
                    x, y = points[indexes][group].mean(0)
                    ends = self.node(lower, below, x, y), self.node(upper, above, x, y)
                    self.links.append((*ends, via, 1 / len(group)))
        progress(f"traced {name}: " + ", ".join(f"{len(pieces)} {metal}" for metal, pieces in self.pieces.items()
                                                if pieces) + f", {len(self.links)} via arrays")

    def node(self, metal, piece, x, y):
        key = (metal, round(x), round(y))
        self.on_piece.setdefault((metal, piece), set()).add(key)
        return self.nodes.setdefault(key, len(self.nodes))

    def at(self, metal, points):
        """A node at each point, or None where the net has no such metal."""
        points = np.asarray(points, dtype=float).reshape(-1, 2)
        return [self.node(metal, piece, *point) if piece >= 0 else None
                for point, piece in zip(points, locate(self.pieces[metal], points))]

    def solve(self, resistance, currents, grounds, loads=None):
        """Potentials in V for currents in A into nodes, with loads in ohm from nodes to ground."""
        loads = loads or {}
        kept, neighbours = set(currents) | set(grounds) | set(loads), {}
        links = [(a, b, resistance[via] * cuts) for a, b, via, cuts in self.links]
        for (metal, piece), keys in self.on_piece.items():
            box = self.pieces[metal][piece]
            keys = sorted(keys, key=lambda key: key[:0:-1] if box.height() > box.width() else key[1:])
            links += [(self.nodes[one], self.nodes[two], resistance[metal] * (abs(two[1] - one[1]) / box.height()
                       + abs(two[2] - one[2]) / box.width())) for one, two in zip(keys, keys[1:])]
        for a, b, ohm in links:
            neighbours.setdefault(a, {})[b] = neighbours.setdefault(a, {}).get(b, 0) + 1 / ohm
            neighbours.setdefault(b, {})[a] = neighbours[a][b]

        # Drop dead ends and join series resistors
        # The solve below is dense, and this leaves it a few thousand nodes of the many thousand traced.
        waiting = list(neighbours)
        while waiting:
            node = waiting.pop()
            if node in kept or len(neighbours.get(node, ())) not in (1, 2):
                continue
            ends = neighbours.pop(node)
            for end in ends:
                del neighbours[end][node]
                waiting.append(end)
            if len(ends) == 2:
                (a, first), (b, second) = ends.items()
                neighbours[a][b] = neighbours[b][a] = neighbours[a].get(b, 0) + first * second / (first + second)

        # Solve the grounded nodes
        reached, stack = set(grounds) | set(loads), [*grounds, *loads]
        while stack:
            for other in set(neighbours.get(stack.pop(), ())) - reached:
                reached.add(other)
                stack.append(other)
        if not set(currents) <= reached:
            raise GridError("part of the net carries current but reaches no ground")
        index = {node: i for i, node in enumerate(node for node in neighbours if node in reached - set(grounds))}
        matrix, source = np.zeros((len(index), len(index))), np.zeros(len(index))
        for node, i in index.items():
            matrix[i, i], source[i] = 1 / loads[node] if node in loads else 0, currents.get(node, 0)
            for other, conductance in neighbours[node].items():
                matrix[i, i] += conductance
                if other in index:
                    matrix[i, index[other]] -= conductance
        solution = np.linalg.solve(matrix, source) if index else []
        return {node: solution[index[node]] if node in index else 0.0 for node in kept}


def mean(potentials, currents):
    return sum(potentials[node] * current for node, current in currents.items()) / sum(currents.values())


def pad(layout, grid, cell, name):
    """The pad on the net of the one rsil bar in the cell that has its other pad elsewhere."""
    found = [[node for node in grid.at("Metal1", [[box.center().x, box.center().y] for box in pads])
              if node is not None] for parent, pads in layout.resistors if parent == cell]
    found = [nodes[0] for nodes in found if len(nodes) == 1]
    if len(found) != 1:
        raise GridError(f"{cell} has {len(found)} rsil bars with one pad on {name}, not one")
    return found[0]


def groups(layout, vss, sides, replica):
    """Emitters of P, N, QA and QB, and the collectors of P and N, on the nodes of their devices."""
    emitters = centres(db.Region(layout.top.begin_shapes_rec(layout.layout.layer(EMITTER_WINDOW, 0))))
    devices, shares = {}, {group: {} for group in ("P", "N", "QA", "QB", "cp", "cn")}
    strips = zip(locate(vss.pieces["Metal2"], emitters), locate(replica.pieces["Metal2"], emitters))
    for point, key in zip(emitters, strips):
        devices.setdefault(key, []).append(point)

    # Find each device's collector line
    # The core draws it 1.5 um above the emitters.
    for (strip, wide), points in devices.items():
        x, y = np.mean(points, 0)
        if wide >= 0:
            shares["QB"][replica.node("Metal2", wide, x, y)] = len(points)
        elif strip >= 0:
            lines = {net: grid.at("Metal1", [x, y + 1500])[0] for net, grid in sides.items()}
            net = "cp" if lines["cp"] is not None else "cn" if lines["cn"] is not None else None
            shares[{"cp": "P", "cn": "N", None: "QA"}[net]][vss.node("Metal2", strip, x, y)] = len(points)
            if net:
                shares[net][lines[net]] = len(points)
    return shares


def figures(path, corner):
    progress(f"reading {path}")
    layout = Layout(path)
    if "wa_core" not in layout.blocks:
        raise GridError(f"{path} places no wa_core")

    # Cut vss at the core's outline
    # The other blocks return their currents to their own stripes, which the macro's edge bars join.
    core, outline = layout.blocks["wa_core"], layout.top.bbox()
    vss = Grid(layout, "vss", db.Box(core.left, outline.bottom, core.right, outline.top))
    sides, replica = {net: Grid(layout, net) for net in ("cp", "cn")}, Grid(layout, "emitter_wide")
    shares = groups(layout, vss, sides, replica)
    count = {group: sum(nodes.values()) for group, nodes in shares.items()}
    progress("emitters: " + ", ".join(f"{count[group]} in {group}" for group in ("P", "N", "QA", "QB")))
    if min(count.values()) == 0 or count["P"] != count["N"]:
        raise GridError("the emitters do not form two equal pair sides, QA and QB")

    # Share currents by emitter count
    # QA runs at the pair's current density. The currents enter at each device's Metal2 strip, because
    # the Metal1 and via1 of one emitter carry under a microamp and are the same in every group.
    side = corner["pair_ma"] * 1e-3
    total = {"P": side, "N": side, "cp": side, "cn": side, "QB": corner["replica_ua"] * 1e-6,
             "QA": 2 * side * count["QA"] / (count["P"] + count["N"])}
    currents = {group: {node: total[group] * n / count[group] for node, n in nodes.items()}
                for group, nodes in shares.items()}
    progress(f"currents: {1e3 * side:.4g} mA a pair side, {1e6 * total['QA']:.4g} uA in QA, "
             f"{1e6 * total['QB']:.4g} uA in QB")

    # Find the resistor ends and the pins
    ends = {"RE": pad(layout, vss, "wa_core", "vss"), "QB": pad(layout, replica, "wa_core", "emitter_wide")}
    loads = {net: pad(layout, grid, "wa_core", net) for net, grid in sides.items()}
    inputs = {net: pad(layout, grid, layout.top.name, net) for net, grid in sides.items()}
    pins = vss.at("TopMetal2", [(x, y) for text, x, y in layout.labels if text == "vss"])
    pins = [node for node in pins if node is not None]
    progress(f"{len(pins)} vss pins over the core")
    if not pins:
        raise GridError("no vss pin lies on a TopMetal2 stripe over the core")

    results = {}
    for name, resistance in RESISTANCE.items():

        # Solve with every group's current
        progress(f"solving with the {name} resistances")
        flow = {**currents["P"], **currents["N"], **currents["QA"], ends["RE"]: total["QB"]}
        potentials = vss.solve(resistance, flow, pins)
        figure = {group: 1e3 * mean(potentials, currents[group]) for group in ("P", "N", "QA")}
        figure["pair"] = 1e3 * mean(potentials, {**currents["P"], **currents["N"]})
        figure["RE"] = 1e3 * potentials[ends["RE"]]

        # Solve each group's own path
        potentials = replica.solve(resistance, currents["QB"], [ends["QB"]])
        figure["QB wiring"] = mean(potentials, currents["QB"]) / total["QB"]
        potentials = vss.solve(resistance, {**currents["P"], **{n: -c for n, c in currents["N"].items()}}, pins)
        figure["differential"] = (mean(potentials, currents["P"]) - mean(potentials, currents["N"])) / (2 * side)
        for group, net in (("P", "cp"), ("N", "cn")):
            figure[f"emitter {group}"] = mean(vss.solve(resistance, currents[group], pins), currents[group]) / side

            # Solve the collector paths
            grid, flow = sides[net], currents[net]
            figure[f"RL {net}"] = mean(grid.solve(resistance, flow, [loads[net]]), flow) / side
            figure[f"R1 {net}"] = mean(grid.solve(resistance, flow, [inputs[net]]), flow) / side

            # Split the current between RL and R1
            # R1's far end is the OTA's summing node, which its loop holds at AC ground.
            split = grid.solve(resistance, flow, [], {loads[net]: corner["load_ohm"], inputs[net]: corner["input_ohm"]})
            ideal = corner["load_ohm"] / (corner["load_ohm"] + corner["input_ohm"])
            figure[f"division {net}"] = split[inputs[net]] / corner["input_ohm"] / side / ideal
        results[name] = figure
    return results


def effects(figure, corner):
    """Gain change in dB of each effect."""
    thermal = 8.617333262e-5 * (corner["temperature_c"] + 273.15)
    replica = corner["replica_ua"] * 1e-3 * figure["QB wiring"]
    return {"pair current dB": -20 / math.log(10) * (figure["pair"] - figure["QA"]) * 1e-3 / thermal,
            "RE dB": 20 * math.log10(1 - (figure["RE"] - figure["QA"]) / corner["delta_vbe_mv"]),
            "QB wiring dB": 20 * math.log10(1 - replica / corner["delta_vbe_mv"]),
            "degeneration dB": -20 * math.log10(1 + corner["pair_ma"] * 1e-3 / thermal * figure["differential"]),
            "cp dB": 20 * math.log10(figure["division cp"]), "cn dB": 20 * math.log10(figure["division cn"])}


def worst_difference(potentials):
    """The two groups furthest apart, the higher first, and how far apart they are."""
    names = sorted(potentials, key=potentials.get)
    return names[-1], names[0], potentials[names[-1]] - potentials[names[0]]


ROWS = [("Drop, pair side P (mV)", "P"), ("Drop, pair side N (mV)", "N"), ("Drop, QA (mV)", "QA"),
        ("Drop, RE's vss end (mV)", "RE"), ("QA less pair (mV)", "QA-pair"), ("RE's end less QA (mV)", "RE-QA"),
        ("RE's end less pair (mV)", "RE-pair"), ("Emitter path of P to the pins (ohm)", "emitter P"),
        ("Emitter path of N to the pins (ohm)", "emitter N"), ("Emitter path, differential (ohm)", "differential"),
        ("Collector path of P to RL (ohm)", "RL cp"), ("Collector path of N to RL (ohm)", "RL cn"),
        ("Collector path of P to R1 (ohm)", "R1 cp"), ("Collector path of N to R1 (ohm)", "R1 cn"),
        ("QB's emitters to RE on emitter_wide (ohm)", "QB wiring"), ("Gain, pair current (dB)", "pair current dB"),
        ("Gain, RE's vss end (dB)", "RE dB"), ("Gain, QB's emitter wiring (dB)", "QB wiring dB"),
        ("Gain, degeneration (dB)", "degeneration dB"), ("Gain, collector paths of P (dB)", "cp dB"),
        ("Gain, collector paths of N (dB)", "cn dB")]


DIFFERENCES = ("QA-pair", "RE-QA", "RE-pair")
GAINS = ("pair current dB", "RE dB", "QB wiring dB", "degeneration dB", "cp dB", "cn dB")


def beyond_limits(columns):
    """A message naming each difference beyond LIMIT_MV and each gain effect beyond LIMIT_DB."""
    labels = {key: label.rsplit(" (", 1)[0] for label, key in ROWS}
    found = []
    for name, column in columns.items():
        for keys, limit, unit in ((DIFFERENCES, LIMIT_MV, "mV"), (GAINS, LIMIT_DB, "dB")):
            found += [f"{name}: {labels[key]} is {column[key]:.4f} {unit}, beyond the {limit} {unit} limit"
                      for key in keys if abs(column[key]) > limit]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="IR drop of the core's vss grid and the pair's path resistances",
                                     epilog=f"Exits 1 when a difference is beyond {LIMIT_MV} mV or a gain effect "
                                            f"beyond {LIMIT_DB} dB at either set of resistances.")
    parser.add_argument("gds", help="the whole macro, build/gds/wakeamp.gds")
    for key, value in FAST.items():
        parser.add_argument("--" + key.replace("_", "-"), type=float, default=value)
    arguments = parser.parse_args(argv)
    corner = {key: getattr(arguments, key) for key in FAST}
    try:
        results = figures(arguments.gds, corner)
    except GridError as error:
        print(f"vss_grid: {error}", file=sys.stderr)
        return 1

    # Print the table
    columns = {name: {**figure, **effects(figure, corner), **{f"{a}-{b}": figure[a] - figure[b] for a, b in
                      (("QA", "pair"), ("RE", "QA"), ("RE", "pair"))}} for name, figure in results.items()}
    print(f"{'Figure':44}" + "".join(f"{name:>10}" for name in columns))
    for label, key in ROWS:
        print(f"{label:44}" + "".join(f"{column[key]:10.4f}" for column in columns.values()))
    for name, column in columns.items():
        high, low, difference = worst_difference({group: column[group] for group in ("pair", "QA", "RE")})
        verdict = "within" if difference <= LIMIT_MV else "beyond"
        progress(f"{name}: {high} sits {difference:.4f} mV above {low}, {verdict} the {LIMIT_MV} mV limit")

    # Fail on any figure beyond its limit
    failures = beyond_limits(columns)
    for failure in failures:
        print(f"vss_grid: {failure}", file=sys.stderr)
    if failures:
        return 1
    progress(f"every difference is within {LIMIT_MV} mV and every gain effect within {LIMIT_DB} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
