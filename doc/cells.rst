Cells
=====

Each MCML cell is a LEF block of the slice, with its wells tied inside, and cml2cmos is a row cell
on the kit's CoreSite. A cell's schematic is
``cells/NAME.spice``, its layout is drawn by ``slicecount cell NAME``, and its abstract is
``views/lef/NAME.lef``. Every cell is extracted with wire resistance (``parasitics = "rc"``). The
figures below come from ``signoff run signoff/cml.toml``, which simulates the benches on the
netlists that ``signoff extract`` writes. They were read from ``build/signoff/cml/spec/values.csv``
of the run made at the commit that adds this page, unless a table names another run.

An MCML signal is a pair, X and X_N, whose logic 1 puts X at VDD and X_N at VDD - VDD/4. Every MCML
input and output of the library takes these levels, with one exception. cml_clkbuf's outputs and
cml_latch's clock inputs swing from the same high level down to 0.54 to 0.6 VDD, so that the
latch's clock pair steers its whole tail. cml_dff holds a cml_clkbuf, so its clock inputs take the MCML
levels, and cml_latch used on its own needs a cml_clkbuf on CLK and CLK_N.

cml_buf_x1
----------

cml_buf_x1 is a differential pair on a tail NMOS, with triode PMOS loads. Y follows A.

=====  =========  ====================================
port   direction  function
=====  =========  ====================================
A      input      data, MCML
A_N    input      complement of A
Y      output     Y = A, MCML
Y_N    output     complement of Y
VRFP   input      load bias from cml_bias
VRFN   input      tail bias from cml_bias
VDD    inout      supply
VSS    inout      ground
=====  =========  ====================================

The devices are sized for matching under the swing rows with 30 mismatch samples, at the cost of
area and current. The tail takes the most area, since it adds no output capacitance. The loads
are lengthened with their widths, so that their gate area grows while their resistance at a given
VRFP stays the same. The pair grows only as far as the steering needs.

=======  ===================================  ===================================
device   before                               now
=======  ===================================  ===================================
pair     0.9/0.13 um, one finger a side        1.2/0.13 um, two fingers a side
tail     2/0.25 um, two fingers                8/1 um, four fingers
loads    1/0.13 um, one finger each            1.6/0.26 um, two fingers each
=======  ===================================  ===================================

The tile is 6.24 um wide (47.2 um\ :sup:`2`, was 3.36 um and 25.4 um\ :sup:`2`). The tail runs
along the tile's foot with a bar to each finger, the pair sits over it with the S columns of both
strips joined by one Metal1 bus, and each output rises on Metal2 from the pair's drain column
straight to the load's, about 2.4 um. One empty Metal2 track lies between each input pin and the
output of opposite phase, to hold down the Miller coupling between them.

=====  =============  ================================================
pin    Metal2 track   y span (um)
=====  =============  ================================================
A      3              3.40 to 4.60
Y_N    5              3.90 to 5.90
Y      7              3.90 to 5.90
A_N    9              3.40 to 4.60
=====  =============  ================================================

The figures are taken with the input driven by a cml_buf_x1 and the output loaded by four
cml_buf_x1 inputs. The earlier figures come from the sign-off run at the commit that moved
extraction to wire resistance, with the first sizes.

==============================================  ========  ========  ========  ========
figure                                          typ       slow      typ       slow
                                                before    before    now       now
==============================================  ========  ========  ========  ========
DC output swing (mV)                            288.8     254.4     279.9     264.7
delay, slower edge (ps)                         49.1      66.5      46.4      63.1
toggle rate, two thirds of the swing (GHz)      3.67      2.76      3.92      2.93
tail and supply current (uA)                    64.6      44.1      79.9      56.8
==============================================  ========  ========  ========  ========

The buffer is faster than before although its devices are larger. Its tail current is 24% higher,
so R_L fell from 5.39 to 4.13 kohm while C_L rose from 12.7 to 15.7 fF (from the hand check below),
and R_L C_L fell from 68.6 to 65.0 ps. The sign-off run at commit 46ed55f, whose toggle search
starts from a bracket set by the delay (see the characterisation page), gives the same swing and
current, a delay of 46.4 and 63.0 ps and a toggle rate of 3.90 and 2.90 GHz at typ and slow.

Mismatch
~~~~~~~~

``benches/cml_buf_x1_mismatch.sp`` sets the driver's input to VDD and VDD - VDD/4 and then the
other way round, and takes the smaller of the DC swings of Y and Y_N. The buffer under test, its
driver, its four loads and cml_bias are all sampled. The earlier figures come from the same bench,
without its margin lines, run with ``signoff sim`` on the first sizes extracted with wire
resistance. Both runs use the 30 fixed seeds of the sign-off command.

