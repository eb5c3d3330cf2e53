"""Layout against schematic, KLayout"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.gds import GdsError, read_cell  # noqa: E402
from layout.rules import RULES, UM  # noqa: E402
from layout.waffle import waffle  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TOLERANCE = 0.01  # relative, on W and L, as netgen's


class LvsError(Exception):
    """An input that can't be read or a layout that can't be extracted."""


class WaffleExtractor(db.GenericDeviceExtractor):
    """One sg13_lv_nmos per waffle: an Activ with holes whose gate pieces
    form hg horizontal and vg vertical lines.  W, AD, AS, PD and PS come
    from the waffle function; the sum of the drawn pieces must equal W."""

    def __init__(self, name, rules=RULES):
        super().__init__()
        self.name = name
        self.rules = rules
        self.found = []   # (hg, vg, L, W of the pieces, Waffle) per device

    def setup(self):
        self.register_device_class(db.DeviceClassMOS4Transistor())
        self.define_layer("M", "waffle outline")
        self.define_layer("G", "gate pieces")
        self.define_layer("SD", "source and drain openings")
        self.define_layer("P", "gate poly, for the G terminal")
        self.define_layer("W", "bulk, for the B terminal")

    def get_connectivity(self, layout, layers):
        # the outline gathers one waffle's pieces and openings; the poly
        # and bulk would join every waffle into one cluster
        outline, gate, openings = layers[0], layers[1], layers[2]
        conn = db.Connectivity()
        conn.connect(outline, outline)
        conn.connect(outline, gate)
        conn.connect(outline, openings)
        return conn

    def extract_devices(self, layer_geometry):
        outline, gates, openings, poly, bulk = layer_geometry
        dbu = self.dbu()
        # other N+ diffusion forms clusters of its own: no waffle there
        if outline.is_empty():
            return
        pieces = [p.bbox() for p in gates.each()]
        if not pieces:
            self.error("waffle Activ with no gate")
            return
        if any(not p.is_box() for p in gates.each()):
            self.error("waffle gate piece is not a rectangle")
            return
        length = min(min(b.width(), b.height()) for b in pieces)
        vertical = [b for b in pieces if b.width() == length and b.height() > length]
        horizontal = [b for b in pieces if b.height() == length and b.width() > length]
        if len(vertical) + len(horizontal) != len(pieces):
            self.error("waffle gate pieces of unequal length L")
            return
        xs = sorted({b.center().x for b in vertical})
        ys = sorted({b.center().y for b in horizontal})
        hg, vg = len(ys), len(xs)
        drawn_w = sum(b.height() for b in vertical) + sum(b.width() for b in horizontal)
        try:
            t = waffle(hg, vg, length * dbu * UM, self.rules)
        except (TypeError, ValueError) as err:
            self.error(f"waffle {hg} x {vg}: {err}")
            return

        # sort the openings into the two checkerboard colours
        colour = {0: [], 1: []}
        for polygon in openings.each():
            centre = polygon.bbox().center()
            i = sum(1 for x in xs if x < centre.x)
            j = sum(1 for y in ys if y < centre.y)
            colour[(i + j) % 2].append(polygon)
        drain, source = colour[t.drain_colour], colour[1 - t.drain_colour]
        if len(drain) != t.n_drain or len(source) != t.n_source:
            self.error(f"waffle {hg} x {vg}: {len(drain)} drain and "
                       f"{len(source)} source openings, the function "
                       f"has {t.n_drain} and {t.n_source}")
            return

        device = self.create_device()
        klass = db.DeviceClassMOS4Transistor
        um = 1 / UM
        device.set_parameter(klass.PARAM_L, length * dbu)
        device.set_parameter(klass.PARAM_W, t.w * um)
        device.set_parameter(klass.PARAM_AD, t.ad * um * um)
        device.set_parameter(klass.PARAM_AS, t.as_ * um * um)
        device.set_parameter(klass.PARAM_PD, t.pd * um)
        device.set_parameter(klass.PARAM_PS, t.ps * um)
        for polygon in drain:
            self.define_terminal(device, klass.TERMINAL_D, 2, polygon)
        for polygon in source:
            self.define_terminal(device, klass.TERMINAL_S, 2, polygon)
        self.define_terminal(device, klass.TERMINAL_G, 3, db.Polygon(pieces[0]))
        for polygon in outline.each():
            self.define_terminal(device, klass.TERMINAL_B, 4, polygon)
        self.found.append((hg, vg, length * dbu, drawn_w * dbu, t))


class MosReader(db.NetlistSpiceReaderDelegate):
    """Reads X lines of the kit's sg13_lv_nmos and sg13_lv_pmos as MOS4
    devices (W, L in um, areas in um^2), the schematic's only devices."""

    def wants_subcircuit(self, name):
        return name.lower() in (NMOS, PMOS)

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X" or model.lower() not in (NMOS, PMOS):
            return super().element(circuit, element, name, model, value,
                                   nets, params)
        if len(nets) != 4:
            self.error(f"{name}: {model} needs 4 nets, has {len(nets)}")
        netlist = circuit.netlist()
        klass = netlist.device_class_by_name(model.lower())
        if klass is None:
            klass = db.DeviceClassMOS4Transistor()
            klass.name = model.lower()
            netlist.add(klass)
        device = circuit.create_device(klass, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        values = {key.upper(): v for key, v in params.items()}
        for key in ("W", "L"):
            if key not in values:
                self.error(f"{name}: no {key.lower()}=")
            device.set_parameter(key, values[key] / UM)
        for key in ("AS", "AD"):
            if key in values:
                device.set_parameter(key, values[key] / (UM * UM))
        for key in ("PS", "PD"):
            if key in values:
                device.set_parameter(key, values[key] / UM)
        return True


def _describe(device):
    if device is None:
        return "(none)"
    klass = device.device_class()
    w = device.parameter("W")
    length = device.parameter("L")
    return (f"{device.expanded_name()} {klass.name} W={w:.4g}u L={length:.4g}u")


# --- layout ---------------------------------------------------------------------

def extract(gds, cell_name=None, rules=RULES, combine=True):
    """Extract the netlist of one cell of a GDS: sg13_lv_nmos and
    sg13_lv_pmos (the kit's PCells and the project's waffles).  Returns
    (LayoutVsSchematic, WaffleExtractor).  With combine false the fingers
    stay apart, each with its own junctions: merging fingers whose source
    and drain swap gives both sides the mean of the two."""
    try:
        layout, top = read_cell(gds, cell_name)
    except GdsError as err:
        raise LvsError(str(err)) from None
    top.flatten(-1, True)

    lvs = db.LayoutVsSchematic(top.begin_shapes_rec(0))
    lvs.threads = 1

    def polygons(name):
        return lvs.make_layer(layout.layer(*rules["layers"][name]), name)

    def texts(name):
        return lvs.make_text_layer(layout.layer(*rules["layers"][name]), name)

    activ, poly, cont = polygons("Activ"), polygons("GatPoly"), polygons("Cont")
    psd, nwell = polygons("pSD"), polygons("NWell")
    levels = range(1, 6)
    metals = [polygons(f"Metal{k}") for k in levels]
    vias = [polygons(f"Via{k}") for k in levels[:-1]]
    labels = [texts(f"Metal{k}.text") for k in levels]

    # split the Activ: waffles have holes, everything else none
    waffle_activ = activ.with_holes(1, None, False)
    plain_activ = activ - waffle_activ
    outline = waffle_activ.hulls()

    # derive N+ and P+ diffusion, gates, taps and bulks
    everything = db.Region(top.bbox().enlarged(1000))
    pwell = everything - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    ngate = (poly & plain_activ) - psd - nwell
    pgate = (poly & plain_activ) & psd & nwell
    wgate = (poly & waffle_activ) - psd - nwell
    nsd = (nactiv - poly) - nwell
    psd_diff = (pactiv - poly) & nwell
    ptap = (pactiv - poly) - nwell
    ntap = (nactiv - poly) & nwell

    lvs.register(ngate, "ngate")
    lvs.register(pgate, "pgate")
    lvs.register(wgate, "wgate")
    lvs.register(outline, "waffle_outline")
    lvs.register(nsd, "nsd")
    lvs.register(psd_diff, "psd")
    lvs.register(ptap, "ptap")
    lvs.register(ntap, "ntap")
    lvs.register(pwell, "pwell")

    # extract devices: the kit's PCells, then the waffles
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                        {"SD": nsd, "G": ngate, "P": poly, "W": pwell})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS),
                        {"SD": psd_diff, "G": pgate, "P": poly, "W": nwell})
    waffles = WaffleExtractor(NMOS, rules)
    lvs.extract_devices(waffles, {"M": outline, "G": wgate, "SD": nsd,
                                  "P": poly, "W": pwell})

    # connect diffusion, poly and metal
    for layer in (nsd, psd_diff, ptap, ntap, poly, cont, pwell, nwell):
        lvs.connect(layer)
    for layer in metals + vias:
        lvs.connect(layer)
    for layer in (nsd, psd_diff, ptap, ntap, poly):
        lvs.connect(layer, cont)
    lvs.connect(cont, metals[0])
    lvs.connect(ptap, pwell)
    lvs.connect(ntap, nwell)
    for below, via, above in zip(metals, vias, metals[1:]):
        lvs.connect(below, via)
        lvs.connect(via, above)
    for metal, label in zip(metals, labels):
        lvs.connect(metal, label)

    lvs.extract_netlist()
    errors = [e for e in lvs.each_error()] if hasattr(lvs, "each_error") else []
    for error in list(errors) + list(waffles.each_error()):
        raise LvsError(f"extraction: {error.message}")
    if combine:
        lvs.netlist().combine_devices()
    drop_shorted(lvs.netlist())
    lvs.netlist().make_top_level_pins()
    lvs.netlist().purge()
    return lvs, waffles


