"""The nets of an OpenRCX SPEF file and one net's RC network as a SPICE subcircuit."""

import math
from collections import deque
from dataclasses import dataclass
from pathlib import Path

CAP_UNITS = {"PF": 1e-12, "FF": 1e-15}
RES_UNITS = {"OHM": 1.0, "KOHM": 1e3}
DIRECTIONS = ("I", "O", "B")
CONNECTIONS = ("*I", "*P")


class SpefError(RuntimeError):
    pass


@dataclass(frozen=True)
class Net:
    name: str
    total: float
    pins: tuple
    ground: tuple
    coupling: tuple
    resistors: tuple


class _Reader:
    def __init__(self, path):
        self.path = path
        self.number = None
        self.names = {}
        self.delimiter = ":"
        self.cap_unit = None
        self.res_unit = None
        self.section = None
        self.net = None
        self.nets = {}

    def error(self, message, number=None):
        number = number or self.number
        where = f"{self.path}:{number}" if number else f"{self.path}"
        return SpefError(f"{where}: {message}")

    def value(self, text):
        try:
            number = float(text)
        except ValueError:
            raise self.error(f"{text!r} is not a number") from None
        if not math.isfinite(number):
            raise self.error(f"{text!r} is not a finite number")
        return number

    def name(self, token):
        if token.startswith("*"):
            if token not in self.names:
                raise self.error(f"{token} is not in the *NAME_MAP")
            return self.names[token]
        return token.replace("\\", "")

    def node(self, token):
        if not token.startswith("*"):
            return token.replace("\\", "")
        head, delimiter, tail = token.partition(self.delimiter)
        return self.name(head) + delimiter + tail.replace("\\", "")

    def owns(self, node):
        if node in self.net["pin_names"]:
            return True
        prefix = self.net["name"] + self.delimiter
        return node.startswith(prefix) and node[len(prefix):].isdigit()

    def own_node(self, token):
        node = self.node(token)
        if not self.owns(node):
            raise self.error(f"{node} is not a node of net {self.net['name']}")
        return node

    def unit(self, fields, units):
        if len(fields) != 3:
            raise self.error(f"{fields[0]} needs a scale and a unit")
        scale = self.value(fields[1])
        if fields[2].upper() not in units:
            raise self.error(f"unknown unit {fields[2]} in {fields[0]}")
        return scale * units[fields[2].upper()]

    def read(self):
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as problem:
            raise SpefError(f"{self.path}: cannot read: {problem}") from None

        for self.number, line in enumerate(text.splitlines(), 1):
            fields = line.split("//", 1)[0].split()
            if not fields:
                continue
            if fields[0][:1] == "*" and fields[0][1:2].isalpha() and fields[0] not in CONNECTIONS:
                self.keyword(fields)
            else:
                self.entry(fields)
        self.number = None

        if self.net is not None:
            raise self.error(f"*D_NET {self.net['name']} has no *END", self.net["line"])
        if self.cap_unit is None:
            raise self.error("no *C_UNIT line")
        if self.res_unit is None:
            raise self.error("no *R_UNIT line")
        if not self.nets:
            raise self.error("no *D_NET")
        return {name: self.scaled(net) for name, net in self.nets.items()}

    def keyword(self, fields):
        word = fields[0]
        if self.net is not None:
            if word in ("*CONN", "*CAP", "*RES") and len(fields) == 1:
                self.section = word
            elif word == "*END":
                self.close()
            elif word == "*D_NET":
                raise self.error(f"*D_NET {self.net['name']} has no *END", self.net["line"])
            else:
                raise self.error(f"{word} inside *D_NET {self.net['name']}")
        elif word == "*D_NET":
            self.open(fields)
        elif word in ("*R_NET", "*CONN", "*CAP", "*RES", "*INDUC", "*END"):
            raise self.error(f"{word} outside a *D_NET")
        elif word == "*C_UNIT":
            self.cap_unit = self.unit(fields, CAP_UNITS)
        elif word == "*R_UNIT":
            self.res_unit = self.unit(fields, RES_UNITS)
        elif word == "*DELIMITER" and len(fields) == 2:
            self.delimiter = fields[1]
        else:
            self.section = word

    def entry(self, fields):
        if self.net is not None:
            if self.section == "*CONN":
                self.pin(fields)
            elif self.section == "*CAP":
                self.capacitor(fields)
            elif self.section == "*RES":
                self.resistor(fields)
            else:
                raise self.error(f"{' '.join(fields)!r} before *CONN, *CAP or *RES")
        elif self.section == "*NAME_MAP":
            if len(fields) != 2 or fields[0][:1] != "*" or not fields[0][1:].isdigit():
                raise self.error(f"{' '.join(fields)!r} is not a *NAME_MAP entry")
            self.names[fields[0]] = fields[1].replace("\\", "")
        elif fields[0][:1] == "*" and fields[0][1:].isdigit():
            # resolve references in *PORTS too, so that an unknown one fails here
            self.name(fields[0])

    def open(self, fields):
        if len(fields) != 3:
            raise self.error("*D_NET needs a net and a total capacitance")
        name = self.name(fields[1])
        if name in self.nets:
            raise self.error(f"net {name} has a second *D_NET")
        self.net = dict(name=name, line=self.number, total=self.value(fields[2]),
                        pins=[], pin_names=set(), ground=[], coupling=[], resistors=[])
        self.section = None

    def close(self):
        self.nets[self.net["name"]] = self.net
        self.net = None
        self.section = None

    def pin(self, fields):
        if fields[0] not in CONNECTIONS or len(fields) < 3 or fields[2] not in DIRECTIONS:
            raise self.error(f"{' '.join(fields)!r} is not a *CONN entry")
        pin = self.node(fields[1])
        self.net["pins"].append((pin, fields[2]))
        self.net["pin_names"].add(pin)

    def capacitor(self, fields):
        if len(fields) == 3:
            self.net["ground"].append((self.own_node(fields[1]), self.value(fields[2])))
        elif len(fields) == 4:
            first, second = self.node(fields[1]), self.node(fields[2])
            farads = self.value(fields[3])
            if self.owns(first):
                self.net["coupling"].append((first, second, farads))
            elif self.owns(second):
                self.net["coupling"].append((second, first, farads))
            else:
                raise self.error(f"neither {first} nor {second} is a node of net {self.net['name']}")
        else:
            raise self.error(f"*CAP entry {' '.join(fields)!r} has {len(fields)} fields, not 3 or 4")

    def resistor(self, fields):
        if len(fields) != 4:
            raise self.error(f"*RES entry {' '.join(fields)!r} has {len(fields)} fields, not 4")
        self.net["resistors"].append((self.own_node(fields[1]), self.own_node(fields[2]), self.value(fields[3])))

    def scaled(self, net):
        return Net(name=net["name"],
                   total=net["total"] * self.cap_unit,
                   pins=tuple(net["pins"]),
                   ground=tuple((node, farads * self.cap_unit) for node, farads in net["ground"]),
                   coupling=tuple((own, other, farads * self.cap_unit) for own, other, farads in net["coupling"]),
                   resistors=tuple((a, b, ohms * self.res_unit) for a, b, ohms in net["resistors"]))


