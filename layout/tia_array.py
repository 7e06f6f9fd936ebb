# ============================================================================
# tia_array.py : input array of the TIA core and its matching
# ============================================================================

SD = 0.29          # source/drain strip, one contact column
GAP = 0.30         # between diffusion islands and taps

# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------
# One row of 56 um fingers (4 Wu) under one n-well on the tail. Units of two
# fingers share a drain, so each unit carries current both ways, and the two
# halves of the row mirror each other about the axis, which puts the centroid
# of every device there. The devices with an odd number of fingers (main
# devices, segments 0 to 2) sit at the axis as twins drawn side by side the
# same way round. Island edges beside a tap hold only main fingers, p on one
# side and n on the other, or dummies.
DRAIN = {"p": "fold_n", "n": "fold_p"}
DUMMY = ["tail", "tail"]

# Units of each half from the axis outwards: (side, inner finger, outer finger)
INNER = [("p", "main", "5"), ("n", "main", "5"), ("p", "4", "main"), ("n", "4", "main"),
         ("p", "5", "main"), ("n", "5", "main")]
OUTER = [("p", "main", "5"), ("n", "main", "5"), ("p", "4", "3"), ("n", "4", "3"),
         ("p", "main", "5"), ("n", "main", "5")]


def gate(side, kind):
    if kind == "main":
        return "INP" if side == "p" else "INN"
    return f"gate_{side}{kind}"


def units(chosen, rightwards):
    nets = ["tail"]
    for side, inner, outer in (chosen if rightwards else chosen[::-1]):
        first, second = (inner, outer) if rightwards else (outer, inner)
        nets += [gate(side, first), DRAIN[side], gate(side, second), "tail"]
    return nets


def array_items():
    """Row items: ("t", net) for a tap column, ("i", kind, w, l, nets) for an island"""
    def big(nets):
        return ("i", "plvt", 56, 1, nets)

    def single(w, side, bit):
        return ("i", "plvt", w, 1, ["tail", gate(side, bit), DRAIN[side]])

    def centre(side):
        drain, main = DRAIN[side], gate(side, "main")
        return big(["tail", main, drain, gate(side, "2"), "tail", main, drain, main, "tail"])

    tap = ("t", "tail")
    return [tap, big(["tail"] + DUMMY * 2 + units(OUTER, False)[1:] + DUMMY), tap,
            big(units(INNER, False)), tap,
            single(28, "p", "1"), single(28, "n", "1"), centre("p"), centre("n"),
            single(14, "p", "0"), single(14, "n", "0"), tap,
            big(units(INNER, True)), tap,
            big(["tail"] + DUMMY + units(OUTER, True)[1:] + DUMMY * 2), tap]


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------
def fingers(items):
    """Each finger as (gate, drain, centre x, +1 with its drain on the right, at an
    island edge), and the axis of the row"""
    found, x = [], 0.0
    for item in items:
        if item[0] == "t":
            x += SD + GAP
            continue
        _, _, _, length, nets = item
        count = (len(nets) - 1) // 2
        for k in range(count):
            left, gate_net, right = nets[2 * k:2 * k + 3]
            if left == right:
                drain, direction = left, 0
            elif right in DRAIN.values():
                drain, direction = right, 1
            else:
                drain, direction = left, -1
            centre = x + SD + k * (SD + length) + length / 2
            found.append((gate_net, drain, centre, direction, k in (0, count - 1)))
        x += count * length + (count + 1) * SD + GAP
    return found, (x - GAP) / 2


def devices(items):
    """Per device (its gate): fingers, centroid from the axis, sum of directions
    and fingers at island edges. Shorted dummies are left out."""
    found, axis = fingers(items)
    table = {}
    for gate_net, drain, centre, direction, edge in found:
        if direction == 0:
            continue
        entry = table.setdefault(gate_net, [0, 0.0, 0, 0])
        entry[0] += 1
        entry[1] += centre - axis
        entry[2] += direction
        entry[3] += edge
    return {name: (n, offset / n, turns, edges) for name, (n, offset, turns, edges) in table.items()}


def twins(items):
    """Each pair of twins: (name, p figures, n figures)"""
    table = devices(items)
    pairs = [("main", "INP", "INN")] + [(f"bit {k}", f"gate_p{k}", f"gate_n{k}") for k in range(6)]
    missing = [g for _, p, n in pairs for g in (p, n) if g not in table]
    if missing:
        raise ValueError(f"no finger of {', '.join(missing)} in the array")
    return [(name, table[p], table[n]) for name, p, n in pairs]


def end_dummies(items):
    """Shorted dummy fingers at the left and right ends of the row"""
    found, _ = fingers(items)
    ends = []
    for order in (found, found[::-1]):
        count = 0
        for _, _, _, direction, _ in order:
            if direction:
                break
            count += 1
        ends.append(count)
    return tuple(ends)
