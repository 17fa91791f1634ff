"""Series resistance and current density of the output pair's paths, from the GDS."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# GDS numbers of the kit, drawing and label purposes
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4", (72, 5): "met5"}
CUTS = {"mcon": ((67, 44), "li1", "met1"), "via": ((68, 44), "met1", "met2"), "via2": ((69, 44), "met2", "met3"),
        "via3": ((70, 44), "met3", "met4"), "via4": ((71, 44), "met4", "met5")}
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
NAME_PROPERTY = 61

# Magic's contact types of a diffusion contact, by implant and thick oxide
CONTACT_TYPES = {("n", False): "ndc", ("p", False): "pdc", ("n", True): "mvndc", ("p", True): "mvpdc"}

KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")
RESISTANCE_LEF = os.path.join(KIT, "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef")
CURRENT_LEF = os.path.join(KIT, "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
TECH = os.path.join(KIT, "libs.tech/magic/sky130A.tech")

# load and rate
LOAD_F = 100e-12
VHS_MAX = 5.5
EDGE_RATE = 2e6
# Peak of the output pair's current, the larger of out_peak_rise_ma and
# out_peak_fall_ma (83.50 and 73.60 mA) of the edge bench on the extracted core
# at ff_cold and vhs 5.5 V. It bounds the RMS current as sqrt(peak * average)
# whatever the edge's shape.
PEAK_A = 0.08350

# Black's equation, for the margin left at 125 C by limits given at 90 C
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2.0
BOLTZMANN_EV = 8.617e-5

# Current leaves at the port through the metal within this radius of its label.
PORT_RADIUS_UM = 0.5
# largest grid step inside a shape
STEP_UM = 0.5
# Current per width is judged on cells at least this wide both ways, because
# the corners where two shapes of one layer meet leave slivers of a few nm whose
# density belongs to the grid, not to the wire.
CELL_MIN_UM = 0.1

# net, device whose contacts on that net start the path
PATHS = [("out_pmos", "out", "outp"), ("out_nmos", "out", "outn"), ("vhs", "vhs", "outp"), ("vss", "vss", "outn")]


class PathError(Exception):
    pass


@dataclass
class Kit:
    layers: dict
    licon: dict
    resistance_file: str
    current_file: str
    tech_file: str


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no technology LEF at {path}")
    text = re.sub(r"#.*", "", path.read_text())
    rules = {}
    for name, body in re.findall(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        rule = {}
        for key, pattern in (("sheet", r"RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)"), ("cut", r"RESISTANCE\s+([\d.eE+-]+)\s*;"),
                             ("average", r"DCCURRENTDENSITY\s+AVERAGE\s+([\d.eE+-]+)"),
                             ("rms", r"ACCURRENTDENSITY\s+RMS\s+([\d.eE+-]+)")):
            found = re.search(pattern, body)
            if found:
                rule[key] = float(found.group(1))
        rules[name] = rule
    for name in list(METALS) + list(CUTS):
        if name not in rules:
            raise PathError(f"{path.name} has no layer {name}")
    for name in METALS:
        if "sheet" not in rules[name]:
            raise PathError(f"{path.name} gives no sheet resistance for {name}")
    for name in CUTS:
        if "cut" not in rules[name] or "average" not in rules[name]:
            raise PathError(f"{path.name} gives no resistance or current limit for {name}")
    return rules


def read_tech(path):
    """Resistance of a contact of each type, in ohm, from the extract section of Magic's technology file.

    Only the first extract style counts, and within it the lines of its first
    variant, which is the one Magic loads by default."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no technology file at {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise PathError(f"{path.name} is not a text file") from None

    inside, style, default, active = False, None, None, True
    values = {}
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            if style is not None:
                break
            style = words[1]
            default = words[3].split(",")[0] if len(words) > 3 and words[2] == "variants" else "()"
            continue
        if style is None:
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or default in names
        elif words[0] == "contact" and active:
            try:
                milliohm = float(words[-1])
            except ValueError:
                milliohm = -1.0
            if len(words) not in (3, 4) or not milliohm > 0:
                raise PathError(f"{path.name} has a contact line that gives no resistance: {line.strip()}")
            for name in words[1].split(","):
                values.setdefault(name, milliohm / 1000)

    if style is None:
        raise PathError(f"{path.name} has no extract style")
    for name in CONTACT_TYPES.values():
        if name not in values:
            raise PathError(f"{path.name} gives no contact resistance for {name} in extract style {style}")
    return values


