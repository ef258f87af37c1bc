from cases import pins

from aalbiasprims.checks import run


def moved(net, step):
    metal, (x0, y0, x1, y1) = pins.PINS[net][0]
    return {**pins.PINS, net: [(metal, (x0 + step, y0, x1 + step, y1))]}


def test_exact_match_passes(tmp_path):
    gds = pins.draw(tmp_path)
    pins.lef(tmp_path)
    assert run("lef_pins", [gds]) == []


def test_explicit_lef_path(tmp_path):
    gds = pins.draw(tmp_path)
    lef = pins.lef(tmp_path / "elsewhere")
    assert run("lef_pins", [gds, lef]) == []
    assert run("lef_pins", [gds]) != []


def test_box_one_unit_off_fails(tmp_path):
    gds = pins.draw(tmp_path)
    pins.lef(tmp_path, moved("in", 1))
    failures = run("lef_pins", [gds])
    assert len(failures) == 1 and "pin in:" in failures[0]


def test_pin_missing_in_lef_fails(tmp_path):
    gds = pins.draw(tmp_path)
    pins.lef(tmp_path, {net: shapes for net, shapes in pins.PINS.items() if net != "VSS"})
    assert any("VSS is not a pin in the LEF" in failure for failure in run("lef_pins", [gds]))


def test_label_missing_in_gds_fails(tmp_path):
    gds = pins.draw(tmp_path, {net: shapes for net, shapes in pins.PINS.items() if net != "in"})
    pins.lef(tmp_path)
    assert any("in has no label" in failure for failure in run("lef_pins", [gds]))


def test_second_shape_of_a_pin_counts(tmp_path):
    gds = pins.draw(tmp_path)
    pins.lef(tmp_path, {**pins.PINS, "out": pins.PINS["out"][:1]})
    assert any("pin out:" in failure for failure in run("lef_pins", [gds]))


def test_wrong_layer_fails(tmp_path):
    gds = pins.draw(tmp_path)
    _, box = pins.PINS["in"][0]
    pins.lef(tmp_path, {**pins.PINS, "in": [("Metal2", box)]})
    assert any("pin in:" in failure for failure in run("lef_pins", [gds]))


def test_missing_lef_fails(tmp_path):
    gds = pins.draw(tmp_path)
    assert any("not found" in failure for failure in run("lef_pins", [gds]))


def test_garbled_lef_fails(tmp_path):
    gds = pins.draw(tmp_path)
    pins.lef(tmp_path, pin_line="SOMETHING ELSE")
    assert any("cannot parse" in failure for failure in run("lef_pins", [gds]))


def test_missing_gds_fails(tmp_path):
    assert run("lef_pins", [tmp_path / "gds" / "pins.gds"]) != []


def test_cell_without_pins_fails(tmp_path):
    gds = pins.draw(tmp_path, {})
    pins.lef(tmp_path, {})
    failures = run("lef_pins", [gds])
    assert len(failures) == 1 and "has no pins" in failures[0]
