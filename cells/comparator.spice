* StrongARM comparator

.subckt comparator vdd vss clk en chop avg inp inn q

* Buffer the clock and gate it with en
* reset is high while clk is high or en is low, so en low parks the latch in reset with no
* tail current while the SR latch keeps q.
Xclk_inv_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on the 1 kOhm pin
Xclk_inv_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for an even edge
Xgate_clk_n reset clk_b gate_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked pair, 2 um gives a 80 ps fall into the tail gate
Xgate_en_n gate_stack en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ static input at the bottom of the stack
Xgate_clk_p reset clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ reset edge is not timing critical
Xgate_en_p reset en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matches the clock side

* Switch the tail and drive the PMOS input pair
* The pair sits in moderate inversion because long PMOS thresholds reach 1.0 to 1.1 V, so
* its gm/Id is high and the latch mismatch is divided by a large gain. L 0.25 keeps the
* threshold about 0.1 V below that of a long device at the cost of some roll-off.
Xtail tail reset vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ strong switch, keeps the tail near vdd
Xinput_p drain_p inp tail vdd sky130_fd_pr__pfet_01v8 w=46 l=0.25 nf=8 as=6.67 ad=6.67 ps=48.32 pd=48.32 $ WL 11.5 um2 for 2.44 mV pair sigma, inverted channel 91 fF at 0.65 V
Xinput_n drain_n inn tail vdd sky130_fd_pr__pfet_01v8 w=46 l=0.25 nf=8 as=6.67 ad=6.67 ps=48.32 pd=48.32 $ same as Xinput_p

* Regenerate
* latch_n rises when inp is above inn, because Xinput_n then carries the larger current.
Xpull_up_p latch_p latch_n drain_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shortest L for the lowest threshold, 0.6 um2 keeps its share under 1 mV
Xpull_up_n latch_n latch_p drain_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xpull_up_p
Xpull_down_p latch_p latch_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ referred after the PMOS gain, L 0.2 for area
Xpull_down_n latch_n latch_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xpull_down_p

* Clear the drains and the latch nodes to vss during reset
* Kickback is limited because both pair drains start every decision from vss and both end
* at the tail voltage, so the inputs see a common-mode step and almost no net differential
* charge. The differential kick (about 3 mV peak into 50 Ohm and 100 fF) comes from the
* drains splitting during regeneration and has settled long before the next decision.
Xclear_drain_p drain_p reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, low charge injection
Xclear_drain_n drain_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ same as Xclear_drain_p
Xclear_latch_p latch_p reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, low charge injection
Xclear_latch_n latch_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ same as Xclear_latch_p

* Sense the latch nodes
* Both latch nodes rise together to as much as 0.82 V before they split (10 uV input, ff
* at -20 C), so these inverters are skewed 3:1 to switch near 0.9 V and the losing side
* never flips them.
Xsense_p_n zero_b latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, light load on the latch
Xsense_p_p zero_b latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ 3x raises the threshold
Xsense_n_n one_b latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xsense_p_n
Xsense_n_p one_b latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ same as Xsense_p_p

* Hold the decision in a NAND SR latch
* one_b low sets hold, zero_b low clears it, and both rest high through reset.
Xone_p_in hold one_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit gate
Xone_p_fb hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit gate
Xone_n_in hold one_b one_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for the stack
Xone_n_fb one_stack hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for the stack
Xzero_p_in hold_b zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit gate
Xzero_p_fb hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit gate
Xzero_n_in hold_b zero_b zero_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for the stack
Xzero_n_fb zero_stack hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for the stack

* Drive q
Xout_n q hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ a few fF of load only
Xout_p q hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x for an even edge

* Add wire estimates until the cell is drawn
* The pair's drains and the latch nodes carry equal estimates to keep them matched.
Cw_clk clk vss 1f
Cw_en en vss 1f
Cw_clk_b clk_b vss 1f
Cw_gate_stack gate_stack vss 0.3f
Cw_reset reset vss 4f
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_tail tail vss 3f
Cw_drain_p drain_p vss 3f
Cw_drain_n drain_n vss 3f
Cw_latch_p latch_p vss 1.5f
Cw_latch_n latch_n vss 1.5f
Cw_zero_b zero_b vss 1f
Cw_one_b one_b vss 1f
Cw_one_stack one_stack vss 0.3f
Cw_zero_stack zero_stack vss 0.3f
Cw_hold hold vss 1f
Cw_hold_b hold_b vss 1f
Cw_q q vss 2f

.ends comparator
