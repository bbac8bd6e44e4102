"""Noise copies of a block's devices, from the netlist that is simulated."""
import os
import re

import numpy as np

RAILS = {"vdd": "vdd", "vss": "0"}
KIT_CELL = "sky130_fd_sc_"
KIT_DEVICE = "sky130_fd_pr__"
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


# ---------------------------------------------------------------- reading

def _cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        stripped = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(f"continuation without a line: {line}")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


class Subckt:
    def __init__(self, name, ports, cards):
        self.name, self.ports, self.cards = name, ports, cards


def read_subckts(text):
    """Every .subckt of a netlist by name. A name defined twice must have the same body (the
    cells file holds each kit cell once a block that uses it); otherwise it is kept as
    ambiguous and refused when asked for."""
    found, ambiguous = {}, set()
    current = None
    for card in _cards(text):
        words = card.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current.name}")
            ports = [w for w in words[2:] if "=" not in w]
            current = Subckt(words[1], ports, [])
        elif key == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            old = found.get(current.name)
            if old is not None and (old.ports, old.cards) != (current.ports, current.cards):
                ambiguous.add(current.name)
            found.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.cards.append(words)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return Netlist(found, ambiguous)


def read_netlist(path):
    try:
        with open(path) as f:
            return read_subckts(f.read())
    except OSError as exc:
        raise NetlistError(f"cannot read {path}: {exc}") from exc


class Netlist:
    def __init__(self, subckts, ambiguous):
        self.subckts, self.ambiguous = subckts, ambiguous
        self._driven = {}

    def cell(self, name):
        if name in self.ambiguous:
            raise NetlistError(f".subckt {name} is defined twice with different bodies")
        if name not in self.subckts:
            raise NetlistError(f"no .subckt {name} in the netlist")
        return self.subckts[name]

    def devices(self, name):
        """The elements of a subcircuit: Fet, Instance (of a subcircuit of this netlist),
        Element (another kit device, a capacitor or a resistor)."""
        cell = self.cell(name)
        out = []
        for words in cell.cards:
            first = words[0][0].lower()
            if first == "x":
                positional = [w for w in words[1:] if "=" not in w]
                params = [w for w in words[1:] if "=" in w]
                if not positional:
                    raise NetlistError(f"{name}: instance without a model: {' '.join(words)}")
                model, nets = positional[-1], positional[:-1]
                if model in self.subckts:
                    out.append(Instance(words[0], nets, model, params))
                elif model.startswith(KIT_DEVICE) and "fet" in model:
                    if len(nets) != 4:
                        raise NetlistError(f"{name}: transistor without four nets: "
                                           f"{' '.join(words)}")
                    out.append(Fet(words[0], *nets, model, params))
                elif model.startswith(KIT_DEVICE):
                    out.append(Element(words[0], nets, model, params))
                else:
                    raise NetlistError(f"{name}: instance of unknown {model}: {' '.join(words)}")
            elif first in "cr":
                if len(words) < 4:
                    raise NetlistError(f"{name}: unparsed element: {' '.join(words)}")
                out.append(Element(words[0], words[1:3], None, words[3:]))
            elif first == ".":
                continue
            else:
                raise NetlistError(f"{name}: element of unknown kind: {' '.join(words)}")
        return out

    def driven_ports(self, name):
        """Ports of a subcircuit that something inside it drives: a transistor's drain or
        source, a resistor, or a port of an instance that drives it. Gate-only ports are not."""
        if name in self._driven:
            return self._driven[name]
        cell = self.cell(name)
        driven = set()
        for dev in self.devices(name):
            if isinstance(dev, Fet):
                driven |= {dev.d, dev.s}
            elif type(dev) is Instance:
                inner = self.driven_ports(dev.model)
                driven |= {n for n, p in zip(dev.nets, self.cell(dev.model).ports) if p in inner}
            elif dev.is_resistor():
                driven |= set(dev.nets)
        self._driven[name] = {p for p in cell.ports if p in driven}
        return self._driven[name]

    def flat_fets(self, name, prefix="", nets=None):
        """The transistors of a subcircuit with its own subcircuits expanded (kit cells kept
        whole): a device inside instance xs4 is named xs4_NAME, its internal net xs4_NET, as
        the extraction names them."""
        nets = nets or {}
        out = []
        for dev in self.devices(name):
            if isinstance(dev, Fet):
                out.append(dev.renamed(prefix, nets))
            elif type(dev) is Instance and not dev.model.startswith(KIT_CELL):
                if any(p.split("=")[0].lower() in ("m", "mult") for p in dev.params):
                    raise NetlistError(f"{name}: {dev.name} is multiplied; repeat the instance")
                inner = self.cell(dev.model).ports
                if len(inner) != len(dev.nets):
                    raise NetlistError(f"{name}: {dev.name} has {len(dev.nets)} nets for "
                                       f"{len(inner)} ports")
                outer = {p: nets.get(n, prefix + n) for p, n in zip(inner, dev.nets)}
                out += self.flat_fets(dev.model, prefix + dev.name + "_", outer)
        return out