def drop_shorted(netlist):
    """Remove dummies: devices whose every terminal sits on one net."""
    for circuit in netlist.each_circuit():
        shorted = []
        for device in circuit.each_device():
            nets = {device.net_for_terminal(t.id()) for t in device.device_class().terminal_definitions()}
            nets = {n.cluster_id if n is not None else None for n in nets}
            if len(nets) == 1 and None not in nets:
                shorted.append(device)
        for device in shorted:
            circuit.remove_device(device)


# --- schematic ------------------------------------------------------------------

def read_schematic(files, top=None):
    """Read SPICE files (the first holds the top subcircuit, the others its
    subcircuits) into one flat netlist of the top circuit."""
    text = []
    for name in files:
        path = Path(name)
        if not path.is_file():
            raise LvsError(f"{name}: no such file")
        text.append(path.read_text())
    with tempfile.TemporaryDirectory() as folder:
        joined = Path(folder) / "schematic.sp"
        joined.write_text("* schematic for layout/lvs.py\n" + "\n".join(text) + "\n.end\n")
        netlist = db.Netlist()
        try:
            netlist.read(str(joined), db.NetlistSpiceReader(MosReader()))
        except RuntimeError as err:
            raise LvsError(f"schematic: {err}") from None
    if top is None:
        first = re.search(r"^\s*\.subckt\s+(\S+)", text[0], re.M | re.I)
        if not first:
            raise LvsError(f"{files[0]}: no .subckt")
        top = first.group(1)
    circuit = netlist.circuit_by_name(top.upper()) or netlist.circuit_by_name(top)
    if circuit is None:
        raise LvsError(f"schematic: no subcircuit {top}")
    for other in list(netlist.each_circuit()):
        if other.name != circuit.name and other.name.upper() != "SCHEMATIC.SP":
            netlist.flatten_circuit(other)
    netlist.combine_devices()
    netlist.purge()
    return netlist, circuit.name


