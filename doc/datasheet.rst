artia datasheet
===============

artia is a fully differential transimpedance amplifier for the optical receive
lanes of chip-to-chip links, on SKY130 at 1.8 V. It turns the current of a
photodiode (0 to 50 uA, up to 150 fF on each input) into a differential
voltage at 65 dBOhm over more than 300 MHz, and drives a next stage of 100 fF
a side. After reset, with the photodiode dark, it trims its own output offset:
a successive-approximation search on a 20 MHz clock sets a sign-magnitude
current DAC at the inputs from the decisions of an on-chip comparator. With
track low the code is then held until the next reset. With track high a
chopped refinement removes the comparator's own offset, and a background loop
then holds the mean of the traffic, read through a 1 us filter, at 0 V.

The amplifier has three stages inside a shunt-shunt loop: common-gate input
buffers, a resistor-loaded common-source pair and source-follower outputs.
Each feedback resistor (965 Ohm) is shunted by a 0.33 pF capacitor that
places a phantom zero near the loop crossover. The amplifier core is drawn
(131.0 x 65.7 um) and every figure of the core below is simulated on its
extraction. The bias, the DAC and the comparator are schematics.

.. image:: tia_core_layout.png
   :width: 480

Ports
-----

The analog top level is the subcircuit ``artia`` in ``cells/artia.spice``, and
the calibration logic is the module ``offset_calibration`` in
``rtl/offset_calibration.sv``. You connect the two as the table shows.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V supply and ground, shared with the logic beside the IP
   * - iref
     - input
     - 50 uA reference current into the bias block
   * - inp, inn
     - input
     - photodiode anode and cathode side: the photodiode current flows from
       inn to inp, and a current into inp lowers outp
   * - outp, outn
     - output
     - differential output, up to 100 fF of load a side
   * - clk
     - input
     - 20 MHz clock of the comparator and the logic, through about 1 kOhm
   * - q
     - output
     - comparator decision, 1 when outp is above outn (chop low); logic input cmp
   * - cmp_en
     - input
     - comparator enable, from the logic
   * - chop
     - input
     - swaps the comparator's inputs when high, from the logic
   * - avg
     - input
     - comparator reads the filtered outputs when high and the outputs
       themselves when low, from the logic
   * - sign, d5 to d0
     - input
     - DAC sign and code, from the logic (sign 1 sends current into inp)
   * - tsign, t5 to t0
     - input
     - comparator trim, sign and magnitude, from the logic (trim_sign,
       trim[5:0]); a positive code raises the chop-0 trip point
   * - rst_n
     - logic input
     - asynchronous reset of the search, active low
   * - done
     - logic output
     - high once the search has ended or a stored code is loaded
   * - track
     - logic input
     - static mode: low for the search alone, high for the refinement and the
       background loop
   * - load, preset[13:0]
     - logic input
     - load high takes preset in place of the search and the dark sequence,
       as a restore after power-up: preset[6] and preset[5:0] are the code's
       sign and magnitude, and with track high preset[13] and preset[12:7]
       the trim's; static

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - Temperature
     - -20 C
     - 27 C
     - 105 C
   * - Reference current iref
     -
     - 50 uA
     -
   * - Photodiode current
     - 0
     -
     - 50 uA
   * - Photodiode capacitance, each input
     -
     -
     - 150 fF
   * - Load, each output
     -
     -
     - 100 fF
   * - Clock clk
     -
     - 20 MHz
     -
   * - Reset release after the supply is up
     - 0.5 us
     -
     -

Electrical characteristics
--------------------------

The table gives each figure over the four corners of the specification (tt
at 1.80 V and 27 C, ss_cold at 1.71 V and -20 C, ss_hot at 1.71 V and 105 C,
ff_cold at 1.89 V and -20 C), with the typical value at tt. Figures come from
these runs:

