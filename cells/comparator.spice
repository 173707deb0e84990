* StrongARM comparator

.subckt comparator vdd vss clk en chop avg tsign t5 t4 t3 t2 t1 t0 inp inn q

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

* Open one set of chop switches before the other closes
* A toggle that closes the crossed switches while the straight ones still conduct shorts
* the filtered nodes for a moment, in one direction of chop only, and the charge shared
* lowers the filtered difference in chop 1 more than in chop 0, an offset that chopping
* does not remove. Each NOR holds its switches open until the other set has opened.
Xstraight_nor_na straight_on chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static input, minimum
Xstraight_nor_nb straight_on cross_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xstraight_nor_pa straight_stack chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for the series pair
Xstraight_nor_pb straight_on cross_on straight_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for the series pair
Xcross_nor_na cross_on chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xstraight_nor_na
Xcross_nor_nb cross_on straight_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xcross_nor_pa cross_stack chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xstraight_nor_pa
Xcross_nor_pb cross_on straight_on cross_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xstraight_nor_pb
Xstraight_inv_n straight_off straight_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives the minimum p halves
Xstraight_inv_p straight_off straight_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for an even edge
Xcross_inv_n cross_off cross_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xstraight_inv_n
Xcross_inv_p cross_off cross_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xstraight_inv_p

* Chop the outputs and the filtered nodes, crossed while chop is high
* The pair's kick current crosses these switches while it decides, and their on-resistance
* mismatch is an offset that chopping does not remove. The selector sits behind them, inside
* the chop boundary, so that its own mismatch cancels. Low-threshold devices give the most
* overdrive at the 0.6 V common mode, where the p halves barely conduct and are kept minimum.
Xstraight_p_n swap_p straight_on inp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ a sigma of threshold moves the residual by 0.06 mV at ss_hot, 36 fF on each output in all
Xstraight_p_p swap_p straight_off inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xcross_p_n swap_n cross_on inp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same as Xstraight_p_n
Xcross_p_p swap_n cross_off inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xstraight_n_n swap_n straight_on inn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same as Xstraight_p_n
Xstraight_n_p swap_n straight_off inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xcross_n_n swap_p cross_on inn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same as Xstraight_p_n
Xcross_n_p swap_p cross_off inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_straight_p_n fswap_p straight_on filt_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ no load on the outputs here, so wider for less on-resistance mismatch
Xfiltered_straight_p_p fswap_p straight_off filt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_cross_p_n fswap_n cross_on filt_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ same as Xfiltered_straight_p_n
Xfiltered_cross_p_p fswap_n cross_off filt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_straight_n_n fswap_n straight_on filt_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ same as Xfiltered_straight_p_n
Xfiltered_straight_n_p fswap_n straight_off filt_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_cross_n_n fswap_p cross_on filt_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ same as Xfiltered_straight_p_n
Xfiltered_cross_n_p fswap_p cross_off filt_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Select the outputs (avg low) or the filtered nodes (avg high)
Xdirect_p_n sel_p avg_b swap_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ in series with the chopper, sized for the decision time
Xdirect_p_p sel_p avg swap_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xdirect_n_n sel_n avg_b swap_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xdirect_p_n
Xdirect_n_p sel_n avg swap_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_p_n sel_p avg fswap_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xdirect_p_n
Xfiltered_p_p sel_p avg_b fswap_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xfiltered_n_n sel_n avg fswap_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as Xdirect_p_n
Xfiltered_n_p sel_n avg_b fswap_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Isolate the pair's gates
* The gates jump about 0.2 V when the tail rises. The resistors hold that kick charge on the
* gates while the pair decides, so that little of it crosses the switches, and they travel
* with the pair when chopped, so their own mismatch cancels in the residual. The gates are
* still recovering through them at the decision, so their mismatch is a raw trip offset,
* near 0.7 mV per percent for a narrow 10 kOhm strip. Wide strips make it negligible.
XRiso_p sel_p gate_p vss sky130_fd_pr__res_high_po w=2 l=28.6 $ 5 kOhm, keeps the decision near 3.6 ns at ss_cold with the larger pair
XRiso_n sel_n gate_n vss sky130_fd_pr__res_high_po w=2 l=28.6 $ same as XRiso_p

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

