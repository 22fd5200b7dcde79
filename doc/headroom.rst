Latch stack headroom
====================

cml_latch stacks three NMOS levels under its PMOS loads. The tail XM7, on VRFN, sinks the tail
current from the node tail. The clock pair above it, XM5 on CLK and XM6 on CLK_N, steers that
current to the node sample or to the node hold. On sample, the pair XM1 and XM2 on D and D_N pulls
down Q_N or Q, and on hold the cross-coupled pair XM3 and XM4 does the same on Q and Q_N. The loads
XM8 and XM9 on VRFP run in triode.

The clock comes from cml_clkbuf, whose high level is that of an MCML output and whose low level
lies 0.4 to 0.45 VDD lower, so the off clock device stays off. The conducting clock device and the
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

The figures below come from ``build/venv/bin/python tests/headroom.py`` at commit 7d6d9a2, on the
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
gate of the clock device (mV)   1071.7, CLK     1072.2, CLK_N   1071.8, CLK_N
VRFP (mV)                       100.6           100.5           100.5
VRFN (mV)                       502.3           502.3           502.3
tail current (uA)               58.5            58.2            58.6
==============================  ==============  ==============  ==============

The levels of the three tables below are in millivolts.

==================================  ==========  ==========  ==========
state 1, transparent                simulated   hand        difference
==================================  ==========  ==========  ==========
Q, high output                      1075.4      1080.0      4.6
Q_N, low output                     771.5       758.0       -13.5
sample                              405.2       425.3       20.1
tail                                349.8       363.4       13.6
VDSAT of XM7                        273.9       303.4       29.4
VDSAT of XM5                        238.3       281.1       42.8
VDSAT of XM1                        204.8       194.1       -10.7
tail margin                         75.9        60.0        -15.8
clock margin                        -182.9      -219.2      -36.4
data margin                         161.5       138.6       -23.0
headroom                            -182.9      -219.2      -36.4
==================================  ==========  ==========  ==========

==================================  ==========  ==========  ==========
state 5, holding, D equal to Q      simulated   hand        difference
==================================  ==========  ==========  ==========
Q_N, high output                    1078.9      1080.0      1.1
Q, low output                       756.7       762.0       5.3
hold                                419.7       442.2       22.5
tail                                355.4       376.5       21.0
VDSAT of XM7                        273.9       303.4       29.5
VDSAT of XM6                        235.4       267.2       31.8
VDSAT of XM4                        205.1       193.6       -11.6
tail margin                         81.5        73.1        -8.4
clock margin                        -171.1      -201.5      -30.4
data margin                         131.8       126.2       -5.6
headroom                            -171.1      -201.5      -30.4
==================================  ==========  ==========  ==========

==================================  ==========  ==========  ==========
state 3, holding, D opposite Q      simulated   hand        difference
==================================  ==========  ==========  ==========
Q, high output                      1077.8      1080.0      2.2
Q_N, low output                     761.2       756.0       -5.2
hold                                416.8       441.5       24.6
tail                                356.0       375.4       19.4
VDSAT of XM7                        273.9       303.4       29.4
VDSAT of XM6                        234.9       268.0       33.1
VDSAT of XM3                        206.1       194.4       -11.7
tail margin                         82.1        72.0        -10.0
clock margin                        -174.0      -201.9      -27.8
data margin                         138.3       120.2       -18.1
headroom                            -174.0      -201.9      -27.8
==================================  ==========  ==========  ==========

Margins and headroom
--------------------

Each figure is the least over the six states, as the latch bench takes it, with the hand figure of
the same state.

=============================  =====  ==========  ==========  =====================
figure                         state  simulated   hand        locked row
=============================  =====  ==========  ==========  =====================
tail margin (mV)               4      75.0        62.2        at least 50
data margin (mV)               2      131.1       127.6       at least 50
clock margin (mV)              1      -182.9      -219.2      none, triode
headroom (mV)                  1      -182.9      -219.2      stated
steered share (%)              4      99.8        100         at least 90
=============================  =====  ==========  ==========  =====================

