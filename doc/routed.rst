The routed block
================

c2c_block places and routes cml2cmos among kit cells with OpenROAD-flow-scripts on its
ihp-sg13g2 platform. It converts four MCML pairs to CMOS and registers the results in kit
flip-flops, and it stands in for div10_top until div10 exists. Its routed GDS is signed off by
the routed check, which runs DRC and LVS on it. The design is in ``flow/c2c_block``.

Ports
-----

===================  =========  =====  ==================================================
port                 direction  level  function
===================  =========  =====  ==================================================
Ak                   input      MCML   true side of pair k, into ``converterk``
Ak_N                 input      MCML   complement side of pair k
CLK                  input      CMOS   clock of the four flip-flops
RESET_N              input      CMOS   asynchronous clear of the flip-flops, active low
Qk                   output     CMOS   pair k, registered on the rising edge of CLK by ``registerk``
===================  =========  =====  ==================================================

The index k runs from 0 to 3. The constraints give a 2.0 ns clock on CLK, with input and
output delays of 20% of the period. With the converter's typ Liberty the routed block meets them
with 1.20 ns of setup slack and no hold violation, by the flow's own timing report.

Cells
-----

Each pair drives one cml2cmos, whose output Y drives the D input of one sg13g2_dfrbp_1. Both are
instantiated by name in the Verilog, and synthesis keeps them as they are. cml2cmos is a row
cell on CoreSite like a kit cell, and the flow reads it from its three views:

============  ====================================  ================================
view          file                                  flow variable
============  ====================================  ================================
LEF           ``views/lef/cml2cmos.lef``            ADDITIONAL_LEFS
Liberty, typ  ``views/lib/cml2cmos_typ.lib``        ADDITIONAL_LIBS, ADDITIONAL_TYP_LIBS
GDS           ``build/gds/cml2cmos.gds``            ADDITIONAL_GDS
============  ====================================  ================================

The platform takes a Liberty into timing only from its corner lists, so the converter's Liberty
is given as ADDITIONAL_TYP_LIBS as well. cml2cmos is also listed in DONT_USE_CELLS, so that
neither synthesis nor the resizer can use it as a buffer.

The final netlist contains the following cells.

===============  =====  =====================================================
cell             count  use
===============  =====  =====================================================
cml2cmos         4      converters
sg13g2_dfrbp_1   4      registers
sg13g2_buf_1     5      port buffers, one on RESET_N and one on each output
sg13g2_buf_2     3      clock tree
sg13g2_decap_8   207    decoupling fill
sg13g2_decap_4   9      decoupling fill
sg13g2_fill_2    18     fill
sg13g2_fill_1    10     fill
===============  =====  =====================================================

MCML inputs
-----------

The levels of A0 to A3_N are MCML levels, so nothing but their ports may drive them. Before
global placement the flow buffers every port that is not a clock, and the resizer may later
buffer or split any long net. ``mcml_inputs.tcl`` runs at the start of the floorplan and marks
every net on a cml2cmos input as dont-touch, which both respect. In the final database each of
these nets joins its port to the converter's pin and nothing else. Without the script the flow
inserts nine input buffers, eight of them on the MCML inputs. The flow inserts no antenna diodes
in this block, so none sits on these nets either.

Floorplan
---------

==============  ==========================================================
item            value
==============  ==========================================================
die             93.12 by 94.50 um
core            56.64 by 56.70 um at (18.24, 18.90), 118 sites by 15 rows
power grid      the platform's, with its TopMetal1 and TopMetal2 ring and straps
density         0.50 in global placement
==============  ==========================================================

The core is close to the smallest on which the platform's power grid places its TopMetal
straps, whose pitch is 75.6 um. A 48 um core is refused by the grid generator.

Building
--------

``make routed`` runs the flow in ``build/flow``, and ``make`` runs it too. Every run starts from
an empty work folder, with four cores (``FLOW_CORES``), and prints its wall and CPU time. The
flow's log is ``build/flow/flow.log``. The results are

- ``build/flow/results/ihp-sg13g2/c2c_block/base/6_final.odb``
- ``build/flow/results/ihp-sg13g2/c2c_block/base/6_final.gds``

and the routed check reads both. A run takes about 90 s of wall time and 130 s of CPU time.
The flow's own DRC and LVS targets are not used. The check is run alone with::

   signoff run signoff/cml.toml --only routed

It confirms that the block uses cml2cmos as now drawn, runs the kit's KLayout DRC deck on the
routed GDS, and matches the layout that Magic extracts from that GDS against a netlist written
from the routed database, with netgen. It does not check the block's timing, antennas or
density.
