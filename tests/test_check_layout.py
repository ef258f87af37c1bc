import pytest
from cases import Sketch

from aalbiasprims.checks import run


@pytest.mark.parametrize("check", ["lef_pins", "centroids", "guard_rings", "surroundings", "klayout_lvs"])
def test_other_database_unit_fails(tmp_path, check):
    sketch = Sketch("fine")
    sketch.layout.dbu = 0.0005
    sketch.box("Metal1", 0, 0, 1000, 1000)
    failures = run(check, [sketch.write(tmp_path)])
    assert len(failures) == 1 and "database unit is 0.0005 um, expected 0.001 um" in failures[0]
