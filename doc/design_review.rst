Design review
=============

The plan of the library and the tile was reviewed before design work by reviewers who had only the customer requirements and the plan. Each finding below is a failing case that the plan was fixed for. The last column says whether the test or run that covers it exists in the project yet. Cases S1 to S3 come from a second reading of the plan and the specification, in which nothing was simulated. Cases T1 to T6 come from a third reading of the changed plan, whose figures are quoted here as that reading gave them (T1 from ``signoff extract`` of one rsil unit and two ``.op`` runs), and R1 to R3 from a review of the landed foundation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - A matched array with every finger in one diffusion shorts devices that share no net, such as the two sources of the core pair. The clean tile would fail LVS.
     - serious
     - A strip is shared only where its net is the same on both sides. Every unit of a matched array sits in an island of one or two units on one source net, which ends in dummies, and the netlist lists every dummy.
     - ``test_strips_share_diffusion_only_within_one_net`` (one source net to an island), the label-per-net test on every cell, and ``signoff`` lvs on ``core_pair``.
     - yes
   * - 2
     - Output devices of 16 um2 at the core's current density miss the 3% three-sigma mismatch row.
     - serious
     - The outputs mirror their own moderate-inversion diode and are sized from their gm/Id for 2.5% or less.
     - ``tests/test_matching.py`` (formula against a hand calculation, a case just past 3%, ``sink_mirror`` at 10 uA). The ``mc`` bench and a 300-sample run wait for the distribution tree.
     - in part
   * - 3
     - An rppd-only beta-multiplier cannot hold 7 to 13 uA over corners and temperature.
     - serious
     - The core resistor is rppd in series with rsil, split from the models at three temperatures.
     - The ``dc`` bench on the schematic and after extraction at every corner and temperature (7.30 uA to 12.14 uA extracted), and at the six crossing corners (``doc/crossings.rst``). ``test_core_resistor_is_the_split_that_resistor_ratio_chooses``.
     - yes
   * - 4
     - Nested guard rings hide a deleted segment, because the group stays inside the other ring.
     - serious
     - One ring per matched group, never nested. The check takes every tap polygon of the group's kind whose convex hull holds the group, requires exactly one, and requires it to be closed around that group alone.
     - Cases with the inner and the outer side of nested rings removed, a one-grid gap, and the ``guard_ring_segment_deleted`` fault.
     - yes
   * - 5
     - A numpy DFT over the raw, unevenly spaced ngspice samples reads an ideal 5:7:5 staircase as failing HD3 and HD5, and so fails good drivers.
     - serious
     - The DFT integrates over the real time points, over whole periods only.
     - A staircase on an uneven grid read to within 0.5 dB, and a 3.5-period window that must fail.
     - no
   * - 6
     - ``t90_us`` goes negative when the core settles before the ramp ends.
     - serious
     - The figure is referred to the end of the ramp and is 0 when the current stays in band (see also S2).
     - ``startup`` at the fast corner in CI (0 at 27 C and 125 C), and the early-settling cases of ``tests/test_startup_measure.py``.
     - yes
   * - 7
     - The phase command, ``weights.py`` and ``resistor_ratio.py`` pick a greatest or least and could pass on missing or truncated input.
     - serious
     - The phase command requires all nine runs; all three get order and missing-input tests.
     - Cases with a deleted and a truncated raw file, and the extreme value placed first and last. ``tests/test_resistor_ratio.py`` holds the order, hand-solution and missing-model cases of ``resistor_ratio.py``. The phase command and ``weights.py`` wait for the driver.
     - in part
   * - 8
     - The requirements name the kit's KLayout LVS, and ``signoff`` runs Magic and Netgen.
     - serious
     - The kit's ``run_lvs.py`` runs on every cell as a stand-in, and the gap stays open as a ``tool:`` row.
     - ``klayout_lvs`` on every cell and on ``bias_tile`` in pytest, and ``test_shorted_core_resistor_fails_klayout_lvs`` with the ``reference_resistor_shorted`` patch, which ``signoff`` catches by lvs.
     - yes
   * - 9
     - With every current scaled by the reference, a 13 uA reference would take the tile past 60 uA.
     - minor
     - Core at 2 x 5 uA, outputs as 1:2 copies and 1.25 uA cascode bias.
     - ``dc.itotal_ua`` at every corner and temperature, 20.3 uA at most for the reference alone. The whole tile waits for the distribution tree and the driver.
     - in part
   * - 10
     - Complementary phases cross at VDD/2, so both switches of a pair are partly off at each edge and the cascoded source leaves saturation.
     - minor
     - Skewed inverters make the switch gates cross below about 0.2 V.
     - The phase command at its nine points, and every tail probed in the ``fft`` bench.
     - no
   * - 11
     - C_REF with a full ring of dummy units takes far more area than its budget.
     - minor
     - Dummy units at both ends of every row only.
     - ``bias_tile.area_um2`` and a pytest of the ``CapacitorArray`` bounding box.
     - no
   * - 12
     - With only the PMOS mirror cascoded, the drain of the degenerated core device follows the supply, and the line row is not shown to hold.
     - serious
     - The degenerated device is cascoded too.
     - The ``line`` bench at every corner and temperature, which prints that drain voltage at 1.08 V and 1.32 V (0.412 V and 0.422 V at slow and -40 C) and a change of 2.07% at most.
     - yes
   * - 13
     - ``signoff`` runs a command bench once per corner, so a phase command that sweeps nine points itself would run 27 transients.
     - serious
     - The locked phase row names the tt corner only, with its reason.
     - A count of the phase runs after ``signoff run --only spec``.
     - no
   * - S1
     - The only start-up test is a fast supply ramp, which can start the core through its own capacitance. A core held off at a constant 1.08 V, with the cascode bias branches off too, may stay dead while both start-up rows pass.
     - serious
     - The start-up bench adds a transient at constant VDD from the off state at every corner and temperature, and ``isnk0`` must reach 7 to 13 uA. The start-up circuit injects into the core's PMOS gate and into ``vcp``, so it also sets up the cascode bias.
     - ``startup.held_iref_ua`` at every corner and temperature (row startup_held) and at the six crossing corners.
     - yes
   * - S2
     - Defined by the last exit from the band, ``t90_us`` reads 0 for a core that starts late and rises into the band once, and it under-reports an overshoot.
     - serious
     - ``t90_us`` is the last instant outside the band minus the end of the ramp, and 0 only if the current is in band from the end of the ramp on.
     - The late-start, overshoot and band-edge cases of ``tests/test_startup_measure.py``, and row startup_time.
     - yes
   * - S3
     - The PMOS outputs ``isrc0`` and ``isrc1`` were neither sized nor measured for matching. An 8 um2 device misses the 3% three-sigma row once its gm/Id is above about 9 /V (``three_sigma_pct`` of ``aalbiasprims.design.matching`` with the kit's PMOS coefficients), which a weakly inverted mirror reaches.
     - serious
     - ``source_mirror`` is sized from the kit's PMOS coefficients, 32 um2 per output. The ``mc`` bench will get an ``isrc0`` to ``isrc1`` figure held to the same limit.
     - ``test_mirror_outputs_are_sized_for_two_and_a_half_percent`` on ``source_mirror``. The figure is listed in ``signoff/pending`` under ``mismatch``.
     - in part
   * - T1
     - The extracted netlist drops the rsil model's contact-end resistance (``postsim=1``), and Magic adds about 15 Ohm per contact with no temperature coefficient, so a 0.5 um by 10 um unit reads 13% high at -40 C. A core resistor sized on schematic units takes the 7.41 uA low end of the probe to about 6.6 uA after extraction.
     - serious
     - ``resistor_ratio.py`` and the centring of the current use units as extracted, and long units keep the contacts' share small.
     - The ``dc`` bench after extraction at -40 C (7.30 uA at slow), and the tests of the unit model against ``signoff extract`` of one rsil and one rppd unit in ``tests/test_resistor_ratio.py``.
     - yes
   * - T2
     - With the probe's sizes, the output stage and the PMOS copy alone give the reference current about 1.4% sigma from mismatch, so a 1% row can't be met without gate area that the budget did not carry.
     - serious
     - The row ``iref_mismatch`` holds sigma over mean to 1.5%, with a budget for each stage (pair 0.8%, core PMOS mirror 0.5%, PMOS copy 0.4%, NMOS diode and output 0.6%) and 2300 um2 for the reference core.
     - ``mc.iref_ua`` at 40 samples in CI (1.00%), and ``test_every_stage_of_the_tile_meets_its_share`` on the budget of ``aalbiasprims.design.reference``. The 300-sample run comes with the distribution tree.
     - in part
   * - T3
     - The extracted netlist renumbers devices, so an ``fft`` bench that reads vds against vdss fails every run and crashes under the ``middle_weight_halved`` fault, which is no catch.
     - serious
     - ``fft`` reads only ports, a ``headroom`` bench reads node voltages by name after extraction, and vds against vdss is run on the schematic at the crossing corners.
     - ``signoff run`` catching ``middle_weight_halved`` by ``spec:hd3``, and the headroom figures at every corner.
     - no
   * - T4
     - The bottom plate of C_REF is Metal5, where the supply straps run, so C_REF placed over the DC arrays would short a strap or leave the cells below it without a supply.
     - serious
     - C_REF has an area of its own with its bottom plate on ``VSS``, and the straps keep clear of it.
     - ``lvs`` and ``drc`` of the tile.
     - no
   * - T5
     - ``.ic`` in a deck applies to every transient in it, so the ramp run would also start from the held-off state, and a final value taken at the end of a short run can hide a late start.
     - minor
     - The held-off run is an ngspice process of its own, and the ramp run lasts 12 us with its final value the mean of the last 1 us.
     - ``benches/startup.py`` runs the two decks as two processes, and ``tests/test_startup_measure.py`` holds the late start, the overshoot and the mean of the last 1 us.
     - yes
   * - T6
     - In a shared strip a finger's SA grows with its place, so an ABBA row gives A and B different sets of diffusion lengths.
     - minor
     - Each device of a group takes the same set of SA and SB per unit. Every unit of a matched array sits in an island of one unit, or of two units that mirror each other, ending in dummies at the array's pitch.
     - The ``surroundings`` check on every cell, with a unit one place off and a dummy one grid step off in ``tests/test_check_surroundings.py`` (see R3).
     - yes
   * - R1
     - ``centroids`` and ``guard_rings`` took the matched groups from the layout's connectivity alone, so a layout with no group passed both. With the gate bus of an array removed, ``centroids`` passed, and two MOS fingers with no ring passed ``guard_rings``.
     - serious
     - Every check takes the groups that it expects from the cell's SPICE view and fails when the layout lacks one or when the netlist has none. ``guard_rings`` fails an active MOS outside a ring, and ``lef_pins`` fails a cell with no pins.
     - ``test_checks_miss_no_group_when_the_buses_are_gone`` on every cell, ``test_group_without_gate_labels_fails`` and ``test_cell_without_matched_group_fails`` for each check, ``test_fingers_without_a_ring_fail`` and ``test_cell_without_pins_fails``.
     - yes
   * - R2
     - With the Metal1 and the contacts of one whole side of a ring removed, every own check, DRC and both LVS runs passed in all three cells, and with the ring's single Via1 to its trunk deleted, ``guard_rings`` passed.
     - serious
     - ``guard_rings`` requires Metal1 along each of the four sides with no more than 1 um between contacts under it, and a path in metal from the ring to a label of the group's bulk net. Every tie of a bus, track or ring to a trunk has two cuts in each via layer.
     - ``test_side_without_metal_and_contacts_fails``, ``test_contact_gap_limit`` (995, 1000 and 1005 nm), ``test_ring_without_a_metal_path_to_its_rail_fails``, ``test_guard_rings_fails_a_cut_tie_or_a_bare_side`` on every cell, and ``test_every_tie_to_a_trunk_has_two_cuts_in_each_via_layer``.
     - yes
   * - R3
     - In ``core_pair`` the islands were a dummy, two ``mb`` units, ``ma`` alone, two ``mb`` units and a dummy. The ``ma`` fingers had 0.38 um of diffusion on the source side and half of the ``mb`` fingers 1.76 um, and the end dummies sat 1.06 um of poly space from the first active gate against 0.38 um inside an island, as ``surroundings`` read them from the landed layout. A stress weighting of 1/(SA+L/2) + 1/(SB+L/2), computed from those lengths with L = 1 um, differed by about 1.5 times between the two devices, which the kit's models cannot show.
     - serious
     - Every unit of a matched array sits in an island of one unit, or of two units on one source, that ends in a dummy finger at the array's pitch. The ``surroundings`` check compares the sets per unit and the gate spacings.
     - ``surroundings`` on every cell in ``tests/test_cells.py``, ``test_unit_one_place_off_fails``, ``test_dummy_one_grid_step_off_fails`` and ``test_every_device_of_a_group_has_the_same_surroundings_per_unit``.
     - yes
