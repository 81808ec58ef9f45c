"""Kit resistors in a SPICE subcircuit, from xschem's netlist or Magic's flat extraction."""

import dataclasses
import re

RESISTOR = re.compile(r"(?i)^sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.I)


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Resistor:
    line: str
    name: str
    ends: tuple
    body: str
    model: str
    width: float
    length: float
    count: int = 1

    @property
    def squares(self):
        return self.length / self.width / self.count

    def card(self, ends=None, body=None, scale=1.0, name=None):
        """The element again, renamed, on other nodes or with its length scaled."""
        first, second = ends or self.ends
        words = self.line.split()
        params = words[words.index(self.model) + 1:]
        params = [f"{word.split('=')[0]}={self.length * scale:.6g}" if word.lower().startswith("l=") else word
                  for word in params]
        nodes = [first, second] + ([body or self.body] if self.body else [])
        return " ".join([name or self.name, *nodes, self.model, *params])


def subcircuit(text, name):
    """Ports and element lines of .subckt NAME, continuation lines joined and comments dropped."""
    joined = re.sub(r"\r?\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\.ends\b", joined)
    if not match:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = [line.strip() for line in match.group(2).splitlines()]
    return ports, [line for line in lines if line and not line.startswith("*")]


def _size(params, key, line):
    value = params.get(key)
    if value is None or not NUMBER.match(value):
        raise NetlistError(f"no plain {key.upper()} on the resistor: {line}")
    size = float(value)
    if size <= 0:
        raise NetlistError(f"{key.upper()} is not positive on the resistor: {line}")
    return size


def resistors(lines):
    """Every res_high_po in the lines, its width taken from the model name where it has one."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        first = next((n for n, word in enumerate(words) if "=" in word), len(words))
        match = RESISTOR.match(words[first - 1]) if first >= 4 else None
        if not match:
            continue
        nodes = words[1:first - 1]
        if len(nodes) not in (2, 3):
            raise NetlistError(f"a resistor with {len(nodes)} nodes: {line}")
        params = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words[first:]}
        width = float(f"{match.group(1)}.{match.group(2)}") if match.group(1) else _size(params, "w", line)
        count = _size(params, "m", line) if "m" in params else 1
        if count != int(count):
            raise NetlistError(f"M is not a whole number on the resistor: {line}")
        found.append(Resistor(line, words[0], tuple(nodes[:2]), nodes[2] if len(nodes) == 3 else "",
                              words[first - 1], width, _size(params, "l", line), int(count)))
    return found


def series_path(found, start, end):
    """The resistors in series from node start to node end, in order; every node between has two."""
    path, node = [], start
    while node != end:
        touching = [one for one in found if node in one.ends and one not in path]
        if len(touching) != 1:
            raise NetlistError(f"node {node} has {len(touching)} resistors onward on the way from {start} to {end}")
        path.append(touching[0])
        first, second = touching[0].ends
        node = second if first == node else first
    if not path:
        raise NetlistError(f"no resistor between {start} and {end}")
    return path


def path_nodes(path, start):
    """The nodes along a series path, from start."""
    nodes = [start]
    for one in path:
        nodes.append(one.ends[1] if one.ends[0] == nodes[-1] else one.ends[0])
    return nodes


def load_networks(ports, found, supply, outputs):
    """For each output, the resistors that join it to the supply through nets that are no ports."""
    networks = {}
    for output in outputs:
        if output not in ports:
            raise NetlistError(f"{output} is not a port")
        network, frontier, seen, reached = [], [output], {output}, False
        while frontier:
            node = frontier.pop()
            for one in found:
                if node not in one.ends or one in network:
                    continue
                network.append(one)
                other = one.ends[1] if one.ends[0] == node else one.ends[0]
                if other == supply:
                    reached = True
                elif other in ports:
                    raise NetlistError(f"a resistor joins the load of {output} to port {other}: {one.line}")
                elif other not in seen:
                    seen.add(other)
                    frontier.append(other)
        if not reached:
            raise NetlistError(f"no res_high_po joins {output} to {supply}")
        networks[output] = network
    return networks
