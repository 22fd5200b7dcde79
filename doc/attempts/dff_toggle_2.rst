dff_toggle, attempt 2: a clock buffer at twice the current
===========================================================

Design
------

The flip-flop of attempt 1 with a clock buffer of 2 I_B: two unit tails side by side, the pair
doubled and loads of twice the width, so that its clock keeps attempt 1's levels and drives the
two latches' clock pairs through half the resistance. The latches are those of attempt 1. This is
probe b334_2x6 of the headroom page's section "Clock drive", run on hand-written schematics with
cml_bias, a cml_buf_x1 driving the clock from an ideal pulse with 15 ps edges, Q_N fed back to D
and four cml_buf_x1 inputs on Q. It was not drawn.

=====================  ========================  =====================================
device                 fingers                   finger W/L (um)
=====================  ========================  =====================================
latch sample pair      3 a side                  1.2/0.13
latch hold pair        3 a side                  1.2/0.13
latch clock pair       4 a side                  1.2/0.13
latch tail             4                         2/1
latch loads            2 each                    0.84/0.26
clock buffer pair      4 a side                  0.6/0.13
clock buffer tail      8                         2/1
clock buffer loads     4 each                    0.6/0.26
=====================  ========================  =====================================

Figures
-------

Every figure comes from ``python3 studies/clock_drive.py b334_2x6 --corner typ --corner slow``,
run at commit 7d6d9a2, and equals that of the same probe at commit ee46fec, which
the headroom page gives. The rate is a bisection over 1 to 6 GHz in seven steps (0.04 GHz) with
the trial of the sign-off bench. The other figures are those of the latch bench's six states,
each the least over them, and the supply is the flip-flop's, its two latches and clock buffer, in
units of one cml_buf_x1's supply.

===========================================  ========  ========
figure                                       typ       slow
===========================================  ========  ========
divide-by-2 rate, schematic (GHz)            3.50      2.60
supply current in units of I_B               4.02      4.03
clock swing at rest (mV)                     538.7     499.8
share of the latch's tail steered (%)        99.91     99.80
latch tail margin (mV)                       204.6     67.69
latch data margin (mV)                       166.8     129.9
===========================================  ========  ========

The rate at slow gains 5% over the schematic of attempt 1 (2.48 GHz) for one more tail, and
extraction took 19% to 22% from the drawn flip-flops, so the drawn cell would divide near 2.0 GHz
at slow. The second tail also adds about 47 um\ :sup:`2` of clock buffer tile.