def read(path):
    """net name -> Net for every *D_NET of an OpenRCX SPEF file, in farads and ohms."""
    return _Reader(Path(path)).read()


def subckt(net, name, ports):
    """NAME's .subckt text for NET's RC network, coupling capacitors grounded, PORTS in order."""
    ports = list(ports)
    pins = [pin for pin, _ in net.pins]

    # ports and values
    if not name or len(name.split()) != 1:
        raise SpefError(f"net {net.name}: {name!r} is not a subcircuit name")
    if not ports:
        raise SpefError(f"net {net.name}: no ports")
    for port in ports:
        if port not in pins:
            raise SpefError(f"net {net.name}: port {port} is not a pin of the net")
    if len(set(ports)) != len(ports):
        raise SpefError(f"net {net.name}: a port is named twice in {' '.join(ports)}")
    if not net.resistors and len(ports) > 1:
        raise SpefError(f"net {net.name}: no resistor joins its {len(ports)} ports")
    for a, b, ohms in net.resistors:
        if ohms <= 0:
            raise SpefError(f"net {net.name}: resistor {a} {b} is {ohms:g} ohm")
    for node, farads in net.ground + tuple((own, farads) for own, _, farads in net.coupling):
        if farads < 0:
            raise SpefError(f"net {net.name}: capacitor at {node} is {farads:g} F")

    # reachability from the first port
    neighbours = {}
    for a, b, _ in net.resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached = {ports[0]: None}
    queue = deque(reached)
    while queue:
        for other in neighbours.get(queue.popleft(), ()):
            if other not in reached:
                reached[other] = None
                queue.append(other)
    everything = pins + [node for a, b, _ in net.resistors for node in (a, b)]
    everything += [node for node, _ in net.ground] + [own for own, _, _ in net.coupling]
    stranded = [node for node in dict.fromkeys(everything) if node not in reached]
    if stranded:
        raise SpefError(f"net {net.name}: {', '.join(stranded)} cannot be reached from {ports[0]} "
                        f"through the resistors")

    # plain node names, ports first
    spice = {node: f"n{index}" for index, node in enumerate(dict.fromkeys(ports + list(reached)), 1)}

    lines = [f".subckt {name} {' '.join(spice[port] for port in ports)}"]
    lines += [f"* {node_name} {node}" for node, node_name in spice.items()]
    for index, (a, b, ohms) in enumerate(net.resistors, 1):
        lines.append(f"R{index} {spice[a]} {spice[b]} {ohms:.9g}")
    capacitors = list(net.ground) + [(own, farads) for own, _, farads in net.coupling]
    for index, (node, farads) in enumerate(capacitors, 1):
        lines.append(f"C{index} {spice[node]} 0 {farads:.9g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
