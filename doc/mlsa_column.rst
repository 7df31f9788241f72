MLSA column
===========

The MLSA column of the core block stands between the bias bank and the TCAM array. It holds one match-line sense amplifier per word, words 0 to 7 and the dummy word on top, each at the array's row pitch, and the source shut-off latch at its foot in the row of the search-line drivers. This guide describes the three cells that the column is built from and how they abut. The MLSA design study gives their circuits and sizes, except for the MLSA's output inverter, which is larger here.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Width by height (um)
     - Area in sign-off (um2)
   * - ``mlsa_af``
     - ``glomatch::mlsa::active NAME -dir FOLDER``
     - 16.4 by 7.77
     - 128.65
   * - ``mlsa_cr``
     - ``glomatch::mlsa::conventional NAME -dir FOLDER``
     - 16.4 by 7.77
     - 128.65
   * - ``srcoff_latch``
     - ``glomatch::srcoff_latch NAME -dir FOLDER``
     - 13.19 by 9.49
     - 125.17

Each generator runs inside Magic with the kit's technology loaded, as the other generators of the library do, and ``make`` draws all three from ``layout/mlsa_af.tcl``, ``layout/mlsa_cr.tcl`` and ``layout/srcoff_latch.tcl``. Their schematics are ``cells/mlsa_af.spice``, ``cells/mlsa_cr.spice`` and ``cells/srcoff_latch.spice``. ``signoff run signoff/tcam.toml`` checks each in DRC, LVS and extraction. The area is sign-off's figure, which counts the substrate-tap implant that reaches 0.03 um past the MLSA cells' edges.

The MLSA cells record their pitch as the property ``glomatch_pitch``. The sizes of the MLSA's devices live in one table, ``glomatch::mlsa::devices``, with each device's type, total width, length and fingers. M2 has room for eight fingers of up to 1 um, MF for ten of up to 0.5 um in an even count, and MSF and SF together for about 1.2 um more row in fingers of up to 1 um. A table beyond that room stops the generator with a message that names the device.

The output inverter has a PMOS of 0.74 um and an NMOS of 1.5 um, each in two fingers, so that it drives MLSO or MLOFF and one standard-cell input quickly at ss and 1.08 V. The sense-supply well's tap sits above M3's gate, under the VDDSA track, which leaves room for IP's second finger beside the logic.

Tiling the column
-----------------

Every word row places the same MLSA cell unflipped, with its origin at the row's bottom-left corner. VSS runs on Metal1 with substrate taps along both the bottom and the top edge, so neighbouring rows share it. ML leaves on Metal1 at the right edge, at the height of the array's match line, and the block bridges it to the first TCAM cell, whose match line stops 0.1 um inside that cell. The nets that all words share run on Metal2 across the full height, so that abutment joins them. The nets of one word leave on Metal3 at the left edge towards the bank.

.. list-table:: Ports of ``mlsa_af`` and ``mlsa_cr`` (um from the cell's origin)
   :header-rows: 1

   * - Net
     - Layer and place
     - Function
   * - ML
     - Metal1 at the right edge, y 3.805 to 3.965
     - match line
   * - VBIAS
     - Metal2 track, x 5.46 to 5.66
     - gate of the load M3 (and of MB in the bank)
   * - VFB
     - Metal2 track, x 5.92 to 6.12, empty in ``mlsa_cr``
     - gate of MF
   * - VDDSA
     - Metal2 track, x 6.36 to 6.56
     - supply of the sense logic and of MF's well
   * - VSS
     - Metal2 track, x 6.80 to 7.00, and the edge rails
     - ground
   * - RST
     - Metal2 track, x 7.24 to 7.44
     - resets of ML, MLS and SP
   * - SWOFF
     - Metal2 track, x 7.68 to 7.88
     - gates of the source switches
   * - VRES
     - Metal2 track, x 8.12 to 8.32, empty in ``mlsa_cr``
     - gate of M2
   * - MLOFF
     - Metal2 track, x 8.56 to 8.76, kept empty
     - left free for the block to run MLOFF down to the latch
   * - EN
     - Metal2 track, x 9.79 to 9.99
     - search enable
   * - SP (``mlsa_af``), MLS (``mlsa_cr``)
     - Metal3 at the left edge, y 1.155 to 1.355
     - drain of the word's MB in the bank
   * - MLSO
     - Metal3 at the left edge, y 3.40 to 3.60
     - match output
   * - VDDML
     - Metal3 at the left edge, y 4.87 to 5.07
     - the word's match-line supply
   * - XB
     - Metal3 at the left edge, y 6.90 to 7.10
     - source of the word's MB in the bank
   * - MLS, FB
     - labelled on metal inside the cell
     - probes of the search benches

The word's VDDML n-well comes to 0.21 um from the left edge, so the bank keeps n-wells of other nets about 1.6 um back from its right edge. Inside the column the VDDSA well of one row lies 1.80 um from the VDDML well of the next, the kit's minimum.

The latch sits under the column. Its ports all leave at its top edge on Metal2 stubs, and VSS and VDDSA also run as Metal1 rails along its bottom and top edges. Its n-well reaches its left, right and top edges, so the block leaves the n-well spacing to the search-line driver beside it.

When a search starts, the latch drives SWOFF low and lets RST fall two gates later, so the resets let go only after the sources are on. When MLOFF rises, the latch is set and RST rises one gate later, before SWOFF opens the switches, so that ML, MLS and SP of every word are grounded while the sources are still on and no word keeps sensing after the dummy word has decided. Its last driver is a NAND of RSTB and SRCOFFB, whose SRCOFFB input reaches it on Metal4 at 7.00 um, a height that the block's foot leaves free over the flipped latch.

.. list-table:: Top-edge stubs of ``srcoff_latch`` (um from the cell's origin)
   :header-rows: 1

   * - Net
     - x
   * - MLOFF
     - 0.36 to 0.56
   * - SRCOFF
     - 1.89 to 2.09
   * - EN
     - 2.91 to 3.11
   * - VSS
     - 3.96 to 4.16
   * - VDDSA
     - 5.49 to 5.69
   * - SWOFF
     - 7.44 to 7.82
   * - RST
     - 10.50 to 10.88

Operating rules
---------------

The column decides correctly only when its inputs keep to these rules. The search controller of the core block is to enforce them, and it is not written yet.

.. list-table::
   :header-rows: 1

   * - Rule
     - What breaks otherwise
   * - EN is low whenever PD is high.
     - PD pulls VBIAS to VDDSA, which turns off each word's load M3. With EN high, MP is off too, and FB of a mismatching word floats down until the word reads as a match (design review finding 20).
   * - The first search after PD falls waits until VBIAS, VFB and VRES have settled, at most 2182 cycles of a 1 ns clock over the grid and the corners (the bias bank guide, Results).
     - With VRES still low, M2 is off while MB conducts, and every word reads as a match with a normal MLOFF (finding 18).
   * - EN stays low for at least 0.5 ns between searches.
     - With a gap of 100 to 200 ps at ss, a search returns the previous result or none (finding 22).

Results
-------

The run of ``signoff run signoff/tcam.toml`` recorded in ``doc/reports/tcam_signoff.txt`` finds no DRC error in the three cells, matches each to its schematic in LVS and extracts each. The MLSA's stretch row ``mlsa_area`` reads 128.65 um2 against the specification's 30 um2, a miss that ``signoff/pending`` lists. RS is 12.5 um long and sets most of the width, and about 2 um of the width is kept free for M2.

The core blocks tile the column between the bias bank and the array (the core block guide). Their search rows, measured on the extracted blocks, are given there.