The headroom of the stack at the slow corner is -182.9 mV, the clock device's margin in the
transparent state. The tail and data margins hold their rows with 25.0 and 81.1 mV to spare. With
the first clock buffer, whose clock rose only to 1048.2 mV, they kept 67.6 and 133.2 mV
(tests/headroom.py at commit ee46fec). The first latch, with four fingers a side in every pair and
the clock at data levels, kept 89.6 and 118.0 mV and steered 96.2% (tests/headroom.py at commit
9f055d0).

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
states, I_T = 58.30 uA. The NMOS devices are diode-connected, so that every point is saturated
whatever the threshold. VT0 and beta come from VGS at I_T/2 and 2 I_T with the source on VSS, and
gamma from VGS at I_T with the source at VDD/2, within the range of the stack's source levels. The
load is fitted in triode at its own gate level, from its currents at VSD = VDD/8 and VDD/4. The
slope factor n = 1 + gamma / (2 sqrt(2 phi_F + VSB)) is used only in the explanations below.

===============================  ==========  ========  ============  =============  ==========
size                             devices     VT0 (mV)  beta (mA/V2)  gamma (V^0.5)  n, VSB = 0
===============================  ==========  ========  ============  =============  ==========
NMOS 2/1 um, four fingers        XM7         198.9     1.355         0.256          1.143
NMOS 1.2/0.13 um, four fingers   XM5, XM6    387.2     3.776         0.217          1.121
NMOS 1.2/0.13 um, three fingers  XM1 to XM4  395.9     3.104         0.220          1.123
PMOS 0.84/0.26 um, two fingers   XM8, XM9    527.4     0.624
===============================  ==========  ========  ============  =============  ==========

At I_T the three-finger size needs VGS = 589.7 mV diode-connected, by its fit, and 619.2 mV with
its drain at VDD/4.

Differences over 20 mV
----------------------

``tests/test_headroom.py`` holds every level of both states of each pair within 20 mV of the
simulation. The seventeen comparisons that miss stay in it as expected failures, for the reasons
below.

Saturation voltage of the tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand VDSAT of XM7 is 29.4 to 29.5 mV high in every state. The square law puts the onset of saturation
at VGS - VT, 303.4 mV. PSP's vdss includes the slope factor, and (VGS - VT)/n with n = 1.143 gives
265.4 mV, 8.5 mV below PSP's 273.9 mV. The tail margin stays within 20 mV, since the hand tail node
is high as well.

Saturation voltage of the clock device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand VDSAT of the conducting clock device is 31.8 to 42.8 mV high in every state, and with it
the clock margin and the headroom are 27.8 to 36.4 mV low. In state 1 the clock device's VGS - VT
at the hand tail node is 281.1 mV. Divided by n at that source level, 1.101, it gives 255.4 mV,
still 17.1 mV above PSP's 238.3 mV. With the first clock buffer the clock's high level sat 14 mV
below the data input's and the same quotient came within 8.6 mV of PSP. The rebuilt buffer's
clock rises to 1071.7 mV, 9.7 mV above D, and PSP's vdss falls further below (VGS - VT)/n as the
overdrive grows, as velocity saturation of a 0.13 um device would make it, which the square law
leaves out.

Sample, hold and tail nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand hold node is 22.4 to 24.6 mV high while the latch holds, and the hand sample node 20.1 mV
high in state 1. The pair size is fitted diode-connected, at VDS near 0.59 V, where DIBL lowers its
threshold. The hold device runs at VDS = 337 mV in state 5, which by the two VGS above costs it
about 25 to 30 mV more VGS than the fit gives, so the hand hold node sits that much high. The tail
node follows the hold node through the clock device, 19.4 to 21.4 mV high, and misses by more
than 20 mV only while the latch holds with D equal to Q.