class Fet:
    def __init__(self, name, d, g, s, b, model, params):
        self.name, self.d, self.g, self.s, self.b = name, d, g, s, b
        self.model, self.params = model, list(params)

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    def facing(self, net):
        """The same device with its drain on net (source and drain swap with their areas and
        perimeters; the model is symmetric in them)."""
        if self.d == net:
            return self
        if self.s != net:
            raise NetlistError(f"{self.name} has no drain or source on {net}")
        params = []
        for token in self.params:
            key, value = token.split("=", 1)
            params.append(f"{SWAPPED.get(key.lower(), key)}={value}")
        return Fet(self.name, self.s, self.g, self.d, self.b, self.model, params)

    def line(self, name, nets):
        """An instance line of this device named name, its nets renamed through nets."""
        try:
            mapped = [nets[n] for n in (self.d, self.g, self.s, self.b)]
        except KeyError as exc:
            raise NetlistError(f"{self.name}: net {exc.args[0]} has no place in the copy") from exc
        return " ".join([name] + mapped + [self.model] + self.params)

    def renamed(self, prefix, nets):
        def rename(n):
            return nets.get(n, prefix + n if prefix else n)
        return Fet(prefix + self.name, rename(self.d), rename(self.g), rename(self.s),
                   rename(self.b), self.model, self.params)

    def describe(self):
        return (f"{self.name} ({self.model} d={self.d} g={self.g} s={self.s} "
                + " ".join(self.params) + ")")


class Instance:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    def line(self, name, nets):
        try:
            mapped = [nets[n] for n in self.nets]
        except KeyError as exc:
            raise NetlistError(f"{self.name}: net {exc.args[0]} has no place in the copy") from exc
        return " ".join([name] + mapped + ([self.model] if self.model else []) + self.params)


class Element(Instance):
    def is_resistor(self):
        if self.model is None:
            return self.name[0].lower() == "r"
        return "res" in self.model


# ---------------------------------------------------------------- ring stage

def partner_of(tap):
    """The other side of a differential tap (o0p <-> o0n)."""
    if tap[-1] not in "pn":
        raise NetlistError(f"{tap} is not a differential tap")
    return tap[:-1] + ("n" if tap[-1] == "p" else "p")


def _one(found, what, cell, tap):
    if len(found) != 1:
        listed = "; ".join(f.describe() for f in found) or "none"
        raise NetlistError(f"{cell}: {len(found)} {what} on {tap}, 1 expected ({listed})")
    return found[0]


class StageCopy:
    """One output node's devices: paths fast_p/fast_n (inverter to a rail), starved_p/starved_n
    (switch to its starved node), cross_p/cross_n (gate on the partner tap), each facing the
    tap; sources["p"], sources["n"]: every device whose drain is that starved node, facing it."""

    def __init__(self, tap, stage_input, paths, sources, nodes, left_out):
        self.tap, self.stage_input = tap, stage_input
        self.paths, self.sources, self.nodes, self.left_out = paths, sources, nodes, left_out

    def source_gates(self):
        return sorted({f.g for side in "pn" for f in self.sources[side]})


