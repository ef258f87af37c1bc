from pathlib import Path

import pytest

from aalbiasprims.design import margins
from aalbiasprims.tile import bias_tile

ROOT = Path(__file__).parents[1]


def tile_devices():
    """(subckt, device) of every MOS below bias_tile in its netlist, dummies aside."""
    subckts, current = {}, None
    for line in bias_tile.netlist().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current and words[0].upper().startswith("X"):
            subckts[current].append(words)

    found = set()

    def walk(name):
        for words in subckts[name]:
            reference = [word for word in words if "=" not in word][-1]
            if reference in subckts:
                walk(reference)
            elif reference.startswith("sg13_lv_") and words[1] != words[3]:
                found.add((name, words[0][2:]))

    walk(bias_tile.name)
    return found


# the deck

def test_committed_deck_is_the_generated_one():
    committed = (ROOT / "benches" / "margins.sp").read_text()
    assert committed == margins.deck()
    assert committed.startswith("*") and margins.COMMAND in committed.splitlines()[0]


def test_deck_prints_a_margin_for_every_device_of_the_tile_netlist():
    expected = tile_devices()
    assert len(expected) > 20
    assert set(margins.devices()) == expected
    printed = {word for line in margins.deck().splitlines() if line.startswith("print ") for word in line.split()[1:]}
    assert set(margins.figure_names()) <= printed


def test_left_out_devices_are_devices_of_the_tile(monkeypatch):
    saturated = margins.saturated_names()
    assert len(saturated) == len(margins.devices()) - len(margins.LEFT_OUT)
    assert not {margins.margin_name(*pair) for pair in margins.LEFT_OUT} & set(saturated)
    monkeypatch.setattr(margins, "LEFT_OUT", margins.LEFT_OUT + (("start_inject", "mcopy"),))
    with pytest.raises(ValueError, match="mcopy"):
        margins.saturated_names()
