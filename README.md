# artia

artia is a fully differential transimpedance amplifier for the optical receive
lanes of chip-to-chip links, on SKY130 at 1.8 V. It turns a photodiode current
of 0 to 50 uA into a differential voltage with 65 dBOhm of gain over more than
300 MHz. After reset, with the photodiode dark, a successive-approximation
search sets a 7-bit current DAC at the inputs from the decisions of an on-chip
comparator and trims the output offset.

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
             | offset_calibration |<------------| comparator (PMOS StrongARM,  |
             |   (SystemVerilog)  |------------>| SR latch), clk 20 MHz        |
             +--------------------+   cmp_en    +------------------------------+
```

| Block | File | Ports |
|---|---|---|
| tia_core | cells/tia_core.spice | vdd vss inp inn outp outn fbp fbn vcg vbn vbc |
| bias | cells/bias.spice | vdd vss iref vbn vbc vcg vbp vbpc |
| offset_dac | cells/offset_dac.spice | vdd vss vbp vbpc sign d5 d4 d3 d2 d1 d0 injp injn |
| comparator | cells/comparator.spice | vdd vss clk en inp inn q |
| top level | cells/artia.spice | vdd vss iref inp inn outp outn clk cmp_en q sign d5 d4 d3 d2 d1 d0 |
| offset_calibration | rtl/offset_calibration.sv | clk rst_n cmp sign code[5:0] done cmp_en |

## Results

The figures below come from `.ci/run` on a clean clone of commit 874bca2,
which runs `signoff run` on the three configurations in `signoff/`. The
corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V,
105 C) and ff_cold (1.89 V, -20 C), with 30 mismatch samples a corner for
supply rejection and 10 for the calibration. tia_core is drawn, so every
testbench of `signoff/artia.toml` simulates its extraction (capacitance
only), while the bias, DAC and comparator stay on their schematics. The last
rows are the project's own. `signoff/artia_schematic.toml` keeps the core on
its schematic with the extracted wire loads, for the rows that read or alter
its devices.

RESULTS_TABLE

The Python model, the logic's own testbench and OpenROAD flow, two of the
four planted faults and the datasheet are not built yet. `signoff/pending`
lists each of them with its reason, so `signoff/artia.toml` ends in SIGNOFF
OPEN. The loop design is described in `doc/design_notes.rst`, the crossings
in `doc/crossings.rst`, and the drawn core below.

![tia_core layout](doc/tia_core_layout.png)

## Using it

The project needs `signoff`, the sign-off command installed on the design
machines. Its last line is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus
Verilog, KLayout's Python module (`$PYTHON_EXE`), Magic, netgen, and Python 3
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

## Operation

Release reset at least 0.5 us after the supply is up, so that the DAC bias
vbp has settled. The search then runs on the 20 MHz clock: two cycles of reset
synchronisation, one decision for the sign, and one for each of the six bits.
`done` rises and `cmp_en` falls 10 cycles after reset release, and the code is
held until the next reset. A current into inp lowers outp, so after a dark
trim the zero level sits at 0 V and a one at about -89 mV. The next stage
must slice at the middle of the eye, and the link testbench slices at the
mean of its PRBS7 waveform.

## Repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block, and artia.spice, the top-level wiring |
| rtl | calibration logic and its d_cosim wrapper |
| benches | ngspice testbenches and their scripts |
| signoff | configuration, the copy of the locked limits, and the pending list |
| layout | klayout.db script of the drawn core, its plot script and its extracted wire loads |
| crossings | configurations for the crossing runs, which CI leaves out, and their table script |
| tests | pytest suite of the measurement scripts, and the planted faults |
| doc | design notes, design review, design failures, crossings, layout plot |

All Python packages named in the specification (numpy, scipy, control) are
served by the package registry, so none was replaced.