==================================  ================  ================  ================  ================
30 samples                          typ before        slow before       typ now           slow now
==================================  ================  ================  ================  ================
least and greatest swing (mV)       200.6 to 416.3    183.3 to 361.3    256.7 to 295.8    241.1 to 278.5
standard deviation (mV)             51.3              42.5              9.7               10.0
samples outside 230 to 350 mV       7                 12                0                 0
==================================  ================  ================  ================  ================

Schematic probes at the slow corner traced the first buffer's spread to three sources. Its replica
saw only the low half of the swing, its pair steered about 91% of the tail current, and its loads
worked near saturation, where a threshold error moves the output by about twice as much. The new replica in cml_bias
regulates the whole swing, its eight copies average their own mismatch, and the larger loads and
tail cut the buffer's own share.

Hand check
~~~~~~~~~~

``tests/test_hand_check.py`` compares the figures at typ of the last sign-off run, which it reads
from ``build/signoff/cml/spec/values.csv``, with a hand calculation from the extracted netlist and
the operating points of a simulation of its own. R_L is the load's drop at
the tail current over that current. C_L is the sum of the wiring on every piece of Y and of the
fanout's inputs, the drain junctions and gate capacitances of the buffer's own devices at the
output crossing, and the gate capacitances of the four fanout inputs, each capacitor weighted by
how far its other net moves against Y, so that the gate-drain capacitances of the pairs count about
twice.

==========================  ==========  ==========  ==========
figure                      hand        measured    ratio
==========================  ==========  ==========  ==========
swing, I_B R_L (mV)         330.0       279.9       1.18
delay, 0.69 R_L C_L (ps)    44.9        46.4        0.97
toggle (GHz)                4.78        3.90        1.23
==========================  ==========  ==========  ==========

The measured figures are those of the sign-off run at commit 46ed55f. The toggle rate is
1 / (4 R_L C_L atanh(2/3)). The inputs were I_B 79.9 uA, R_L 4.13 kohm and
C_L 15.7 fF. All three ratios lie within the test's bounds of 0.6 to 1.6. The swing reads high
because the off side of the pair still carries part of the tail current. The falling output
settles onto its low level through the load's incremental resistance there, 6.9 kohm, which the
single-pole model leaves out.

cml_clkbuf
----------

cml_clkbuf is the clock buffer that each cml_dff holds. It is cml_buf_x1 with a wider pair and
narrower loads, so that at rest its outputs fall 0.4 to 0.45 VDD below VDD where a cml_buf_x1's
fall VDD/4. The swing shrinks with the clock's rate, and the first clock edge after the clock
rests starts from the larger swing, so it is slower than a running clock's (design review K3, K4,
P11). Its input takes the MCML levels, and its outputs are meant only for the clock pins of
cml_latch, whose clock pair needs the larger swing to keep the off clock device off.

=====  =========  ===================================================
port   direction  function
=====  =========  ===================================================
A      input      clock, MCML
A_N    input      complement of A
Y      output     Y = A, at the latch's clock levels
Y_N    output     complement of Y
VRFP   input      load bias from cml_bias
VRFN   input      tail bias from cml_bias
VDD    inout      supply
VSS    inout      ground
=====  =========  ===================================================

The tail is that of cml_buf_x1, 8/1 um in four fingers. The pair has four fingers of 1/0.13 um a
side, against two of 0.6/0.13 um in cml_buf_x1, so that it carries the tail current at a lower VGS
and its tail stays saturated while the output sits at its low level (design review G3). The loads
are 1.4/0.26 um in two fingers each, against 1.6/0.26 um, so that at the same VRFP and tail
current each output drops further, while the loads stay in triode at the low level. The tile is
drawn by the buffer's generator with these sizes and is 6.24 um wide (47.2 um\ :sup:`2`). Its
pair strip of eight fingers sits over the tail as the buffer's does, its drains joined in twos on
Metal2, and each load's drain column is widened on Metal1 to meet the least Metal1 area, which the
narrower diffusion leaves short. The taller pair puts the input pins higher than the buffer's.

=====  =============  ================================================
pin    Metal2 track   y span (um)
=====  =============  ================================================
A      3              4.50 to 5.82
Y_N    5              3.90 to 5.90
Y      7              3.90 to 5.90
A_N    9              4.50 to 5.82
=====  =============  ================================================

