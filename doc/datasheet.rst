bias_tile datasheet
===================

``bias_tile`` is the bias and excitation tile of the lock-in impedance front end. It holds the current reference so far, and the distribution tree, the excitation driver and its load will join it. Unless a figure says otherwise, it comes from ``signoff run signoff/bias_tile.toml`` at commit a1ed65f, on the netlist that Magic extracted with R and C, and the corners are those of the specification.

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
     - cascoded NMOS sink, 9.27 uA at tt and 27 C, judged with its drain at 0.6 V

The pins are on Metal4 at the left end of the routing channel, where ``VDD`` and ``VSS`` are 2 um wide. The tile measures 119.4 um by 113.9 um (13,594 um2).

Reference
---------

A beta-multiplier sets the current. Its NMOS pair (``core_pair``) is 1:15 near weak inversion, with the diode ``ma`` (48 um2) and the degenerated device ``mb`` (720 um2), and its PMOS mirror (``core_mirror``) has its diode on the degenerated branch. Only the output side of each core mirror is cascoded: the PMOS device that feeds ``ma`` and the degenerated device ``mb`` each sit under a cascode, so the drain of ``mb`` moves by 13 mV at most over the whole supply range. The diode devices carry no cascode, because near weak inversion the gate-source voltage of ``ma`` falls to about 0.15 V at the fast corner and 125 C, too little for a diode drain under a cascode.

The core resistor is one rppd unit of 0.5 um by 1 um in series with 32 rsil units of 0.5 um by 40 um, 18.85 kOhm as extracted at typical and 27 C, set by ``CORE_OHMS`` in ``aalbiasprims/cells.py``. In weak inversion the current follows the thermal voltage over the resistance, so ``aalbiasprims.design.resistor_ratio`` splits the resistor for the least spread of T/R over -40 C, 27 C and 125 C and the three resistor corners, on units modelled as Magic extracts them (the model without its contact ends, and 15 Ohm per poly contact cut with no temperature coefficient). The spread grows with every rppd unit, from 1.41 with one to 1.66 with 14, because rsil's coefficient is close to that of the thermal voltage and its corners dominate, so the split takes the fewest rppd units that it allows.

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

A PMOS copy of the core current and its cascode feed the moderate-inversion output diode (``output_sink``, 120 um2) through an NMOS cascode whose drain is the diode's gate, and ``isnk0`` is a cascoded 1:2 copy of it. The NMOS cascode bias ``vcn`` comes from two stacked diodes fed by a PMOS copy of the core, and the PMOS cascode bias ``vcp`` from a PMOS diode fed by a copy of the core's NMOS gate, which is large enough to keep the core mirror 59 mV above its saturation voltage at slow and -40 C. The margins in this paragraph come from operating points of the tile's schematic at commit a1ed65f, read from the models' vds and vdss by an ngspice deck that is not committed. The diode-side NMOS cascode of the wide-swing connection runs inside triode, by up to 164 mV at the fast corner and 125 C, which the connection tolerates. At ss, bcs, 125 C and 1.08 V, which is neither a corner nor a crossing of the specification, the cascode over ``mb`` runs 69 mV inside triode.

The start-up node is pulled up by a PMOS diode in series with a PMOS gated by ``vcn``, and pulled down by a copy of the core's NMOS gate. While the core and its cascode bias are off, the node rises and two injectors pull the core's PMOS gate and ``vcp`` low, which starts the core and both bias branches. The injectors' sources sit on the top of the core resistor, so a running core holds them 70 mV to 120 mV below their sources. Once the core runs, ``vcn`` throttles the pull-up to 0.13 uA at most and the injectors draw 0.01 uA (the same uncommitted operating points, at eight points, the most at the fast corner, 125 C and 1.32 V).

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
     - 8.901
     - 0.63
     - 0.379 / 0.388
     - 0.457
     - 8.901 / 8.901
     - 14.89
   * - tt, 27 C
     - 9.274
     - 0.57
     - 0.374 / 0.385
     - 0.389
     - 9.274 / 9.274
     - 15.57
   * - tt, 125 C
     - 9.796
     - 0.54
     - 0.367 / 0.379
     - 0.024
     - 9.796 / 9.796
     - 16.55
   * - slow, -40 C
     - 7.618
     - 0.75
     - 0.394 / 0.404
     - 1.257
     - 7.618 / 7.618
     - 12.56
   * - slow, 27 C
     - 7.957
     - 0.65
     - 0.386 / 0.397
     - 0.820
     - 7.957 / 7.957
     - 13.18
   * - slow, 125 C
     - 8.387
     - 0.62
     - 0.374 / 0.387
     - 0.384
     - 8.387 / 8.387
     - 13.98
   * - fast, -40 C
     - 10.53
     - 0.54
     - 0.366 / 0.375
     - 0.189
     - 10.53 / 10.53
     - 17.90
   * - fast, 27 C
     - 10.97
     - 0.50
     - 0.365 / 0.375
     - 0.142
     - 10.97 / 10.97
     - 18.72
   * - fast, 125 C
     - 11.71
     - 0.47
     - 0.365 / 0.377
     - 0
     - 11.71 / 11.71
     - 20.14

