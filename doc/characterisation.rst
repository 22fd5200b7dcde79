Characterisation
================

The CMOS-facing cells have Liberty, written by ``slicecount abstract NAME`` from the results of
``slicecount char NAME --corner typ --corner slow``. The characteriser fills the deck templates of
``char/NAME`` and runs them with ngspice on ``build/extracted/NAME.spice``, the netlist that
``signoff extract`` writes, since signoff's arcs check simulates that same netlist again. Each deck
runs in a folder of its own under ``build/char/NAME/CORNER``, with one thread, and as many decks run
at once as the machine has cores (``--jobs`` sets fewer). The results of a corner go to
``build/char/NAME/CORNER.json``.

Corners and models
------------------

The corners are read from the locked limits file, so the characteriser cannot drift from them. Each
deck begins with the model sections that signoff puts into its own decks for that corner: the
MOS, resistor, capacitor, HBT and diode corners of the kit's ngspice models, the bond pad library,
``.option seed=1``, the temperature and ``vdd``. The solver options are those of signoff's arcs
decks (``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and ``abstol`` of VDD times
1e-9).

=======  =======  ======  ======  =========  =========
corner   process  VDD     temp    resistors  capacitors
=======  =======  ======  ======  =========  =========
typ      tt       1.20 V  25 C    typ        typ
slow     ss       1.08 V  125 C   wcs        wcs
=======  =======  ======  ======  =========  =========

Inputs and thresholds
---------------------

An MCML input pair never crosses VDD/2, so its thresholds are shares of its own swing, from
VDD - VDD/4 to VDD. A and A_N move at the same time, in opposite directions, each on a straight
ramp. The input transition is the time from 20% to 80% of that swing, so the whole ramp lasts the
transition divided by 0.6. The delay runs from the input's 50% point, where A crosses A_N, to
VDD/2 on the output. The output transition is the time from 20% to 80% of VDD. signoff's arcs
check drives and measures an MCML pin in exactly this way when the cell's ``levels`` state the
swing: its decks ramp A and A_N between the two levels, its delays come out equal to those
measured from A crossing 1.05 V (typ) to Y crossing 0.6 V, and its slew of 20 ps is a ramp of
33.3 ps.

==========================  =====================================
Liberty attribute           value
==========================  =====================================
input_threshold_pct         50, of the input's swing
output_threshold_pct        50
slew_lower_threshold_pct    20
slew_upper_threshold_pct    80
==========================  =====================================

Grid
----

Every table has the same two indices. The loads span four sg13g2_inv_1 inputs (11.5 fF at typ),
which the locked rows put on the output, with room on both sides.

===============================  ========================================
index                            points
===============================  ========================================
input transition (ns)            0.01, 0.02, 0.04, 0.08, 0.16, 0.32
output load (pF)                 0.001, 0.003, 0.006, 0.012, 0.024, 0.048
===============================  ========================================

Measurements
------------

One deck per grid point holds two copies of the cell, one for each output edge, each with its own
supply and input sources. A further deck measures the input pins on an edge of 40 ps into 12 fF.

=======================  ==============================================================
figure                   definition
=======================  ==============================================================
cell_rise, cell_fall     input 50% to output 50%, with A_N moving against A
rise/fall_transition     output 20% to 80% of VDD
rise/fall_power          internal energy of one edge, below
capacitance              charge drawn by the pin over the whole edge, over its swing;
                         ``capacitance`` is the greater of the rise and fall values
leakage_power            static power from every source, in each input state;
                         ``cell_leakage_power`` is the mean of both states
=======================  ==============================================================

The cell draws a constant current through its input pair (about 100 uA), so its leakage is its
static power. It differs between the two input states because the tail device, with its gate on
VDD, runs in triode, so its current follows the pair's common source, which sits higher with A
low (0.23 V against 0.16 V at typ on the schematic). The internal energy of an edge is the energy the supply delivers over
the run, less the static power of the starting state up to the input's 50% point and of the final
state after it, and less C VDD\ :sup:`2` of the load on a rising output.

A run fails, and the characteriser stops with the name of the deck, when ngspice exits with an
error or reports one, or when a figure is missing, unreadable or not finite. These bounds apply
as well:

- every delay and transition is positive and ends inside the run;
- the output ends within 10% of VDD of its rail, on both edges and in both static states;
- each static power, before and after every edge and in both states, lies above 0 and at most
  1 mW, and each input capacitance above 0 and at most 0.1 pF;
- no internal energy is negative.

Results
-------

The figures of cml2cmos below are the Liberty entries at 0.04 ns and 0.012 pF, from the extracted
netlist (rc) of the layout that is 22 sites wide. The energies are per edge.

==========================  ==========  ==========
figure                      typ         slow
==========================  ==========  ==========
cell_rise                   176.9 ps    286.4 ps
cell_fall                   167.4 ps    269.9 ps
rise_transition             30.9 ps     48.3 ps
fall_transition             28.2 ps     45.4 ps
rise_power                  14.6 fJ     11.5 fJ
fall_power                  17.0 fJ     13.4 fJ
capacitance of A            4.30 fF     4.21 fF
capacitance of A_N          1.89 fF     1.78 fF
static power, A low         139.8 uW    62.6 uW
static power, A high        101.9 uW    44.0 uW
==========================  ==========  ==========

A loads its driver more than twice as much as A_N, because A drives the pair device on the
mirror's output node, whose swing adds Miller charge, while A_N drives the one on the mirror's
diode. At the grid points that signoff's arcs check simulated, one for each edge at each corner,
its delays and slews lay within 0.1 ps of the tables, and its energies within 0.02 fJ.

Views
-----

``slicecount abstract NAME`` writes ``build/lib/NAME_CORNER.lib`` for every corner in the kit's
units (ns, pF, pJ, pW), with the cell's area from its layout, and ``build/verilog/NAME.v``, the
hand-written model ``cells/NAME.v`` with a specify block. Its delays are cell_rise and cell_fall at
an input transition of 0.04 ns and a load of 0.012 pF, as min:typ:max with typ from the typical
Liberty and max from the slow one. signoff's liberty check asks for the specify delay of A to Y only,
since A and A_N are a legal pair that switches together, and it finds no arc missing for A_N.
``make views`` copies both into ``views/``, and signoff's rebuilt check compares them with every
build.

Delay against load
------------------

``slicecount char`` gives the MCML cells the one figure that no bench of signoff prints, the delay
at a fanout of one, two, four and eight cml_buf_x1 inputs, so that the data sheet can give delay
against load as a line with a slope. Each fanout is one deck, ``char/NAME/fanout.sp``, with one
rising and one falling edge from the operating point, the step bounded at 5 ps, and no search. The
deck includes the extracted netlists of cml_bias, the cml_buf_x1 that drives the input and loads
the output, and the cell with the cells it places. The delay runs from the crossing of the input
pair to that of the output pair, and the slower edge is taken.

==========  =======================  ====================================
cell        arc                      stimulus
==========  =======================  ====================================
cml_buf_x1  A to Y                   the buffer bench's two edges
cml_latch   D to Q while CLK is 1    CLK held at 1 through a cml_clkbuf
cml_dff     CLK to Q                 D set 0.5 ns before each rise of CLK
==========  =======================  ====================================

The eight decks of a cell take 25 CPU seconds for cml_buf_x1, 51 s for cml_latch and 81 s for
cml_dff at both corners, run one at a time with the decks of commit ccfdfcc. The
FO4 point repeats a sign-off figure on the same netlists, and ``tests/test_char_fanout.py`` holds
it within 5% of that figure. For the buffer the deck is the bench's own edge pair, and the flip-flop's
bench reads its delay from its swing sequence, at a step bounded at 0.3 ns.

==========================  ========  ========  ========  ========
FO4 delay (ps)              typ       slow      typ       slow
                            char      char      signoff   signoff
==========================  ========  ========  ========  ========
cml_buf_x1, A to Y          46.4      63.0      46.4      63.0
cml_dff, CLK to Q           297.3     405.5     304.3     406.9
==========================  ========  ========  ========  ========