.. list-table::
   :header-rows: 1

   * - Run
     - What it is
   * - C
     - ``signoff run signoff/artia.toml --release`` at commit 14f8516, four corners,
       the core extracted and the other blocks on their schematics, 30
       mismatch samples a corner for supply rejection and 10 for calibration
   * - B
     - ``signoff run signoff/artia.toml`` inside ``.ci/run`` on a clean clone
       of commit 3fcdeaa, with the comparator's front end and the background
       mode, four corners, 30 mismatch samples a corner for the chopped
       comparator and 10 for calibration (track high)
   * - S
     - ``signoff run signoff/artia_schematic.toml --release`` at commit
       14f8516, the core on its schematic with the extracted wire loads
   * - X
     - ``make crossings`` at commit 14c8138, the five crossings of
       ``doc/crossings.rst`` (extracted core), for the same design

A figure marked model comes from the Python model of run C, which is fed by
simulations of the extracted core at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Transimpedance, differential
     - 1 MHz
     - 63.48
     - 65.1
     - 66.60
     - dBOhm
     - extracted core, C
   * - Transimpedance at the crossings
     - 1 MHz
     - 63.48
     -
     - 66.52
     - dBOhm
     - extracted core, X
   * - -3 dB bandwidth
     - 150 fF per input, DAC at 0 and full scale
     - 401.8
     - 519.5
     - 674.3
     - MHz
     - extracted core, C
   * - -3 dB bandwidth at the crossings
     - as above
     - 367.3
     -
     - 739.7
     - MHz
     - extracted core, X
   * - Loop phase margin
     - differential loop
     - 64.4
     - 67.5
     - 69.6
     - deg
     - extracted core, C
   * - Loop phase margin at the crossings
     - differential loop
     - 63.2
     -
     - 71.9
     - deg
     - extracted core, X
   * - Input-referred noise current
     - 1 to 300 MHz, DAC at full scale
     - 108.1
     - 120.0
     - 142.7
     - nA rms
     - extracted core, C
   * - Input-referred noise at the crossings
     - as above
     - 105.9
     -
     - 148.8
     - nA rms
     - extracted core, X
   * - Supply to differential output gain
     - 1 to 300 MHz, worst of 30 samples, DAC at 0 and full scale of each
       sign
     -
     - -32.5
     - -30.9
     - dB
     - extracted core, C
   * - Output offset before calibration
     - 10 samples a corner, magnitude
     - 0.32
     -
     - 3.74
     - mV
     - extracted core, C
   * - Output offset after calibration
     - 16 cycles after reset release, 10 samples a corner
     - 0.41
     -
     - 3.85
     - mV
     - extracted core, C
   * - Calibration finished
     - cycles after reset release, every sample
     - 10
     - 10
     - 10
     - cycles
     - extracted core, C
   * - Power, reference included
     - PRBS7 at 400 Mb/s
     -
     - 8.08
     -
     - mW
     - extracted core, C
   * - Power at the crossings
     - as above
     - 7.55
     -
     - 8.64
     - mW
     - extracted core, X
   * - Eye opening, whole circuit
     - PRBS7 at 400 Mb/s, 0 to 50 uA, after calibration
     -
     - 90.0
     -
     - mV
     - extracted core, C
   * - Eye opening at the crossings
     - as above
     - 75.2
     -
     - 105.3
     - mV
     - extracted core, X
   * - Bit errors
     - as above, every corner and crossing
     -
     - 0
     - 0
     -
     - extracted core, C and X
   * - Saturation margin, vds - vdsat
     - amplifier, bias and DAC sources, DAC at 0 and full scale
     - 59.5
     -
     -
     - mV
     - schematic, S
   * - Loop phase margin, Cf at 0.8 to 1.25 times
     - differential loop
     - 60.7
     -
     -
     - deg
     - schematic, S
   * - DAC step, current
     - one LSB
     - 1.119
     - 1.123
     - 1.124
     - uA
     - schematic, C
   * - DAC step, differential output
     - one LSB, mean of the six bits
     - 0.77
     - 0.93
     - 1.12
     - mV
     - model, C
   * - DAC differential nonlinearity
     - worst code, magnitude
     -
     - 0.005
     - 0.009
     - LSB
     - schematic, C
   * - Comparator decision time
     - 0.5 mV input, clock fall to q, with the front end
     - 1.23
     - 1.55
     - 3.64
     - ns
     - schematic, B
   * - Comparator residual offset
     - mean of the chop 0 and chop 1 trips, worse of the direct and filtered
       paths, magnitude, 30 samples
     -
     - 0.28
     - 0.50
     - mV
     - schematic, B
   * - Comparator systematic offset
     - no mismatch, magnitude
     -
     - 0
     - 0
     - mV
     - schematic, C
   * - Model bandwidth against the core
     - magnitude of the difference
     - 4.4
     - 6.4
     - 6.4
     - %
     - model, C
   * - Eye opening under supply ripple
     - PRBS7 at 400 Mb/s, 50 mV peak-to-peak at 200 MHz, noise at 1e-12
     - 68.3
     - 81.6
     - 95.8
     - mV
     - model, C
   * - Output offset sigma before calibration
     - 1000 samples
     - 1.96
     - 2.02
     - 2.08
     - mV
     - model, C
   * - Output offset sigma after calibration
     - 1000 samples
     - 1.46
     - 1.70
     - 1.70
     - mV
     - model, C
   * - Largest output offset after calibration
     - 1000 samples
     - 4.80
     - 5.19
     - 5.19
     - mV
     - model, C
   * - Samples ending at full scale
     - 1000 samples
     -
     - 0
     - 0
     -
     - model, C
   * - Output offset in cycle 16, track high
     - 10 samples a corner, magnitude, during the refinement
     -
     - 2.57
     - 2.57
     - mV
     - extracted core, B
   * - Output offset in cycle 64, track high
     - 10 samples a corner, after the refinement, magnitude
     -
     - 0.71
     - 0.94
     - mV
     - extracted core, B
   * - Eye centre while tracking
     - 0 to 50 uA PRBS7, code 48 loaded, clock 50.125 ns, magnitude
     -
     - 0.14
     - 1.67
     - mV
     - extracted core, B
   * - Eye while tracking
     - every bit at the chosen phase, sliced at 0 V
     - 74.1
     - 88.7
     - 105.7
     - mV
     - extracted core, B
   * - Eye while tracking across the 31/32 carry
     - 34 uA one level, code 32 loaded, tt only
     -
     - 60.1
     -
     - mV
     - extracted core, B
   * - Bit errors while tracking
     - sliced at 0 V, both runs above
     -
     - 0
     - 0
     -
     - extracted core, B
   * - Power while tracking
     - reference included
     - 7.50
     - 8.03
     - 8.45
     - mW
     - extracted core, B
   * - Offset after search and refinement, model
     - 1000 samples, worst
     - 1.58
     -
     - 2.14
     - mV
     - model, B
   * - Eye centre after tracking settles, model
     - 1000 samples, worst
     - 2.64
     -
     - 3.40
     - mV
     - model, B
   * - Acquisition from the dark code, model
     - 0 to 50 uA PRBS7, worst of 1000 samples
     - 56.8
     -
     - 62.3
     - us
     - model, B
   * - Samples reaching the clamp, model
     - 1000 samples, acquisition included
     - 1
     -
     - 3
     -
     - model, B
   * - Steady wander of the code, model
     - 1000 samples, worst excursion from the settled code
     - 4
     -
     - 5
     - LSB
     - model, B
   * - Eye centre after a 2 uA dark ramp, model
     - 0 to 2 uA over 100 us, worst of 1000 samples
     - 3.64
     -
     - 5.12
     - mV
     - model, B

