"""Diffusion kinds of every net of a cell, taken from two independent sources.

The upset study strikes each net towards a rail chosen by the source/drain diffusion
that the net touches, n+, p+, both or none. We measure those kinds on the layout with
KLayout and name the internal nets by comparing the layout netlist with the schematic.
We read them a second time from the netlist that `signoff extract` writes, so that each
source checks the other.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import rules

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DIFFUSION = {NMOS: "n", PMOS: "p"}

# A bulk terminal sits on the rail whose well tap has the other diffusion kind, p+ in
# the substrate under VSS and n+ in the NWell under VDD.
TAP = {NMOS: "p", PMOS: "n"}

# SPICE elements that carry no diffusion
PASSIVE = ("C", "R")

LAYERS = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "contact": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
}


class DiffusionError(Exception):
    pass


def layer_numbers(table_path=rules.RULES_FILE):
    try:
        table = rules.load(table_path)
    except rules.RulesError as error:
        raise DiffusionError(f"the layer numbers can't be read: {error}") from error
    return {key: table.layer(name) for key, name in LAYERS.items()}


def readable(path, what):
    path = Path(path)
    if not path.is_file():
        raise DiffusionError(f"the {what} is missing: {path}")
    return path


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise DiffusionError(f"{path} can't be read: {error.strerror}") from error


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def kinds_text(kinds):
    return " ".join(sorted(kinds)) if kinds else "-"


# Layout

def read_cell(gds_path, cell_name):
    gds_path = readable(gds_path, "GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise DiffusionError(f"{gds_path} can't be read: {first_line(error)}") from error
    if not layout.has_cell(cell_name):
        raise DiffusionError(f"unknown cell {cell_name}, {gds_path} does not hold it")
    cell = layout.cell(cell_name)

    # flattened so that the layout netlist is a single circuit
    cell.flatten(True)
    return layout, cell


def extract(layout, cell, layers):
    """The layout netlist with its devices, and the n+ and p+ source/drain regions."""
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))

    def shapes(key):
        return lvs.make_layer(layout.layer(*layers[key]), key)

    activ = shapes("activ")
    poly = shapes("poly")
    contact = shapes("contact")
    metal1 = shapes("metal1")
    metal1_pin = shapes("metal1_pin")
    psd = shapes("psd")
    nwell = shapes("nwell")
    metal1_text = lvs.make_text_layer(layout.layer(*layers["metal1_text"]), "metal1_text")

    # Diffusion, gates and substrate
    gate = activ & poly
    diffusion = activ - poly
    p_diffusion = diffusion & psd
    n_diffusion = diffusion - psd
    p_gate = gate & psd & nwell
    n_gate = gate - psd - nwell
    substrate = db.Region(cell.bbox()) - nwell
    derived = {"p_diffusion": p_diffusion, "n_diffusion": n_diffusion,
               "p_gate": p_gate, "n_gate": n_gate, "substrate": substrate}
    for name, region in derived.items():
        lvs.register(region, name)

    # Devices
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                        {"SD": n_diffusion, "G": n_gate, "P": poly, "W": substrate})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS),
                        {"SD": p_diffusion, "G": p_gate, "P": poly, "W": nwell})

    # Connectivity
    for layer in (n_diffusion, p_diffusion, poly, contact, metal1, metal1_pin, substrate, nwell):
        lvs.connect(layer)
    for layer in (n_diffusion, p_diffusion, poly, metal1):
        lvs.connect(contact, layer)
    lvs.connect(metal1, metal1_pin)
    lvs.connect(metal1, metal1_text)

    # Activ is silicided, so n+ and p+ that meet in one Activ shape, as at a butted
    # tap, are one net. The source beside a butted tap has no contact of its own.
    lvs.connect(n_diffusion, p_diffusion)

    lvs.extract_netlist()
    return lvs, {"n": n_diffusion, "p": p_diffusion}


def tie_bulks(netlist, cell_name):
    """Ties every bulk terminal to its rail, as the kit's schematics do, in place of
    tracing the wells through their taps."""
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise DiffusionError(f"the layout of {cell_name} gives no circuit")
    rails = {}
    for model, rail in ((NMOS, "VSS"), (PMOS, "VDD")):
        rails[model] = circuit.net_by_name(rail)
        if rails[model] is None:
            raise DiffusionError(f"the layout of {cell_name} has no {rail} label on Metal1")
    for device in circuit.each_device():
        device.connect_terminal(db.DeviceClassMOS4Transistor.TERMINAL_B,
                                rails[device.device_class().name])
    circuit.purge_nets()


def schematic_spellings(schematic_path, cell_name):
    """Net names of one subcircuit as the schematic spells them, keyed in upper case.

    KLayout's SPICE reader gives every name in upper case, so we take the spelling from
    the text of the subcircuit itself."""
    spellings = {}
    inside = False
    for line in read_text(schematic_path).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell_name.lower()
            names = words[2:]
        elif keyword.startswith(".ends"):
            inside = False
            continue
        elif words[0].startswith("+"):
            names = [words[0][1:]] + words[1:]
        else:
            names = words[1:]
        if inside:
            for name in names:
                if name and "=" not in name:
                    spellings.setdefault(name.upper(), name)
    return spellings


def read_schematic(schematic_path, cell_name):
    schematic_path = readable(schematic_path, "schematic")
    netlist = db.Netlist()
    try:
        netlist.read(str(schematic_path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise DiffusionError(f"{schematic_path} can't be read: {first_line(error)}") from error
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise DiffusionError(f"unknown cell {cell_name}, {schematic_path} does not hold it")

    # The kit's schematic holds the whole library, so everything but this cell goes.
    netlist.flatten()
    for other in list(netlist.each_circuit()):
        if other.name.lower() != cell_name.lower():
            netlist.remove(other)
    circuit = netlist.circuit_by_name(cell_name)
    models = {device.device_class().name.lower() for device in circuit.each_device()}
    unknown = models - set(DIFFUSION)
    if unknown:
        raise DiffusionError(f"{schematic_path} uses the device model {sorted(unknown)[0]} in "
                             f"{cell_name}, and only {NMOS} and {PMOS} are known")
    if not models:
        raise DiffusionError(f"{cell_name} in {schematic_path} has no transistors")
    return netlist, schematic_spellings(schematic_path, cell_name)


def unpaired(xref):
    paired = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    nets = devices = 0
    for circuits in xref.each_circuit_pair():
        nets += sum(pair.status() not in paired for pair in xref.each_net_pair(circuits))
        devices += sum(pair.status() not in paired for pair in xref.each_device_pair(circuits))
    return f"{nets} nets and {devices} devices without a partner"


def layout_kinds(gds_path, cell, schematic_path, table_path=rules.RULES_FILE):
    """Kinds of source/drain diffusion, "n" and "p", that each net of the schematic's
    subcircuit touches in the layout, keyed by the schematic's net names."""
    layers = layer_numbers(table_path)
    layout, top = read_cell(gds_path, cell)
    schematic, spellings = read_schematic(schematic_path, cell)
    lvs, diffusions = extract(layout, top, layers)

    # Both netlists
    extracted = lvs.netlist()
    tie_bulks(extracted, cell)
    extracted.case_sensitive = False
    extracted.combine_devices()
    schematic.combine_devices()

    # Comparison
    lvs.reference = schematic
    if not lvs.compare(db.NetlistComparer()):
        raise DiffusionError(f"the layout of {cell} in {gds_path} does not match its schematic "
                             f"in {schematic_path} ({unpaired(lvs.xref())})")
    partners = {}
    for circuits in lvs.xref().each_circuit_pair():
        for pair in lvs.xref().each_net_pair(circuits):
            if pair.first() is not None and pair.second() is not None:
                partners[pair.second().name.upper()] = pair.first()

    # Kinds of each schematic net
    kinds = {}
    for net in schematic.circuit_by_name(cell).each_net():
        name = net.name.upper()
        partner = partners.get(name)
        if partner is None:
            raise DiffusionError(f"net {spellings.get(name, net.name)} of {cell} has no "
                                 f"counterpart in the layout")
        touched = {kind for kind, region in diffusions.items()
                   if not lvs.shapes_of_net(partner, region, True).is_empty()}
        kinds[spellings.get(name, net.name)] = frozenset(touched)
    return kinds


