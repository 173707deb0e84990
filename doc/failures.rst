Design failures
===============

Each entry names the failure, where it showed, its cause and the fix.

Input sink out of saturation
----------------------------

The first input sink (W 20, L 0.5 under a 0.15 V degeneration) showed a
saturation margin of -64 mV at tt in ``tia_ac``. At 12.5 uA/um its vdsat was
0.18 V, more than the 0.12 V left between the degeneration and the cascode.
The sink units were widened to W 80 (four fingers), the degeneration was cut
to 0.1 V and the cascode widened to W 40. The smallest margin over the four
corners is now the bottom sink at ff_cold.

Tail and replica tail at ss_hot
-------------------------------

``tia_ac`` at ss_hot left the CS tail and its replica in the bias with -6 mV
and -29 mV of margin. With res_high_po at its high corner and 105 C, R1 grows
by about 19 %, and an operating-point deck run outside the repository put its
drop at 0.585 V. R1 was cut to a 0.45 V drop at tt and the CS pair
widened from W 60 to W 100, which lowers its Vgs and restores the loop gain
lost with R1.

PMOS mirror in the bias at ss_cold
----------------------------------

In ``tia_ac`` at ss_cold, the PMOS diode that feeds the vcg and vbc branches
(W 4, L 1 at 25 uA) pushed its NMOS sink to -19 mV of margin, because it
needed a Vsg near 1.3 V. Widened to W 16, the mirror output that feeds vcg
then kept only 34 mV in ``tia_ac`` at ff_cold, where vcg sits at 1.6 V under a 1.89 V supply. The three PMOS mirror
devices are now W 48, which keeps every margin above 50 mV.

Dummy path of the DAC with PMOS switches only
---------------------------------------------

In AC runs of the DAC alone, made outside the repository with the supply
driven, a DAC whose unselected path was tied to the other input through an
idle PMOS switch left the two inputs with capacitances to vdd that differed
by 18 fF at full scale, which turns supply ripple into a differential signal. With no
current, the PMOS threshold (0.8 to 1.0 V at ss) is above the input level of
0.45 to 0.9 V, so the dummy node floated. Each dummy node now reaches its
input through a minimum NMOS pass device, and the dummy cascode counts were
set in simulation to balance the real path. The pass device stops conducting
at ss, 1.71 V and -20 C with the inputs above about 0.7 V. The amplifier
inputs sit near 0.48 V there, so normal operation is not affected.

Comparator at a high input common mode
--------------------------------------

Runs of the comparator testbench outside the repository, with its input
common mode moved, showed that at ss_cold the PMOS-input comparator needs
5.3 ns to decide at a 0.75 V input common mode and makes no decision at 0.9 V, because the pair then has only
0.81 V of source-gate voltage against a threshold near 1.0 V. The amplifier
outputs sit at 0.48 V at ss_cold and reach 0.78 V only at ff_cold, where the
comparator is fast, so the design was kept. The testbench ``comparator``
checks the decision time at 0.65 V at every corner.

Slow DAC bias after the supply ramp
-----------------------------------

The first ``signoff run signoff/artia.toml`` showed vbp settling to within 5 mV 0.68 us after
the supply ramp in the worst ss_cold sample of ``calibration``, against 0.70 us until the first DAC trial. The
9 uA reference slews vbp down from the supply through 1 pF of decoupling and
2.4 pF of DAC gate capacitance. The decoupling capacitor was cut to 0.2 pF,
which brought the settling time to 0.50 us in ``calibration`` at ss_cold
without mismatch, and to 0.52 us in the worst sample of the next
``signoff run``.

Phantom zero not carrying the loop
----------------------------------

With the first cut, ``tia_loop`` gave about 60 degrees at tt with Cf nearly
removed, so Cf only raised a margin that was already there. The stage-1 drain
was a dominant pole near 0.4 GHz, and the input pole (150 fF into about
250 Ohm) sat above 2 GHz, far from the 1.5 GHz crossover. Raising the loop
gain did not move it. The common-gate stage now runs at 40 uA a side, which
raises its input resistance to about 1.5 kOhm, and a MIM on each input brings
the input pole down to a few hundred MHz. Cf cancels it near the crossover. In
``signoff run signoff/artia_schematic.toml`` the margin without Cf is
28.2 degrees at tt.

