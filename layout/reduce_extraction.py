import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_(n|p)mos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# metal and via layers of the kit, bottom up, and the text datatype of a metal
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TEXT = 25
ACTIV, GATPOLY, PSD, CONT, POLYRES = (1, 0), (5, 0), (14, 0), (6, 0), (128, 0)


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def nanometres(text):
    return round(number(text) * 1e9)


def cards(path):
    """The cards of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: continuation without a card")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


class Element:
    def __init__(self, line):
        words = line.split()
        self.line = line
        self.name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        self.model = positional[-1] if words[0][0] in "Xx" else ""
        self.nodes = positional[:-1] if self.model else positional[:2]
        self.values = dict(word.split("=", 1) for word in words[1:] if "=" in word)

    @property
    def mos(self):
        return bool(MOS.fullmatch(self.model))


def read_netlist(path):
    """The one .subckt of a flat netlist: its header line, elements and other cards."""
    subckt, elements, others = None, [], []
    for card in cards(path):
        lower = card.lower()
        if lower.startswith(".subckt"):
            if subckt:
                raise ValueError(f"{path} holds more than one .subckt")
            subckt = card
        elif lower.startswith(".ends"):
            continue
        elif card.startswith("."):
            others.append(card)
        else:
            elements.append(Element(card))
    if not subckt:
        raise ValueError(f"{path} holds no .subckt")
    return subckt, elements, others


def read_schematic(path, top):
    """Kit devices of the schematic, flattened, with the extractor's names (x1/n becomes x1_n)."""
    subckts, pending = {}, [Path(path)]
    while pending:
        file = pending.pop()
        name = None
        for card in cards(file):
            lower = card.lower()
            if lower.startswith(".include"):
                pending.append(file.parent / card.split()[1].strip("'\""))
            elif lower.startswith(".subckt"):
                words = card.split()
                name = words[1].lower()
                subckts[name] = ([word for word in words[2:] if "=" not in word], [])
            elif lower.startswith(".ends"):
                name = None
            elif name and not card.startswith("."):
                subckts[name][1].append(Element(card))
    if top.lower() not in subckts:
        raise ValueError(f"{path} holds no .subckt {top}")

    devices = []

    def walk(name, nets, prefix):
        ports, elements = subckts[name]
        for element in elements:
            mapped = [nets.get(node, prefix + node) for node in element.nodes]
            child = element.model.lower()
            if child in subckts:
                walk(child, dict(zip(subckts[child][0], mapped)), prefix + element.name + "_")
            else:
                device = Element(element.line)
                device.path, device.nodes = prefix + element.name, mapped
                devices.append(device)

    walk(top.lower(), {port: port for port in subckts[top.lower()][0]}, "")
    return devices


