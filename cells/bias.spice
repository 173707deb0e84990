* bias
.subckt bias vdd vss iref vbn vbc vcg vbp vbpc

* reference diode, one fifth of a 250 uA sink unit
XMref iref iref degref vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 50 uA at the sink units' density
XRref degref vss vss sky130_fd_pr__res_high_po w=2 l=11.1 $ 2 kOhm, the units' 0.1 V degeneration
XRflt iref vbn vss sky130_fd_pr__res_high_po w=2 l=60 $ 10 kOhm, filters the diode's noise with XCvbn
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, corner near 20 MHz

* pmos mirror for the diode branches, 25 uA each
XMsink1 pgate vbn degs1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one tenth of a unit
XRs1 degs1 vss vss sky130_fd_pr__res_high_po w=2 l=23.4 $ 4 kOhm
XMpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ wide for low Vsg at ss_cold
XMpcg vcg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ low vdsat, vcg reaches 1.6 V at ff_cold
XMpbc vbc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ as XMpcg

* cascode gate over a copy of the sink degeneration
* The diode runs at eleven times the input cascode's density, so vbc sits one
* cascode overdrive above the sink's degenerated source and tracks both the
* resistor corner and the device corner.
XMbc vbc vbc sbc vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 as=0.21 ad=0.21 ps=2.02 pd=2.02 $ 25 uA at eleven times the XMcp density
XRbc sbc vss vss sky130_fd_pr__res_high_po w=2 l=23.4 $ 4 kOhm, 0.1 V as the sink degeneration
XCvbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF decoupling

* output path replica
* vcg sits one CG Vgs above the replica output, so the inputs follow the output
* common mode and Rf carries almost no DC current at any corner. Stage 1 is
* copied at full current, which avoids a 125 kOhm load, the CS stage at one seventh
* with a whole 10 um finger, as in the pair, and the follower at one tenth.
XRr1a vdd r1ra vss sky130_fd_pr__res_high_po w=2 l=16.92 $ copy of R1
XRr1b r1ra r1rb vss sky130_fd_pr__res_high_po w=2 l=16.92
XRr1c r1rb r1rc vss sky130_fd_pr__res_high_po w=2 l=16.92
XRr1d r1rc n1r vss sky130_fd_pr__res_high_po w=2 l=16.92
XMr1 n1r vbn degr1 vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=2 as=1.86 ad=1.86 ps=13.96 pd=13.96 $ 40 uA, as the input sink
XRd1 degr1 vss vss sky130_fd_pr__res_high_po w=2 l=14.15 $ 2.5 kOhm
XM2r n2r n1r tailr vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.90 ad=2.90 ps=20.58 pd=20.58 $ one finger of a CS device
XRr2 vdd n2r vss sky130_fd_pr__res_high_po w=4 l=28.0 $ 2.38 kOhm, seven times R2
XMr2 tailr vbn degr2 vss sky130_fd_pr__nfet_01v8 w=57.2 l=0.5 nf=4 as=8.29 ad=8.29 ps=59.52 pd=59.52 $ 179 uA, one seventh of a CS device's current
XRd2 degr2 vss vss sky130_fd_pr__res_high_po w=2 l=2.22 $ 560 Ohm
XM3r vdd n2r outr vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16 $ follower at one tenth
XMr3 outr vbn degr3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 as=4.64 ad=4.64 ps=33.16 pd=33.16 $ 100 uA, the follower's 75 uA plus the XM1d current
XRd3 degr3 vss vss sky130_fd_pr__res_high_po w=2 l=4.92 $ 1 kOhm

* common-gate replica diode on the replica output
XM1d vcg vcg outr vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 as=4.35 ad=4.35 ps=32.32 pd=32.32 $ 25 uA at the CG density
XCvcg vcg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, holds the CG gates at AC ground

* DAC reference, eight unit sources over a low-voltage cascode
XMdac vbp vbn degdac vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 as=0.84 ad=0.84 ps=6.34 pd=6.34 $ 9 uA, eight DAC units
XRdac degdac vss vss sky130_fd_pr__res_high_po w=2 l=67.1 $ 11.1 kOhm
XMdt vbpc vdd vbp vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ triode, sets vbpc a few tens of mV above vbp
XMds0 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMds1 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMds2 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMds3 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMds4 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMds5 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMds6 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMds7 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC source unit
XMdc0 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XMdc1 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XMdc2 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XMdc3 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XMdc4 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XMdc5 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XMdc6 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XMdc7 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ DAC cascode unit
XCvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF to vdd; the DAC gates add 2.4 pF, and more would slow the 9 uA start-up slew
XCvbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF to vdd for the cascode gates

* wire estimates until the block is drawn
Cw_pgate pgate vss 3f
Cw_n1r n1r vss 3f
Cw_n2r n2r vss 3f
Cw_tailr tailr vss 2f
Cw_outr outr vss 3f
Cw_refmid refmid vss 2f

.ends bias