Cascode on the CS pair
----------------------

A cascode on the CS pair with its gate at vdd was simulated in scratch loop
runs outside the repository, to take the Miller capacitance off the stage-1
drain. The margin with Cf fell from 45 to below 30 degrees at tt and went
negative with a 60 um pair. Without the Miller capacitance the stage-1 and
stage-2 poles were no longer split, and the crossover moved into the CS drain
pole. The cascode was removed.

Long common-gate devices
------------------------

In the same scratch runs a common-gate pair at L 1 um was tried, to take the
input capacitance from its gate. Stage 1 then showed 10 to 17 degrees of
extra lag at 1 to 1.5 GHz, because the long channel's transit delay puts a
zero near 2.5 times its low fT. The pair is back at L 0.15, and the input
capacitance is a MIM.

Tail out of saturation at ss_hot
--------------------------------

After the re-size, ``tia_op`` at ss_hot left the CS tail with 23 mV of
margin, in a ``signoff run signoff/artia_schematic.toml`` made while sizing,
before the sizes were committed. R1 dropped 0.5 V at tt and 0.59 V at ss_hot, and the 40 um pair needed
a large Vgs at 1.25 mA. R1 was cut to 11.8 kOhm and the pair widened to
70 um. The replica tail in the bias, whose CS device was a 6 um single finger,
kept 14 to 21 mV because its threshold differed from that of the 10 um
fingers of the pair. The replica now uses one whole finger at one seventh of
a side's current.

Input sink and cascode at a low common mode
-------------------------------------------

The outputs and inputs sit at 0.47 V at ss_hot. In ``tia_op`` the input sink
and its cascode share what is left above the 0.1 V degeneration, and the
first vbc diode gave 43 and 80 mV in the same sizing runs. The vbc diode width was set to 0.72 um,
which gives at least 56 mV to both at every corner.

Noise over its budget
---------------------

With 0.7 pF on each input and a 12 um common-gate pair, ``tia_noise`` gave
184 nA at ss_hot on the extracted core in the first ``.ci/run`` of the
re-sized core (commit 874bca2), under the 200 nA limit but over the 150 nA
budget. A noise summary of the tt deck, run outside the repository, put
almost all of it in the two common-gate devices, about a third of it flicker
noise, because the pair's voltage noise is multiplied by the input
capacitance at high frequency. Longer DAC sources (W 1, L 6) removed only
2 nA. The pair was widened to 48 um, which cuts its flicker noise, and the
added input capacitance was cut to 0.48 pF, which the wider pair's own
capacitance allows while the margin without Cf stays under 30 degrees. In
``.ci/run`` at commit de9fb60 the noise is 142.7 nA at ss_hot.

Model mismatch run in one deck
------------------------------

The first model put 30 mismatch copies of the whole amplifier into one
ngspice deck, so that one run would give all the offsets. Five copies took
3 minutes to read in against 11 s for one, because the extracted core's
devices are kit subcircuits with mismatch parameters of their own, and 30
copies did not finish in 12 minutes. The amplifier samples are now ten runs of
one copy each, with seeds 1 to 10, two at a time. The comparator copies stay
in one deck, where reading in is cheap. The whole model then took 44 s at tt
(``signoff sim signoff/artia.toml model --corner tt`` on an idle machine).

Chopper switches that carry the kick
------------------------------------

The first chopper and selector were regular-threshold transmission gates of
W 4 placed straight at the pair's gates. ``comparator_chop`` gave a residual
near 1 mV, because the pair's kick current crosses the switches while it
decides, and their on-resistance mismatch is an offset that chopping does not
remove. Widening them to W 16 cut the residual to about 0.1 mV but added about
130 fF to each output, and W 1 switches gave 3 to 8 mV, because their time
constant with the gate sat inside the pair's decision window. A 10 kOhm
res_high_po now sits between the chopper and each gate, on the pair's side so
that its own mismatch is chopped out, and holds the kick charge on the gate.
The switches are low-threshold n halves for overdrive at the 0.6 V common
mode. The residual is at most 0.375 mV over 30 samples at the four corners,
and the decision at ss_cold slowed from 2.6 to 3.65 ns.