``slicecount datasheet`` writes the data sheet from ``build/signoff/cml/spec/values.csv``,
``build/signoff/cml/report.json``, these results and the kit's Liberty, and names the tree of the
sign-off run, which ``make`` records in ``build/signoff/cml/tree.txt`` after a run that ends in
SIGNOFF PASS or OPEN. ``tests/test_supply_hand.py`` compares each cell's supply current at typ with
the count of its tail units times the buffer's tail current: every NMOS on VRFN counts by its W/L
against the unit tail's 8/1 um.

===========  ===========  ==========  ==============  =====
cell         tail units   hand (uA)   measured (uA)   ratio
===========  ===========  ==========  ==============  =====
cml_buf_x1   1            79.9        79.9            1.00
cml_latch    1            79.9        81.6            1.02
cml_dff      3            239.7       242.0           1.01
cml_bias     11.875       948.7       1001.7          1.06
===========  ===========  ==========  ==============  =====

The measured figures come from the sign-off run at commit 9a30910.

Spec benches
------------

signoff runs the decks of ``benches/`` on the extracted netlists for the specification rows. Each
MCML cell has a budget of 150 CPU seconds in these benches, at both corners and with its 30
mismatch samples at each. A cell's benches are those whose names begin with the cell's name, and
``.ci/spec_times`` sums the run time of each from signoff's run folders, from the deck that signoff
writes to the last line of the ngspice log. An ngspice run has one thread (``set num_threads=1`` in
every deck), so that time bounds its CPU time from above. CI prints the table after every run.

Most of a run's cost is Newton iterations on the whole bench, cml_bias included, at 5 to 10 ms
each, and every run first spends 1.4 to 1.9 s reading the kit's models and expanding its netlist.
The benches therefore follow these rules.

- A DC figure is read from operating points, either a DC sweep of a select source (the swing of
  cml_buf_x1, and the levels and margins of cml_clkbuf) or a transient whose step ngspice chooses,
  bounded at 0.3 ns, where only settled levels are read. The held states of cml_latch and cml_dff start from an operating point whose ``.ic`` holds
  Q at 1, and the latch keeps that state once the transient frees it. Four or five input edges
  then reach the other states, each read 1.95 ns after its last edge.
- The two mismatch benches that carry cml_clkbuf bound their step at 0.1 ns, since at 0.3 ns the
  steps of some samples collapsed after an edge of the clock buffer. Their levels move by 2.2 mV
  at most (design review T7).
- ``.nodeset`` gives the operating point the state of its bistable and CMOS nodes, so that Newton
  converges directly, in 30 to 50 iterations for a latch sample, where gmin stepping took 300 to
  400.
- A timing figure is read from one or two edges that start from the operating point, with the
  step bounded at 5 ps for a delay and 10 ps for a duty cycle. An input capacitance is the charge
  into the pin over the rising and the falling edge of its driver, over the pin's swing on both,
  taken from the same edges (cml_buf_x1 and cml_clkbuf) or from two clock edges of the held states
  (cml_dff).
- A search starts from a bracket derived from the delay that the same deck measures first, and
  runs a fixed count of bisection steps, one short transient each.
- A divide-by-2 trial runs on the flip-flop whose held states the deck has just read. Resistors
  set by the parameter divide feed Q_N back to D in place of the data driver, and the clock's
  select source takes the trial's pulse, so the trial simulates one flip-flop and no circuit held
  still. ``benches/cml_dff_mismatch.sp`` runs one such trial per sample after its swing, at
  2.0 GHz at typ and 1.5 GHz at slow. signoff tells a deck its corner only by its supply, so the
  bench takes the slow rate where VDD is below 1.14 V.

===========  =========================  ========  =======================  =====================
bench        bracket                    steps     trial                    step bound
===========  =========================  ========  =======================  =====================
cml_buf_x1   0.15 / t_d to 0.22 / t_d   5         4 periods, last 2        1/60 of a period
cml_dff      0.66 / t_d to 0.98 / t_d   5         12 periods, 8 edges      1/25 of a period
cml_dff_kit  1.2 to 4.4 GHz             6         12 periods, 8 edges      1/25 of a period
cml2cmos     0.68 / t_d to 0.92 / t_d   5         10 periods, last 4       1/40 of a period
===========  =========================  ========  =======================  =====================

