# aalbiasprims

aalbiasprims is a Python library of typed layout primitives for the IHP SG13G2 process, and the bias and excitation tile for lock-in impedance front ends that is built from them. Each primitive is a frozen dataclass of device sizes, finger counts and matching style, checked when it is made. One call writes three views of a cell: a SPICE subcircuit, a GDS drawn with klayout.db and a LEF macro. Every device is sg13_lv_nmos, sg13_lv_pmos, rppd or rsil at 1.2 V, and later also cap_cmim.

## Commands

| command | does |
|---|---|
| `make views` | writes `build/spice`, `build/gds` and `build/lef` for every cell in `aalbiasprims/cells.py` and for the tile in `aalbiasprims/tile.py` |
| `make test` | runs pytest and `signoff run signoff/bias_tile.toml` side by side, and prints each one's output whole when it ends |
| `make library` | merges the cells into `build/aalbiasprims.gds`, `.lef` and `.spice` |

`.ci/run` installs the Python packages (`pip install ".[test]"`), then calls `make test` and prints `signoff/pending`.

## Tools

The kit must be in `$PDK_ROOT/ihp-sg13g2`. The flow needs Python 3.10 or newer with klayout, numpy, sympy and pytest, ngspice, KLayout, Magic and Netgen, and the sign-off command `signoff`, which judges DRC, LVS, extraction, LEF, the committed views and the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not built or not met yet.

## Primitives

| primitive | draws |
|---|---|
| `DeviceArray` | MOS fingers of several devices in rows, in the `common_centroid`, `interdigitated` or `row` pattern, each unit in a diffusion island that ends in dummies, closed by a guard ring |
| `Mirror` | a simple current mirror on a `DeviceArray` |
| `DifferentialPair` | two devices on a common source, in common centroid on a `DeviceArray` with both in every row |
| `CascodeMirror` | an NMOS or PMOS mirror with a cascode over every branch, the mirror devices and the cascodes each on a matched array of its own, with or without a wide-swing diode branch |
| `ResistorArray` | rppd or rsil units of the kit's PCells in one row with a dummy unit at each end, wired in series or in parallel, in a ptap ring |
| `GuardRing` | a closed, contacted ptap or ntap ring with Metal1 over it |

A unit is two fingers around a shared drain. Every unit of a matched array sits in a diffusion island of one or two units, which ends on both sides in a dummy finger at the array's pitch. Each device of a group then takes the same set of diffusion lengths to its islands' ends (SA and SB) per unit, and every finger has a poly neighbour on both sides at the same spacing. Two units share an island only where their sources are one net, and the two then mirror each other. The dummies' gates are tied to the rail by a Metal1 bus under each row, and their diffusion takes the island's source net. The SPICE view lists them as `XMdummy` (on the rail) or `XMdummy_NET`, and the dummy resistor units as `XRdummy` lines on the rail. Each gate net of a row has a Metal1 bus of its own above the row. Where a row holds several, the buses are stacked in the order of their nets' first gates from the left, the first lowest, and a gate's poly runs up under the lower buses to its own, where it is contacted.

Each array is closed by a guard ring of its own, ptap for NMOS and resistors and ntap in its NWell for PMOS. Ports are Metal3 trunks beside the array, labelled on 30/25 over a pin shape on 30/2. Every tie of a bus, track or ring to a trunk has two cuts in each via layer. The rings are plain contacted Activ in pSD or in NWell, with no substrate marker or label. Both LVS engines then read a ring as a wire to its rail and extract no tap device, so the netlists carry no ptap1 or ntap1.

A `DifferentialPair` is one `DeviceArray` in the `common_centroid` pattern, with both devices in every row and the grid point-symmetric, so the unit count of each device must be even. Units on the common source share an island in twos, one of each device, so both devices take the same diffusion lengths, and the dummies take the common source. Each device is named after its gate, and the cell's ports are the array's. A drain may be the other rail, such as the `VSS` dump of a PMOS switch, which then has a trunk like any other net.

A `CascodeMirror` is a cell of two `DeviceArray` cells, `NAME_cascode` and `NAME_mirror`, each a matched group in a ring of its own. The cascodes of different branches have different drains, so every cascode unit is an island. The mirror array is turned about a vertical axis and placed 2 um to the right of the cascode array, so that the two channels of trunks face each other, and a Metal4 strap with a Via3 pair at each end joins every net that both arrays hold. Every trunk runs the cell's full height. The node between a branch's mirror device and its cascode is `BRANCH_m`, the diode branch is `diode`, and the cell's ports are the input, the cascode gate, the outputs and the rail, in that order. With a diode branch, the diode's cascode drain is the input and holds the mirror gate, which sets the mirror drains one cascode gate-source voltage below the cascode gate (the wide-swing connection).