``benches/cml_clkbuf.sp`` drives the clock buffer from a cml_buf_x1 and loads it with the clock
pairs of one cml_dff, two cml_latch tiles wired as in the flip-flop. It reads the tail margin, the
levels and the supply from the operating points of both input states, with VDSAT taken from
copies of the tail and of a load held at the cell's node voltages, and the input capacitance from
the charge that the driver puts into A over a rising and a falling edge, over A's swing. The
figures come from the sign-off run of the clean-clone CI at commit 7d6d9a2.

=======================================================  ========  ========
figure                                                   typ       slow
=======================================================  ========  ========
tail margin, VDS - VDSAT of XM3, worse input state (mV)  259.9     118.5
high level (mV)                                          1196.3    1072.0
swing at rest (mV)                                       476.8     485.8
low level, in units of VDD                               0.600     0.543
load at the low level, VDSAT - VSD (mV)                  24.2      1.4
supply current (uA)                                      82.70     59.34
input capacitance of A (fF)                              8.43      7.94
input capacitance of A, in cml_buf_x1 inputs             3.07      2.99
=======================================================  ========  ========

cml_bias
--------

cml_bias sets the two bias voltages of every tile in a column. One cml_bias may drive 0 to 60
tiles.

=====  =========  ====================================
port   direction  function
=====  =========  ====================================
VRFP   output     gate voltage of the PMOS loads
VRFN   output     gate voltage of the tail devices
VDD    inout      supply
VSS    inout      ground
=====  =========  ====================================

A resistor into a diode-connected NMOS of two tail units (XR1, XM1) sets the reference current
and VRFN, which the tails of every cell mirror. The reference has no stable state at zero current,
so start-up needs no helper circuit.

The replica is eight placed copies of cml_buf_x1 itself, with A at VDD and A_N at the divider tap
target, VDD - VDD/4. Their low output is rep and their high output rep_off. The off side of a pair
carries part of the tail current, so the buffer's high level sits below VDD, and a replica of the
low half alone would leave the swing short by that drop. The amplifier therefore has two input
pairs on one PMOS mirror. XM6 and XM7 compare rep with target, and XM8 and XM9 compare VDD with
rep_off, both shifted down by the followers XM2 and XM3. It drives VRFP until rep sits below target
by nearly the drop of rep_off below VDD, so that the swing of the replica, and with it that of every
buffer, follows VDD/4. The pair on rep and target has the larger tail, so that it wins when the
replica is starved during start-up and pulls VRFP down. The eight copies average the replica's own
mismatch, which the loop passes to every tile.

The output is the NMOS follower XM14 onto VRFP, with the sink XM15 on VRFN, so that VRFP can run
close to VSS at the slow corner, where the loads need their strongest gate drive. The loop is
compensated at amp_x (XM16). XM17, 150 um\ :sup:`2` on VRFP, holds VRFP low while the supply rises
through the gate capacitance of the loads it drives.

The amplifier regulates while the pair devices on amp_x (XM7, XM9), the mirror device on amp_x
(XM13) and the follower XM14 stay saturated. ``benches/cml_buf_x1_mismatch.sp`` takes each one's
saturation voltage from a copy held at its operating point, since the extracted devices are
renumbered, and prints how far VRFP may move each way before one of them leaves saturation. Row
bias_vrfp_range holds that margin above 0 for every sample, and XM6 and XM8 on amp_d are held the
same way.

======================================================  ================  ================
figure, 30 samples, mean and worst                      typ               slow
======================================================  ================  ================
VRFP (mV)                                               175.0, 162.8      100.1, 89.6
lowest VRFP of the range (mV)                           15.3, 30.9        57.3, 71.3
highest VRFP of the range (mV)                          426.2, 409.9      355.1, 342.3
margin of VRFP inside the range (mV)                    159.7, 146.4      42.8, 24.9
margin of the pair devices on amp_d (mV)                95.5, 89.5        47.8, 42.5
======================================================  ================  ================

At the slow corner XM7 sets the range's lower end and XM13 its upper end, so the range stated for
the library is VRFP from 72 to 342 mV there, the worst sample's ends. Rows bias_vrfp_range and
bias_amp_margin hold every sample inside it and the pair devices on amp_d saturated. The range
leaves out how much gain the loop keeps inside it, which design review row R2 records.

The tile is 233.76 um wide (1767.2 um\ :sup:`2`, was 48.48 um). The replica's eight tiles take
its left 49.92 um, then come the rppd resistors folded into five rows, one row of NMOS strips with
the PMOS mirror over part of it, and the two MOS capacitors at the right end.

