Planted faults
==============

Each planted fault is a patch in ``tests/faults/`` that ``signoff run
signoff/artia.toml`` applies to a copy of the project, rebuilds where the
entry says so, and reruns the row that must then fail, at every corner. The
patch itself says in its first lines that it is a deliberate test bug. A fault
that crashes a testbench counts as missed, so every fault is aimed at a short
testbench that still completes with the slip in place.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Row that must fail
     - Testbench
   * - ``dac_bit5_unit_missing.patch``
     - the DAC's bit 5 is built with one unit cell too few
     - ``dac_dnl``
     - offset_dac
   * - ``rf_strips_short.patch``
     - both Rf strips drawn 2.4 um long in ``layout/tia_core.py`` (built with
       ``make layout``), which LVS lets through
     - ``zt``
     - tia_ac on the extracted core
   * - ``comparator_pair_unequal.patch``
     - the comparator's Xinput_n drawn with fifteen fingers instead of sixteen
     - ``comparator_offset``
     - comparator_offset
   * - ``logic_keep_inverted.patch``
     - the search clears a trial bit when the comparator agrees with the sign,
       and keeps it when it does not
     - ``logic_bench``
     - logic (Verilator bench)
   * - ``logic_chop_lag.patch``
     - the chopped decision is inverted with the chop being registered at the
       reading edge instead of the chop under which it was taken
     - ``logic_bench``
     - logic (Verilator bench)

Comparator pair drawn unequal
-----------------------------

The figures of this section are for the cell before its front end, whose
input pair had eight fingers a side and the patch seven. On the present cell
(sixteen fingers a side, fifteen with the patch) the patched comparator_offset
reads 3.5 mV at tt in a ``signoff sim`` run on a patched copy outside CI.

With seven fingers on one side, the comparator's systematic offset reads
3.5 mV at every corner on the comparator_offset testbench (2 mV steps out
there) in the faults check of ``signoff run signoff/artia.toml --release`` at
commit 14f8516, against 0 mV on the clean cell and the 1 mV limit of the row. The
finer steps of a scratch run put it at 2.65 mV (ss_cold) to 4.1 mV (ss_hot).

The same slip moves the model, because the model draws its comparator trips
from ten mismatch copies of the schematic comparator at the same corner. The
table gives the model's figures at tt from ``signoff sim signoff/artia.toml
model --corner tt``: clean, in the run of ``make plots`` at commit 14f8516,
and with the patch applied to a copy of that commit (both runs outside CI).

.. list-table::
   :header-rows: 1

   * - Model figure at tt
     - Clean
     - Pair unequal
   * - Comparator trip, mean of 10 copies
     - 0.24 mV
     - 3.68 mV
   * - Comparator trip, sigma of 10 copies
     - 1.81 mV
     - 1.56 mV
   * - Offset after calibration, sigma, 1000 samples
     - 1.70 mV
     - 1.63 mV
   * - Offset after calibration, worst, 1000 samples
     - 5.19 mV
     - 7.82 mV
   * - Offset before calibration, sigma, 1000 samples
     - 2.02 mV
     - 2.02 mV

The search settles on the comparator's trip point, so the residual offset
moves by the comparator's systematic offset and the worst sample grows by
2.6 mV. The sigma after calibration is taken about the mean and hardly moves.

Search keep rule inverted
-------------------------

The Verilator bench counts 8478 failed checks of code, done and cmp_en with
the keep rule inverted, and none on the clean logic, in the faults and spec
checks of ``signoff run signoff/artia.toml --release`` at commit 14f8516.

Chopped decision with the wrong cycle's chop
--------------------------------------------

With the decision inverted by the chop that is being registered at the
reading edge, the last decision of each tracking vote, where chop changes,
reads the wrong way. The Verilator bench counts 13 failed checks with the
patch, in a run on a patched copy outside CI, and none on the clean logic.
Its alternating comparator case, in which every vote is settled by its last
decision, makes the slip show on every run rather than only in noisy cases.
