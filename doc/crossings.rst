Crossing corners
================

The corners that CI runs (tt, slow and fast) tie process, supply and passives together. The crossings of the specification's ranges are run outside CI through ``signoff/bias_tile_crossings.toml``, which includes the locked corners and the locked crossing corners, before a block's rows count as closed. A crossing that misses a row is mended and added to the CI corners, or listed here with its reason.

Reference
---------

``dc`` and ``startup`` ran on the extracted tile at commit a1ed65f with

.. code-block:: sh

   signoff sim signoff/bias_tile_crossings.toml dc startup \
       --corner slow_cold,fast_hot_low,slow_low_passives,fast_high_passives,sf,fs \
       --at temp=-40,27,125 -j 6 --out /tmp/cross

Every row that the two benches print was met at all 18 points, so no crossing was added to the CI corners.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - ``iref_ua``
     - ``itotal_ua``
     - ``t90_us``
     - ``held_iref_ua``
   * - slow_cold (ss, 1.08 V, wcs)
     - -40 / 27 / 125
     - 7.618 / 7.957 / 8.387
     - 12.56 / 13.18 / 13.98
     - 1.257 / 0.820 / 0.384
     - 7.618 / 7.957 / 8.387
   * - fast_hot_low (ff, 1.08 V, bcs)
     - -40 / 27 / 125
     - 10.47 / 10.91 / 11.65
     - 17.62 / 18.40 / 19.75
     - 0.384 / 0.292 / 0
     - 10.47 / 10.91 / 11.65
   * - slow_low_passives (ss, 1.2 V, bcs)
     - -40 / 27 / 125
     - 10.28 / 10.76 / 11.40
     - 17.01 / 17.90 / 19.06
     - 0.724 / 0.548 / 0.260
     - 10.28 / 10.77 / 11.40
   * - fast_high_passives (ff, 1.2 V, wcs)
     - -40 / 27 / 125
     - 7.841 / 8.140 / 8.709
     - 13.30 / 13.86 / 14.98
     - 0.302 / 0.258 / 0
     - 7.841 / 8.140 / 8.709
   * - sf (1.2 V, typ)
     - -40 / 27 / 125
     - 8.883 / 9.269 / 9.785
     - 14.82 / 15.53 / 16.51
     - 0.459 / 0.391 / 0.093
     - 8.883 / 9.269 / 9.785
   * - fs (1.2 V, typ)
     - -40 / 27 / 125
     - 8.896 / 9.261 / 9.817
     - 14.93 / 15.60 / 16.62
     - 0.440 / 0.377 / 0
     - 8.896 / 9.261 / 9.817

The lowest reference current of all, 7.618 uA, and the longest start-up, 1.26 us, are at slow_cold and -40 C, the same point as the CI corner slow at -40 C. The highest of the crossings, 11.65 uA at fast_hot_low and 125 C, stays below the 11.71 uA of the CI corner fast at 125 C. The whole run took about 2 minutes on 6 cores.
