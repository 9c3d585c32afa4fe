# ==============================================================
#  spacing.py  Node-to-tap and pair spacing for the hardening study
# ==============================================================

import argparse
import os
import sys
import time
from dataclasses import dataclass

import klayout.db as db

from lugs import template as t
from lugs.recipes import RECIPES
from lugs.rings import CheckError, read_layout, rings_of
from lugs.spacing import label_names, layer_index, least_distance, pair_spacing

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT     = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_GDS = os.path.join(KIT, "gds", "sg13g2_stdcell.gds")
KIT_CDL = os.path.join(KIT, "cdl", "sg13g2_stdcell.cdl")
RAILS   = ("VDD", "VSS")
KINDS   = {"NMOS": "n", "PMOS": "p"}
FAIL    = "FAIL"


# --------------------------------------------------------------
#  Cells of the study
# --------------------------------------------------------------

@dataclass
class StudyCell:
    name:       str
    kit:        str = None
    kit_inputs: tuple = ()
    pair:       tuple = ()
    unringed:   bool = True


CELLS = [
    StudyCell("lugs_inv_1",   "sg13g2_inv_1",   ("A",)),
    StudyCell("lugs_nand2_1", "sg13g2_nand2_1", ("A", "B")),
    StudyCell("lugs_aoi21_1", "sg13g2_a21oi_1", ("A1", "A2", "B1")),
    StudyCell("lugs_nor2_1",  "sg13g2_nor2_1",  ("A", "B")),
    StudyCell("lugs_oai21_1", "sg13g2_o21ai_1", ("A1", "A2", "B1")),
    StudyCell("lugs_inv_4",   "sg13g2_inv_4",   ("A",)),
    StudyCell("lugs_buf_2",   "sg13g2_buf_2",   ("A",)),
    StudyCell("lugs_mux2_1",  "sg13g2_mux2_1",  ("A0", "A1", "S")),
    StudyCell("lugs_tie",     pair=("HI", "LO"), unringed=False),
]


# --------------------------------------------------------------
#  Reference netlist
# --------------------------------------------------------------
# Inner nets carry no label, neither in the LUGS build nor in the
# kit's GDS. Each takes the name of the reference net whose devices
# it matches: the LUGS CDL for the builds, and the kit's CDL for
# the kit cells, whose inner names are the ones signoff extract
# gives (net1, net2).

@dataclass
class Netlist:
    ports:   set
    devices: list


def cdl_lines(path):
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_reference(path, name):
    """Ports and MOS devices (kind, gate, source, drain) of one CDL subcircuit."""
    if not os.path.isfile(path):
        raise CheckError(f"no netlist at {path}")
    ports, devices = None, []
    for line in cdl_lines(path):
        words = line.split()
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == name:
                ports = {word for word in words[2:] if "=" not in word}
            continue
        if head in (".ends", ".subckt"):
            break
        if head.startswith("m") and len(words) >= 6:
            drain, gate, source, model = words[1], words[2], words[3], words[5].lower()
            kind = "n" if "nmos" in model else "p" if "pmos" in model else None
            if kind:
                devices.append((kind, gate, source, drain))
    if ports is None:
        raise CheckError(f"{path} holds no subcircuit {name}")
    if not devices:
        raise CheckError(f"subcircuit {name} in {path} has no MOS device")
    return Netlist(ports, devices)


def signature(devices, net, named):
    """Devices with source or drain on net, as (kind, gate, other end); unnamed nets read as '*'."""
    def seen(other):
        return other if other in named else "*"

    found = set()
    for kind, gate, source, drain in devices:
        for here, there in ((source, drain), (drain, source)):
            if here == net:
                found.add((kind, seen(gate), seen(there)))
    return frozenset(found)


def diffusion_nets(devices):
    return {end for _, _, source, drain in devices for end in (source, drain)}


def expected_nodes(reference, inputs):
    """Nodes of a reference netlist: every source or drain net but the rails and inputs."""
    return sorted(diffusion_nets(reference.devices) - set(RAILS) - set(inputs))


