Cell template
=============

Every ebterm cell is drawn on one template, so that row cells sit in the kit's rows and blocks abut each other and the rows.
The template is coded in ``ebterm/layout/template.py``, and the site LEF ``lef/ebterm_site.lef`` is written from it by ``python -m ebterm.layout.lef site``.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - ``ebSite``, 0.48 um by 7.56 um, CLASS CORE
   * - height
     - 18 tracks of 0.42 um, twice the kit's CoreSite
   * - rails
     - Metal1, 0.44 um wide, VSS at y = 0 and y = 7.56 um, VDD at y = 3.78 um
   * - rail current
     - at most 0.44 mA a rail (1 mA per um of Metal1, 0.4 mA per Via1 cut)
   * - block supply
     - a block that draws more than its rails can carry also has VDD and VSS pins on Metal5
   * - wells
     - one NWell band from y = 1.75 um to y = 5.81 um, centred on the VDD rail; PMOS in the middle, NMOS at top and bottom
   * - guard rings
     - ptap1 ring around each NMOS group tied to VSS, ntap1 ring around each PMOS group tied to VDD
   * - bias track
     - Metal3 at y = 1.68 um, kept free for IBIAS pins in every cell
   * - width
     - a multiple of 0.48 um
   * - block pins
     - Metal2 centred on x = k x 0.48 um, or Metal3 centred on y = k x 0.42 um

The height and rail pattern equal two of the kit's rows, one of them flipped.
A row cell is therefore a double-height cell that OpenROAD can place in the kit's rows with ``-additional_sites ebSite``.
Because ebSite rows alternate R0 and MX, every row cell must be correct in both orientations, which the VSS, VDD, VSS rail pattern allows.
Blocks are one or more template heights tall and keep the same rails at their left and right edges.

Rail current
------------

A 0.44 um Metal1 rail carries at most 0.44 mA.
That is less than a transmitter draws, so the transmitters and any other block above the limit must bring VDD and VSS up to Metal5 as well.
``template.check_rail_current(current_ma, rail_width, via1_cuts)`` raises when a rail end or the Via1 cuts feeding it carry more than the kit allows, and every cell generator that draws supply current must call it with the largest current one rail end carries.

Drawing a cell
--------------

A cell is a Python script in ``cells/CELL/CELL.py`` that runs in KLayout as ``klayout -zz -r cells/CELL/CELL.py -rd out=build/gds/CELL.gds``.
``KLAYOUT_PATH`` must hold the kit's ``libs.tech/klayout`` folder so that the SG13_dev PCells are found, and the Makefile sets it for you.

1. Make the layout with ``template.new_layout()``, which sets the database unit to 1 nm and the technology to sg13g2.
2. Place the kit's PCells (``layout.create_cell("rppd", "SG13_dev", {...})``, with sizes as strings such as ``"2u"``) and flatten them into the top cell.
   Drop the PCell's own pin shapes, because only the cell's ports may carry shapes on a pin layer.
3. Call ``template.draw_frame(cell, width)``, which draws the boundary (prBoundary), the labelled rails and the ptap strips under the VSS rails.
   Cells with PMOS also call ``template.draw_nwell_bands``.
4. Draw the guard rings with ``template.draw_ptap_ring`` around each NMOS group and ``template.draw_ntap_ring`` around each PMOS group.
   Where a rail crosses the ring, give its band in ``gaps`` so that the ring keeps its Activ but leaves out contacts and Metal1 there.
   The ntap ring is Activ without pSD and must lie at least 0.24 um inside the NWell band.
5. Draw every port with ``template.add_pin`` on Metal2 or Metal3 and check its place with ``template.check_pin``.
   Leave the Metal3 track at y = 1.68 um free unless the pin is IBIAS.
6. Write the SPICE schematic yourself in ``cells/CELL/CELL.spice``, and never generate it from the layout.
   Every MOS finger must be at most 10 um wide (set ``ng``), because the kit's PSP models go wrong above that width without a warning; ``python -m ebterm.schematic`` checks it.
7. Add the cell to ``CELLS`` in the Makefile and to ``signoff/ebterm.toml``, run ``make``, and copy ``build/lef/cells/CELL.lef`` to ``cells/CELL/CELL.lef``.

The LEF abstract is written from the GDS by ``python -m ebterm.layout.lef cell``.
Pins come from the pin-purpose shapes under each label, and all other Metal1 to Metal5 becomes OBS.
A block's Metal5 supply straps are written as VDD and VSS pins, so that a grid above can land on them.
A label with no pin shape under it, a pin shape with no label, and a boundary off the site grid are errors.

Row cells
---------

A row cell such as eb_predrv is one template height tall and holds two of the kit's rows, the upper one drawn as the mirror image of the lower one about the VDD rail.
Call ``template.draw_frame(cell, width, rail_taps=False)`` and then ``template.draw_row_taps(cell, width)``, which draws the ptap strips under both VSS rails and an ntap strip under the VDD rail with their contacts on the site grid (x = 0.24 um + k x 0.48 um).
The contacts of abutted and flipped neighbours then land on the same places, which the abutment check needs.
The ntap strip stops 0.24 um short of each side, because the NWell band ends there.

Tie the two VSS rails together inside the cell on Metal2, with the vias on Metal1 tabs at least 0.25 um inside the top and bottom edges to avoid the vias of the row above and below.
Without the tie the upper row reaches VSS only through the substrate, which the extracted netlist gives as about 47 kohm.
Generate the LEF with ``--class CORE --site ebSite``, which the Makefile does for every cell in ``ROW_CELLS``.

Blocks without PMOS
-------------------

A block with no PMOS, such as eb_rterm_s, leaves out the NWell band.
Its VDD rail still runs across the whole width so that the rails of its neighbours meet, and its guard ring keeps Activ under the VDD rail with no contacts there.

Blocks with wide devices
------------------------

A block whose fingers are longer than a template row is tall, such as eb_tx_x1 with its 10 um fingers, cannot keep a Metal1 rail across its whole width on every rail line.
It keeps the rails as 1.3 um stubs at its left and right edges on every rail line, where they meet the rails of its neighbours, and full rails on its bottom and top edges.
Its PMOS rows then share one NWell region instead of a band on each VDD rail.
Such a block must bring VDD and VSS up to Metal5 straps, one on each rail line, joined on Metal4, because the stubs carry no current across it.
The helpers for these blocks (MOS rows from the kit PCells, gate bars, tap rings with strips between rows, via stacks to Metal5 and ``block_frame``) are in ``ebterm/layout/devices.py``.
