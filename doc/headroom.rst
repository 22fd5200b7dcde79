Latch stack headroom
====================

cml_latch stacks three NMOS levels under its PMOS loads. The tail XM7, on VRFN, sinks the tail
current from the node tail. The clock pair above it, XM5 on CLK and XM6 on CLK_N, steers that
current to the node sample or to the node hold. On sample, the pair XM1 and XM2 on D and D_N pulls
down Q_N or Q, and on hold the cross-coupled pair XM3 and XM4 does the same on Q and Q_N. The loads
XM8 and XM9 on VRFP run in triode.

The clock comes from cml_clkbuf, whose high level is that of an MCML output and whose low level
lies about VDD/2 lower, so the off clock device stays off. The conducting clock device and the
conducting data device then have nearly the same gate level, and the clock device's VDS is the
difference of the two VGS, well below its VGS - VT. It runs in triode by design, as a switch. The
locked rows therefore bind the margin VDS - VDSAT of the tail and of the conducting sample or hold
device, and the share of the tail current that the selected clock device carries. The least margin
over the three levels is stated as the headroom.

Operating point at the slow corner
----------------------------------

The slow corner is ss at 1.08 V and 125 C, with resistors and capacitors at wcs. The latch is run
as in its bench, clocked by one cml_clkbuf, driven by one cml_buf_x1 on D and loaded by four
cml_buf_x1, through six states of 2 ns in which CLK and D are 11, 01, 00, 10, 00 and 01. Each level
is read 50 ps before the end of its state. VDSAT is PSP's vdss of a copy of each device, sized as
drawn and held at the cell's node voltages, since the extracted devices are renumbered.

The figures below come from ``build/venv/bin/python tests/headroom.py`` at commit ee46fec, on the
netlists that ``signoff extract`` wrote for cml_bias, cml_buf_x1, cml_clkbuf and cml_latch as drawn
at that commit. States 4 to 6 repeat states 1 to 3 with Q at 0, and each table gives the state of
its pair with the lesser headroom.

=====  ======================================  ===============================
state  inputs                                  conducting devices
=====  ======================================  ===============================
1      transparent, D = 1                      XM5, XM1 into Q_N
5      holding Q = 0, D equal to Q             XM6, XM4 into Q
3      holding Q = 1, D opposite Q             XM6, XM3 into Q_N
=====  ======================================  ===============================

The hand calculation is given these simulated levels.

==============================  ==============  ==============  ==============
level                           state 1         state 5         state 3
==============================  ==============  ==============  ==============
VDD (mV)                        1080.0          1080.0          1080.0
gate of the data device (mV)    1062.0, D       VDD by hand     VDD by hand
gate of the clock device (mV)   1048.2, CLK     1048.9, CLK_N   1048.3, CLK_N
VRFP (mV)                       100.6           100.5           100.6
VRFN (mV)                       502.3           502.3           502.3
tail current (uA)               58.3            58.0            58.5
==============================  ==============  ==============  ==============

The levels of the three tables below are in millivolts.

==================================  ==========  ==========  ==========
state 1, transparent                simulated   hand        difference
==================================  ==========  ==========  ==========
Q, high output                      1075.5      1080.0      4.5
Q_N, low output                     773.1       759.9       -13.1
sample                              405.5       425.6       20.0
tail                                342.3       358.2       16.0
VDSAT of XM7                        273.9       303.4       29.5
VDSAT of XM5                        230.7       263.4       32.7
VDSAT of XM1                        204.6       193.9       -10.7
tail margin                         68.4        54.8        -13.5
clock margin                        -167.4      -196.1      -28.6
data margin                         162.9       140.5       -22.5
headroom                            -167.4      -196.1      -28.6
==================================  ==========  ==========  ==========

==================================  ==========  ==========  ==========
state 5, holding, D equal to Q      simulated   hand        difference
==================================  ==========  ==========  ==========
Q_N, high output                    1078.8      1080.0      1.2
Q, low output                       758.9       764.3       5.4
hold                                420.1       442.5       22.4
tail                                347.4       370.8       23.5
VDSAT of XM7                        273.9       303.5       29.5
VDSAT of XM6                        228.3       250.2       21.9
VDSAT of XM4                        204.9       193.3       -11.6
tail margin                         73.4        67.4        -6.1
clock margin                        -155.6      -178.5      -22.9
data margin                         133.9       128.5       -5.4
headroom                            -155.6      -178.5      -22.9
==================================  ==========  ==========  ==========

