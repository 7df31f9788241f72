Bias bank
=========

The bias bank stands at the left of the core block, beside the MLSA column. It turns the two reference currents that a bias generator draws out of the block into the bias lines of the sense amplifiers, and it holds the current source MB of every word at the array's row pitch. ``bias_bank`` serves the active-feedback block ``tcam8x16`` and ``bias_bank_cr`` the conventional reference block ``tcam8x16_cr``. This guide describes both cells, how they abut the column, how they behave in normal operation and in power-down, and the figures of their benches. The MLSA design study sets the currents and ratios, and the MLSA column guide gives the interface on the other side.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Width by height (um)
     - Area in sign-off (um2)
   * - ``bias_bank``
     - ``glomatch::bias_bank::active NAME -dir FOLDER``
     - 46.00 by 83.24
     - 3828.1
   * - ``bias_bank_cr``
     - ``glomatch::bias_bank::conventional NAME -dir FOLDER``
     - 44.80 by 82.14
     - 3679.0

Each generator runs inside Magic with the kit's technology loaded, and ``make`` draws both from ``layout/bias_bank.tcl`` and ``layout/bias_bank_cr.tcl``. Each layout script then encloses the bank in a substrate tap ring with ``glomatch::guard_ring``, around the box that ``glomatch::bias_bank::ring_box`` returns after the bank is drawn. The schematics are ``cells/bias_bank.spice`` and ``cells/bias_bank_cr.spice``. ``signoff run signoff/tcam.toml`` checks both in DRC, LVS and extraction.

The banks are built from the release 1 generators. Every group of equal devices is a ``glomatch::matched_array`` with a dummy at each end, which the bank's generator draws as a cell of its own (for example ``bias_bank_mb`` and ``bias_bank_master``) and paints into the bank unchanged. ``layout/structure.list`` names those array cells and both banks, so that ``tools/structure`` checks the end dummies of the MB column, the masters and the replica, and the ring around each whole bank.

Circuit
-------

The bank of the active block holds these devices. The conventional bank has only the I_BIAS side, the inverter of PD and the decoupling of VBIAS, which carries about the active bank's whole decoupling area, 1250 um2 in five rows.

.. list-table::
   :header-rows: 1

   * - Device
     - Type and size (um)
     - Role
   * - MB0 to MB8
     - PMOS 2/0.5, four fingers, one a word
     - I_BIAS source of each word, from the word's switched node S to its SP
   * - master of I_BIAS
     - PMOS 0.5/0.5, one finger
     - diode on VBIAS, a quarter of one MB
   * - copy of the source switch
     - PMOS 0.5/0.13, gate on VSS
     - gives the master the same drop as the MLSA's 2/0.13 switch gives MB
   * - master of I_FB
     - PMOS 0.15/0.13
     - diode on VFB, mirrored by MF in each MLSA
   * - replica feed
     - PMOS 2.6/0.5, gate on VBIAS
     - feeds the replica with about 23 uA
   * - replica
     - NMOS 0.6/0.13, four fingers
     - diode of M2's length that sets VRES
   * - series switches
     - NMOS 2/0.13, gates on PDB
     - connect IBIAS and IFB to their masters
   * - clamps
     - NMOS 0.5/0.13, gates on PD
     - hold IBIAS and IFB at VSS in power-down
   * - pull-ups
     - PMOS 0.5/0.13, gates on PDB
     - pull VBIAS and VFB to VDDSA in power-down
   * - VRES reset
     - NMOS 0.3/0.13, gate on PD
     - grounds VRES in power-down
   * - PD inverter
     - PMOS 0.6/0.13 and NMOS 0.3/0.13
     - makes PDB
   * - decoupling
     - PMOS 750 um2 on VBIAS, PMOS 200 um2 on VFB, NMOS 312.5 um2 on VRES, all in 1 um channels
     - holds the lines when the sources switch

A bias generator draws 5 uA out of IBIAS and 15 uA out of IFB. The master of I_BIAS is a quarter of one MB and sits under a quarter-size copy of the MLSA's source switch, so each word's MB carries 20 uA. The master of I_FB is the narrowest PMOS that the kit allows, so that its current, which flows whenever PD is low, stays small. MF in each MLSA mirrors it and carries about 260 uA into a match line at 0.3 V at tt. MF sits in the MLSA and not in the bank, because its source is SF's drain and its drain is MLS, two nodes inside the MLSA that a copy in the bank would have to carry across the column's edge in every word. The replica is an NMOS diode of M2's length in four fingers, fed by a PMOS on VBIAS, so VRES tracks M2's threshold over process and temperature. The load M3 of each MLSA takes its gate from VBIAS, so the bank needs no separate load line.