def stage_copy(netlist, cell, tap):
    """Find a tap's devices in the ring cell by their connections. Raises NetlistError when a
    path's device is missing or found more than once, or a starved node has no source."""
    devices = netlist.flat_fets(cell)
    ports = netlist.cell(cell).ports
    for rail in RAILS:
        if rail not in ports:
            raise NetlistError(f"{cell}: no {rail} port")
    partner = partner_of(tap)
    on_tap = [f.facing(tap) for f in devices if tap in (f.d, f.s)]

    # Band keepers: a source on a bank plate, gate on a band line (a port with no partner)
    def differential(net):
        return net[-1:] in ("p", "n") and partner_of(net) in ports
    keepers = [f for f in on_tap if f.s not in RAILS and f.g in ports and not differential(f.g)]
    on_tap = [f for f in on_tap if f not in keepers]

    # Switches of the starved inverter: a source on an internal node
    switches = {side: _one([f for f in on_tap if f.s not in RAILS and f.polarity == side],
                           f"starved {side.upper()}MOS switches (drain on the tap, source on an"
                           " internal node)", cell, tap) for side in "pn"}
    stage_input = switches["p"].g
    if switches["n"].g != stage_input:
        raise NetlistError(f"{cell}: the starved switches on {tap} have different gates "
                           f"({switches['p'].g}, {switches['n'].g})")

    # Fast inverter and cross-coupled pair: a source on the rail of their kind
    paths = {f"starved_{side}": switches[side] for side in "pn"}
    rail_of = {"p": "vdd", "n": "vss"}
    left_out = list(keepers)
    for f in on_tap:
        if f.s not in RAILS:
            continue
        if f.g in (stage_input, partner) and f.s != rail_of[f.polarity]:
            raise NetlistError(f"{cell}: {f.describe()} has its source on the other rail")
        if f.g not in (stage_input, partner):
            left_out.append(f)
    for kind, gate in (("fast", stage_input), ("cross", partner)):
        for side in "pn":
            paths[f"{kind}_{side}"] = _one(
                [f for f in on_tap if f.s in RAILS and f.g == gate and f.polarity == side],
                f"{kind} {side.upper()}MOS (drain on the tap, gate on {gate}, source on a rail)",
                cell, tap)

    # Starved sources: every device whose drain is the switch's source node
    sources, nodes = {}, {}
    for side in "pn":
        node = switches[side].s
        if node in ports:
            raise NetlistError(f"{cell}: starved node {node} of {tap} is a port")
        found = [f.facing(node) for f in devices
                 if node in (f.d, f.s) and f.name != switches[side].name]
        if not found:
            raise NetlistError(f"{cell}: no starved source on {node} (the {side.upper()}MOS "
                               f"switch's source on {tap})")
        for f in found:
            if f.s != rail_of[side] or f.polarity != side:
                raise NetlistError(f"{cell}: {f.describe()} on starved node {node} is no "
                                   f"{side.upper()}MOS source from {rail_of[side]}")
        sources[side], nodes[side] = found, node
    return StageCopy(tap, stage_input, paths, sources, nodes, left_out)


def half_of(gate, halves):
    """Which half of the ring a source's gate line feeds (a key of halves), or None when the
    line is common to all stages."""
    owners = [h for h, lines in halves.items() if gate in lines]
    if len(owners) > 1:
        raise NetlistError(f"bias line {gate} is in two halves")
    return owners[0] if owners else None


def instance_nets(netlist, line):
    """Port -> net of an instance line of one of the netlist's subcircuits."""
    words = line.split()
    positional = [w for w in words[1:] if "=" not in w]
    model, nets = positional[-1], positional[:-1]
    ports = netlist.cell(model).ports
    if len(ports) != len(nets):
        raise NetlistError(f"{words[0]}: {len(nets)} nets for the {len(ports)} ports of {model}")
    return dict(zip(ports, nets))


# ---------------------------------------------------------------- output stage of a block

class StageCone:
    """A block's output stage: its devices (lines to copy), the differential input pair (nets
    driven by one instance, each the gate of exactly one stage device), the bias instances
    that set its other inputs, and the first kit cell's output (where the stage switches)."""

    def __init__(self, devices, pair, bias, first_cell_output, ports):
        self.devices, self.pair, self.bias = devices, pair, bias
        self.first_cell_output, self.ports = first_cell_output, ports