Data margin while transparent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In state 1 the hand data margin is 23.0 mV low, and in the mirror state 4 only 11.2 mV. The hand
sample node is 20.1 mV high in state 1, as above, and the hand low output lies 13.5 mV below the
simulated Q_N, against 2.8 mV below the simulated Q in state 4. The hand calculation takes each
state's own tail current, 58.5 uA in state 1 and 57.8 uA in state 4. Near the low level the fitted
load's incremental resistance is about 12 kohm, so that difference of 1.1% moves the hand low
output by 7.4 mV, while the simulated low outputs of the two states differ by 3.3 mV. The hand
VDSAT of XM1, 10.7 mV low, takes back part of the difference.

With the clock 0.4 to 0.45 VDD below its high level, the off clock device carries at most 0.25% of
the tail current in the latch bench, and the low output with D opposite Q agrees within 5.5 mV.
Inside the flip-flop with the first clock buffer, 1.9 ns after a clock edge, the reviewer of design
review K8 measured up to 0.56% at slow. The first latch,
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
--corner slow`` at commit ee46fec, and b334_p4f10_w7 at commit 7d6d9a2, in the benches'
surroundings: cml_bias, a cml_buf_x1 driving the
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
     - (b), first built
     - 3, 3, 4
     - 3.34, 2.48
     - 99.8
     - 305.6
     - 67.3
     - 130.7
     - 3.04
     - 280.6
     - 221.4, drawn
   * - b334_p4f10_w7
     - (b), rebuilt: the clock buffer's pair four 1/0.13 um fingers a side, loads 0.7/0.26 um, clock swing 492 mV at slow
     - 3, 3, 4
     - 3.27, 2.45
     - 99.8
     - 307.2
     - 75.3
     - 129.6
     - 3.10
     - 281.7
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
that cml_buf_x1. With the first clock buffer in each flip-flop the four divide at 3.19 and
2.37 GHz. The section "Clock tree" below repeats the case with the rebuilt clock buffer.

Choice
~~~~~~

Candidate (b) with stack 3, 3, 4 is built. Each flip-flop holds one cml_clkbuf whose outputs fall
further below VDD than a cml_buf_x1's. The clock pair keeps its four fingers, which hold the tail
margin, and the sample and hold pairs take three. While the clock rests, its large swing keeps the
off clock device off, so the latch steers 99.8% of its tail and its held swing under mismatch
stays far above the floor. This is the buffer's gain. At the flip-flop's working rates the first
buffer's swing fell to that of an MCML clock, 182 mV at 1.9 GHz at slow, so it gives no rate
(design review K4). Candidate (a) cannot narrow its stack below four fingers without losing the
steer and the held swing (a334, a333). Candidate (c) fails the tail margin at slow even with an
ideal level shift and a tail eight times wider, and it moves cml_bias's reference, mirrors and
VRFN load (design review H2, H3). A clock buffer of 2 I_B gains 5% in rate for one more tail.

The first clock buffer was cml_buf_x1 with loads of 0.6/0.26 um in place of 0.8/0.26 um. On the
extracted netlists that flip-flop divided at 2.69 GHz at typ and 1.94 GHz at slow (``signoff run
signoff/cml.toml`` at commit ee46fec), against 2.63 and 1.95 GHz of the first flip-flop at commit
46ed55f. The schematic's gain of 10% over the first flip-flop is lost to the latch's own wiring and
to the lines between the tiles. With the built netlists in place of the schematics, in the probe's
surroundings at slow, the extracted latch alone takes the rate from 2.48 to 2.25 GHz (x_latch), the
extracted clock buffer leaves it at 2.48 GHz (x_clock), both give 2.21 GHz (x_both) and the whole
extracted flip-flop 2.02 GHz (x_dff). At typ these read 3.03, 3.34, 2.99 and 2.72 GHz. Its loads
left triode at their low level and its tail ran 6 mV into triode at slow (design review K3, G3),
which the next section mends.