* Decode the trim code
* raise follows a bit while tsign is high, lower while it is low. Every trim gate is driven
* by an inverter whose input does not depend on tsign at a zero code, so both drains see the
* same drive whatever tsign is. The inverters are sized to their load, so that the lag of a
* gate behind the drain edge is the same fraction in every bit.
Xtsign_inv_n tsign_b tsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static input, minimum
Xtsign_inv_p tsign_b tsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise0_nand_na raise0_b t0 raise0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xraise0_nand_nb raise0_stack tsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise0_nand_pa raise0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise0_nand_pb raise0_b tsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise0_inv_n raise0 raise0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xraise0_inv_p raise0 raise0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xraise0_inv_n
Xlower0_nand_na lower0_b t0 lower0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xlower0_nand_nb lower0_stack tsign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower0_nand_pa lower0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower0_nand_pb lower0_b tsign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower0_inv_n lower0 lower0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xlower0_inv_p lower0 lower0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xlower0_inv_n
Xidle0_inv_n idle0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xidle0_inv_p idle0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xidle0_inv_n
Xraise1_nand_na raise1_b t1 raise1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xraise1_nand_nb raise1_stack tsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise1_nand_pa raise1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise1_nand_pb raise1_b tsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise1_inv_n raise1 raise1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xraise1_inv_p raise1 raise1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xraise1_inv_n
Xlower1_nand_na lower1_b t1 lower1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xlower1_nand_nb lower1_stack tsign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower1_nand_pa lower1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower1_nand_pb lower1_b tsign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower1_inv_n lower1 lower1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xlower1_inv_p lower1 lower1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xlower1_inv_n
Xidle1_inv_n idle1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xidle1_inv_p idle1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xidle1_inv_n
Xraise2_nand_na raise2_b t2 raise2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xraise2_nand_nb raise2_stack tsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise2_nand_pa raise2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise2_nand_pb raise2_b tsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise2_inv_n raise2 raise2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xraise2_inv_p raise2 raise2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xraise2_inv_n
Xlower2_nand_na lower2_b t2 lower2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xlower2_nand_nb lower2_stack tsign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower2_nand_pa lower2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower2_nand_pb lower2_b tsign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower2_inv_n lower2 lower2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xlower2_inv_p lower2 lower2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xlower2_inv_n
Xidle2_inv_n idle2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xidle2_inv_p idle2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xidle2_inv_n
Xraise3_nand_na raise3_b t3 raise3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xraise3_nand_nb raise3_stack tsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise3_nand_pa raise3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise3_nand_pb raise3_b tsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise3_inv_n raise3 raise3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives 0.5 um of trim gate
Xraise3_inv_p raise3 raise3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xraise3_inv_n
Xraise3_keep_n raise3_keep raise3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xraise3_inv_n
Xraise3_keep_p raise3_keep raise3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xraise3_inv_n
Xlower3_nand_na lower3_b t3 lower3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xlower3_nand_nb lower3_stack tsign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower3_nand_pa lower3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower3_nand_pb lower3_b tsign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower3_inv_n lower3 lower3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives 0.5 um of trim gate
Xlower3_inv_p lower3 lower3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xlower3_inv_n
Xlower3_keep_n lower3_keep lower3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xlower3_inv_n
Xlower3_keep_p lower3_keep lower3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as Xlower3_inv_n
Xraise4_nand_na raise4_b t4 raise4_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xraise4_nand_nb raise4_stack tsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise4_nand_pa raise4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise4_nand_pb raise4_b tsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise4_inv_n raise4 raise4_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xraise4_inv_p raise4 raise4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xraise4_inv_n
Xraise4_keep_n raise4_keep raise4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xraise4_inv_n
Xraise4_keep_p raise4_keep raise4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xraise4_inv_n
Xlower4_nand_na lower4_b t4 lower4_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xlower4_nand_nb lower4_stack tsign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower4_nand_pa lower4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower4_nand_pb lower4_b tsign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower4_inv_n lower4 lower4_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives about 1 um of trim gate
Xlower4_inv_p lower4 lower4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xlower4_inv_n
Xlower4_keep_n lower4_keep lower4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xlower4_inv_n
Xlower4_keep_p lower4_keep lower4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as Xlower4_inv_n
Xraise5_nand_na raise5_b t5 raise5_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xraise5_nand_nb raise5_stack tsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise5_nand_pa raise5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise5_nand_pb raise5_b tsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xraise5_inv_n raise5 raise5_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives 2 um of trim gate
Xraise5_inv_p raise5 raise5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ same as Xraise5_inv_n
Xraise5_keep_n raise5_keep raise5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ same as Xraise5_inv_n
Xraise5_keep_p raise5_keep raise5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ same as Xraise5_inv_n
Xlower5_nand_na lower5_b t5 lower5_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static, minimum
Xlower5_nand_nb lower5_stack tsign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower5_nand_pa lower5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower5_nand_pb lower5_b tsign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xlower5_inv_n lower5 lower5_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives 2 um of trim gate
Xlower5_inv_p lower5 lower5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ same as Xlower5_inv_n
Xlower5_keep_n lower5_keep lower5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ same as Xlower5_inv_n
Xlower5_keep_p lower5_keep lower5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ same as Xlower5_inv_n

