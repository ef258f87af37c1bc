Design review
=============

The plan of the library and the tile was reviewed before design work by reviewers who had only the customer requirements and the plan. Each finding below is a failing case that the plan was fixed for. The last column says whether the test or run that covers it exists in the project yet. Cases S1 to S3 come from a second reading of the plan and the specification, in which nothing was simulated.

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
     - A strip is shared only where its net is the same on both sides. Otherwise each unit is an island, and every row still ends in dummies, which the netlist lists.
     - ``test_strips_share_diffusion_only_within_one_net``, ``test_core_pair_islands_separate_the_two_sources``, the label-per-net test on every cell, and ``signoff`` lvs on ``core_pair``.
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
     - The ``dc`` bench before and after layout, and the crossing corners.
     - no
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
     - ``signoff sim`` of ``startup`` at the fast corner, and a test of the measure on an early waveform.
     - no
   * - 7
     - The phase command, ``weights.py`` and ``resistor_ratio.py`` pick a greatest or least and could pass on missing or truncated input.
     - serious
     - The phase command requires all nine runs; all three get order and missing-input tests.
     - Cases with a deleted and a truncated raw file, and the extreme value placed first and last.
     - no
   * - 8
     - The requirements name the kit's KLayout LVS, and ``signoff`` runs Magic and Netgen.
     - serious
     - The kit's ``run_lvs.py`` runs on every cell as a stand-in, and the gap stays open as a ``tool:`` row.
     - ``klayout_lvs`` on every cell in pytest. The resistor-short fault must fail it too once the reference exists.
     - in part
   * - 9
     - With every current scaled by the reference, a 13 uA reference would take the tile past 60 uA.
     - minor
     - Core at 2 x 5 uA, outputs as 1:2 copies and 1.25 uA cascode bias.
     - ``dc.itotal_ua`` at every corner and temperature.
     - no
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
     - The NMOS pair is cascoded too.
     - The ``line`` bench at slow, -40 C and 125 C, printing that drain voltage.
     - no
   * - 13
     - ``signoff`` runs a command bench once per corner, so a phase command that sweeps nine points itself would run 27 transients.
     - serious
     - The locked phase row names the tt corner only, with its reason.
     - A count of the phase runs after ``signoff run --only spec``.
     - no
   * - S1
     - The only start-up test is a fast supply ramp, which can start the core through its own capacitance. A core held off at a constant 1.08 V, with the cascode bias branches off too, may stay dead while both start-up rows pass.
     - serious
     - Not built yet. The start-up bench must add a transient at constant VDD from the off state at every corner and temperature, and ``isnk0`` must reach 7 to 13 uA. The start-up circuit must also set up the cascode bias.
     - Listed in ``signoff/pending`` under ``startup_time`` and ``startup_final``.
     - no
   * - S2
     - Defined by the last exit from the band, ``t90_us`` reads 0 for a core that starts late and rises into the band once, and it under-reports an overshoot.
     - serious
     - Not built yet. ``t90_us`` is the last instant outside the band minus the end of the ramp, and 0 only if the current is in band from the end of the ramp on. It is tested with a late monotonic start and with an overshoot.
     - Listed in ``signoff/pending`` under ``startup_time``.
     - no
   * - S3
     - The PMOS outputs ``isrc0`` and ``isrc1`` were neither sized nor measured for matching. An 8 um2 device misses the 3% three-sigma row once its gm/Id is above about 9 /V (``three_sigma_pct`` of ``aalbiasprims.design.matching`` with the kit's PMOS coefficients), which a weakly inverted mirror reaches.
     - serious
     - ``source_mirror`` is sized from the kit's PMOS coefficients, 32 um2 per output. The ``mc`` bench will get an ``isrc0`` to ``isrc1`` figure held to the same limit.
     - ``test_mirror_outputs_are_sized_for_two_and_a_half_percent`` on ``source_mirror``. The figure is listed in ``signoff/pending`` under ``mismatch``.
     - in part
