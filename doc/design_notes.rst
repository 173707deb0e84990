Design notes
============

Loop
----

The loop gain of tia_core is the product of three stages. The common-gate
stage (W 48, L 0.15) runs at 40 uA a side into 11.8 kOhm (four strips of
res_high_po in series), and its input resistance of about 1.5 kOhm makes it
a weak buffer on purpose. It is wide to keep its flicker noise down. The CS pair (W 70, 1.25 mA a side) into 340 Ohm and the followers
(W 120, 0.75 mA a side) follow. At tt the loop gain at 1 MHz is 13.5 on the
schematic with the extracted wire loads (``tia_loop_cf``) and 14.6 on the
extracted core (``tia_loop``), and over the four corners it ranges from 12.7
to 20.1 on the extracted core, so T/(1+T) moves the transimpedance by about
0.25 dB.

The input node carries the photodiode's 150 fF, a 0.48 pF MIM, the wiring and
the sink. With Rf in parallel with the common-gate input resistance this puts
the input pole below the crossover. Cf (0.33 pF) places the phantom zero on
it. The CS pair's gate-drain capacitance splits the stage-1 and stage-2
poles, which is why the pair has no cascode.

You can read the margins below from ``tia_loop_cf`` in
``signoff run signoff/artia_schematic.toml`` (schematic with the extracted
wire loads) and from ``core_loop`` in ``signoff run signoff/tia_core.toml``
(extracted core), both at tt, as ``.ci/run`` ran them at commit de9fb60.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
     - Source
   * - Loop gain at 1 MHz
     - 13.5
     - tia_loop_cf
   * - Crossover with Cf
     - 742 MHz
     - tia_loop_cf
   * - Crossover with Cf at 0.001 times
     - 620 MHz
     - tia_loop_cf
   * - Margin with Cf
     - 64.6 deg
     - tia_loop_cf
   * - Margin with Cf at 0.8 and 1.25 times
     - 61.7 and 66.0 deg
     - tia_loop_cf
   * - Margin with Cf at 0.001 times
     - 28.2 deg
     - tia_loop_cf
   * - Margin on the extracted core
     - 67.5 deg at 830 MHz
     - core_loop

The pole frequencies below were estimated from a stage-by-stage AC run of the
broken loop at tt, made outside the repository on the schematic with the
extracted wire loads. Each is extrapolated from the lag of that stage alone at
100 MHz or 1 GHz.

.. list-table::
   :header-rows: 1

   * - Pole
     - Frequency
   * - Stage-1 drain (R1 with the CS input and its Miller capacitance)
     - about 110 MHz
   * - Input node, Cf removed
     - about 300 to 400 MHz (20 degrees at 100 MHz, 52 at 500 MHz)
   * - CS drain (R2)
     - about 4 GHz (14 degrees at 1 GHz)
   * - Follower output, with the comparator and 100 fF
     - 9 degrees of lag at 1 GHz, rising past 45 degrees near 2 GHz

The CS drain pole sits more than five times above the 742 MHz crossover, and
the follower reaches 45 degrees of lag only above 2.5 times the crossover.

Common-mode loop
----------------