The calibration logic with its background mode, routed on sky130hd by the
stock OpenROAD flow at 20 MHz, has 2.61 ns of setup slack and 0.153 ns of
hold slack over the slow and fast libraries with a 5 % derate, and no routing
violation (run B, testbench flow). The drawn core measures 131.0 x 65.7 um (8607 um2) in
``signoff run signoff/tia_core.toml --release`` at commit 14f8516.

Calibration
-----------

Hold rst_n low while the supply comes up, and release it at least 0.5 us
after the supply has settled, because the DAC bias vbp needs that time. The
photodiode must be dark during the search. The logic changes the code on the
rising edge of clk, the amplifier settles during the high half, the comparator
decides at the falling edge, and the logic reads q at the next rising edge.

.. list-table::
   :header-rows: 1

   * - Rising edge after reset release
     - Action
   * - 1 and 2
     - reset synchroniser, code 0, cmp_en high
   * - 3
     - first step, whose decision was taken during reset and is not used
   * - 4
     - sign taken from the decision at code 0, bit 5 set for trial
   * - 5 to 10
     - each trial bit kept when the decision still equals sign, the next bit
       set for trial
   * - 10
     - done rises, cmp_en falls, the code is held

A new reset restarts the search from code 0. Because the search keeps a bit
only while the output still leans the way the sign says, it ends on the last
code that leaves the output on the side of the comparator's trip point, so the
residual lies within one DAC step of that trip point. An offset beyond
the DAC's range (63 steps, about 60 mV) ends at full scale.

