"""The bias cell's V/R law for the CML tails, read from its netlist.

The tails take a fixed fraction of vdd, tapped from a resistor divider, across a
res_high_po string, so each tail current times its load resistance holds over
corners. A bench that cannot hold the bias cell copies that law from here.
"""

import dataclasses

from farq import netlist

# nets of the V/R branch in cells/bias.sch
DIVIDER_TOP = "vdd_sw"
DIVIDER_BOTTOM = "dsw"
TAP = "vfr"
STRING_TOP = "vrs"
GROUND = "vss"


@dataclasses.dataclass(frozen=True)
class Law:
    fraction: float
    string: list
    nodes: list

    @property
    def squares(self):
        return sum(one.squares for one in self.string)

    def cards(self, top, prefix="xcopy"):
        """The string again from node top to ground, on nets of its own, each piece the same way round."""
        renamed = dict(zip(self.nodes, [top] + [f"{prefix}_{n}" for n in range(1, len(self.string))] + [GROUND]))
        return [one.card(tuple(renamed[end] for end in one.ends), GROUND, name=f"{prefix}{n}")
                for n, one in enumerate(self.string)]


def law(text):
    """Divider fraction at the tap and the res_high_po string of the bias cell's V/R branch."""
    _, lines = netlist.subcircuit(text, "bias")
    found = netlist.resistors(lines)
    divider = netlist.series_path(found, DIVIDER_TOP, DIVIDER_BOTTOM)
    nodes = netlist.path_nodes(divider, DIVIDER_TOP)
    if TAP not in nodes[1:-1]:
        raise netlist.NetlistError(f"the divider from {DIVIDER_TOP} to {DIVIDER_BOTTOM} has no tap {TAP}")
    below = divider[nodes.index(TAP):]
    fraction = sum(one.squares for one in below) / sum(one.squares for one in divider)
    string = netlist.series_path(found, STRING_TOP, GROUND)
    return Law(fraction, string, netlist.path_nodes(string, STRING_TOP))