``tia_loop`` also drives its probes in phase. The common-mode loop is a
band-pass that rises above unity between about 1 and 100 MHz at the slow
corners, because the inputs couple into the shared CG gate node vcg and the
sink bias. The loop keeps a wide margin where it crosses unity on the way
down, in ``signoff sim signoff/artia.toml tia_loop`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak gain
     - Margin at the crossing
   * - tt
     - 0.4 dB
     - 169 deg at 22 MHz
   * - ss_cold
     - 9.8 dB
     - 131 deg at 84 MHz
   * - ss_hot
     - 12.6 dB
     - 127 deg at 110 MHz
   * - ff_cold
     - -2.1 dB
     - no crossing

Power
-----

The amplifier now takes 4.5 mA, and ``link`` reads 8.08 mW for the whole IP
at tt in ``.ci/run`` at commit de9fb60. That is above the 6.4 mW of the first plan's budget and inside the
11 mW limit. The CS stage and the followers carry more current than planned,
because a low R2 keeps the CS drain pole high and a strong follower keeps the
output pole high.

Model
-----

The model (``model/``) runs as the command testbench ``model`` of
``signoff/artia.toml`` at each corner, on the same netlists as the other
testbenches (the extracted core and the schematic bias, DAC and comparator).
It simulates the blocks, reads the results and prints its figures.

.. list-table::
   :header-rows: 1

   * - Run
     - What the model takes from it
   * - Whole amplifier, loop closed, code 0
     - the core's own transimpedance and -3 dB bandwidth, the input-referred
       noise density, and the output step of each DAC bit alone at each sign
   * - Loop broken between the outputs and the feedback networks (1 kH
       inductors for the operating point, 1 F to the drive for AC)
     - the forward transimpedance a(s) with the feedback side at AC ground,
       and the feedback network b(s) as the current into the held inputs per
       volt across the feedback side
   * - Ten mismatch samples of the whole amplifier, seeds 1 to 10, each its
       own ngspice run
     - the output offset at code 0 and the supply-to-output transfer
   * - Ten mismatch copies of the comparator in one run, seed 1
     - the trip point of each copy with chop low and with chop high (its
       decision inverted), from a staircase of 0.8 mV steps and then one of
       0.1 mV steps
   * - A 10 mV step through the comparator's filter, avg high
     - the filter's time constant, read on filt_p and filt_n
   * - The ten amplifier samples again at -20 C and at 105 C, at the corner's
       process and supply
     - each sample's drift of the output offset over temperature

The closed loop is A(s) = a(s)/(1 + a(s) b(s)), formed with the control
package. Its -3 dB bandwidth lies 4.4 to 6.4 % under the core's own at the
four corners in ``signoff run signoff/artia.toml`` at commit 14f8516. The
broken loop removes the feedback network's load from the outputs, so a(s) b(s)
carries slightly more gain and less phase lag than the loop itself. At
ff_cold it reads 13.0 at 1 MHz and crosses unity near 917 MHz with 72.9
degrees of margin, interpolated between the sweep points of the model run of
``make plots`` at commit 14f8516, where ``tia_loop`` reads 12.7 and 69.6
degrees at 883 MHz (``signoff sim signoff/artia.toml tia_loop --corner
ff_cold`` at the same commit). With the larger margin the model's closed loop peaks
less and falls 3 dB sooner. The model also leaves out the feed-forward
through Rf and Cf.

The search is emulated bit by bit on 1000 samples of the amplifier's offset
and of the comparator's trip point, each drawn from a normal distribution
with the mean and sigma of the short runs (seeds 2026 and 2027), and with the
DAC steps of the closed-loop run. The eye is the PRBS7 pattern (two periods,
0 to 50 uA, 0.15 ns edges) through A(s) in periodic steady state. The sampling
phase is taken where the clean eye is widest, the 200 MHz ripple (50 mV
peak-to-peak on the supply times the worst sample's supply gain) is then tried
at 16 phases at that point, and 14.07 sigma of the output noise (a bit error
ratio of 1e-12) is taken off the smallest opening. The output noise is the
input density times the magnitude of A(s), integrated from 0.1 MHz to 10 GHz. ngspice has no
periodic noise analysis, so the comparator's noise is left out of the search.

The refinement and the tracking loop are emulated decision by decision in
``model/track.py``, register by register as ``rtl/offset_calibration.sv``
acts, on the same 1000 samples. The comparator's offset and its residual
after chopping are drawn from the two trips of the ten copies. In traffic the
comparator sees the model's periodic PRBS7 output through the measured filter,
sampled at the falling edges of a 50.125 ns clock, so that the decisions walk
through the pattern as in the ``track`` testbench, with each sample at a
random data phase. Every decision, on the filtered path too, carries the
direct path's output noise (0.59 mV at tt), which overstates what the filter
passes. Acquisition starts from the refinement's code, with the traffic
arriving at the first tracking test. Kick and chop charge on the filter and
the DAC's glitch are not modelled.