=========================================================================================  ==========  ==========
figure                                                                                     typ         slow
=========================================================================================  ==========  ==========
replica swing, rep_off less rep (mV)                                                       286.9       267.4
start-up after a 10 ns ramp (ns)                                                           20.6        27.3
overshoot after the ramp (%)                                                               0.29        0.04
settling from the start of a 1 ms ramp (us)                                                994.5       995.9
settling after VRFN is released from VSS (ns)                                              23.0        33.7
start-up with 60 tiles and 300 fF per net (ns)                                             31.5        44.4
dip below the final value after VRFP falls from its peak, 60 tiles and 300 fF per net (%)  5.7         0.0
supply current (uA)                                                                        1001.7      707.5
=========================================================================================  ==========  ==========

With 60 tiles VRFP ends the 10 ns ramp above its final value, by 97% at typ and 199% at slow
(design review R11), and comes within 2% of it by the start-up time. These two figures are
``vrfp_ramp`` against ``vrfp_end`` in the log of ``benches/cml_bias_load.sp`` of the sign-off run
at commit 17974f2.

The supply current is five times the first design's 204 uA. The replica carries eight tail
currents (640 uA at typ), the reference two, and the amplifier about 100 uA.

cml_latch
---------

cml_latch is a D latch of two pairs on one tail. While CLK is 1 the sample pair steers the tail
current by D, and while CLK_N is 1 the cross-coupled hold pair keeps Q. The clock pair between
them and the tail runs in triode as a switch. Its tail is the buffer's, four fingers of 2/1 um, so
that both mirror the same current from VRFN. CLK and CLK_N take the levels of cml_clkbuf, high at
an MCML output's high level and low 0.4 to 0.45 VDD below VDD, and D and D_N the MCML levels. cml_dff
holds the clock buffer, so a flip-flop's clock input is an ordinary MCML input.

=====  =========  =================================================================
port   direction  function
=====  =========  =================================================================
D      input      data, MCML
D_N    input      complement of D
CLK    input      clock, at cml_clkbuf's levels; Q follows D while CLK is 1
CLK_N  input      complement of CLK
Q      output     Q = D while CLK is 1, held while it is 0
Q_N    output     complement of Q
VRFP   input      load bias from cml_bias
VRFN   input      tail bias from cml_bias
VDD    inout      supply
VSS    inout      ground
=====  =========  =================================================================

=============  =======================  ==========================================
device         size                     role
=============  =======================  ==========================================
XM1, XM2       1.2/0.13 um, 3 fingers   sample pair on D and D_N
XM3, XM4       1.2/0.13 um, 3 fingers   hold pair, cross-coupled
XM5, XM6       1.2/0.13 um, 4 fingers   clock pair, a switch in triode
XM7            2/1 um, 4 fingers        tail, the buffer's
XM8, XM9       0.84/0.26 um, 2 fingers  loads
=============  =======================  ==========================================

The conducting clock device runs in triode with a V_DS equal to its V_GS less that of the data
device above it. VRFN gives any tail of the unit current a V_DSAT of 274 mV at the slow corner, so
the tail keeps 50 mV of margin only while the V_GS of the conducting data device and the V_DS of
the clock device add up to less than about 0.76 V at 1.08 V. The clock pair keeps four fingers a
side, which hold its V_DS at 55 to 65 mV at slow, and the sample and hold pairs take three.
While the clock rests, the off clock device's gate lies 0.4 to 0.45 VDD below the on device's, so it
stays off at any tail level the stack reaches, and the pair steers 99.8% of the tail at slow. At
the flip-flop's working rates the clock's swing falls to that of an MCML clock (design review K4). The operating point of the stack at
the slow corner, by hand and simulated, and the probes of the clock drive that led to this design,
are on the headroom page.

While the latch holds with D opposite Q, the current that leaks through the off clock device flows
through the sample pair into the high output and pulls it down, so the held swing is
(2s - 1) I_B R_L for a steered share s. At s above 99.7% the held swing is within 1% of the open
swing. The loads are 5% wider than the buffer's, which keeps the least swing under mismatch well
above the floor.

The tile is 11.52 um wide (87.1 um\ :sup:`2`). The NMOS band holds two rows. Along its foot lie
the tail, drawn as two strips of two fingers with a bar to each finger, and the clock strip between
them. The sample and hold strips stand over all three. A 1.2 um strip fits over the 2 um tail only
because the gate contacts of the tail and of the upper row sit at Cnt.e, 0.14 um from their Activ,
instead of the usual 0.18 um. The upper row then ends 10 nm under the band's ceiling, and the
tail's columns keep five contacts of six. The upper row's bars reach 0.05 um into the NWell, where
no rule binds poly that is no gate.

