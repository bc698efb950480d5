import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SUPPLIES = {"vdd", "vss", "0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def devices(self):
        """(name, drain, gate, source, model) of every transistor."""
        found = []
        for words in self.elements:
            if words[0][0] in "nNmM" and len(words) >= 6:
                found.append((words[0], words[1], words[2], words[3], words[5].lower()))
        return found

    def local_nets(self):
        nets = set()
        for words in self.elements:
            kind = words[0][0].lower()
            if kind in "nm":
                nets.update(words[1:5])
            elif kind in "rc":
                nets.update(words[1:3])
            elif kind == "x":
                nets.update(word for word in words[1:-1] if "=" not in word)
        return sorted(net for net in nets if net not in self.ports and net.lower() not in SUPPLIES)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found.setdefault(current.name, current)
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} is not closed")
    return found


def find(text, name):
    circuits = subcircuits(text)
    if name.lower() not in circuits:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return circuits[name.lower()]


def instance(name, circuit, nets, parameters=""):
    """An instance line whose nodes follow the subcircuit's own port order."""
    missing = [port for port in circuit.ports if port not in nets]
    if missing:
        raise NetlistError(f"{circuit.name} has ports {missing} that the bench does not drive")
    return " ".join([name, *(str(nets[port]) for port in circuit.ports), circuit.name, parameters]).rstrip()


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def value(text, parameters):
    """A value such as 0.5p, {0.5p*cscale} or {40k*rscale*2}: a product of numbers and parameters."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}") or body.startswith("'") and body.endswith("'"):
        body = body[1:-1]
    result = 1.0
    for factor in body.split("*"):
        factor = factor.strip()
        if not factor:
            raise NetlistError(f"empty factor in {text!r}")
        if factor.lower() in parameters:
            result *= parameters[factor.lower()]
        else:
            result *= number(factor)
    return result


def element_value(words, parameters):
    total = value(words[3], parameters)
    for word in words[4:]:
        key, _, setting = word.partition("=")
        if key.lower() == "m":
            total *= value(setting, parameters)
    return total


def between(circuit, kind, first, second, parameters):
    """Sum of every R (in parallel) or C between two nets, or None when there is none."""
    values = []
    for words in circuit.elements:
        if words[0][0].lower() == kind and {words[1], words[2]} == {first, second}:
            values.append(element_value(words, parameters))
    if not values:
        return None
    if kind == "r":
        return 1 / sum(1 / item for item in values)
    return sum(values)


def drivers(circuit, net):
    """Gate nets of the transistors whose drain or source is the net and whose other end is a supply."""
    gates = set()
    for _, drain, gate, source, _ in circuit.devices():
        for this, other in ((drain, source), (source, drain)):
            if this == net and other.lower() in SUPPLIES | {"vdd", "vss"}:
                gates.add(gate)
    return gates
