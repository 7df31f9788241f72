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
     - 46.50 to 59.69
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

MLSO and MLOFF run on Metal5, which holds nothing else over the bank and the column, so that the MLSA's output inverter drives little wire inside the block.

Fill
----

The block is a finished tile. ``glomatch::block::fill`` flattens a copy of the block, runs Magic's ``patternfill`` output style of the kit over it and writes the fill as its own GDS file, which the cell ``tcam8x16_fill`` stands for in the block. The block's GDS therefore carries the fill unchanged, while extraction sees none of it. The widened Metal1 strips of the bank's decoupling rows and the VSS plates bring Metal1 and Metal3 to the kit's global density of 35 %, and the reference bank carries about the active bank's whole decoupling area on VBIAS, which brings its diffusion to 35 %.

Extraction leaves the fill out, so the extracted netlists carry no capacitance to it.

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

1. Apply KEY and raise SLEN at least 0.5 ns before EN, with EN low. The resets hold every ML and SP at VSS.
2. Raise EN. Every word's sources switch on and the lines charge. A matching line rises, its MLSA feeds it I_FB and its MLSO rises.
3. The dummy word decides last and raises MLOFF. The latch then raises RST, which grounds every ML, MLS and SP, and next shuts the sources of all nine words. Each word's keeper holds its MLSO.
4. Sample MLSO0 to MLSO7 after MLOFF, then lower EN and SLEN. MLSO falls and the lines reset.

Keep to the operating rules of the MLSA column and the bias bank. EN stays low while PD is high and for at least 0.5 ns between searches, and the first search after PD falls waits at least 2182 cycles of a 1 ns clock.

Results
-------

The figures in this section come from ``signoff run signoff/tcam.toml`` at commit 7d31fcd, whose output is the report ``doc/reports/tcam_signoff.txt`` and whose table is ``doc/reports/tcam_spec_table.md``, unless a row names another run. Every figure is measured on the extracted netlists of both blocks, with each of MLSO0 to MLSO7 and MLOFF driving one sg13g2_inv_1 input, and the figures hold under that load. The search bench raises SLEN 0.5 ns before EN. The search bench raises EN in 50 ps at the pin. ``t_search`` holds only for an EN edge about that fast, as from sg13g2_buf_16, and a slower edge lengthens it. It keeps EN high for 7.3 ns, at least 5 ns past MLOFF, and reads MLSO 200 ps after MLOFF and again 100 ps before EN falls. The grid is every combination of 1.08 V and 1.32 V with 0 C and 85 C at tt, ss and ff, and the samples are 40 fixed-seed mismatch samples at each corner's own supply and temperature.

Both blocks pass DRC on the kit's full deck with the density rules, LVS and extraction.

.. list-table:: Rows of the specification and of the project
   :header-rows: 1

   * - Row (limit)
     - Worst
     - Where
     - Status
   * - wrong_matches (0), grid
     - 0
     - every point
     - met
   * - wrong_matches_mc (0), samples
     - 0
     - every sample
     - met
   * - wrong_matches_fast_hot (0), 40 samples at ff, 1.08 V, 85 C, outside CI
     - 0
     - every sample
     - met
   * - wrong_matches_offset (0), ff, 1.32 V, 0 C
     - 0
     - word 3 fed 42 mV above the supply
     - met
   * - t_search (1.5 ns), grid
     - 1.485 ns
     - ss, 1.08 V, 85 C (1.458 ns at 0 C, at most 1.344 ns elsewhere)
     - met
   * - t_search_mc (1.5 ns), samples
     - 1.593 ns
     - ss, sample 20, 17 of 40 samples at ss over the limit (tt at most 1.313 ns, ff 1.118 ns)
     - missed
   * - iml_ratio (0.75), grid
     - 0.728
     - ss, 1.08 V, 0 C
     - met
   * - iml_ratio_mc (0.75), samples
     - 0.783
     - ss, sample 20, 6 of 40 samples at ss over the limit (tt at most 0.715, ff 0.710)
     - missed at ss, tt and ff
   * - iml_ratio_three_mc (0.75), 40 samples at tt and ff with three matching and three k = 1 words, outside CI
     - 0.706
     - tt, sample 37, no sample over the limit (ff at most 0.692)
     - met by these samples
   * - energy_ratio (0.80), grid
     - 1.002
     - ff, 1.32 V, 85 C (0.915 at best, tt, 1.08 V, 0 C)
     - missed
   * - standby (1 uA), tt
     - 0.0146 uA
     - tt, the larger of the sinks on and off
     - met
   * - idle_current (10 uA), corners
     - 46.4 uA
     - ss, almost all from VDDSA
     - missed
   * - wake_search (0), corners
     - 0
     - tt, ss and ff, searching 2176 cycles after PD falls, 6 before the hold-off
     - met
   * - ibias_spread (0.03), grid and samples
     - 0.0195
     - ff, sample 27
     - met
   * - bank_wake (4095 cycles)
     - 2182
     - ss, 1.08 V, 85 C
     - met

