import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aalbiasprims import cells
from aalbiasprims.checks import run
from aalbiasprims.primitives.device_array import pitches
from aalbiasprims.tile import CHANNEL_MARGIN, NOISE_SPACE, Instance, Tile, bias_tile
from aalbiasprims.views import write_views

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    write_views(bias_tile, folder)
    return folder


def test_tile_netlist_holds_each_cell_once_and_its_ports_in_order(build):
    text = (build / "spice" / "bias_tile.spice").read_text()
    subckts = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subckts[-1] == "bias_tile"
    names = {instance.cell.name for instance in bias_tile.instances}
    names |= {array.name for instance in bias_tile.instances for array in getattr(instance.cell, "arrays", ())}
    assert sorted(subckts[:-1]) == sorted(names)
    assert (".subckt bias_tile VDD VSS isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 ph_m45 ph_0 ph_p45 ph_m45_b ph_0_b ph_p45_b "
            "exc\n") in text
    assert "Xcore_rsil rm VSS VSS core_rsil" in text


@pytest.mark.parametrize("check", ["lef_pins", "klayout_lvs"])
def test_own_checks_pass_on_the_tile(build, check):
    assert run(check, [build / "gds" / "bias_tile.gds"]) == []


def two_nets(gap, widths=(390, 390), run=5000):
    """A line of gp and one of vcp to its right, gap apart, side by side over run."""
    first, second = widths
    return {"gp": [(0, 0, first, 5000)], "vcp": [(first + gap, 5000 - run, first + gap + second, 10000 - run)]}


@pytest.mark.parametrize("layer", ["Metal3", "Metal4"])
@pytest.mark.parametrize("gap, fails", [(0, True), (205, True), (210, False)])
def test_two_nets_must_keep_the_spacing_rule(layer, gap, fails):
    if fails:
        with pytest.raises(ValueError, match=f"nets gp and vcp: {layer} closer than 210 nm at"):
            bias_tile._check_spacing(two_nets(gap), layer)
    else:
        bias_tile._check_spacing(two_nets(gap), layer)


@pytest.mark.parametrize("layer", ["Metal3", "Metal4"])
@pytest.mark.parametrize("widths, wide", [((610, 390), "gp"), ((390, 610), "vcp"), ((610, 610), None)])
@pytest.mark.parametrize("gap, fails", [(235, True), (240, False)])
def test_two_nets_keep_the_wide_line_space_beside_either_wide_line(layer, widths, wide, gap, fails):
    if fails:
        number = layer[-1]
        wide = f"of {wide} " if wide else "of (gp|vcp) "
        with pytest.raises(ValueError, match=f"closer than 240 nm beside a line {wide}wider than 390 nm over more "
                                             f"than 1000 nm \\(M{number}.e\\)"):
            bias_tile._check_spacing(two_nets(gap, widths), layer)
    else:
        bias_tile._check_spacing(two_nets(gap, widths), layer)


@pytest.mark.parametrize("widths, run, fails", [((395, 390), 5000, True), ((390, 390), 5000, False),
                                                ((610, 610), 1005, True), ((610, 610), 1000, False)])
def test_the_wide_line_space_takes_a_line_wider_than_its_width_over_more_than_its_run(widths, run, fails):
    if fails:
        with pytest.raises(ValueError, match="M3.e"):
            bias_tile._check_spacing(two_nets(210, widths, run), "Metal3")
    else:
        bias_tile._check_spacing(two_nets(210, widths, run), "Metal3")


def test_trunks_placed_at_the_plain_space_are_refused(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "aalbiasprims", copy / "aalbiasprims")
    with open(ROOT / "tests/faults/trunk_plain_space.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=patch, check=True)
    command = [sys.executable, "-c", "import aalbiasprims.tile"]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True,
                            env={**__import__("os").environ, "PYTHONPATH": str(copy)})
    assert result.returncode == 1 and "(M3.e)" in result.stderr, result.stderr[-2000:]


def test_tile_refuses_a_cell_placed_twice():
    with pytest.raises(ValueError, match="placed twice"):
        Tile("twice", ("VDD", "VSS"), below=((Instance(cells.bias_n), Instance(cells.bias_n)),), above=())