The decoupling uses channels 1 um long. A channel of 5 um holds only about a third of its capacitance at 1 GHz in the kit's NQS transistor model, and the kick of the source switches comes within a few hundred picoseconds. VRES carries more than VBIAS needs per picofarad of its load, because the SWOFF track runs beside the VRES track over the whole MLSA column and couples every switch edge into it. The Metal1 over each row's source and drain strips is widened by 0.3 um on either side, over the gates' edges. That adds capacitance to the decoupling and brings the core block's tile to the kit's Metal1 density.

Ports
-----

The ports follow the order of the schematic. Positions are in um from the bank's origin, which is the block's origin. Word w's row begins at 9.49 + 7.77 w, above the foot that shares its height with the search-line drivers.

.. list-table:: Ports of ``bias_bank``
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - VDDSA
     - supply
     - Metal1 rail, y 18.95 to 19.45
     - masters, pull-ups and the n-wells
   * - VSS
     - ground
     - Metal1 rail, y 0.95 to 1.45, and the ring
     - ground
   * - IBIAS
     - analog in
     - Metal3 at the left edge, y 5.90 to 6.10
     - I_BIAS reference, drawn out of the block
   * - IFB
     - analog in
     - Metal3 at the left edge, y 6.40 to 6.60
     - I_FB reference, drawn out of the block
   * - PD
     - in
     - Metal3 at the left edge, y 6.90 to 7.10
     - power-down, high to stop the bank
   * - VBIAS
     - out
     - Metal3 at the right edge, y 7.90 to 8.10
     - gate of every MB and of each MLSA's load
   * - VFB
     - out
     - Metal3 at the right edge, y 8.40 to 8.60
     - gate of MF in each MLSA
   * - VRES
     - out
     - Metal3 at the right edge, y 8.90 to 9.10
     - gate of M2 in each MLSA
   * - S0 to S8
     - in
     - Metal3 at the right edge, row-relative y 6.90 to 7.10
     - source of the word's MB, the MLSA's XB
   * - D0 to D8
     - out
     - Metal3 at the right edge, row-relative y 1.155 to 1.355
     - drain of the word's MB, the MLSA's SP

``bias_bank_cr`` has no IFB, VFB or VRES. Its PD is at y 6.40 to 6.60, its VBIAS at y 7.40 to 7.60 and its VDDSA rail at y 13.45 to 13.95. D0 to D8 meet the conventional MLSA's MLS stubs, which sit where the active MLSA's SP stubs sit.

Floorplan
---------

The foot, 19.45 um high in ``bias_bank``, holds the small devices. An NMOS row stands on the VSS rail at the bottom, and a PMOS row hangs from the VDDSA rail above a channel of Metal3 tracks. Each net has one track for the NMOS row and one for the PMOS row, so no riser of one row crosses a riser of the other, and jumpers or the bias spines join the two copies. The decoupling rows stack above the foot, the PMOS rows in one n-well with the PMOS row of the foot and the NMOS row of VRES on top. Metal2 spines for VDDSA, VRES, VFB and VBIAS run up at the right of the decoupling. The MB column stands at the right, one device a word row with a dummy below word 0 and another above word 8, and each word's drain and source reach the right edge on Metal3 at the MLSA's stubs.

Keep these rules when you tile the bank into a block.

- The bank abuts the MLSA column with no gap. Its n-wells stay 1.65 um from its right edge, since the MLSA's VDDML well comes within 0.21 um of the column's left edge.
- The MLSO and VDDML lanes of every row (row-relative y 3.40 to 3.60 and 4.87 to 5.07) carry no Metal3 of the bank, widened by 0.3 um on each side, so that the block can run each word's MLSO and VDDML across the bank to its left edge.
- The bank stands 3.82 um above the array's top edge (2.72 um for ``bias_bank_cr``), because of the dummy above word 8 and the ring.
- VBIAS, VFB and VRES leave in the foot, below row 0, where the block joins them to the column's Metal2 tracks.

Operation
---------

With PD low the bank sources I_BIAS into every word whose source switch is closed, holds VFB for the feedback sources and VRES for M2, and draws its steady currents from VDDSA. They are the two reference currents and the replica's feed. The whole block draws 45.8 uA from VDDSA while idle at tt in the idle run of the fresh review of the active-feedback MLSA, whose report is among the run reports. When EN rises, the source switches of all nine words close at once and MB's gates take charge from VBIAS. The decoupling keeps each line within the kick row's 5 mV for the first 300 ps, and VBIAS within 5 mV for the whole search.

