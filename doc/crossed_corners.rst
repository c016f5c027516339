.. ---------------------------------------------------------------------------
.. crossed_corners.rst   block benches at crossed corners
.. ---------------------------------------------------------------------------

=================================
escort-lock crossed-corner record
=================================

1. Crossings
============

The locked corners pair slow transistors with low supply and wcs passives, and
fast transistors with high supply and bcs passives. The specification's ranges
also allow the crossings given in the following table, which ``make crossed``
runs through benches/crossed.toml. They are kept out of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd, vdd_hv
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 1.32 V, 3.6 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V, 3.0 V
     - 85 C
     - bcs
   * - tt_wcs
     - tt
     - 1.20 V, 3.3 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 1.20 V, 3.3 V
     - 27 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V, 3.0 V
     - -40 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V, 3.6 V
     - -40 C
     - wcs

2. Results
==========

Each block's shortest bench ran once at every crossing. The figures are given
in the following table, from ``make crossed`` with the converters extracted
and every other cell as schematic (the detector was drawn after this run).
The restart and chain figures come from a second run of those two benches
after the reset pull-ups were widened (section 3). loop_ac ran with the
search's earlier accept window of 40 MHz, so its operating range is wider
than the nearer-band search allows.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_high
     - ff_hot_low
     - tt_wcs
     - tt_bcs
     - ss_cold_bcs
     - ff_cold_wcs
   * - band_low_edge (at most 2.30 GHz)
     - 2.088
     - 2.251
     - 2.085
     - 2.254
     - 2.261
     - 2.074
   * - band_high_edge (at least 2.50 GHz)
     - 2.558
     - 2.740
     - 2.560
     - 2.739
     - 2.754
     - 2.547
   * - band_overlap (at least 20%)
     - 36.3
     - 50.1
     - 39.5
     - 46.9
     - 48.8
     - 41.9
   * - vco_startup (at least 400 mV)
     - 921
     - 884
     - 791
     - 1047
     - 816
     - 976
   * - converter_duty (at most 1%)
     - 0.256
     - 0.343
     - 0.204
     - 0.195
     - 0.318
     - 0.159
   * - divider stack margin (mV)
     - 27.7
     - -27.5
     - 13.0
     - 20.9
     - 111.9
     - -172.8
   * - divider_restart (at most 90 deg)
     - 44.9
     - 44.7
     - 0.1
     - 44.9
     - 45.5
     - 44.9
   * - bias_startup (at least 0.95)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - beat_gap (at most 15 cycles)
     - 12.80
     - 12.79
     - 12.79
     - 12.80
     - 12.84
     - 12.80
   * - beat_sense (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - spur (at most -60 dBc)
     - -118.2
     - -123.0
     - -120.4
     - -119.2
     - -113.1
     - -114.6
   * - phase_margin (at least 50 deg)
     - 47.8
     - 48.3
     - 47.5
     - 49.3
     - 45.4
     - 40.7
   * - crossover (at least 8 MHz)
     - 9.92
     - 6.97
     - 10.55
     - 9.26
     - 5.90
     - 15.01

The divider stack margin is judged by the divider_headroom row only at
1.08 V and -40 C, where ss_cold_bcs holds it. At the other crossings the data
pairs enter triode at the peak of the larger swing, as at tt and ff_cold.

3. Failures and their cover
===========================

The divider restart failed at ss_cold_bcs with the first reset pull-ups: the
second div I edge after release spread by 229.8 degrees over the eight VCO
phases, a capture half a period off, and ff_hot_low read 88.7 degrees. The
pull-ups were widened from 12 um to 18 um per unit of stage size. The case
is kept as the row divider_restart_crossed, which the restart bench runs at
ss_cold with the passives swapped to bcs.

Phase margin and crossover miss at every crossing, as they do at the locked
corners. The cause and the attempts are in the design notes (section 3.14),
and both rows stand in the pending list.

No other block stopped working or missed a row at a crossing.
