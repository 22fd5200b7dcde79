Latch stack headroom
====================

cml_latch stacks three NMOS levels under its PMOS loads. The tail XM7, on VRFN, sinks the tail
current from the node tail. The clock pair above it, XM5 on CLK and XM6 on CLK_N, steers that
current to the node sample or to the node hold. On sample, the pair XM1 and XM2 on D and D_N pulls
down Q_N or Q, and on hold the cross-coupled pair XM3 and XM4 does the same on Q and Q_N. The loads
XM8 and XM9 on VRFP run in triode.

Clock and data swing between the same MCML levels, so the conducting clock device and the
conducting data device have the same gate level. The clock device's VDS is then the difference of
the two VGS, well below its VGS - VT, and it runs in triode by design, as a switch. The locked rows
therefore bind the margin VDS - VDSAT of the tail and of the conducting sample or hold device, and
the share of the tail current that the selected clock device carries. The least margin over the
three levels is stated as the headroom.

Operating point at the slow corner
----------------------------------

The slow corner is ss at 1.08 V and 125 C, with resistors and capacitors at wcs. The latch is run
as in its bench, driven by one cml_buf_x1 on D and one on CLK and loaded by four cml_buf_x1, through
six states of 2 ns in which CLK and D are 11, 01, 00, 10, 00 and 01. Each level is read 50 ps
before the end of its state. VDSAT is PSP's vdss of a copy of each device, sized as drawn and held
at the cell's node voltages, since the extracted devices are renumbered.

The figures below come from ``build/venv/bin/python tests/headroom.py`` at commit 9f055d0, on the
netlists that ``signoff extract`` wrote for cml_bias, cml_buf_x1 and cml_latch as drawn at commit
645414c. States 4 to 6 repeat states 1 to 3 with Q at 0 and differ from them by less than 0.4 mV at
every level. Each table gives the state of its pair with the lesser headroom.

=====  ======================================  ===============================
state  inputs                                  conducting devices
=====  ======================================  ===============================
1      transparent, D = 1                      XM5, XM1 into Q_N
2      holding Q = 1, D equal to Q             XM6, XM3 into Q_N
3      holding Q = 1, D opposite Q             XM6, XM3 into Q_N
=====  ======================================  ===============================

The hand calculation is given these simulated levels.

==============================  ==============  ==============  ==============
level                           state 1         state 2         state 3
==============================  ==============  ==============  ==============
VDD (mV)                        1080.0          1080.0          1080.0
gate of the data device (mV)    1062.0, D       VDD by hand     VDD by hand
gate of the clock device (mV)   1062.0, CLK     1061.9, CLK_N   1062.0, CLK_N
VRFP (mV)                       100.6           100.6           100.6
VRFN (mV)                       502.3           502.3           502.3
tail current (uA)               58.8            58.9            58.8
==============================  ==============  ==============  ==============

The levels of the three tables below are in millivolts.

==================================  ==========  ==========  ==========
state 1, transparent                simulated   hand        difference
==================================  ==========  ==========  ==========
Q, high output                      1076.9      1080.0      3.1
Q_N, low output                     764.3       754.5       -9.8
sample                              430.5       449.8       19.2
tail                                363.5       378.8       15.3
VDSAT of XM7                        273.9       303.1       29.2
VDSAT of XM5                        226.0       254.1       28.2
VDSAT of XM1                        192.6       176.2       -16.5
tail margin                         89.6        75.7        -14.0
clock margin                        -159.0      -183.2      -24.2
data margin                         141.1       128.5       -12.5
headroom                            -159.0      -183.2      -24.2
==================================  ==========  ==========  ==========

==================================  ==========  ==========  ==========
state 2, holding, D equal to Q      simulated   hand        difference
==================================  ==========  ==========  ==========
Q, high output                      1079.1      1080.0      0.9
Q_N, low output                     755.2       752.8       -2.4
hold                                443.2       466.0       22.8
tail                                368.8       389.8       21.0
VDSAT of XM7                        273.9       303.2       29.2
VDSAT of XM6                        223.1       242.0       18.9
VDSAT of XM3                        193.9       176.4       -17.6
tail margin                         94.9        86.6        -8.3
clock margin                        -148.7      -165.8      -17.1
data margin                         118.0       110.4       -7.7
headroom                            -148.7      -165.8      -17.1
==================================  ==========  ==========  ==========

==================================  ==========  ==========  ==========
state 3, holding, D opposite Q      simulated   hand        difference
==================================  ==========  ==========  ==========
Q, high output                      1070.4      1080.0      9.6
Q_N, low output                     781.6       753.4       -28.3
hold                                439.0       466.1       27.1
tail                                366.9       389.9       23.0
VDSAT of XM7                        273.9       303.1       29.2
VDSAT of XM6                        224.2       241.9       17.8
VDSAT of XM3                        192.3       176.3       -16.0
tail margin                         93.0        86.7        -6.2
clock margin                        -152.1      -165.7      -13.6
data margin                         150.4       111.0       -39.4
headroom                            -152.1      -165.7      -13.6
==================================  ==========  ==========  ==========

