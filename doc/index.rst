slicecount
==========

slicecount is an MCML cell library for IHP SG13G2 and a decade counter, div10, tiled from its
cells. This manual gives the slice template, the cells, their data sheet and characterisation, the
headroom of the latch stack, the routed block and the review of the design.

.. toctree::
   :maxdepth: 1

   slice
   cells
   datasheet
   characterisation
   headroom
   routed
   design_review