For cml_buf_x1 and cml2cmos t_d is the cell's own delay, and for cml_dff it is the delay from CLK
to Q, which includes the flip-flop's clock buffer. The brackets are centred on the products of the
rates with the delays that these benches measure: 0.18 for the buffer and 0.79 to 0.83 for the
converter in the sign-off run at commit 60a6f64, and 0.79 to 0.82 for the flip-flop with its clock
buffer in the run at commit ee46fec. ``benches/cml_dff_kit.sp`` searches the kit's sg13g2_dfrbp_1,
which has no delay in its deck to scale by, over a fixed bracket that holds its rates at both corners
with room. The resolution of a search is its bracket's width over 2 to the power of its steps.
Each bench prints it as ``toggle_step_ghz``, and the table gives it from the sign-off run at commit
46ed55f for the buffer and the converter and at commit 9a30910 for the two flip-flops. A search in
which no trial passes reports a rate of 0, so the row fails, and the kit's deck prints no rate at
all. One in which every trial passes reports the top of its bracket less one step, which is less
than the rate.

=========================================  ==========  ==========
resolution (GHz)                           typ         slow
=========================================  ==========  ==========
cml_buf_x1, toggle rate                    0.047       0.035
cml_dff, divide-by-2 rate                  0.033       0.025
sg13g2_dfrbp_1, divide-by-2 rate           0.050       0.050
cml2cmos, toggle rate                      0.041       0.026
=========================================  ==========  ==========

Each resolution lies well inside the distance between its figure and its row's bound. A trial of
cml2cmos runs ten periods because the converter's inner node takes several periods to settle to
its mean level near the toggle rate: judged over its second to fourth periods, the search read
5.0 GHz at typ against 4.3 GHz.

Of the MCML cells only cml_clkbuf keeps to its budget (pending ``ci:cell_budget``). The 60 mismatch samples of a
cell spend 85 to 115 s reading their netlists before any analysis. The CPU times below are those
of the decks of the sign-off run at commit 46ed55f, run again under ``/usr/bin/time`` six at a time
with one core each, a probe outside the build. CI's table from the run folders reads higher on two
cores, where other checks share the cores with the benches.

==========  ======================================  ======  ===========
cell        benches                                 runs    CPU (s)
==========  ======================================  ======  ===========
cml_bias    cml_bias, cml_bias_slow, cml_bias_load  6       232
cml_buf_x1  cml_buf_x1, cml_buf_x1_mismatch         62      168
cml_latch   cml_latch, cml_latch_mismatch           62      182
cml_dff     cml_dff, cml_dff_mismatch               62      397
cml2cmos    cml2cmos, cml2cmos_mismatch             62      450
==========  ======================================  ======  ===========

The latch and the flip-flop were rebuilt with the clock buffer after that run. In the clean-clone
CI run at commit 222322f on eight cores, whose times run from each deck to its last log line while
other runs share the cores, the MCML cells spent 354.5 s (cml_bias), 221.2 s (cml_buf_x1),
273.8 s (cml_latch) and 751.4 s (cml_dff), of which the flip-flop's divider search took 378.3 s and
the kit flip-flop's 15.3 s.

cml_clkbuf has had a bench of its own since commit 7d6d9a2, and from that commit the divider's
trials run on the bench's own flip-flop and the mismatch deck runs one trial per sample. In the
clean-clone CI run at commit 7d6d9a2 on eight cores the MCML cells spent 285.2 s (cml_bias),
315.8 s (cml_buf_x1), 99.1 s (cml_clkbuf), 345.5 s (cml_latch) and 1,985.1 s (cml_dff). Of
cml_dff's, the divider search took 250.8 s, the kit flip-flop's 14.1 s and the mismatch deck
1,720.2 s, 28.7 s a sample, since each sample runs its divider trial after its swing. In the
clean-clone CI run at commit efec1fd on two cores the same cells spent 229.3 s, 209.8 s, 49.0 s,
254.6 s and 1,505.4 s, of which the flip-flop's mismatch deck took 1,276.6 s, and the whole run
took 1,854.8 s.

cml2cmos is a row cell and has no budget of its own. The same five cells spent about 13,600 CPU
seconds in ``make check`` at commit 60a6f64, against about 1,750 at commit 2332089 on two cores.
