Design review
=============

The plan of slicecount was reviewed once before design work began, and a second review of the same plan was made later from the plan and the specification alone, without simulation. One reader recomputed the budgets of the change that added mismatch rows and wire resistance by hand before it was built (rows M1 to M4). A fresh reader then worked cases against the bias it brought, once built, with simulations of the extracted netlists, and did not look at delay outside typ and slow, rail IR drop, noise or a whole latch (rows R1 to R11). The table holds one row for each fault of the first review (rows 1 to 11, numbered as found), one for each case of the second (rows S1 to S4), one for each case of the later reviews, and one for each weakness that the project's own checks and probes found (rows P1 to P11, C1 to C4 for cml2cmos and its routed block, and T1 to T7 for the cut in simulation time and the benches' numerics). Rows H1 to H5 are the cases of the review of the stack headroom change, which one reader worked by hand from the headroom page's fits and the measured figures, without simulation. Rows K1 to K8 are the cases of a fresh reader's review of the rebuilt flip-flop with its clock buffer, worked with simulations of the extracted netlists in a folder of the reader's own. That reader did not look at the layout, the Rust generators, the fast corner, cml_dffr, noise, jitter, IR drop or supply sweeps. Rows G1 to G5 are the cases of the review of the change that gave the clock buffer a tail row, added the rows of cml_buf_x2, cml_and2 and cml_xor2 and restated div10's targets, which one reader worked by hand from the headroom page, the data sheet and the pending list, without simulation. A row name such as buf_swing is the specification row of that name in ``signoff run signoff/cml.toml``, judged at typ and slow on the extracted netlist. A part that is not built yet, and a miss that is not fixed yet, has its row in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At the slow corner with CLK and D both high, the conducting clock device of the three-high latch stack has V_DS of about 151 mV against a V_DSAT near 300 mV. The clock and data margins add up to 40 to 55 mV for every sizing tried, so no latch could hold 50 mV on all three levels.
     - high
     - The clock pair runs in triode as a switch by design. The rows bind the tail margin (50 mV), the margin of the conducting sample or hold device (50 mV) and the share of tail current the clock pair steers (90 %), and the least margin over the three levels is stated without a bound. The tail is sized for the stack, and V_DSAT is computed from node voltages because extracted devices are renumbered.
     - Rows latch_tail_margin, latch_data_margin and latch_steer at typ and slow, row latch_headroom (stated), and the operating point of the stack by hand and simulated on the headroom page, with tests/test_headroom.py. Seventeen hand figures differ by more than 20 mV and are listed as ``headroom:hand_figures``.
   * - 2
     - A single-pole output keeps two thirds of its swing only up to about 0.21 / t_d, which is 2.7 GHz at the 80 ps delay bound, so a 6 GHz buffer toggle bound was out of reach. The hand check 1 / (2 t_d) gave 6.25 GHz at 80 ps and would have passed a cell that toggles at 2.2 GHz.
     - high
     - buf_toggle is at least 2.5 GHz and dff_toggle at least 4 GHz, both by the two-thirds swing criterion. A gate's toggle rate is compared with 1 / (4 τ · atanh(2/3)), and 1 / (2 t_d) is kept for the divide-by-2 flip-flop alone.
     - Row buf_toggle, and tests/test_hand_check.py, which compares the buffer's toggle rate with 1 / (4 τ · atanh(2/3)) using R_L and C_L from the extracted netlist. That comparison holds at typ, with the hand rate 1.23 times the measured one (row P1). Row dff_toggle, and tests/test_dff_toggle_hand.py, which compares the divide-by-2 rate of cml_dff at typ with 1 / (2 t_d) of its latch. That was 1.48 times the rate of the sign-off run at commit 46ed55f, and with the clock from cml_clkbuf it is 1.69 times the rate of the run at commit 9a30910, outside the bound of 1.6, and listed as ``handcheck:dff_toggle``. dff_toggle misses its 4 GHz (row P5).
   * - 3
     - cml_pdly3 switched only its weight-1, 2 and 4 tails, so code 0 left no tail current, no swing and no delay. The monotonic row would fail a clean copy, and the code-bit fault could not turn a passing item into a failing one.
     - high
     - An always-on unit tail gives 1 to 8 units over the eight codes, and the delay falls as t0 + K / (1 + code) with K of at least 56 ps. With bits 0 and 2 exchanged the units run 1, 5, 3, 7, 2, 6, 4, 8, which the monotonic row rejects.
     - The monotonic row of cml_pdly3, its planted fault with code bits 0 and 2 exchanged, and the delay code study. Not built yet (pending ``cml_pdly3:cell``, ``fault:pdly3_code_bits`` and ``study:delay_code``).
   * - 4
     - A swing fixed at 300 mV by a divider across the supply falls to 270 mV at the slow corner, below the 280 mV bound first proposed, and simple current references gave 216 or 331 mV.
     - medium
     - The swing is VDD / 4, which is 300 mV at typ and 270 mV at slow. bias_swing is 255 to 315 mV, and the swing window of every cell is 230 to 350 mV.
     - Rows bias_swing and buf_swing, and tests/test_hand_check.py, which compares the buffer's swing with I_B · R_L. Rows latch_swing and dff_swing.
   * - 5
     - Density is judged over the cell's extent. With no fill, TopMetal1 and TopMetal2 sit at 0 % against a 25 % minimum, so density set on div10 in the main configuration would fail every CI run.
     - high
     - ``make shuttle-check`` fills a copy of div10 with the kit's filler script and runs signoff's DRC with density on that copy through a configuration of its own. The design view stays unfilled.
     - ``make shuttle-check``, once div10 exists (pending ``make:shuttle-check``).
   * - 6
     - The flow buffers the ports and places decap cells with transistors after synthesis. A schematic of cmos_mod10 written from the synthesised netlist lacks them, so its LVS would report extra devices on every run.
     - high
     - The schematic of cmos_mod10 is written from the flow's final netlist with its physical cells, which is still not derived from the layout.
     - The lvs check of cmos_mod10, listed as a cell. Not built yet (pending ``cmos_mod10:cell``).
   * - 7
     - The requirements name the kit's KLayout LVS deck for ``slicecount lvs``, while ``signoff extract`` matches with Magic and netgen. The kit deck extracts labelled taps as devices, and signoff treats ptap1 and ntap1 as wires.
     - high, not adopted
     - No change. LVS is a check of the sign-off command, and the project writes no runner for a check that signoff makes. Schematics follow signoff's tap convention and carry no tap devices. The kit's KLayout LVS deck is not run, and the README says so.
     - The lvs check on cml_bias and cml_buf_x1, run through ``slicecount lvs`` and in ``signoff run signoff/cml.toml``.
   * - 8
     - A cmos2cml inside div10 and a second one on the reset input of div10_top were placed in series. The outer one's MCML levels (0.9 and 1.2 V at typ) both lie above the inner one's CMOS threshold, so reset would stay asserted, and the routed check judges no function.
     - medium
     - Every port of div10 is MCML, reset included (R and R_N). The only cmos2cml is in div10_top, which is also listed as a cell, so the logic check counts it through its converters.
     - The logic check of div10 and of div10_top. Not built yet (pending ``div10:block`` and ``div10_top:cell``).
   * - 9
     - The CMOS counter draws about 0.4 mW at 2 GHz against div10's constant 1.2 mW or more, so the two power curves do not meet within either counter's clock range, and f_c from one gate's load lies 2.6 to 9 times from any crossing.
     - medium
     - The cross-frequency is a comparison and not a pass mark. The crossing comes from a straight-line fit of the CMOS points and is reported as extrapolated. f_c is given per gate and for the whole counter, and the crossing finder has a test with curves that do not meet in range.
     - The power and cross-frequency studies and the crossing finder's test. Not built yet (pending ``study:power`` and ``study:cross_frequency``).
   * - 10
     - A 0.60 µm Metal1 rail carries 0.6 mA at the technology LEF's 1 mA per µm, while a rail shared by two mirrored bit slices at div10's 2.5 mA bound, fed from one end, carries 1.1 to 1.2 mA.
     - medium
     - The rail-current check sums the tail currents on every rail segment, shared rails included, at div10's current bound and fails past the limit. Supply enters each bit slice through Metal4 straps, and the rail width follows from the check.
     - The cargo test of the rail-current check in the slicecount crate, with a case just past the limit. Its run over the rail segments of div10 comes with div10 (pending ``div10:rail_current``).
   * - 11
     - Install, OpenROAD and shuttle-check take about 15 minutes that more cores hardly shorten, and the runs first counted came to 130 to 150 core-minutes, so a 2-core machine would exceed the 60-minute limit.
     - medium
     - Simulation is cut to about 70 core-minutes with a step_ns per cell, few points on straight-line sweeps, a fixed count of search steps, and the two OpenROAD designs run side by side. No timed gate is used, because a timed test does not gate CI.
     - .ci/run prints the wall and CPU time of every stage on every run, for comparison with the budget. The OpenROAD and shuttle-check stages arrive with their parts (pending ``flow:routed``, ``cmos_mod10:cell`` and ``make:shuttle-check``).
   * - S1
     - In div10_top only reset is converted from CMOS, and only the counts are converted to CMOS, so CLK exists only as an MCML pair and the output registers need a second clock of undefined phase. From count 7 to 8 all four bits change through converters of unequal delay, and a register edge in that interval can store 15, 0 or any mixture.
     - high
     - A fifth cml2cmos converts CLK, and the registers are clocked from it on the edge that leaves the count settled. Their setup and hold are checked at 2 GHz at typ and slow, and the registers must only ever hold 0 to 9.
     - The setup and hold check of the registers of div10_top at 2 GHz at both corners, and the logic check of div10_top. Not built yet (pending ``review:div10_top_clock``).
   * - S2
     - The CLK port of div10 drives the clock pairs of eight latches with no buffer. From one cml_buf_x1 at its 80 ps bound, τ grows from 116 ps at four loads to about 230 ps at eight, and the clock swing at the slow corner falls to about 133 mV at 2 GHz and 110 mV at 2.5 GHz. The steering row is measured at full DC swing and does not see this.
     - high
     - cml_buf_x2 clock buffers inside div10, sized for eight latches, with their current and skew counted in div10's budgets. The count rate is measured with CLK driven by one cml_buf_x1 and not by an ideal source.
     - The count bench of div10 at 2 GHz and its maximum clock rate, with one cml_buf_x1 on CLK at both corners. Not built yet (pending ``review:div10_clock_buffer``).
   * - S3
     - Start-up was tested only after a 10 ns supply ramp, whose displacement current can push a self-biased reference out of its zero-current state. A board supply rises in microseconds to milliseconds, and a reference left at zero current keeps VRFN low and every tail off.
     - high
     - The reference of cml_bias is a resistor into a diode-connected NMOS, which has no stable state at zero current. benches/cml_bias_slow.sp starts cml_bias after a 1 ms supply ramp, and again from full VDD with VRFN held at VSS for 100 ns. Both starts must reach the full-supply bias voltages within 2%.
     - Rows bias_slow_ramp_settle, bias_slow_ramp_error, bias_zero_start_settle and bias_zero_start_error of signoff/cml.toml at typ and slow.
   * - S4
     - The bias rows state no load on VRFP or VRFN, so a bench of cml_bias alone passes a loop that rings or settles late under div10's load of about 15 tail gates, 30 PMOS load gates, four pairs of Metal3 bias tracks and the Metal4 straps.
     - medium
     - One cml_bias may drive 0 to 60 tiles, four times div10's load. The locked rows cover the least load, and benches/cml_bias_load.sp runs start-up and overshoot with 60 cml_buf_x1 tiles and 300 fF of track on each bias net. The track capacitance is an estimate until div10's tracks are extracted (pending ``review:bias_load_tracks``). The clock buffers of row S2 add to that load.
     - Rows bias_load_startup and bias_load_overshoot of signoff/cml.toml at typ and slow.
   * - P1
     - The hand toggle rate of cml_buf_x1, 1 / (4 τ · atanh(2/3)) with τ = R_L · C_L from the extracted netlist, is 7.3 GHz at typ against the measured 3.8 GHz, a ratio of 1.9. The falling output settles with about 80 ps against the 43 ps of R_L · C_L, because the triode load's resistance rises over the swing.
     - low
     - The hand check reads the netlist extracted with wire resistance. C_L counts every capacitor on every piece of Y and of the fanout's inputs, with the devices' junction, overlap and intrinsic capacitances at the output crossing, each weighted by how far its other net moves against Y, so the gate-drain capacitances of the pairs count about twice. R_L is the load's drop at the tail current over that current, the resistance that the replica bias sets. With the sizes of this release C_L is 15.7 fF and R_L 4.13 kohm, and the hand toggle rate is 4.78 GHz against the measured 3.92 GHz, a ratio of 1.22. The falling edge still ends on the load's incremental resistance at the low level, 6.9 kohm, which the single-pole model leaves out.
     - tests/test_hand_check.py, whose swing, delay and toggle comparisons hold within 0.6 to 1.6.
   * - P2
     - Twenty mismatch samples of the cml_buf_x1 schematic at the slow corner spread the swing with a standard deviation of 41 mV, from 162 to 323 mV, so some samples fall below the 230 mV floor. Doubling the area of the pair, the tail or the loads cut it only to 34 to 38 mV. On the extracted netlists with wire resistance and the sign-off command's 30 seeds, the first sizes give 200.6 to 416.3 mV at typ (standard deviation 51.3 mV, 7 samples outside) and 183.3 to 361.3 mV at slow (42.5 mV, 12 outside).
     - medium
     - The buffer and cml_bias were resized for matching, as cells.rst gives. The tail is 8/1 um, the loads 1.6/0.26 um and the pair 1.2/0.13 um. The replica in cml_bias is eight copies of the buffer, and its amplifier regulates the whole swing, which the half-circuit replica left short by the off side's drop. The 30 samples now lie from 256.7 to 295.8 mV at typ and from 241.1 to 278.5 mV at slow.
     - Row buf_swing_mismatch at typ and slow, with rows buf_swing, buf_delay and buf_toggle.
   * - P3
     - Every cell was extracted with capacitance only. On main at fde2057, ``parasitics = "rc"`` gave cml_buf_x1 a delay of 49.1 ps against 47.5 ps, a toggle rate of 3.67 GHz against 3.81 GHz and a swing of 288.8 mV against 277.1 mV at typ, so the capacitance-only figures read fast.
     - medium
     - ``parasitics = "rc"`` in [library] of signoff/cml.toml, so every cell is extracted with wire resistance, and every figure of this release comes from that extraction. The hand check sums the wiring over every piece of a net that the resistors split.
     - Every spec row of ``signoff run signoff/cml.toml``, and tests/test_hand_check.py.
   * - P4
     - The check that keeps Metal2 stubs apart left out the least-area lengthening of a stub and the longer pads of a lone Via1, so it could pass two stubs closer than the Metal2 space.
     - low
     - The check now measures all the Metal2 that a stub draws, pads and lengthening included.
     - The cargo tests of route.rs, and drc of cml_bias.
   * - P5
     - cml_dff divides by two only up to 2.6 GHz at typ and 1.9 GHz at slow, against the 4 GHz of dff_toggle. The latch's stack must keep its tail 50 mV out of saturation on a VRFN whose V_DSAT is 274 mV at slow, which asks for sample, hold and clock devices four times the buffer's pair. In schematic probes at slow with five cml_buf_x1 inputs on Q, each sizing tried that kept 50 mV of tail margin had a transparent delay of 142 ps or more. The fastest latch that still held its state with D opposite Q took 122 ps, and kept 38 mV of tail margin and a held swing of 221 mV. The clock pair's gates, 9.6 um on each clock net of the flip-flop, also slow the cml_buf_x1 that drives CLK.
     - high
     - The clock drive was studied (headroom page, rows H1 to H5). cml_dff now holds a cml_clkbuf whose clock swings 0.4 to 0.45 VDD, and the sample and hold pairs take three fingers. On the extracted netlists it divides at 2.67 GHz at typ and 1.93 GHz at slow, against 3.20 and 1.95 GHz of sg13g2_dfrbp_1 in the same run. Three attempts are recorded on pages of their own ("dff_toggle, attempt 1" to "attempt 3"), so the row carries ``out_of_reach`` and stays listed as ``cml:spec:dff_toggle``.
     - Rows dff_toggle and dff_kit_toggle at typ and slow, the probes of ``studies/clock_drive.py`` on the headroom page, and tests/test_dff_toggle_hand.py.
   * - P6
     - The held swing of cml_latch spreads under mismatch mostly through the cml_buf_x1 that drives CLK. With every device of the latch at its nominal value, 16 mismatch samples of the schematics at slow kept a standard deviation of 16.7 mV, of which cml_bias gave 9.5 mV and the clock driver most of the rest. The leak through the off clock device grows steeply as the clock's swing shrinks.
     - medium
     - The latch's clock comes from cml_clkbuf, 0.4 to 0.45 VDD below VDD at its low level, so the off clock device carries at most 0.25% of the tail. Over the 30 samples the latch's swing has a standard deviation of 9.7 and 10.1 mV at typ and slow in the sign-off run at commit 7d6d9a2, against 13.6 and 17.1 mV of the first latch, and its least is 289.8 and 278.7 mV.
     - Rows latch_swing_mismatch and dff_swing_mismatch at typ and slow, and row latch_steer.
   * - P7
     - A hold pair of 1.8 um a side or less loses the held state at slow when D turns against Q, because the current that leaks through the sample pair then outweighs the hold pair's regeneration. Schematic probes of such latches gave negative held swings.
     - high
     - The hold pair is 3.6 um a side, three fingers, as wide as the sample pair. With the clock from cml_clkbuf the sample pair leaks at most 0.2% of the tail while the latch holds.
     - Rows latch_swing and dff_swing, which take the held state with D opposite Q.
   * - P8
     - Extraction takes 22% of the divide-by-2 rate of the flip-flop with its own clock buffer at slow, 2.48 to 1.94 GHz, against 13% of the first flip-flop's, 2.25 to 1.95 GHz. With the built netlists put in one by one at slow, the latch's own wiring takes the schematic's 2.48 GHz to 2.25 GHz, the clock buffer's none, and the lines between the three tiles a further 0.2 GHz.
     - medium
     - None yet. The gain of the clock buffer over the first flip-flop, 10% on the schematics, is lost on the extracted netlists, and the two divide at the same rate at slow. A latch whose outputs run shorter would take it back in part.
     - Row dff_toggle, and the probes x_latch, x_clock, x_both and x_dff on the headroom page.
   * - P9
     - Four of the first flip-flops sharing one clock net fail to divide at slow at every rate down to 1.04 GHz in schematic probes, since their clock pairs put 38.4 um of gate on each clock net of the cml_buf_x1 that drives them. A counter built from them needs a clock buffer per flip-flop or a stronger one.
     - high
     - cml_dff holds its own cml_clkbuf, whose first clock input was one cml_buf_x1 pair, and four such flip-flops on one cml_buf_x1 divided at 3.19 and 2.37 GHz in the same probes. With the pair widened for its tail (row G3) the clock input is 3.1 cml_buf_x1 inputs, four flip-flops on one cml_buf_x1 divide at 2.88 and 1.55 GHz, and seven extracted flip-flops on one cml_buf_x1 divide at 1.5 GHz at slow where eight do not (row P11).
     - The probes a444_four, b334_w6_four and b334_p4f10_w7_four and the extracted clock tree on the headroom page. div10's count bench, once div10 is built (pending ``div10:block``).
   * - P10
     - The delay from cml_dff's CLK to Q now includes its clock buffer, 304.3 ps at typ and 406.9 ps at slow against 151.8 and 208.5 ps of the first flip-flop. These are first edges after the clock has stood still; with a running 1 GHz clock the reviewer measured 255 to 261 and 315 to 325 ps (row K3).
     - low
     - None. The clock buffer's delay is common to the flip-flops of a counter up to its spread under mismatch, 9.9 ps at typ and 15.3 ps at slow (row K7), so it enters the paths between them only as skew. It moves the outputs of div10 against its clock, which div10's Liberty will carry.
     - The delay printed by ``benches/cml_dff.sp``, and div10's Liberty once div10 is built.
   * - P11
     - The first clock edge after the clock rests is slow. At rest cml_clkbuf's outputs lie 0.45 VDD apart at slow and 0.4 VDD at typ, further apart than a running clock's, so the first clock pulse reaches the crossing late and holds it briefly, and the slave passes a half-swing state that takes several periods to resolve. With the widened pair and loads of 0.6 um, three of the 60 samples of dff_divides_mismatch started late and missed the trial, and the clock pulse of one of them crossed for about 120 ps of its 250 ps at typ. Several flip-flops on one cml_buf_x1 slow the edge further: over ten seeds at slow and 1.5 GHz, 1 of 20, 2 of 30 and 11 of 40 flip-flops missed the trial with two, three and four on the net, all but one by a late start. With the first clock buffer, two on one net lost a flip-flop in three of ten seeds.
     - medium
     - Loads of 0.7 um bring the rest swing from 644 to 497 mV at slow on the schematic, and all 60 samples of dff_divides_mismatch divide. A block clocks at most seven flip-flops from one cml_buf_x1 at slow. The late start with several flip-flops on one net is not fixed, and div10's count bench is to show its first clock edges. Listed as ``review:clock_tree`` and ``review:clkbuf_region``.
     - Row dff_divides_mismatch, and ``python3 studies/clock_drive.py --tree`` on the headroom page, section "Clock tree".
   * - C1
     - The tail of cml2cmos has its gate on VDD instead of VRFN, so its current follows process, temperature and supply. Toggling at 1 GHz into four sg13g2_inv_1 it draws 141.9 uA at typ and 84.0 uA at slow, and its static power is 101.9 uW with A at 1 and 139.8 uW with A at 0 at typ, because the tail runs in triode and its current follows the pair's common-source node.
     - low
     - None. The plan prefers a converter with no bias pin, so that a routed block carries no bias net through the flow. The current is stated and the static power is in the Liberty of each corner.
     - Row c2c_supply_current (stated), and the arcs check, which compares the Liberty's leakage in each state with ngspice.
   * - C2
     - The mismatch of cml2cmos, of the cml_buf_x1 that drives it and of cml_bias moves the duty cycle at 1 GHz. Over the 30 fixed seeds at slow it spreads from 45.0 to 52.9% (standard deviation 1.7%) on the extracted netlist. In schematic runs over the same seeds a first inverter twice as wide moved the mean from 47.8 to 50.1% but left the standard deviation at 2.3% (2.5% before), so most of the spread comes from outside the first inverter.
     - medium
     - The project's row c2c_duty_mismatch holds every sample within the 40 to 60% of c2c_duty, at typ and slow. The sizes stay as they are, because the wider inverter cost 0.15 GHz of toggle rate at slow in the same runs.
     - Row c2c_duty_mismatch.
   * - C3
     - OpenROAD-flow-scripts buffers every input port that is not a clock, and its resizer may buffer any long net. On an MCML input a CMOS buffer would read both levels as 1. Without a guard the flow put eight buffers on the eight MCML inputs of the routed block, and the routed check would not see them, because it compares the layout with the routed database.
     - high
     - ``flow/c2c_block/mcml_inputs.tcl`` marks every net on a cml2cmos input as dont-touch before the floorplan, and cml2cmos is in DONT_USE_CELLS.
     - tests/test_mcml_nets.py, which reads the final netlist of the routed block and fails when a net on a cml2cmos input is no input port or reaches any pin but another MCML input.
   * - C4
     - The first Liberty of cml2cmos named its power tables' slew axis input_net_transition, which a power table does not take. signoff's liberty check passed it, but OpenSTA's power report refused it (STA-0226) and OpenROAD then crashed in the flow's floorplan.
     - medium
     - The writer names the axis input_transition_time, as the kit's Liberty does. Listed as ``tool:liberty_power_axis``, since the liberty check reads power tables without this test.
     - The cargo test templates_name_their_own_slew_axis, and the routed block's flow, whose floorplan runs a power report on the converter's Liberty.
   * - M1
     - While a latch holds with D opposite Q, the share 1 - s of the tail that the clock pair leaks into the sample pair pulls the high output down, so the hold swing is (2s - 1) · I_B · R_L. At the 90% floor of latch_steer that is 222 mV at typ and 197 mV at slow, below 230 mV.
     - high
     - The locked swing rows of cml_latch and cml_dff, plain and with mismatch, take that state, which asks for a steered share near 96 to 98%.
     - Rows latch_swing, dff_swing, latch_swing_mismatch and dff_swing_mismatch. All four at typ and slow.
   * - M2
     - The measured toggle rate times delay is 0.18, so buf_toggle needs about 72 ps at slow, and a buffer sized for matching reached 70 ps at slow in a schematic probe before extraction.
     - high
     - Matching area went first into the tail and into cml_bias, which add no output capacitance. The pair and loads grew only as far as the mismatch row needed, and the new layout joins the pair's drain to the load's in a straight Metal2 run, which keeps the wiring on the output short. The extracted buffer gives 63.1 ps and 2.93 GHz at slow.
     - Rows buf_delay and buf_toggle at slow.
   * - M3
     - An 8/1 um tail puts about 70 fF on VRFN, so 60 tiles and 300 fF of track were estimated to start near 120 ns against the 100 ns row.
     - high
     - The reference is two tail units with half the resistor, which halves the source resistance of VRFN, and VRFP is driven by a follower.
     - Rows bias_load_startup (44.4 ns at slow) and bias_load_overshoot (5.7% at typ), run with the new tile.
   * - M4
     - A matching-sized probe put VRFP near 0.08 V at slow, where the old amplifier's output sink leaves saturation and the loop gain falls while every locked row can still pass.
     - medium
     - The amplifier drives VRFP through an NMOS follower, whose drain sits at VDD, so VRFP may run close to VSS. The mismatch bench takes the saturation voltages of the amplifier's pair and mirror devices from copies at their operating points and prints how far VRFP may move before one of them leaves saturation.
     - Rows bias_vrfp_range and bias_amp_margin over 30 samples at typ and slow. Row R2 records what this range leaves out.
   * - R1
     - At ss, 1.08 V the buffer's swing without mismatch is 237.0 mV at 25 C and 224.4 mV at -40 C, against 264.7 mV at 125 C. The amplifier's offset follows the difference of amp_x and amp_d, 18.2 mV at 25 C and 26.8 mV at -40 C, so it is balanced only at the slow corner. With mismatch at ss and 25 C, 48 of 100 samples fall below 230 mV.
     - high
     - None yet. The signed corners are typ and slow, and neither runs ss cold. The fix is more gain in the amplifier, or an amp_d that tracks amp_x, with swing rows at ss 25 C and -40 C.
     - The reviewer's runs of the extracted netlists at those temperatures. Listed as ``review:cold_slow_swing``.
   * - R2
     - The loop's DC gain, measured with the loop cut at the replica's load gates, is 6.2 at typ and 3.5 at slow, so the loop removes about 78% of an error at slow while bias_vrfp_range passes. At fs, 1.08 V, 125 C it falls to 1.05 and the swing reaches 337.5 mV, and at ff, 1.32 V, 125 C the swing is 370.6 mV.
     - high
     - The copies in the mismatch bench now have the drawn sizes, and the margins of XM6 and XM8 are bound as well. The gain itself is not raised yet, and no row bounds the regulation.
     - Rows bias_vrfp_range and bias_amp_margin. Listed as ``review:bias_loop_gain``.
   * - R3
     - The copies of the amplifier's devices in the mismatch bench still had the old amplifier's sizes, so the least margin read 12.2 mV at slow where copies drawn as the layout give 24.9 mV.
     - low
     - The copies are written finger by finger as the schematic gives them, and a test holds them to it.
     - Row bias_vrfp_range, and tests/test_copies.py, which compares each copy's model, width, length and m with the device of cells/cml_bias.spice it stands for.
   * - R4
     - Beyond the 30 signed seeds the margin is thin. Seeds 31 to 530 at slow give a mean swing of 259.4 mV with a standard deviation of 11.7 mV, and seed 41 gives 226.6 mV, so about 0.6% of outputs fall below 230 mV.
     - high
     - None yet. The mean must rise, for instance through findings R1 and R5. Listed as ``review:mismatch_tail``.
     - The reviewer's run of the mismatch bench with 500 seeds.
   * - R5
     - The replica's inputs are ideal, at VDD and 0.75 VDD, while a buffer in a chain sees its driver's levels. Without mismatch the replica's swing exceeds the buffer's by 7.0 mV at typ and 2.7 mV at slow.
     - medium
     - None yet. Arranging the eight copies as four driving four, and regulating the second four, would give the replica a driver like every buffer's at the same current and area. Listed as ``review:replica_chain``.
     - The reviewer's runs of the extracted netlists.
   * - R6
     - With 60 tiles, VRFP climbs to 300 to 360 mV while the replica is starved, falls only through the sink XM15, and undershoots its final value by 66.4% at ss 25 C, 78.1% at ss -40 C and 26.8% at tt -40 C against the 10% row.
     - medium
     - None yet. The signed corners give 5.7% at typ and 0% at slow. A hold of VRFP near VSS until VRFN is up, or a stronger pull-down, would answer it. Listed as ``review:bias_load_cold``.
     - Row bias_load_overshoot at typ and slow, and the reviewer's runs cold.
   * - R7
     - The unit tail draws 79.9 uA and cml_bias 1001.7 uA at typ, so div10 with 20 tails and one cml_bias draws 2.60 mA against its 2.5 mA target, and 18 tails at most fit.
     - high
     - None yet. Cutting the replica to two copies raised the buffer's standard deviation at slow from 11.4 to 16.5 mV in a probe, and a unit current of 60 uA would put the slow delay near 84 ps. The target or the unit current must change before div10. Listed as ``review:div10_current``.
     - Rows bias_supply_current and buf_tail_current, stated.
   * - R8
     - On the new VRFN a tail of L = 1 um has a VDSAT of 274 mV at slow. The buffer's tail keeps 23 mV of margin, against 44 mV before, and a three-high latch stack reaches 50 mV only with sample and hold devices about four times the buffer's pair.
     - high
     - The latch keeps the buffer's tail and VRFN, and its sample, hold and clock devices are four 1.2/0.13 um fingers each, which gives its tail 89.6 mV of margin at slow. The cost is the flip-flop's speed (row P5). The buffer's own 23 mV stays as it is. Listed as ``review:latch_tail_headroom``.
     - The reviewer's probe of a latch stack at slow, and rows latch_tail_margin and latch_steer at typ and slow.
   * - R9
     - The schematics gave each device as one wide finger while the layout draws several, so schematic probes disagreed with the extracted netlist, by 38 mV on VRFN at typ and by 76 mV on one amplifier margin at slow.
     - medium
     - The schematics write each device drawn as fingers as one finger times m, which LVS merges as before.
     - The lvs check of both cells.
   * - R10
     - At ss, 125 C the bias loop loses regulation near 1.0 V, and at tt, 1.0 V the swing is 229.0 mV against a VDD/4 of 250 mV. The fixed 230 mV floor lies above VDD/4 for any VDD below 0.92 V, which the planned supply sweep will meet.
     - medium
     - None yet. It belongs to the supply sweep of the next release. Listed as ``review:supply_sweep``.
     - The reviewer's runs of the extracted netlists at lower supply.
   * - R11
     - The overshoot benches count only an excursion past the final value on the far side from where VRFP or VRFN stood at the end of the supply ramp. With 60 tiles at typ VRFP stands 97% above its final value at 10 ns and falls to it from above, which they do not count.
     - low
     - The cells page and the about of row bias_load_overshoot name the 60-tile figure as the dip after VRFP's fall, and the page gives VRFP's height at the end of the ramp. The start-up rows bound the fall.
     - Rows bias_startup and bias_load_startup.
   * - T1
     - A bisection whose rate lies outside its bracket cannot measure it. Below the bracket it would report the bracket's lower end, which for a fast cell lies above the row's bound, so a cell that fails every trial could pass.
     - high
     - Each search counts its passing trials and reports 0 when none passed, so the row fails. A rate above the bracket reads as the top less one step, which is below the rate, so a minimum row cannot pass wrongly either. The brackets are centred on the rate-delay products measured before.
     - Rows buf_toggle, dff_toggle and c2c_toggle, and the planted fault ``buf_tail_gate_cut``, whose buffer has no delay to bracket and whose search is skipped.
   * - T2
     - The divider's trials in ``benches/cml_dff.sp`` carry the swing circuit of the same deck, a second flip-flop with two drivers and four loads. Held still, it adds about 45% to the time of each trial, in a probe at typ that ran the trials on a deck without it.
     - low
     - A trial now runs on the bench's own flip-flop. Resistors set by the parameter divide feed Q_N back to D in place of the data driver, and the clock's select source takes the trial's pulse, so the deck holds one flip-flop and no circuit held still. On the same netlists the search gave 2.671 and 1.928 GHz where the deck with two flip-flops gave 2.671 and 1.929 GHz. ``benches/cml_dff_mismatch.sp`` runs its trial the same way.
     - Row dff_toggle, and ``.ci/spec_times`` in every CI run.
   * - T3
     - cml_bias extracted with capacitance only would shed 1,088 of its 1,093 resistors, and each Newton iteration of a latch mismatch sample would take about a fifth less time. The same probe moved that sample's swing from 284.2 to 291.9 mV at typ, 2.7%, because the replica's rails carry 640 uA.
     - low
     - None. cml_bias keeps wire resistance, as every other cell does.
     - A probe of ``benches/cml_latch_mismatch.sp``, seed 1 at typ, on a copy of the extraction with ``parasitics = "c"`` for cml_bias.
   * - T4
     - Trials of cml2cmos judged over their second to fourth periods read 5.0 GHz at typ against the 4.3 GHz of trials judged over the sixth to tenth, because the converter's inner node takes several periods to settle to its mean level near the toggle rate.
     - medium
     - The trials keep ten periods and judge the last four.
     - Row c2c_toggle.
   * - T5
     - The DC levels of cml_dff moved by up to 0.8 mV at typ while a divider in the same deck toggled at 1 GHz on the same cml_bias: its swing read 299.0 mV then, and 299.8 mV with the divider still.
     - low
     - None for the cell. The swing row now reads the quiet DC swing. A tile of div10 will see its neighbours toggle in the same way, so div10's swing is to be measured while it counts.
     - Row dff_swing at commits 60a6f64 and 46ed55f.
   * - T6
     - Every bench run reads the kit's models and expands its netlist for 1.4 to 1.9 s before its first analysis, so a cell's 60 mismatch samples spend 85 to 115 s of its budget of 150 CPU seconds before they simulate anything.
     - medium
     - None yet. The benches keep to the rules of the characterisation page, and the cells over the budget are listed as ``ci:cell_budget`` with their times.
     - ``.ci/spec_times`` in every CI run.
   * - T7
     - In a CI run on a clean clone, one sample of ``benches/cml_dff_mismatch.sp`` at typ stopped with a timestep too small 0.12 ns after a rising edge of the flip-flop's clock buffer, and the spec check failed. The same deck had passed on the local netlists. signoff extract names the wire pieces of cml_bias differently on each run of the same layout (three runs, three netlists), so the simulator's path through a stiff edge can change from run to run.
     - medium
     - The two mismatch benches that carry cml_clkbuf bound their step at 0.1 ns in place of 0.3 ns. A slight damping of the trapezoidal rule (``.option xmu=0.49``) ran that sample, but in the next clean-clone run two other samples (typ 14 and 24) stopped the same way, and the bound of 0.1 ns runs all three. Over the 120 samples of both benches the swing moves by 2.2 mV at most against the step of 0.3 ns, and at 0.05 ns or with Gear's method at 0.05 ns the three samples agree within 0.04 mV. Gear's method at 0.3 ns moved the latch's levels by up to 5.3 mV against a run at a 20 ps step and was not taken. The benches of one sample a corner keep 0.3 ns. The extraction's naming is listed as ``tool:extract_repeatable``.
     - Rows latch_swing_mismatch and dff_swing_mismatch at typ and slow in every CI run, and both benches run on the netlists of the clean clone whose samples had stopped.
   * - H1
     - Two-finger stack devices at slow raise the data device's overdrive and the clock device's V_DS until the off clock device, at data levels, conducts. The steered share falls to 89 to 92% and the held swing with D opposite Q to 241 to 261 mV, which mismatch takes below 230 mV. A wider tail alone moves the rate from 2.09 to 2.11 GHz.
     - high
     - The clock drive is the lever. The flip-flop holds a cml_clkbuf whose clock falls 0.4 to 0.45 VDD, so the off clock device stays off with three-finger sample and hold pairs. In the sign-off run at commit 7d6d9a2 the latch steers 99.87 and 99.76% at typ and slow, its held swing is 309.4 and 304.2 mV, and its least over 30 samples 289.8 and 278.7 mV. The probe table of the headroom page gives the steer and the held swing beside every rate. Narrowed stacks with the clock at data levels (a334, a333) steer 95.2 and 94.8% at slow, and their least swings over 30 samples are 192.9 and 181.5 mV.
     - Rows latch_steer, latch_swing, latch_swing_mismatch and dff_swing_mismatch at typ and slow, and the probes of ``studies/clock_drive.py`` on the headroom page.
   * - H2
     - A lower VRFN raises the unit current through cml_bias's fixed reference resistor, from 58.8 uA to 74 to 79 uA at slow, VRFP falls below the amplifier's range and buf_swing passes 350 mV. The mirrors gated by VRFN shrink to a third.
     - high
     - No lower-V_DSAT tail was built, and VRFN, the reference and every mirror of cml_bias keep their sizes. The probe of a shifted clock on a tail of 32 fingers, biased by a replica of its own (c224_32), keeps -4.4 mV of tail margin at slow even with an ideal level shift, so the candidate was dropped before its bias was designed.
     - Rows bias_swing, bias_vrfp_range and buf_swing at typ and slow, unchanged, and the probe c224_32 on the headroom page.
   * - H3
     - At the same area a lower-V_DSAT tail has about 1.8 times the g_m/I_D, which takes the tail's share of the swing spread at slow from 6.9 to 12.4 mV and the buffer's from 11.7 to 16.0 mV, and the expected least of 30 samples to 226.8 mV.
     - high
     - None needed. The unit tail keeps its 8/1 um and VRFN, since no lower-V_DSAT tail was built.
     - Rows buf_swing_mismatch, latch_swing_mismatch and dff_swing_mismatch at typ and slow.
   * - H4
     - Flip-flops at 2 I_B put div10 at 28 tails, 2.24 mA at typ, and with cml_bias at least 2.55 mA against its 2.5 mA target.
     - medium
     - Each latch stays at I_B. The clock buffer in each flip-flop is one tail more, so cml_dff draws 3.07 I_B at typ, and four flip-flops hold 12 of div10's tails where the first held 8. div10's current target is to be restated for these flip-flops before div10 is built (pending ``review:div10_current``). One cml_buf_x1 clocks seven extracted flip-flops at 1.5 GHz at slow, but under mismatch flip-flops on a shared net can start late (rows P9, P11).
     - Row dff_supply_current at typ and slow, and pending ``review:div10_current``.
   * - H5
     - A cap of 300 CPU seconds per MCML cell would take the whole sign-off budget for ten cells, with nothing left for div10, the converters' Liberty, div10_top, cmos_mod10, the abutment array or the faults.
     - medium
     - The cap is 150 CPU seconds per MCML cell at both corners, mismatch included (characterisation page), and CI prints each cell's time against it. The cells over it are listed as ``ci:cell_budget`` with their times. The kit's flip-flop is searched in a deck of its own, 8 to 9 s a corner, since in the flip-flop's deck its trials carried the held, extracted MCML circuits and cost about 170 s a corner.
     - ``.ci/spec_times`` in every CI run, and tests/test_spec_times.py.
   * - K1
     - Under mismatch the flip-flop's divide-by-2 rate at slow falls below the nominal 1.94 GHz in every one of ten seeds, to 1.575 to 1.925 GHz (mean 1.81 GHz), in the reviewer's runs of the extracted cml_dff with Q_N fed back to D. With the clock buffer's own devices held at their nominal values, seed 8 goes from 1.575 to 1.925 GHz. The internal clock's rise delay less its fall delay spreads with a standard deviation of 29 ps at slow and 19 ps at typ over 20 seeds. No row measures the rate under mismatch.
     - high
     - Row dff_divides_mismatch runs one divide-by-2 trial per sample at 2.0 GHz at typ and 1.5 GHz at slow (row G4), and the clock buffer's pair now has 3.3 times its first gate area (row G3). All 60 samples divide in the sign-off run at commit 7d6d9a2.
     - Row dff_divides_mismatch, and the reviewer's runs (divide.py and divide_nomm.py, seeds 1 to 10 at slow, 0.025 GHz steps).
   * - K2
     - div10's bit 0 is a divide-by-2, so with this flip-flop div10 cannot count at 2 GHz at slow: 1.94 GHz nominal and 1.575 GHz in the worst of ten seeds. With two cml_buf_x1 in the feedback loop, standing in for its and2 and xor2, the rate stays at 1.97 GHz at slow and 2.71 GHz at typ, so the flip-flop's clock path sets it. The first flip-flop gave 1.95 GHz.
     - high
     - None yet. Either the flip-flop reaches at least 2.5 GHz at slow under mismatch, or div10's targets at slow are restated before div10 is built. Listed as ``review:div10_slow_rate``.
     - The reviewer's runs. div10's count bench once div10 is built.
   * - K3
     - cml_clkbuf works outside the region of its design. At its low level each load is 25 mV into saturation at slow and 34 mV at typ, and saturated at all 13 corners the reviewer ran. The buffer's tail margin is -6 mV at slow against the +23 mV of cml_buf_x1, and its pair is 15 mV from triode. Over 30 seeds at slow the tail margin spreads from -13.8 to +16.4 mV, the low level from 0.46 to 0.60 VDD, and the two outputs of one buffer differ by up to 150 mV at their low level. The low level settles slowly, so CLK to Q depends on the clock's history: 307 and 416 ps on the first edge after an idle clock at typ and slow, 255 to 261 and 315 to 325 ps with a running 1 GHz clock. No bench checks cml_clkbuf.
     - medium
     - The pair takes four fingers of 1/0.13 um a side and the loads 0.7/0.26 um (row G3). The tail keeps 118.5 mV at slow, and each load ends 1.4 mV inside triode at slow and 24.2 mV at typ at the low level, by ``benches/cml_clkbuf.sp`` in the sign-off run at commit 7d6d9a2. The low level at rest still lies 0.45 VDD below VDD at slow, far from a running clock's, so CLK to Q depends on the clock's history (row P11). Listed as ``review:clkbuf_region``.
     - Rows clkbuf_tail_margin and clkbuf_load_triode at typ and slow, and the reviewer's runs (levels.py over 13 corners and 30 seeds at slow).
   * - K4
     - The clock swing of about VDD/2 holds only at low rates. Inside the flip-flop the internal clock swings 407 mV at 0.5 GHz, 226 mV at 1.5 GHz and 182 mV at 1.9 GHz at slow, with its low level at 0.75 VDD, against 195 mV from a cml_buf_x1 in its place. At its working rates the off clock device then conducts as with an MCML clock. A flip-flop of the same extracted tiles with a cml_buf_x1 inside divides at 2.09 and 2.87 GHz at slow and typ, against 1.94 and 2.98 GHz with cml_clkbuf.
     - medium
     - The pages now give the clock buffer's reasons as the steer and held swing at DC and under mismatch and the isolation of the clock net (row P9), not the rate, and say that the large swing holds only at low rates.
     - The reviewer's runs (swingat.py, composite.py).
   * - K5
     - At typ cml_bias draws 1001.7 uA and each cml_dff 242.0 uA, so four flip-flops leave 530 uA, 6.6 unit tails, under div10's 2.5 mA. The leanest div10 by the BCD equations, with seven gates and one cml_buf_x1 on the clock, draws about 2.61 mA before any reset or hold cell, where the first flip-flop with one cml_buf_x2 came to about 2.37 mA. Each flip-flop is 4.2 times the area of sg13g2_dfrbp_1 (52.6 um2), against 3.3 times before.
     - medium
     - None yet. div10's current target is to be restated with its tail count before div10 is built, or cml_bias's replica current traded (row R7). Listed as ``review:div10_current``.
     - Row dff_supply_current and the reviewer's count by hand.
   * - K6
     - cml_latch's clock levels are a port convention that nothing enforces. Clocked by a cml_buf_x1, as the plan's rule of one MCML level set allows, the extracted latch steers 95.07% at slow and its held swing over 30 seeds falls to 226.3 mV, two samples below 230 mV. The logic check drives CLK between VDD/2 and VDD from ideal sources and never sees that case. How many latches one cml_clkbuf may drive is stated nowhere. A cml_buf_x1 inside cml_dff would be caught by dff_swing_mismatch (least 190.6 mV at slow).
     - medium
     - None yet. A rule in the block writer that every cml_latch clock pair is driven by a cml_clkbuf of stated fanout, with a planted fault of a latch clocked by cml_buf_x1, or cml_latch kept inside the flip-flop only. Listed as ``review:latch_clock_rule``.
     - The reviewer's runs (userlatch.py, slip.py).
   * - K7
     - With a clock buffer in each flip-flop, the buffers' delay spreads under mismatch with a standard deviation of 9.9 ps at typ and 15.3 ps at slow, and four flip-flops on one clock see up to 50.6 ps of skew at slow over 20 seeds. Hold at the pins is 143 and 195 ps and a running CLK to Q 255 and 310 ps, which leaves at least 43 ps for a direct Q to D path at slow.
     - low
     - None for div10, whose paths between flip-flops each hold a gate. Row P10 now gives the spread. A direct Q to D chain, such as the planned prescaler, is to be checked for hold under mismatch.
     - The reviewer's runs (skew.py, hold.py).
   * - K8
     - The headroom page put the ideal-clock limit of "this stack" near 3.2 GHz at slow, which is the figure of two-finger sample and hold pairs (j224); the built stack gives 2.80 GHz (j334). The off clock device's share of at most 0.2% is the latch bench's; inside the flip-flop, 1.9 ns after an edge, it reaches 0.56% at slow, and 0.75% over 30 seeds. The clock levels and the delays of row P10 hold for a clock at rest.
     - low
     - The headroom and cells pages, rows P10 and pending ``cml:spec:dff_toggle`` were corrected.
     - Reading the pages against the run folders.
   * - G1
     - div10's first rate targets took the path into bit 3 as 720 ps at slow, with gates faster than cml_buf_x1. With the gates at their bound, the flip-flop's loss under mismatch (1/1.575 - 1/1.942 GHz, 120 ps) and Q0 loaded by its own D and three gate inputs, the path is about 1,000 to 1,050 ps, below the 1.2 GHz target at slow, and the gates at their bound alone give 1.44 GHz at typ against 1.6 GHz.
     - high
     - The targets follow from the locked gate bounds, the real load of Q0 and the loss under mismatch. With the gate bound at 150 ps after a probe of the gates, div10 is to count at 0.8 GHz at slow and 1.1 GHz at typ over the mismatch samples. A two-input multiplexer for bit 3 and a faster flip-flop are the levers.
     - div10's count bench and rows, once div10 is built (pending ``div10:block``), on gates whose rows come with their own issues (pending ``cml_and2:cell`` and ``cml_xor2:cell``).
   * - G2
     - The 2.2 mA bound of div10 left out the buffers that the same change placed. With 19 counted tails and cml_bias at its floor of about 390 uA, div10 draws 2.55 mA, so the rail check would have run at a bound below div10's real current.
     - high
     - div10's bound is its netlist's tail count, fan-out and clock buffers included, times the measured I_B, plus the reduced cml_bias, about 2.3 mA at typ, and the rail check runs at that bound. cml_buf_x2 serves nets whose load exceeds four cml_buf_x1 inputs, such as div10's clock.
     - The rail check over div10 and div10's current, once div10 is built (pending ``div10:rail_current`` and ``review:div10_current``), and cml_buf_x2 in its own issue (pending ``cml_buf_x2:cell``).
   * - G3
     - Every tail on VRFN has the same VDSAT, 274 mV at slow, so the tail node, one VGS of the pair below the input's high level, decides the margin. cml_clkbuf's clock swing drove its two-finger pair into triode, which needs more VGS, so its tail kept -6 mV at slow, and no choice of loads or swing with that pair reaches 50 mV.
     - high
     - The locked row clkbuf_tail_margin asks for 50 mV at the worst input state. cml_clkbuf's pair takes four fingers of 1/0.13 um a side, against two of 0.6/0.13 um, and its loads 0.7/0.26 um, so the conducting device's lower VGS lifts the tail node. The tail keeps 118.5 mV at slow and 259.9 mV at typ in the sign-off run at commit 7d6d9a2. The flip-flop's clock input grows from 1.1 to 3.1 cml_buf_x1 inputs (8.2 fF at slow), and the headroom page states the clock tree from it.
     - Row clkbuf_tail_margin from ``benches/cml_clkbuf.sp`` at typ and slow, the probes of ``python3 studies/clock_drive.py --buffer`` on the headroom page, and row dff_clock_capacitance.
   * - G4
     - No row measured the flip-flop's rate under mismatch, which falls from 1.94 GHz to about 1.58 GHz at slow in the worst of ten seeds. The divider search costs about 189 CPU seconds a corner, so a search over 30 samples at two corners would cost about 11,350 s.
     - high
     - The locked row dff_divides_mismatch runs one divide-by-2 trial per sample, at 2.0 GHz at typ and 1.5 GHz at slow, in the deck and netlist read of dff_swing_mismatch, on the same flip-flop, and every sample must divide. A deck is told its corner only by its supply, so the bench takes 1.5 GHz where VDD is below 1.14 V. All 60 samples divide in the sign-off run at commit 7d6d9a2.
     - Row dff_divides_mismatch at typ and slow, with ``.ci/spec_times`` for its cost.
   * - G5
     - The gate note sized only the lower pair. The latch probe with a four-finger lower pair and three-finger upper pairs steered 95.2% and held only 192.9 mV at slow over 30 samples, against 247.3 mV with four-finger upper pairs. Each gate input is then about four cml_buf_x1 inputs of load, and the xor2's A input about eight, which the rows at four cml_buf_x1 inputs of load do not show.
     - medium
     - The upper pairs take about four fingers, and the data sheet gives every input's capacitance in fF and in cml_buf_x1 inputs, so that a block sums its real loads. The rows keep the library's load of four cml_buf_x1 inputs. The input capacitance of cml_buf_x1, cml_clkbuf and cml_dff's CLK are stated rows from now on, and cml_buf_x1's agrees within 2% with the fanout's share of C_L in its hand check.
     - The rows of cml_and2 and cml_xor2 in their own issues (pending ``cml_and2:cell`` and ``cml_xor2:cell``), rows buf_input_capacitance, clkbuf_input_capacitance and dff_clock_capacitance, and tests/test_hand_check.py.
