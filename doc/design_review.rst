Design review
=============

The plan of slicecount was reviewed once before design work began, and a second review of the same plan was made later from the plan and the specification alone, without simulation. The table holds one row for each fault of the first review (rows 1 to 11, numbered as found), one for each case of the second (rows S1 to S4), and one for each weakness that the project's own checks and probes found (rows P1 and P2). A row name such as buf_swing is the specification row of that name in ``signoff run signoff/cml.toml``, judged at typ and slow on the extracted netlist. A part that is not built yet has its row in signoff/pending under the key given.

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
     - Rows latch_tail_margin, latch_data_margin and latch_steer, and the latch headroom study. cml_latch is not built yet, so these are pending as ``cml:spec:latch_tail_margin``, ``cml:spec:latch_data_margin``, ``cml:spec:latch_steer`` and ``study:headroom``.
   * - 2
     - A single-pole output keeps two thirds of its swing only up to about 0.21 / t_d, which is 2.7 GHz at the 80 ps delay bound, so a 6 GHz buffer toggle bound was out of reach. The hand check 1 / (2 t_d) gave 6.25 GHz at 80 ps and would have passed a cell that toggles at 2.2 GHz.
     - high
     - buf_toggle is at least 2.5 GHz and dff_toggle at least 4 GHz, both by the two-thirds swing criterion. A gate's toggle rate is compared with 1 / (4 τ · atanh(2/3)), and 1 / (2 t_d) is kept for the divide-by-2 flip-flop alone.
     - Row buf_toggle, and tests/test_hand_check.py, which compares the buffer's toggle rate with 1 / (4 τ · atanh(2/3)) using R_L and C_L from the extracted netlist. That comparison holds at typ, with the hand rate 1.23 times the measured one (row P1). dff_toggle and its 1 / (2 t_d) check come with cml_dff (pending ``cml:spec:dff_toggle``).
   * - 3
     - cml_pdly3 switched only its weight-1, 2 and 4 tails, so code 0 left no tail current, no swing and no delay. The monotonic row would fail a clean copy, and the code-bit fault could not turn a passing item into a failing one.
     - high
     - An always-on unit tail gives 1 to 8 units over the eight codes, and the delay falls as t0 + K / (1 + code) with K of at least 56 ps. With bits 0 and 2 exchanged the units run 1, 5, 3, 7, 2, 6, 4, 8, which the monotonic row rejects.
     - The monotonic row of cml_pdly3, its planted fault with code bits 0 and 2 exchanged, and the delay code study. Not built yet (pending ``cml_pdly3:cell``, ``fault:pdly3_code_bits`` and ``study:delay_code``).
   * - 4
     - A swing fixed at 300 mV by a divider across the supply falls to 270 mV at the slow corner, below the 280 mV bound first proposed, and simple current references gave 216 or 331 mV.
     - medium
     - The swing is VDD / 4, which is 300 mV at typ and 270 mV at slow. bias_swing is 255 to 315 mV, and the swing window of every cell is 230 to 350 mV.
     - Rows bias_swing and buf_swing, and tests/test_hand_check.py, which compares the buffer's swing with I_B · R_L. The swing rows of later cells come with them (pending ``cml:spec:latch_swing`` and ``cml:spec:dff_swing``).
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
     - The hand check reads the netlist extracted with wire resistance. C_L counts every capacitor on every piece of Y and of the fanout's inputs, with the devices' junction, overlap and intrinsic capacitances at the output crossing, each weighted by how far its other net moves against Y, so the gate-drain capacitances of the pairs count about twice; C_L is 12.7 fF. R_L is the load's drop at the tail current over that current, the resistance that the replica bias sets, 5.39 kohm against 3.69 kohm for the chord to half the swing. The hand toggle rate is then 4.53 GHz against the measured 3.67 GHz, a ratio of 1.23. The falling edge still ends on the load's incremental resistance at the low level, 11.1 kohm, which the single-pole model leaves out.
     - tests/test_hand_check.py, whose swing, delay and toggle comparisons hold within 0.6 to 1.6.
   * - P2
     - Twenty mismatch samples of the cml_buf_x1 schematic at the slow corner spread the swing with a standard deviation of 41 mV, from 162 to 323 mV, so some samples fall below the 230 mV floor. Doubling the area of the pair, the tail or the loads cut it only to 34 to 38 mV.
     - medium
     - None yet. No locked row has samples. The spread is listed until a row with samples is locked and the buffer is sized for it.
     - ``signoff sim signoff/cml.toml cml_buf_x1 --corner slow --schematic --samples 20``, listed as ``cml_buf_x1:mismatch``.