Background mode
---------------

Set track high before reset release. The search then runs on the direct path
exactly as with track low and ends in cycle 10, but cmp_en stays high, and a
dark sequence follows that takes out the comparator's own offset with its trim
and then centres the code. The comparator's trim sits on its pair's side of
the chopper, so chopping swaps it together with the pair's own offset.

1. A successive-approximation search of the trim runs with chop high at the
   search's code. It ends where the chop-1 trip point meets the output that
   the search left, and the trim is then set to half of that result, rounded
   half away from zero. This leaves the comparator with half of the search's
   last step as its offset.
2. The code walks one LSB a vote with chop low, three decisions a vote, until
   the vote turns, for at most 8 steps.
3. Dark tests fill the cycles up to 62. A test is a vote with chop low and a
   vote with chop high. When they agree the code steps one LSB, and when they
   disagree the trim steps one code towards agreement.

.. list-table::
   :header-rows: 1

   * - Rising edge after reset release
     - Action, track high
   * - 1 to 10
     - the search, as with track low; done rises in cycle 10, cmp_en stays
       high and chop rises
   * - 11
     - trim sign, from one decision at trim zero
   * - 12 to 15
     - trim bits 5 to 2, one decision each
   * - 16 to 21
     - trim bits 1 and 0, a vote of three each; in cycle 21 the trim is
       halved and chop falls
   * - 22 to 45 at most
     - the code walk
   * - up to 62
     - dark tests, each ending by cycle 62
   * - 63
     - cmp_en low, code and trim still
   * - 64
     - avg and cmp_en rise, and tracking starts on the filtered path

In traffic the tests run back to back, six decisions each, and cmp_en stays
high. A test whose two votes disagree steps the trim at once, whether or not
the filter has settled, because a trim step does not move the filtered mean
and the midpoint of the two trip points does not depend on the trim. A test
counts for the code only when its first decision comes at least 48 cycles
(2.4 us, two time constants of the slowest filter) after the last code
change. Acquisition from the dark code moves the code by 16 LSB on the first
counted test that agrees, halves the step at each reversal, and halves it
again before any move that would reach plus or minus 63. A counted test that
disagrees ends acquisition. Once the step is one LSB, the code moves one LSB
only when 5 of 7 counted tests agree in direction, which keeps a single noisy
test from moving it. Code and trim clamp at plus and minus 63 and never wrap.

With load high the logic skips the search and the dark sequence. At the third
rising edge after reset release, the first after the reset synchroniser, it
takes the code from preset and raises done. With track low the code is then
held and the trim stays at zero. With track high it also takes the trim from
preset, and tracking starts from them with one-LSB steps.

