import re

from . import MeasureError

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
TEMPLATE = "*quad "
ROOT_LINE = "*quad-root "
MAX_DEPTH = 8


def subcircuits(netlist):
    """Ports and instance lines (name, nets, cell) of each subcircuit, by lower-case name."""
    cells, current = {}, None
    for line in netlist.splitlines():
        line = line.strip()
        match = SUBCKT.match(line)
        if match:
            ports = [field.lower() for field in match.group(2).split() if "=" not in field]
            current = cells.setdefault(match.group(1).lower(), {"ports": ports, "instances": []})
        elif line.lower().startswith(".ends"):
            current = None
        elif current is not None and line[:1].lower() == "x":
            fields = [field for field in line.split() if "=" not in field]
            current["instances"].append((fields[0].lower(), [net.lower() for net in fields[1:-1]], fields[-1].lower()))
    return cells


def quad_devices(netlist, instance, nets, cell):
    """The quad's four nMOS below an instance: gate on rfp or rfn, drain or source on lop or lon.

    A layout may draw a device as parallel units and may swap drain and source, so units with the
    same gate and terminals form one device. Each device is (units, LO node, source node): units
    are (probe path, sign) with the sign that turns the unit's ids into the current from the LO
    node to the source node, and nodes are named as the deck sees them.
    """
    cells = subcircuits(netlist)
    devices = {}

    def node(path, mapping, net):
        return mapping.get(net, f"{path}.{net}")

    def walk(path, name, mapping, depth):
        if depth > MAX_DEPTH:
            raise MeasureError(f"{cell} nests deeper than {MAX_DEPTH} levels")
        for inst, inst_nets, master in cells[name]["instances"]:
            if master == "sg13_lv_nmos" and len(inst_nets) == 4:
                drain, gate, source, _ = inst_nets
                if gate in ("rfp", "rfn") and {drain, source} & {"lop", "lon"}:
                    sign = 1 if drain in ("lop", "lon") else -1
                    lo, far = (drain, source) if sign > 0 else (source, drain)
                    key = (node(path, mapping, gate), node(path, mapping, lo), node(path, mapping, far))
                    devices.setdefault(key, []).append((f"@n.{path}.{inst}.nsg13_lv_nmos", sign))
            elif master in cells:
                ports = cells[master]["ports"]
                if len(ports) != len(inst_nets):
                    raise MeasureError(f"{inst} gives {len(inst_nets)} nets to {master}, which has {len(ports)}")
                inner = {port: node(path, mapping, net) for port, net in zip(ports, inst_nets)}
                walk(f"{path}.{inst}", master, inner, depth + 1)

    if cell.lower() not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    walk(instance.lower(), cell.lower(), {port: net.lower() for port, net in zip(cells[cell.lower()]["ports"], nets)}, 0)
    if len(devices) != 4:
        raise MeasureError(f"found {len(devices)} quad devices in {cell}, not 4")
    return [(units, lo, far) for (_, lo, far), units in devices.items()]


def fields(units, lo, far, number):
    """Template values of one device: {ids} sums its units from the LO node, {vdss} is its first
    unit's, which parallel units at the same terminal voltages share."""
    ids = " ".join(f"{'+' if sign > 0 else '-'} {path}[ids]" for path, sign in units)
    return {"n": number, "ids": f"({ids})", "vdss": f"{units[0][0]}[vdss]", "drain": lo, "source": far}


def expand(text):
    """Each '*quad ' line becomes four lines, one a quad device, with {n}, {ids}, {vdss}, {drain}
    and {source} filled in; the devices are found below the instance that '*quad-root' names."""
    lines = text.splitlines()
    roots = [line for line in lines if line.lower().startswith(ROOT_LINE)]
    if len(roots) != 1:
        raise MeasureError(f"the deck must name one '{ROOT_LINE.strip()}' instance")
    root = roots[0][len(ROOT_LINE):].strip().lower()
    instance, depth = None, 0
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".subckt"):
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif depth == 0 and word.split()[:1] == [root]:
            instance = line.split()
    if instance is None:
        raise MeasureError(f"the deck has no top-level instance {root}")
    words = [word for word in instance if "=" not in word]
    devices = quad_devices(text, words[0], words[1:-1], words[-1])
    out = []
    for line in lines:
        if line.lower().startswith(ROOT_LINE):
            continue
        if line.startswith(TEMPLATE):
            template = line[len(TEMPLATE):]
            for number, (units, lo, far) in enumerate(devices, 1):
                out.append(template.format(**fields(units, lo, far, number)))
        else:
            out.append(line)
    return "\n".join(out) + "\n"