# Extracted netlist

def spice_lines(path):
    """Statements of a SPICE file with their line numbers, continuations joined."""
    statements = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise DiffusionError(f"{path}:{number} continues no statement")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + stripped[1:])
        else:
            statements.append((number, stripped))
    return statements


def device_line(path, number, words):
    """Model and terminals of a transistor line, d g s b model followed by parameters."""
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = words[1 + len(nodes):]
    if len(nodes) != 5 or any(word.count("=") != 1 or word.startswith("=") or word.endswith("=")
                              for word in parameters):
        raise DiffusionError(f"{path}:{number} is not a transistor line "
                             f"(name d g s b model parameters): {' '.join(words)}")
    *terminals, model = nodes
    if model.lower() not in DIFFUSION:
        raise DiffusionError(f"{path}:{number} uses the unknown device model {model}")
    return model.lower(), terminals


def netlist_kinds(netlist_path, cell):
    """Kinds of source/drain diffusion that each net of `cell` touches in an extracted
    SPICE netlist, with the tap kind on the rail that carries each bulk terminal."""
    netlist_path = readable(netlist_path, "netlist")
    kinds = None
    inside = False
    for number, statement in spice_lines(netlist_path):
        words = statement.split()
        keyword = words[0].lower()

        # Subcircuit bounds
        if keyword == ".subckt":
            if kinds is None and len(words) > 1 and words[1].lower() == cell.lower():
                kinds = {name: set() for name in words[2:]}
                inside = True
            continue
        if kinds is None or not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue

        # Elements
        letter = words[0][0].upper()
        if letter in ("X", "M"):
            model, (drain, gate, source, bulk) = device_line(netlist_path, number, words)
            for net in (gate, bulk):
                kinds.setdefault(net, set())
            kinds.setdefault(drain, set()).add(DIFFUSION[model])
            kinds.setdefault(source, set()).add(DIFFUSION[model])
            kinds[bulk].add(TAP[model])
        elif letter in PASSIVE:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3:
                raise DiffusionError(f"{netlist_path}:{number} is not a two-terminal element "
                                     f"line: {statement}")
            for net in nodes[:2]:
                kinds.setdefault(net, set())
        else:
            raise DiffusionError(f"{netlist_path}:{number} is an element or statement that "
                                 f"is not known here: {statement}")

    if kinds is None:
        raise DiffusionError(f"unknown cell {cell}, {netlist_path} does not hold it")
    if inside:
        raise DiffusionError(f"the subcircuit {cell} in {netlist_path} has no .ends")
    if not any(kinds.values()):
        raise DiffusionError(f"the subcircuit {cell} in {netlist_path} has no transistors")
    return {net: frozenset(touched) for net, touched in kinds.items()}