Margins and headroom
--------------------

Each figure is the least over the six states, as the latch bench takes it, with the hand figure of
the same state. The data margin is least while the latch holds with D equal to Q. The off side of
the clock pair then draws its share from Q_N as well, through XM1, so that Q_N sits lower than when
D is opposite Q.

=============================  =====  ==========  ==========  =====================
figure                         state  simulated   hand        locked row
=============================  =====  ==========  ==========  =====================
tail margin (mV)               1      89.6        75.7        at least 50
data margin (mV)               2      118.0       110.4       at least 50
clock margin (mV)              1      -159.0      -183.2      none, triode
headroom (mV)                  1      -159.0      -183.2      stated
steered share (%)              4      96.2        100         at least 90
=============================  =====  ==========  ==========  =====================

The headroom of the stack at the slow corner is -159.0 mV, the clock device's margin in the
transparent state. The tail and data margins hold their rows with 39.6 and 68.0 mV to spare.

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
states, I_T = 58.83 uA. The NMOS devices are diode-connected, so that every point is saturated
whatever the threshold. VT0 and beta come from VGS at I_T/2 and 2 I_T with the source on VSS, and
gamma from VGS at I_T with the source at VDD/2, within the range of the stack's source levels. The
load is fitted in triode at its own gate level, from its currents at VSD = VDD/8 and VDD/4. The
slope factor n = 1 + gamma / (2 sqrt(2 phi_F + VSB)) is used only in the explanations below.

===============================  ==========  ========  ============  =============  ==========
size                             devices     VT0 (mV)  beta (mA/V2)  gamma (V^0.5)  n, VSB = 0
===============================  ==========  ========  ============  =============  ==========
NMOS 2/1 um, four fingers        XM7         199.1     1.357         0.256          1.143
NMOS 1.2/0.13 um, four fingers   XM1 to XM6  387.5     3.787         0.217          1.121
PMOS 0.84/0.26 um, two fingers   XM8, XM9    527.4     0.624
===============================  ==========  ========  ============  =============  ==========

At I_T the 1.2/0.13 um size needs VGS = 563.7 mV diode-connected, by its fit, and 591.5 mV with its
drain at VDD/4.

Differences over 20 mV
----------------------

``tests/test_headroom.py`` holds every level of both states of each pair within 20 mV of the
simulation. The twelve comparisons that miss stay in it as expected failures, for the reasons
below.

Saturation voltage of the tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand VDSAT of XM7 is 29.2 mV high in every state. The square law puts the onset of saturation
at VGS - VT, 303.1 mV. PSP's vdss includes the slope factor, and (VGS - VT)/n with n = 1.143 gives
265.2 mV, 8.7 mV below PSP's 273.9 mV. The tail margin stays within 20 mV, since the hand tail node
is high as well.

Clock device while transparent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand VDSAT of XM5 is 28.2 mV high, and with it the clock margin and the headroom are 24.2 mV
low. The clock device's VGS - VT at the hand tail node is 254.1 mV. Divided by n at that source
level, 1.100, it gives 231.0 mV, 5.0 mV from PSP's 226.0 mV. While the latch holds, the clock
device's VDSAT comes out 17.8 to 18.9 mV high and passes.

Hold and tail nodes while holding
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand hold node is 22.8 and 27.1 mV high, and the tail node 21.0 and 23.0 mV. The pair size is
fitted diode-connected, at VDS near 0.56 V, where DIBL lowers its threshold. The hold device runs
at VDS = 312 mV in state 2, which by the two VGS above costs it about 24 mV more VGS than the fit
gives, so the hand hold node sits that much high. In state 3 the hand calculation also takes the
gate at VDD, 9.6 mV above the simulated Q. The tail node follows the hold node through the clock
device. While the latch is transparent the same cause leaves the sample node 19.2 mV high.

Low output with D opposite Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the latch holds with D opposite Q, the hand low output is 28.3 mV low and the data margin
39.4 mV low. CLK_N stands only VDD/4 above CLK, so XM5 still carries 3.6% of the tail current,
2.1 uA, which XM2 draws from Q rather than Q_N. The hand calculation puts the whole tail current
through the load of Q_N. Near the low level the load's incremental resistance is
1 / (beta (VSG - VT - VSD)), 12.8 kohm by the fit, so those 2.1 uA account for 27 mV. With D equal
to Q, XM1 draws the same current from Q_N, and the low output agrees within 2.4 mV. The data margin
takes this error together with those of the hold node and of the VDSAT of XM3.
