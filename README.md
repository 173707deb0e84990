# artia

artia is a fully differential transimpedance amplifier for the optical receive
lanes of chip-to-chip links, on SKY130 at 1.8 V. It turns a photodiode current
of 0 to 50 uA into a differential voltage with 65 dBOhm of gain over more than
300 MHz. After reset, with the photodiode dark, a successive-approximation
search sets a 7-bit current DAC at the inputs from the decisions of an on-chip
comparator and trims the output offset. With the mode input track high, a
chopped refinement then removes the comparator's own offset, and a background
loop holds the mean of the traffic, read through a 1 us filter, at 0 V.

## Block diagram

```
                 iref 50 uA
                     |
                  +------+  vbn vbc vcg   +----------------------------------+
                  | bias |--------------->|            tia_core              |
                  +------+                |                                  |
                     | vbp vbpc           |  CG buffers -> CS pair -> source |--+-- outp
                     v                    |  (bulk at vss)   R loads  follow |--|-- outn
  photodiode    +------------+ injp/injn  |                                  |  |
  inn -> inp -->| offset_dac |----------->| inp/inn <-- Rf || Cf <-- fbp/fbn |  |
  150 fF each   +------------+            +----------------------------------+  |
                     ^ sign, code[5:0]                                          |
                     |                                                          v
             +--------------------+     cmp     +------------------------------+
             | offset_calibration |<------------| comparator: RC filter 0.9 us,|
             |   (SystemVerilog)  |------------>| selector (avg), chopper      |
             | track load preset  | cmp_en chop | (chop), PMOS StrongARM, SR   |
             +--------------------+     avg     | latch, clk 20 MHz            |
                                                +------------------------------+
```

| Block | File | Ports |
|---|---|---|
| tia_core | cells/tia_core.spice | vdd vss inp inn outp outn fbp fbn vcg vbn vbc |
| bias | cells/bias.spice | vdd vss iref vbn vbc vcg vbp vbpc |
| offset_dac | cells/offset_dac.spice | vdd vss vbp vbpc sign d5 d4 d3 d2 d1 d0 injp injn |
| comparator | cells/comparator.spice | vdd vss clk en chop avg tsign t5 t4 t3 t2 t1 t0 inp inn q |
| top level | cells/artia.spice | vdd vss iref inp inn outp outn clk cmp_en q sign d5 d4 d3 d2 d1 d0 chop avg tsign t5 t4 t3 t2 t1 t0 |
| offset_calibration | rtl/offset_calibration.sv | clk rst_n cmp track load preset[13:0] / sign code[5:0] done cmp_en chop avg trim_sign trim[5:0] |

## Results

The figures below come from `.ci/run` on a clean clone of commit 3fcdeaa
(run B), which runs `signoff run` on each configuration: SIGNOFF OPEN for
`signoff/artia.toml`, whose only failed rows are the four model rows on
`signoff/pending`, and SIGNOFF PASS for the other two. The corners are tt (1.80 V, 27 C),
ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 105 C) and ff_cold (1.89 V, -20 C),
with 30 mismatch samples a corner for supply rejection and 10 for the
calibration. tia_core is drawn, so every testbench of `signoff/artia.toml`
simulates its extraction (capacitance only), while the bias, DAC and
comparator stay on their schematics. `signoff/artia_schematic.toml` keeps the
core on its schematic with the extracted wire loads, for the rows that read or
alter its devices. The last rows are the project's own.