def output_stage(netlist, cell, output, tied=("en",)):
    """Walk back from the port output through the transistors, kit cells and resistors that
    drive each net; stop at nets driven by the cell's other instances (its inputs). Ports in
    tied are held by the copy (an enable)."""
    devices = netlist.devices(cell)
    ports = netlist.cell(cell).ports
    fets = [d for d in devices if isinstance(d, Fet)]
    instances = [d for d in devices if type(d) is Instance]
    resistors = [d for d in devices if type(d) is Element and d.is_resistor()]
    caps = [d for d in devices if type(d) is Element and not d.is_resistor()]
    driven = {i.name: {n for n, p in zip(i.nets, netlist.cell(i.model).ports)
                       if p in netlist.driven_ports(i.model)} for i in instances}

    stage, inputs, seen, todo = [], {}, {output}, [output]
    while todo:
        net = todo.pop()
        if net in ports and net != output:
            raise NetlistError(f"{cell}: the output stage reaches port {net}")
        kit = [i for i in instances if i.model.startswith(KIT_CELL) and net in driven[i.name]]
        blocks = [i for i in instances if not i.model.startswith(KIT_CELL)
                  and net in driven[i.name]]
        near = [f for f in fets if net in (f.d, f.s)] + [r for r in resistors if net in r.nets]
        if blocks:
            if kit or near or len(blocks) > 1:
                raise NetlistError(f"{cell}: net {net} is driven by "
                                   + ", ".join(d.name for d in blocks + kit + near))
            inputs[net] = blocks[0]
            continue
        if not (kit or near):
            raise NetlistError(f"{cell}: net {net} of the output stage has no driver")
        for dev in kit + near:
            if dev in stage:
                continue
            stage.append(dev)
            if isinstance(dev, Fet):
                nets = [dev.d, dev.g, dev.s]
            elif dev in kit:
                nets = [n for n in dev.nets if n not in driven[dev.name]]
            else:
                nets = dev.nets
            for n in nets:
                if n not in seen and n not in RAILS and n not in tied:
                    seen.add(n)
                    todo.append(n)

    # Inputs: the pair, driven by one instance; the rest are bias lines
    gates = {n: [f for f in stage if isinstance(f, Fet) and f.g == n] for n in inputs}
    by_driver = {}
    for n, inst in inputs.items():
        by_driver.setdefault(inst.name, []).append(n)
    pairs = [nets for nets in by_driver.values()
             if len(nets) == 2 and all(len(gates[n]) == 1 for n in nets)]
    if len(pairs) != 1:
        raise NetlistError(f"{cell}: {len(pairs)} differential input pairs of the output stage, "
                           f"1 expected (inputs: {', '.join(sorted(inputs))})")
    driver = inputs[pairs[0][0]]
    pair = sorted(pairs[0], key=driver.nets.index)
    bias = []
    for n, inst in inputs.items():
        if n not in pair and inst not in bias:
            bias.append(inst)

    # The stage switches at the first kit cell, the one driven by transistors
    first = [i for i in stage if isinstance(i, Instance) and i.model.startswith(KIT_CELL)
             and any(n in {x for f in stage if isinstance(f, Fet) for x in (f.d, f.s)}
                     for n in i.nets if n not in driven[i.name])]
    if len(first) != 1:
        raise NetlistError(f"{cell}: {len(first)} kit cells driven by the stage's transistors, "
                           "1 expected")
    first_output = [n for n in first[0].nets if n in driven[first[0].name] and n not in RAILS]
    if len(first_output) != 1:
        raise NetlistError(f"{cell}: {first[0].name} has {len(first_output)} outputs")

    # Wire loads on the stage's own nets
    own = seen - set(inputs)
    for c in caps:
        if any(n in own for n in c.nets) and all(n in own or n in RAILS for n in c.nets):
            stage.append(c)
    return StageCone(stage, pair, bias, first_output[0], ports)


# ---------------------------------------------------------------- per-device noise