The clock buffer's tail
~~~~~~~~~~~~~~~~~~~~~~~

cml_clkbuf's tail sits on VRFN like every other tail, so its VDSAT is the same 274 mV at slow, and
its margin depends only on the tail node. That node lies one VGS of the conducting pair device
below the input's high level. In the first clock buffer the conducting device ran in triode at
the output's low level, about VDD/2, and needed the larger VGS of a device in triode, so the tail
kept -6.3 mV at slow. With the buffer's own pair, no choice of loads or clock swing lifts the
tail node far enough (probes b334_w6 and b334_w7 below). ``clkbuf_tail_margin`` asks for 50 mV, as
the latch's tail row does, and a wider pair, which carries the tail current at a lower VGS, lifts
the node (design review G3).

The probes below hold the clock buffer alone at rest, driven by a cml_buf_x1 and loaded by the
clock pairs of one flip-flop, as ``benches/cml_clkbuf.sp`` does, on schematics
(``python3 studies/clock_drive.py --buffer NAME --corner slow --corner typ`` at commit 7d6d9a2).
The pair is given as fingers a side of W/0.13 um. The tail margin is the least of both input
states, and the swing and low level are those of CLK at rest.

==============  ============  ===========  ================  ================  =============
probe           pair          loads (um)   tail margin,      swing at rest,    low level,
                                           slow, typ (mV)    slow, typ (mV)    slow (mV)
==============  ============  ===========  ================  ================  =============
b334_w6         2 of 0.6 um   0.6/0.26     -8.1, 124.1       501.1, 539.6      548.6
b334_w7         2 of 0.6 um   0.7/0.26     4.5, 138.6        341.9, 365.1      716.7
b334_p4         4 of 0.6 um   0.6/0.26     35.6, 170.6       624.0, 657.4      428.1
b334_p4f8       4 of 0.8 um   0.6/0.26     53.5, 187.1       639.9, 676.9      410.9
b334_p3f10      3 of 1 um     0.6/0.26     54.4, 187.4       635.6, 673.0      414.9
b334_p4f10      4 of 1 um     0.6/0.26     66.3, 198.4       644.3, 684.2      405.3
b334_p4f10_w65  4 of 1 um     0.65/0.26    93.5, 233.6       596.7, 618.4      468.3
b334_p4f10_w7   4 of 1 um     0.7/0.26     116.4, 257.5      496.9, 496.6      575.2
b334_p4f10_w8   4 of 1 um     0.8/0.26     130.8, 269.3      352.8, 357.1      722.5
==============  ============  ===========  ================  ================  =============

With loads of 0.6 um a wider pair also widens the swing, because those loads leave triode at the
low level and the output falls until the pair itself enters triode, so the tail node rises only
slowly with the pair's width. Wider loads keep the pair out of deep triode at the low level and
lift the node further. Four fingers of 1 um a side with 0.6 um loads kept 69.8 mV at slow when
drawn and extracted, but in a sign-off run of that layout, made on the working tree before commit
7d6d9a2, three of the 60 samples of dff_divides_mismatch missed the trial (typ samples 10 and 23,
slow sample 13). Each started to divide late: the clock buffer's outputs at rest lay 630 mV apart
at typ, and the first clock pulse after rest crossed for only about 120 ps of its 250 ps, so the
slave passed a half-swing state that took more than the trial's four periods to resolve. Loads of
0.8 um, those of cml_buf_x1, stay in triode and give a clock of VDD/3, but the latch then steered
only 98.8% at slow, and the extracted flip-flop passed no trial of its divider search at either
corner, between 0.66 and 0.98 over its delay (``signoff sim signoff/cml.toml cml_dff`` on a copy
of the tree with those loads).

