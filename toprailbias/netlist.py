"""SPICE netlist reader."""

from dataclasses import dataclass, field
from pathlib import Path

# Nodes of the primitive elements; X lines carry their own count
NODE_COUNTS = {
    "b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "k": 0,
    "l": 2, "m": 4, "o": 4, "q": 3, "r": 2, "s": 4, "t": 4, "u": 3, "v": 2, "w": 2,
    "z": 3,
}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    subcircuit: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    nets: set = field(default_factory=set)
    instances: dict = field(default_factory=dict)

    def has_net(self, net):
        return net in self.nets or net in self.ports


# Lines

def _strip_comment(line):
    for marker in (";", " $ ", "\t$ ", "//"):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return line.rstrip()


def logical_lines(text, source="netlist"):
    """Lines with comments dropped and + continuations joined, case kept."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        line = _strip_comment(stripped)
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source} line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _positional(fields):
    """Fields before the first parameter."""
    for index, word in enumerate(fields):
        if "=" in word or word == "params:":
            return fields[:index]
    return fields


def element_nodes(fields):
    """Nodes of one element line and, for an X line, its subcircuit name."""
    letter = fields[0][0]
    if letter == "x":
        positional = _positional(fields[1:])
        if len(positional) < 1:
            raise NetlistError(f"instance {fields[0]} names no subcircuit")
        return positional[:-1], positional[-1]
    if letter not in NODE_COUNTS:
        raise NetlistError(f"element {fields[0]} of unknown kind")
    count = NODE_COUNTS[letter]
    nodes = []
    for word in fields[1:1 + count]:
        if any(mark in word for mark in "=({"):
            break
        nodes.append(word)
    return nodes, None


# Files

class Netlist:
    """Subcircuit definitions and the top level of a deck."""

    def __init__(self):
        self.subcircuits = {}
        self.top = Subcircuit(None, [])

    def read_file(self, path, seen=None):
        path = Path(path)
        seen = set() if seen is None else seen
        resolved = path.resolve()
        if resolved in seen:
            return
        seen.add(resolved)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise NetlistError(f"netlist {path} can't be read: {error.strerror}") from None
        self.read_text(text, str(path), path.parent, seen)

    def read_text(self, text, source="netlist", folder=Path("."), seen=None):
        seen = set() if seen is None else seen
        stack = [self.top]
        in_control = False
        for number, line in logical_lines(text, source):

            # Compare in lower case as ngspice does, but keep the case of file names
            fields = line.lower().split()
            keyword = fields[0]
            where = f"{source} line {number}"

            # Skip analyses and control blocks
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
                continue

            # Follow includes relative to the including file
            if keyword in (".include", ".inc"):
                if len(fields) < 2:
                    raise NetlistError(f"{where}: .include names no file")
                target = Path(line.split(None, 1)[1].strip().strip("'\""))
                self.read_file(target if target.is_absolute() else folder / target, seen)
                continue

            if keyword == ".subckt":
                positional = _positional(fields[1:])
                if not positional:
                    raise NetlistError(f"{where}: .subckt with no name")
                name = positional[0]
                if name in self.subcircuits:
                    raise NetlistError(f"{where}: subcircuit {name} defined twice")
                subcircuit = Subcircuit(name, positional[1:])
                self.subcircuits[name] = subcircuit
                stack.append(subcircuit)
                continue
            if keyword == ".ends":
                if len(stack) == 1:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                stack.pop()
                continue
            if keyword == ".end":
                break
            if keyword.startswith("."):
                continue

            # Record the nets of one element
            try:
                nodes, subcircuit = element_nodes(fields)
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}") from None
            scope = stack[-1]
            scope.nets.update(nodes)
            if subcircuit is not None:
                scope.instances[keyword] = Instance(keyword, nodes, subcircuit)
        if len(stack) > 1:
            raise NetlistError(f"{source}: subcircuit {stack[-1].name} has no .ends")

    # Node paths

    def resolve(self, path):
        """ngspice name of a dotted node path, descending while instances exist."""
        parts = path.lower().split(".")
        if not all(parts):
            raise NetlistError(f"node {path}: empty part in the path")

        # Descend through instances of defined subcircuits
        scope = self.top
        chain = []
        while len(parts) > 1:
            instance = scope.instances.get(parts[0])
            if instance is None or instance.subcircuit not in self.subcircuits:
                break
            chain.append((scope, instance))
            scope = self.subcircuits[instance.subcircuit]
            parts = parts[1:]

        # Take the rest as one net of a flat subcircuit
        net = "_".join(parts)
        where = "the top level" if scope.name is None else f"subcircuit {scope.name}"
        if not scope.has_net(net):
            raise NetlistError(f"node {path}: no net {net} in {where}")

        # Name a port by the net it is connected to above
        while chain and net in scope.ports:
            parent, instance = chain.pop()
            if len(instance.nodes) != len(scope.ports):
                raise NetlistError(f"node {path}: instance {instance.name} has "
                                   f"{len(instance.nodes)} nodes for {len(scope.ports)} ports "
                                   f"of {scope.name}")
            net = instance.nodes[scope.ports.index(net)]
            scope = parent
        return ".".join([instance.name for _, instance in chain] + [net])


def read(paths, top_text=""):
    """Netlist of the files given, with top_text as the deck's own top level."""
    netlist = Netlist()
    seen = set()
    for path in paths:
        netlist.read_file(path, seen)
    netlist.read_text(top_text, "deck")
    return netlist


def resolve_all(netlist, paths):
    """ngspice names of every path, or one error that names each missing node."""
    names, missing = [], []
    for path in paths:
        try:
            names.append(netlist.resolve(path))
        except NetlistError as error:
            missing.append(str(error))
    if missing:
        raise NetlistError(f"{len(missing)} forced node(s) missing: " + "; ".join(missing))
    return names
