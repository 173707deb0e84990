* offset_dac

.subckt offset_dac vdd vss vbp vbpc sign d5 d4 d3 d2 d1 d0 injp injn

* The bias block derives vbp and vbpc from a stack of eight source units and
* eight cascode units, so each unit here carries 1/8 of the bias sink current.

* sign inverters, minimum size
XSIGN1N signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSIGN1P signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSIGN2N signt signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSIGN2P signt signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 5, 32 units

* input inverters and select gates, minimum size
XINV5AN d5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV5AP d5b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV5BN d5t d5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV5BP d5t d5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP5A selp5b d5t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP5B selp5b signt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP5C selp5b d5t selp5bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP5D selp5bx signt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP5N selp5 selp5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP5P selp5 selp5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN5A seln5b d5t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN5B seln5b signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN5C seln5b d5t seln5bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN5D seln5bx signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN5N seln5 seln5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN5P seln5 seln5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* source units, W 2 L 3: about 2% current sigma per unit, and a vdsat near
* 0.2 V that leaves the cascode and switch room at 1.71 V
XSRC5_0 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_1 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_2 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_3 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_4 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_5 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_6 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_7 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_8 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_9 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_10 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_11 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_12 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_13 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_14 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_15 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_16 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_17 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_18 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_19 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_20 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_21 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_22 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_23 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_24 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_25 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_26 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_27 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_28 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_29 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_30 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC5_31 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascodes, one per unit at L 0.15, whose low threshold against the L 3 source
* sets the source drain voltage. Drains are shared in pairs.
XCAS5_0 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_1 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_2 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_3 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_4 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_5 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_6 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_7 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_8 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_9 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_10 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_11 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_12 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_13 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_14 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_15 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_16 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_17 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_18 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_19 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_20 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_21 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_22 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_23 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_24 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_25 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_26 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_27 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_28 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_29 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_30 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS5_31 out5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71

* switches, W 2.52, which keeps out5 under 1.25 V and so the cascode saturated
* with the input at 0.9 V at ss, 1.71 V, -20 C. The finger chain is out, injn, dum,
* injp, out, vss, dum, so the real and dummy nodes carry the same diffusion.
XSWP5 injp selp5b out5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=2.81 pd=2.81
XSWN5 injn seln5b out5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.7308 ad=0.3654 ps=5.62 pd=2.81
XDMP5 vss d5t out5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.3654 ad=0.7308 ps=2.81 pd=5.62

* dummy path. The on switch is a common-gate stage, so the selected input receives
* the supply current coupled into out5 by its n-well junctions and overlaps. The
* dummy node dum5 carries the same switch chain plus dummy cascodes and is tied to
* the other input while the bit is on, so both inputs see equal n-well and overlap
* capacitance to vdd for any code and sign. A PMOS cannot tie dum5 to the input,
* because with no current its threshold is above the input level, so an NMOS pass
* does. At ss, 1.71 V and -20 C it conducts only with the inputs below about
* 0.65 V. The dummy cascode counts were set in simulation to balance the real path,
* including the pass device's own channel.
XDSWP5 injp seln5b dum5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=2.81 pd=2.81
XDSWN5 injn selp5b dum5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=2.81 pd=2.81
XDDMP5 vss d5t dum5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
XDPASP5 injp seln5 dum5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASN5 injn selp5 dum5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDCAS5_0 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_1 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_2 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_3 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_4 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_5 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_6 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_7 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_8 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_9 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_10 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_11 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_12 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_13 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_14 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_15 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_16 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_17 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_18 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_19 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_20 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_21 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_22 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_23 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_24 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_25 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_26 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_27 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_28 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_29 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_30 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_31 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_32 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS5_33 dum5 vdd src5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71

* bit 4, 16 units

* input inverters and select gates, minimum size
XINV4AN d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV4AP d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV4BN d4t d4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV4BP d4t d4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP4A selp4b d4t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP4B selp4b signt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP4C selp4b d4t selp4bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP4D selp4bx signt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP4N selp4 selp4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP4P selp4 selp4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN4A seln4b d4t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN4B seln4b signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN4C seln4b d4t seln4bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN4D seln4bx signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN4N seln4 seln4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN4P seln4 seln4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* source units
XSRC4_0 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_1 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_2 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_3 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_4 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_5 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_6 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_7 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_8 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_9 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_10 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_11 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_12 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_13 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_14 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC4_15 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascodes
XCAS4_0 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_1 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_2 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_3 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_4 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_5 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_6 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_7 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_8 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_9 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_10 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_11 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_12 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_13 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_14 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS4_15 out4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71