| Row | Limit | Worst | Where | Netlist | Testbench |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | 63 to 67 dBOhm | 63.48 to 66.60 dBOhm | ff_cold, ss_hot | extracted core | tia_ac |
| -3 dB bandwidth, 150 fF per input | at least 300 MHz | 403.7 MHz | ss_hot | extracted core | tia_ac |
| Loop phase margin | at least 55 deg | 64.4 deg | ss_hot | extracted core | tia_loop, core_loop |
| Input-referred noise, 1 to 300 MHz | at most 200 nA | 142.7 nA | ss_hot | extracted core | tia_noise |
| Supply to differential output | at most -20 dB | -30.9 dB | ss_cold, sample 15 | extracted core | tia_psrr |
| Offset after calibration, cycle 16, track high | at most 10 mV | 2.57 mV | tt, sample 3 | extracted core | calibration |
| Offset before calibration | reported | 3.74 mV | 40 samples | extracted core | calibration |
| Power, reference included | at most 11 mW | 8.08 mW | tt | extracted core | link |
| PRBS7 eye at 400 Mb/s | at least 45 mV | 90.0 mV | tt | extracted core | link |
| Bit errors | 0 | 0 | every corner | extracted core | link |
| Model bandwidth against the core | at most 10 % | 6.4 % | tt | model | model |
| Model eye under 50 mV supply ripple | reported | 68.3 mV | ff_cold | model | model |
| Model offset sigma before, after the search | reported | 2.08 mV, 2.26 mV | ss_cold, ff_cold | model | model |
| Model largest offset after the search | reported | 7.43 mV | ss_hot, 1000 samples | model | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL | logic | logic |
| Logic setup and hold slack, 5 % derate | at least 0 ns | 2.61 ns, 0.153 ns | slow, fast | routed sky130hd | flow |
| Routing violations of the logic | 0 | 0 | | routed sky130hd | flow |
| Margin with Cf at 0.8 to 1.25 times | at least 57 deg | 60.6 deg | ss_cold | schematic, wire loads | tia_loop_cf |
| Margin with Cf nearly removed | at most 30 deg at tt | 28.1 deg | tt | schematic, wire loads | tia_loop_cf |
| Saturation margin, vds - vdsat | at least 50 mV | 59.5 mV | ss_hot | schematic, wire loads | tia_op |
| Comparator decision, 0.5 mV, with the front end | at most 5 ns | 3.64 ns | ss_cold | schematic | comparator |
| Comparator systematic offset | at most 1 mV | 0 mV | every corner | schematic | comparator_offset |
| DAC step | 1.0 to 1.25 uA | 1.119 to 1.124 uA | all corners | schematic | offset_dac |
| Search finished | by cycle 16 | cycle 10 | every sample | extracted core | calibration |

The background mode's rows, the project's own, come from the same run.
`calibration` runs with track high, so its offset in cycle 16 is taken while
the refinement walks.

| Row | Limit | Worst | Where | Netlist | Testbench |
|---|---|---|---|---|---|
| Comparator residual, mean of the chop 0 and 1 trips | at most 0.5 mV | 0.500 mV | ss_hot, sample 16 of 30 | schematic | comparator_chop |
| Offset in cycle 16, track high | at most 10 mV | 2.57 mV | tt, sample 3 of 10 | extracted core | calibration |
| Offset in cycle 64 after the refinement | at most 2 mV | 0.94 mV | ss_cold, sample 6 of 10 | extracted core | calibration |
| Eye centre while tracking, 0 to 50 uA PRBS7 | at most 2 mV | 1.67 mV | ss_cold | extracted core | track |
| Eye while tracking, every bit, sliced at 0 V | at least 68 mV | 74.1 mV | ff_cold | extracted core | track |
| Bit errors while tracking | 0 | 0 | every corner | extracted core | track |
| Power while tracking | at most 11 mW | 8.45 mW | ff_cold | extracted core | track |
| Eye and errors while tracking across the 31/32 carry, 34 uA | at least 46 mV, 0 | 60.1 mV, 0 | tt | extracted core | track |
| Model offset after the refinement, 1000 samples | at most 2 mV | 2.14 mV, pending | ss_hot | model | model |
| Model eye centre after tracking settles, 1000 samples | at most 2 mV | 3.40 mV, pending | ss_hot | model | model |
| Model acquisition from the dark code | at most 50 us | 62.3 us, pending | tt, ff_cold | model | model |
| Model samples reaching the clamp | 0 | 3, pending | ff_cold | model | model |

In run B, before the comparator trim, the four model rows were unmet, with
the attempts and causes recorded in `doc/failures.rst`, and the model missed
the budgets for the centre after a 2 uA dark ramp (3.6 to 5.1 mV against
2 mV) and for the steady wander (4 to 5 LSB against 1), because the loop could
not see the mean move inside plus or minus the comparator's offset. Run C's
figures for the trimmed loop are under "The comparator trim" below.