Comparator bench on ramps
-------------------------

A first ``comparator_chop`` swept slow ramps with a decision every cycle, so
that the filter's lag would cancel between the up and down trips. At about
50 ms of CPU a cycle, settling several filter time constants after each
reversal ran far over the 20 s a run that 30 samples at four corners allow.
The bench now bisects on held levels, one short run a level from an
operating point, with the filter already settled, and takes about 12 s a run.

Front end that doubles the comparator's own offset
--------------------------------------------------

With the first gate resistors (w 0.35, l 9.3, 10 kOhm), the chop-0 trip of 30
samples at tt (``signoff sim signoff/artia.toml comparator_chop --samples 30``
during the design, outside CI) spread with a sigma of 2.65 mV and reached -8.0 mV, and the
model's ten copies gave 3.6 mV. The chopper removes this from the residual,
but the search leaves the output at the comparator's trip, the refinement's
walk of 16 LSB covers an offset of 8 LSB only, and the tracking loop's dead
zone grows with it: the model put the refinement at 4.09 mV worst at tt. The
gates are still recovering from the tail's kick through the resistors when
the pair decides, so the mismatch of the narrow strips (about 1 % in the body
and 9 % in the heads) moved the trip by about 0.7 mV a percent. Removing the
resistors was worse (3.5 mV), because the kick then crosses the switches. The
strips are now 2 um wide (5 kOhm), and the input pair has twice its area,
because the cell without a front end read 2.16 mV over 60 samples and not the
1.5 to 1.8 mV of 30. The trip sigma is 1.77 to 1.93 mV over 30 samples at the
four corners, and the residual at ss_hot rose to 0.500 mV. A MIM from each
gate to vss cut the strips' effect twentyfold but was left out, because at
each chop toggle it would dump its held charge into the filter.

Tracking that overshoots into the clamp
---------------------------------------

The first tracking loop doubled its stride up to 16 LSB while acquiring. In
the model (``signoff sim signoff/artia.toml model`` at tt and ss_hot during the
design, outside CI) a 0 to 50 uA stream took codes such as -33, -49 and -63, and 258 of
1000 samples at tt (348 at ss_hot) reached the clamp, all during acquisition.
The stride now starts at 8 without doubling and halves at each reversal and
undo, which left 1 sample at the clamp at tt and at ss_hot in the same kind of
run (a sample whose
traffic code is -57 passes -56 and steps into the clamp before reversing).
Acquisition fell from 230 to 65 us at tt.

Tracking that sticks after an undo
----------------------------------