def load_kit(resistance_lef, current_lef, tech):
    """Sheet and cut resistances from one LEF, current limits from another."""
    resistance = read_lef(resistance_lef)
    current = read_lef(current_lef)
    layers = {}
    for name, rule in resistance.items():
        layers[name] = {key: value for key, value in rule.items() if key in ("sheet", "cut")}
        layers[name].update({key: value for key, value in current.get(name, {}).items() if key in ("average", "rms")})
    return Kit(layers, read_tech(tech), Path(resistance_lef).name, Path(current_lef).name, Path(tech).name)


def load(gds):
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise PathError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PathError(f"{gds} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PathError(f"{gds} has {len(tops)} top cells")
    return layout, tops[0]


def flat(layout, top, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def label(layout, top, net):
    for key, metal in LABELS.items():
        index = layout.find_layer(*key)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == net:
                return metal, shape.text.x, shape.text.y
    raise PathError(f"no port label {net} in {top.name}")


def device(layout, top, name):
    for instance in top.each_inst():
        if instance.property(NAME_PROPERTY) == name:
            return instance.bbox()
    raise PathError(f"no device {name} in {top.name}")


def terminals(layout, top, shapes, name):
    """Diffusion contacts of a device in two regions, one for each terminal, and their contact type.

    The gates split the diffusion into stripes, which alternate between the
    two terminals."""
    area = db.Region(device(layout, top, name))
    diff = shapes["diff"] & area
    if diff.is_empty():
        raise PathError(f"{name} has no diffusion")
    p_plus = not diff.overlapping(shapes["psdm"]).is_empty()
    n_plus = not diff.overlapping(shapes["nsdm"]).is_empty()
    if p_plus == n_plus:
        raise PathError(f"the diffusion of {name} has {'both' if p_plus else 'neither'} n+ and p+ implant")
    kind = CONTACT_TYPES[("p" if p_plus else "n", not diff.overlapping(shapes["hvi"]).is_empty())]

    contacts = (shapes["licon"] & area).inside(diff)
    if contacts.is_empty():
        raise PathError(f"{name} has no diffusion contact")
    stripes = [polygon.bbox() for polygon in (diff - shapes["poly"]).merged().each()]
    xs = [box.center().x for box in stripes]
    ys = [box.center().y for box in stripes]
    across = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
    stripes.sort(key=lambda box: (box.center().x, box.center().y)[across])
    sides = [db.Region(), db.Region()]
    for k, stripe in enumerate(stripes):
        sides[k % 2] += contacts.inside(db.Region(stripe))
    return sides, kind


def trace(metals, cuts, metal, x, y):
    """Shapes of the net under a label, layer by layer, through the cuts."""
    seed = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    net = {name: db.Region() for name in metals}
    net[metal] = metals[metal].interacting(seed)
    if net[metal].is_empty():
        raise PathError(f"label at ({x}, {y}) is on no {metal}")
    while True:
        before = sum(region.count() for region in net.values())
        for cut, (shapes, lower, upper) in cuts.items():
            joined = shapes.overlapping(net[lower]) + shapes.overlapping(net[upper])
            net[lower] = (net[lower] + metals[lower].overlapping(joined)).merged()
            net[upper] = (net[upper] + metals[upper].overlapping(joined)).merged()
        if sum(region.count() for region in net.values()) == before:
            return net


class Grid:
    """Cells of one layer's net shapes on a grid made of their own edges."""

    def __init__(self, region, dbu):
        boxes = [box for polygon in region.each() for box in
                 (part.bbox() for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids))]
        self.xs = refine(sorted({value for box in boxes for value in (box.left, box.right)}), STEP_UM / dbu)
        self.ys = refine(sorted({value for box in boxes for value in (box.bottom, box.top)}), STEP_UM / dbu)
        self.filled = np.zeros((len(self.xs) - 1, len(self.ys) - 1), bool)
        for box in boxes:
            i = np.searchsorted(self.xs, [box.left, box.right])
            j = np.searchsorted(self.ys, [box.bottom, box.top])
            self.filled[i[0]:i[1], j[0]:j[1]] = True
        self.dx = np.diff(self.xs) * dbu
        self.dy = np.diff(self.ys) * dbu
        self.index = np.full(self.filled.shape, -1)
        self.count = int(self.filled.sum())

    def number(self, offset):
        self.index[self.filled] = offset + np.arange(self.count)

    def cell(self, x, y):
        i = np.searchsorted(self.xs, x, side="right") - 1
        j = np.searchsorted(self.ys, y, side="right") - 1
        inside = (i >= 0) & (i < len(self.dx)) & (j >= 0) & (j < len(self.dy))
        node = np.full(np.shape(x), -1)
        node[inside] = self.index[i[inside], j[inside]]
        return node

    def links(self, sheet):
        both = self.filled[:-1, :] & self.filled[1:, :]
        i, j = np.nonzero(both)
        across = sheet * (self.dx[i] + self.dx[i + 1]) / 2 / self.dy[j]
        x_links = (self.index[i, j], self.index[i + 1, j], 1 / across)
        both = self.filled[:, :-1] & self.filled[:, 1:]
        i, j = np.nonzero(both)
        along = sheet * (self.dy[j] + self.dy[j + 1]) / 2 / self.dx[i]
        y_links = (self.index[i, j], self.index[i, j + 1], 1 / along)
        return x_links, y_links


def refine(values, step):
    points = [values[0]]
    for value in values[1:]:
        start = points[-1]
        parts = max(1, math.ceil((value - start) / step))
        points.extend(start + (value - start) * k // parts for k in range(1, parts + 1))
    return np.array(points, dtype=np.int64)


def centres(region):
    boxes = [polygon.bbox() for polygon in region.each()]
    x = np.array([(box.left + box.right) // 2 for box in boxes], dtype=np.int64)
    y = np.array([(box.bottom + box.top) // 2 for box in boxes], dtype=np.int64)
    return x, y


def layers(layout, top):
    """Flat shapes of every metal, cut and contact layer that the paths use."""
    return {"metals": {name: flat(layout, top, key).merged() for name, key in METALS.items()},
            "cuts": {name: (flat(layout, top, key), lower, upper) for name, (key, lower, upper) in CUTS.items()},
            "licon": flat(layout, top, LICON), "diff": flat(layout, top, DIFF), "poly": flat(layout, top, POLY),
            "nsdm": flat(layout, top, NSDM), "psdm": flat(layout, top, PSDM), "hvi": flat(layout, top, HVI)}


def solve(layout, top, shapes, kit, net_name, device_name):
    """Resistance of a device's contacts on a net, and of the metal from their li1 to the net's port, for 1 A."""
    dbu = layout.dbu
    rules = kit.layers
    sides, kind = terminals(layout, top, shapes, device_name)
    area = db.Region(device(layout, top, device_name))
    metals = dict(shapes["metals"])
    metals["li1"] = metals["li1"] & area
    cuts = dict(shapes["cuts"])
    cuts["mcon"] = (cuts["mcon"][0] & area, "li1", "met1")

    # net, and the terminal whose contacts it reaches
    metal, px, py = label(layout, top, net_name)
    net = trace(metals, cuts, metal, px, py)
    reached = [side.overlapping(net["li1"]) for side in sides]
    used = [k for k in (0, 1) if not reached[k].is_empty()]
    if not used:
        raise PathError(f"{device_name} has no contact on {net_name}")
    if len(used) == 2:
        raise PathError(f"both terminals of {device_name} reach {net_name}")
    contacts = sides[used[0]]
    missing = contacts.count() - reached[used[0]].count()
    if missing:
        raise PathError(f"{missing} of {contacts.count()} contacts of {device_name} on {net_name} reach no port")

    # conductances, in the sheets and through the cuts
    grids = {name: Grid(region, dbu) for name, region in net.items() if not region.is_empty()}
    offset = 0
    for grid in grids.values():
        grid.number(offset)
        offset += grid.count

    sheet_links = {name: grid.links(rules[name]["sheet"]) for name, grid in grids.items()}
    first, second, conductance, kinds = [], [], [], []
    for name, grid in grids.items():
        for link in sheet_links[name]:
            first.append(link[0])
            second.append(link[1])
            conductance.append(link[2])
            kinds.append(np.full(len(link[0]), name, dtype=object))
    cut_records = {}
    for name, (shapes, lower, upper) in cuts.items():
        if lower not in grids or upper not in grids:
            continue
        x, y = centres(shapes.overlapping(net[lower]).overlapping(net[upper]))
        a = grids[lower].cell(x, y)
        b = grids[upper].cell(x, y)
        if (a < 0).any() or (b < 0).any():
            raise PathError(f"a {name} cut of {net_name} has its middle off the metal of {lower} or {upper}")
        cut_records[name] = (a, b)
        first.append(a)
        second.append(b)
        conductance.append(np.full(len(a), 1 / rules[name]["cut"]))
        kinds.append(np.full(len(a), name, dtype=object))
    first = np.concatenate(first)
    second = np.concatenate(second)
    conductance = np.concatenate(conductance)
    kinds = np.concatenate(kinds)

    # port and sources
    radius = PORT_RADIUS_UM / dbu
    grid = grids[metal]
    cx = (grid.xs[:-1] + grid.xs[1:]) / 2
    cy = (grid.ys[:-1] + grid.ys[1:]) / 2
    near = (np.abs(cx[:, None] - px) <= radius) & (np.abs(cy[None, :] - py) <= radius) & grid.filled
    port = np.union1d(grid.index[near], grid.cell(np.array([px]), np.array([py])))
    port = port[port >= 0]
    sources = grids["li1"].cell(*centres(contacts))
    if (sources < 0).any() or len(port) == 0:
        raise PathError(f"contacts of {device_name} or port {net_name} fall outside the traced net")

    # node voltages for 1 A, the port at 0 V
    count = offset
    matrix = coo_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                         (np.concatenate([first, second, first, second]),
                          np.concatenate([first, second, second, first]))), shape=(count, count)).tocsr()
    _, component = connected_components(matrix, directed=False)
    reached = component == component[port[0]]
    if not reached[sources].all():
        raise PathError(f"{device_name} does not connect to port {net_name}")
    grounded = np.zeros(count, bool)
    grounded[port] = True
    free = np.nonzero(reached & ~grounded)[0]
    current = np.zeros(count)
    np.add.at(current, sources, 1 / len(sources))
    voltage = np.zeros(count)
    voltage[free] = spsolve(matrix[free][:, free].tocsc(), current[free])

    # series resistance, and its share in each layer by dissipated power
    flow = conductance * (voltage[first] - voltage[second])
    parts = {}
    for name in np.unique(kinds):
        chosen = kinds == name
        parts[name] = float(np.sum(flow[chosen] ** 2 / conductance[chosen]))
    resistance = float(voltage[sources].mean())
    if not resistance > 0:
        raise PathError(f"no resistance found from {device_name} to port {net_name}")

    # largest current through a cut, and across a micrometre of each sheet
    per_cut = {name: float(np.abs(flow[kinds == name]).max()) for name in cut_records if (kinds == name).any()}
    per_width = {}
    for name, grid in grids.items():
        density = np.zeros(grid.filled.shape)
        sums = {}
        for axis, links in zip((0, 1), sheet_links[name]):
            a, b, g = links
            amount = g * (voltage[a] - voltage[b])
            total = np.zeros(count)
            np.add.at(total, a, amount / 2)
            np.add.at(total, b, amount / 2)
            sums[axis] = total
        i, j = np.nonzero(grid.filled & (grid.dx[:, None] >= CELL_MIN_UM) & (grid.dy[None, :] >= CELL_MIN_UM))
        nodes = grid.index[i, j]
        density[i, j] = np.hypot(sums[0][nodes] / grid.dy[j], sums[1][nodes] / grid.dx[i])
        per_width[name] = float(density.max())
    licon = kit.licon[kind]
    return {"ohm": resistance, "parts": parts, "contacts": len(sources), "kind": kind, "licon_ohm": licon,
            "contact_ohm": licon / len(sources), "total_ohm": resistance + licon / len(sources),
            "per_cut": per_cut, "per_width": per_width}


def derating():
    hot, warm = 398.15, 363.15
    return math.exp(ACTIVATION_EV / (CURRENT_EXPONENT * BOLTZMANN_EV) * (1 / hot - 1 / warm))


def ports(netlist, cell):
    """Ports of the cell in its extracted netlist, to tie the GDS to the circuit that was simulated."""
    path = Path(netlist)
    if not path.is_file():
        raise PathError(f"no netlist at {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return set(words[2:])
    raise PathError(f"{path} has no subcircuit {cell}")


def measure(gds, resistance_lef=RESISTANCE_LEF, current_lef=CURRENT_LEF, tech=TECH, cell=None, paths=PATHS):
    kit = load_kit(resistance_lef, current_lef, tech)
    layout, top = load(gds)
    if cell and top.name != cell:
        raise PathError(f"{gds} holds {top.name}, not {cell}")
    shapes = layers(layout, top)
    return kit, {name: solve(layout, top, shapes, kit, net, dev) for name, net, dev in paths}


def worst(rules, per_amp, amps, limit_key, factor=1.0):
    """Largest share of a limit among layers, with its layer, value and limit."""
    rows = [(value * amps * 1e3 / (rules[name][limit_key] * factor), name, value * amps * 1e3,
             rules[name][limit_key] * factor) for name, value in per_amp.items() if limit_key in rules[name]]
    if not rows:
        raise PathError(f"no {limit_key} current limit applies to the path")
    return max(rows)


def report(kit, results, rate=EDGE_RATE):
    rules = kit.layers
    average = LOAD_F * VHS_MAX * rate
    rms = math.sqrt(PEAK_A * average)
    factor = derating()

    # kit values and their files
    print(f"sheet and cut resistances from {kit.resistance_file}, current limits at 90 C from {kit.current_file}")
    print(f"diffusion contacts from {kit.tech_file}, first extract style: " +
          ", ".join(f"{kit.licon[name]:g} ohm on {'5 V ' if thick else ''}{implant}+ ({name})"
                    for (implant, thick), name in CONTACT_TYPES.items()))
    print(f"average {average * 1e3:.3f} mA at {rate / 1e6:g} M edges/s, rms at most {rms * 1e3:.3f} mA "
          f"with a {PEAK_A * 1e3:g} mA peak")
    print(f"limits at 125 C are {factor:.3f} of those at 90 C (Black, {ACTIVATION_EV} eV, exponent {CURRENT_EXPONENT:g})")
    for name in list(METALS) + list(CUTS):
        rule = rules[name]
        words = [f"{rule['sheet']:g} ohm/sq" if "sheet" in rule else f"{rule['cut']:g} ohm a cut"]
        if "average" in rule:
            words.append(f"{rule['average']:g} mA{'/um' if 'sheet' in rule else ' a cut'} average")
        if "rms" in rule:
            words.append(f"{rule['rms']:g} mA/um rms")
        print(f"lef {name}: " + ", ".join(words))

    # each path
    figures = {}
    for path, result in results.items():
        print(f"{path}: {result['contacts']} contacts of {result['licon_ohm']:g} ohm ({result['kind']}), "
              f"{result['contact_ohm']:.4f} ohm in parallel, metal from their li1 to the port "
              f"{result['ohm']:.4f} ohm, total {result['total_ohm']:.4f} ohm")
        print("  metal by layer: " + ", ".join(f"{name} {ohm:.4f}" for name, ohm in sorted(result["parts"].items())) + " ohm")
        hot = []
        for title, kind, unit, amps, key, scale in (
                ("average", "per_cut", "mA per cut", average, "average", 1.0),
                ("average", "per_width", "mA/um", average, "average", 1.0),
                ("rms", "per_width", "mA/um", rms, "rms", 1.0),
                ("average at 125 C", "per_cut", "mA per cut", average, "average", factor),
                ("average at 125 C", "per_width", "mA/um", average, "average", factor)):
            share, layer, value, limit = worst(rules, result[kind], amps, key, scale)
            print(f"  {title}: {value:.4f} {unit} on {layer}, limit {limit:.4g}, share {share:.3f}")
            hot.append((scale, share))
        figures[f"{path}_contacts"] = result["contacts"]
        figures[f"{path}_contact_ohm"] = result["contact_ohm"]
        figures[f"{path}_ohm"] = result["ohm"]
        figures[f"{path}_total_ohm"] = result["total_ohm"]
        figures[f"{path}_share"] = max(share for scale, share in hot if scale == 1.0)
        figures[f"{path}_share_125c"] = max(share for scale, share in hot if scale != 1.0)

    # worst of the paths
    if "out_pmos_ohm" in figures and "out_nmos_ohm" in figures:
        figures["out_ohm"] = max(figures["out_pmos_ohm"], figures["out_nmos_ohm"])
    figures["current_share"] = max(value for name, value in figures.items() if name.endswith("_share"))
    figures["current_share_125c"] = max(value for name, value in figures.items() if name.endswith("_share_125c"))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--lef", default=RESISTANCE_LEF, help="technology LEF of the sheet and cut resistances")
    parser.add_argument("--current-lef", default=CURRENT_LEF, help="technology LEF of the current limits, given at 90 C")
    parser.add_argument("--tech", default=TECH, help="Magic technology file of the diffusion contacts")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--rate", type=float, default=EDGE_RATE)
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            missing = {net for _, net, _ in PATHS} - ports(args.netlist, args.cell or "tusk_channel")
            if missing:
                raise PathError(f"{', '.join(sorted(missing))} not ports of the extracted cell")
        kit, results = measure(args.gds, args.lef, args.current_lef, args.tech, args.cell)
    except PathError as error:
        print(f"path_check: {error}", file=sys.stderr)
        return 1
    report(kit, results, args.rate)
    return 0


if __name__ == "__main__":
    sys.exit(main())
