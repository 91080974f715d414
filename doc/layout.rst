Drawn core
==========

The drawn core is made by one klayout.db script, layout/draw_core.py, which
draws each cell with the device code of layout/devices.py and writes
build/gds/CELL.gds (``make layout``). No shape is drawn by hand and no GDS is
committed. col_tg is drawn complete. Of the comparator's six leaves, cmp_bias
and cmp_sr are drawn; the comparator cell, which places the six and routes
between them, is not drawn yet. doc/core.png is made by the same script
(``make picture``).

.. image:: core.png

col_tg tile
-----------

The tile is 4.6 um wide, the column pitch of the 4.6 x 5.6 um probe cell that
snm_core's wire loads assume, and 22.1 um tall. Tiles abut side by side: the
vss and vdd rails on met1 and the global buses gf, gq and gqb on met3 cross
each tile from edge to edge, so eight tiles at the pitch join without wiring.
The control lines come in at the bottom edge (the pad side) and the column
buses leave at the top edge (the array side).

From the bottom up the tile holds the two rails, the two inverters that drive
the force TG, the force TG, the two inverters of the sense TGs, and the q and qb
sense TGs. The nfets stand on the left half with a substrate tap strip along
the left edge, and the pfets on the right half in one well, with its tap strip
along the right edge. Each TG device is one finger of 4.2 um with its gate
along the tile's height, so the extracted TGs have the schematic's widths,
junction areas and device count. The drivers' devices are two fingers each.

The q and qb TGs are drawn alike. Their column buses run on met2 at 0.425 um
either side of the TG gap, both from the q TG's column bridge to the top edge,
so the two have the same length.

.. list-table:: Ports of col_tg
   :header-rows: 1

   * - port
     - layer
     - place
   * - cfrc
     - met2
     - bottom edge, x = 1.95 um
   * - csns
     - met2
     - bottom edge, x = 0.2 um
   * - gf, gq, gqb
     - met3
     - across the tile, 0.6 um wide, 1 um above the bottom of each TG
   * - fbus
     - met2
     - top edge, x = 3.75 um
   * - qbus
     - met2
     - top edge, x = 1.54 um
   * - qbbus
     - met2
     - top edge, x = 2.39 um
   * - vss
     - met1
     - rail from y = 0 to 0.48 um
   * - vdd
     - met1
     - rail from y = 0.64 to 1.12 um

The table below gives the wiring capacitance that Magic extracts on each bus
within one tile (capacitance only, from ``signoff run signoff/col_tg.toml``).
About 1.6 to 1.8 fF of each is the coupling between a TG's two sides. In the
macro each global bus crosses eight tiles. snm_core still carries its
estimated 16 fF on each global bus and 10 fF on each column bus, and those
come out when col_tg's layout is simulated in the macro.

.. list-table:: Extracted bus wiring in one tile
   :header-rows: 1

   * - net
     - total, fF
     - to vdd and vss, fF
   * - gf
     - 2.56
     - 0.50
   * - gq
     - 2.74
     - 0.40
   * - gqb
     - 2.95
     - 0.49
   * - fbus
     - 4.91
     - 1.65
   * - qbus
     - 4.41
     - 1.02
   * - qbbus
     - 4.06
     - 1.02

Leaves of the comparator
------------------------

cmp_bias is 11.0 x 23.9 um. Its 145 um res_high_po_0p35 is eight straight
pieces of 18.125 um in series, joined head to head in li, because Magic
measures a straight piece exactly (it reports l as the length of the resistor
marker). Each piece is simulated as one kit resistor with its own end
resistance (rcon, 590 Ohm in the model), so by the model's parameters the
extracted resistor is 4.1 kOhm, or 2.6 %, above the schematic's single device. The diode, tail and
decap (two fingers of 4 x 8 um) stand beside it, their gates on one strapped
poly spine.

cmp_sr is 4.3 x 9.7 um: the latch's two output inverters, the two NORs and the
output buffer, each a stack of gates drawn by ``gate_stack``.

The leaves' schematics in spice/ still hold their estimated wire loads. Those
are ideal capacitors, which LVS refuses, so ``make layout-check`` holds each
leaf to its schematic without them.

Device code
-----------

Coordinates are integer nanometres. A Canvas collects shapes by layer and
diffusion by type; ``finish`` makes the implants and wells from the diffusion
and writes the merged shapes. A View draws into a canvas through a
transformation, so a half can be mirrored or a device turned.

.. list-table::
   :header-rows: 1

   * - function
     - draws
   * - ``mos``
     - nfet or pfet of any width, length and finger count, gates along x,
       each source and drain with its own height and a contact row in li
   * - ``mos_along_y``
     - the same with its gates along y
   * - ``gate_stack``
     - a stack of logic gates: nfets left, pfets right, pads in the gap
   * - ``poly_contact``
     - gate pad with contact, nitride cut, li and optionally met1
   * - ``tap``
     - substrate or well tap with contacts and li
   * - ``res_high_po``
     - one straight res_high_po piece of any length, with its two heads
   * - ``mim``
     - cap_mim_m3_1: capm on met3, via3 to a met4 top plate
   * - ``via``, ``via_array``
     - stacked cuts between any two of li, met1 to met4, with legal pads
   * - ``contact_row``, ``metal_strip``
     - li strip with mcons and met1

A MIM's top plate is the met4 over its capm, and its bottom plate the met3
0.14 um around it. For a 6.92 um MIM Magic extracts 4.3 fF of wiring between
the two plates beside the device, and 0.14 fF for a 1 um one (check cell
mim_pair). Other met3 must keep 1.34 um from a capm in Magic's rules, against
0.5 um in the KLayout deck.

Checks
------

signoff/col_tg.toml lists col_tg alone and runs the whole-macro drop bench on
its extraction, with the other blocks' schematics included by the bench. Its
layout fault, tests/faults/col_tg_sense_buses_swapped.patch, joins the q TG
to qbbus and the qb TG to qbus, and lvs catches it.

``make layout-check`` draws check cells into build/fixtures and runs drc, lvs
and pex on them with cmp_bias and cmp_sr in a scratch configuration: mim_pair
(a 6.92 um and a 1 um MIM) and col_tg_row (eight tiles, labelled only on the
first tile's rails and global buses, so that LVS shows the abutment joining
them).

A cell that places other cells, as the comparator will, is compared with a
schematic that instantiates them. signoff finds the leaves' subcircuits when
the cell's ``schematic`` key lists the leaves' files beside its own, as
signoff/sense_amp.toml does. With the parent's file alone it finds none.