The rebuilt cml_clkbuf therefore takes four fingers of 1/0.13 um a side in its pair and loads of
0.7/0.26 um. Its tail keeps 118.5 mV at slow, and its loads end 1.4 mV inside triode at slow and
24.2 mV at typ at the low level, where those of the first buffer stood 26.0 and 34.7 mV into
saturation. The figures below come from ``benches/cml_clkbuf.sp`` in the sign-off run of the
clean-clone CI at commit 7d6d9a2, and for the first buffer from the same bench run on the netlists of commit a0746b6. The
input capacitance is the charge that the driver puts into A over a rising and a falling edge, over
A's swing, and one cml_buf_x1 input is 2.75 fF at typ and 2.66 fF at slow by the same measure.

=====================================  ==============  ==============
figure                                 first buffer    rebuilt
                                       typ, slow       typ, slow
=====================================  ==============  ==============
tail margin (mV)                       127.3, -6.3     259.9, 118.5
clock swing at rest (mV)               513.9, 489.8    476.8, 485.8
load, VDSAT - VSD at low level (mV)    -34.7, -26.0    24.2, 1.4
supply current (uA)                    79.4, 56.3      82.7, 59.3
input capacitance (fF)                 3.06, 2.86      8.43, 7.94
input capacitance (cml_buf_x1 inputs)  1.11, 1.08      3.07, 2.99
area (um\ :sup:`2`)                    47.17           47.17
=====================================  ==============  ==============

The flip-flop keeps its rate and gives up its light clock input. The figures after the change
come from the sign-off run of the clean-clone CI at commit 7d6d9a2. Those before come from the
data sheet of the clean-clone CI run at commit ce99352, except the clock input, which the benches
of commit 7d6d9a2 measured on the netlists of commit a0746b6.

==================================================  ==============  ==============
figure                                              before          after
                                                    typ, slow       typ, slow
==================================================  ==============  ==============
divide-by-2 rate (GHz)                              2.695, 1.942    2.671, 1.928
sg13g2_dfrbp_1 divide-by-2 rate (GHz)               3.200, 1.950    3.200, 1.950
rate over the kit's                                 0.84, 1.00      0.83, 0.99
samples dividing at 2.0 GHz and 1.5 GHz             no row          30 of 30, 30 of 30
DC swing, least of both clock levels (mV)           312.0, 312.6    313.2, 314.8
supply current (uA)                                 242.0, 172.8    245.6, 176.2
CLK input capacitance (fF)                          3.18, 2.92      8.67, 8.15
CLK input capacitance (cml_buf_x1 inputs)           1.16, 1.10      3.15, 3.07
latch tail margin, slow (mV)                        67.6            75.0
latch steer, slow (%)                               99.79           99.76
==================================================  ==============  ==============

The rate moves by 0.9% at typ and 0.7% at slow, within one step of its search. Every one of the
30 mismatch samples at each corner divides in one trial at 2.0 GHz at typ and 1.5 GHz at slow
(row dff_divides_mismatch). The latch's tail margin rises by 7.4 mV because the rebuilt buffer's
clock rises to 1071.7 mV at slow, 23.5 mV higher, so the conducting clock device, a switch in
triode, drops less between the sample or hold node and the tail. The clock input now loads its driver with about three cml_buf_x1 inputs, within the two to
four that design review G3 foresaw.

Clock tree
~~~~~~~~~~

The case of four flip-flops on one cml_buf_x1 was run again on the schematics with the rebuilt
clock buffer (``python3 studies/clock_drive.py b334_p4f10_w7 b334_p4f10_w7_four b334_w6_four
--corner typ --corner slow`` at commit 7d6d9a2). Alone, that flip-flop divides at 3.27 GHz at typ
and 2.45 GHz at slow. With three more flip-flops on the same cml_buf_x1, whose data is held, it
divides at 2.88 and 1.55 GHz, against 3.19 and 2.37 GHz with the first clock buffer, since each
clock input now carries about three times the load.