The sample and hold strips each hold three fingers a side, Q_N, S, Q_N, S, Q, S, Q, so that their
outputs lie at the strip ends and one source column is shared by both halves. The sample and hold
nodes each have a Metal1 bus under the upper row, between the tail's VRFN vias and the drain
columns, and the clock strip's columns rise to them on Metal2. The loads are two strips of two
fingers, Q_N's over the sample strip's left end and Q's over the hold strip's right end, so that
one Metal2 line joins each to the output's track. Each load reaches VRFP through a via 0.5 um
outward of its drain, clear of the pins over the strips.

=========  ==========================================================================
Metal3     use
=========  ==========================================================================
1          tail
2          VRFN
5          the clock strip's second gate run (CLK_N), out to the pin at the right end
6          its first gate run (CLK), out to the pin at the left end
7 to 12    free: the latch draws no Metal3 within Mn.b of them, for lines across it
13, 14     Q, Q_N
15         VRFP
=========  ==========================================================================

Each pin holds a Via2 wholly on it on every free track of its span. The pins over the upper row
start above the Metal2 that rises to the buses, and stand 60 nm off the source column nearest the
middle of their gate run, toward the strip's middle, 0.45 um from the nearest drain's Metal2.

=====  =============  ==============  ===========
pin    Metal2 track   y span (um)     free tracks
=====  =============  ==============  ===========
CLK    1              2.585 to 5.395  7 to 12
D      5              3.845 to 5.395  9 to 12
D_N    9              3.845 to 5.395  9 to 12
Q      13             3.845 to 5.815  9 to 12
Q_N    17             3.845 to 6.235  9 to 12
CLK_N  22             2.165 to 5.395  7 to 12
=====  =============  ==============  ===========

The strips name their gate nets and every gate reaches the pin of its net by that name, so that
``tests/faults/latch_clock_data.patch`` exchanges clock and data in the layout by changing the
names on the sample and clock strips.

The figures of cml_latch and cml_dff come from the sign-off run of the clean-clone CI at commit
7d6d9a2. They are taken
with CLK driven by a cml_clkbuf, D by a cml_buf_x1 and the outputs loaded by four cml_buf_x1
inputs, in six states with CLK and D at 11, 01, 00, 10, 00 and 01. The swing is the least of the
open and held swings, the held one with D opposite Q. Each margin is the least over the six
states. The first latch, with four fingers a side in every pair and CLK at data levels, gave the
figures in the columns before (sign-off run at commit b3a9eb2).

================================================  ========  ========  ========  ========
figure                                            typ       slow      typ       slow
                                                  before    before    now       now
================================================  ========  ========  ========  ========
DC output swing, least of open and held (mV)      300.4     288.4     309.4     304.2
tail margin, VDS - VDSAT of XM7 (mV)              225.5     89.6      212.1     75.0
data margin, conducting sample or hold (mV)       158.6     118.0     171.9     131.1
clock margin, conducting clock device (mV)        -159.4    -159.0    -185.6    -182.9
headroom, least of the three (mV)                 -159.4    -159.0    -185.6    -182.9
share of the tail steered by the clock pair (%)   97.9      96.2      99.87     99.76
tail current (uA)                                 81.9      58.8      81.6      58.5
================================================  ========  ========  ========  ========

``benches/cml_latch_mismatch.sp`` takes the open and held swings of Q and Q_N through four of the
states, with the latch, its drivers, its loads and cml_bias all sampled, over the 30 fixed seeds
of the sign-off command.

==================================  ================  ================  ================  ================
30 samples                          typ before        slow before       typ now           slow now
==================================  ================  ================  ================  ================
least and greatest swing (mV)       271.6 to 320.2    253.4 to 314.4    289.8 to 331.4    278.7 to 327.7
mean and standard deviation (mV)    295.2, 13.6       282.4, 17.1       306.1, 9.7        300.8, 10.1
==================================  ================  ================  ================  ================

cml_dff
-------

cml_dff is a flip-flop of a cml_clkbuf and two cml_latch tiles. The master is open while CLK is 0
and the slave while CLK is 1, so that Q takes D at the rising edge of CLK. Its ports are those of
cml_latch, but CLK and CLK_N take the MCML levels and load the clock net with one cml_clkbuf input,
about three cml_buf_x1 inputs (8.67 fF at typ). The clock buffer inside drives both latches' clock
pairs at its own levels. The flip-flop draws three tail currents, 3.07 I_B at typ and 3.09 I_B at
slow.

=====  =========  ====================================
port   direction  function
=====  =========  ====================================
D      input      data, MCML
D_N    input      complement of D
CLK    input      clock, MCML; Q takes D at its rise
CLK_N  input      complement of CLK
Q      output     Q, MCML
Q_N    output     complement of Q
VRFP   input      load bias from cml_bias
VRFN   input      tail bias from cml_bias
VDD    inout      supply
VSS    inout      ground
=====  =========  ====================================

