The slice
=========

Every MCML cell is one tile of the slice template. Tiles abut left to right into a bit slice,
and bit slices stack vertically with every other one mirrored, so that neighbours share a rail.
All shapes of a tile lie inside its boundary, and every layer that must run on across an edge
(rails, implant bands, NWell, bias tracks) reaches the edge. The numbers below are drawn by
``crates/slicecount/src/slice.rs`` and are given nowhere else. Heights are measured from the
tile's lower (VSS) edge, in micrometres.

Outline and tracks
------------------

========================  =================================================================
item                      value
========================  =================================================================
tile height, bit pitch    7.56 (18 Metal1 tracks of 0.42)
tile width                a multiple of 0.48, the Metal2 pitch
VSS rail, Metal1          0 to 0.50 in the tile, so 1.00 wide where two tiles share it
VDD rail, Metal1          7.06 to 7.56 in the tile, 1.00 wide where shared
Metal2 signal tracks      vertical, 0.20 wide, centred at x = 0.24 + 0.48 k
Metal3 tracks             horizontal, 0.20 wide, centred at y = 0.21 + 0.42 k, k = 0 to 17
VRFN track                Metal3 track 2, centred at y = 1.05, full tile width
VRFP track                Metal3 track 15, centred at y = 6.51, full tile width
left to the block         the other Metal3 tracks, Metal4 and Metal5
========================  =================================================================

Signal pins are Metal2 shapes on the signal tracks, with a pin shape on datatype 2 and a label
on datatype 25. Pin labels VRFN and VRFP sit on their Metal3 tracks, VSS and VDD on the rails.

Wells, implants and ties
------------------------

========================  =================================================================
item                      value
========================  =================================================================
ptap1                     Activ 0.12 to 0.42, the tile's width less 0.30 at each end, under VSS
ntap1                     Activ 7.02 to 7.32, the tile's width less 0.30 at each end, under VDD
pSD over the ptap1        0 to 0.45, full width
NWell                     5.00 to 7.56, full width
pSD over the PMOS         5.00 to 6.99, full width
NMOS Activ                between 0.75 and 4.69
PMOS Activ                between 5.31 and 6.69
========================  =================================================================

Each tile draws exactly one ptap1 and one ntap1 of its own, so it is tied on its own and passes
LVS alone. A tile that places other tiles, as cml_bias places the eight cml_buf_x1 of its replica,
draws its ptap1 and ntap1 over the rest of its width only, and its rails, NWell, pSD bands and
bias tracks over the whole of it.
The heights follow from the SG13G2 Layout Rules: the ntap1 sits 0.24 below the NWell's upper
edge (NW.e), the PMOS pSD stops 0.03 short of the ntap1 (pSD.d1) and 0.30 past the PMOS gate
(pSD.i), NMOS gates keep 0.30 from pSD (pSD.j), and NMOS Activ keeps 0.31 from the NWell
(NW.d). Gate bars of NMOS strips lie above their Activ, those of PMOS strips below it, so that
sources on the supply run straight to their rail.

Abutment
--------

Tiles abut left to right. Bit slices stack with every other one mirrored, so a tile's upper edge
meets the upper edge of a mirrored tile and its lower edge the lower edge of another. The rails,
the NWell, both pSD bands and the VRFN and VRFP tracks span the tile's width and run across its
left and right edges on purpose. The VSS rail and the pSD over the ptap1 also run across the
lower edge, and the VDD rail and the NWell across the upper edge.

Every other shape keeps half its layer's spacing from each edge that it does not run across, so
that two tiles meet with the whole spacing between them. The clearance is the same at all four
edges.

========  =========  ======
layer     clearance  rule
========  =========  ======
NWell     0.31       NW.b
Activ     0.105      Act.b
GatPoly   0.09       Gat.b
pSD       0.155      pSD.b
EXTBlock  0.155      EXTB.b
SalBlock  0.21       Sal.b
Cont      0.09       Cnt.b
Metal1    0.09       M1.b
Via1      0.11       V1.b
Metal2    0.105      Mn.b
Via2      0.11       Vn.b
Metal3    0.105      Mn.b
========  =========  ======

PolyRes lies inside its GatPoly and a pin shape on its metal, so each keeps that layer's
clearance. Apart from the prBoundary, tiles draw no other layer. P+ Activ in the NWell keeps 0.31
(NW.c) from the left, right and upper edges, because a lone tile's NWell ends there. A cargo test
draws every cell and holds each of its shapes, those of the tiles it places included, to these
clearances; pieces of one layer and height that meet end to end across the tile run across its
edges as one band does.

Rail current
------------

The SG13G2 Process Specification, section 2.15, allows 1 mA per micrometre of Metal1 wider than
0.36 um, 0.36 mA on narrower lines, 0.4 mA per Via1 and 0.3 mA per contact, each for 11 years at
105 C. The library takes 105 C as its lifetime temperature, so these limits apply as given, and
the slow corner's 125 C bounds timing alone. A shared rail (1.00 um) therefore carries at most
1.00 mA, and an outer rail of a column (0.50 um) at most 0.50 mA. With the unit tail current of
80 uA at typ, a shared rail segment between two Metal4 supply straps may serve 12 unit tails of
the two rows together.

The rail check in ``crates/slicecount/src/rails.rs`` sums the constant tail currents of every
tile between two straps on each segment, both rows of a shared rail included, and fails past the
limit. It counts each tile whole on its segment, which bounds the share each strap delivers from
above. Its tests hold a case at the limit and one 0.1 uA past it.