With PD high the series switches open, the clamps hold IBIAS and IFB at VSS, the pull-ups take VBIAS and VFB to VDDSA, and VRES is grounded. A bias generator that keeps sinking current sees a clamped pin and not the block's supply. The bank then draws only leakage.

Leaving power-down takes time, because the 5 uA master charges VBIAS's decoupling and VRES follows VBIAS through the replica's feed. Do not start a search until the bank has woken. The ``bank_wake`` bench counts cycles of a 1 ns clock, the fastest that a controller could run, from PD falling until VBIAS, VFB and VRES stay within 1 % of their final levels. The search controller must hold the first search for at least that count. A search issued while VRES is still low reads mismatching words as matches.

Results
-------

The figures come from ``signoff sim signoff/tcam.toml ibias kick bank_wake bank_standby`` on the extracted netlists of the bank, the MLSA and the latch, recorded in the run report Bias bank bench figures. Each bench runs over the supply and temperature grid at tt, ss and ff, and ``ibias`` also over 40 mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Bench and figure
     - Worst measured
     - Where
   * - ibias_spread (0.03)
     - ``ibias``, sigma over mean of words 0 to 7
     - below 1e-14 with no mismatch
     - every point
   * - ibias_spread_mc (0.03)
     - the same over 40 samples
     - 0.0195
     - ff, sample 27
   * - kick (5 mV)
     - ``kick``, VBIAS, VFB or VRES within 300 ps
     - 4.26 mV, on VRES
     - ss, 1.32 V, 85 C
   * - vbias_search (5 mV)
     - ``kick``, VBIAS within 1.5 ns
     - 4.33 mV
     - ff, 1.32 V, 85 C
   * - vfb_search, printed only
     - ``kick``, VFB within 1.5 ns
     - 12.2 mV
     - ff, 1.32 V, 85 C
   * - vres_search, printed only
     - ``kick``, VRES within 1.5 ns
     - 12.3 mV
     - ff, 1.32 V, 0 C
   * - bank_wake (4095 cycles)
     - ``bank_wake``, cycles of 1 ns
     - 2182
     - ss, 1.08 V, 85 C
   * - bank_standby (1 uA)
     - ``bank_standby``, supply current with PD high
     - 0.66 nA
     - tt, 27 C

The mean word current lies between 20.00 and 20.40 uA over the grid. The wake-up count is at most 2056 at tt, 2182 at ss and 1915 at ff, each at 1.08 V and 85 C, and VBIAS is the last line to settle at every point. The spread's mean over the 40 samples is 0.0119 at tt, 0.0107 at ss and 0.0128 at ff.

The kick bench closes all nine source switches with every match line matching, through the source shut-off latch, so that MLOFF ends the search as it does in the block. VFB and VRES move by more than 5 mV over the whole search, since the matching lines' SP and MLS rise towards 1 V under MF's and M2's gates. These moves are printed and not held to a limit. The MLSA study met every search row with a schematic bank of 600 um2 on VBIAS and 100 um2 on VRES in 5 um channels, which let both lines move further.

The bank's wiring adds about 1.6 fF to each word's SP, most of it between MB's drain and source bars, which run side by side in the matched array. Beside the drawn array at ss, it slows the matching words by 61 ps, and with the MLSA and the latch extracted as well the search misses its sample rows at ss (the MLSA design study, Results with the drawn column and bank).

Hand checks
-----------

Two hand checks compare the benches with estimates at tt. A Pelgrom estimate from the kit's mismatch coefficients gives a device sigma of 1.24 % for MB, and an expected spread of eight words of 1.20 %. The extracted bench's mean spread over 40 samples at tt lies within 3 % of it. The VBIAS kick estimated from MB's gate charge over VBIAS's capacitance, and the VRES kick estimated from the extracted coupling of SWOFF to VRES, each lie within a factor of 1.4 of the bench. The run reports Hand check of the bias bank's word current spread and Hand check of the bias line kick at search start on the extracted bank give the calculations and their runs, and the report Decoupling channel length under the kit's NQS model gives the study of the decoupling's channel length.

Faults
------

``signoff/tcam.toml`` plants two faults of the bank. ``guard_ring_removed`` leaves the ring out of ``layout/bias_bank.tcl``, and ``tools/structure`` reports the missing ring. ``bank_spacing_cut`` draws word 3's MB device 0.1 um from word 2's, below the kit's active spacing, and the fault run's DRC reports it. Sign-off does not yet count that report as a catch, because the DRC check also holds the missing layouts of the two blocks. ``signoff/pending`` lists the fault with that reason, and ``tests/bank_rows.test`` stands in by finding word 3's device outside its row in the patched bank.