* switches, W 1.26, sized for the bit current
XSWP4 injp selp4b out4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.1827 ad=0.1827 ps=1.55 pd=1.55
XSWN4 injn seln4b out4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.1827 ps=3.1 pd=1.55
XDMP4 vss d4t out4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.1827 ad=0.3654 ps=1.55 pd=3.1

* dummy path
XDSWP4 injp seln4b dum4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.1827 ad=0.1827 ps=1.55 pd=1.55
XDSWN4 injn selp4b dum4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.1827 ad=0.1827 ps=1.55 pd=1.55
XDDMP4 vss d4t dum4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XDPASP4 injp seln4 dum4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASN4 injn selp4 dum4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDCAS4_0 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_1 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_2 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_3 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_4 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_5 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_6 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_7 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_8 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_9 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_10 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_11 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_12 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDCAS4_13 dum4 vdd src4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71

* bit 3, 8 units

* input inverters and select gates, minimum size
XINV3AN d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV3AP d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV3BN d3t d3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV3BP d3t d3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP3A selp3b d3t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP3B selp3b signt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP3C selp3b d3t selp3bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP3D selp3bx signt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP3N selp3 selp3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP3P selp3 selp3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN3A seln3b d3t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN3B seln3b signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN3C seln3b d3t seln3bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN3D seln3bx signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN3N seln3 seln3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN3P seln3 seln3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* source units
XSRC3_0 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC3_1 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC3_2 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC3_3 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC3_4 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC3_5 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC3_6 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC3_7 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascodes
XCAS3_0 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS3_1 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS3_2 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS3_3 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS3_4 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS3_5 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS3_6 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS3_7 out3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71

* switches, W 0.64, sized for the bit current
XSWP3 injp selp3b out3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 as=0.0928 ad=0.0928 ps=0.93 pd=0.93
XSWN3 injn seln3b out3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 as=0.1856 ad=0.0928 ps=1.86 pd=0.93
XDMP3 vss d3t out3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 as=0.0928 ad=0.1856 ps=0.93 pd=1.86

* dummy path
XDSWP3 injp seln3b dum3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 as=0.0928 ad=0.0928 ps=0.93 pd=0.93
XDSWN3 injn selp3b dum3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 as=0.0928 ad=0.0928 ps=0.93 pd=0.93
XDDMP3 vss d3t dum3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
XDPASP3 injp seln3 dum3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASN3 injn selp3 dum3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDCAS3_0 dum3 vdd src3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 2, 4 units

* input inverters and select gates, minimum size
XINV2AN d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV2AP d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV2BN d2t d2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV2BP d2t d2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP2A selp2b d2t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP2B selp2b signt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP2C selp2b d2t selp2bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP2D selp2bx signt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP2N selp2 selp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP2P selp2 selp2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN2A seln2b d2t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN2B seln2b signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN2C seln2b d2t seln2bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN2D seln2bx signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN2N seln2 seln2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN2P seln2 seln2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* source units
XSRC2_0 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC2_1 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC2_2 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC2_3 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascodes
XCAS2_0 out2 vbpc src2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS2_1 out2 vbpc src2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS2_2 out2 vbpc src2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS2_3 out2 vbpc src2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71

* switches, W 0.42, minimum width
XSWP2 injp selp2b out2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XSWN2 injn seln2b out2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDMP2 vss d2t out2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.1218 ps=0.71 pd=1.42

* dummy path
XDSWP2 injp seln2b dum2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XDSWN2 injn selp2b dum2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XDDMP2 vss d2t dum2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASP2 injp seln2 dum2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASN2 injn selp2 dum2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 1, 2 units

* input inverters and select gates, minimum size
XINV1AN d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV1AP d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV1BN d1t d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV1BP d1t d1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP1A selp1b d1t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP1B selp1b signt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP1C selp1b d1t selp1bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP1D selp1bx signt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP1N selp1 selp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP1P selp1 selp1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN1A seln1b d1t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN1B seln1b signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN1C seln1b d1t seln1bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN1D seln1bx signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN1N seln1 seln1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN1P seln1 seln1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* source units
XSRC1_0 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSRC1_1 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascodes
XCAS1_0 out1 vbpc src1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XCAS1_1 out1 vbpc src1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71