def drawn_devices(gds):
    """Each drawn MOS of the top cell: w and l in nm, its fingers, gate net, and the p+ strips by net.

    The strips are Activ and pSD less GatPoly inside the device's own cell, so each area and perimeter
    is that of one source or drain as drawn. Nets come from the top cell's labels through the metal stack.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = {pair: layout.layer(*pair) for pair in [ACTIV, GATPOLY, PSD, CONT, POLYRES, *METALS, *VIAS]}

    found = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if not MOS.match(cell.name):
            continue
        if instance.is_regular_array():
            raise ValueError(f"{cell.name} is placed as an array")
        activ = db.Region(cell.shapes(index[ACTIV]))
        gate = db.Region(cell.shapes(index[GATPOLY]))
        channels = list((activ & gate).merged().each())
        strips = list(((activ & db.Region(cell.shapes(index[PSD]))) - gate).merged().each())
        widths = {(box.height(), box.width()) for box in (channel.bbox() for channel in channels)}
        if len(widths) != 1 or any(not channel.is_box() for channel in channels):
            raise ValueError(f"{cell.name}: fingers of unequal size")
        if any(not strip.is_box() for strip in strips):
            raise ValueError(f"{cell.name}: a source or drain that is not a rectangle")
        (w, l), = widths
        place = instance.dcplx_trans
        found.append({
            "cell": cell.name, "model": MOS.match(cell.name).group(0), "w": round(w * layout.dbu * 1e3),
            "l": round(l * layout.dbu * 1e3), "fingers": len(channels),
            "gate": place * channels[0].bbox().center().to_dtype(layout.dbu),
            "strips": [(place * strip.bbox().center().to_dtype(layout.dbu), strip.area() * layout.dbu ** 2,
                        strip.perimeter() * layout.dbu) for strip in strips],
        })

    top.flatten(-1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {pair: netlist.make_layer(index[pair], f"{pair[0]}_{pair[1]}") for pair in index}
    diffusion = layer[ACTIV] - layer[GATPOLY]
    poly = layer[GATPOLY] - layer[POLYRES]
    netlist.register(diffusion, "diffusion")
    netlist.register(poly, "poly")
    stack = [diffusion, poly, layer[CONT], *(layer[pair] for pair in METALS + VIAS)]
    for region in stack:
        netlist.connect(region)
    netlist.connect(diffusion, layer[CONT])
    netlist.connect(poly, layer[CONT])
    netlist.connect(layer[CONT], layer[METALS[0]])
    for below, via, above in zip(METALS, VIAS, METALS[1:]):
        netlist.connect(layer[below], layer[via])
        netlist.connect(layer[via], layer[above])
    netlist.extract_netlist()

    # labels of the top cell, read before the flattening brought the kit cells' own texts up
    names = defaultdict(set)
    reread = db.Layout()
    reread.read(str(gds))
    for metal in METALS:
        texts = reread.top_cell().shapes(reread.layer(metal[0], TEXT))
        for shape in texts.each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.text.x * reread.dbu, shape.text.y * reread.dbu)
            net = netlist.probe_net(layer[metal], point)
            if net is None:
                raise ValueError(f"label {shape.text.string} at {point} is on no metal")
            names[net.cluster_id].add(shape.text.string)

    def named(region, point):
        net = netlist.probe_net(region, point)
        if net is None or len(names.get(net.cluster_id, ())) != 1:
            raise ValueError(f"no single label names the net at {point}: {sorted(names.get(net.cluster_id, ())) if net else 'no net'}")
        return next(iter(names[net.cluster_id]))

    for device in found:
        device["gate"] = named(poly, device["gate"])
        device["strips"] = [(named(diffusion, point), area, perimeter) for point, area, perimeter in device["strips"]]
    return found


def key(model, w, l, gate, channel):
    return model.lower(), w, l, gate, frozenset(channel)


def reduce(magic, drawn, schematic):
    """Lines of the reduced netlist, and a summary of what was merged and dropped."""
    subckt, elements, others = read_netlist(magic)
    top = subckt.split()[1]
    devices = read_schematic(schematic, top)

    # dummies with one net on all four terminals
    fingers = [element for element in elements if element.mos]
    kept = [element for element in fingers if len(set(element.nodes)) > 1]
    placed = [device for device in drawn if {device["gate"], *(net for net, *_ in device["strips"])} != {device["gate"]}]

    groups = defaultdict(list)
    for element in kept:
        drain, gate, source, bulk = element.nodes
        groups[key(element.model, nanometres(element.values["w"]), nanometres(element.values["l"]), gate,
                   (drain, source))].append(element)
    layouts = defaultdict(list)
    for device in placed:
        layouts[key(device["model"], device["w"], device["l"], device["gate"],
                    {net for net, *_ in device["strips"]})].append(device)
    wanted = defaultdict(list)
    for device in devices:
        if MOS.fullmatch(device.model.lower()):
            drain, gate, source, bulk = device.nodes
            wanted[key(device.model, nanometres(device.values["w"]), nanometres(device.values["l"]), gate,
                       (drain, source))].append(device)

    problems = [f"{name} has {sorted(map(str, found - other))} that the {what} lacks"
                for name, found, other, what in [("Magic's netlist", set(groups), set(wanted), "schematic"),
                                                  ("the schematic", set(wanted), set(groups), "extraction"),
                                                  ("the GDS", set(layouts), set(groups), "extraction"),
                                                  ("Magic's netlist", set(groups), set(layouts), "GDS")]
                if found - other]
    lines = []
    for group, parts in wanted.items():
        if len(parts) > 1:
            problems.append(f"{', '.join(part.path for part in parts)} are apart in the schematic and have the same nets")
            continue
        device, = parts
        count = number(device.values.get("m", "1"))
        found, layout = groups.get(group, []), layouts.get(group, [])
        if len(found) != count or sum(part["fingers"] for part in layout) != count:
            problems.append(f"{device.path} has m={count:g}, {len(found)} fingers in Magic's netlist and "
                            f"{sum(part['fingers'] for part in layout)} in the GDS")
            continue
        if len({finger.nodes[3] for finger in found}) != 1:
            problems.append(f"the fingers of {device.path} have more than one bulk")
            continue
        area, perimeter = defaultdict(float), defaultdict(float)
        for part in layout:
            for net, strip_area, strip_perimeter in part["strips"]:
                area[net] += strip_area
                perimeter[net] += strip_perimeter
        drain, gate, source, _ = device.nodes
        share = 2 if drain == source else 1
        junction = {side: (area[net] / share / count, perimeter[net] / share / count)
                    for side, net in (("d", drain), ("s", source))}
        first = found[0]
        values = [f"w={first.values['w']}", f"l={first.values['l']}", f"m={count:g}"]
        values += [f"a{side}={junction[side][0]:.6g}p p{side}={junction[side][1]:.6g}u" for side in "ds"]
        values += [f"{name}={value}" for name, value in first.values.items() if name not in ("w", "l", "m", "ad", "as", "pd", "ps")]
        lines.append(f"X{device.path} {drain} {gate} {source} {first.nodes[3]} {first.model} {' '.join(values)}")
    # other kit devices keep their lines, under the schematic's names
    others_kept = []
    for element in elements:
        if element.mos:
            continue
        if not element.model:
            others_kept.append(element.line)
            continue
        same = [device for device in devices if device.model.lower() == element.model.lower()
                and sorted(device.nodes) == sorted(element.nodes)
                and all(nanometres(device.values.get(size, "0")) == nanometres(element.values.get(size, "0")) for size in "wl")]
        if len(same) != 1:
            problems.append(f"{element.name} ({element.model}) matches {len(same)} schematic devices")
            continue
        others_kept.append(f"X{same[0].path} {element.line.split(None, 1)[1]}")
    if problems:
        raise ValueError("; ".join(problems[:6]))

    summary = {"magic": len(fingers) + sum(bool(element.model) for element in elements if not element.mos),
               "dropped": len(fingers) - len(kept),
               "devices": len(lines) + sum(bool(element.model) for element in elements if not element.mos)}
    lines += others_kept
    return subckt, others, lines, summary


def main(magic, gds, schematic, output):
    subckt, others, lines, summary = reduce(magic, drawn_devices(gds), schematic)
    name = subckt.split()[1]
    text = [f"* {name}, reduced from Magic's extraction by layout/reduce_extraction.py", *others, subckt, *lines, f".ends {name}", ""]
    Path(output).write_text("\n".join(text))
    print(f"{output}: {summary['devices']} devices from {summary['magic']} of Magic's, {summary['dropped']} tied dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: reduce_extraction.py MAGIC_NETLIST GDS SCHEMATIC OUTPUT")
    main(*sys.argv[1:])
