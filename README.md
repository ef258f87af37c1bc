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
| `sink_mirror` | `Mirror` | NMOS diode of 1 unit and four outputs of 2 units, 3 by 3 common centroid |
| `source_mirror` | `Mirror` | PMOS diode and two outputs of 2 units each, 2 by 3 common centroid |

Each array is closed by a guard ring of its own, ptap for NMOS and ntap in its NWell for PMOS. Ports are Metal3 trunks beside the array, labelled on 30/25 over a pin shape on 30/2.

## Own checks

Run as `python -m aalbiasprims.checks NAME GDS...`, and on every cell in pytest.

| check | holds |
|---|---|
| `lef_pins` | every LEF pin equals a GDS label in name, layer and box, and the reverse |
| `centroids` | the gate centroids of the devices of each matched group coincide on the 5 nm grid, and every row starts and ends with a dummy |
| `guard_rings` | each matched group lies alone in the hole of exactly one closed tap ring of its kind |
| `klayout_lvs` | the kit's KLayout LVS matches the cell against its netlist |

`signoff` runs LVS with Magic and Netgen. The kit's KLayout LVS, which the requirements name, is run by `klayout_lvs` as a stand-in, and that gap stays open as a `tool:` row in `signoff/pending`.
