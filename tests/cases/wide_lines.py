from . import Sketch

LENGTH = 5000

# a third line, c, far from the two, a Metal3 trunk as the cells draw them
TRUNK = (30000, 0, 30610, LENGTH)


def draw(folder, metal="Metal3", width=610, gap=240, run=None, length=LENGTH, other_width=None, wide_right=False,
         label=True, trunk=True, name="lines"):
    """Two lines of one metal side by side, a and b, each labelled as a port, a of the given width and b
    of other_width (the plain width of the metal when not given), with gap between them and b moved up so
    that they run side by side over run, the whole length when not given. With wide_right, b is the wide
    one, drawn right of a. With trunk, the port c is a Metal3 trunk far to the right."""
    narrow = 160 if metal == "Metal1" else 200
    widths = (width, other_width or narrow)
    if wide_right:
        widths = widths[::-1]
    sketch = Sketch(name)
    run = length if run is None else run
    left = (0, 0, widths[0], length)
    right = (widths[0] + gap, length - run, widths[0] + gap + widths[1], 2 * length - run)
    for net, box in zip(("a", "b"), (left, right)):
        sketch.box(metal, *box)
        if label:
            sketch.label(metal, net, *box)
    if trunk:
        sketch.box("Metal3", *TRUNK)
        sketch.label("Metal3", "c", *TRUNK)
    sketch.subckt(("a", "b", "c") if trunk else ("a", "b"))
    return sketch.write(folder)
