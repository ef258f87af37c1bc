import pytest

from aalbiasprims.primitives import patterns


def centroid(grid, device):
    places = [(row, column) for row, line in enumerate(grid) for column, index in enumerate(line) if index == device]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


@pytest.mark.parametrize("counts, rows", [((1, 4), 1), ((1, 2, 2, 2, 2), 3), ((2, 2, 2), 3), ((2, 2, 2), 2),
                                          ((4, 4), 2), ((3, 2, 2, 2), 3)])
def test_common_centroid_is_point_symmetric(counts, rows):
    grid = patterns.common_centroid(counts, rows)
    width = len(grid[0])
    assert all(len(line) == width for line in grid)
    for row in range(rows):
        for column in range(width):
            assert grid[row][column] == grid[rows - 1 - row][width - 1 - column]
    centre = ((rows - 1) / 2, (width - 1) / 2)
    for device, count in enumerate(counts):
        assert sum(line.count(device) for line in grid) == count
        assert centroid(grid, device) == pytest.approx(centre)


def test_single_odd_device_takes_the_centre():
    assert patterns.common_centroid((1, 4), 1) == [[1, 1, 0, 1, 1]]
    assert patterns.common_centroid((1, 2, 2, 2, 2), 3)[1][1] == 0


def test_spread_takes_the_larger_count_first_in_either_order():
    assert patterns.spread([2, 2]) == [0, 1, 0, 1]
    assert patterns.spread([3, 1]) == [0, 0, 1, 0]
    assert patterns.spread([1, 3]) == [1, 1, 0, 1]


def test_interdigitated_is_one_row():
    assert patterns.place("interdigitated", (2, 2)) == [[0, 1, 1, 0]]
    with pytest.raises(ValueError, match="rows"):
        patterns.place("interdigitated", (2, 2), 2)


def test_row_pattern_keeps_device_order():
    assert patterns.place("row", (2, 1, 3), 2) == [[0, 0, 1], [2, 2, 2]]


@pytest.mark.parametrize("pattern, counts, rows, field", [
    ("common_centroid", (1, 3), 1, "devices"),
    ("common_centroid", (2, 2, 2), 4, "rows"),
    ("row", (2, 1), 2, "rows"),
    ("spiral", (2, 2), 1, "pattern"),
])
def test_impossible_placements_are_refused(pattern, counts, rows, field):
    with pytest.raises(ValueError, match=field):
        patterns.place(pattern, counts, rows)