# Comparison and command line

def disagreements(layout, netlist):
    """Nets whose kinds differ between the two maps, with names compared case-insensitively."""
    by_name = {name.upper(): kinds for name, kinds in netlist.items()}
    found = []
    for name, kinds in layout.items():
        other = by_name.pop(name.upper(), None)
        if other is None:
            found.append(f"{name}: {kinds_text(kinds)} in the layout, absent from the netlist")
        elif other != kinds:
            found.append(f"{name}: {kinds_text(kinds)} in the layout, {kinds_text(other)} in the netlist")
    spelled = {name.upper(): name for name in netlist}
    for key, kinds in by_name.items():
        found.append(f"{spelled[key]}: absent from the layout, {kinds_text(kinds)} in the netlist")
    return found


def table(layout, netlist=None):
    by_name = {name.upper(): kinds for name, kinds in (netlist or {}).items()}
    if netlist is None:
        lines = ["| net | layout |", "|---|---|"]
    else:
        lines = ["| net | layout | netlist |", "|---|---|---|"]
    for name in sorted(layout, key=str.upper):
        row = f"| {name} | {kinds_text(layout[name])} |"
        if netlist is not None:
            other = by_name.get(name.upper())
            row += f" {'absent' if other is None else kinds_text(other)} |"
        lines.append(row)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sg13seq.diffusion",
        description="List the source/drain diffusion kinds of every net of a cell from its "
                    "layout, and compare them with an extracted netlist.")
    parser.add_argument("gds", type=Path, help="the GDS that holds the cell")
    parser.add_argument("cell", help="the cell name")
    parser.add_argument("schematic", type=Path, help="the CDL that holds the cell's subcircuit")
    parser.add_argument("--netlist", type=Path, help="a SPICE netlist of the cell from signoff extract")
    parser.add_argument("--rules", type=Path, default=rules.RULES_FILE, help="the rule table")
    arguments = parser.parse_args(argv)

    try:
        layout = layout_kinds(arguments.gds, arguments.cell, arguments.schematic, arguments.rules)
        netlist = None if arguments.netlist is None else netlist_kinds(arguments.netlist, arguments.cell)
    except DiffusionError as error:
        print(f"diffusion: {error}", file=sys.stderr)
        return 2

    for line in table(layout, netlist):
        print(line)
    if netlist is None:
        return 0
    found = disagreements(layout, netlist)
    print()
    if not found:
        print(f"{arguments.cell}: the layout and the netlist agree on all {len(layout)} nets")
        return 0
    for line in found:
        print(f"disagreement {line}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
