glomatch TCAM array
===================

The TCAM array is the storage and search part of the core block ``tcam8x16``. It holds eight words of 16 ternary cells, a dummy word above them, and a row of search-line drivers below them. Every cell is drawn by the ``glomatch`` package from painted layers, and the array is tiled by a Tcl procedure that the core block reuses with its sense amplifiers and bias bank beside the array. This guide describes the cells, their pins and pitches, how you draw and tile them, and the figures of their sign-off run.

Design
------

The cell ``tcam_cell`` holds two 6T storage cells, D0 and D1, on one bit-line pair, each with its own word line, and the NOR compare stack of the ternary cell. A word is therefore written in two cycles.

.. list-table:: Stored values
   :header-rows: 1

   * - D0
     - D1
     - Stored value
     - Stack that discharges ML
   * - 1
     - 0
     - 1
     - SLB and D0, when the key is 0
   * - 0
     - 1
     - 0
     - SL and D1, when the key is 1
   * - 0
     - 0
     - X
     - none, the cell always matches

The storage devices are a 0.15 um pull-up, a 0.3 um pull-down and a 0.2 um access device, all 0.13 um long. Each compare stack is a 0.5 um search-line device on ML over a 0.8 um data device on VSS. The gate of the second inverter of each storage cell runs on in poly to become that cell's data device, so the storage node reaches the stack without a contact. The two search-line devices share one ML contact in the middle of a vertical stack, so each cell puts a single drain contact on its match line.

The cell is drawn in two mirrored halves. The lower half holds D0, its word line WL0 and the SLB stack, and the upper half holds D1, WL1 and the SL stack. The match line runs across the middle of the cell in Metal1, and the word lines run across it in Metal1 above and below. BL, SL, VSS, SLB and BLB run up the cell in Metal2, in that order from the left. A VDD rail with its n-well tap lies along the bottom and the top edge, and each half has its own substrate tap beside the stack. VSS is also strapped across the cell in Metal3.

``tcam_dummy`` has the same footprint and the same match-line load. Its word lines and both data gates are tied to VSS, so its storage cells can never be written and its match line never discharges.

``sl_driver`` drives one column's search lines, SL = KEY and SLEN and SLB = not KEY and SLEN, so SLEN low puts both lines at 0. It has three rows at the column pitch: the key inverter, the two NANDs with SLEN, and the two output inverters of 2 um PMOS and 1 um NMOS, each in two fingers. SL and SLB leave its top edge on the column's Metal2 tracks.

``tcam_array`` places 16 drivers in the bottom row, words 0 to 7 above them and the dummy word 8 on top. Column 0 is on the left, next to where the core block places its MLSA column. The tiling bridges the match line of each word between neighbouring cells in Metal1, joins every VDD rail to a Metal2 strap at the right edge, and places the dummy word's extra load there, a PMOS gate 2.4 um wide and 1 um long in two fingers on the far end of ML8 with its source, drain and well on VDD. The MLSA design study sized this load on the drawn array, so that the dummy word raises MLOFF after the slowest matching word over the corners and the mismatch samples.

Pins
----

.. list-table:: tcam_cell and tcam_dummy
   :header-rows: 1

   * - Pin
     - Layer
     - Function
   * - ML
     - Metal1, across
     - match line
   * - SL, SLB
     - Metal2, up
     - search lines
   * - BL, BLB
     - Metal2, up
     - bit lines
   * - WL0, WL1
     - Metal1, across
     - word lines of D0 and D1 (``tcam_cell`` only)
   * - VDD
     - Metal1, both edges
     - storage pull-ups and n-well
   * - VSS
     - Metal2, up, and Metal3, across
     - sources of the pull-downs and stacks, substrate

The two VDD rails of one cell meet only through the rows above and below and the array's strap, so ``signoff/tcam.toml`` declares VDD of both cells as joined by the level above.

.. list-table:: sl_driver
   :header-rows: 1

   * - Pin
     - Layer
     - Function
   * - KEY
     - Metal2, at the bottom edge
     - key bit of the column
   * - SLEN
     - Metal3, across
     - search-line enable, shared by the row
   * - SL, SLB
     - Metal2, at the top edge
     - search lines
   * - VDD, VSS
     - Metal1 rails
     - supplies

.. list-table:: tcam_array
   :header-rows: 1

   * - Pin
     - Layer and place
     - Function
   * - KEY0 to KEY15
     - Metal2, bottom edge
     - search key
   * - SLEN
     - Metal3, bottom row
     - search-line enable, low resets every search line
   * - ML0 to ML8
     - Metal1, left edge
     - match lines of words 0 to 7 and of the dummy word
   * - WL0_0 to WL0_7, WL1_0 to WL1_7
     - Metal1, left edge
     - word lines of the D0 and D1 cells of each word
   * - BL0 to BL15, BLB0 to BLB15
     - Metal2, top edge
     - bit lines
   * - VDD
     - Metal2 strap, right edge
     - supply
   * - VSS
     - Metal2, top of column 0
     - ground

