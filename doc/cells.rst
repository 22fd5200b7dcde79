Cells
=====

Each MCML cell is a LEF block of the slice, with its wells tied inside. Its schematic is
``cells/NAME.spice``, its layout is drawn by ``slicecount cell NAME``, and its abstract is
``views/lef/NAME.lef``. The figures below come from ``signoff run signoff/cml.toml``, which
simulates the benches on the netlists that ``signoff extract`` writes. They were read from
``build/signoff/cml/spec/values.csv`` of the run made on 2026-12-20 at the commit that moved
extraction to wire resistance (``parasitics = "rc"``).

cml_bias
--------

cml_bias sets the two bias voltages of every tile in a column. A resistor into a diode-connected
NMOS sets the reference current and VRFN, which the tails of every cell mirror. A replica of one
half-circuit carries that current through a PMOS load whose gate is VRFP, with one input at VDD
and the other at VDD - VDD/4, and an amplifier drives VRFP until the replica output sits at the
divider tap, VDD - VDD/4. The amplifier is compensated at VRFP by a MOS capacitor to VSS, so VRFP
rises from 0 at power-up. The reference has no stable state at zero current, so start-up needs no
helper circuit.

=====  =========  ====================================
port   direction  function
=====  =========  ====================================
VRFP   output     gate voltage of the PMOS loads
VRFN   output     gate voltage of the tail devices
VDD    inout      supply
VSS    inout      ground
=====  =========  ====================================

The tile is 159.84 um wide (1208.4 um\ :sup:`2`). The replica's eight cml_buf_x1 tiles take its
left 26.88 um. The 72 um of rppd resistor, folded into five rows, the transistors in one row and
the 96 um\ :sup:`2` of MOS compensation capacitor take the rest. One cml_bias may drive 0 to 60
tiles.

==================================================  ==========  ==========
figure                                              typ         slow
==================================================  ==========  ==========
replica swing (mV)                                  302.6       275.7
start-up after a 10 ns ramp (ns)                    11.8        13.2
overshoot after the ramp (%)                        1.33        0.97
settling from the start of a 1 ms ramp (us)         991.6       992.4
settling after VRFN is released from VSS (ns)       5.8         7.2
start-up with 60 tiles and 300 fF per net (ns)      15.7        22.6
overshoot with 60 tiles and 300 fF per net (%)      0.014       0.046
supply current (uA)                                 204.0       146.9
==================================================  ==========  ==========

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

The tile is 3.36 um wide (25.4 um\ :sup:`2`). The figures are taken with the input driven by a
cml_buf_x1 and the output loaded by four cml_buf_x1 inputs.

==================================================  ==========  ==========
figure                                              typ         slow
==================================================  ==========  ==========
DC output swing (mV)                                288.8       254.4
delay, slower edge (ps)                             49.1        66.5
toggle rate, two thirds of the swing (GHz)          3.67        2.76
tail and supply current (uA)                        64.6        44.1
==================================================  ==========  ==========

A second simulation in ``tests/test_hand_check.py`` compares these figures at typ with a hand
calculation from the extracted netlist. R_L is the load's drop at the tail current over that
current, 5.39 kohm at 64.6 uA. C_L is 12.7 fF, the sum of the wiring on every piece of Y and of the
fanout's inputs, the drain junctions and gate capacitances of the buffer's own devices at the
output crossing, and the gate capacitances of the four fanout inputs, each capacitor weighted by
how far its other net moves against Y, so that the gate-drain capacitances of the pairs count about
twice. I_B R_L is 1.21 times the measured swing, 0.69 R_L C_L is 0.96 times the measured delay,
and 1 / (4 R_L C_L atanh(2/3)) is 1.23 times the measured toggle rate, all within the test's bounds
of 0.6 to 1.6. The falling output settles onto its low level through the load's incremental
resistance there, 11.1 kohm, which the single-pole model leaves out.

Twenty mismatch samples of the schematic at the slow corner spread the swing with a standard
deviation of 41 mV, from 162 to 323 mV, which signoff/pending lists until a row with samples is
locked.
