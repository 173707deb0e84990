* tia_core
.subckt tia_core vdd vss inp inn outp outn fbp fbn vcg vbn vbc

* input sinks, 250 uA each
* Degeneration by 400 Ohm makes the sink noise close to that of the resistor,
* which is a third of an undegenerated sink's at this current.
XMcp inp vbc sinkp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ cascode, low vdsat for the 0.5 V input at ss
XMsp sinkp vbn degp vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit, 3.1 uA/um for a 0.11 V vdsat
XRsp degp vss vss sky130_fd_pr__res_high_po w=2 l=1.23 $ 400 Ohm, 0.1 V drop
XMcn inn vbc sinkn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ as XMcp
XMsn sinkn vbn degn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ as XMsp
XRsn degn vss vss sky130_fd_pr__res_high_po w=2 l=1.23 $ as XRsp

* common-gate buffers, bulk at vss
XM1p n1p vcg inp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ 1/gm near 300 Ohm, a quarter of Rf
XM1n n1n vcg inn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ as XM1p
XR1p vdd n1p vss sky130_fd_pr__res_high_po w=2 l=9.85 $ 1.8 kOhm, 0.45 V drop at tt and 0.54 V at ss_hot
XR1n vdd n1n vss sky130_fd_pr__res_high_po w=2 l=9.85 $ as XR1p, 2 um wide for matching

* common-source pair, 0.75 mA a side
XM2p n2p n1p tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 as=29.0 ad=29.0 ps=200.6 pd=200.6 $ wide for low Vgs, keeps the tail saturated at ss_hot
XM2n n2n n1n tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 as=29.0 ad=29.0 ps=200.6 pd=200.6 $ as XM2p
XR2p vdd n2p vss sky130_fd_pr__res_high_po w=2 l=1.72 $ 480 Ohm, 0.36 V drop for follower headroom
XR2n vdd n2n vss sky130_fd_pr__res_high_po w=2 l=1.72 $ as XR2p

* tail, six sink units
XMt1 tail vbn degt1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRt1 degt1 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt2 tail vbn degt2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRt2 degt2 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt3 tail vbn degt3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRt3 degt3 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt4 tail vbn degt4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRt4 degt4 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt5 tail vbn degt5 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRt5 degt5 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMt6 tail vbn degt6 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRt6 degt6 vss vss sky130_fd_pr__res_high_po w=2 l=1.23

* source followers, 0.5 mA a side
XM3p vdd n2p outp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 as=23.2 ad=23.2 ps=160.6 pd=160.6 $ wide for low Vgs, sets the output common mode
XM3n vdd n2n outn vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 as=23.2 ad=23.2 ps=160.6 pd=160.6 $ as XM3p
XMfp1 outp vbn degfp1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRfp1 degfp1 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfp2 outp vbn degfp2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRfp2 degfp2 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfn1 outn vbn degfn1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRfn1 degfn1 vss vss sky130_fd_pr__res_high_po w=2 l=1.23
XMfn2 outn vbn degfn2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 as=11.60 ad=11.60 ps=82.32 pd=82.32 $ mirror unit
XRfn2 degfn2 vss vss sky130_fd_pr__res_high_po w=2 l=1.23

* feedback with the phantom zero
* Rf was set from the simulated loop gain of 3.7 so that Zt is 65 dBOhm at tt.
XRfbp inp fbp vss sky130_fd_pr__res_high_po w=2 l=5.66 $ 1.12 kOhm
XRfbn inn fbn vss sky130_fd_pr__res_high_po w=2 l=5.66 $ as XRfbp
XCfp fbp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, zero near the 1.6 GHz crossover
XCfn fbn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCfp

* wire estimates until the core is drawn
Cw_n1p n1p vss 5f
Cw_n1n n1n vss 5f
Cw_n2p n2p vss 5f
Cw_n2n n2n vss 5f
Cw_tail tail vss 10f
Cw_sinkp sinkp vss 3f
Cw_sinkn sinkn vss 3f
Cw_fbp fbp vss 3f
Cw_fbn fbn vss 3f

.ends tia_core