The loop gain at 1 MHz (`t0` of tia_loop on the extracted core) was 14.6 at tt
and 12.7 to 20.1 over the corners in the `--release` run at commit 14f8516. The drawn core measures 131.0 x 65.7 um
(8607 um2), passes DRC in KLayout and Magic and matches its schematic in
netgen. The five planted faults of `doc/faults.rst` are caught in run B: a
DAC bit with one unit too few, both Rf strips drawn short in the layout, the
comparator's input pair drawn unequal, the search's keep rule inverted, and
the chopped decision inverted with the wrong cycle's chop.
signoff labels every row of a configuration of kind models "on the
schematic". Its notes for `signoff/artia.toml` list only the bias, the DAC and
the comparator as simulated from their SPICE netlists, and the runs of that
configuration hold the core's extracted netlist.

`signoff run --release` was last run at commit 14f8516, before the background
mode, when all three configurations ended SIGNOFF PASS with an empty
`signoff/pending`. The last `.ci/run`, on a clean clone of commit 8f2f7d8 (run
G) with ../shared beside it and an empty HOME, exited 0 after 6221 s (1 h 44
min) on 8 cores, under CI's limit of 7200 s but over the 25 minutes that the
background mode allows. 157 tests passed, `signoff/artia_schematic.toml` and
`signoff/tia_core.toml` ended SIGNOFF PASS, and `signoff/artia.toml` ended
SIGNOFF OPEN with all six faults caught. Its only failed rows were the three on
`signoff/pending`. Every other row was met: the track rows at every corner
(eye at least 74.0 mV, centre at most 1.14 mV, no errors), the link (eye at
least 75.4 mV, no errors), the calibration (5.52 mV in cycle 16, 0.94 mV in
cycle 64), the comparator's residual (at most 0.29 mV) and the flow (setup
slack 2.49 ns, hold slack 0.171 ns, no violations). Of the run's 793 minutes
of summed run time (`doc/bench_cost.py`), the 180 `comparator_chop` runs of
the project's own mismatch rows took 272, the 40 calibration runs 198, the
five track runs 116 and the model 93. The benches behind the specification's
rows took about 370 of the 793. No sample count, corner or row has been cut
to shorten the run.

The datasheet is `doc/datasheet.rst`, the loop design and the model are
described in `doc/design_notes.rst`, and the crossings in `doc/crossings.rst`.

![tia_core layout](doc/tia_core_layout.png)

![Transimpedance at the corners](doc/zt_corners.png)

![Tracking in traffic](doc/tracking.png)

### The comparator trim

The comparator now carries a sign and 6-bit trim of its own offset: a
binary-weighted capacitance on its pair's drains, inside the chopper, so a
positive code raises the chop-0 trip point. The logic searches the trim once
in the dark with chop high and halves the result. It then walks the code,
runs dark tests until cycle 62, and in traffic steps the trim whenever the
two chop states disagree. The code moves in acquisition steps of 16 LSB that
halve, and then by one LSB when 5 of 7 settled tests agree. The datasheet's
"Background mode" section gives the sequence.

The figures in the tables above come from run B and were taken before the
trim. `.ci/run` on a clean clone of commit 3c03d74 (run C, 100 min on 8 cores
shared with other runs) ended SIGNOFF PASS for `signoff/artia_schematic.toml`
and `signoff/tia_core.toml`, and for `signoff/artia.toml` failed only three
rows, all now on `signoff/pending`: model_refine (2.08 mV at ss_hot),
model_clamp (one sample of 1000 at ff_cold) and comparator_trim_dnl (0.64 LSB
at ss_cold, sample 3), with all six faults caught. Later commits change
`signoff/pending`, documents, the long run's make target, its plot script and
its test, and the header line that `model/nominal.py` writes.
The runs made during the design were all at or within their rows:

| Figure | Worst | Run |
|---|---|---|
| Offset in cycle 64, track high, 10 samples a corner | 0.96 mV (ss_hot) | `.ci/run` on a clean clone of this revision with a model still under design, stopped before its end |
| Offset in cycle 16, track high | 3.88 mV | same run |
| Comparator residual, 30 samples at ss_hot | 0.28 mV | `signoff sim signoff/artia.toml comparator_chop --corner ss_hot` |
| Comparator decision at ss_cold, systematic offset | 4.49 ns, 0.05 mV | `signoff sim signoff/artia.toml comparator comparator_offset` |
| Transimpedance bandwidth, loop margin, noise | 404.0 MHz, 64.2 deg, 142.7 nA | the stopped run above |
| Logic bench failures and unknown outputs; flow setup and hold slack | 0 and 0; 2.49 ns and 0.171 ns | `signoff sim signoff/artia.toml logic flow` |

The trim's step is about 0.25 mV at ss_cold to 0.43 mV at ss_hot, and its range
at least 15.8 mV each way, from trip-point sweeps of the nominal comparator
run outside the repository.

## Using it

The project needs `signoff`, the sign-off command installed on the design
machines. Its last line is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus
Verilog, KLayout's Python module (`$PYTHON_EXE`), Magic, netgen, the
OpenROAD flow in `$FLOW_HOME` with its sky130hd platform, jq, and Python 3
with the packages in `requirements.txt`, all of which are on the design
machines or installed by `.ci/run` and the Makefile.

On a fresh machine, from the root of a clone:

```
make run     # simulate the whole circuit at tt: calibration and PRBS7 link
make test    # install what is missing, build, run the tests and sign off
```

`make test` builds the d_cosim library of the calibration logic and the
layout of tia_core from source, runs the pytest suite, and runs `signoff run`
on each configuration in `signoff/`. CI runs `.ci/run`, which calls `make test` and prints
`signoff/pending`.

While you work on one block, run a single testbench at one corner:

```
signoff sim signoff/artia.toml tia_ac --corner tt
```

`make crossings` runs the shortest testbenches and the link at the crossings
of the specification's ranges, outside CI, and writes `crossings/table.rst`.
`make plots` runs the model at the four corners and the calibration at tt,
and draws the datasheet's curves into `doc/`. `make logic` and `make flow`
run the calibration logic's testbench and its OpenROAD flow on their own.

## Operation

Release reset at least 0.5 us after the supply is up, so that the DAC bias
vbp has settled. The search then runs on the 20 MHz clock: two cycles of reset
synchronisation, one decision for the sign, and one for each of the six bits.
`done` rises 10 cycles after reset release.

With `track` low, `cmp_en` falls with `done` and the code is held until the
next reset. A current into inp lowers outp, so after a dark trim the zero
level sits at 0 V and a one at about -89 mV. The next stage must slice at the
middle of the eye, and the link testbench slices at the mean of its PRBS7
waveform.

With `track` high, a dark sequence follows the search: a search of the
comparator's trim with `chop` high, a walk of the code, then dark tests up to
cycle 62. In traffic the tests run back to back, each disagreement of the two
chop states steps the trim, and the code moves only on settled tests, one LSB
a move once 5 of 7 agree after acquisition. The loop holds the eye's centre
near 0 V, so the next stage can slice at 0 V. It needs DC-balanced traffic,
and reset is for the dark only. With `load` high the logic takes the code
from `preset`, and with `track` high also the trim, in place of the search
and the dark sequence, at the third rising edge after reset release. The
datasheet's "Background mode" section gives the sequence, the range and the
limits of the loop.

## Repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block, and artia.spice, the top-level wiring |
| rtl | calibration logic and its d_cosim wrapper |
| model | Python model of errors and noise, run as the testbench `model` |
| flow | OpenROAD flow configuration and constraints of the calibration logic |
| benches | ngspice testbenches and their scripts |
| signoff | configuration, the copy of the locked limits, and the pending list |
| layout | klayout.db script of the drawn core, its plot script and its extracted wire loads |
| crossings | configurations for the crossing runs, which CI leaves out, and their table script |
| tests | pytest suite of the model and the measurement scripts, the logic's testbench and reset test, and the planted faults |
| doc | datasheet and its plot script, design notes, design review, design failures, crossings, planted faults |

All Python packages named in the specification (numpy, scipy, control) are
served by the package registry, so none was replaced.
