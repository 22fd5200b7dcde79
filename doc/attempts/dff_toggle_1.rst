dff_toggle, attempt 1: the flip-flop with its own clock buffer
===============================================================

Design
------

cml_dff holds a cml_clkbuf and two cml_latch tiles, candidate (b) of the headroom page's section
"Clock drive". The clock buffer is a cml_buf_x1 with narrower loads, whose outputs fall about VDD/2
below VDD at rest, so that the latch's off clock device stays off and its sample and hold pairs
can shrink to three fingers. Each latch and the clock buffer carry one unit tail on VRFN. This is
the flip-flop as it was built at commit ee46fec and signed off up to commit a0746b6.

=====================  ========================  =====================================
device                 fingers                   finger W/L (um)
=====================  ========================  =====================================
latch sample pair      3 a side                  1.2/0.13
latch hold pair        3 a side                  1.2/0.13
latch clock pair       4 a side                  1.2/0.13
latch tail             4                         2/1
latch loads            2 each                    0.84/0.26
clock buffer pair      2 a side                  0.6/0.13
clock buffer tail      4                         2/1
clock buffer loads     2 each                    0.6/0.26
=====================  ========================  =====================================

Figures
-------

All figures are of the extracted cells, from the sign-off run of the clean-clone CI at commit
ce99352 (``signoff run signoff/cml.toml``, read from ``build/signoff/cml/spec/values.csv`` by
``slicecount datasheet`` into the data sheet of commit f2ecd7c). The supply in units of I_B is the
flip-flop's supply current over cml_buf_x1's in the same run.

===========================================  ========  ========
figure                                       typ       slow
===========================================  ========  ========
divide-by-2 rate (GHz)                       2.695     1.942
sg13g2_dfrbp_1 divide-by-2 rate (GHz)        3.200     1.950
supply current (uA)                          242.0     172.8
supply current in units of I_B               3.03      3.04
share of the latch's tail steered (%)        99.87     99.79
latch tail margin (mV)                       205.8     67.64
latch data margin (mV)                       172.8     133.2
===========================================  ========  ========

The rate at slow misses dff_toggle's 4 GHz by 2.06 GHz. The same flip-flop as a schematic divides at
3.34 GHz at typ and 2.48 GHz at slow (``python3 studies/clock_drive.py b334_w6 --corner typ --corner
slow`` at commit 7d6d9a2), so extraction takes 19% and 22%. The clock buffer's own tail ran 6 mV
into triode at slow, which design review G3 answered after this attempt with a wider pair in the
clock buffer.