## Tile

`bias_tile` holds the beta-multiplier current reference, the distribution tree and the excitation driver. Its cells sit in tiers above and below one routing channel, the reference and the distribution tree in a west section and the driver's switches, unit sources and clock buffers in an east section 5 um to its right. Each cell's Metal3 trunks run straight on to the channel, where a Via3 pair joins each to a Metal4 track of its net. A net that only one section reaches shares its track's height with one of the other section. `VDD`, `VSS`, `isnk0` to `isnk3`, `isrc0` and `isrc1` are the tile's pins on Metal4 at the channel's left end, and the clocks and `exc` at its right end. The supply tracks are 2 um wide, and the east section has a `VDD` and a `VSS` track of its own that meet the west's only at the pins, joined by a Metal3 strap along the left edge, so that the clock buffers' current never flows along the reference's supply. The placement keeps the trunks of different nets apart, those that run side by side at least the wide-line space (M3.e, 0.24 um beside a line wider than 0.39 um) apart, as the trunks are 0.61 um wide. The router refuses any Metal3 or Metal4 of two nets closer than the spacing rule, or closer than a wide-line space rule (Mn.e, Mn.f) beside a line of the other net wider than that rule's width over a run longer than its run. It also refuses, naming each wire, a clock, switch-gate or `exc` wire that comes within 5 um of a wire of `gp`, `vcp`, `vcn`, `na`, `go` or an output without a `VSS` track between them, and a clock trunk over another cell. The tile's SPICE view is written from the same table of instances and nets, so LVS of the tile checks the routing. The design and its figures are in `doc/datasheet.rst`.

| cell | contents |
|---|---|
| `core_pair` | NMOS pair 1:15 near weak inversion, common centroid, an island for each unit |
| `core_mirror` | PMOS mirror of the core with its diode on the degenerated branch and the copy into the output |
| `core_pcascode`, `core_ncascode` | cascodes of the core mirror's output and its copy, and of the degenerated device |
| `dist_sink` | cascode mirror of the moderate-inversion diode into `isnk0` to `isnk3`, 1:2 |
| `dist_source` | cascode mirror of the core's PMOS gate into `isrc0` and `isrc1` |
| `bias_n`, `bias_p` | cascode bias (two stacked NMOS diodes for `vcn`, a PMOS diode for `vcp`) and the start-up pull-up, a PMOS diode in series with a switch gated by `go` |
| `start_sense`, `start_inject` | start-up sense and injectors, and the sink of the `vcp` branch |
| `core_rppd`, `core_rsil` | the core resistor, one rppd unit in series with 32 rsil units |
| `drv_source` | cascode mirror of the driver's unit sources, 10, 14 and 10 units for the cells `m45`, `0` and `p45` and 8 for the `gd` diode, interleaved in common centroid |
| `drv_nbias`, `drv_ncascode` | copies of the distribution diode: a cascoded one into the `gd` diode, and a plain one that sinks the `vcd` diode |
| `drv_pbias` | the PMOS diode that sets the driver's cascode gate `vcd` |
| `drv_switch_m45`, `drv_switch_0`, `drv_switch_p45` | PMOS switch pairs from each cell's tail `t_P` to `exc` and to `VSS`, 0.3 um of finger width for each unit of weight |
| `drv_buffer_p`, `drv_buffer_n` | the PMOS and NMOS halves of the twelve clock inverters, a chain of two a row, the second skewed so that the switch gates cross low |
| `sink_mirror`, `source_mirror` | library examples of plain mirrors, not in the tile |

## Benches

The benches are plain ngspice decks in `benches/`, fed from `{vdd}`, that `signoff` runs on the extracted tile at every corner of the specification. `signoff sim signoff/bias_tile.toml BENCH --schematic` runs one on the schematic while designing.

