PATTERNS = ("common_centroid", "interdigitated", "row")
MATCHED = ("common_centroid", "interdigitated")


def place(pattern, counts, rows=1):
    if pattern == "common_centroid":
        return common_centroid(counts, rows)
    if pattern == "interdigitated":
        if rows != 1:
            raise ValueError("rows: the interdigitated pattern is one row")
        return common_centroid(counts, 1)
    if pattern == "row":
        return in_rows(counts, rows)
    raise ValueError(f"pattern: {pattern!r} is not one of {', '.join(PATTERNS)}")


def columns(counts, rows):
    total = sum(counts)
    if total % rows:
        raise ValueError(f"rows: {total} units do not fill {rows} rows")
    return total // rows


def in_rows(counts, rows):
    width = columns(counts, rows)
    order = [index for index, count in enumerate(counts) for _ in range(count)]
    return [order[row * width:(row + 1) * width] for row in range(rows)]


def common_centroid(counts, rows):
    """Point-symmetric grid: every unit has a twin of its device mirrored through the centre."""
    width = columns(counts, rows)
    total = sum(counts)
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > total % 2:
        raise ValueError("devices: a common centroid takes one device with an odd unit count, "
                         "and only on an odd number of places")
    grid = [[None] * width for _ in range(rows)]
    for place_number, index in enumerate(spread([count // 2 for count in counts])):
        row, column = divmod(place_number, width)
        grid[row][column] = index
        grid[rows - 1 - row][width - 1 - column] = index
    if odd:
        grid[rows // 2][width // 2] = odd[0]
    return grid


def spread(pairs):
    """Interleave the pair counts of the devices, most remaining first, ties by order."""
    remaining = list(pairs)
    order = []
    last = None
    while any(remaining):
        choices = [index for index, count in enumerate(remaining) if count]
        choices.sort(key=lambda index: (-remaining[index], index == last, index))
        pick = choices[0]
        order.append(pick)
        remaining[pick] -= 1
        last = pick
    return order
