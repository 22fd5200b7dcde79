slicecount
==========

slicecount is an MCML cell library for IHP SG13G2 and a decade counter, div10, tiled from its
cells. This manual gives the slice template, the cells, their data sheet and characterisation, the
headroom of the latch stack with the recorded attempts at the flip-flop's rate, the routed block
and the review of the design.

.. toctree::
   :maxdepth: 1

   slice
   cells
   datasheet
   characterisation
   headroom
   attempts/dff_toggle_1
   attempts/dff_toggle_2
   attempts/dff_toggle_3
   routed
   design_review