The least margin to a limit is at slow and -40 C, where ``isnk0`` is 7.618 uA, 8.8% above 7 uA, and the start-up takes 1.26 us after the ramp, 0.74 us inside its limit. At the top, fast and 125 C gives 11.71 uA, 9.9% under 13 uA. ``itotal_ua`` is the reference's own supply current for now, far under the 60 uA stretch row. ``startup`` ramps ``VDD`` from 0 V in 1 us and runs 12 us, and its second run starts at constant ``VDD`` with every core and cascode-bias node off. The crossing corners are in ``doc/crossings.rst``.

Supply rejection (``psrr.psrr_db``, the relative supply change over the relative change of ``isnk0``) is 31.0 dB at tt and 27 C, 29.5 dB at slow and 125 C and 32.0 dB at fast and -40 C at 1 kHz, and 8.3 dB, 7.6 dB and 9.0 dB at 1 MHz. At tt and 27 C the ``line`` change of 0.568% over 0.24 V, read the same way, gives 30.9 dB, a second calculation of the same slope.

Mismatch
--------

The sigma over mean of ``isnk0`` over 40 fixed-seed mismatch samples at tt (``mc.iref_ua``, row iref_mismatch, at most 1.5%) is 0.89%. Each stage is sized for its share of the mismatch budget at tt, the row's corner. ``python -m aalbiasprims.design.reference`` takes gm/Id of every device and I R of the core from an operating point of the schematic. An offset between the pair's gates moves the current by 1 / (I R - 1 / (gm/Id)ma + 1 / (gm/Id)mb) of itself per volt, and a ratio error of the core mirror acts as an offset of that error over (gm/Id)ma.

.. list-table:: Mismatch budget of the reference, one sigma of ``isnk0`` (commit a1ed65f)
   :header-rows: 1

   * - stage
     - share (%)
     - tt, 27 C (%)
     - slow, -40 C (%)
     - first device (um2)
     - area for the share at tt (um2)
   * - core pair
     - 0.8
     - 0.76
     - 0.99
     - 48
     - 43.2
   * - core PMOS mirror
     - 0.5
     - 0.16
     - 0.20
     - 96
     - 10.1
   * - PMOS copy
     - 0.4
     - 0.29
     - 0.36
     - 96
     - 50.0
   * - NMOS diode and output
     - 0.6
     - 0.51
     - 0.66
     - 120
     - 85.2
   * - sum in quadrature
     - 1.19
     - 0.97
     - 1.26
     -
     -

I R is 87.7 mV at tt and 27 C and 67.1 mV at slow and -40 C, where the loop gain rises from 13.0 /V to 17.0 /V and the spread with it. There the pair is over its share. A larger pair runs deeper in weak inversion and lowers I R with it, so it gains little (a trial pair of 64 um2 and 960 um2, not committed, gave 0.91% over 200 mismatch samples of the schematic at slow and -40 C, seeds 1 to 200). ``signoff sim signoff/bias_tile.toml mc --corner slow --at temp=-40 --samples 200`` at commit a1ed65f gives 1.33% after extraction, with samples from 7.295 uA to 7.876 uA, so three sigma (4.0%) stays inside the 8.8% that this corner leaves to 7 uA. The predicted 0.97% and 1.26% and the 0.89% and 1.33% of the ``mc`` bench are two calculations of each figure. A 40-sample sigma scatters by about 11%.

Schematic before layout
-----------------------

Each bench ran first on the schematic at the slow corner, -40 C and 1.08 V, with ``signoff sim signoff/bias_tile.toml dc line startup psrr --schematic --corner slow --at temp=-40`` at commit a1ed65f: ``iref_ua`` 7.947, ``iref_change_pct`` 0.75, the drain of ``mb`` at 0.397 V and 0.407 V, ``t90_us`` 0.685, ``held_iref_ua`` 7.947, ``itotal_ua`` 13.10 and ``psrr_db`` 27.5. Against operating points of the schematic at the same commit, extraction lowers the current by 4.1% at slow and -40 C, 3.1% at tt and 27 C and 1.8% at fast and 125 C, most of it through the 15 Ohm that Magic's contact cut adds at each end of every rsil unit, which makes one unit 2.2% higher at 27 C and 3.6% higher at -40 C than on the schematic.
