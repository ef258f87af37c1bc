# aalbiasprims

aalbiasprims is a Python library of typed layout primitives for the IHP SG13G2 process, and the bias and excitation tile for lock-in impedance front ends that is built from them. Each primitive is a frozen dataclass of device sizes, finger counts and matching style, checked when it is made. One call writes three views of a cell: a SPICE subcircuit, a GDS drawn with klayout.db and a LEF macro. Every device is sg13_lv_nmos or sg13_lv_pmos at 1.2 V, and later also rppd, rsil and cap_cmim.

## Commands

| command | does |
|---|---|
| `make views` | writes `build/spice`, `build/gds` and `build/lef` for every cell in `aalbiasprims/cells.py` |
| `make test` | runs pytest, then `signoff run signoff/bias_tile.toml` |
| `make library` | merges the cells into `build/aalbiasprims.gds`, `.lef` and `.spice` |

`.ci/run` installs the Python packages (`pip install ".[test]"`), then calls `make test` and prints `signoff/pending`.

## Tools

The kit must be in `$PDK_ROOT/ihp-sg13g2`. The flow needs Python 3.10 or newer with klayout, numpy, sympy and pytest, ngspice, KLayout, Magic and Netgen, and the sign-off command `signoff`, which judges DRC, LVS, extraction, LEF, the committed views and the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not built or not met yet.

## Cells

| cell | primitive | contents |
|---|---|---|
| `core_pair` | `DeviceArray` | NMOS 1:4 pair of the beta-multiplier, common centroid, an island for each unit because the two sources differ |
| `sink_mirror` | `Mirror` | NMOS diode of 1 unit and four outputs of 2 units, 3 by 3 common centroid, an island for each unit |
| `source_mirror` | `Mirror` | PMOS diode and two outputs of 2 units each, 3 rows of 2 units in common centroid, one island to a row |

A unit is two fingers around a shared drain. Every unit of a matched array sits in a diffusion island of one or two units, which ends on both sides in a dummy finger at the array's pitch. Each device of a group then takes the same set of diffusion lengths to its islands' ends (SA and SB) per unit, and every finger has a poly neighbour on both sides at the same spacing. Two units share an island only where their sources are one net, and the two then mirror each other. The dummies' gates are tied to the rail by a Metal1 bus under each row, and their diffusion takes the island's source net. The SPICE view lists them as `XMdummy` (on the rail) or `XMdummy_NET`.

Each array is closed by a guard ring of its own, ptap for NMOS and ntap in its NWell for PMOS. Ports are Metal3 trunks beside the array, labelled on 30/25 over a pin shape on 30/2. Every tie of a bus, track or ring to a trunk has two cuts in each via layer.

The rings are plain contacted Activ in pSD or in NWell, with no substrate marker or label. Both LVS engines then read a ring as a wire to its rail and extract no tap device, so the netlists carry no ptap1 or ntap1, and a ptap1 line would make the kit's KLayout LVS fail.

## Own checks

Run as `python -m aalbiasprims.checks NAME GDS... [--netlist FILE]`, and on every cell in pytest. Each check takes the matched groups that it expects from the cell's SPICE view (`build/spice/CELL.spice` beside `build/gds/CELL.gds`, or `--netlist`), where a group is two or more devices of one model on one gate net, and a device whose drain and source are one net is a dummy. A group that the layout lacks fails.

| check | holds |
|---|---|
| `lef_pins` | every LEF pin equals a GDS label in name, layer and box, and the reverse, and the cell has pins |
| `centroids` | the gate centroids of the devices of each group lie less than 2.5 nm (half the 5 nm grid) apart in x and in y, each device has the netlist's finger count, and every row starts and ends with a dummy |
| `surroundings` | each device of a group has the same SA and SB pairs per unit as the others, and every finger of a group has a gate on both sides at one common spacing |
| `guard_rings` | each group lies alone in the hole of exactly one closed tap ring of its kind, contacted under Metal1 along all four sides with no gap over 1 um between contacts, and tied by metal to a label of the group's bulk net, and no active MOS lies outside a ring |
| `klayout_lvs` | the kit's KLayout LVS matches the cell against its netlist |

`signoff` runs LVS with Magic and Netgen. The kit's KLayout LVS, which the requirements name, is run by `klayout_lvs` as a stand-in, and that gap stays open as a `tool:` row in `signoff/pending`.