# --------------------------------------------------------------
#  Extraction
# --------------------------------------------------------------
# Source and drain diffusion is Activ minus GatPoly, n or p by pSD
# as in lugs.spacing. Devices are extracted as well, so that a
# bare diffusion between two gates still forms a net, and so that
# unlabelled nets can be named by the devices they join.

@dataclass
class Extracted:
    extractor: db.LayoutToNetlist
    circuit:   db.Circuit
    n_layer:   db.Region
    p_layer:   db.Region
    labels:    dict
    devices:   list


def extract(layout, cell):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = extractor.make_polygon_layer(layer_index(layout, "Activ"), "activ")
    poly  = extractor.make_polygon_layer(layer_index(layout, "GatPoly"), "poly")
    cont  = extractor.make_polygon_layer(layer_index(layout, "Cont"), "cont")
    metal = extractor.make_polygon_layer(layer_index(layout, "Metal1"), "metal1")
    text  = extractor.make_text_layer(layer_index(layout, "Metal1.text"), "metal1_text")
    psd   = extractor.make_polygon_layer(layer_index(layout, "pSD"), "psd")

    diffusion, gate = activ - poly, activ & poly
    n_layer, p_layer = diffusion - psd, diffusion & psd
    extractor.register(n_layer, "n_diffusion")
    extractor.register(p_layer, "p_diffusion")
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": n_layer, "G": gate - psd, "P": poly})
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": p_layer, "G": gate & psd, "P": poly})

    for layer in (n_layer, p_layer, poly, cont, metal):
        extractor.connect(layer)
    for lower, upper in ((n_layer, cont), (p_layer, cont), (poly, cont), (cont, metal), (metal, text)):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"extraction gave no circuit {cell.name}")

    labels = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        if "," in net.name:
            raise CheckError(f"labels {net.name.replace(',', ' and ')} sit on one net")
        if net.name in labels.values():
            raise CheckError(f"label {net.name} sits on more than one net")
        labels[net.cluster_id] = net.name

    devices = []
    for device in circuit.each_device():
        ends = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
        keys = [None if end is None else end.cluster_id for end in ends]
        devices.append((KINDS[device.device_class().name], *keys))
    return Extracted(extractor, circuit, n_layer, p_layer, labels, devices)


def name_nets(extracted, keys, reference):
    """Names of the node nets, and how each was found: by label, by devices, or not at all."""
    wanted = {}
    if reference is not None:
        for net in diffusion_nets(reference.devices) - reference.ports:
            wanted.setdefault(signature(reference.devices, net, reference.ports), []).append(net)

    # labelled ends read as their labels, the rest stay cluster ids
    labels = extracted.labels
    devices = [(kind, *(labels.get(end, end) for end in ends)) for kind, *ends in extracted.devices]
    named = set(labels.values())

    found, taken = {}, set()
    for key in sorted(keys):
        if key in labels:
            found[key] = (labels[key], "label")
            continue
        matches = wanted.get(signature(devices, key, named), [])
        if len(matches) == 1 and matches[0] not in taken:
            taken.add(matches[0])
            found[key] = (matches[0], "devices")
        else:
            found[key] = (None, "")
    return found


# --------------------------------------------------------------
#  Spacing of one cell
# --------------------------------------------------------------

@dataclass
class NodeSpacing:
    name:      str
    named_by:  str
    n_to_ptap: float
    p_to_ntap: float


@dataclass
class PairFigure:
    first:  str
    second: str
    n_to_p: float
    n_node: str
    p_node: str


@dataclass
class CellSpacing:
    nodes: list
    pairs: list

    def node(self, name):
        return next((node for node in self.nodes if node.name == name), None)


# Rounded to the picometre, so that an on-grid distance such as
# 330 database units reads exactly 0.33 and compares equal in tests.
def micrometres(least, dbu):
    return None if least is None else round(least.distance() * dbu, 6)


