from collections import Counter

from aalbiasprims.layout import via_pair_offset


def trunk_ties(drawing):
    """Ties to the trunks in each via layer, each checked to be a pair of cuts centred on its trunk."""
    trunks = [pin.box for pin in drawing.pins]
    offset = via_pair_offset("Via2")
    ties = 0
    for layer in ("Via1", "Via2"):
        at_trunk = Counter()
        for x0, y0, x1, y1 in drawing.shapes[layer]:
            x, y = (x0 + x1) // 2, (y0 + y1) // 2
            for trunk in trunks:
                if trunk[0] <= x <= trunk[2]:
                    at_trunk[((trunk[0] + trunk[2]) // 2, y)] += 1
                    assert abs(x - (trunk[0] + trunk[2]) // 2) == offset
        assert at_trunk and set(at_trunk.values()) == {2}, f"{layer}: {at_trunk}"
        ties += len(at_trunk)
    return ties