* switches, W 0.42, minimum width
XSWP1 injp selp1b out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XSWN1 injn seln1b out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDMP1 vss d1t out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.1218 ps=0.71 pd=1.42

* dummy path
XDSWP1 injp seln1b dum1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XDSWN1 injn selp1b dum1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XDDMP1 vss d1t dum1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASP1 injp seln1 dum1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASN1 injn selp1 dum1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 0, 1 unit

* input inverters and select gates, minimum size
XINV0AN d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV0AP d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV0BN d0t d0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XINV0BP d0t d0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP0A selp0b d0t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP0B selp0b signt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP0C selp0b d0t selp0bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDP0D selp0bx signt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP0N selp0 selp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELP0P selp0 selp0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN0A seln0b d0t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN0B seln0b signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN0C seln0b d0t seln0bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNANDN0D seln0bx signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN0N seln0 seln0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSELN0P seln0 seln0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* source units
XSRC0_0 src0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascodes
XCAS0_0 out0 vbpc src0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* switches, W 0.42, minimum width
XSWP0 injp selp0b out0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XSWN0 injn seln0b out0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
XDMP0 vss d0t out0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.1218 ps=0.71 pd=1.42

* dummy path
XDSWP0 injp seln0b dum0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XDSWN0 injn selp0b dum0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XDDMP0 vss d0t dum0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASP0 injp seln0 dum0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDPASN0 injn selp0 dum0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire estimates
Cw_injp injp vss 3f
Cw_injn injn vss 3f
Cw_vbp vbp vss 4f
Cw_vbpc vbpc vss 3f
Cw_signb signb vss 1f
Cw_signt signt vss 1f
Cw_src5 src5 vss 2.5f
Cw_out5 out5 vss 1.5f
Cw_dum5 dum5 vss 1.5f
Cw_d5b d5b vss 0.5f
Cw_d5t d5t vss 0.5f
Cw_selp5b selp5b vss 0.5f
Cw_seln5b seln5b vss 0.5f
Cw_selp5 selp5 vss 0.5f
Cw_seln5 seln5 vss 0.5f
Cw_src4 src4 vss 1.5f
Cw_out4 out4 vss 1f
Cw_dum4 dum4 vss 1f
Cw_d4b d4b vss 0.5f
Cw_d4t d4t vss 0.5f
Cw_selp4b selp4b vss 0.5f
Cw_seln4b seln4b vss 0.5f
Cw_selp4 selp4 vss 0.5f
Cw_seln4 seln4 vss 0.5f
Cw_src3 src3 vss 1f
Cw_out3 out3 vss 0.7f
Cw_dum3 dum3 vss 0.7f
Cw_d3b d3b vss 0.5f
Cw_d3t d3t vss 0.5f
Cw_selp3b selp3b vss 0.5f
Cw_seln3b seln3b vss 0.5f
Cw_selp3 selp3 vss 0.5f
Cw_seln3 seln3 vss 0.5f
Cw_src2 src2 vss 0.7f
Cw_out2 out2 vss 0.5f
Cw_dum2 dum2 vss 0.5f
Cw_d2b d2b vss 0.5f
Cw_d2t d2t vss 0.5f
Cw_selp2b selp2b vss 0.5f
Cw_seln2b seln2b vss 0.5f
Cw_selp2 selp2 vss 0.5f
Cw_seln2 seln2 vss 0.5f
Cw_src1 src1 vss 0.5f
Cw_out1 out1 vss 0.5f
Cw_dum1 dum1 vss 0.5f
Cw_d1b d1b vss 0.5f
Cw_d1t d1t vss 0.5f
Cw_selp1b selp1b vss 0.5f
Cw_seln1b seln1b vss 0.5f
Cw_selp1 selp1 vss 0.5f
Cw_seln1 seln1 vss 0.5f
Cw_src0 src0 vss 0.5f
Cw_out0 out0 vss 0.5f
Cw_dum0 dum0 vss 0.5f
Cw_d0b d0b vss 0.5f
Cw_d0t d0t vss 0.5f
Cw_selp0b selp0b vss 0.5f
Cw_seln0b seln0b vss 0.5f
Cw_selp0 selp0 vss 0.5f
Cw_seln0 seln0 vss 0.5f

.ends offset_dac