def where(region, dbu):
    box = region.bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def measure(path, name, inputs, pairs=(), reference=None):
    """Least n-diffusion to ptap and p-diffusion to ntap of every node, in um, and n-to-p of each pair.

    Nodes are the source and drain nets other than the rails and the
    inputs. A figure is None where the node has no diffusion of
    that type; a net that can be named neither by label nor by the
    reference netlist is kept with named_by empty.
    """
    layout, cell = read_layout(path, name)
    if not label_names(layout, cell):
        raise CheckError(f"no Metal1 text labels on {'/'.join(map(str, t.LAYERS['Metal1.text']))}")
    taps = rings_of(layout, cell)
    for kind, region in (("ptap", taps.ptap), ("ntap", taps.ntap)):
        if region.is_empty():
            raise CheckError(f"{name} has no {kind} Activ")

    extracted = extract(layout, cell)
    if not extracted.devices:
        raise CheckError(f"{name} has no MOS device")
    label_set = set(extracted.labels.values())
    missing = [pin for pin in inputs if pin not in label_set]
    if missing:
        raise CheckError(f"no label {', '.join(missing)} on any extracted net")

    skipped = {key for key, label in extracted.labels.items() if label in RAILS or label in inputs}
    keys = {end for _, _, source, drain in extracted.devices for end in (source, drain)} - skipped - {None}
    dbu = layout.dbu

    nodes, diffusions = [], {}
    for key, (label, named_by) in name_nets(extracted, keys, reference).items():
        net = extracted.circuit.net_by_cluster_id(key)
        n_region = extracted.extractor.shapes_of_net(net, extracted.n_layer, True).merged()
        p_region = extracted.extractor.shapes_of_net(net, extracted.p_layer, True).merged()
        if label is None:
            label = f"unnamed net at {where(n_region + p_region, dbu)}"
        diffusions[label] = (n_region, p_region)
        nodes.append(NodeSpacing(label, named_by,
                                 micrometres(least_distance(n_region, taps.ptap), dbu),
                                 micrometres(least_distance(p_region, taps.ntap), dbu)))

    # labelled nodes first, then those named by devices, then the rest
    rank = {"label": 0, "devices": 1, "": 2}
    nodes.sort(key=lambda node: (rank[node.named_by], node.name))

    figures = []
    for first, second in pairs:
        for node in (first, second):
            if node not in diffusions:
                raise CheckError(f"pair node {node} is not a node of {name}")
        found = pair_spacing((first, *diffusions[first]), (second, *diffusions[second]))
        if found is None:
            figures.append(PairFigure(first, second, None, None, None))
        else:
            figures.append(PairFigure(first, second, micrometres(found.least, dbu), found.n_node, found.p_node))
    return CellSpacing(nodes, figures)


# --------------------------------------------------------------
#  Study table
# --------------------------------------------------------------
# Every figure that could not be measured is a row of its own
# marked FAIL, so that a missing build never reads as a zero.

@dataclass
class Row:
    cell:   str
    build:  str
    source: str
    what:   str
    values: tuple
    note:   str
    failed: bool = False


def figure(value):
    return "none" if value is None else f"{value:.3f}"


def build_case(study, build, folder):
    """GDS path, cell, inputs and reference netlist of one cell in one build."""
    if build == "kit":
        return folder, study.kit, study.kit_inputs, (KIT_CDL, study.kit)
    path = os.path.join(folder, f"{study.name}.gds")
    reference = os.path.join(ROOT, "cells", f"{study.name}.cdl")
    return path, study.name, RECIPES[study.name].inputs, (reference, study.name)