# --- compare --------------------------------------------------------------------

def compare(lvs, schematic):
    """(match, lines): lines list every circuit, net, device and pin that
    the comparer left unmatched or matched with other parameters."""
    lvs.reference = schematic
    same = (db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 0, TOLERANCE)
            + db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 0, TOLERANCE))
    for netlist in (schematic, lvs.netlist()):
        for klass in netlist.each_device_class():
            klass.equal_parameters = same
    comparer = db.NetlistComparer()
    comparer.max_resolver_count = 1000
    match = lvs.compare(comparer)

    lines = []
    xref = lvs.xref()
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    for circuits in xref.each_circuit_pair():
        if circuits.status() not in good:
            lines.append(f"circuit {_name(circuits.first())} / "
                         f"{_name(circuits.second())}: {circuits.status()}")
        kinds = (("device", xref.each_device_pair, _describe),
                 ("net", xref.each_net_pair, _name),
                 ("pin", xref.each_pin_pair, _name))
        for kind, pairs, show in kinds:
            for pair in pairs(circuits):
                if pair.status() not in good:
                    lines.append(f"{kind}: layout {show(pair.first())} / "
                                 f"schematic {show(pair.second())}: {pair.status()}")
    return match, lines


def _name(thing):
    if thing is None:
        return "(none)"
    return thing.expanded_name() if hasattr(thing, "expanded_name") else thing.name


def devices(netlist):
    """(class, W, L, AD, PD) of every device, sorted, for reports."""
    out = []
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            out.append((device.device_class().name, device.parameter("W"),
                        device.parameter("L"), device.parameter("AD"),
                        device.parameter("PD")))
    return sorted(out)


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Extract sg13_lv_nmos/pmos (waffles included) from a GDS "
                    "and compare with a SPICE schematic.")
    ap.add_argument("gds")
    ap.add_argument("schematic", nargs="+",
                    help="SPICE files: the top subcircuit first, then its blocks")
    ap.add_argument("--cell", help="layout cell (default: the top cell)")
    ap.add_argument("--top", help="schematic subcircuit (default: the first)")
    ap.add_argument("--report", help="write the KLayout LVS database here")
    a = ap.parse_args(argv)
    try:
        print(f"lvs: extracting {a.gds}")
        lvs, waffles = extract(a.gds, a.cell)
        for hg, vg, length, drawn, t in waffles.found:
            print(f"lvs: waffle {hg} x {vg}, L={length:.4g}u: pieces sum to "
                  f"W={drawn:.4g}u, function W={t.w / UM:.4g}u "
                  f"AD={t.ad / UM / UM:.4g}p PD={t.pd / UM:.4g}u")
            if abs(drawn - t.w / UM) > 1e-6:
                raise LvsError(f"waffle {hg} x {vg}: drawn pieces {drawn:.4g}u, "
                               f"function {t.w / UM:.4g}u")
        print(f"lvs: reading {' '.join(a.schematic)}")
        schematic, name = read_schematic(a.schematic, a.top)
        count = sum(1 for c in lvs.netlist().each_circuit() for _ in c.each_device())
        print(f"lvs: {count} layout devices after merging; comparing with {name}")
        match, lines = compare(lvs, schematic)
    except LvsError as err:
        print(f"lvs: ERROR {err}")
        return 2
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        lvs.write(a.report)
    for line in lines:
        print(f"lvs: {line}")
    print("lvs: MATCH" if match else "lvs: MISMATCH")
    return 0 if match else 1


if __name__ == "__main__":
    sys.exit(main())
