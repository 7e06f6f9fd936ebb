# ============================================================================
# ir_drop.py : static IR drop of drawn wiring
# ============================================================================

import os
import re

# one thread, because the machine is shared and the networks are small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

# Magic's type names of the routing layers and cuts in the SKY130 tech file
LAYER_TYPES = {"li": "allli", "m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4"}
CUT_TYPES = {"mcon": "mcon", "via1": "m2c", "via2": "m3c", "via3": "via3"}


# ----------------------------------------------------------------------------
# Sheet resistances
# ----------------------------------------------------------------------------
class Sheets:
    """Sheet resistance of each layer (ohm/sq) and of one cut (ohm)"""

    def __init__(self, layers, cuts):
        self.layers = layers
        self.cuts = cuts

    def line(self, length, widths):
        """Layers in parallel along one length, widths given per layer"""
        if length < 0 or not widths:
            raise ValueError("a line needs a length and at least one layer")
        siemens = sum(width / (self.layers[name] * length) if length else float("inf")
                      for name, width in widths.items())
        return 1.0 / siemens

    def via(self, name, count):
        if count < 1:
            raise ValueError(f"a joint of {name} needs at least one cut")
        return self.cuts[name] / count


def read_sheets(path, variant=""):
    """Values of one variant of the extract section of a Magic tech file.
    The empty variant is the typical one, hrhc the high-resistance corner."""
    blocks, chosen, inside = {}, [], False
    with open(path) as tech:
        for line in tech:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if not inside:
                inside = words == ["extract"]
                continue
            if words == ["end"]:
                break
            if words[0] == "variants":
                chosen = [blocks.setdefault(name, {})
                          for name in re.findall(r"\(([^)]*)\)", line)]
            elif (words[0] in ("resist", "contact") and len(words) >= 3
                  and re.fullmatch(r"[0-9.]+", words[2])):
                names = re.sub(r"/\w+$", "", words[1]).strip("()").split(",")
                for block in chosen:
                    for name in names:
                        block[name] = float(words[2]) / 1000.0

    if variant not in blocks:
        raise ValueError(f"no extract variant ({variant}) in {path}")
    values = blocks[variant]
    missing = [kind for kind in list(LAYER_TYPES.values()) + list(CUT_TYPES.values())
               if kind not in values]
    if missing:
        raise ValueError(f"{path} gives no resistance for {', '.join(missing)}")
    return Sheets({layer: values[kind] for layer, kind in LAYER_TYPES.items()},
                  {cut: values[kind] for cut, kind in CUT_TYPES.items()})


# ----------------------------------------------------------------------------
# Resistor network of each net
# ----------------------------------------------------------------------------
class Grid:
    """Wires between named nodes, and the currents that devices draw at nodes.
    A current may be a function of the case (a DAC code, say)."""

    def __init__(self):
        self.wires = {}
        self.loads = {}

    def wire(self, net, a, b, ohms):
        if not ohms > 0:
            raise ValueError(f"wire of {net} from {a} to {b} has {ohms} ohm")
        self.wires.setdefault(net, []).append((a, b, ohms))

    def load(self, net, node, amps):
        self.loads.setdefault(net, []).append((node, amps))

    def voltages(self, net, case=None, ground=None):
        """Node voltages with the ground node at 0 V, which supplies the balance"""
        wires = self.wires.get(net)
        if not wires:
            raise ValueError(f"net {net} has no wires")
        nodes = list(dict.fromkeys(n for a, b, _ in wires for n in (a, b)))
        index = {node: k for k, node in enumerate(nodes)}
        if ground is not None and ground not in index:
            raise ValueError(f"ground {ground} of {net} is on no wire")
        ref = index[ground] if ground is not None else 0

        # connected from the ground node
        links = {k: [] for k in range(len(nodes))}
        for a, b, _ in wires:
            links[index[a]].append(index[b])
            links[index[b]].append(index[a])
        seen, todo = {ref}, [ref]
        while todo:
            for other in links[todo.pop()]:
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
        if len(seen) != len(nodes):
            lost = nodes[next(k for k in range(len(nodes)) if k not in seen)]
            raise ValueError(f"net {net} is not in one piece ({lost} is cut off)")

        conductance = np.zeros((len(nodes), len(nodes)))
        for a, b, ohms in wires:
            i, j = index[a], index[b]
            conductance[i, i] += 1.0 / ohms
            conductance[j, j] += 1.0 / ohms
            conductance[i, j] -= 1.0 / ohms
            conductance[j, i] -= 1.0 / ohms
        drawn = np.zeros(len(nodes))
        for node, amps in self.loads.get(net, []):
            if node not in index:
                raise ValueError(f"load of {net} at {node} is on no wire")
            drawn[index[node]] += amps(case) if callable(amps) else amps

        keep = [k for k in range(len(nodes)) if k != ref]
        volts = np.zeros(len(nodes))
        volts[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], -drawn[keep])
        return dict(zip(nodes, volts))

    def drop(self, net, case=None, ground=None):
        """Largest difference of potential within the net"""
        volts = self.voltages(net, case, ground).values()
        return max(volts) - min(volts)