def cell_rows(study, build, folder):
    """Node rows and pair rows of one cell in one build."""
    if build == "kit" and study.kit is None:
        return ([Row(study.name, build, "-", "-", (), "no kit cell")],
                [Row(study.name, build, "-", "-", (), "no kit cell")] if study.pair else [])

    if build == "unringed" and not study.unringed:
        return ([Row(study.name, build, "-", "-", (), "no unringed build")],
                [Row(study.name, build, "-", "-", (), "no unringed build")] if study.pair else [])

    path, name, inputs, reference = build_case(study, build, folder)

    def failure(reason):
        row = Row(study.name, build, name, "-", (), reason, True)
        return [row], [row] if study.pair else []

    if build != "kit" and not os.path.isdir(folder):
        return failure(f"no folder {folder}")
    try:
        netlist = read_reference(*reference)
        result = measure(path, name, inputs, [study.pair] if study.pair else [], netlist)
    except CheckError as error:
        return failure(str(error))

    nodes, expected = [], expected_nodes(netlist, inputs)
    for node in result.nodes:
        values = (figure(node.n_to_ptap), figure(node.p_to_ntap))
        if not node.named_by:
            nodes.append(Row(study.name, build, name, node.name, values,
                             "no label, and no reference net has its devices", True))
        elif node.name not in expected:
            nodes.append(Row(study.name, build, name, node.name, values, "not a node of the reference netlist", True))
        else:
            nodes.append(Row(study.name, build, name, node.name, values, node.named_by))
    for missing in expected:
        if result.node(missing) is None:
            nodes.append(Row(study.name, build, name, missing, (), f"node {missing} not found", True))

    pairs = []
    for pair in result.pairs:
        label = f"{pair.first}-{pair.second}"
        if pair.n_to_p is None:
            pairs.append(Row(study.name, build, name, label, ("none",), "no n-diffusion facing p-diffusion"))
        else:
            pairs.append(Row(study.name, build, name, label, (figure(pair.n_to_p),),
                             f"n {pair.n_node} to p {pair.p_node}"))
    return nodes, pairs


def study_rows(builds):
    node_rows, pair_rows = [], []
    for study in CELLS:
        for build, folder in builds:
            nodes, pairs = cell_rows(study, build, folder)
            node_rows.extend(nodes)
            pair_rows.extend(pairs)
    return node_rows, pair_rows


def table(rows, heads):
    width = max([len(heads[0])] + [len(row.what) for row in rows])
    count = len(heads) - 2
    lines = [f"{'cell':<13} {'build':<9} {'GDS cell':<15} {heads[0]:<{width}} "
             + " ".join(f"{head:>7}" for head in heads[1:-1]) + f"  {heads[-1]}"]
    for row in rows:
        values = row.values or ("",) * count
        note = f"{FAIL} {row.note}" if row.failed else row.note
        lines.append(f"{row.cell:<13} {row.build:<9} {row.source:<15} {row.what:<{width}} "
                     + " ".join(f"{value:>7}" for value in values) + f"  {note}")
    return lines


def report(node_rows, pair_rows):
    lines = ["Least distance in um from each node's n-diffusion to ptap and from its p-diffusion to ntap.", ""]
    lines += table(node_rows, ("node", "n-ptap", "p-ntap", "named by"))
    lines += ["", "Least distance in um from the n-diffusion of one node of a pair to the p-diffusion of the other.",
              ""]
    lines += table(pair_rows, ("pair", "n-p", "between"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.study.spacing")
    parser.add_argument("--gds", required=True, help="folder of the built GDS")
    parser.add_argument("--unringed", required=True, help="folder of the unringed GDS")
    parser.add_argument("--kit", default=KIT_GDS, help="the kit's standard-cell GDS")
    args = parser.parse_args(argv)

    started = time.monotonic()
    node_rows, pair_rows = study_rows([("built", args.gds), ("unringed", args.unringed), ("kit", args.kit)])
    rows = node_rows + pair_rows
    failed = [row for row in rows if row.failed]
    seconds = time.monotonic() - started
    if failed:
        summary = f"spacing FAIL, {len(failed)} of {len(rows)} rows failed, in {seconds:.1f} s"
    else:
        summary = f"spacing PASS, {len(rows)} rows, in {seconds:.1f} s"
    print("\n".join(report(node_rows, pair_rows) + ["", summary]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
