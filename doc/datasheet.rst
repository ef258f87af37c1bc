bias_tile datasheet
===================

``bias_tile`` is the bias and excitation tile of the lock-in impedance front end. It holds the current reference, the distribution tree and the excitation driver, and the driver's load will join it. Unless a figure says otherwise, it comes from ``signoff run signoff/bias_tile.toml`` at commit 63f1dff, on the netlist that Magic extracted with R and C, and the corners are those of the specification.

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
     - cascoded NMOS sink, the reference output, 9.17 uA at tt and 27 C with its drain at 0.6 V
   * - ``isnk1`` to ``isnk3``
     - output
     - cascoded NMOS sinks, each equal to ``isnk0`` but for mismatch
   * - ``isrc0``, ``isrc1``
     - output
     - cascoded PMOS sources, 4.56 uA at tt and 27 C with the drain 0.6 V below ``VDD``
   * - ``ph_m45``, ``ph_0``, ``ph_p45``
     - input
     - square waves at the excitation frequency, 0 V to ``VDD``, ``ph_m45`` 45 degrees behind ``ph_0`` and ``ph_p45`` 45 degrees ahead
   * - ``ph_m45_b``, ``ph_0_b``, ``ph_p45_b``
     - input
     - their complements
   * - ``exc``
     - output
     - excitation current, a cell's current while its phase is high

