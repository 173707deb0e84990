Crossings
=========

The four corners of ``signoff/artia.toml`` pair slow devices with high
resistors and fast devices with low ones. The specification's ranges also
allow the other pairings, so the shortest testbenches and the link are run
once at five crossings with ``make crossings``, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.71 V
     - 105 C
     - low
   * - ss_cold_low
     - ss
     - 1.71 V
     - -20 C
     - low
   * - ff_cold_high
     - ff
     - 1.89 V
     - -20 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 C
     - low
   * - ff_hot_high
     - ff
     - 1.89 V
     - 105 C
     - high

``crossings/artia_crossings.toml`` runs tia_ac, tia_loop, tia_noise,
comparator, offset_dac and link on the extracted core, and
``crossings/artia_schematic_crossings.toml`` runs tia_op and tia_loop_cf on
the schematic with the extracted wire loads. Both hold the specification's
limits and the project's rows. The figures below are those of
``make crossings`` at commit 14c8138, tabulated by ``crossings/table.py``
into ``crossings/table.rst``.

Every row is met at every crossing. The transimpedance spans 63.48 dBOhm
(ss_cold_low) to 66.52 dBOhm (ff_hot_high), so it keeps 0.48 dB inside both
limits, and every device keeps at least 66 mV of saturation margin. The
link has no bit error at any crossing.

Two figures miss a budget of the plan, though no limit. The bandwidth falls
to 386 MHz at ff_cold_high and 367 MHz at ff_hot_high, under the 400 MHz
budget for the crossings (the specification's stretch row of 400 MHz is set
on the corners, where the lowest is 404 MHz). Both crossings put high
resistors and high capacitors together, which lowers the phantom zero
1/(2 pi Rf Cf) that bounds the closed-loop bandwidth. The smallest margin
with Cf at 0.8 and 1.25 times its value is 57.4 degrees at ss_cold_low,
0.4 degrees above its 57 degree row.

``crossings/artia_crossings.toml`` also holds comparator_chop and
calibration, with the background mode's rows on the nominal circuit (no
mismatch). ``make crossings`` was not rerun in full after they were added, so
``crossings/table.rst`` below does not yet hold them. Each was run alone at
the five crossings with ``signoff sim crossings/artia_crossings.toml BENCH
--corner CROSSING`` at commit bbba8f0, and every row is met:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Comparator residual (mV)
     - Decision (ns)
     - Offset in cycle 16 (mV)
     - Offset in cycle 64 (mV)
   * - ss_hot_low
     - 0
     - 1.68
     - 0.82
     - 0.82
   * - ss_cold_low
     - 0
     - 3.46
     - 0.74
     - 0.74
   * - ff_cold_high
     - 0.03
     - 1.29
     - 1.06
     - 0.00
   * - ff_hot_low
     - 0.03
     - 1.19
     - 0.83
     - 0.00
   * - ff_hot_high
     - 0.03
     - 0.93
     - 1.15
     - 0.00

The search finishes in cycle 10 at every crossing. At the two ss crossings
the refinement finds no code closer than the search's, so both offsets are
equal.

.. include:: ../crossings/table.rst