| bench | analysis | figures |
|---|---|---|
| `dc` | .op with the sinks at 0.6 V and the sources at 0.6 V below `VDD` | `iref_ua` (`isnk0`), `isnk1_ua` to `isnk3_ua`, `isrc0_ua`, `isrc1_ua`, `itotal_ua` |
| `line` | .dc of `VDD` from 1.08 V to 1.32 V | `iref_change_pct`, and the degenerated device's drain at both ends |
| `startup` | three ngspice runs by `benches/startup.py`: a 1 us supply ramp over 12 us, a run at constant `VDD` from a held-off core, cascode bias and start-up circuit, and a dip of `VDD` to 0 V for 5 us with 10 ns edges from the running tile | `t90_us`, `iref_ua`, `held_iref_ua`, `held_t90_us` (from the start of the held run), `recover_us` (from the end of the dip's return edge), and each run's greatest `isnk0` (`ramp_peak_ua`, `held_peak_ua`, `dip_peak_ua`) |
| `temp` | .dc of the temperature from -40 C to 125 C in 5 C steps | `iref_min_ua`, `iref_max_ua`, `tc_ppm` (box coefficient over the current at 27 C), and `iref_m40_ua`, `iref_27_ua`, `iref_125_ua` |
| `loop` | .tran at constant `VDD` of a 0.25 uA step drawn out of `gp`, by `benches/loop.py` | `overshoot_pct` of `isnk0`, `step_gain` |
| `psrr` | .ac on `VDD` | `psrr_db` at 1 kHz, and at 1 MHz |
| `mc` | .op with mismatch and every output at 0.6 V, 40 fixed seeds | `iref_ua`, `mismatch_pct` (`isnk0` against `isnk1`), `src_mismatch_pct` (`isrc0` against `isrc1`) |
| `zout` | .ac at 1 kHz on `isnk0` at 0.6 V and on `isrc0` at 0.6 V below `VDD`, and a .dc sweep of each away from that point | `rout_mohm`, `src_rout_mohm`, and `compliance_v`, `src_compliance_v`, the output voltage at which the current is 1% below its value there |
| `phase` | nine 2 MHz transients by `benches/phase.py`, at every corner of `signoff/bias_tile.limits.toml` and at -40 C, 27 C and 125 C, two at a time, which signoff runs at tt only. It fails unless all nine complete the window of one period after one period of settling | `spread_deg` of the phase of the fundamental of `exc` against `ph_0`, and each run's `phase_deg` in its own log |
| `headroom` | the same 2 MHz transient, writing the tail `t_P` and the source-to-cascode node `xdrv_source.t_P_m` of each driver cell | `source_P_margin_mv` and `cascode_P_margin_mv`, the least source-drain voltage of the cell's unit source and cascode over the window less its saturation limit, and `least_margin_mv` |
| `fft` | .tran at 2 MHz that reads ports only, with `exc` into 20 kOhm of rppd and 4 pF of cap_cmim drawn in the deck, ngspice's FFT of two periods after one, and `benches/fft.py`, a DFT that is exact between the raw time points and refuses a window of other than whole periods | `hd3_dbc`, `hd5_dbc`, `hd3_dft_dbc`, `hd5_dft_dbc`, `ripple_dbc` (fundamental below DC, the worse of `ripple_isnk0_dbc` and `ripple_isrc0_dbc`), `spike_ua` (`isrc0` from its mean), `phase_deg` (`exc` against `ph_0`, positive when leading) |
| `fft10` | the same at 10 MHz, two periods after three, with `benches/fft.py --frequency 10e6 --periods 2` | the same |

The saturation limits of `headroom` are a table in `aalbiasprims/design/headroom.py`, the greatest vdss of the driver's unit sources and cascodes that the `margins` bench reads on the schematic at the crossing corners, and rows of the project's own configuration hold each margin at 0 mV or more. The bench `margins`, vds minus vdss of every device at the operating point and the least of them, runs on the schematic from `signoff/bias_tile_schematic.toml` and not in `signoff run`. So does `loop_tian` (`benches/loop_tian.py`), the return ratio of the core's loop by two injections at the drain of the core's NMOS cascode, which a bench can cut only in the hierarchical schematic, printing `loop_gain_db` and `loop_phase_deg` at 10 Hz and `loop_margin_db`, the least distance of the loop gain below 0 dB up to 1 GHz.

## Design scripts

| script | does |
|---|---|
| `python -m aalbiasprims.design.resistor_ratio OHMS` | simulates one rppd and one rsil unit as extracted at -40 C, 27 C and 125 C and the three resistor corners, and splits a resistor for the least spread of T/R |
| `python -m aalbiasprims.design.reference` | the mismatch budget of the reference, each stage's sigma at its sizes and the area that its share needs |
| `python -m aalbiasprims.design.distribution` | three sigma of each pair of distribution outputs at its largest gm/Id over the corners, the area for 2.5%, and the `isnk0` area that the reference's share for the NMOS diode and output needs |
| `python -m aalbiasprims.design.margins --deck` | prints the deck of the `margins` bench, committed as `benches/margins.sp`, from the tile's arrays |
| `python -m aalbiasprims.design.weights [--budget N]` | derives with sympy the driver's weights 1 : sqrt(2) : 1, which null the third and fifth harmonics, and chooses the symmetric unit counts within N units (17 by default) whose worse residual of HD3 and HD5 is least |

## Own checks

Run as `python -m aalbiasprims.checks NAME GDS... [--netlist FILE]`, and on every cell in pytest. Each check takes the matched groups that it expects from the cell's SPICE view (`build/spice/CELL.spice` beside `build/gds/CELL.gds`, or `--netlist`), where a group is two or more devices of one model on one gate net, or the units of a resistor array, and a device whose drain and source are one net is a dummy. Devices of one model on two or more gates whose lines give them one source net other than their bulk are a differential pair, named `pair SOURCE` (as in `pmos group pair t_0`). The halves of inverters, whose sources are on their bulk, make no group. A group that the layout lacks fails.

| check | holds |
|---|---|
| `lef_pins` | every LEF pin equals a GDS label in name, layer and box, and the reverse, and the cell has pins |
| `centroids` | the gate centroids of the devices of each MOS group lie less than 2.5 nm (half the 5 nm grid) apart in x and in y, each device has the netlist's finger count, and every row starts and ends with a dummy |
| `surroundings` | each device of a MOS group has the same SA and SB pairs per unit as the others, and every finger of a group has a gate on both sides at one common spacing |
| `end_dummies` | every row and every diffusion island of a MOS array, and every row of a resistor array, starts and ends with a dummy whose space to its neighbour is the row's most common gate or body space, and the layout holds as many dummy fingers per diffusion net and dummy units per model as the netlist |
| `guard_rings` | each group lies alone in the hole of exactly one closed tap ring of its kind, contacted under Metal1 along all four sides with no gap over 1 um between contacts, and tied by metal to a label of the group's bulk net, and no active device lies outside a ring |
| `klayout_lvs` | the kit's KLayout LVS matches the cell against its netlist |
| `wide_space` | on each of Metal1 to Metal4 of the flattened layout, no line comes closer to a line wider than a wide-line rule's width (M1.e, M1.f, Mn.e, Mn.f from the kit's tech file) than that rule's space over a run longer than its run, every port of the top cell's subckt is labelled in the top cell on metal, and the layout holds a line wider than one of the widths |
| `trunk_ties` | every tie of a bus, track, ring or strap to a labelled Metal3 trunk has two cuts or more in each via layer, counted in the flattened layout with the cuts of one tie being those on one metal polygon that lie no further apart than the via spacing rule, every trunk has a tie, and every port of a subckt is labelled in the cell of its name |

