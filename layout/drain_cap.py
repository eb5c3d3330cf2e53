"""Drain capacitance, waffle against folded"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.lvs import LvsError, extract  # noqa: E402
from layout.rules import RULES, UM  # noqa: E402
from layout.waffle import folded, spice_number, waffle  # noqa: E402
from layout.waffle_cell import draw_tie, lone_waffle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "drain_cap"
CONFIG = ROOT / "tests" / "cases" / "drain_cap.toml"
WAFFLE_SCHEMATIC = ROOT / "tests" / "cases" / "waffle_2x2.sp"
HG = VG = 2
FINGERS = (2, 4)
VDD = 1.2
TEMP = 25
FREQUENCY = 1e6
MODEL = "sg13_lv_nmos"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIMEOUT = 600


class DrainCapError(Exception):
    """A step that failed or an input that can't be read."""


def say(text):
    print(f"drain_cap: {text}", flush=True)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrainCapError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise DrainCapError(f"{kit}: no such kit")
    return kit


def load_pcells():
    if "SG13_dev" in db.Library.library_names():
        return
    kit_python = kit_root() / "libs.tech" / "klayout" / "python"
    sys.path += [str(kit_python), str(kit_python / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401
    if "SG13_dev" not in db.Library.library_names():
        raise DrainCapError("the kit's PCell library SG13_dev did not load")


# --- layouts ----------------------------------------------------------------

def folded_name(ng):
    return f"folded_ng{ng}"


def folded_cell(ng, width, rules=RULES):
    """One kit sg13_lv_nmos PCell of width and ng fingers, with its gates
    strapped below, drains joined on Metal1 above, sources joined on a
    Metal2 row to a substrate tie, and D, G, S labelled."""
    load_pcells()
    w, s, o, p = (rules["width"], rules["space"], rules["overlap"],
                  rules["waffle"])
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.dbu * UM

    def d(value):
        return int(round(value / unit))

    def layer(name):
        return layout.layer(*rules["layers"][name])

    top = layout.create_cell(folded_name(ng))
    device = layout.create_cell("nmos", "SG13_dev", {
        "model": MODEL, "w": f"{width / UM:.6g}u",
        "l": f"{w['Gat.a'] / UM:.6g}u", "ng": ng})
    if device is None:
        raise DrainCapError(f"the kit's PCell refused ng={ng}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # find the diffusion stripes and gates the PCell drew
    activ = db.Region(device.begin_shapes_rec(layer("Activ"))).merged()
    stripes = sorted((b.bbox() for b in
                      db.Region(device.begin_shapes_rec(layer("Metal1"))).merged().each()),
                     key=lambda b: b.left)
    gates = sorted((b.bbox() for b in
                    db.Region(device.begin_shapes_rec(layer("GatPoly"))).merged().each()),
                   key=lambda b: b.left)
    if len(stripes) != ng + 1 or len(gates) != ng or activ.count() != 1:
        raise DrainCapError(f"PCell ng={ng}: {len(stripes)} stripes, "
                            f"{len(gates)} gates, {activ.count()} Activ")
    outline = activ.bbox()
    sources, drains = stripes[0::2], stripes[1::2]

    # strap the gates below the Activ
    strap_top = min(g.bottom for g in gates)
    strap_height = d(w["Cnt.a"] + 2 * o["Cnt.d"])
    contact = d(w["Cnt.a"])
    centre_y = strap_top - strap_height // 2
    enclosure = d(o["Cnt.d"])
    top.shapes(layer("GatPoly")).insert(db.Box(
        gates[0].center().x - contact // 2 - enclosure, strap_top - strap_height,
        gates[-1].center().x + contact // 2 + enclosure, strap_top))
    for gate in gates:
        top.shapes(layer("Cont")).insert(db.Box(
            gate.center().x - contact // 2, centre_y - contact // 2,
            gate.center().x + contact // 2, centre_y + contact // 2))
    endcap = d(o["M1.c1"])
    gate_strip = db.Box(gates[0].center().x - contact // 2 - endcap,
                        centre_y - contact // 2,
                        gates[-1].center().x + contact // 2 + endcap,
                        centre_y + contact // 2)
    top.shapes(layer("Metal1")).insert(gate_strip)

    # join the drains on a Metal1 bar above the Activ
    bar_bottom = outline.top + d(s["M1.b"])
    drain_bar = db.Box(outline.left, bar_bottom, outline.right,
                       bar_bottom + d(max(w["M1.a"], p["pad_drain"])))
    top.shapes(layer("Metal1")).insert(drain_bar)
    for stripe in drains:
        top.shapes(layer("Metal1")).insert(db.Box(stripe.left, stripe.top,
                                                  stripe.right, drain_bar.top))

    # join the sources through Via1 on a Metal2 row across the middle
    row_y = outline.center().y
    pad, via = d(p["pad_source"]), d(w["V1.a"])
    row_half = d(max(w["M2.a"], w["V1.a"] + 2 * o["M2.c"])) // 2
    for stripe in sources:
        x = stripe.center().x
        top.shapes(layer("Metal1")).insert(db.Box(x - pad // 2, row_y - pad // 2,
                                                  x + pad // 2, row_y + pad // 2))
        top.shapes(layer("Via1")).insert(db.Box(x - via // 2, row_y - via // 2,
                                                x + via // 2, row_y + via // 2))
    row_left = sources[0].center().x - via // 2 - d(o["M2.c1"])
    last_via = sources[-1].center().x - via // 2 - d(o["M2.c1"])

    # tie the substrate to the source row
    gap = d(max(s["pSD.j"], s["pSD.d"]))
    right = max(outline.right, drain_bar.right, stripes[-1].right)
    tie = draw_tie(layout, top, right + gap, row_y, rules)
    tie_pad = tie["B"][1][1]
    source_row = db.Box(row_left, row_y - row_half, tie_pad.right, row_y + row_half)
    top.shapes(layer("Metal2")).insert(source_row)
    top.shapes(layer("Metal2")).insert(db.Box(
        last_via, min(source_row.bottom, tie_pad.bottom),
        tie_pad.right, max(source_row.top, tie_pad.top)))

    # label the ports on their metal
    for port, metal, shape in (("D", "Metal1", drain_bar), ("G", "Metal1", gate_strip),
                               ("S", "Metal2", source_row)):
        top.shapes(layer(metal + ".pin")).insert(shape)
        top.shapes(layer(metal + ".text")).insert(db.Text(port, db.Trans(shape.center())))
    return layout, top


def write_layouts(folder, rules=RULES):
    """GDS of the lone waffle and of each folded device; {cell: path}."""
    folder.mkdir(parents=True, exist_ok=True)
    t = waffle(HG, VG, rules=rules)
    paths = {}
    layout, top, _ = lone_waffle(HG, VG, rules)
    paths[top.name] = folder / f"{top.name}.gds"
    layout.write(str(paths[top.name]))
    say(f"wrote {paths[top.name].relative_to(ROOT)} (draw_waffle, w={t.w / UM:.4g}u)")
    for ng in FINGERS:
        layout, top = folded_cell(ng, t.w, rules)
        paths[top.name] = folder / f"{top.name}.gds"
        layout.write(str(paths[top.name]))
        say(f"wrote {paths[top.name].relative_to(ROOT)} (SG13_dev nmos, "
            f"w={t.w / UM:.4g}u ng={ng})")
    return paths


def write_schematics(folder, rules=RULES):
    """Schematics of the folded devices, for signoff extract; {cell: path}."""
    t = waffle(HG, VG, rules=rules)
    length = rules["width"]["Gat.a"]
    paths = {f"waffle_{HG}x{VG}": WAFFLE_SCHEMATIC}
    for ng in FINGERS:
        name = folded_name(ng)
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(
            f"* {name}: sg13_lv_nmos of the 2 x 2 waffle's W, {ng} fingers\n"
            f"* Generated by layout/drain_cap.py.\n"
            f".subckt {name} D G S\n"
            f"XM D G S S {MODEL} w={t.w / UM:.6g}u l={length / UM:.6g}u ng={ng}\n"
            f".ends {name}\n")
    return paths


# --- netlists ---------------------------------------------------------------

def klayout_netlist(gds, cell, path):
    """Extract cell with layout/lvs.py and write its devices as a subcircuit
    with ports D G S."""
    try:
        lvs, _ = extract(gds, cell, combine=False)
    except LvsError as err:
        raise DrainCapError(f"{cell}: KLayout extraction: {err}") from None
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None:
        raise DrainCapError(f"{cell}: KLayout extraction has no circuit {cell}")
    names = {}

    def net_name(net):
        if net is None:
            raise DrainCapError(f"{cell}: a device terminal is unconnected")
        if net.cluster_id not in names:
            name = net.name or ""
            names[net.cluster_id] = name if re.fullmatch(r"\w+", name) \
                else f"n{len(names) + 1}"
        return names[net.cluster_id]

    lines = [f"* {cell}, extracted by layout/lvs.py (KLayout), devices only",
             "* Generated by layout/drain_cap.py.",
             f".subckt {cell} D G S"]
    count = 0
    for device in circuit.each_device():
        if device.device_class().name != MODEL:
            raise DrainCapError(f"{cell}: unexpected device {device.device_class().name}")
        count += 1
        nets = [net_name(device.net_for_terminal(t)) for t in ("D", "G", "S", "B")]
        value = device.parameter
        lines.append(f"X{count} {' '.join(nets)} {MODEL} w={value('W'):.6g}u "
                     f"l={value('L'):.6g}u ng=1 as={value('AS'):.6g}p "
                     f"ad={value('AD'):.6g}p ps={value('PS'):.6g}u "
                     f"pd={value('PD'):.6g}u")
    if not count:
        raise DrainCapError(f"{cell}: KLayout extracted no device")
    ports = {n for n in names.values()}
    if not {"D", "G", "S"} <= ports:
        raise DrainCapError(f"{cell}: KLayout netlist lacks ports "
                            f"{sorted({'D', 'G', 'S'} - ports)}")
    lines.append(f".ends {cell}")
    path.write_text("\n".join(lines) + "\n")
    return path


def magic_netlists(cells, folder):
    """Run signoff extract on the cells; {cell: netlist path}."""
    out = folder / "magic"
    command = ["signoff", "extract", str(CONFIG.relative_to(ROOT)), *cells,
               "-j", "2", "--out", str((folder / "signoff").relative_to(ROOT)),
               "--to", str(out.relative_to(ROOT))]
    say("running " + " ".join(command))
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise DrainCapError("signoff: command not found") from None
    except subprocess.TimeoutExpired:
        raise DrainCapError(f"signoff extract ran out of time ({TIMEOUT} s)") from None
    (folder / "signoff_extract.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise DrainCapError(f"signoff extract exited with {done.returncode}:\n{tail}")
    paths = {}
    for cell in cells:
        paths[cell] = out / f"{cell}.spice"
        if not paths[cell].is_file():
            raise DrainCapError(f"signoff extract wrote no {paths[cell]}")
    return paths


def read_subckt(text, cell):
    """(ports, devices) of subcircuit cell: devices are (name, nets, model,
    params) with params in SI units."""
    logical = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise DrainCapError("continuation line before any line")
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    inside, ports, devices = False, None, []
    for line in logical:
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            return ports, devices
        elif inside and keyword.startswith("x"):
            models = [k for k, word in enumerate(words) if word.lower() == MODEL]
            if not models:
                continue
            k = models[0]
            params = {}
            for word in words[k + 1:]:
                if "=" not in word:
                    raise DrainCapError(f"{words[0]}: unparsed parameter {word!r}")
                key, value = word.split("=", 1)
                try:
                    params[key.lower()] = spice_number(value)
                except ValueError as err:
                    raise DrainCapError(f"{words[0]}: {err}") from None
            if k != 5:
                raise DrainCapError(f"{words[0]}: {MODEL} needs 4 nets, has {k - 1}")
            if "w" not in params:
                raise DrainCapError(f"{words[0]}: no w=")
            devices.append((words[0], words[1:5], MODEL, params))
    if ports is None:
        raise DrainCapError(f"no subcircuit {cell}")
    raise DrainCapError(f"subcircuit {cell} has no .ends")


def drain_junction(devices, drain="D"):
    """(W, AD, PD) in SI units: the junction that each device hangs on net
    drain, from its own parameters or, where as is not given, from the
    kit's folded formulas."""
    total_w = area = perimeter = 0.0
    for name, nets, _, params in devices:
        on_drain = nets[0] == drain, nets[2] == drain
        if not any(on_drain):
            continue
        total_w += params["w"]
        if params.get("as", 0) > 0:
            sides = [("ad", "pd"), ("as", "ps")]
            for side, (key_area, key_perimeter) in zip(on_drain, sides):
                if side:
                    area += params[key_area]
                    perimeter += params[key_perimeter]
        else:
            f = folded(params["w"], int(params.get("ng", 1)))
            for side, (a, p) in zip(on_drain, [(f.ad, f.pd), (f.as_, f.ps)]):
                if side:
                    area += a
                    perimeter += p
    if not total_w:
        raise DrainCapError(f"no device on net {drain}")
    return total_w, area, perimeter


# --- simulation -------------------------------------------------------------

def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["* Generated by layout/drain_cap.py.", "set num_threads=1",
             "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise DrainCapError(f"{osdi / name}: no such model")
        lines.append(f"osdi {osdi / name}")
    path = folder / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(netlist, cell, path, drain_volts=VDD / 2):
    """A deck that biases port D of cell at drain_volts, every other port at
    0, and prints the drain current of an AC analysis at FREQUENCY."""
    if not Path(netlist).is_file():
        raise DrainCapError(f"{netlist}: no such file")
    ports, _ = read_subckt(Path(netlist).read_text(), cell)
    if "D" not in ports:
        raise DrainCapError(f"{cell}: no port D in {ports}")
    nodes = ["drain" if port == "D" else "0" for port in ports]
    corner = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    path.write_text(f"""* drain capacitance of {cell}
* Generated by layout/drain_cap.py.
.lib {corner} mos_tt
.include {Path(netlist).resolve()}
.temp {TEMP}
Xdut {' '.join(nodes)} {cell}
Vdrain drain 0 dc {drain_volts:g} ac 1
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let ac_frequency = real(frequency)
let ac_current_real = real(vdrain#branch)
let ac_current_imag = imag(vdrain#branch)
print ac_frequency
print ac_current_real
print ac_current_imag
quit 0
.endc
.end
""")
    return path


def simulate(deck, folder):
    """Run ngspice on deck (one thread, the .spiceinit of folder); the log."""
    if not (folder / ".spiceinit").is_file():
        raise DrainCapError(f"{folder}: no .spiceinit")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise DrainCapError("ngspice: command not found") from None
    except subprocess.TimeoutExpired:
        raise DrainCapError(f"{deck}: ngspice ran out of time ({TIMEOUT} s)") from None
    log = done.stdout + done.stderr
    Path(deck).with_suffix(".log").write_text(log)
    if done.returncode:
        raise DrainCapError(f"{deck}: ngspice exited with {done.returncode}")
    return log


def read_ac(log):
    """(frequency, real, imaginary) of the drain current printed by a deck
    of write_deck."""
    found = {}
    for name in ("ac_frequency", "ac_current_real", "ac_current_imag"):
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise DrainCapError(f"ngspice log: {len(values)} values of {name}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise DrainCapError(f"ngspice log: {name} = {values[0]!r}") from None
        if not math.isfinite(found[name]):
            raise DrainCapError(f"ngspice log: {name} = {values[0]}")
    if found["ac_frequency"] <= 0:
        raise DrainCapError(f"ngspice log: frequency {found['ac_frequency']}")
    return found["ac_frequency"], found["ac_current_real"], found["ac_current_imag"]


def capacitance(frequency, current_imag):
    """Capacitance seen by a 1 V AC source whose branch current (into its
    plus node) has this imaginary part."""
    if not frequency > 0:
        raise DrainCapError(f"frequency {frequency!r} is not positive")
    return -current_imag / (2 * math.pi * frequency)


def drain_capacitance(netlist, cell, folder, tag):
    deck = write_deck(netlist, cell, folder / f"{tag}.sp")
    frequency, _, imag = read_ac(simulate(deck, folder))
    return capacitance(frequency, imag)


# --- command line -----------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="Drain capacitance of the 2 x 2 "
                                 "waffle and of folded sg13_lv_nmos of equal W, "
                                 "in build/drain_cap/.")
    ap.parse_args(argv)
    folder = RUN
    try:
        # draw the layouts, write the folded schematics
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        layouts = write_layouts(folder)
        schematics = write_schematics(folder)
        cells = list(layouts)

        # extract with KLayout and with Magic
        netlists = {}
        for cell in cells:
            say(f"{cell}: KLayout extraction (layout/lvs.py)")
            netlists[(cell, "klayout")] = klayout_netlist(
                layouts[cell], cell, folder / f"{cell}.klayout.spice")
        for cell, path in magic_netlists(cells, folder).items():
            netlists[(cell, "magic")] = path
        for cell in cells:
            netlists[(cell, "schematic")] = schematics[cell]

        # simulate each netlist
        write_spiceinit(folder)
        rows = []
        for (cell, source), path in sorted(netlists.items()):
            say(f"{cell}: ngspice, {source} netlist")
            _, devices = read_subckt(Path(path).read_text(), cell)
            w, ad, pd = drain_junction(devices)
            c = drain_capacitance(path, cell, folder, f"{cell}.{source}")
            rows.append((cell, source, w, ad, pd, c))
    except (DrainCapError, OSError) as err:
        say(f"ERROR {err}")
        return 1

    print(f"\ndrain capacitance at tt, {TEMP} C, D at {VDD / 2:g} V, "
          f"G S B at 0, {FREQUENCY / 1e6:g} MHz")
    print(f"{'device':12s} {'netlist':10s} {'W (um)':>8s} {'AD (um2)':>9s} "
          f"{'PD (um)':>8s} {'Cd (fF)':>8s} {'AD/sch.':>8s} {'Cd/sch.':>8s}")
    schematic = {row[0]: row for row in rows if row[1] == "schematic"}
    for cell, source, w, ad, pd, c in rows:
        reference = schematic[cell]
        print(f"{cell:12s} {source:10s} {w / UM:8.3f} {ad / UM / UM:9.4f} "
              f"{pd / UM:8.3f} {c * 1e15:8.3f} {ad / reference[3]:8.3f} "
              f"{c / reference[5]:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
