Core blocks
===========

``tcam8x16`` is the core block of glomatch, an 8-word by 16-bit NOR TCAM whose match lines are sensed by active-feedback current-race sense amplifiers. ``tcam8x16_cr`` is the same tiling with the conventional CR-MLSA, built beside it as the energy reference. Each block is one Magic cell, tiled by the ``glomatch`` package from the bias bank, the MLSA column and the TCAM array, and filled to the kit's densities as a finished tile. This guide gives the floorplan, the pins, how you operate the block, and the figures of its sign-off run. The guides of the array, the MLSA column and the bias bank describe the parts.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Block
     - Width by height (um)
     - Area in sign-off (um2)
   * - ``tcam8x16``
     - 111.16 by 83.21
     - 9256.3
   * - ``tcam8x16_cr``
     - 109.96 by 82.11
     - 9035.4

The columns, from left to right, are the bias bank, the MLSA column and the TCAM array. The rows, from bottom to top, are the foot, words 0 to 7 and the dummy word 8. Every word row is 7.77 um high, the height of the TCAM cell, and word w begins at 9.49 + 7.77 w um.

.. list-table:: Parts of ``tcam8x16`` (x in um from the block's origin)
   :header-rows: 1

   * - Part
     - Cell
     - x
     - Rows
   * - bias bank
     - ``bias_bank`` (``bias_bank_cr``)
     - 0 to 46.00 (44.80)
     - foot to the top edge
   * - MLSA column
     - ``mlsa_af`` (``mlsa_cr``), one a word
     - 46.00 to 62.40
     - words 0 to 8
   * - source shut-off latch
     - ``srcoff_latch``, flipped upside down
     - 46.50 to 57.65
     - foot
   * - TCAM array
     - ``tcam_array``
     - 62.40 to 111.16
     - foot (search-line drivers) and words 0 to 8

The bias bank is 3.8 um taller than the rows (2.7 um in the reference block), and the band above the MLSA column and the array carries the VSS strap and the pins of the top edge.

``glomatch::block::active NAME -dir FOLDER`` and ``glomatch::block::conventional NAME -dir FOLDER`` draw the blocks from the parts' cells in FOLDER, which must be drawn first. ``glomatch::block::fill NAME -dir FOLDER -gds GDS_FOLDER`` then adds the fill. ``make`` runs both from ``layout/tcam8x16.tcl`` and ``layout/tcam8x16_cr.tcl``. The schematics ``cells/tcam8x16.spice`` and ``cells/tcam8x16_cr.spice`` instantiate the parts' own schematics, and LVS compares the flattened layout with them.

Wiring inside the block
-----------------------

The tiling abuts the parts and draws only the wires between them.

- Each word's MB drain and source meet the MLSA's SP (MLS in the reference) and XB stubs on Metal3 at the bank's right edge, by abutment.
- Each match line is bridged in Metal1 from the MLSA's right edge to the first TCAM cell.
- Each word's VDDML runs on Metal3 across the bank to the block's left edge, in a lane that the bank keeps free. Each word's MLSO rises to Metal5 1 um inside the MLSA column and runs across the bank to the left edge above its Metal3 lane.
- The dummy word's MLSO is MLOFF. It rises to Metal5 at the MLSA column's empty MLOFF track and runs down the column to the foot, where a Metal4 jog takes it to the latch, whose MLOFF stub is the pin.
- In the foot, the bank's VBIAS, VFB and VRES and the latch's MLOFF, VDDSA, RST, SWOFF and EN stubs reach the column's Metal2 tracks through Metal3 risers and Metal4 jogs over the latch. The latch is flipped so that its VSS rail and tap meet those of word 0's MLSA.
- Metal4 straps join the bank's VDDSA straps to the column's VDDSA track in every word row above the bank's foot.
- Metal1 jumpers join the column's VSS rails to the bank's guard ring at every row boundary. A Metal3 bus in the top band joins the column's VSS track and every array column's VSS track.
- Metal3 plates over the bank's decoupling, one in each row between the MLSO and VDDML lanes, are tied to VSS at the ring.

Fill
----

The block is a finished tile. ``glomatch::block::fill`` flattens a copy of the block, runs Magic's ``patternfill`` output style of the kit over it and writes the fill as its own GDS file, which the cell ``tcam8x16_fill`` stands for in the block. The block's GDS therefore carries the fill unchanged, while extraction sees none of it. The widened Metal1 strips of the bank's decoupling rows and the VSS plates bring Metal1 and Metal3 to the kit's global density of 35 %, and the reference bank carries the active bank's whole decoupling area on VBIAS, which brings its diffusion to 35 %.

Extraction leaves the fill out, so the extracted netlists carry no capacitance to it.

The MLSA's output inverter is small, with a PMOS of 0.3 um, so the block keeps its outputs' wires light. MLSO and MLOFF run on Metal5, which holds nothing else over the bank and the column. On Metal3 across the bank and on a Metal2 track down the column, MLOFF rose in 1.07 ns (10 to 90 %) at ss, 1.08 V, 0 C, and the dummy word trailed the slowest matching word by 570 ps, which took the current ratio to 0.92. On Metal5 the dummy trails by 247 ps and the ratio reads 0.737 at that point, and MLSO's wiring falls from 7.9 fF to 5.5 fF, which takes 46 ps off t_ml0 there. These figures come from single runs of the search bench at that point during the layout work.

Pins
----

The ports follow the order of the schematic. Positions are in um from the block's origin.

.. list-table:: Pins of ``tcam8x16``
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Function
   * - VDD
     - supply
     - Metal2, top edge, x 106.86 to 107.26
     - storage cells and search-line drivers
   * - VDDSA
     - supply
     - Metal2, top edge, x 52.36 to 52.56
     - MLSA logic, feedback loads, latch and bank masters
   * - VDDML0 to VDDML8
     - supply
     - Metal3, left edge, y 14.36 + 7.77 w
     - match-line sources of word w (8 is the dummy word)
   * - VSS
     - ground
     - Metal3, right edge, y 80.20 to 80.80
     - all
   * - IBIAS, IFB
     - analog in
     - Metal3, left edge, y 5.90 and 6.40
     - reference currents, drawn out of the block
   * - PD
     - in
     - Metal3, left edge, y 6.90
     - power down of the bank
   * - EN
     - in
     - Metal2, bottom edge, x 49.41 to 49.61
     - search enable, low resets ML and SP
   * - SLEN
     - in
     - Metal2, bottom edge, x 107.46 to 107.66
     - search-line enable, low resets all search lines
   * - KEY0 to KEY15
     - in
     - Metal2, bottom edge, x 62.60 + 2.76 c
     - search key
   * - WL0_0 to WL0_7, WL1_0 to WL1_7
     - in
     - Metal1, right edge, y 11.85 + 7.77 w and 14.74 + 7.77 w
     - word lines of the D0 and D1 storage cells
   * - BL0 to BL15, BLB0 to BLB15
     - inout
     - Metal2, top edge, x 62.57 + 2.76 c and 64.79 + 2.76 c
     - bit lines
   * - MLSO0 to MLSO7
     - out
     - Metal5, left edge, y 12.89 + 7.77 w
     - match outputs, high on match
   * - MLOFF
     - out
     - Metal2, bottom edge, x 46.86 to 47.06
     - dummy word's output, marks the end of sensing

Each pin is as wide as its wire and reaches 0.5 um in from its edge, 0.3 um for IBIAS, IFB and PD. ``tcam8x16_cr`` has the same pins without IFB and with PD at y 6.40. Its bank is 1.2 um narrower, so every pin right of the bank lies 1.2 um further left, and its pins of the top edge lie 1.1 um lower. The separate VDDML pins let a testbench measure each word's source current. In a chip you join them at the level above.

The top cell also labels these nets, so that testbenches can probe them as ``v(xdut.NET)`` on the extracted netlist: ML0 to ML8, MLS0 to MLS8, SP0 to SP8 (active block only), FB0 to FB8, SRCOFF, SWOFF, RST, VBIAS, VFB and VRES (the last two in the active block only).

Operation
---------

A bias generator draws 5 uA out of IBIAS and 15 uA out of IFB. With PD low, the bank holds VBIAS, VFB and VRES, and each word's MB sources 20 uA while its switches are closed. A search then runs as follows.

1. Apply KEY and raise SLEN, with EN low. The resets hold every ML and SP at VSS.
2. Raise EN. Every word's sources switch on and the lines charge. A matching line rises, its MLSA feeds it I_FB and its MLSO rises.
3. The dummy word decides last and raises MLOFF. The latch then raises SRCOFF and shuts the sources of all nine words, and each word's keeper holds its MLSO.
4. Sample MLSO0 to MLSO7 after MLOFF, then lower EN and SLEN. MLSO falls and the lines reset.

Keep to the operating rules of the MLSA column and the bias bank. EN stays low while PD is high and for at least 0.5 ns between searches, and the first search after PD falls waits at least 2176 cycles of a 1 ns clock.

Results
-------

The figures in this section come from the run recorded in the report Core block sign-off run, unless a row names another run.