`centroids` and `surroundings` pass a cell whose netlist holds no matched MOS group (`bias_n`, `bias_p`, `core_ncascode` and the resistor arrays) with one note that names the netlist, printed as `NAME: note TEXT` before `NAME: pass`, so pytest runs them on every cell. `end_dummies`, `trunk_ties` and `wide_space` also run on `bias_tile`. Devices of no matched group (`bias_n`, `bias_p`, `core_ncascode`) must lie in a ring's hole, and that ring is held to the same sides and tie as a group's. The kit's deck flattens a layout and reads every label as a top-level port, so `klayout_lvs` checks a copy of a hierarchical layout without the labels below its top cell.

`signoff` runs LVS with Magic and Netgen. The kit's KLayout LVS, which the requirements name, is run by `klayout_lvs` as a stand-in, and that gap stays open as a `tool:` row in `signoff/pending`. `signoff`'s drc runs the kit's KLayout deck, whose checks of the wide-line space rules (M1.e, M1.f and Mn.e, Mn.f) are separation checks of a layer against its own wide part, which KLayout runs shielded. Where both lines are wider than the rule's width, each line's own edge lies between the two lines and shields the other, so the checks find no such pair. Two Metal3 lines 0.61 um wide and 0.21 um apart over 20 um pass the `metaln` table of the kit's `run_drc.py` under KLayout 0.30.8, while a 0.61 um line beside a 0.2 um line at the same space fails it as M3.e. Both are drawn by `wide_lines.draw` of `tests/cases/wide_lines.py`, with `width=610, gap=210, length=20000` and with `other_width=610` added. `wide_space` checks those rules unshielded on every cell and the tile in pytest, and that gap stays open as a `tool:` row in `signoff/pending`. Netgen merges the series units of a resistor array and compares no resistor sizes, so a wrong unit count passes `signoff`'s lvs and is caught by `klayout_lvs`, which compares the merged length.
