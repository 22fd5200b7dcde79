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