In the first loop a zone result right after an undo held the code, so the
owed moves were never paid and the centre stayed up to the comparator's
offset away from 0 V (4.15 mV without noise, in a run of the emulation on the
model's data outside the project). Such a result now
parks and owes the offset's LSB from the code that was restored.

Tracking that jumps across its zone
-----------------------------------

With noise and the filtered PRBS7 ripple (1.7 mV peak to peak at tt), one
test near a zone edge could read outside, and the loop then moved one LSB and
owed the offset again, which carried the code across the zone to its other
edge. A lone outside result while the code holds is now only acted on when
the next test agrees. Samples whose zone is narrower than the ripple still
move, and the model's wander is 4 to 5 LSB over the corners in ``.ci/run`` at
commit 3fcdeaa.

Drift inside the dead zone
--------------------------

The two chop states agree only outside plus or minus the comparator's
offset, so a loop that acts on both votes cannot see the mean move inside
that zone, and the owed moves centre it only when the code parks. A dark
current rising to 2 uA moves the output by 3.6 mV at tt, and for samples
whose half zone is wider than that the code never moves: the model's centre
after the ramp is 3.6 to 5.1 mV worst over the corners in ``.ci/run`` at
commit 3fcdeaa (7.5 mV at tt before the comparator's own offset was halved). Closing this needs a test that reads
the zone's centre rather than its edges, for instance a trim of the
comparator's own offset from the refinement's measurement, which is not
built.

Calibration bench over its CPU budget
-------------------------------------

Run to cycle 64, ``calibration`` took about 143 s of CPU a mismatch sample at
tt against a budget of 100 s. A print step of 2 ns in place of 0.5 ns changed
no figure and saved little (108 to 104 s a run without mismatch), because
the clock edges and decisions set the time steps. A run of the deck alone
took 61 s, and the rest is signoff's preparation of the run.

Wrap check that flagged the search
----------------------------------

The logic bench's check that the code never wraps first failed in every
tracking case, because it also watched the search's jump to code 32. The
check now starts at the end of the refinement.

Planted chop fault caught only by chance
----------------------------------------

The first logic bench caught the chop-lag fault in only a few noisy cases,
because a vote of three hides a wrong last decision unless the first two
disagree. An alternating comparator case, in which every vote is decided by
its last decision, now shows the fault every time.

Tracking bench loaded off the centre
------------------------------------

The first ``track`` deck loaded code 45, from the 1.119 uA DAC step, but one
code moves the output as 1.03 uA of photocurrent does, so 50 uA of DAC current
takes about 48 codes. At ss_hot the eye's centre was -2.88 mV in ``signoff sim
signoff/artia.toml track --corner ss_hot`` during the design, because the loop
confirms a lone outside test before it moves and the deck runs only two tests.
The deck now loads code 48, and CI's run gives 0.14 to 1.67 mV over the
corners.

Tracking waveform with a header
-------------------------------

Writing the code and chop columns with names turned on also gave the
waveform file for the eye script a header line, which the script refuses,
so every corner of ``track`` gave no figure. The deck turns the names off
again before it writes the waveform.

Stride narrower than the move
-----------------------------

With ACQ_MAX at 8 the stride register shrank to 4 bits, so padding it with
three zeros gave a 7-bit move, and Verilator refused the build (WIDTHEXPAND).
The move is now cast to 8 bits.

Noisy end of a long code walk
-----------------------------

The first trimmed dark sequence let the code walk 11 steps. In an emulation
of the rules outside the repository (12,000 runs, comparator offsets of 3.9
to 6.3 mV, 0.6 mV of noise), 65 runs ended more than 2 mV off, because a
noisy last vote carried the walk one LSB past the trip point and no dark test
was left to bring it back. The walk is now cut after 8 steps, which always
leaves at least two dark tests before cycle 62, and the same runs then ended
within 2 mV.

Acquisition stepping onto the clamp
-----------------------------------

In the logic bench case "acquire +60 LSB at the guard, seed 3" (a mean of
61.6 LSB), the code went 58, 62, 63. The test at 62 still saw the filter
lagging about 0.35 LSB after the 4-LSB move and agreed upwards, and the guard
halved the stride only down to one LSB. Acquisition now never makes a
one-LSB move onto plus or minus 63 and leaves it to the count, and the same
sweep (40 seeds for each mean of 61.4 to 61.8 LSB) no longer reaches the
clamp.

Carry run settling away from the carry
--------------------------------------

With the count rule, the ``track`` run at tt with a 34 uA one level and code
32 loaded moved to code 33 and not across 31/32 (``signoff sim
signoff/artia.toml track --corner tt`` during the design, eye 60.1 mV, no
error). The row still holds, but the run does not show a step across the
carry. A one level whose settled code lies between 31 and 32 has not been
chosen yet.

Tracking runs cut by their time-out
-----------------------------------

``.ci/run`` on the first revision with the comparator trim ended with
SIGNOFF FAIL for ``signoff/artia.toml`` after about an hour. The trim's
decode and capacitors made the whole-circuit runs slower (about 9 CPU
minutes for a ``track`` run at tt), and with every core taken the ``track``
runs passed the 15 minutes that the configuration allowed them. A rerun of
``signoff run signoff/artia.toml`` on a clean clone of the same commit, on a
loaded machine, showed the five ``track`` runs stopped at 15 minutes, about
2.5 us into their 6.6 us. The ``track`` and ``model`` benches now have
signoff's default of 30 minutes, three times their run on a free core.

Chop toggle shorting the filtered nodes
---------------------------------------

The first trimmed comparator drove its chop switches straight from chop and
its inverse, so in one direction of a toggle the crossed switches closed while
the straight ones still conducted and shared charge between filt_p and
filt_n. At the back-to-back test rate this left a filtered residual of
0.37 mV at trim +63 and 0.35 mV at trim -63 on the nominal comparator at
ss_hot (``comparator_chop`` with ``--at trim_code=63`` and ``-63``). Two
cross-coupled NOR gates now open one set of switches before the other closes,
and the same runs gave 0.04 and 0.03 mV. The same drive with the filtered
switches at 6 um gave 0.032 mV, so the drive and not the wider switches made
the difference.

Timing read from the operating point
------------------------------------

``comparator_chop`` at trim -63 at ss_hot voided 8 of 30 samples with "no
decision from 0.5 mV below to 0.5 mV above the trip". Its timing run read the
first decision of the transient, which starts from the operating point, and
at a trim end that decision's trip lies more than 0.5 mV from the later
ones. The timing runs of ``comparator_chop`` and ``comparator`` now hold the
lower level for two cycles and time the third decision, and all 30 samples
then passed.

Trim range thinned at ss_cold
-----------------------------

Resizing the trim capacitors for a smaller step at ss_hot took the range at
ss_cold to 14.61 mV each way against its 14 mV row (``comparator_trim``, five
samples at ss_cold, seed 1), where the first trim had about 15.8 mV in a
nominal sweep. The row holds. About 4 % more capacitance difference in every
bit would balance the range at ss_cold against the step at ss_hot.

Model trim read with a short low phase
--------------------------------------

The model's first trip search clocked the comparator with 4 ns low. At
ss_cold a decision this close to the trip outlasted that, and one copy read
trim bits that missed their full scale by 2.4 mV and a step of -0.85 mV at the
carry to 32. A low phase of 20 ns reads the same trips as the loop's 25 ns
within 0.05 mV, and the bits then add. A 0.5 ns time step, tried to halve the
cost, misread single bits by 0.4 mV at ss_hot, so the step stays at 0.1 ns.

Model runs cut by their time-out
--------------------------------

With ten mismatch copies of the comparator in one deck, the model at tt was
stopped by signoff at 20 minutes after 17.5 CPU minutes (``signoff sim
signoff/artia.toml model --corner tt``), because reading in the kit's mismatch
parameters grows faster than the copies (10 copies took 77 s to read, one copy
2 s). Every copy now runs in a deck of its own, and a corner takes about 12
CPU minutes.

Model one edge behind the logic
-------------------------------

The model set the trim at edge 22 where the logic sets it at edge 21, so every
later walk and dark-test edge of the emulation was one cycle late, and with
the code at the clamp it restarted the settling wait where the logic restarts
only the count. Both now follow rtl/offset_calibration.sv.

Trim nonlinearity in CI's draw
------------------------------

``comparator_trim`` met its nonlinearity row with at most 0.26 LSB in the
design draw (five samples a corner, seed 1), but run C (``.ci/run`` on a clean
clone of 3c03d74) drew sample 3 at ss_cold with 0.64 LSB against 0.5. The
carry at fault has not been found, and the row stands on ``signoff/pending``.

Long run stopped by the time step
---------------------------------

``make track-long`` on the circuit of 3c03d74 stopped at 34.4 us of 40 us
with ngspice's "timestep too small" on the supply branch, so the long run has
no record yet. Its cause has not been found.

CI past its time limit
----------------------

``.ci/run`` on a clean clone of 7c8dce8 took 14530 s on 8 cores against CI's
limit of 7200 s, and the link, track, model and flow runs were stopped by
their time-outs. That machine was about three times slower a core than the one
behind run C (a calibration run at tt took 436 s alone against about 143 s),
and with every core busy a whole-circuit run took about 1.7 times its time on
a free core. The link and track decks held the time step to their print step
of 50 and 100 ps, and every whole-circuit run evaluated each device at every
step. These decks now let the step grow to 250 ps between edges and keep the
print grid, the whole-circuit decks bypass devices whose terminals have not
moved, and ``comparator_chop`` times its decision with a 50 ps step limit. Run
alone at tt with signoff's start-up file, a link run took 380 s in place of
981 s, with an eye of 90.00 mV against 90.02 mV and the same power within 0.1
uW, and the worst calibration sample of that CI run (ss_cold, sample 4) gave
the same offsets within 0.1 uV. A track run at tt gave an eye of 88.61 mV
against 88.64 mV and a centre of 0.36 mV against 0.35 mV. The track and model
runs got 60 minutes, and the flow 30. In run D (``.ci/run`` on a clean
clone of 39dff2a) the same machine still took 12662 s, and the flow was
stopped by its 30-minute time-out after reaching its last step.

The summed run time of run D's folders (``doc/bench_cost.py``) was 1653
minutes: comparator_chop 684, calibration 385, track 224, the model 155 with
three decks at a time, comparator_trim 83, link 43, the flow 30 and the rest
49. The flow's detailed routing alone took 20 minutes with every core busy, so
the flow now has 60 minutes. ``comparator_chop`` times its decision with a
200 ps step limit, which cut that step from 13.6 s to 3.3 s alone at ss_hot
(sample 1) and leaves every trip as it was, because the trips are read before
it. The benches behind the specification's own rows (calibration to cycle 64,
link, model, flow, tia_psrr and the short benches) need near 90 minutes of 8
such cores by themselves. On a machine this slow, CI can end inside 7200 s
only if the project's mismatch and tracking runs shrink to a small share of
today's. That has not been done, because it would cut samples or corners from
rows that gate CI. Run E (``.ci/run`` on a clean clone of b94b29b) exited 0
after 12261 s on the same machine, with the flow's rows met and 1605 minutes
of summed run time.

``comparator_chop``'s searches now let the step grow to 2.5 ns between clock
edges. On 30 samples at ss_hot, run with and without the change side by side
(``signoff sim signoff/artia.toml comparator_chop --corner ss_hot --at
trim_code=0``), a run took 15% less time, a direct trip moved by at most one
step of its search (0.016 mV), a filtered trip by at most 0.071 mV and a
residual by at most 0.037 mV. Run F (``.ci/run`` on a clean clone of 8a24511)
exited 0 after 7343 s on 8 cores, still over 7200 s, with 949 minutes of
summed run time: comparator_chop 323, calibration 240, track 151 and the model
98. Its cores were faster than run E's (pytest took 30.5 s against 41.2 s, and
the 40 calibration runs 240 minutes against 375), so most of the gain came
from the machine.