==================================  ==========  ==========  ==========
state 3, holding, D opposite Q      simulated   hand        difference
==================================  ==========  ==========  ==========
Q, high output                      1077.8      1080.0      2.2
Q_N, low output                     763.2       758.1       -5.0
hold                                417.2       441.7       24.5
tail                                347.8       369.6       21.8
VDSAT of XM7                        273.9       303.4       29.5
VDSAT of XM6                        227.8       250.9       23.2
VDSAT of XM3                        205.9       194.2       -11.7
tail margin                         73.9        66.2        -7.7
clock margin                        -158.3      -178.8      -20.5
data margin                         140.1       122.2       -17.9
headroom                            -158.3      -178.8      -20.5
==================================  ==========  ==========  ==========

Margins and headroom
--------------------

Each figure is the least over the six states, as the latch bench takes it, with the hand figure of
the same state.

=============================  =====  ==========  ==========  =====================
figure                         state  simulated   hand        locked row
=============================  =====  ==========  ==========  =====================
tail margin (mV)               4      67.6        57.1        at least 50
data margin (mV)               2      133.2       129.9       at least 50
clock margin (mV)              1      -167.4      -196.1      none, triode
headroom (mV)                  1      -167.4      -196.1      stated
steered share (%)              4      99.8        100         at least 90
=============================  =====  ==========  ==========  =====================

The headroom of the stack at the slow corner is -167.4 mV, the clock device's margin in the
transparent state. The tail and data margins hold their rows with 17.6 and 83.2 mV to spare. The
first latch, with four fingers a side in every pair and the clock at data levels, kept 89.6 and
118.0 mV and steered 96.2% (tests/headroom.py at commit 9f055d0).

Hand calculation
----------------

The stack is solved from the top, with the tail current and the gate levels of the table above,
and with no current in the off side. The high output sits at VDD. The low output lies below VDD by
the drop at which the load, in triode at VSG = VDD - VRFP, carries the tail current. The sample or
hold node is the source level at which the conducting data device, saturated and with its body
effect, carries the tail current. Its gate is at D while the latch is transparent and at the high
output while it holds. The tail node is the level at which the conducting clock device carries the
same current in triode up to that node. VDSAT is VGS - VT at each device's own source level, and the
margins are taken as in the bench.

The square law has a threshold VT0, a gain factor beta and a body factor gamma, with
VT = VT0 + gamma (sqrt(2 phi_F + VSB) - sqrt(2 phi_F)) and 2 phi_F taken as 0.8 V. Its parameters
come from single devices of each drawn size at the slow corner, at the mean tail current of the six
states, I_T = 58.11 uA. The NMOS devices are diode-connected, so that every point is saturated
whatever the threshold. VT0 and beta come from VGS at I_T/2 and 2 I_T with the source on VSS, and
gamma from VGS at I_T with the source at VDD/2, within the range of the stack's source levels. The
load is fitted in triode at its own gate level, from its currents at VSD = VDD/8 and VDD/4. The
slope factor n = 1 + gamma / (2 sqrt(2 phi_F + VSB)) is used only in the explanations below.

===============================  ==========  ========  ============  =============  ==========
size                             devices     VT0 (mV)  beta (mA/V2)  gamma (V^0.5)  n, VSB = 0
===============================  ==========  ========  ============  =============  ==========
NMOS 2/1 um, four fingers        XM7         198.9     1.354         0.256          1.143
NMOS 1.2/0.13 um, four fingers   XM5, XM6    387.1     3.771         0.217          1.121
NMOS 1.2/0.13 um, three fingers  XM1 to XM4  395.8     3.101         0.220          1.123
PMOS 0.84/0.26 um, two fingers   XM8, XM9    527.4     0.624
===============================  ==========  ========  ============  =============  ==========

At I_T the three-finger size needs VGS = 589.4 mV diode-connected, by its fit, and 618.9 mV with
its drain at VDD/4.

Differences over 20 mV
----------------------

``tests/test_headroom.py`` holds every level of both states of each pair within 20 mV of the
simulation. The eighteen comparisons that miss stay in it as expected failures, for the reasons
below.

