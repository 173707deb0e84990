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

Every figure below comes from `signoff run signoff/artia.toml` on the
schematic netlists with estimated wire loads, at the corners tt (1.80 V,
27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 105 C) and ff_cold (1.89 V,
-20 C), with 30 mismatch samples a corner for supply rejection and 10 for the
calibration. The last four rows are the project's own. No block is drawn yet, so the rows that the specification sets on
the extracted core are met on the schematic only and stay open.

| Row | Limit | Worst | Where | Testbench |
|---|---|---|---|---|
| Transimpedance at 1 MHz | 63 to 67 dBOhm | 63.4 to 66.6 dBOhm | ff_cold, ss_hot | tia_ac |
| -3 dB bandwidth, 150 fF per input | at least 300 MHz | 1005 MHz | ss_hot | tia_ac |
| Loop phase margin | at least 55 deg | 72.3 deg | ss_cold | tia_loop |
| Input-referred noise, 1 to 300 MHz | at most 200 nA | 119 nA | ff_cold | tia_noise |
| Supply to differential output | at most -20 dB | -31.5 dB | ss_cold, sample 14 | tia_psrr |
| Offset after calibration | at most 10 mV | 5.69 mV | ss_hot, sample 7 | calibration |
| Offset before calibration | reported | 11.2 mV | 40 samples | calibration |
| Power, reference included | at most 11 mW | 5.95 mW | tt | link |
| PRBS7 eye at 400 Mb/s | at least 45 mV | 87.6 mV | tt | link |
| Bit errors | 0 | 0 | every corner | link |
| Phase margin, Cf at 0.8 to 1.25 times | at least 57 deg | 66.0 deg | ss_cold | tia_loop |
| Saturation margin, vds - vdsat | at least 50 mV | 55 mV | ff_cold | tia_ac |
| Comparator decision, 0.5 mV | at most 5 ns | 2.6 ns | ss_cold | comparator |
| DAC step | 1.0 to 1.25 uA | 1.119 to 1.124 uA | all corners | offset_dac |

The Python model, the logic's own testbench and OpenROAD flow, the layout of
tia_core and the planted faults are not built yet. `signoff/pending` lists
each of them with its reason, so the run ends in SIGNOFF OPEN.

## Using it

The project needs `signoff`, the sign-off command installed on the design
machines. Its last line is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator, and Python 3
with the packages in `requirements.txt`, all of which are on the design
machines or installed by the Makefile.

On a fresh machine, from the root of a clone:

```
make run     # simulate the whole circuit at tt: calibration and PRBS7 link
make test    # install what is missing, build, run the tests and sign off
```

`make test` builds the d_cosim library of the calibration logic from source,
runs the pytest suite, and runs `signoff run` on each configuration in
`signoff/`. CI runs `.ci/run`, which calls `make test` and prints
`signoff/pending`.

While you work on one block, run a single testbench at one corner:

```
signoff sim signoff/artia.toml tia_ac --corner tt
```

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
| tests | pytest suite of the measurement scripts |
| doc | design review, design failures |

All Python packages named in the specification (numpy, scipy, control) are
served by the package registry, so none was replaced.