The calibration, link and track decks now factor their matrix with KLU in place
of Sparse. Run F's decks were run again outside CI with signoff's start-up
file, several at a time on 8 cores. At tt a calibration run (sample 1) took 258
s of CPU with KLU against 382 s, with the same offsets within 0.3 uV, a link
run 261 s against 369 s, with an eye of 90.000 mV against 90.004 mV, and a
track run 1165 s against 1590 s, with an eye of 88.627 mV against 88.611 mV and
a centre of 0.277 mV against 0.363 mV, read at a phase 25 ps earlier. With KLU,
the calibration runs at ss_hot (sample 1), ss_cold (sample 4) and ff_cold
(sample 1) gave run F's offsets within 1.2 uV, the link at ff_cold its eye
within 0.002 mV, and the track runs at ff_cold, ss_cold, ss_hot and on the
carry its eyes within 0.07 mV and its centres within 0.01 mV, with the same
code steps. ``comparator_chop``'s deck holds about a hundred devices, took
longer with KLU and keeps Sparse. Without signoff's start-up file the same
decks give other figures and run faster, so every comparison here uses it.

``.ci/run`` on a clean clone of 8f2f7d8 (run G), with KLU in the three
decks, exited 0 after 6221 s on 8 cores, under CI's 7200 s but still far over
25 minutes. Every figure that the README gave for run F came out the same at
the README's rounding. Of its 793 minutes of summed run time, comparator_chop
took 272, calibration 198, track 116 and the model 93. pytest took 45.6 s
against run F's 30.5 s, yet the chop runs, on the same deck, took less than
run F's 323 minutes, so pytest's time is a poor gauge of a machine's speed.
