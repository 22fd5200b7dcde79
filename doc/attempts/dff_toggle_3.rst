dff_toggle, attempt 3: a shifted clock over a wide tail
========================================================

Design
------

The clock is taken from a cml_buf_x1 and shifted down by VDD/4 with an ideal source, so that the
latch's clock pair takes the MCML levels a quarter of the supply lower and can run saturated.
Narrower sample and hold pairs then suffice, and the tail, thirty-two fingers of 2/1 um, runs its
unit current at a lower VDSAT, its gate set by a diode of the same size that carries one unit
tail's current from VRFN. This is probe c224_32 of the headroom page's section "Clock drive", run
on hand-written schematics in the surroundings of attempt 2. It was not drawn, and the ideal shift
and the diode stand for circuits that would move cml_bias's reference, mirrors and VRFN load
(design review H2, H3).

=====================  ========================  =====================================
device                 fingers                   finger W/L (um)
=====================  ========================  =====================================
latch sample pair      2 a side                  1.2/0.13
latch hold pair        2 a side                  1.2/0.13
latch clock pair       4 a side                  1.2/0.13
latch tail             32                        2/1
latch loads            2 each                    0.84/0.26
clock driver           one cml_buf_x1            shifted down VDD/4 by an ideal source
=====================  ========================  =====================================

Figures
-------

Every figure comes from ``python3 studies/clock_drive.py c224_32 --corner typ --corner slow``,
run at commit 7d6d9a2, and equals that of the same probe at commit ee46fec, as
for attempt 2. The supply leaves out the ideal shift and the tail's gate diode.

===========================================  ========  ========
figure                                       typ       slow
===========================================  ========  ========
divide-by-2 rate, schematic (GHz)            4.75      3.38
supply current in units of I_B               2.23      2.18
clock swing at the latch (mV)                292.3     270.3
share of the latch's tail steered (%)        99.30     98.32
latch tail margin (mV)                       94.81     -4.35
latch data margin (mV)                       123.2     114.9
===========================================  ========  ========

The schematic reaches 3.38 GHz at slow, short of 4 GHz before any extraction, and its tail runs
4.35 mV into triode at slow, so latch_tail_margin fails. With a real level shifter in place of
the ideal source (probe e224_32w) the flip-flop fails every trial at both corners.