def test_shorted_core_resistor_fails_klayout_lvs(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "aalbiasprims", copy / "aalbiasprims")
    with open(ROOT / "tests/faults/reference_resistor_shorted.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=patch, check=True)
    environment = {"PYTHONPATH": str(copy)}
    command = [sys.executable, "-m", "aalbiasprims.views", "--build", str(copy / "build"), "core_rsil"]
    subprocess.run(command, cwd=copy, check=True, env={**__import__("os").environ, **environment})
    failures = run("klayout_lvs", [copy / "build" / "gds" / "core_rsil.gds"])
    assert failures and "netlists don't match" in failures[0]


QUIET = ("isrc0", "isrc1", "gp", "vcp")
CLOCK = Instance(cells.bias_n, (("vcn", "ph_0"), ("xb", "bx_0")))


def clocked(below, above=(), east_ports=(), east_below=()):
    return Tile("clocked", ("VDD", "VSS", "isrc0", "isrc1", "ph_0"), below=below, above=above,
                east_below=east_below, east_ports=east_ports, noisy=("ph_0", "bx_0"), quiet=QUIET)


def test_a_clock_track_beside_an_output_is_named():
    with pytest.raises(ValueError, match="track of ph_0 comes within 5000 nm of the track of isrc0"):
        clocked(((Instance(cells.dist_source), CLOCK),))


def test_a_clock_pinned_at_the_east_end_stays_clear_of_the_outputs():
    tile = clocked(((Instance(cells.dist_source), CLOCK),), east_ports=("ph_0",))
    pins = {pin.name: pin.box for pin in tile.routing.pins}
    assert pins["ph_0"][2] > pins["isrc0"][2]


def test_a_clock_across_the_channel_from_an_output_passes_with_vss_between():
    tile = clocked(((Instance(cells.dist_source),),), ((CLOCK,),))
    order = tile.track_order()
    assert order.index("isrc1") < order.index("VSS") < order.index("ph_0")


def test_a_clock_trunk_over_another_cell_is_named():
    with pytest.raises(ValueError, match="trunk of ph_0 from Xbias_n runs over Xdist_source"):
        clocked(((Instance(cells.dist_source),), (CLOCK,)), east_ports=("ph_0",))


@pytest.mark.parametrize("gap, fails", [(4999, True), (5000, False)])
def test_a_noisy_track_keeps_its_distance_from_a_quiet_one(gap, fails):
    tile = clocked(((Instance(cells.dist_source), CLOCK),), east_ports=("ph_0",))
    tracks = {"ph_0": (0, 0, 10000, 440), "isrc0": (0, 440 + gap, 10000, 880 + gap)}
    if fails:
        with pytest.raises(ValueError, match="track of ph_0 comes within"):
            tile._check_noise([], tracks)
    else:
        tile._check_noise([], tracks)


@pytest.mark.parametrize("order", [("ph_0", "isrc0"), ("isrc0", "ph_0")])
def test_a_vss_track_between_screens_either_order(order):
    tile = clocked(((Instance(cells.dist_source), CLOCK),), east_ports=("ph_0",))
    rows = dict(zip(order, ((0, 0, 10000, 440), (0, 3440, 10000, 3880))))
    tile._check_noise([], {**rows, "VSS": (0, 1000, 10000, 3000)})
    with pytest.raises(ValueError, match="no VSS track between"):
        tile._check_noise([], {**rows, "VSS": (2000, 1000, 10000, 3000)})


def test_nets_of_the_east_section_share_heights_with_those_of_the_west():
    tile = clocked(((Instance(cells.dist_source),),), east_ports=("ph_0",), east_below=((CLOCK,),))
    heights = tile.track_y()
    assert heights["bx_0"] < max(heights[net] for net in ("isrc0", "isrc1", "gp", "vcp"))
    space = tile.track_pitch() - pitches().trunk_width
    stacked = sum(tile.track_width(net) + space for net in tile.nets) + 2 * CHANNEL_MARGIN
    assert tile.channel_height() <= stacked - 2 * (tile.track_width("bx_0") + space)
    west = tile.placement["Xdist_source"][0] + tile.size(cells.dist_source)[0]
    assert tile.placement["Xbias_n"][0] >= west + NOISE_SPACE


def test_a_star_supply_has_a_track_for_each_section_joined_at_its_pin():
    tile = Tile("star", ("VDD", "VSS", "isrc0", "isrc1", "ph_0"),
                below=((Instance(cells.dist_source), Instance(cells.core_ncascode)),),
                above=(), east_below=((CLOCK,),), east_ports=("ph_0",), star=("VSS",),
                noisy=("ph_0", "bx_0"), quiet=QUIET)
    assert tile.track(CLOCK, "VSS") == "VSS/east" and tile.track(Instance(cells.dist_source), "VDD") == "VDD"
    heights = tile.track_y()
    low, high = sorted((heights["VSS"], heights["VSS/east"]))
    assert low < high
    left = min(x for x, _ in tile.placement.values())
    straps = [box for box in tile.routing.shapes["Metal3"] if box[0] == left and box[1] < low and box[3] > high]
    assert len(straps) == 1
    pins = [pin for pin in tile.routing.pins if pin.name == "VSS"]
    assert len(pins) == 1 and pins[0].box[1] < heights["VSS"] < pins[0].box[3]


def test_the_driver_draws_its_supply_on_tracks_of_its_own():
    driver = next(instance for instance in bias_tile.instances if instance.cell is cells.drv_buffer_n)
    assert bias_tile.track(driver, "VSS") == "VSS/east"
    reference = next(instance for instance in bias_tile.instances if instance.cell is cells.core_pair)
    assert bias_tile.track(reference, "VSS") == "VSS"
