bias_tile datasheet
===================

``bias_tile`` is the bias and excitation tile of the lock-in impedance front end. It holds the current reference so far, and the distribution tree, the excitation driver and its load will join it. Unless a figure says otherwise, it comes from ``signoff run signoff/bias_tile.toml`` at commit 6253870, on the netlist that Magic extracted with R and C, and the corners are those of the specification.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - resistors and capacitors
   * - tt
     - tt
     - 1.2
     - typ
   * - slow
     - ss
     - 1.08
     - wcs
   * - fast
     - ff
     - 1.32
     - bcs

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``VDD``
     - supply
     - 1.08 V to 1.32 V
   * - ``VSS``
     - supply
     - ground and substrate
   * - ``isnk0``
     - output
     - cascoded NMOS sink, 9.13 uA at tt and 27 C, judged with its drain at 0.6 V

The pins are on Metal4 at the left end of the routing channel. The tile measures 123.8 um by 107.7 um (13,329 um2).

Reference
---------

A beta-multiplier sets the current. Its NMOS pair (``core_pair``) is 1:15 near weak inversion, with the diode ``ma`` (48 um2) and the degenerated device ``mb`` (720 um2), and its PMOS mirror (``core_mirror``) has its diode on the degenerated branch. Only the output side of each core mirror is cascoded: the PMOS device that feeds ``ma`` and the degenerated device ``mb`` each sit under a cascode, so the drain of ``mb`` stays near 0.40 V over the whole supply range. The diode devices carry no cascode, because near weak inversion the gate-source voltage of ``ma`` falls to about 0.15 V at the fast corner and 125 C, too little for a diode drain under a cascode.

The core resistor is one rppd unit of 0.5 um by 1 um in series with 32 rsil units of 0.5 um by 40 um, 18.85 kOhm as extracted at typical and 27 C. In weak inversion the current follows the thermal voltage over the resistance, so ``aalbiasprims.design.resistor_ratio`` splits the resistor for the least spread of T/R over -40 C, 27 C and 125 C and the three resistor corners, on units modelled as Magic extracts them (the model without its contact ends, and 15 Ohm per poly contact cut with no temperature coefficient). The spread grows with every rppd unit, from 1.41 with one to 1.66 with 14, because rsil's coefficient is close to that of the thermal voltage and its corners dominate, so the split takes the fewest rppd units that it allows.

.. list-table:: One unit as extracted, typical (``python -m aalbiasprims.design.resistor_ratio 19000 --rppd 0.5 1``)
   :header-rows: 1

   * - unit
     - -40 C (Ohm)
     - 27 C (Ohm)
     - 125 C (Ohm)
   * - rsil 0.5 um by 40 um
     - 457.3
     - 568.5
     - 733.6
   * - rppd 0.5 um by 1 um
     - 662.7
     - 659.8
     - 658.9

A PMOS copy of the core current and its cascode feed the moderate-inversion output diode (``output_sink``, 80 um2) through an NMOS cascode whose drain is the diode's gate, and ``isnk0`` is a cascoded 1:2 copy of it. The NMOS cascode bias ``vcn`` comes from two stacked diodes fed by a PMOS copy of the core, and the PMOS cascode bias ``vcp`` from a PMOS diode fed by a copy of the core's NMOS gate.

