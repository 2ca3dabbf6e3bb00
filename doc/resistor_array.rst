Resistor array
==============

The resistor array is a string of equal sky130_fd_pr__res_xhigh_po_0p35 strips in series, cut into
binary-weighted segments. Segment i holds ``strips * 2^i`` strips, segment 0 sits at the bottom of
the string, and each segment has an nfet_01v8 bypass switch with its drain and source on the two
ends of the segment. A high gate shorts its segment, so the block drives each gate with the
complement of its fine bit. The generator is ``ResistorArray`` in camref/cells/resistor_array.py,
and its netlist comes from camref/templates/resistor_array.spice.j2.

Every strip is one instance of the kit device, so LVS sees the series string exactly as drawn. The
strip length is the model's ``l``. Magic extracts ``l`` as the drawn body plus 0.16 um, so we draw
the body 0.16 um shorter, as the kit's own PCell does. The smallest length we accept is 0.51 um,
because at the PCell's minimum of 0.5 um the 0.34 um body fails Magic's P+ poly.1a width rule.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Segments
   * - res_array_b8_u1_l13p81_nfet_w0p42_l0p15_f1
     - fine string, N_F = 8
     - 1 to 128 strips, 255 in all, with 0.42 / 0.15 switches
   * - res_array_b3_u1_l13p81_nfet_w0p42_l0p15_f1
     - 3-bit study configuration
     - 1, 2 and 4 strips, with 0.42 / 0.15 switches
   * - res_array_b1_u34_l13p81
     - reference resistor R
     - one segment of 34 strips, no switch

Strip length, switch size, N_F and the reference strip count all come from camref/sizes.toml.
The name gives the bits, the strips per LSB (``u``), the strip length and the switch.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - top
     - top of the string
   * - bottom
     - bottom of the string, gen_vss in the generator
   * - g0 to g<bits-1>
     - switch gates, high bypasses the segment (switched arrays only)
   * - vss
     - P+ ring, substrate, switch bodies, dummies and resistor bodies

Layout
------

The strips stand side by side at a pitch of 0.83 um (0.48 um between strips, the kit's poly
resistor spacing). Each end is a 2.16 um xpc head with its slot contact, mcon and a metal1 pad, and
metal1 bridges join the strips end to end into a serpentine. A dummy strip is placed at each end of
the row, with both pads wired out to the ring.

Every segment node but the bottom one lands on a bridge along the top edge. When the LSB segment
holds an odd number of strips, this holds if the first strip starts at the bottom, and with an
even number, if it starts at the top. Metal1 risers take the nodes up to metal2 tracks, one per
node, and the switches stand in a row above the tracks, to the right of every riser except that of
the top node. The bottom node rises in metal2 over the first strip. The whole array sits inside one
P+ ring, kept 1 um from the poly.

Sign-off
--------

All three cells pass signoff's drc, lvs and pex (``signoff run signoff/camref.toml --only
drc,lvs,pex``). The 8-bit array is not slow. Its extraction and match with ``signoff extract``
took about 2 s, and the drc group for all fifteen library cells together took 7 to 8 s, and lvs
and pex about 3 s each. We also built these arrays, which are not in the catalogue, and all passed drc and lvs:
one bit with a switch, two bits of 2 strips per LSB, four bits of 3 strips per LSB at l = 0.51 um
with a two-finger switch, and three bits of 4 strips per LSB with a three-finger switch.