I_ML1 and I_ML0 are the currents through RS, each averaged from EN rising to MLOFF rising. The row iml_ratio_three_mc runs the search bench with words 0, 5 and 6 matching (no X, four X and all X) and words 1, 2 and 7 at k = 1 (columns 15, 0 and 3), so that the ratio compares three lines of each kind. Its figures come from ``make three_word`` at commit bb4b2eb, whose reports are ``doc/reports/block_three_word_tt.txt`` and ``block_three_word_ff.txt``. At tt and ff MLOFF follows the slowest matching word closely, so a matching line has drawn only part of its charge on I_FB when the window ends. The 40 samples of each row meet the limit at tt and ff, but other draws are not ruled out there, so take the current ratio as missed at tt and ff as well as at ss. ``signoff/pending`` gives the best figures that the block has reached.

A k = 1 word whose SP comes close to the feedback onset keeps drawing its sources until the latch acts on MLOFF, and its FB keeps falling meanwhile. Two rows hold such words. The offset row feeds word 3, a k = 1 word, 42 mV above the supply at ff, 1.32 V, 0 C, which puts its SP at 523 mV when MLOFF rises, 77 mV below the onset, and reads no wrong output. The fast-hot row runs 40 samples at ff, 1.08 V, 85 C, where the k = 1 lines come closest to the onset, and reads no wrong output. Its closest k = 1 line stays 103 mV below the onset when MLOFF rises (sample 39). That margin is set by these 40 draws. Layouts that change the device order draw differently, and two such blocks each read two wrong words in one of the 40 samples there, also with this block's MLSA sizes edited back into their netlists.

The sense time is the slowest at ss and 1.08 V, where the MLSA's output inverter, with a PMOS of 0.74 um and an NMOS of 1.5 um, drives MLSO and MLOFF and their load. There the grid meets the limit by 15 ps, and 17 of the 40 samples miss it. Samples in which the dummy word trails the slowest matching word by longer keep the mismatching lines on I_BIAS for longer, and 6 of the 40 at ss read a current ratio above 0.75. The energy row is out of reach, as the MLSA design study found beside the drawn array. The latch's set input is ratioed: its NMOS works against SRCOFF's PMOS until SRCOFF rises, and again while MLOFF stays high after EN falls. Both blocks draw that current from VDDSA, and it counts in the energy of each. The idle row counts the bank's steady currents, the 20 uA that the reference pins draw and the replica's feed, which flow whenever PD is low. The sources themselves are off between searches, so the block idles at its bias current and not at the 90 uA of sources left on. Hold PD high between bursts of searches if the idle current matters, and wait out the hold-off after PD falls.

The search bench also fails a run in which SP of a k = 16 word or of the dummy word rises above 300 mV in the first 200 ps, or VBIAS moves by more than 5 mV during the search. No run of the sign-off does. SP peaks at 23.1 mV and VBIAS moves by at most 2.84 mV.

The rows wrong_matches_fast_hot and iml_ratio_three_mc take 120 searches, more than CI can run beside the specification's rows, so they stand in ``signoff/tcam_extra.toml``, which adds them to ``signoff/tcam.toml``. ``make crossings`` and ``make three_word`` run them and print their verdicts. The rows t_search_slow and wrong_matches_slow hold the grid's point at ss, 1.08 V, 85 C alone. The sign-off shares their run with the grid, and the M2 faults run only that point.

Every missed row is listed in ``signoff/pending`` with its figure.

Faults
------

The results below come from the clean-clone CI run of commit c13f6c7.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
   * - ml_open
     - one match-line bridge of word 3 left out of the array
     - lvs
     - caught
   * - bank_spacing_cut
     - word 3's MB in the bank drawn 0.1 um from word 2's
     - drc
     - caught
   * - guard_ring_removed
     - the bank's guard ring left out
     - the structure check
     - caught
   * - m2_resistive
     - M2 of every active MLSA 0.5 um wide and 0.52 um long
     - spec:wrong_matches_slow
     - caught, 10 wrong outputs
   * - m2_widened
     - M2 of every active MLSA 8 um wide in eight fingers
     - spec:t_search_slow
     - caught, t_search_slow reads 1.801 ns

The patches change the MLSA's device table and its schematic alike, so both faulty blocks pass DRC and LVS, and only the rows can catch them.

Cost
----

A search of the extracted block runs 8.2 ns with a step cap of 40 ps, which stays within 4 ps of a 20 ps cap in t_ml0 at tt, ss and ff. It solves with KLU and skips ngspice's plain Newton start of the operating point, which never converges on the block. Switches hold the stored words through the operating point, because ``.ic`` on the 512 storage nodes cost about 15 CPU s of each search's operating point and most of each energy run. ``make cost`` times one search at tt, 1.2 V, 27 C on one core and writes ``doc/reports/block_cost.txt``. It took 66.6 CPU seconds, with the extraction of both blocks that ``signoff sim`` runs first, against the 40 CPU seconds that the CI budget allows a search.

The clean-clone CI run of commit c13f6c7, whose searches held EN 2 ns past MLOFF, took 38 minutes on eight cores and 238 CPU minutes. Its 132 searches took 51 s each and its 15 energy runs 252 s each, with eight runs side by side. On two cores the run would take about two hours, which ``signoff/pending`` records.
