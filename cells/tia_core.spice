* tia_core
.subckt tia_core vdd vss inp inn outp outn fbp fbn vcg vbn vbc

* input sinks, 40 uA each
XMcp inp vbc sinkp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16 $ small, its drain sits on the input
XMsp sinkp vbn degp vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=2 as=1.86 ad=1.86 ps=13.96 pd=13.96 $ reference density, 3.1 uA/um
XRsp degp vss vss sky130_fd_pr__res_high_po w=2 l=14.15 $ 2.5 kOhm, the mirror's 0.1 V degeneration
XMcn inn vbc sinkn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16 $ as XMcp
XMsn sinkn vbn degn vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=2 as=1.86 ad=1.86 ps=13.96 pd=13.96 $ as XMsp
XRsn degn vss vss sky130_fd_pr__res_high_po w=2 l=14.15 $ as XRsp

* input capacitors
* The input pole must sit near the loop crossover, so that leaving Cf out costs
* the margin. Cpd alone puts it near 1.5 GHz, so 0.48 pF is added on each input.
XCip inp vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.48 pF, bottom plate on vss
XCin inn vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ as XCip

* common-gate buffers, bulk at vss
XM1p n1p vcg inp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32 $ weak inversion, ri near 1.5 kOhm, wide for low flicker noise
XM1n n1n vcg inn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32 $ as XM1p

* stage-1 loads, four strips in series
* 11.8 kOhm drops 0.47 V at tt and gives the stage most of the loop gain.
XR1pa vdd r1pa vss sky130_fd_pr__res_high_po w=2 l=16.92 $ 2.95 kOhm
XR1pb r1pa r1pb vss sky130_fd_pr__res_high_po w=2 l=16.92
XR1pc r1pb r1pc vss sky130_fd_pr__res_high_po w=2 l=16.92
XR1pd r1pc n1p vss sky130_fd_pr__res_high_po w=2 l=16.92
XR1na vdd r1na vss sky130_fd_pr__res_high_po w=2 l=16.92 $ as XR1pa
XR1nb r1na r1nb vss sky130_fd_pr__res_high_po w=2 l=16.92
XR1nc r1nb r1nc vss sky130_fd_pr__res_high_po w=2 l=16.92
XR1nd r1nc n1n vss sky130_fd_pr__res_high_po w=2 l=16.92

* common-source pair, 1.25 mA a side
* Its gate-drain capacitance splits the stage-1 and stage-2 poles, so no cascode.
XM2p n2p n1p tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=7 as=10.15 ad=10.15 ps=74.06 pd=74.06 $ keeps the tail saturated at ss_hot
XM2n n2n n1n tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=7 as=10.15 ad=10.15 ps=74.06 pd=74.06 $ as XM2p
XR2p vdd n2p vss sky130_fd_pr__res_high_po w=4 l=2.9 $ 340 Ohm, 0.42 V drop, pole near 4 GHz
XR2n vdd n2n vss sky130_fd_pr__res_high_po w=4 l=2.9 $ as XR2p

* tail, ten sink units
XMt1 tail vbn degt1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ 250 uA unit
XRt1 degt1 vss vss sky130_fd_pr__res_high_po w=2 l=1.23 $ 400 Ohm
XMt2 tail vbn degt2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt2 degt2 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt3 tail vbn degt3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt3 degt3 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt4 tail vbn degt4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt4 degt4 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt5 tail vbn degt5 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt5 degt5 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt6 tail vbn degt6 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt6 degt6 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt7 tail vbn degt7 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt7 degt7 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt8 tail vbn degt8 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt8 degt8 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt9 tail vbn degt9 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt9 degt9 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt10 tail vbn degt10 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRt10 degt10 vss vss sky130_fd_pr__res_high_po w=2 l=1.23

* source followers, 0.75 mA a side
XM3p vdd n2p outp vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 as=17.40 ad=17.40 ps=126.96 pd=126.96 $ output pole near 7 GHz with the comparator and 100 fF
XM3n vdd n2n outn vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 as=17.40 ad=17.40 ps=126.96 pd=126.96 $ as XM3p
XMfp1 outp vbn degfp1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ 250 uA unit
XRfp1 degfp1 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfp2 outp vbn degfp2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRfp2 degfp2 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfp3 outp vbn degfp3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRfp3 degfp3 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfn1 outn vbn degfn1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRfn1 degfn1 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfn2 outn vbn degfn2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRfn2 degfn2 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfn3 outn vbn degfn3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32
XRfn3 degfn3 vss vss sky130_fd_pr__res_high_po w=2 l=1.23

* feedback with the phantom zero
* Rf centres the highest and lowest simulated Zt in the window. Cf puts the
* zero on the input pole, and its bottom plate sits on the low-impedance side.
XRfbp inp fbp vss sky130_fd_pr__res_high_po w=2 l=4.71 $ 965 Ohm
XRfbn inn fbn vss sky130_fd_pr__res_high_po w=2 l=4.71 $ as XRfbp
XCfp inp fbp sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 $ 0.33 pF
XCfn inn fbn sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 $ as XCfp

.ends tia_core