* Trim the drains
* Capacitance on the drains trims rather than current into them: its step spreads 1.6 times
* over the corners, a current in proportion to the pair 2.1 times and a fixed one 3.6 times,
* and small gates match where small current sources do not.
* Each trim capacitor is a low-threshold gate over a channel tied to its drain, inverted over
* the whole rise of the drain while its gate is high. Capacitance on drain_n slows it and
* raises the trip. Bits 3 to 5 move half their weight onto one drain and half off the other,
* so the sum of the two drains stays constant and the steps stay even at the carries. Bits 0
* to 2 are smaller than a gate, so each is the difference of a wide gate on one drain and a
* 0.42 um gate on the other, and an idle gate of their mean on each drain keeps the sum
* constant. L 0.3 gives twice the capacitance of L 0.15 for the same junction and overlap,
* which load the drains in every state. The gates of a drain share one diffusion. Bit 5 is
* two devices of the size of bit 4, because at ss and ff the kit shifts a threshold by the
* device's total width, which would make one four-gate device heavier than two of bit 4.
Xtrim0_raise_n drain_n raise0 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.535 l=0.3 nf=1 as=0.0776 ad=0.0776 ps=0.825 pd=0.825 $ one step, 0.115 um over Xtrim0_raise_p
Xtrim0_raise_p drain_p raise0 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71 $ minimum width
Xtrim0_lower_p drain_p lower0 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.535 l=0.3 nf=1 as=0.0776 ad=0.0776 ps=0.825 pd=0.825 $ same as Xtrim0_raise_n
Xtrim0_lower_n drain_n lower0 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71 $ same as Xtrim0_raise_p
Xtrim0_idle_n drain_n idle0 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.478 l=0.3 nf=1 as=0.0693 ad=0.0693 ps=0.768 pd=0.768 $ mean of 0.535 and 0.42
Xtrim0_idle_p drain_p idle0 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.478 l=0.3 nf=1 as=0.0693 ad=0.0693 ps=0.768 pd=0.768 $ same as Xtrim0_idle_n
Xtrim1_raise_n drain_n raise1 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3 nf=1 as=0.0943 ad=0.0943 ps=0.94 pd=0.94 $ two steps over Xtrim1_raise_p
Xtrim1_raise_p drain_p raise1 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71 $ minimum width
Xtrim1_lower_p drain_p lower1 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3 nf=1 as=0.0943 ad=0.0943 ps=0.94 pd=0.94 $ same as Xtrim1_raise_n
Xtrim1_lower_n drain_n lower1 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71 $ same as Xtrim1_raise_p
Xtrim1_idle_n drain_n idle1 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.535 l=0.3 nf=1 as=0.0776 ad=0.0776 ps=0.825 pd=0.825 $ mean of 0.65 and 0.42
Xtrim1_idle_p drain_p idle1 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.535 l=0.3 nf=1 as=0.0776 ad=0.0776 ps=0.825 pd=0.825 $ same as Xtrim1_idle_n
Xtrim2_raise_n drain_n raise2 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.3 nf=1 as=0.1276 ad=0.1276 ps=1.17 pd=1.17 $ four steps over Xtrim2_raise_p
Xtrim2_raise_p drain_p raise2 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71 $ minimum width
Xtrim2_lower_p drain_p lower2 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.3 nf=1 as=0.1276 ad=0.1276 ps=1.17 pd=1.17 $ same as Xtrim2_raise_n
Xtrim2_lower_n drain_n lower2 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 as=0.0609 ad=0.0609 ps=0.71 pd=0.71 $ same as Xtrim2_raise_p
Xtrim2_idle_n drain_n idle2 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3 nf=1 as=0.0943 ad=0.0943 ps=0.94 pd=0.94 $ mean of 0.88 and 0.42
Xtrim2_idle_p drain_p idle2 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3 nf=1 as=0.0943 ad=0.0943 ps=0.94 pd=0.94 $ same as Xtrim2_idle_n
Xtrim3_raise_n drain_n raise3 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.505 l=0.3 nf=1 as=0.0732 ad=0.0732 ps=0.795 pd=0.795 $ 0.23 mV a step at ss_cold, where 63 steps span 14.6 mV
Xtrim3_keep_n drain_n lower3_keep drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.505 l=0.3 nf=1 as=0.0732 ad=0.0732 ps=0.795 pd=0.795 $ same as Xtrim3_raise_n
Xtrim3_lower_p drain_p lower3 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.505 l=0.3 nf=1 as=0.0732 ad=0.0732 ps=0.795 pd=0.795 $ same as Xtrim3_raise_n
Xtrim3_keep_p drain_p raise3_keep drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.505 l=0.3 nf=1 as=0.0732 ad=0.0732 ps=0.795 pd=0.795 $ same as Xtrim3_raise_n
Xtrim4_raise_n drain_n raise4 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ two gates of Xtrim3_raise_n
Xtrim4_keep_n drain_n lower4_keep drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim4_raise_n
Xtrim4_lower_p drain_p lower4 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim4_raise_n
Xtrim4_keep_p drain_p raise4_keep drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim4_raise_n
Xtrim5_raise_n_a drain_n raise5 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ two gates of Xtrim3_raise_n, bit 5 is two of bit 4
Xtrim5_raise_n_b drain_n raise5 drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ two gates of Xtrim3_raise_n, bit 5 is two of bit 4
Xtrim5_keep_n_a drain_n lower5_keep drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim5_raise_n_a
Xtrim5_keep_n_b drain_n lower5_keep drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim5_raise_n_b
Xtrim5_lower_p_a drain_p lower5 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim5_raise_n_a
Xtrim5_lower_p_b drain_p lower5 drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim5_raise_n_b
Xtrim5_keep_p_a drain_p raise5_keep drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim5_raise_n_a
Xtrim5_keep_p_b drain_p raise5_keep drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.01 l=0.3 nf=2 as=0.1464 ad=0.1464 ps=1.59 pd=1.59 $ same as Xtrim5_raise_n_b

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
Cw_swap_p swap_p vss 2f
Cw_swap_n swap_n vss 2f
Cw_fswap_p fswap_p vss 2f
Cw_fswap_n fswap_n vss 2f
Cw_sel_p sel_p vss 1f
Cw_sel_n sel_n vss 1f
Cw_gate_p gate_p vss 1f
Cw_gate_n gate_n vss 1f
Cw_tail tail vss 3f
Cw_drain_p drain_p vss 5f
Cw_drain_n drain_n vss 5f
Cw_latch_p latch_p vss 1.5f
Cw_latch_n latch_n vss 1.5f
Cw_zero_b zero_b vss 1f
Cw_one_b one_b vss 1f
Cw_one_stack one_stack vss 0.3f
Cw_zero_stack zero_stack vss 0.3f
Cw_hold hold vss 1f
Cw_hold_b hold_b vss 1f
Cw_q q vss 2f
Cw_straight_on straight_on vss 2f
Cw_cross_on cross_on vss 2f
Cw_straight_off straight_off vss 1f
Cw_cross_off cross_off vss 1f
Cw_straight_stack straight_stack vss 0.3f
Cw_cross_stack cross_stack vss 0.3f
Cw_tsign tsign vss 1f
Cw_tsign_b tsign_b vss 2f
Cw_t0 t0 vss 1f
Cw_t1 t1 vss 1f
Cw_t2 t2 vss 1f
Cw_t3 t3 vss 1f
Cw_t4 t4 vss 1f
Cw_t5 t5 vss 1f
Cw_raise0_b raise0_b vss 0.5f
Cw_raise0_stack raise0_stack vss 0.3f
Cw_raise0 raise0 vss 2f
Cw_lower0_b lower0_b vss 0.5f
Cw_lower0_stack lower0_stack vss 0.3f
Cw_lower0 lower0 vss 2f
Cw_idle0 idle0 vss 2f
Cw_raise1_b raise1_b vss 0.5f
Cw_raise1_stack raise1_stack vss 0.3f
Cw_raise1 raise1 vss 2f
Cw_lower1_b lower1_b vss 0.5f
Cw_lower1_stack lower1_stack vss 0.3f
Cw_lower1 lower1 vss 2f
Cw_idle1 idle1 vss 2f
Cw_raise2_b raise2_b vss 0.5f
Cw_raise2_stack raise2_stack vss 0.3f
Cw_raise2 raise2 vss 2f
Cw_lower2_b lower2_b vss 0.5f
Cw_lower2_stack lower2_stack vss 0.3f
Cw_lower2 lower2 vss 2f
Cw_idle2 idle2 vss 2f
Cw_raise3_b raise3_b vss 0.5f
Cw_raise3_stack raise3_stack vss 0.3f
Cw_raise3 raise3 vss 2f
Cw_raise3_keep raise3_keep vss 1f
Cw_lower3_b lower3_b vss 0.5f
Cw_lower3_stack lower3_stack vss 0.3f
Cw_lower3 lower3 vss 2f
Cw_lower3_keep lower3_keep vss 1f
Cw_raise4_b raise4_b vss 0.5f
Cw_raise4_stack raise4_stack vss 0.3f
Cw_raise4 raise4 vss 2f
Cw_raise4_keep raise4_keep vss 1f
Cw_lower4_b lower4_b vss 0.5f
Cw_lower4_stack lower4_stack vss 0.3f
Cw_lower4 lower4 vss 2f
Cw_lower4_keep lower4_keep vss 1f
Cw_raise5_b raise5_b vss 0.5f
Cw_raise5_stack raise5_stack vss 0.3f
Cw_raise5 raise5 vss 2f
Cw_raise5_keep raise5_keep vss 1f
Cw_lower5_b lower5_b vss 0.5f
Cw_lower5_stack lower5_stack vss 0.3f
Cw_lower5 lower5 vss 2f
Cw_lower5_keep lower5_keep vss 1f

.ends comparator
