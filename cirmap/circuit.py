"""Circuit description shared by the netlist writer and the layout drawers."""

import re
from dataclasses import dataclass
from types import MappingProxyType

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$")


class CircuitError(Exception):
    pass


def _check_name(kind, name):
    if not isinstance(name, str) or not _NAME.match(name):
        raise CircuitError(f"{kind} name {name!r} is not a legal SPICE name")
    return name


def _format(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


DIRECTIONS = ("input", "output", "inout", "supply", "ground")


class Port:
    def __init__(self, name, direction):
        self.name = _check_name("port", name)
        if direction not in DIRECTIONS:
            raise CircuitError(
                f"port {name} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
        self.direction = direction

    def __repr__(self):
        return f"Port({self.name}, {self.direction})"


def _port(entry):
    if isinstance(entry, Port):
        return entry
    if isinstance(entry, (tuple, list)) and len(entry) == 2:
        return Port(*entry)
    raise CircuitError(f"port {entry!r} needs a name and a direction")


class Net:
    def __init__(self, name):
        self.name = _check_name("net", name)

    def __repr__(self):
        return f"Net({self.name})"


class Instance:
    def __init__(self, name, master, connections, params=None):
        self.name = _check_name("instance", name)
        self.master = master
        self.connections = dict(connections)
        self.params = dict(params or {})

    def net(self, terminal):
        if terminal not in self.connections:
            raise CircuitError(f"{self.name} has no terminal {terminal}")
        return self.connections[terminal]

    @property
    def netlisted(self):
        return getattr(self.master, "netlisted", True)

    def spice_line(self):
        nets = " ".join(self.connections[t].name for t in self.master.terminals)
        params = dict(getattr(self.master, "spice_params", lambda: {})())
        params.update(self.params)
        words = " ".join(f"{key}={_format(value)}" for key, value in params.items())
        return f"X{self.name} {nets} {self.master.spice_name}" + (f" {words}" if words else "")


def _wrapped(line, width=100):
    """One SPICE line, continued on '+' lines past width characters."""
    lines, current = [], ""
    for word in line.split(" "):
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return lines + [current]


@dataclass(frozen=True)
class Sites:
    """Layout intent of an array: its core of columns by rows, and the net on each site's drain."""

    columns: int
    rows: int
    nets: object

    def __post_init__(self):
        for count in (self.columns, self.rows):
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise CircuitError(f"an array core of {self.columns} x {self.rows} sites")
        nets = dict(self.nets)
        expected = {(c, r) for c in range(self.columns) for r in range(self.rows)}
        if set(nets) != expected:
            raise CircuitError(f"site nets cover {len(set(nets) & expected)} of the "
                               f"{len(expected)} core sites and {len(set(nets) - expected)} others")
        object.__setattr__(self, "nets", MappingProxyType(nets))


class Circuit:
    """A cell: ports in a stated order, each with its direction, named nets and instances.

    Layout intent that the netlist cannot carry, such as an array's sites, is a declared field.
    """

    __slots__ = ("name", "ports", "directions", "nets", "instances", "sites")

    def __init__(self, name, ports, sites=None):
        self.name = _check_name("circuit", name)
        if sites is not None and not isinstance(sites, Sites):
            raise CircuitError(f"{name}: sites must be a Sites, not {type(sites).__name__}")
        self.sites = sites
        declared = [_port(p) for p in ports]
        self.ports = [p.name for p in declared]
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"{name} lists a port twice: {self.ports}")
        self.directions = {p.name: p.direction for p in declared}
        self.nets = {}
        self.instances = []
        for port in self.ports:
            self.net(port)

    # a Circuit is a master of its own instances
    @property
    def terminals(self):
        return self.ports

    @property
    def spice_name(self):
        return self.name

    def net(self, name):
        if isinstance(name, Net):
            name = name.name
        if name not in self.nets:
            self.nets[name] = Net(name)
        return self.nets[name]

    def add(self, name, master, params=None, **connections):
        if any(instance.name == name for instance in self.instances):
            raise CircuitError(f"{self.name} has two instances named {name}")
        if isinstance(master, Circuit):
            if params and "m" in params:
                raise CircuitError(
                    f"{name}: m= on our own subcircuit {master.name} is refused; repeat the instance")
            if params:
                raise CircuitError(f"{name}: subcircuit {master.name} takes no parameters")
        missing = [t for t in master.terminals if t not in connections]
        extra = [t for t in connections if t not in master.terminals]
        if missing or extra:
            raise CircuitError(
                f"{name} of {master.spice_name}: terminals missing {missing}, unknown {extra}")
        instance = Instance(
            name, master, {t: self.net(n) for t, n in connections.items()}, params)
        self.instances.append(instance)
        return instance

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise CircuitError(f"{self.name} has no instance {name}")

    def terminals_on(self, net):
        net = self.net(net).name
        return [(i, t) for i in self.instances for t, n in i.connections.items() if n.name == net]

    def validate(self):
        if not self.instances:
            raise CircuitError(f"{self.name} has no instances")
        for instance in self.instances:
            if instance.master is self:
                raise CircuitError(f"{self.name} instantiates itself")
            for terminal, net in instance.connections.items():
                if self.nets.get(net.name) is not net:
                    raise CircuitError(
                        f"{instance.name}.{terminal} is on {net.name}, which is not a net of {self.name}")
            if isinstance(instance.master, Circuit) and "m" in instance.params:
                raise CircuitError(
                    f"{instance.name}: m= on our own subcircuit {instance.master.name} is refused")
        # a tie or guard ring is a wire to its well or the substrate, so it holds a supply or
        # ground port too, and never a signal port
        used = {n.name for i in self.instances if i.netlisted for n in i.connections.values()}
        tied = {n.name for i in self.instances if not i.netlisted for n in i.connections.values()}
        floating = [p for p in self.ports if p not in used
                    and not (p in tied and self.directions[p] in ("supply", "ground"))]
        if floating:
            raise CircuitError(f"{self.name}: ports {floating} reach no device")
        for name in self.nets:
            touching = [(i, t) for i, t in self.terminals_on(name) if i.netlisted]
            # a lone terminal of our own subcircuit is an inner node of it, not a dangling net
            if len(touching) == 1 and name not in self.ports \
                    and not isinstance(touching[0][0].master, Circuit):
                raise CircuitError(f"{self.name}: net {name} reaches only {touching[0][0].name}")

    def subcircuits(self):
        """Our own subcircuits below this one, each once, leaves first."""
        order = []

        def visit(circuit, path):
            for instance in circuit.instances:
                master = instance.master
                if isinstance(master, Circuit):
                    if master.name in path:
                        raise CircuitError(f"{master.name} contains itself")
                    visit(master, path | {master.name})
                    if all(m is not master for m in order):
                        if any(m.name == master.name for m in order):
                            raise CircuitError(f"two different subcircuits are named {master.name}")
                        order.append(master)

        visit(self, {self.name})
        return order

    def spice(self):
        blocks = []
        for circuit in self.subcircuits() + [self]:
            circuit.validate()
            lines = _wrapped(f".subckt {circuit.name} " + " ".join(circuit.ports))
            for instance in circuit.instances:
                if instance.netlisted:
                    lines += _wrapped(instance.spice_line())
            lines.append(f".ends {circuit.name}")
            blocks.append("\n".join(lines))
        return f"* {self.name}, written by cirmap from its circuit description\n" + "\n\n".join(blocks) + "\n"