The search lines SL0 to SL15 and SLB0 to SLB15 are labelled in the top cell but are not pins. The netlist ``cells/tcam_array.spice`` names its instances as the layout does: ``XD<column>`` for the drivers and ``XW<word>C<column>`` for the cells, with word 8 the dummy word, so a probe of a storage node reads, for example, ``v(xdut.xw3c5.d0)``. ``tools/array_netlist.tcl`` writes that netlist from the cell netlists' port lists.

Sizes
-----

.. list-table:: Pitches and areas
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ``tcam_cell``, ``tcam_dummy``
     - 2.76
     - 7.77
     - 21.45
   * - ``sl_driver``
     - 2.76
     - 9.49
     - 26.19
   * - ``tcam_array``
     - 48.76
     - 79.42
     - 3873

The widths and heights are the tiling pitches, which each cell records in its property ``glomatch_pitch``. The n-well reaches 0.24 um past the pitch on every side, so the areas that sign-off reports from the drawn extent are larger: 26.73 um2 for the cell, 31.62 um2 for the driver and 3902 um2 for the array. The array's width is 16 columns of 2.76 um and 4.6 um for the VDD strap and the dummy word's load. It holds 2529 transistors.

Drawing the cells
-----------------

Start Magic with the kit's start-up file, load the package and draw the cells into one folder before you tile them.

.. code-block:: tcl

   % lappend auto_path lib
   % package require glomatch
   % glomatch::tcam::cell tcam_cell -dir build/mag
   % glomatch::tcam::cell tcam_dummy -dir build/mag -dummy 1
   % glomatch::sl_driver sl_driver -dir build/mag
   % glomatch::tcam::array tcam_array -dir build/mag -words 8 -columns 16