The pins are on Metal4 at the ends of the routing channel, the supplies and the outputs at the left end and the clocks and ``exc`` at the right end. ``VDD`` and ``VSS`` are 2 um wide. The tile measures 266.8 um by 139.9 um (37,326 um2, the LEF's SIZE of 266.845 um by 139.880 um from ``make views`` at commit 96b4447), which misses the stretch row area (at most 20,000 um2) before the load has joined. It measured 251.3 um by 145.5 um (36,557 um2) before the start-up was redesigned, when the sense cell sat in a tier of its own. The reference and the distribution tree took 120.3 um by 138.2 um (16,624 um2) before the driver joined.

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

A PMOS copy of the core current and its cascode feed the moderate-inversion diode of the distribution tree (below). The NMOS cascode bias ``vcn`` comes from two stacked diodes fed by a PMOS copy of the core, and the PMOS cascode bias ``vcp`` from a PMOS diode fed by a copy of the core's NMOS gate, which is large enough to keep the core mirror 59 mV above its saturation voltage at slow and -40 C. The saturation margins in this section and the next are vds minus vdss of the models on the tile's schematic, from the ``margins`` bench (see Saturation margins below). The thinnest margin of a device that must saturate is that of the cascode over ``mb`` at the slow corner, 8.1 mV at -40 C, 1.4 mV at 27 C and 10.3 mV at 125 C. At ss, bcs, 125 C and 1.08 V, which is neither a corner nor a crossing of the specification, that cascode runs 69 mV inside triode.

The start-up node ``su`` is pulled up by a PMOS diode (``mpull``, two units of 0.74 um by 10 um) in series with a PMOS switch (``mgate``, one unit) whose gate is ``go``, the gate of the distribution diode, and it is pulled down by ``msense``, a copy of the core's NMOS gate one sixth the width over length of ``ma``. While the core is off, ``go`` sits near 0 V and the switch conducts, so ``su`` rises and two injectors pull the core's PMOS gate and ``vcp`` low, which starts the core and both bias branches. The sense pulls ``su`` below the injectors' threshold only when the core's NMOS gate is close to its final voltage, so the injection lasts until the core carries most of its current, and the switch turns off as the tree's diode comes up. The injector on the core's PMOS gate is two units of 1.2 um by 1.2 um, twice the one on ``vcp``, and their sources sit on the top of the core resistor, so a running core holds them 70 mV to 120 mV below their sources. Once the core runs, the pull-up draws 0.389 uA at most and the two injectors 0.014 uA together, both at the fast corner and 125 C, and 0.002 uA and less at slow and -40 C (``signoff sim signoff/bias_tile_schematic.toml margins --schematic --at temp=-40,27,125`` at commit ad1aead). The PMOS copy that feeds ``bias_n`` and the two diodes of ``bias_n`` are twice the width they had before the start-up was redesigned, at the same ratio, so ``vcn`` keeps its voltage and charges twice as fast. The redesign and its reasons are in Start-up below.

.. list-table:: Reference figures after extraction, before the driver joined (commit 63f1dff)
   :header-rows: 1

   * - corner, temperature
     - ``dc.iref_ua`` (7 to 13)
     - ``line.iref_change_pct`` (at most 5)
     - drain of ``mb`` at 1.08 V / 1.32 V (V)
     - ``startup.t90_us`` (at most 2)
     - ``startup.iref_ua`` / ``held_iref_ua`` (7 to 13)
     - ``dc.itotal_ua``, reference and tree alone (uA)
   * - tt, -40 C
     - 8.81
     - 0.62
     - 0.379 / 0.388
     - 0.685
     - 8.81 / 8.81
     - 23.62
   * - tt, 27 C
     - 9.173
     - 0.57
     - 0.374 / 0.385
     - 0.682
     - 9.173 / 9.173
     - 24.68
   * - tt, 125 C
     - 9.683
     - 0.55
     - 0.367 / 0.379
     - 0.622
     - 9.683 / 9.683
     - 26.15
   * - slow, -40 C
     - 7.547
     - 0.74
     - 0.394 / 0.404
     - 1.720
     - 7.547 / 7.547
     - 20.04
   * - slow, 27 C
     - 7.878
     - 0.65
     - 0.386 / 0.397
     - 1.207
     - 7.878 / 7.878
     - 21
   * - slow, 125 C
     - 8.295
     - 0.62
     - 0.374 / 0.387
     - 1.046
     - 8.295 / 8.295
     - 22.21
   * - fast, -40 C
     - 10.41
     - 0.54
     - 0.366 / 0.375
     - 0.377
     - 10.41 / 10.41
     - 28.22
   * - fast, 27 C
     - 10.84
     - 0.50
     - 0.365 / 0.375
     - 0.461
     - 10.84 / 10.84
     - 29.47
   * - fast, 125 C
     - 11.57
     - 0.47
     - 0.365 / 0.377
     - 0.297
     - 11.57 / 11.57
     - 31.60

The least margin to a limit is at slow and -40 C, where ``isnk0`` is 7.547 uA, 7.8% above 7 uA, and the start-up took 1.72 us after the ramp in this run, before it was redesigned (Start-up below). At the top, fast and 125 C gives 11.57 uA, 11% under 13 uA. ``itotal_ua`` in this table is the supply current of the reference and the distribution tree alone, before the driver joined, with every output at its nominal load and the sources' 2 x 4.56 uA at tt included. The supply current of the whole tile is given in Supply current and start-up below. ``startup`` ramps ``VDD`` from 0 V in 1 us and runs 12 us, and its second run starts at constant ``VDD`` with every core and cascode-bias node off. The crossing corners are in ``doc/crossings.rst``.

With the distribution tree the start-up at slow and -40 C takes 1.72 us after the ramp, against 1.26 us for the reference alone (``signoff run`` at commit a1ed65f). The tree adds the 192 um2 of the PMOS output mirror to the core's PMOS gate, which the injector must pull down, and the gates of the eight NMOS cascodes to ``vcn``.

Supply rejection (``psrr.psrr_db``, the relative supply change over the relative change of ``isnk0``) is 31.0 dB at tt and 27 C, 29.5 dB at slow and 125 C and 32.0 dB at fast and -40 C at 1 kHz, and 9.9 dB, 11.6 dB and 8.9 dB (``psrr.psrr_1mhz_db``) at 1 MHz (``signoff sim signoff/bias_tile.toml psrr`` at commit ddb74f2, whose cells are those of commit 0d7723e). At tt and 27 C the ``line`` change of 0.567% over 0.24 V (``signoff sim signoff/bias_tile.toml line --corner tt`` at the same commit), read the same way, gives 31.0 dB, a second calculation of the same slope.

Start-up
~~~~~~~~

``startup`` makes three runs, each an ngspice process of its own. The first ramps ``VDD`` from 0 V in 1 us and runs 12 us (``t90_us`` from the end of the ramp). The second starts at constant ``VDD`` with the core, its cascode bias and the start-up circuit held off, ``su`` and the pull-up's middle node ``y`` at 0 V, and gives ``held_t90_us`` from the start of the run. It runs 5 us with its time step held to 10 ns, because its settling time reads early with a coarser step. ``y`` is held at 0 V because that is the slower of its two off states: with ``y`` held at ``VDD`` the held run at slow and -40 C reads 0.737 us against 1.436 us (the command below at commit ad1aead, with ``y`` set to ``"vdd"`` in ``HELD_START``). The third starts from the running tile, drops ``VDD`` to 0 V for 5 us with 10 ns edges and gives ``recover_us`` from the end of the return edge. A dip run that ends outside 10% of the ramp run's current reads to the end of the run, so a tile that stays off fails. Each run prints its greatest ``isnk0``, which no row judges.

.. list-table:: Start-up after extraction
   :header-rows: 1

   * - corner, temperature
     - ``t90_us`` (at most 2)
     - ``held_t90_us`` (at most 2)
     - ``recover_us`` (at most 2)
     - ``ramp_peak_ua`` / ``held_peak_ua`` / ``dip_peak_ua``
   * - tt, -40 C
     - 0.157
     - 0.815
     - 0.706
     - 9.02 / 10.30 / 8.80
   * - tt, 27 C
     - 0.314
     - 0.592
     - 0.639
     - 9.17 / 9.62 / 9.17
   * - tt, 125 C
     - 0.626
     - 0.827
     - 0.683
     - 9.68 / 9.68 / 9.68
   * - slow, -40 C
     - 0.353
     - 1.436
     - 1.387
     - 7.79 / 7.63 / 7.54
   * - slow, 27 C
     - 0.479
     - 1.169
     - 1.157
     - 7.88 / 7.91 / 7.87
   * - slow, 125 C
     - 0.777
     - 1.296
     - 1.036
     - 8.29 / 8.29 / 8.29
   * - fast, -40 C
     - 0.009
     - 0.670
     - 0.268
     - 10.57 / 13.96 / 11.33
   * - fast, 27 C
     - 0.178
     - 0.647
     - 0.302
     - 10.83 / 12.28 / 11.52
   * - fast, 125 C
     - 0.429
     - 0.560
     - 0.453
     - 11.56 / 11.64 / 11.63

The figures come from ``signoff sim signoff/bias_tile.toml startup --at temp=-40,27,125`` at commit ad1aead, whose cells are those of commit 0d7723e. The held run then ran 7 us. Cut to 5 us, it gives the same ``held_t90_us`` within 0.01% at tt, slow and fast at -40 C and 125 C (the same command with ``--corner tt,slow,fast --at temp=-40,125`` on the held deck of commit 8738a79). The slowest case is the held run at slow and -40 C, 0.56 us inside its limit. On the schematic (the same command with ``--schematic``) the longest times are 0.940 us held at slow and 125 C and 1.561 us to recover at slow and -40 C, and the tile recovers from the dip at every point. The held runs overshoot most at fast and -40 C, where ``isnk0`` peaks at 13.96 uA for a final 10.40 uA, because the injectors run at full gate drive until the sense pulls ``su`` down.

Before the redesign the bench, with the same three runs, gave at slow and -40 C after extraction a ``t90_us`` of 1.849 us, a ``held_t90_us`` of 3.344 us (``y`` held at ``VDD``) and a ``recover_us`` of 1.760 us, and on the schematic the tile did not recover from the dip within 4 us (commit 1f86d27 with the cells of commit 02a1838). Its pull-up was gated by ``vcn``, which keeps about 0.3 V through a dip because its only path down is the two diodes of ``bias_n``, and its sense was twice as wide, so that charge left on ``na`` held ``su`` low. The new pull-up takes its gate from ``go`` instead, and the held run is then limited by the rise of ``vcn`` once the core runs, which the doubled feed of ``bias_n`` halves (design review case Y1).

Temperature sweep
~~~~~~~~~~~~~~~~~

``temp`` sweeps the temperature from -40 C to 125 C in 5 C steps on the extracted tile with every output at its nominal load (``.dc temp``), at each corner. ``iref_min_ua`` and ``iref_max_ua`` hold the iref row over the whole sweep (rows iref_sweep_min and iref_sweep_max), and ``tc_ppm`` is the box coefficient, the spread over the current at 27 C and the 165 C span (row iref_tc, printed). The current rises at every step of every sweep, so the least lies at -40 C and the greatest at 125 C. The current at 27 C is read between the 25 C and 30 C points.

.. list-table:: Temperature sweep after extraction
   :header-rows: 1

   * - corner
     - ``iref_min_ua`` (at least 7), at -40 C
     - ``iref_27_ua``
     - ``iref_max_ua`` (at most 13), at 125 C
     - ``tc_ppm``
     - ``dc.iref_ua`` at -40 C / 27 C / 125 C
   * - tt
     - 8.803
     - 9.168
     - 9.679
     - 579
     - 8.803 / 9.168 / 9.679
   * - slow
     - 7.542
     - 7.874
     - 8.292
     - 577
     - 7.542 / 7.874 / 8.292
   * - fast
     - 10.399
     - 10.828
     - 11.563
     - 651
     - 10.399 / 10.828 / 11.562

The sweep comes from ``signoff sim signoff/bias_tile.toml temp`` at commit 0d7723e, and the last column, the second calculation, from ``signoff sim signoff/bias_tile.toml dc --at temp=-40,27,125`` at the same commit. The two agree within 0.01% at every point, so the sweep stays on the operating point that ``dc`` solves afresh at each temperature. The sweep at the crossings is in ``doc/crossings.rst``.

.. figure:: figures/iref_temp.svg

   ``isnk0`` over temperature at tt, slow and fast after extraction, from the run above, drawn by ``python3 doc/figures/iref_temp.py RUN doc/figures/iref_temp.svg``.

Loop stability
~~~~~~~~~~~~~~

The beta-multiplier's loop is positive, and its operating point is stable only while the return ratio stays below 0 dB. ``loop_tian`` cuts the loop on the schematic at the drain of the core's NMOS cascode, which returns all of ``mb``'s current to ``gp``, and finds the return ratio by two injections, a 0 V source in series and a 0 A current source into ``gp`` (R. D. Middlebrook, "Measurement of loop gain in feedback systems", and M. Tian et al., "Striving for small-signal stability"). A bench can't cut one node of the flat extracted netlist (design review case V1), so it runs on the schematic only, from ``signoff/bias_tile_schematic.toml``. At 10 Hz the return ratio is -9.39 dB at tt and 27 C with a phase of 180 degrees, the sign of a positive loop, and it lies between -9.04 dB (slow_low_passives, -40 C) and -10.07 dB (fast_high_passives, 125 C) over the three corners and the six crossings at -40 C, 27 C and 125 C. Its magnitude only falls with frequency, so ``loop_margin_db``, the least distance below 0 dB from 10 Hz to 1 GHz, equals the figure at 10 Hz, 9.04 dB at least (``signoff sim signoff/bias_tile_schematic.toml loop_tian --schematic --at temp=-40,27,125`` at commit ed071df).

``benches/probes/loop/hand.py`` computes the return ratio from a hand formula in the operating point's gm, gds and the core resistor R at tt, slow and fast. The main path through ``na`` and ``mb`` alone gives -0.310 at tt, and with the path from ``gp`` through the feed of ``bias_n`` into ``vcn`` and ``mb``'s drain conductance -0.336, against -0.339 (-9.39 dB) by the two injections (run at commit ed071df; the probe's README holds all three corners).

After extraction, ``loop`` draws a step of 0.25 uA out of ``gp`` at constant ``VDD`` and prints ``overshoot_pct`` of ``isnk0`` (row loop_overshoot, printed). The overshoot is below 0.001% at every corner and temperature, a numerical residue, and ``isnk0`` moves by 2.94 to 3.01 times the step (``signoff sim signoff/bias_tile.toml loop --at temp=-40,27,125`` at commit ed071df). The closed-loop gain of a positive loop of -0.339 is 2 / (1 - 0.339) = 3.03, the factor 2 being the copy into ``isnk0``, and a loop of the other sense would give 1.49. The phase of the return ratio turns towards negative feedback only above about 11 MHz, where its magnitude is below -25 dB, so the step rises with the closed loop's bandwidth and does not ring, as the probe's step comparison shows.

Distribution
------------

The outputs are not fed from the core's own devices, which run near weak inversion. The PMOS copy of the core current (``core_mirror`` and ``core_pcascode``, half the reference current) feeds the diode of ``dist_sink``, a cascode mirror whose four outputs are 1:2 copies of it. ``dist_source``, a cascode mirror without a diode, copies the core's PMOS gate ``gp`` into ``isrc0`` and ``isrc1``, and its mirror devices are the size of the core mirror's. The cascodes take ``vcn`` and ``vcp``, the gates that the two bias branches of the reference set.

.. list-table:: Distribution cells
   :header-rows: 1

   * - cell
     - mirror devices
     - cascodes
   * - ``dist_sink``
     - NMOS, 2 um by 10 um fingers, diode 80 um2 and each output 160 um2, common centroid in 9 rows of two-unit islands
     - NMOS, 4 um by 1 um fingers, 8 um over the diode and 16 um over each output, an island each, common centroid in 3 rows
   * - ``dist_source``
     - PMOS, 4 um by 6 um fingers, each output 96 um2, common centroid in 2 rows
     - PMOS, 4 um by 1 um fingers, 16 um over each output, an island each

The diode branch of ``dist_sink`` takes the wide-swing connection, in which the diode's cascode drain drives the mirror gate, so the diode's drain and the outputs' mirror drains sit at one voltage, one cascode gate-source voltage below ``vcn``. The diode-side cascode runs 57 mV to 115 mV inside triode, which the connection tolerates. At the three corners and three temperatures the output mirror devices of ``dist_sink`` keep at least 62 mV (fast, 125 C) and its output cascodes at least 98 mV (slow, 125 C) above their saturation voltages, and the cascodes 56 mV at ss, bcs, 125 C and 1.08 V. The mirror devices of ``dist_source`` keep at least 34 mV, at slow and -40 C. Its cascodes run 31 mV inside triode at fast and 125 C, because ``vcp`` is set for the core mirror, whose drain sits far from the rail, and the source's whole stack has only 0.6 V there. The output resistance of ``isrc0`` falls to 69 MOhm at that point, against 199 MOhm or more at the other eight.

.. list-table:: Distribution outputs after extraction (``dc`` and ``zout``, each output alone, the others at their nominal loads)
   :header-rows: 1

   * - corner, temperature
     - ``isnk0`` to ``isnk3`` (uA)
     - ``isrc0``, ``isrc1`` (uA)
     - ``rout_mohm``
     - ``compliance_v``
     - ``src_rout_mohm``
     - ``src_compliance_v`` (V)
   * - tt, -40 C
     - 8.809 to 8.810
     - 4.381, 4.381
     - 12.9
     - 0.341
     - 285
     - 0.987
   * - tt, 27 C
     - 9.173 to 9.174
     - 4.562, 4.562
     - 12.5
     - 0.332
     - 383
     - 0.951
   * - tt, 125 C
     - 9.683 to 9.683
     - 4.808, 4.808
     - 11.4
     - 0.332
     - 200
     - 0.900
   * - slow, -40 C
     - 7.547 to 7.547
     - 3.748, 3.748
     - 14.2
     - 0.358
     - 201
     - 0.880
   * - slow, 27 C
     - 7.878 to 7.878
     - 3.916, 3.916
     - 13.6
     - 0.346
     - 335
     - 0.845
   * - slow, 125 C
     - 8.295 to 8.295
     - 4.120, 4.120
     - 12.8
     - 0.335
     - 262
     - 0.794
   * - fast, -40 C
     - 10.407 to 10.408
     - 5.177, 5.177
     - 11.6
     - 0.327
     - 303
     - 1.088
   * - fast, 27 C
     - 10.836 to 10.836
     - 5.390, 5.390
     - 11.4
     - 0.321
     - 337
     - 1.053
   * - fast, 125 C
     - 11.569 to 11.570
     - 5.740, 5.740
     - 9.7
     - 0.338
     - 69
     - 1.000

The currents come from the run of commit 63f1dff named at the top. The ``zout`` figures come from ``signoff sim signoff/bias_tile.toml zout --at temp=-40,27,125`` at the same commit, since row zout runs each corner at its own temperature only. ``rout_mohm`` is the output resistance of ``isnk0`` at 0.6 V and 1 kHz, and ``compliance_v`` the drain voltage at which its current has fallen 1% below its value at 0.6 V. ``src_rout_mohm`` and ``src_compliance_v`` are the same for ``isrc0``, from 0.6 V below ``VDD`` upwards, so that ``VDD`` minus ``src_compliance_v`` is the least headroom of the source. The sinks hold their current down to 0.358 V at most (slow, -40 C), and the sources need 0.320 V below ``VDD`` at most (fast, 125 C). The output resistance of a sink is about 12 MOhm, set by the cascode's intrinsic gain (gm + gmb)/gds of 22.8 and the mirror device's own 0.51 MOhm (``margins`` bench at tt and 27 C). ``test_output_resistance_agrees_with_the_cascode_formula`` compares the ``.ac`` figure of both outputs with ro_c (1 + (gm_c + gmb_c) ro_m) + ro_m from the operating point of the schematic at tt, which it matches within 0.4%.

Matching
~~~~~~~~

``python -m aalbiasprims.design.distribution`` reads gm/Id of the output devices from an operating point of the schematic at the three corners, and sizes each pair of outputs for 2.5% at three sigma at its largest gm/Id with ``aalbiasprims.design.matching``, from the kit's NMOS and PMOS coefficients. ``dist_sink`` also carries the reference's 0.6% share for the NMOS diode and output at tt, which asks for more area than 2.5% does, so that share sets its size.

.. list-table:: Sizing of the outputs (commit 63f1dff)
   :header-rows: 1

   * - pair
     - largest gm/Id (1/V)
     - three sigma there (%)
     - area for 2.5% (um2)
     - area for the 0.6% share at tt (um2)
     - area drawn (um2)
   * - ``isnk0``, ``isnk1``
     - 11.6, fast
     - 1.53
     - 59.9
     - 123.7
     - 160
   * - ``isrc0``, ``isrc1``
     - 9.7, fast
     - 0.93
     - 13.4
     - none
     - 96

The rows mismatch and mismatch_src take 40 fixed-seed samples at tt. In the run named at the top they give 1.51% and 0.98% at three sigma, against the 3% limit. A run of 300 samples after extraction with ``signoff sim signoff/bias_tile.toml mc --corner tt --samples 300 --seed 9`` at commit 63f1dff gives 1.36% for ``isnk0`` against ``isnk1``, 0.93% for ``isrc0`` against ``isrc1`` and 0.95% sigma over mean for ``isnk0``. The formula predicts 1.29% and 0.86% at the gm/Id of tt (9.78 /V and 8.95 /V), so the run reads 5% and 8% above it, inside the factor of 1.5 that a second calculation is held to. For ``isnk0`` itself the reference's budget (below) predicts 0.98% sigma over mean, and the run gives 0.95%.

On the schematic the ``isnk`` pair reads higher, 1.64% over 200 samples (``signoff sim signoff/bias_tile.toml mc --schematic --corner tt --samples 200`` at commit 63f1dff). The kit's mismatch model also varies each instance's drawn width by 4 nm and its length by 2 nm at one sigma, one draw for an instance whatever its multiplier, which on a 2 um finger adds 0.2% to the current of each device. The schematic holds each output as one instance of eight fingers, so that term reaches the pair whole and, added in quadrature, takes the formula's 1.29% to 1.54%. The extracted netlist holds every finger as an instance of its own (54 instances of 2 um by 10 um in ``dist_sink``'s mirror array, dummies included), which averages the width draws over eight fingers, and the run after extraction comes close to the formula.

Mismatch
--------

The sigma over mean of ``isnk0`` over 40 fixed-seed mismatch samples at tt (``mc.iref_ua``, row iref_mismatch, at most 1.5%) is 1.23%, and 0.95% over the 300 samples above. Each stage is sized for its share of the mismatch budget at tt, the row's corner. ``python -m aalbiasprims.design.reference`` takes gm/Id of every device and I R of the core from an operating point of the schematic. An offset between the pair's gates moves the current by 1 / (I R - 1 / (gm/Id)ma + 1 / (gm/Id)mb) of itself per volt, and a ratio error of the core mirror acts as an offset of that error over (gm/Id)ma.

.. list-table:: Mismatch budget of the reference, one sigma of ``isnk0`` (commit 63f1dff)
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
     - 0.53
     - 0.69
     - 80
     - 61.9
   * - sum in quadrature
     - 1.19
     - 0.98
     - 1.27
     -
     -

I R is 87.7 mV at tt and 27 C and 67.1 mV at slow and -40 C, where the loop gain rises from 13.0 /V to 17.0 /V and the spread with it. There the pair is over its share. A larger pair runs deeper in weak inversion and lowers I R with it, which raises the loop gain and takes back part of what the area gains. ``signoff sim signoff/bias_tile.toml mc --corner slow --at temp=-40 --samples 200`` after extraction at commit dfe3905 gives 1.31%, with samples from 7.307 uA to 7.856 uA, so three sigma (3.9%) stays inside the 7.8% that this corner leaves to 7 uA. The predicted 0.98% and 1.27% and the 0.95% (300 samples at tt) and 1.31% of the ``mc`` bench are two calculations of each figure. A 40-sample sigma scatters by about 11%. In a first run of that command at commit 63f1dff, sample 30 found no operating point within ngspice's default 100 iterations, so the ``mc`` deck allows 500 (``.options itl1=500``), and the figures above come from the run with that deck, in which all 200 samples converged. At that corner the two mismatch rows read 1.79% and 1.06% at three sigma.

Saturation margins
------------------

The ``margins`` bench prints vds minus vdss of every device of the reference and the distribution tree at the operating point of the tile's schematic, with every output at its nominal load, and the least of them over the devices that must saturate. It leaves out the diodes, whose drain is their own gate, the start-up sense, injectors and pull-up, which are off or pulled to a rail once the core runs, and the diode-side cascode of ``dist_sink``'s wide-swing connection. It reads model parameters by instance path, which the extracted netlist renumbers, so it runs on the schematic from ``signoff/bias_tile_schematic.toml`` and not in ``signoff run``. The table comes from ``signoff sim signoff/bias_tile_schematic.toml margins --schematic --corner C --at temp=-40,27,125`` for C in tt, slow and fast, and ``--corner C`` alone for the crossing corners and for ``slow_hot_low_passives`` (ss, bcs, 125 C, 1.08 V, a corner of that configuration only), at commit 5c0324f.

.. list-table:: Least saturation margin of the devices that must saturate (schematic)
   :header-rows: 1

   * - corner, temperature
     - least margin (mV)
     - device
   * - tt, -40 C
     - 72.5
     - ``dist_source_mirror`` ``isrc0``
   * - tt, 27 C
     - 101.6
     - ``dist_source_mirror`` ``isrc0``
   * - tt, 125 C
     - 38.2
     - ``dist_source_cascode`` ``isrc0``
   * - slow, -40 C
     - 8.1
     - ``core_ncascode`` ``mcore``
   * - slow, 27 C
     - 1.4
     - ``core_ncascode`` ``mcore``
   * - slow, 125 C
     - 10.3
     - ``core_ncascode`` ``mcore``
   * - fast, -40 C
     - 117.3
     - ``dist_source_mirror`` ``isrc0``
   * - fast, 27 C
     - 105.8
     - ``dist_source_cascode`` ``isrc0``
   * - fast, 125 C
     - -31.2
     - ``dist_source_cascode`` ``isrc0``
   * - fast_hot_low (ff, bcs, 125 C, 1.08 V)
     - -0.4
     - ``dist_source_cascode`` ``isrc0``
   * - slow_low_passives (ss, bcs, 27 C, 1.2 V)
     - 50.8
     - ``core_ncascode`` ``mcore``
   * - fast_high_passives (ff, wcs, 27 C, 1.2 V)
     - 106.1
     - ``dist_sink_mirror`` ``diode``
   * - sf, 27 C
     - 91.8
     - ``dist_source_mirror`` ``isrc0``
   * - fs, 27 C
     - 111.1
     - ``dist_source_mirror`` ``isrc0``
   * - slow_hot_low_passives (ss, bcs, 125 C, 1.08 V)
     - -68.9
     - ``core_ncascode`` ``mcore``

The left-out devices keep these readings in the same runs: ``core_pair`` ``ma`` reads -32.0 mV at fast and 125 C, because in weak inversion the model's vdss exceeds its own gate voltage of about 0.15 V, and the diode-side cascode of ``dist_sink`` runs 57 mV to 115 mV inside triode. ``test_margin_agrees_with_the_node_voltages_and_two_id_over_gm`` holds the bench to a second calculation at tt and 27 C: the model's vds equals the difference of the drain and source voltages within 1 mV, and vdss lies within a factor of 1.5 of 2 Id/gm.

Driver
------

Three weighted current cells are steered by the clock phases. Each cell is a set of cascoded PMOS unit sources whose current goes to ``exc`` while its phase is high and to ``VSS`` otherwise, through a PMOS pair used as a switch. The sum is an eight-step staircase whose third and fifth harmonics cancel for the weights 1 : sqrt(2) : 1. ``python -m aalbiasprims.design.weights`` derives that ratio with sympy from the Fourier series of the three square waves and chooses the unit counts within 17 units whose worse residual is least. ``aalbiasprims/cells.py`` takes the counts from it, drawn as two units of the array for each unit of weight, so that every count of the common-centroid array is even.

.. list-table:: Residual harmonics of ideal cells (``python -m aalbiasprims.design.weights --budget 41``)
   :header-rows: 1

   * - counts
     - units
     - HD3 (dBc)
     - HD5 (dBc)
     - HD7 (dBc)
   * - 1 : sqrt(2) : 1
     -
     - none
     - none
     - -16.9
   * - 12:17:12
     - 41
     - -70.8
     - -75.2
     - -16.9
   * - 5:7:5, chosen within 17 units
     - 17
     - -55.5
     - -59.9
     - -16.9
   * - 4:6:4
     - 14
     - -40.2
     - -44.6
     - -16.9
   * - 4:5:4
     - 13
     - -33.7
     - -38.2
     - -16.9

.. list-table:: Driver cells
   :header-rows: 1

   * - cell
     - devices
   * - ``drv_source``
     - unit sources of 4 um by 1 um fingers under cascodes of 3.5 um by 0.9 um fingers, 10, 14 and 10 units (two fingers each) for ``m45``, ``0`` and ``p45`` and 8 for the ``gd`` diode, interleaved in common centroid, mirror and cascode arrays of 7 rows each
   * - ``drv_nbias``, ``drv_ncascode``
     - copies of the distribution diode's 2 um by 10 um fingers on ``go``, two units into the ``gd`` diode under a 4 um by 1 um cascode on ``vcn``, and one unit that sinks the ``vcd`` diode without a cascode
   * - ``drv_pbias``
     - the ``vcd`` diode, 0.74 um by 2.8 um fingers, one unit
   * - ``drv_switch_m45``, ``drv_switch_0``, ``drv_switch_p45``
     - PMOS pairs of 0.13 um fingers, 1.5 um, 2.1 um and 1.5 um wide (0.3 um for each unit of weight), two units a side
   * - ``drv_buffer_p``, ``drv_buffer_n``
     - twelve inverters of 1.2 um by 0.13 um fingers, two in a chain for each switch gate; the first has two PMOS units and one NMOS unit, the second one PMOS unit and three NMOS units, so that the two gates of a pair cross low and the switch makes before it breaks

At 2.5 uA for each unit of ``drv_nbias``, the ``gd`` diode takes 5 uA and a unit of weight carries about 1.2 uA at tt and 27 C. The driver's bias branch of its own keeps the switching off the core's ``gp`` and ``vcp``. Its cascode bias diode is short (2.8 um), which balances the unit sources' margin, least at slow and -40 C, against the cascodes', least at slow and 125 C. The clock buffers draw current spikes of about a milliampere at every edge, so the driver takes its ``VDD`` and ``VSS`` from tracks of its own, joined to the reference's only at the pins. With one supply track for both, the spikes moved the reference's supply by a few millivolts at every edge, and the ripple at 2 MHz on ``isnk0`` and ``isrc0`` was -79 dBc at tt and -75 dBc at fast, against -111 dBc with the tracks apart (``signoff sim signoff/bias_tile.toml fft --corner C`` for C in tt and fast at commit 6c73d4c, and for tt at commit da645f3).

The ``fft`` bench drives the tile at 2 MHz with 100 ps clock edges and loads ``exc`` with 20 kOhm of rppd in parallel with 4 pF of cap_cmim drawn in the deck, until the load cell exists. After one period of settling it reads two periods, by ngspice's FFT (``hd3_dbc``, ``hd5_dbc``) and by ``benches/fft.py``, a DFT that is exact between the raw time points (``hd3_dft_dbc``, ``hd5_dft_dbc``). It also prints the ripple, the component at 2 MHz of ``isnk0`` and of ``isrc0`` below their own DC current, the worse of the two, and the spike, the greatest deviation of ``isrc0`` from its mean. The phase is that of the fundamental of ``exc`` against ``ph_0``, negative when it lags. The schematic runs are ``signoff sim signoff/bias_tile.toml fft --schematic --corner C`` and the extracted runs come from ``signoff run signoff/bias_tile.toml``, both at commit da645f3.

.. list-table:: Driver at 2 MHz, schematic / extracted
   :header-rows: 1

   * - corner
     - HD3 (dBc, at most -30)
     - HD5 (dBc, at most -30)
     - HD3 / HD5 by the DFT, extracted (dBc)
     - ripple (dBc)
     - spike on ``isrc0``, extracted (uA)
     - phase (degrees)
   * - tt, 27 C
     - -55.4 / -58.5
     - -61.2 / -58.8
     - -58.5 / -58.7
     - -111.6 / -106.6
     - 0.92
     - -0.64 / -1.11
   * - slow, 125 C
     - -56.3 / -61.5
     - -61.7 / -58.6
     - -61.5 / -58.6
     - -112.1 / -112.0
     - 0.63
     - -0.70 / -1.13
   * - fast, -40 C
     - -55.3 / -57.3
     - -61.2 / -59.5
     - -57.3 / -59.5
     - -111.6 / -109.1
     - 1.55
     - -0.60 / -1.10

Extraction moves the phase by about half a degree, most of it charge that the switch gates' swing couples into ``exc`` through the gate-drain and wiring capacitance, which acts as a fixed delay. The spike on ``isrc0`` lasts a fraction of a nanosecond at the clock edges, so that its charge shows in none of the ripple figures, which meet the -100 dBc aim at every corner. Magic extracts ``VDD`` as one net, and it puts part of the coupling capacitance of the reference's nets on nodes of the driver's own ``VDD`` track, which moves at every edge, so most of the spike comes from extraction rather than from the layout (review case X4). The ``phase`` command runs the same transient on the extracted tile at every corner of the specification at -40 C, 27 C and 125 C, nine ngspice runs two at a time, and prints the spread of the phase over the nine.

.. list-table:: Phase of ``exc`` against ``ph_0`` after extraction, ``phase`` command of the same run (degrees)
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - -1.170
     - -1.129
     - -1.117
   * - slow
     - -1.320
     - -1.225
     - -1.144
   * - fast
     - -1.102
     - -1.119
     - -1.193

The spread is 0.218 degrees (row phase_spread, at most 1.5), from slow at -40 C to fast at -40 C.

.. figure:: figures/driver_exc.svg

   One period of the ``exc`` current at tt and 27 C after extraction and its harmonics, from the ``fft`` run above (``python3 doc/figures/driver_exc.py WINDOW doc/figures/driver_exc.svg`` on the run's ``window.txt``).

Headroom
~~~~~~~~

Each cell's unit sources and cascodes must stay saturated through the whole window, including the clock edges, where the tail moves. The extracted netlist renumbers the devices, so the ``headroom`` bench holds node voltages instead: the least of ``VDD`` minus the source-to-cascode node ``t_P_m`` and of that node minus the tail ``t_P`` over the window, each less the greatest vdss that the ``margins`` bench reads on the schematic at the crossing corners (146 mV for the unit sources and 148 mV for the cascodes, both at fast_hot_low, in ``aalbiasprims/design/headroom.py``). Rows of the project's own configuration hold each at 0 mV or more.

.. list-table:: Headroom after extraction, least over the three cells (mV)
   :header-rows: 1

   * - corner
     - unit sources
     - cascodes
   * - tt, 27 C
     - 109.8
     - 258.9
   * - slow, 125 C
     - 154.9
     - 117.0
   * - fast, -40 C
     - 81.8
     - 401.3

CI runs the bench at each corner's own temperature only. Run outside CI at every corner at -40 C, 27 C and 125 C and at the six crossings (``doc/crossings.rst``, commit 1199004), the least margin is 55.8 mV, that of the unit sources at slow_cold and at slow and -40 C.

On the schematic at the operating point, with every cell steered to ``exc``, the ``margins`` bench gives the unit sources 119 mV to 161 mV and the cascodes 140 mV to 195 mV above their own vdss at slow, -40 C to 125 C, and the copies of ``drv_nbias`` and ``drv_ncascode`` 139 mV or more.

The schematic figures are from ``signoff sim signoff/bias_tile_schematic.toml margins --schematic --corner slow --at temp=-40,27,125`` at commit da645f3.

Supply current and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dc benches hold every clock still with each cell steered to ``exc``, which is grounded, so ``dc.itotal_ua`` holds the driver's static current but not the clock buffers' switching current, which grows with the clock frequency. The tile draws 52.1 uA at tt and 27 C, 42.4 uA to 46.9 uA at slow and 59.6 uA to 67.3 uA at fast, where the stretch row itotal (at most 60 uA) is missed at 27 C and 125 C (``signoff sim signoff/bias_tile.toml dc --at temp=-40,27,125`` at commit ddb74f2, whose cells are those of commit 0d7723e). The driver and its bias branch take about 27 uA of it at tt, against 17 uA and 3 uA in the plan's budget, because each unit of weight carries 1.2 uA rather than 1 uA and the two copies of the bias branch carry 7.5 uA. The copies of ``drv_nbias`` load ``go`` and ``vcn``, which the start-up must charge: at the slow corner and -40 C, ``startup.t90_us`` went from 1.720 us before the driver joined (commit 63f1dff) to 1.849 us with it (``signoff run`` at commit da645f3), against the limit of 2 us. The redesigned start-up takes 0.353 us there, and its doubled feed of ``bias_n`` and its pull-up raise the supply current by 0.4 uA at slow and -40 C and by 1.0 uA at fast and 125 C, against 42.0 uA and 66.3 uA in the run at commit da645f3.

Schematic before layout
-----------------------

Each bench ran first on the schematic at the slow corner, -40 C and 1.08 V, with ``signoff sim signoff/bias_tile.toml dc line startup psrr zout --schematic --corner slow --at temp=-40`` at commit 63f1dff: ``iref_ua`` 7.886, ``iref_change_pct`` 0.74, the drain of ``mb`` at 0.397 V and 0.407 V, ``t90_us`` 0.975, ``held_iref_ua`` 7.886, ``itotal_ua`` 20.93, ``psrr_db`` 27.6, ``rout_mohm`` 13.8 and ``src_rout_mohm`` 193. Against ``dc`` on the schematic (``signoff sim signoff/bias_tile.toml dc --schematic --at temp=-40,27,125`` at commit b76c9e4, whose cells are those of commit 63f1dff: 7.886 uA, 9.480 uA and 11.80 uA), extraction lowers the current by 4.3% at slow and -40 C, 3.2% at tt and 27 C and 1.9% at fast and 125 C, most of it through the 15 Ohm that Magic's contact cut adds at each end of every rsil unit, which makes one unit 2.2% higher at 27 C and 3.6% higher at -40 C than on the schematic (``python -m aalbiasprims.design.resistor_ratio 19000 --rppd 0.5 1``). Extraction also takes the start-up from 0.975 us to 1.72 us, through the wiring capacitance of the core's PMOS gate and of ``vcn``.