Saturation voltage of the tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand VDSAT of XM7 is 29.5 mV high in every state. The square law puts the onset of saturation
at VGS - VT, 303.4 mV. PSP's vdss includes the slope factor, and (VGS - VT)/n with n = 1.143 gives
265.4 mV, 8.5 mV below PSP's 273.9 mV. The tail margin stays within 20 mV, since the hand tail node
is high as well.

Saturation voltage of the clock device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand VDSAT of the conducting clock device is 21.6 to 32.7 mV high in every state, and with it
the clock margin and the headroom are 20.5 to 30.0 mV low. In state 1 the clock device's VGS - VT
at the hand tail node is 263.4 mV. Divided by n at that source level, 1.101, it gives 239.3 mV,
8.6 mV from PSP's 230.7 mV. The clock's high level from cml_clkbuf sits 14 mV below that of the
data input, so the clock device runs at a lower VGS than with the first latch, and its hand VDSAT
now misses while the latch holds as well.

Sample, hold and tail nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand hold node is 22.3 to 24.5 mV high while the latch holds, and the hand sample node 20.0 mV
high in state 1. The pair size is fitted diode-connected, at VDS near 0.59 V, where DIBL lowers its
threshold. The hold device runs at VDS = 339 mV in state 5, which by the two VGS above costs it
about 25 mV more VGS than the fit gives, so the hand hold node sits that much high. The tail node
follows the hold node through the clock device, 21.8 to 23.9 mV high.

Data margin while transparent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In state 1 the hand data margin is 22.5 mV low, and in the mirror state 4 only 10.3 mV. The hand
sample node is 20.0 mV high in state 1, as above, and the hand low output lies 13.1 mV below the
simulated Q_N, against 2.1 mV below the simulated Q in state 4. The hand calculation takes each
state's own tail current, 58.3 uA in state 1 and 57.6 uA in state 4. Near the low level the fitted
load's incremental resistance is about 12 kohm, so that difference of 1.2% moves the hand low
output by 7.9 mV, while the simulated low outputs of the two states differ by 3.2 mV. The hand
VDSAT of XM1, 10.7 mV low, takes back part of the difference.

With the clock at about VDD/2 below its high level, the off clock device carries at most 0.2% of
the tail current in the latch bench, and the low output with D opposite Q now agrees within 5 mV.
Inside the flip-flop, 1.9 ns after a clock edge, the reviewer of design review K8 measured up to
0.56% at slow. The first latch,
clocked at data levels, leaked 3.6% and missed it by 28.3 mV.

Clock drive
-----------

The divide-by-2 rate of cml_dff is set by how fast each latch passes a new state to its output
within half a clock period. At the unit current the output's load is fixed by the swing,
R_L = VDD/4 / I_B, about 4.7 kohm at slow, so only the output's capacitance and the clock's edges
are left to trade. The first latch took its clock at data levels. Its off clock device, whose gate
lies only VDD/4 below the on device's, conducted as soon as narrower stack devices lowered the tail
node (design review H1), so every pair kept four fingers a side and the two clock pairs put 9.6 um
of gate on each clock net of the flip-flop.

Candidates were probed on schematics with ``python3 studies/clock_drive.py NAME --corner typ
--corner slow`` at commit ee46fec, in the benches' surroundings: cml_bias, a cml_buf_x1 driving the
clock from an ideal pulse with 15 ps edges, Q_N fed back to D and four cml_buf_x1 loads on Q. The
divide-by-2 rate comes from a bisection over 1 to 6 GHz in seven steps (0.04 GHz), with the trial
of the sign-off bench (sign change between each two of eight rising edges after the fourth, at a
third of the DC swing). The other figures are those of the latch bench's six states at slow, and
the least swing of 30 mismatch samples comes from the same states with ``--samples 30``. The supply
is the flip-flop's, two latches and any clock buffer, in units of one cml_buf_x1's supply. The
stack gives the fingers of 1.2/0.13 um a side of the sample, hold and clock pairs.

