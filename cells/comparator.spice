* StrongARM comparator

.subckt comparator vdd vss clk en chop avg inp inn q

* Make the select and chop complements
Xavg_inv_n avg_b avg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static input, minimum
Xavg_inv_p avg_b avg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for an even edge
Xchop_inv_n chop_b chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xavg_inv_n
Xchop_inv_p chop_b chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xavg_inv_p

* Filter the outputs
* 0.90 us at tt and 1.16 us at ss_hot, where the sheet, its temperature rise and the MIM
* density are all high. A tracking test waits two time constants of at most 1.2 us.
XRfilt_p inp filt_p vss sky130_fd_pr__res_high_po w=0.35 l=248 $ 248 kOhm, narrowest strip for the shortest body
XRfilt_n inn filt_n vss sky130_fd_pr__res_high_po w=0.35 l=248 $ same as XRfilt_p
XCfilt_p filt_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=60 $ 3.63 pF, 30 um keeps it within the widest MIM plate
XCfilt_n filt_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=60 $ same as XCfilt_p

* Select the outputs (avg low) or the filtered nodes (avg high)
* The pair's kick current crosses these switches and the chopper while it decides, and their
* on-resistance mismatch is an offset that chopping does not remove. Low-threshold devices
* give the most overdrive at the 0.6 V common mode, where the p halves barely conduct and
* are kept minimum.
Xdirect_p_n sel_p avg_b inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.4 kOhm at tt, 0.5 kOhm at ss_cold, wider costs output load
Xdirect_p_p sel_p avg inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xdirect_n_n sel_n avg_b inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xdirect_p_n
Xdirect_n_p sel_n avg inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_p_n sel_p avg filt_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 3x for matching, off it adds only one junction to the output
Xfiltered_p_p sel_p avg_b filt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_n_n sel_n avg filt_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ same as Xfiltered_p_n
Xfiltered_n_p sel_n avg_b filt_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Chop the pair's inputs, crossed while chop is high
Xstraight_p_n swap_p chop_b sel_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the direct switch, four junctions sit on each node
Xstraight_p_p swap_p chop sel_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xstraight_n_n swap_n chop_b sel_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xstraight_p_n
Xstraight_n_p swap_n chop sel_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xcross_p_n swap_p chop sel_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xstraight_p_n
Xcross_p_p swap_p chop_b sel_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xcross_n_n swap_n chop sel_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xstraight_p_n
Xcross_n_p swap_n chop_b sel_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Isolate the pair's gates
* The gates jump about 0.2 V when the tail rises. The resistors hold that kick charge on the
* gates while the pair decides, so that little of it crosses the switches, and they travel
* with the pair when chopped, so their own mismatch cancels in the residual. The gates are
* still recovering through them at the decision, so their mismatch is a raw trip offset,
* near 0.7 mV per percent for a narrow 10 kOhm strip. Wide strips make it negligible.
XRiso_p swap_p gate_p vss sky130_fd_pr__res_high_po w=2 l=28.6 $ 5 kOhm, keeps the decision near 3.6 ns at ss_cold with the larger pair
XRiso_n swap_n gate_n vss sky130_fd_pr__res_high_po w=2 l=28.6 $ same as XRiso_p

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
Xinput_p drain_p gate_p tail vdd sky130_fd_pr__pfet_01v8 w=92 l=0.25 nf=16 as=13.34 ad=13.34 ps=96.64 pd=96.64 $ WL 23 um2 for 1.7 mV pair sigma, inverted channel 182 fF at 0.65 V
Xinput_n drain_n gate_n tail vdd sky130_fd_pr__pfet_01v8 w=92 l=0.25 nf=16 as=13.34 ad=13.34 ps=96.64 pd=96.64 $ same as Xinput_p

* Regenerate
* latch_n rises when gate_p is above gate_n (inp above inn at chop low), because Xinput_n
* then carries the larger current.
Xpull_up_p latch_p latch_n drain_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shortest L for the lowest threshold, 0.6 um2 keeps its share under 1 mV
Xpull_up_n latch_n latch_p drain_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xpull_up_p
Xpull_down_p latch_p latch_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ referred after the PMOS gain, L 0.2 for area
Xpull_down_n latch_n latch_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xpull_down_p

* Clear the drains and the latch nodes to vss during reset
* Both pair drains start every decision from vss and both end at the tail voltage, so the
* kick is mostly a common-mode step of the gates, and the differential part from the drains
* splitting during regeneration has settled long before the next decision.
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
* Each net of a pair carries the same estimate as its twin, to keep the sides matched.
Cw_clk clk vss 1f
Cw_en en vss 1f
Cw_clk_b clk_b vss 1f
Cw_gate_stack gate_stack vss 0.3f
Cw_reset reset vss 4f
Cw_avg avg vss 1f
Cw_avg_b avg_b vss 1f
Cw_chop chop vss 1f
Cw_chop_b chop_b vss 1f
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_filt_p filt_p vss 2f
Cw_filt_n filt_n vss 2f
Cw_sel_p sel_p vss 2f
Cw_sel_n sel_n vss 2f
Cw_swap_p swap_p vss 1f
Cw_swap_n swap_n vss 1f
Cw_gate_p gate_p vss 1f
Cw_gate_n gate_n vss 1f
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