def read_raw(path):
    """Vectors of an ngspice ASCII raw file (one real plot) by name."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise ValueError(f"cannot read {path}: {exc}") from exc
    names, points, k = [], None, 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        if lines[k].startswith("No. Points:"):
            points = int(lines[k].split(":")[1])
        if lines[k].startswith("Flags:") and "complex" in lines[k]:
            raise ValueError(f"{path}: complex plot")
        k += 1
    k += 1
    while k < len(lines) and not lines[k].startswith("Values:"):
        names.append(lines[k].split()[1])
        k += 1
    if not names or points is None or k >= len(lines):
        raise ValueError(f"{path}: no variables or no values")
    values = []
    for line in lines[k + 1:]:
        words = line.split()
        if words:
            values.append(float(words[-1]))
    if len(values) != points * len(names):
        raise ValueError(f"{path}: {len(values)} values for {points} points of {len(names)} "
                         "vectors")
    data = np.array(values).reshape(points, len(names))
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity")
    return {n: data[:, j] for j, n in enumerate(names)}


def device_noise(vectors):
    """Output noise PSD (V^2/Hz) of each device of a .noise run with a summary point at every
    frequency, by ngspice's element name; the devices' sum must give the total output noise."""
    if "onoise_spectrum" not in vectors:
        raise ValueError("noise: no onoise_spectrum")
    names = [n for n in vectors if n.startswith(("onoise.", "onoise_")) and n != "onoise_spectrum"]
    if not names:
        raise ValueError("noise: no device contributions (pts_per_summary missing?)")
    known = set(names)
    # a device's own sources (onoise.DEV.id, onoise_DEV_thermal) extend its total's name
    totals = [n for n in names
              if not any(n[:k] in known and n[k] in "._" for k in range(7, len(n)))]
    psd = {n[len("onoise") + 1:]: vectors[n] ** 2 for n in totals}
    total = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(sum(psd.values()) - total) > 1e-6 * total):
        raise ValueError("noise: the devices' contributions do not add up to the output noise")
    return psd


def instance_path(element):
    """Instance path of an ngspice element name (m.xbias.xmn1a.msky130_fd_pr__nfet_01v8 ->
    xbias, xmn1a, msky130_fd_pr__nfet_01v8; rl -> rl)."""
    parts = element.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts


def group_of(path, blocks):
    """The group of a device by its instance path: blocks maps a top-level instance name (or a
    prefix of it ending in '*') to a group or to a table of second-level name prefixes
    (longest prefix wins). A device in no group raises."""
    top = path[0]
    entry = blocks.get(top)
    if entry is None:
        starred = [k for k in blocks if k.endswith("*") and top.startswith(k[:-1])]
        entry = blocks[max(starred, key=len)] if starred else None
    if entry is None:
        raise ValueError(f"noise: device {'.'.join(path)} is in no group")
    if isinstance(entry, str):
        return entry
    if len(path) < 2:
        raise ValueError(f"noise: device {'.'.join(path)} is in no group (no second level)")
    prefixes = [k for k in entry if path[1].startswith(k)]
    if not prefixes:
        raise ValueError(f"noise: device {'.'.join(path)} is in no group of {top}")
    return entry[max(prefixes, key=len)]


def grouped_noise(vectors, blocks):
    """Output noise PSD of each group (V^2/Hz, or A^2/Hz through a 1 ohm transresistance)."""
    out = {}
    for element, psd in device_noise(vectors).items():
        g = group_of(instance_path(element), blocks)
        out[g] = out.get(g, 0) + psd
    return out


# ---------------------------------------------------------------- kit resistor bodies

XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
BODY = "rbody"


def _included(line, folder):
    """The file an .include line (or a .lib FILE SECTION line) names, from folder."""
    words = line.split()
    key = words[0].lower()
    if (key in (".include", ".inc") and len(words) >= 2) or (key == ".lib" and len(words) == 3):
        return os.path.normpath(os.path.join(folder, os.path.expandvars(words[1].strip("'\""))))
    return None


def kit_subckts(paths, prefix):
    """The subcircuits whose names begin with prefix in the files paths and every file they
    include, as one Netlist. Spaces around '=' are dropped, so a kit instance such as
    'x0 r0 r1 sub model w = {w}' reads as its nets, model and parameters."""
    kept, seen, todo = [], set(), list(paths)
    while todo:
        path = todo.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, errors="replace") as f:
                lines = f.read().splitlines()
        except OSError as exc:
            raise NetlistError(f"cannot read {path}: {exc}") from exc
        inside = False
        for line in lines:
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt" and len(words) > 1:
                inside = words[1].lower().startswith(prefix)
            if inside:
                kept.append(line)
            elif key in (".include", ".inc", ".lib"):
                included = _included(line, os.path.dirname(path))
                if included:
                    todo.append(included)
            if key == ".ends":
                inside = False
    return read_subckts(re.sub(r"[ \t]*=[ \t]*", "=", "\n".join(kept)))


class Body:
    """A kit xhigh_po resistor of a deck: its instance path, its element (nets and parameters
    as the netlist writes them), its nets in the deck and the two nodes of its body as
    ngspice names them in the flat circuit."""

    def __init__(self, path, element, nets, ends):
        self.path, self.element, self.nets, self.ends = path, element, nets, ends

    @property
    def name(self):
        return ".".join(self.path)


def _body_ends(kit, model, prefix, nets):
    """The nodes of every body resistor inside the kit subcircuit model, its internal nodes
    named under prefix and its ports by nets."""
    found = []

    def place(net):
        return nets.get(net, prefix + net)

    for words in kit.cell(model).cards:
        name = words[0].lower()
        if name == BODY:
            found.append((place(words[1]).lower(), place(words[2]).lower()))
        elif name[0] == "x":
            positional = [w for w in words[1:] if "=" not in w]
            inner, inner_nets = positional[-1], positional[:-1]
            if inner not in kit.subckts:
                continue
            ports = kit.cell(inner).ports
            if len(ports) != len(inner_nets):
                raise NetlistError(f"kit {model}: {words[0]} has {len(inner_nets)} nets for the "
                                   f"{len(ports)} ports of {inner}")
            found += _body_ends(kit, inner, f"{prefix}{words[0]}.",
                                {p: place(n) for p, n in zip(ports, inner_nets)})
    return found


def xhigh_po_bodies(netlist, kit, lines):
    """Every kit xhigh_po resistor that the deck's instance lines reach through the netlist's
    subcircuits, with its body's two nodes from the kit's own subcircuit. Raises when the kit
    has no subcircuit for one, or its subcircuit holds no body or more than one."""
    top = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        model, nets = positional[-1], positional[:-1]
        if model in netlist.subckts:
            top.append(Instance(words[0], nets, model, params))
        elif model.startswith(XHIGH_PO):
            top.append(Element(words[0], nets, model, params))

    bodies = []

    def walk(devices, prefix, nets, path):
        def place(net):
            return net if net in ("0", "gnd") else nets.get(net, prefix + net)

        for dev in devices:
            if type(dev) is Instance:
                ports = netlist.cell(dev.model).ports
                if len(ports) != len(dev.nets):
                    raise NetlistError(f"{dev.name}: {len(dev.nets)} nets for the {len(ports)} "
                                       f"ports of {dev.model}")
                walk(netlist.devices(dev.model), f"{prefix}{dev.name}.",
                     {p: place(n) for p, n in zip(ports, dev.nets)}, path + [dev.name])
            elif type(dev) is Element and dev.model and dev.model.startswith(XHIGH_PO):
                outer = [place(n) for n in dev.nets]
                ports = kit.cell(dev.model).ports
                if len(ports) != len(outer):
                    raise NetlistError(f"{dev.name}: {len(outer)} nets for the {len(ports)} "
                                       f"ports of the kit's {dev.model}")
                ends = _body_ends(kit, dev.model, f"{prefix}{dev.name}.", dict(zip(ports, outer)))
                if len(ends) != 1:
                    raise NetlistError(f"{'.'.join(path + [dev.name])}: the kit's {dev.model} "
                                       f"holds {len(ends)} {BODY} elements, 1 expected")
                bodies.append(Body(path + [dev.name], dev, outer, ends[0]))

    walk(top, "", {}, [])
    return bodies