.. list-table::
   :header-rows: 1
   :widths: 10 22 8 10 7 7 7 7 6 8 8

   * - probe
     - clock drive
     - stack
     - rate typ, slow (GHz)
     - steer (%)
     - held swing (mV)
     - tail margin (mV)
     - data margin (mV)
     - supply (I_B)
     - least of 30 (mV)
     - area (um\ :sup:`2`)
   * - a444
     - (a) data levels, as first built
     - 4, 4, 4
     - 2.99, 2.25
     - 96.3
     - 292.3
     - 88.6
     - 115.8
     - 2.07
     - 247.3
     - 174.2, drawn
   * - a334
     - (a)
     - 3, 3, 4
     - 3.27, 2.45
     - 95.2
     - 274.3
     - 76.8
     - 132.0
     - 2.06
     - 192.9
     - 174.2
   * - a333
     - (a)
     - 3, 3, 3
     - 3.42, 2.52
     - 94.8
     - 266.2
     - 62.0
     - 135.1
     - 2.05
     - 181.5
     - 174.2
   * - a222
     - (a)
     - 2, 2, 2
     - 3.58, 2.41
     - 91.2
     - 151.0
     - 19.9
     - 168.2
     - 2.01
     - not run
     - 174.2
   * - b444_w6
     - (b) clock buffer of I_B in the flip-flop, loads 0.6/0.26 um, clock swing 498 mV at slow
     - 4, 4, 4
     - 3.03, 2.29
     - 99.8
     - 313.3
     - 79.9
     - 113.4
     - 3.05
     - 289.1
     - 221.4
   * - b334_w6
     - (b), built
     - 3, 3, 4
     - 3.34, 2.48
     - 99.8
     - 305.6
     - 67.3
     - 130.7
     - 3.04
     - 280.6
     - 221.4, drawn
   * - b333_w6
     - (b)
     - 3, 3, 3
     - 3.42, 2.56
     - 99.8
     - 302.1
     - 51.3
     - 135.0
     - 3.03
     - 277.1
     - 221.4
   * - b224_w6
     - (b)
     - 2, 2, 4
     - 2.68, 1.86
     - 99.8
     - 289.9
     - 45.5
     - 160.9
     - 3.02
     - not run
     - 221.4
   * - b334_w7
     - (b), loads 0.7/0.26 um, clock swing 342 mV
     - 3, 3, 4
     - 3.11, 2.33
     - 98.8
     - 306.7
     - 71.8
     - 133.2
     - 3.05
     - not run
     - 221.4
   * - b334_w5
     - (b), loads 0.5/0.26 um, clock swing 662 mV
     - 3, 3, 4
     - 3.23, 2.41
     - 99.7
     - 303.0
     - 55.7
     - 138.3
     - 3.00
     - not run
     - 221.4
   * - b334_2x6
     - (b), clock buffer of 2 I_B
     - 3, 3, 4
     - 3.50, 2.60
     - 99.8
     - 305.6
     - 67.7
     - 129.9
     - 4.03
     - 280.1
     - about 268
   * - c224_32
     - (c) clock shifted down VDD/4 by an ideal source, tail of 32 fingers of 2/1 um on a replica gate
     - 2, 2, 4
     - 4.75, 3.38
     - 98.3
     - 327.3
     - -4.4
     - 114.9
     - 2.18
     - 299.3
     - about 450
   * - c114_32
     - (c)
     - 1, 1, 4
     - 4.83, 2.88
     - 97.9
     - 239.8
     - -14.7
     - 198.5
     - 2.15
     - not run
     - about 450
   * - e224_32w
     - (c) with a real shifting buffer, its loads under a PMOS of the load's size
     - 2, 2, 4
     - fails, fails
     - 99.8
     - 270.8
     - -63.0
     - 175.2
     - 1.85
     - not run
     - about 500
   * - d_slave2
     - (d) data levels, slave doubled at 2 I_B
     - 4, 4, 4; slave 8, 8, 8
     - 2.95, 2.21
     - 96.3
     - 292.3
     - 88.6
     - 115.8
     - 3.1
     - not run
     - about 260
   * - d_both2
     - (d) data levels, both latches at 2 I_B on the same stack
     - 4, 4, 4
     - fails, fails
     - 91.2
     - 136.6
     - 19.4
     - 168.2
     - 4.03
     - not run
     - about 200

The supply of d_slave2 is by hand, one latch at I_B, one at 2 I_B. Its other figures are the
master's. The areas of the undrawn candidates are estimates: the latch tile keeps its 11.52 um
while its bottom row of tail and clock strips is unchanged, a clock buffer of 2 I_B takes about
twice the 6.24 um tile of cml_clkbuf, and a tail of 32 fingers of 2/1 um makes that bottom row
about four times as long.