The tile is 29.28 um wide (221.4 um\ :sup:`2`, was 23.04 um and 174.2 um\ :sup:`2` without the
clock buffer): the clock buffer's tile, the master's and the slave's, placed side by side in that
order. It draws its rails, wells, implants and bias tracks over its whole width and no ties of its
own. The four nets between the tiles each take one Metal3 line on a free track, with a Via2 on
each pin, chosen by ``route::choose_tracks`` among the tracks that all its pins hold. Tracks 7 and
8 stay free across the flip-flop.

=======  ============  ===============================================
net      Metal3 track  pins joined
=======  ============  ===============================================
m        9             master's Q, slave's D
m_n      10            master's Q_N, slave's D_N
clock    11            clock buffer's Y, master's CLK_N, slave's CLK
clock_n  12            clock buffer's Y_N, master's CLK, slave's CLK_N
=======  ============  ===============================================

D and D_N are labelled in the flip-flop over the master's pins, CLK and CLK_N over the clock
buffer's A and A_N, and Q and Q_N over the slave's. The LEF writer counts a placed pin under a
port's name only inside a pin that the cell draws itself under that name, so the latches' clock
pins and the slave's D pin are obstructions in the abstract.

The flip-flop's swing is the least over both clock levels, each with D opposite Q, with D and CLK
each driven by a cml_buf_x1 and four cml_buf_x1 inputs on Q. Its divide-by-2 rate is found with
Q_N fed back to D, CLK driven by a cml_buf_x1 from an ideal pulse, and the same four loads, by a
bisection between 0.66 and 0.98 over the delay from CLK to Q in five steps (the characterisation
page). Over the 30 mismatch samples, each sample's flip-flop must divide in one trial at 2.0 GHz
at typ and 1.5 GHz at slow (row dff_divides_mismatch). That delay now includes the clock buffer's. The kit's sg13g2_dfrbp_1 is searched in the same
sign-off run by ``benches/cml_dff_kit.sp``, clocked through sg13g2_buf_1 from an ideal pulse and loaded
by four sg13g2_inv_1, with the same trials between 1.2 and 4.4 GHz in six steps (0.05 GHz).
signoff extracts the kit's cells from their layout with capacitance only, and the library's
cells with wire resistance as well. The figures come from the sign-off run of the clean-clone CI at
commit 7d6d9a2, and the columns before from the first flip-flop at commit 46ed55f.

================================================  ========  ========  ========  ========
figure                                            typ       slow      typ       slow
                                                  before    before    now       now
================================================  ========  ========  ========  ========
DC output swing, least of both clock levels (mV)  299.8     286.2     313.2     314.8
delay from CLK to Q, slower edge (ps)             151.8     208.5     288.3     394.2
divide-by-2 rate (GHz)                            2.63      1.95      2.67      1.93
sg13g2_dfrbp_1 divide-by-2 rate (GHz)                                 3.20      1.95
ratio of the two rates                                                0.83      0.99
samples dividing, at 2.0 and 1.5 GHz                                  30 of 30  30 of 30
supply current (uA)                                                   245.6     176.2
supply current in units of I_B                                        3.07      3.09
CLK input capacitance (fF)                                            8.67      8.15
swing over 30 samples, least to greatest (mV)     274.5 to  254.1 to  285.4 to  283.0 to
                                                  323.1     314.3     324.6     328.4
standard deviation over 30 samples (mV)           11.9      14.5      9.4       10.4
================================================  ========  ========  ========  ========

The divide-by-2 rate misses the 4 GHz of dff_toggle, and the flip-flop divides at 0.99 of the
kit's rate at slow and 0.83 of it at typ. At the unit current the latch's output settles through
R_L = VDD/4 / I_B into its own devices and four cml_buf_x1 inputs, and every clock drive probed on
the schematics, ideal clocks included, stays at or below 2.80 GHz at slow with the built stack
before extraction takes 12 to 22% of it. The row is therefore recorded out of reach with three
attempts, each on a page of its own ("dff_toggle, attempt 1" to "attempt 3"). Under mismatch the
first clock buffer let the rate at slow fall to 1.575 GHz in the worst of ten seeds (design review
K1), and every sample of the rebuilt one divides at 1.5 GHz. The clock buffer was built for what
it gives beside the rate. The latch steers 99.8% of its tail and its held swing under mismatch
stays 48 mV or more above the floor. Its pair was widened so that its own tail stays saturated,
which makes the flip-flop's clock input about three cml_buf_x1 inputs. One cml_buf_x1 clocks
seven extracted flip-flops at 1.5 GHz at slow and eight fail, and under mismatch several on one
net can start late after the clock rests (the headroom page, section "Clock tree", and design
review P11). The delay from the flip-flop's CLK to Q nearly doubles, since it now includes the
clock buffer. That delay is
common to every flip-flop of a counter, so it moves the outputs against the clock but not the
paths between flip-flops.

