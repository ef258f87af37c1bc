from dataclasses import dataclass

import klayout.db as db

from aalbiasprims.checks.layout import CheckError, layer, read_gds, region
from aalbiasprims.tech import METALS

MOS = db.DeviceClassMOS4Transistor


@dataclass
class Finger:
    kind: str
    polygon: db.Polygon
    gate: str
    source: str
    drain: str

    @property
    def dummy(self):
        return self.gate == self.source == self.drain

    @property
    def device(self):
        return (self.kind, self.gate, tuple(sorted((self.source, self.drain))))


@dataclass
class Extraction:
    cell: str
    fingers: list
    activ: db.Region
    taps: dict
    cont: db.Region
    metal1: db.Region


def device_name(device):
    kind, gate, (first, second) = device
    return f"{kind} ({gate}; {first}, {second})"


def draws_gates(layout, cell):
    own_poly = region(layout, cell, "GatPoly", depth=0)
    return not own_poly.is_empty() and not (own_poly & region(layout, cell, "Activ")).is_empty()


def extract(layout, cell):
    database = db.LayoutToNetlist(cell.name, layout.dbu)

    def conductor(shapes, name):
        database.register(shapes, name)
        database.connect(shapes)
        return shapes

    def drawn(name):
        return conductor(region(layout, cell, name), name)

    activ = region(layout, cell, "Activ")
    poly = drawn("GatPoly")
    cont = drawn("Cont")
    nwell = drawn("NWell")
    psd = region(layout, cell, "pSD")
    metals = [conductor(region(layout, cell, name) + region(layout, cell, name + ".pin"), name) for name in METALS]
    vias = [drawn("Via1"), drawn("Via2")]

    # derived layers
    gate = activ & poly
    diffusion = activ - poly
    nmos_gate = gate - nwell - psd
    pmos_gate = gate & nwell & psd
    nmos_diffusion = conductor(diffusion - nwell - psd, "nmos_diffusion")
    pmos_diffusion = conductor(diffusion & nwell & psd, "pmos_diffusion")
    ptap = conductor((activ & psd) - nwell, "ptap")
    ntap = conductor((activ & nwell) - psd, "ntap")
    substrate = conductor(db.Region(cell.bbox().enlarged(1000)) - nwell, "substrate")
    database.register(nmos_gate, "nmos_gate")
    database.register(pmos_gate, "pmos_gate")

    database.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"),
                               {"SD": nmos_diffusion, "G": nmos_gate, "P": poly, "W": substrate})
    database.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"),
                               {"SD": pmos_diffusion, "G": pmos_gate, "P": poly, "W": nwell})

    # connectivity
    for lower in (nmos_diffusion, pmos_diffusion, ptap, ntap, poly):
        database.connect(lower, cont)
    database.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        database.connect(lower, via)
        database.connect(via, upper)
    database.connect(substrate, ptap)
    database.connect(nwell, ntap)

    # only the cell's own labels name its nets
    for name, metal in zip(METALS, metals):
        shapes = cell.begin_shapes_rec(layer(layout, name + ".text"))
        shapes.max_depth = 0
        labels = db.Texts(shapes)
        database.register(labels, name + ".label")
        database.connect(metal, labels)

    database.extract_netlist()

    fingers = []
    circuit = database.netlist().circuit_by_name(cell.name)
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in (MOS.TERMINAL_G, MOS.TERMINAL_S, MOS.TERMINAL_D)]
        if None in nets:
            raise CheckError(f"cell {cell.name}: device {device.expanded_name()} has an open terminal")
        reference = next(terminal for terminal in nets[0].each_terminal()
                         if terminal.device().id() == device.id() and terminal.terminal_id() == MOS.TERMINAL_G)
        shapes = db.Region()
        for gate_shapes in database.shapes_of_terminal(reference).values():
            shapes += gate_shapes
        polygons = list(shapes.merged().each())
        if len(polygons) != 1:
            raise CheckError(f"cell {cell.name}: gate of device {device.expanded_name()} is not one polygon")
        fingers.append(Finger(device.device_class().name, polygons[0], *(net.expanded_name() for net in nets)))

    return Extraction(cell.name, fingers, activ.merged(), {"nmos": ptap.merged(), "pmos": ntap.merged()},
                      cont, metals[0])


def load(path):
    layout = read_gds(path)
    extractions = [extract(layout, cell) for cell in layout.each_cell() if draws_gates(layout, cell)]
    if not extractions:
        raise CheckError("no MOS gates in the layout")
    return extractions


def matched_groups(fingers):
    devices = {}
    for finger in fingers:
        if not finger.dummy:
            devices.setdefault(finger.device, []).append(finger)
    groups = {}
    for device, members in devices.items():
        kind, gate, _ = device
        groups.setdefault((kind, gate), {})[device] = members
    return {key: group for key, group in groups.items() if len(group) > 1}