Three ideal clocks bound what the clock drive can give. A clock of 540 mV at slow with 15 ps edges
straight on the clock pins (j334, j224) divides at 3.70 and 2.80 GHz with the built stack and at
4.24 and 3.15 GHz with two-finger sample and hold pairs, whose tail margin of 52.8 mV leaves nothing
for extraction. Loads of 0.42/0.13 um in place of 0.84/0.26 um (j224_short) divide at 4.67 and
3.50 GHz, but their swing of 356 and 366 mV leaves the window, since the replica's loads set VRFP.

In a counter, several flip-flops share one clock net. With four flip-flops on the clock of one
cml_buf_x1 (a444_four, b334_w6_four), the first flip-flop divides at 2.64 GHz at typ and fails
every trial at slow, down to 1.04 GHz. Its clock pairs put 38.4 um of gate on each clock net of
that cml_buf_x1. With a clock buffer in each flip-flop the four divide at 3.19 and 2.37 GHz.

Choice
~~~~~~

Candidate (b) with stack 3, 3, 4 is built. Each flip-flop holds one cml_clkbuf, a cml_buf_x1 with
loads of 0.6/0.26 um in place of 0.8/0.26 um, whose outputs fall about VDD/2 below VDD. The clock
pair keeps its four fingers, which hold the tail margin, and the sample and hold pairs take three.
While the clock rests, its large swing keeps the off clock device off, so the latch steers 99.8%
of its tail and its held swing under mismatch stays far above the floor. The clock input of the
flip-flop is one cml_buf_x1 pair, so any cml_buf_x1 can drive the clocks of four flip-flops. These
two are the buffer's gains. At the flip-flop's working rates its swing falls to that of an MCML
clock, 182 mV at 1.9 GHz at slow, and it gives no rate (design review K4). Its loads saturate at
their low level and its tail runs 6 mV into triode at slow (K3), and under mismatch the rate at
slow falls to 1.575 GHz in the worst of ten seeds (K1). Candidate (a) cannot
narrow its stack below four fingers without losing the steer and the held swing (a334, a333).
Candidate (c) fails the tail margin at slow even with an ideal level shift and a tail eight times
wider, and it moves cml_bias's reference, mirrors and VRFN load (design review H2, H3). A clock
buffer of 2 I_B gains 5% in rate for one more tail.

On the extracted netlists the built flip-flop divides at 2.69 GHz at typ and 1.94 GHz at slow
(``signoff run signoff/cml.toml`` at commit ee46fec), against 2.63 and 1.95 GHz of the first
flip-flop at commit 46ed55f. The schematic's gain of 10% over the first flip-flop is lost to the
latch's own wiring and to the lines between the tiles. With the built netlists in place of the
schematics, in the probe's surroundings at slow, the extracted latch alone takes the rate from
2.48 to 2.25 GHz (x_latch), the extracted clock buffer leaves it at 2.48 GHz (x_clock), both give
2.21 GHz (x_both) and the whole extracted flip-flop 2.02 GHz (x_dff). At typ these read 3.03,
3.34, 2.99 and 2.72 GHz.

Attempts at 4 GHz
~~~~~~~~~~~~~~~~~

dff_toggle asks for 4 GHz at slow. Three designs were tried, and the row stays open with its
measured figure.

==========================  =============================  ================  ================
attempt                     1: (b) built, extracted        2: (b), 2 I_B     3: (c), ideal
                                                           clock buffer      shift, 8x tail
==========================  =============================  ================  ================
stack fingers               3, 3, 4                        3, 3, 4           2, 2, 4
current (I_B)               3.02, 3.03                     4.03              2.18 and a bias
divide-by-2, typ (GHz)      2.69                           3.50              4.75
divide-by-2, slow (GHz)     1.94                           2.60              3.38
steer, typ and slow (%)     99.87, 99.79                   99.9, 99.8        99.3, 98.3
tail margin, slow (mV)      67.6                           67.7              -4.4
data margin, slow (mV)      133.2                          129.9             114.9
run                         signoff run at ee46fec         clock_drive.py    clock_drive.py
                                                           b334_2x6          c224_32
==========================  =============================  ================  ================

The ideal clocks above put the schematic's limit at the unit current at 2.80 GHz at slow for the
built stack and 3.15 GHz for two-finger sample and hold pairs, and extraction took 12 to 22% from
the two drawn flip-flops. 4 GHz at slow needs the output
node's capacitance at about half of what four cml_buf_x1 inputs and a latch's own devices give, or
more than the unit current in each latch, which div10's current target does not allow (design
review H4).