Reset is for the dark only. A reset during traffic reruns the search and the
dark sequence on live data, and the code they leave is wrong until tracking
has acquired again.

Tracking holds the mean of the traffic at 0 V, so it needs DC-balanced
traffic (scrambled or coded). A stream that is not balanced moves the centre
by the swing times its imbalance, about 0.9 mV per percent of ones density at
tt and 1.07 mV at ss_hot in the model (run B).

The DAC drives inn only, so a mean photocurrent I takes 2 I of DAC current:
for a 0 to 50 uA stream about 49 codes at tt, where one code moves the output
as 1.03 uA of photocurrent does. Each sample needs its search code, plus
2 (I + I_dark) over that current, within the 63 codes. With a dark current of
2 uA the model's worst sample over 1000 needs 62.8 codes at tt, 64.3 at
ss_cold, 60.2 at ss_hot and 65.4 at ff_cold (run B), beyond the 60 codes of
the budget, and 1 to 3 of 1000 samples reach the clamp during acquisition.

Slicing the output
------------------

With track high the loop holds the eye's centre near 0 V, and the next stage
can slice at 0 V. The rest of this section is for track low.

After the dark trim the zero level (no photodiode current) sits at the
comparator's trip point, within a DAC step of 0 V differential, and a one
(50 uA) sits at about -89 mV at tt. The next stage must slice at the middle
of the eye, that is at half the one level below the zero level, and not at
0 V. The link testbench slices at the mean of its PRBS7 waveform, which is
the middle of the eye for a balanced pattern. The offset left after
calibration is a shift of the zero level, so it moves the slicing point but
does not close the eye.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``), which runs the
model testbench at the four corners and the calibration and track testbenches
at tt through ``signoff sim`` and names its runs in the footer of each plot.
``doc/plots.py --waveforms-only`` runs and draws the last two alone. The model
curves below are those of the run of ``make plots`` at commit 14f8516, before
the comparator's front end, and were not redrawn. The
layout plot comes from ``make layout-plot``.

In the runs of ``make plots`` at commit 14f8516, the transimpedance of the
extracted core falls 3 dB at 520 MHz at tt and 402 MHz at ss_hot, and the
model's A(s), dashed, follows it to within 0.4 dB up to 500 MHz.

.. image:: zt_corners.png

The input-referred noise density is that of the photodiode source between
inp and inn, with the DAC at code 0. Flicker noise sets it below 10 MHz, it
is near 5 pA/rtHz from 20 to 100 MHz at tt, and it rises above 100 MHz, where the
amplifier's voltage noise acts across the input capacitance.

.. image:: input_noise.png

The supply rejection is the gain from vdd to the differential output of the
worst of the model's ten mismatch samples at each corner, DAC at code 0.

.. image:: supply_rejection.png

The calibration waveform is the whole circuit at tt with track high, in the
first of five mismatch samples of ``doc/plots.py`` in which the search keeps a
bit and the refinement moves the code (sample 1, ``signoff sim
signoff/artia.toml calibration --corner tt --samples 5`` at commit 04cf820).
The search ends on code -1 in cycle 10, with 0.62 mV left at the output, the
refinement walks to the chop-1 threshold and holds code -2 from 1600 ns, and
0.62 mV is left in cycle 64. Its timing is that of every sample.

.. image:: calibration.png

The tracking waveform is the ``track`` testbench at tt (``signoff sim
signoff/artia.toml track --corner tt`` at commit 04cf820): code 48 at sign 0
is loaded at 0.9 us, the tests at 3.3 and 6.0 us show as cmp_en pulses, and
the second one moves the code from -48 to -49. The eye's centre after the
first test is -0.14 mV, and the eye is 88.7 mV with no error at a 0 V slice.

.. image:: tracking.png

The eye is the model's: the PRBS7 pattern through A(s) at tt, with the supply
ripple at its worst phase. In the same runs the opening is 90.0 mV before and
81.6 mV after the noise allowance at a bit error ratio of 1e-12.

.. image:: eye.png