``tests/test_dff_toggle_hand.py`` compares the divide-by-2 rate at typ with 1 / (2 t_d) of the latch
alone, clocked by cml_clkbuf and loaded as in the flip-flop. t_d is 109.8 ps, so the hand rate is
4.55 GHz, 1.71 times the rate of the sign-off run at commit 7d6d9a2 and outside the test's bound of
1.6. The test keeps it as an expected failure (pending ``handcheck:dff_toggle``). The hand rate
leaves out the clock's edges, and with the first flip-flop, clocked at data levels, the ratio was
1.48.

cml2cmos
--------

cml2cmos converts an MCML pair to a full-swing output for the kit's standard cells. The pair
steers the tail current into a PMOS mirror, whose single-ended output o drives three inverters of
growing size. Y follows A.

=====  =========  ====================================
port   direction  function
=====  =========  ====================================
A      input      data, MCML
A_N    input      complement of A
Y      output     Y = A, full swing
VDD    inout      supply
VSS    inout      ground
=====  =========  ====================================

==========  ======================================  ==========================================
device      size                                    role
==========  ======================================  ==========================================
XM1, XM2    0.5/0.13 um, 2 fingers each             input pair on A_N (drain p) and A (drain o)
XM3         0.5/0.5 um, 2 fingers                   tail, gate on VDD
XM4, XM5    0.8/0.13 um, 2 fingers each             mirror load, XM4 the diode on p
XM6, XM7    0.3/0.13 um and 0.5/0.13 um             first inverter, o to x1
XM8, XM9    0.4/0.13 um and 0.6/0.13 um, 2 fingers  second inverter, x1 to x2
XM10, XM11  0.5/0.13 um, 4 fingers, and             output inverter, x2 to Y
            1/0.13 um, 3 fingers
==========  ======================================  ==========================================

The inputs sit between VDD - VDD/4 and VDD, far above the threshold of a CMOS gate, so they
first meet an NMOS pair. Its PMOS mirror turns the pair's current into one output, o, which
rises to near VDD when A is 0 and falls close to the pair's common-source node s when A is 1. The
tail XM3 has its gate on VDD and runs in triode, so it needs no bias pin, and s sits low enough to
let o reach well under the first inverter's threshold. Each inverter is about 2.5 times the one
before it, and the last drives the four sg13g2_inv_1 inputs of the locked rows. Because the tail
is set by VDD and not by cml_bias, the converter's current follows process, temperature and supply
(design review row C1).

=================================  ==========  ==========
DC level, extracted (V)            typ         slow
=================================  ==========  ==========
s, A = 1                           0.161       0.139
o, A = 1                           0.211       0.177
o, A = 0                           1.128       1.027
=================================  ==========  ==========

The levels come from a probe outside the build, an ngspice operating point of
``build/extracted/cml2cmos.spice`` with ideal MCML inputs. A symmetrical amplifier, whose NMOS mirror would carry o all the way to VSS, was also
probed in schematic runs. Its second mirror adds a pole, and none of the fifteen sizings tried
reached 10% and 90% of VDD at 2 GHz at the slow corner. The same schematic runs gave the
five-device amplifier with three inverters 2.7 GHz.

The finger sizes are kept in one table in ``crates/slicecount/src/cells/c2c.rs``, and a test holds
their totals to the schematic. The tile takes the fewest whole sites that hold its devices, so a
change of size can add a site.

The cell sits on the kit's CoreSite and is 22 sites wide, 10.56 um by 3.78 um (39.9 um\ :sup:`2`).
Its edges are arranged as the kit cells' are, so that it abuts kit cells on either side in any
flip and shares its rails with the rows above and below. The Metal1 rails are 0.44 um wide and
centred on the lower (VSS) and upper (VDD) edges. Under each rail a tie Activ 0.30 um high runs the
full width, a ptap1 under VSS and an ntap1 under VDD, with one contact centred in every site, so
that a row sharing the rail also shares the contacts. The NWell runs from 1.75 um to 0.39 um above
the upper edge, and pSD covers the PMOS band from 1.76 to 3.60 um and the ptap1 from -0.18 to
0.18 um. The NWell reaches 0.24 um and pSD 0.07 um past both sides, where they merge with a
neighbour's.