The count that one cml_buf_x1 may clock was found on the extracted flip-flops
(``python3 studies/clock_drive.py --tree --at 1.5 --corner slow 1 2 3 4 5 6 7 8 9 10 12`` at commit
7d6d9a2, and with ``--samples 10`` or ``--samples 30`` over the seeds). Each of N extracted cml_dff is a divider with Q_N fed back to D and four cml_buf_x1
inputs on Q, all clocked from one cml_buf_x1 at 1.5 GHz, with cml_bias and the cml_buf_x1 cells as
schematics, and each is judged by the trial of ``benches/cml_dff.sp``.

===================  ===================================  =====================================
flip-flops on one    flip-flops dividing, nominal         flip-flops dividing over ten seeds
cml_buf_x1
===================  ===================================  =====================================
1                    1                                    30 of 30 (thirty seeds)
2                    2                                    19 of 20
3                    3                                    28 of 30
4                    4                                    29 of 40
5                    5                                    42 of 50
6                    6                                    48 of 60
7                    7                                    40 of 70
8, 9, 10, 12         none                                 not run
===================  ===================================  =====================================

At slow one cml_buf_x1 clocks seven flip-flops while every one still divides at 1.5 GHz, and
eight or more divide with a swing that dies away. Under mismatch no count above one kept every
flip-flop of every seed dividing within the trial. With two to four flip-flops on the net, every
miss but one is a late start: the flip-flop divides with its full swing from the fifth or a later
period, as after the short first clock pulse traced in the previous section. From five on, some flip-flops
divide with a swing near a third of their DC swing or one that decays. The same study on the
netlists of commit a0746b6, with the first clock buffer, also lost a flip-flop in three of ten
seeds with two on one cml_buf_x1, each by a late start, and nominally divided with four, failed
with six and divided again with eight and ten, so the late start does not come from the wider
pair. A block therefore
clocks at most seven flip-flops from one cml_buf_x1 at slow, and a divider that must divide from
its first clock edges is listed open (pending ``review:clock_tree``, design review P11).

Attempts at 4 GHz
~~~~~~~~~~~~~~~~~

dff_toggle asks for 4 GHz at slow. Three designs were tried, each recorded with its sizes, figures
and runs on a page of its own, "dff_toggle, attempt 1" to "dff_toggle, attempt 3". The row
therefore carries ``out_of_reach`` with the three records and stays on the pending list with its
measured figure.

==========================  =============================  ================  ================
attempt                     1: (b) first built, extracted  2: (b), 2 I_B     3: (c), ideal
                                                           clock buffer      shift, 8x tail
==========================  =============================  ================  ================
stack fingers               3, 3, 4                        3, 3, 4           2, 2, 4
current (I_B)               3.03, 3.04                     4.02, 4.03        2.23, 2.18 and
                                                                             a bias
divide-by-2, typ (GHz)      2.695                          3.50              4.75
divide-by-2, slow (GHz)     1.942                          2.60              3.38
steer, typ and slow (%)     99.87, 99.79                   99.91, 99.80      99.30, 98.32
tail margin, slow (mV)      67.64                          67.69             -4.35
data margin, slow (mV)      133.2                          129.9             114.9
run                         signoff run, CI at ce99352     clock_drive.py    clock_drive.py
                                                           b334_2x6          c224_32
==========================  =============================  ================  ================

The ideal clocks above put the schematic's limit at the unit current at 2.80 GHz at slow for the
built stack and 3.15 GHz for two-finger sample and hold pairs, and extraction took 12 to 22% from
the drawn flip-flops. The rebuilt clock buffer leaves the rate where it was, 2.67 GHz at typ and
1.93 GHz at slow. 4 GHz at slow needs the output node's capacitance at about half of what four
cml_buf_x1 inputs and a latch's own devices give, or more than the unit current in each latch,
which div10's current target does not allow (design review H4).