``make`` runs the same calls through ``layout/*.tcl``. To place the array inside another cell, open that cell and call ``glomatch::tcam::tile PARENT -dir FOLDER -x X -y Y``. It places the drivers with their origin at X, Y, the words above them and the dummy word on top, bridges the match lines, and returns a dictionary with the array's ``width``, ``height``, ``pitch`` and the bottom edge of each word row in ``rows``. Your cell then adds its own rails, labels and columns. The match line of word ``w`` lies at 3.805 to 3.965 um above its row's bottom edge, and its word lines at 2.36 to 2.52 um (WL0) and 5.25 to 5.41 um (WL1), so an MLSA column placed at the array's left edge meets them at x = X. The tiling stops with an error when the cells' pitches differ or when a cell records none.

Sign-off
--------

``signoff run signoff/tcam.toml`` checks DRC, LVS and extraction of the four cells and runs the project's own benches on their extracted netlists. The same configuration checks the MLSA cells and the bias banks, and lists the two blocks with the layouts that they will have, so the blocks' checks stay open in ``signoff/pending`` until they are drawn. Every figure below comes from the whole run recorded in ``doc/reports/tcam_signoff.txt``.

.. list-table:: Layout checks
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Wiring capacitance
   * - ``tcam_cell``
     - clean
     - 16 devices and 9 ports match
     - 10.93 fF
   * - ``tcam_dummy``
     - clean
     - 16 devices and 7 ports match
     - 9.51 fF
   * - ``sl_driver``
     - clean
     - 14 devices and 6 ports match
     - 8.41 fF
   * - ``tcam_array``
     - clean
     - 2529 devices and 76 ports match
     - 1711 fF

The planted fault ``ml_open`` (``tests/faults/ml_open.patch``) leaves out the match-line bridge of word 3 between columns 7 and 8, and the run checks that LVS of the array then fails.

Benches
-------

Each bench's measurements sit in a shared control file in ``benches/``, and a meter test in ``tests/`` runs the same control file on a small known circuit.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Netlist
     - What it does
   * - ``storage``
     - ``tcam_cell``
     - writes 1 and 0 into both storage cells through ideal bit-line drivers, reads both stored values from bit lines precharged to VDD and floating on 18 fF, and takes the read margin (static voltage noise margin from the N-curve of each storage node, word line and both bit lines at VDD) and the write margin (the highest bit-line level that still flips a stored 1) from DC sweeps
   * - ``array``
     - ``tcam_array``
     - writes every word's D0 and D1 rows with different data through the bit lines, from ideal drivers behind switches, and reads each row back by the sign of BL minus BLB
   * - ``stack``
     - ``tcam_cell``
     - writes the cell, then holds 22 uA into ML with one compare stack conducting, for each stack
   * - ``mlcap``
     - ``tcam_array``
     - writes X into every cell, raises SLEN with a key, and charges each match line in turn from 10 uA while the others are held at 0 V, taking C from the charge over 0.1 V to 0.5 V
   * - ``slew``
     - ``tcam_array``
     - steps KEY0 and KEY15 and times the 10 to 90 % edges of their search lines

Results
-------

The figures come from the run of ``signoff run signoff/tcam.toml`` recorded in ``doc/reports/tcam_signoff.txt``. The grid is 1.08 V and 1.32 V with 0 C and 85 C at each process corner, and the samples are 40 fixed-seed mismatch samples at each corner.

.. list-table:: Rows of the array
   :header-rows: 1

   * - Row (limit)
     - Worst
     - Where
   * - write_failures (0)
     - 0
     - grid
   * - write_failures_mc (0)
     - 0
     - samples
   * - read_flips (0)
     - 0
     - grid
   * - read_flips_mc (0)
     - 0
     - samples
   * - array_errors (0)
     - 0
     - tt, ss and ff
   * - stack_level (100 mV)
     - 83.8 mV
     - ss, 1.08 V, 85 C
   * - match_line_cell_load (4.83 fF)
     - 2.491 fF
     - ff

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - read margin
     - 375.3 mV
     - ff, 1.08 V, 85 C
   * - write margin
     - 290.0 mV
     - ss, 1.08 V, 0 C
   * - read margin over the samples
     - 342.5 mV
     - ss, sample 19
   * - write margin over the samples
     - 254.0 mV
     - ss, sample 12
   * - smallest bit-line split of a read in ``array``
     - 121.6 mV
     - ss
   * - SL rise, 10 to 90 %
     - 173.5 ps
     - ss
   * - SL fall, 90 to 10 %
     - 179.9 ps
     - ss

Both margins are smallest at 1.08 V. The array bench samples each read 200 ps after the word line rises and needs 50 mV of split, and ``doc/reports/tcam_bench_figures.txt`` holds its figures at each corner.

Match-line capacitance
----------------------

The plan's design review estimated 2.4 to 2.9 fF of match-line load per cell from the kit's values, and the MLSA study's budget used 4.83 fF per cell, 2.75 fF of devices from its ``budget`` bench and 2.08 fF of wire for 4.5 um of minimum-spaced Metal2. The extracted array gives these figures with every cell matching.

.. list-table:: Match-line capacitance, extracted array
   :header-rows: 1

   * - Corner
     - Largest word (fF)
     - Per cell (fF)
     - Dummy word (fF)
     - Dummy's extra load (fF)
   * - tt
     - 39.63
     - 2.477
     - 69.04
     - 29.41
   * - ss
     - 39.26
     - 2.454
     - 67.11
     - 27.85
   * - ff
     - 39.86
     - 2.491
     - 70.17
     - 30.31

The per-word figures are in ``doc/reports/tcam_bench_figures.txt``. The per-cell figure lies inside the design review's 2.4 to 2.9 fF and about half of the study's 4.83 fF. The difference from the study is mostly the wire. The match line is 2.76 um of Metal1 per cell, far from any parallel line, where the study assumed 4.5 um between two neighbours at minimum spacing. The devices also load the line less than in the study's schematic, because the extracted netlist carries the drawn junction areas with one ML contact shared by both search devices. Word 0 reads up to 0.6 % more than word 7. The same bench on the schematic shows 0.15 %, and the cause is not known. The dummy word carries 1.75 times a word's load. The MLSA design study re-sized the sense amplifier and the dummy word's load beside this extracted array (MLSA design study, Load of the drawn array).

Other wire loads
----------------

The sum of the wiring capacitors on each net of the extracted array netlist of the same run is about 23.4 fF on every search line and 23.1 fF on every bit line but BL0, which has no neighbour on its left and carries 15.2 fF. The study netlist gave each search line 14.4 fF of wire, 1.6 fF per cell, so the extracted search lines are about 9 fF heavier. The SL edges above include this load. This sum was taken once by hand from the netlist and is not a bench figure.

Limits and open points
----------------------

- The storage and array benches drive the bit lines from ideal sources and sense them ideally. The array has no bit-line precharge or sense amplifier of its own.
- The storage bench floats its bit lines on 18 fF, less than the extracted array's bit line. Its read margin holds both bit lines at VDD, which is the harder case, and the array bench reads through the extracted bit lines.
- The array bench writes and reads every row through the same word-line and bit-line pins, so two word lines swapped in both the netlist and the layout read back as written. Only a search through the extracted block can catch that.
- The extraction is capacitive only. The search-line and match-line wire resistance is not in the figures, so the far end of a search line is not slower than its driver end in these runs.
- The storage cell has no row of its own in the specification. Its write margin and read margin are printed, not judged.
- The VDD rails of a cell meet only through the array's strap at the right edge. A block that cuts the array's right edge must join the rails itself.
