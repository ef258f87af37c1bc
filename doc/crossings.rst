Crossing corners
================

The corners that CI runs (tt, slow and fast) tie process, supply and passives together. The crossings of the specification's ranges are run outside CI through ``signoff/bias_tile_crossings.toml``, which includes the locked corners and the locked crossing corners, before a block's rows count as closed. A crossing that misses a row is mended and added to the CI corners, or listed here with its reason.

Reference
---------

``dc`` and ``startup`` ran on the extracted tile at commit 6253870 with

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
     - 7.303 / 7.773 / 8.323
     - 11.92 / 12.66 / 13.56
     - 0.547 / 0.301 / 0.173
     - 7.304 / 7.773 / 8.324
   * - fast_hot_low (ff, 1.08 V, bcs)
     - -40 / 27 / 125
     - 10.25 / 10.76 / 11.95
     - 16.84 / 17.67 / 19.74
     - 0.054 / 0.032 / 0
     - 10.25 / 10.76 / 11.95
   * - slow_low_passives (ss, 1.2 V, bcs)
     - -40 / 27 / 125
     - 9.949 / 10.56 / 11.33
     - 16.23 / 17.21 / 18.48
     - 0.254 / 0.150 / 0.077
     - 9.946 / 10.56 / 11.33
   * - fast_high_passives (ff, 1.2 V, wcs)
     - -40 / 27 / 125
     - 7.689 / 8.043 / 9.114
     - 12.67 / 13.27 / 15.23
     - 0.181 / 0 / 0
     - 7.689 / 8.043 / 9.114
   * - sf (1.2 V, typ)
     - -40 / 27 / 125
     - 8.625 / 9.104 / 9.768
     - 14.13 / 14.90 / 16.04
     - 0.327 / 0.214 / 0
     - 8.625 / 9.104 / 9.768
   * - fs (1.2 V, typ)
     - -40 / 27 / 125
     - 8.718 / 9.139 / 9.980
     - 14.28 / 14.97 / 16.44
     - 0.270 / 0.026 / 0
     - 8.718 / 9.140 / 9.980

The lowest reference current of all, 7.303 uA, is at slow_cold and -40 C, the same point as the CI corner slow at -40 C, 4.3% above the 7 uA limit. The highest of the crossings, 11.95 uA at fast_hot_low and 125 C, stays below the 12.14 uA of the CI corner fast at 125 C. The whole run took 2 minutes 9 seconds on 6 cores.