The start-up node is pulled up by a PMOS diode in series with a PMOS gated by ``vcn``, and pulled down by a copy of the core's NMOS gate. While the core and its cascode bias are off, the node rises and two injectors pull the core's PMOS gate and ``vcp`` low, which starts the core and both bias branches. Once the core runs, ``vcn`` throttles the pull-up to 0.12 uA at most and the start-up node sits under 8 mV, so the injectors are off (operating points of the tile's schematic at commit 6253870 at seven points, among them tt at 27 C and the fast corner at 125 C and 1.32 V, where the pull-up draws its most).

.. list-table:: Reference figures after extraction
   :header-rows: 1

   * - corner, temperature
     - ``dc.iref_ua`` (7 to 13)
     - ``line.iref_change_pct`` (at most 5)
     - drain of ``mb`` at 1.08 V / 1.32 V (V)
     - ``startup.t90_us`` (at most 2)
     - ``startup.iref_ua`` / ``held_iref_ua`` (7 to 13)
     - ``dc.itotal_ua``
   * - tt, -40 C
     - 8.690
     - 1.32
     - 0.397 / 0.407
     - 0.303
     - 8.690 / 8.690
     - 14.23
   * - tt, 27 C
     - 9.132
     - 0.93
     - 0.397 / 0.408
     - 0.013
     - 9.132 / 9.132
     - 14.95
   * - tt, 125 C
     - 9.853
     - 1.00
     - 0.400 / 0.413
     - 0
     - 9.853 / 9.853
     - 16.19
   * - slow, -40 C
     - 7.303
     - 2.07
     - 0.412 / 0.422
     - 0.547
     - 7.304 / 7.304
     - 11.92
   * - slow, 27 C
     - 7.773
     - 1.27
     - 0.408 / 0.420
     - 0.301
     - 7.773 / 7.773
     - 12.66
   * - slow, 125 C
     - 8.323
     - 0.96
     - 0.404 / 0.418
     - 0.173
     - 8.324 / 8.324
     - 13.56
   * - fast, -40 C
     - 10.34
     - 0.91
     - 0.385 / 0.394
     - 0.085
     - 10.35 / 10.35
     - 17.07
   * - fast, 27 C
     - 10.84
     - 0.74
     - 0.389 / 0.399
     - 0
     - 10.84 / 10.84
     - 17.92
   * - fast, 125 C
     - 12.14
     - 1.52
     - 0.402 / 0.416
     - 0
     - 12.14 / 12.14
     - 20.26

The least margin to a limit is at slow and -40 C, where ``isnk0`` is 7.303 uA, 4.3% above 7 uA. ``itotal_ua`` is the reference's own supply current for now, far under the 60 uA stretch row. ``startup`` ramps ``VDD`` from 0 V in 1 us and runs 12 us, and its second run starts at constant ``VDD`` with every core and cascode-bias node off. The crossing corners are in ``doc/crossings.rst``.

Supply rejection (``psrr.psrr_db``, the relative supply change over the relative change of ``isnk0``) is 26.8 dB at tt and 27 C, 25.0 dB at slow and 125 C and 28.3 dB at fast and -40 C at 1 kHz, and 6.7 dB, 6.0 dB and 7.5 dB at 1 MHz. At tt and 27 C the ``line`` change read the same way gives 26.66 dB against 26.77 dB from ``psrr``, which are two calculations of one slope.

Mismatch
--------

The sigma over mean of ``isnk0`` over 40 fixed-seed mismatch samples at tt (``mc.iref_ua``, row iref_mismatch, at most 1.5%) is 1.00%. Each stage is sized for its share of the mismatch budget. ``python -m aalbiasprims.design.reference`` takes gm/Id of every device and I R of the core (88.0 mV) from an operating point of the schematic at tt and 27 C. An offset between the pair's gates moves the current by 1 / (I R - 1 / (gm/Id)ma + 1 / (gm/Id)mb) of itself per volt, 13.0 /V here, and a ratio error of the core mirror acts as an offset of that error over (gm/Id)ma.

.. list-table:: Mismatch budget of the reference, one sigma of ``isnk0``
   :header-rows: 1

   * - stage
     - share (%)
     - predicted (%)
     - gm/Id (1/V)
     - area of the first device (um2)
     - area that the share needs (um2)
   * - core pair
     - 0.8
     - 0.76
     - 23.2
     - 48
     - 42.8
   * - core PMOS mirror
     - 0.5
     - 0.16
     - 9.0
     - 96
     - 10.0
   * - PMOS copy
     - 0.4
     - 0.29
     - 9.0
     - 96
     - 49.8
   * - NMOS diode and output
     - 0.6
     - 0.53
     - 9.8
     - 80
     - 62.3
   * - sum in quadrature
     - 1.19
     - 0.98
     -
     -
     -

The predicted 0.98% and the 1.00% of the ``mc`` bench are two calculations of one figure. A 40-sample sigma scatters by about 11%.

Schematic before layout
-----------------------

Each bench ran first on the schematic at the slow corner, -40 C and 1.08 V, with ``signoff sim signoff/bias_tile.toml dc line startup psrr --schematic --corner slow --at temp=-40`` at commit 6253870: ``iref_ua`` 7.623, ``iref_change_pct`` 2.08, the drain of ``mb`` at 0.414 V and 0.425 V, ``t90_us`` 0.594, ``held_iref_ua`` 7.623, ``itotal_ua`` 12.44 and ``psrr_db`` 17.6. Extraction lowers the current by 1.7% to 5.5%, most of it through the 15 Ohm that Magic's contact cut adds at each end of every rsil unit, which makes one unit 2.2% higher at 27 C and 3.6% higher at -40 C than on the schematic.