Every NMOS Activ ends at 1.26 um, with its gate bar above it. From the left come one tail finger,
the pair as one strip (s, p, s, o, s), the other tail finger, and the three inverters. The two tail
fingers are strips of their own at the ends of the pair, and a Metal1 bus at 0.44 to 0.60 um,
clear of the VSS rail by M1.e, joins the five s columns. Each tail gate rises in poly past the
mirror to a contact under the VDD rail, so that Metal1 can cross it. The pair's gate contacts sit
over its two end columns, which leaves p and o free to rise straight to the mirror. The mirror
(VDD, p, VDD, o, VDD) starts at 2.30 um over the pair, with its gate contact on the p column. The
o drains meet on a Metal1 bus at 1.93 to 2.09 um that passes over the A pin and drops to the first
inverter's gate.

In each inverter the NMOS and PMOS gate bars overlap into one poly shape with one contact, over the
left source column. The PMOS Activ starts at 2.07 um. The drains meet on a Metal1 bus at 1.44 to
1.70 um, which runs on to the next inverter's gate contact, and the last bus is the Y pin.

The pins are on Metal1, and each holds a Via1 with its Metal1 enclosure (0.21 by 0.29 um) centred
on a Metal2 track. Metal2 tracks run at every multiple of 0.48 um. The cell draws no Metal2, so every
Metal2 track over it stays free.

=====  ==================================================  ==============
pin    Metal1 shape (um)                                   Metal2 tracks
=====  ==================================================  ==============
A_N    1.645 to 2.025 by 1.44 to 1.75                      1.92
A      3.685 to 3.98 by 1.44 to 1.75                       3.84
Y      bus 8.695 to 9.875 by 1.44 to 1.70, with the drain  9.12, 9.60
       columns at 8.775 and 9.795 from 0.88 to 3.04
VSS    rail 0 to 10.56 by -0.22 to 0.22
VDD    rail 0 to 10.56 by 3.56 to 4.00
=====  ==================================================  ==============

The abstract is CLASS CORE on CoreSite with SYMMETRY X Y, and the rails are pins with SHAPE
ABUTMENT. Its obstructions hold all other Metal1 but none inside a pin, so that a router reaches
every pin from Metal2. The kit's standard-cell LEF defines CoreSite, so the library configuration
lists no technology LEF of its own. The extracted wiring is 6.10 fF.

The figures of cml2cmos come from the sign-off run at commit 94fa7f8. The locked rows drive A and
A_N from a cml_buf_x1 and load Y with four sg13g2_inv_1 inputs (``benches/cml2cmos.sp``). The
toggle rate was found by bisection over 0.5 to 6.9 GHz in seven steps, and a trial passes when the
highest and lowest values of Y over its last four periods reach 90% and 10% of VDD. The duty cycle
was taken at VDD/2 over the seventh period at 1 GHz. The sign-off run at commit 46ed55f searches
between 0.68 and 0.92 over the delay from A to Y in five steps, takes the duty cycle over the second
period, and gives 4.32 and 2.81 GHz and 49.8 and 49.4%. ``benches/cml2cmos_mismatch.sp`` repeats the duty cycle with
cml2cmos, its driver and cml_bias sampled, over the 30 fixed seeds of the sign-off command.

====================================================  ==============  ==============
figure                                                typ             slow
====================================================  ==============  ==============
toggle rate, Y to 10% and 90% of VDD (GHz)            4.3             2.8
duty cycle at 1 GHz (%)                               49.9            49.4
duty cycle over 30 samples, least to greatest (%)     47.1 to 51.9    45.0 to 52.9
standard deviation over 30 samples (%)                1.07            1.70
supply current toggling at 1 GHz (uA)                 141.9           84.0
static power, A = 1 and A = 0 (uW)                    101.9, 139.8    44.0, 62.6
====================================================  ==============  ==============

The Liberty of each corner is written from ``slicecount char`` on the extracted netlist (see the
characterisation page). At an input transition of 40 ps and a load of 12 fF, close to the four
sg13g2_inv_1 of the rows, it gives these delays from A to Y.

===========================  ==========  ==========
Liberty delay (ps)           typ         slow
===========================  ==========  ==========
cell_rise                    176.9       286.4
cell_fall                    167.4       269.9
===========================  ==========  ==========

The delay is long beside the toggle rate. It is the latency of four stages, the amplifier and
three inverters, while the toggle rate asks only that each stage completes its edge within half a
period. The inputs load the driving MCML output unevenly, 4.3 fF on A and 1.9 fF
on A_N at typ. XM2 on A drains into o, which swings nearly rail to rail and so multiplies its
gate-drain capacitance, while XM1 on A_N drains into the diode node p, which moves little.
