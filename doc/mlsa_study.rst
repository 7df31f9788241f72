MLSA design study
=================

This study settles the match-line sense amplifier (MLSA) of the core block before the block is laid out. It compares three sense amplifiers on the same eight-word array with its dummy word, bias bank and shut-off latch, first on a lumped match line and then beside the drawn array's extracted netlist. The sizes come from the drawn array.

- ``mlsa_af``, the active-feedback candidate. I_FB enters the match-line side of M2 through SF and MF.
- ``mlsa_af_sp``, the variant that steers I_FB into SP, the sense side of M2.
- ``mlsa_cr``, the conventional current-race MLSA, which is the energy reference.

The study chooses ``mlsa_af``. Every figure below names the run that made it, and the full output of each run is kept in ``doc/reports/study/``. On the drawn array ``mlsa_af`` meets the search rows over the grid and over 40 samples at each corner, and misses the energy row (Energy on the drawn array).

Chosen design
-------------

A search starts when EN rises. The latch ``srcoff_latch`` then drives SWOFF low, which closes the supply-side switches MS of every word, and two gate delays later RST releases the resets. MB (in the bias bank) feeds I_BIAS into SP, and M2, whose gate sits on VRES, passes it into the match line through the sense resistor RS. A matching line (ML0) has no path to VSS, so it rises until M2 leaves the triode region. SP then separates from the line and rises quickly, M1 pulls FB down, SF opens gradually and MF adds I_FB to the line. When FB crosses the low threshold of the output inverter, MLSO rises and the keeper holds FB low. A mismatching line is held near VSS by its compare stacks, M2 stays in the triode region, SP stays low and FB stays high.

The dummy word always matches and carries an extra PMOS gate of 2.4 by 1 um on its far end, so it decides last. Its MLSO is MLOFF, which sets SRCOFF. SRCOFF opens every switch and, through RST, grounds ML, MLS and SP of every word, while each word's keeper holds its result until EN falls.

.. list-table:: Devices of ``mlsa_af``
   :header-rows: 1

   * - Device
     - Type, W/L in um
     - Connection
     - Role
   * - MSB, MSF
     - PMOS 2/0.13, 6/0.13
     - VDDML to MB's source XB and to SF, gate SWOFF
     - source switches on the supply side
   * - MB (bias bank)
     - PMOS 2/0.5, 4 fingers
     - XB to SP, gate VBIAS
     - I_BIAS source
   * - SF
     - PMOS 6/0.13
     - MSF to MF, gate FB
     - grades I_FB with FB
   * - MF
     - PMOS 4/0.13, 8 fingers
     - SF to MLS, gate VFB
     - I_FB source
   * - M2
     - NMOS 3/0.13
     - SP to MLS, gate VRES
     - separates the sense node from the line
   * - RS
     - rsil 0.5/12.5, 186 Ohm at tt
     - MLS to ML
     - match-line current sense
   * - M1
     - NMOS 1/0.13
     - FB to VSS, gate SP
     - feedback and decision amplifier
   * - M3
     - PMOS 0.15/2
     - VDDSA to FB, gate VBIAS
     - load of about 0.4 uA
   * - inverter
     - PMOS 0.3/0.13, NMOS 1/0.13
     - FB to MLSO
     - decision at a low threshold
   * - keeper
     - NMOS 0.3/0.13, two in series
     - FB to VSS, gates MLSO and EN
     - holds a match after the sources shut
   * - resets
     - NMOS 0.6, 0.3 and 0.3/0.13
     - ML, MLS and SP to VSS, gate RST
     - line and sense node start at VSS
   * - MP
     - PMOS 0.3/0.13
     - VDDSA to FB, gate EN
     - MLSO is 0 between searches

The netlist gives each device as one gate of its total width unless the table names fingers. The layout draws the wider ones in fingers of at most 1 um (M2 in three, MSF and SF in six, MSB, M1 and the inverter's NMOS in two), which LVS merges, so a run on the extracted cell sees the fingers.

The TCAM cell ``tcam_cell`` holds two 6T storage cells (pull-down 0.3, access 0.2 and pull-up 0.15 by 0.13 um) and two compare stacks of a 0.5 um search-line device on ML above a 0.8 um data device. The plan's probe used 0.3 and 0.6 um. The wider stack halves the level at which a mismatching line sits, which the margin of M1 against SP of that line needs at ff and 1.08 V.

The bias bank takes 5 uA at IBIAS and 15 uA at IFB. Its I_BIAS master is a quarter of a word's MB and has a quarter-size copy of the source switch above it, so that each word carries 20 uA. The I_FB master is a single PMOS of 0.15/0.13 um, the narrowest the kit allows, so that its current, which flows whenever PD is low, stays small. With 15 uA at IFB, MF carries about 260 uA into a line at 0.3 V at tt (a DC run of the master and MF alone). VRES comes from an NMOS diode of M2's length in four fingers of 0.15/0.13 um, which a 2.6/0.5 um PMOS on VBIAS feeds with about 23 uA. VBIAS carries 600 um2 of PMOS decoupling, VFB 200 um2 and VRES 100 um2 of NMOS. PD opens the reference pins, clamps them to VSS, pulls VBIAS and VFB to VDDSA and grounds VRES. The load M3 takes its gate from VBIAS, so no separate VLOAD line is needed.

The sizes that changed from the first sizing on the lumped line are M2 (2/0.13 before), the replica (one 0.15/0.13 um finger fed by 0.65/0.5 um before), the I_FB master (0.5/0.13 before, an eighth of MF), the dummy word's extra load (4 by 1 um before) and the pin currents (5.5 uA at IBIAS and 17.5 uA at IFB before). The section Attempts on the misses gives the reason for each.

``mlsa_cr`` has the same switch, RS, M1, load, inverter, keeper, resets and latch, with M1 on the match line and no M2, SF or MF. Its bank ``bias_bank_cr`` has the same MB array and master, and no feedback master or replica.

Running the study
-----------------

The study's configuration ``signoff/mlsa_study.toml`` lists the cells and benches for ``signoff sim`` only. Its lumped benches run with ``--schematic``. Its array benches run without it and take the drawn array's extracted netlist, so ``make study_array`` draws the array first. ``make study`` runs the lumped runs listed below, ``make study_array`` the array runs, and both write their output to ``doc/reports/study/``. ``make m2_sweep`` runs the M2 sweep. The runs on changed copies of the project are part of none of them.

The lumped runs were made with the first sizes (M2 2/0.13 um, the single-finger replica, the I_FB master at an eighth of MF, the 4 by 1 um dummy load), and the lumped study netlists place the same MLSA, bank and latch cells as the array benches. A rerun of ``make study`` therefore gives other figures than the reports below.

.. list-table:: Study runs
   :header-rows: 1

   * - Report
     - Command (``signoff sim signoff/mlsa_study.toml`` ...)
   * - ``budget.txt``
     - ``budget --schematic``
   * - ``wire.txt``
     - ``tools/wire_capacitance.tcl`` in Magic
   * - ``corners_search.txt``
     - the search set ``--schematic``, at tt, ss and ff
   * - ``grid_search.txt``
     - the search set ``--schematic --at vdd=1.08,1.32 --at temp=0,85``
   * - ``slow_cold_search.txt``
     - the search set ``--schematic --corner ss --at vdd=1.08 --at temp=0``
   * - ``fast_hot_search.txt``
     - the search set ``--schematic --corner ff --at vdd=1.08 --at temp=85``
   * - ``samples_tt.txt``
     - the search set ``--schematic --corner tt --samples 40``
   * - ``corners_energy.txt``
     - ``energy_af energy_af_sp --schematic``, at tt, ss and ff
   * - ``grid_energy.txt``
     - ``energy_af energy_af_sp --schematic --at vdd=1.08,1.32 --at temp=0,85``
   * - ``m2_sweep.txt``
     - ``tools/m2_sweep.tcl tt`` with seven M2 sizes
   * - ``cost.txt``
     - ``cost_af --schematic --corner tt -j 1`` under ``/usr/bin/time``
   * - ``replica_try_tt.txt``
     - ``search_af --schematic --corner tt --samples 40`` on a copy with a larger replica

.. list-table:: Array runs
   :header-rows: 1

   * - Report
     - Command (``signoff sim signoff/mlsa_study.toml`` ...)
   * - ``array_corners_search.txt``
     - ``search_af_array search_cr_array``, at tt, ss and ff
   * - ``array_grid_search.txt``
     - ``search_af_array --at vdd=1.08,1.32 --at temp=0,85``
   * - ``array_samples_tt.txt``, ``_ss``, ``_ff``
     - ``search_af_array --corner CORNER --samples 40``
   * - ``array_slow_cold_samples.txt``
     - ``search_af_array --corner ss --at vdd=1.08 --at temp=0 --samples 40``
   * - ``array_fast_hot_samples.txt``
     - ``search_af_array --corner ff --at vdd=1.08 --at temp=85 --samples 40``
   * - ``array_corners_energy.txt``
     - ``energy_af_array``, at tt, ss and ff
   * - ``array_grid_energy.txt``
     - ``energy_af_array --at vdd=1.08,1.32 --at temp=0,85``
   * - ``array_attempts.txt``
     - the sweeps and attempts of the re-sizing, on changed copies of the project (Attempts on the misses)

.. list-table:: Runs with the drawn column and bank
   :header-rows: 1

   * - Report
     - Command (``signoff sim signoff/mlsa_drawn.toml`` ...)
   * - ``drawn_corners_search.txt``
     - ``search_af_array``, at tt, ss and ff
   * - ``drawn_grid_search.txt``
     - ``search_af_array --at vdd=1.08,1.32 --at temp=0,85``
   * - ``drawn_samples_tt.txt``, ``_ss``, ``_ff``
     - ``search_af_array --corner CORNER --samples 40``

``signoff/mlsa_drawn.toml`` takes the study's configuration and adds the layouts of ``bias_bank``, ``mlsa_af`` and ``srcoff_latch``, so that its array bench takes every cell beside the array extracted. ``make study_drawn`` runs it, in about 20 minutes on eight cores.

The search set is ``search_af``, ``search_af_sp``, ``search_cr`` and ``ibias_af``. The energy benches run both an active block and the reference, and the grid holds the crossings, so they are not run again there. A first run of the energy benches side by side with the others hit signoff's 30 minute limit per run on the loaded machine, so the study's configuration now allows 120 minutes.

Study netlist
-------------

``tools/study_netlist.tcl`` writes the study blocks ``study_af``, ``study_af_sp`` and ``study_cr`` and their word rows into ``cells/``. Each block holds sixteen search-line drivers, eight words of sixteen ``tcam_cell`` on one match line, the dummy word of sixteen ``tcam_dummy`` with its extra load, one MLSA per word, the bias bank and the latch. Column 0 sits next to the MLSA. Word lines are held at VSS and bit lines at VDD, since the study only searches.

The wire of each cell is a lumped model, 2.08 fF and 1.98 Ohm on the match line and 1.6 fF on each search line. The match line is taken as 4.5 um of minimum-width Metal2 per cell, with a Metal2 neighbour at minimum spacing on each side, which is the planned cell width. ``tools/wire_capacitance.tcl`` draws that wire in Magic and extracts it with the kit's rules, and gets 0.462 fF per um (``wire.txt``). The resistance is the kit's 88 mOhm per square of Metal2. A search line is taken as 3.5 um of the same wire per cell.

The search benches store the short pattern set of ``tests/cases/search_short.pattern`` with switches that hold the storage nodes until 30 ps into the run. It holds two words at k = 0 (one all X), two at k = 1 with the mismatch in the column nearest and farthest from the MLSA, two at k = 2 and two at k = 16. ``tools/pattern_stimulus.tcl`` turns a pattern into the bench's key sources, store switches and expected match vector.

Load of the drawn array
-----------------------

The first sizing used a lumped match line of 4.83 fF per cell. The drawn array's ``mlcap`` bench measures 2.45 to 2.49 fF per cell over 0.1 to 0.5 V, about half, so every size was set again on the drawn array. The array benches place the drawn ``tcam_array`` at the top level of the testbench, beside the schematic MLSAs, bank and latch, and ``signoff sim`` without ``--schematic`` then takes the array's extracted netlist (the configuration names only the array's layout). The match line therefore carries the extracted wire and device capacitance at every level it passes through, including 0 to 0.2 V, where a matching line of ``mlsa_af`` moves before it separates from SP. No lumped line stands in for it.

``tools/array_block.tcl`` writes the instance lines of the two blocks (``benches/block_af.inc``, ``block_cr.inc`` and ``block_cr_ref.inc``), and ``tools/pattern_stimulus.tcl`` stores the pattern in the array's storage nodes when an instance is written as ``xa/array``. It spells them as in the schematic (``xa.xw0c0.d0``), and signoff renames them to the extracted array's flat names (``xa.xw0c0_d0``). The search benches ``search_af_array`` and ``search_cr_array`` and the energy bench ``energy_af_array`` use them with the same control files as the lumped benches.

Hand budget
-----------

The capacitances come from the kit's models through the ``budget`` bench, at tt, 0 to 0.2 V on the line (``budget.txt``).

.. list-table:: Kit capacitances and resistance at tt
   :header-rows: 1

   * - Item
     - Value
   * - search-line device drain, gate low, 0.5 um
     - 0.51 fF
   * - conducting search-line device with its stack node and data drain
     - 2.24 fF
   * - one matching cell during a search
     - 2.75 fF
   * - match-line wire per cell
     - 2.08 fF
   * - NMOS gate at 0.5 V
     - 12.7 fF/um2
   * - PMOS drain junction at 0.3 V
     - 0.28 fF/um
   * - conducting compare stack
     - 2.43 kOhm (3.54 at ss, 1.99 at ff)

A cell therefore puts 4.83 fF on its match line, and sixteen cells put 77 fF. The design review's hand figure of 2.4 to 2.9 fF per cell counted 3 to 5 um of wire. Here the wire alone is 2.08 fF, nearly all of it coupling to the two neighbours at minimum spacing, and the compare devices are 0.5 um wide instead of the probe's 0.3 um. The MLSA side adds about 6 fF (RS, the line reset, M2's source and MF's eight drains), so C_ML is about 83 fF. SP carries M1's gate (1.7 fF), MB's drain (about 1 fF), M2's drain (about 2 fF) and its reset, about 5 fF in all.

At tt the budget of a matching word runs as follows.

- The switches close about 0.1 ns after EN rises.
- A mismatching line settles at 22 uA times 2.43 kOhm, 53 mV, within R C of about 0.2 ns.
- A matching line must rise to about 0.1 V before M2 saturates. That takes 83 fF times 0.1 V over 22 uA, 0.38 ns.
- SP then rises from about 0.15 V to M1's decision level near 0.6 V, 5 fF times 0.45 V over 22 uA, 0.1 ns.
- FB falls and the inverter switches in about 0.1 ns.

The sum is 0.7 ns. The runs give 1.115 ns at tt (``corners_search.txt``), because M2 leaves the triode region gradually, so SP takes a growing share of I_BIAS well before the decision.

The conventional MLSA must take its match line to M1's decision level of about 0.5 V, 83 fF times 0.5 V, 42 fC. At the same sense time, less the same 0.2 ns of switching and decision, that needs about 50 uA. The energy bench finds 62 uA at tt (15.5 uA at the reference's IBIAS, ``corners_energy.txt``). The energy per k = 1 word is mostly I_BIAS times the window in both blocks, so the hand estimate of the energy ratio is 22 over 50, 0.44, before the counted overheads of VDDSA and the dummy word. The bench gives 0.636 at tt, since those overheads are a larger share of the active block's smaller energy.

On the drawn array a matching line carries 39.6 fF of array at tt (``mlcap`` in the array's sign-off) and about 6 fF of the MLSA, about 46 fF. SP carries about 6 fF with M2 at 3 um. At 20 uA the line reaches 0.1 V after 0.23 ns, SP rises by 0.45 V in 0.14 ns, and with 0.2 ns of switching and decision the hand sum is 0.57 ns at tt. The runs give 1.07 ns (``array_corners_search.txt``), for the same reason as on the lumped line. The reference must take its line to M1's trip level of about 0.45 V, 21 fC, which at 1.07 ns less 0.2 ns needs about 24 uA by hand. Its search at 20 uA takes 1.66 ns, so it needs more, about 35 uA, by the same gradual trip.

Results on the drawn array
--------------------------

These are the chosen design's figures beside the drawn array. Each search runs the short pattern set once and holds EN high for 20 ns after MLOFF, at every combination of 1.08 V and 1.32 V with 0 C and 85 C at tt, ss and ff (``array_grid_search.txt``), at the three corners of the list (``array_corners_search.txt``) and over 40 fixed mismatch samples at each corner at its own supply and temperature (``array_samples_tt.txt``, ``_ss``, ``_ff``).

.. list-table:: Search rows of ``mlsa_af`` on the drawn array, worst value
   :header-rows: 1

   * - Row (limit)
     - Grid and corners
     - 40 samples at tt
     - 40 samples at ss
     - 40 samples at ff
   * - wrong_matches (0)
     - 0
     - 0
     - 0
     - 0
   * - t_search (1.5 ns)
     - 1.328 (ss, 1.08 V, 85 C)
     - 1.164
     - 1.426
     - 0.983
   * - iml_ratio (0.75)
     - 0.666 (ss, 1.08 V, 0 C)
     - 0.636
     - 0.713
     - 0.634
   * - energy_ratio (0.80)
     - 1.051 (ff, 1.32 V, 85 C), a miss
     - not a sampled row
     -
     -

.. list-table:: Study figures of ``mlsa_af`` on the drawn array, worst value
   :header-rows: 1

   * - Figure
     - Grid and corners
     - 40 samples at tt
     - 40 samples at ss
     - 40 samples at ff
   * - SP peak of the k = 16 words and the dummy in the first 200 ps (mV)
     - 39.7 (ss, 1.08 V, 85 C)
     - 37.5
     - 42.8
     - 19.2
   * - VBIAS kick during the search (mV)
     - 3.42 (ss, 1.08 V, 85 C)
     - 3.12
     - 3.50
     - 2.89
   * - SP of the k = 1 lines (mV)
     - 175 (ff, 1.08 V, 85 C)
     - 215
     - 187
     - 382
   * - onset less SP of the k = 1 lines (mV)
     - 353 (ff, 1.08 V, 85 C)
     - 428
     - 467
     - 224
   * - slowest matching line to MLOFF (ps)
     - 190 (ff, 1.32 V, 0 C)
     - 168
     - 221
     - 118

Every search row holds at every point and in every sample. The thinnest margins are 74 ps on t_search_mc at ss, 0.037 on iml_ratio_mc at ss and 0.084 on iml_ratio over the grid. The dummy word raises MLOFF at least 118 ps after the slowest matching word over the samples at ff and 221 ps at ss, which covers the spread of the sense time (sigma 0.037 to 0.039 ns at the three corners) without a long idle tail. The onset margin is thinnest at ff, where a sample's SP on a k = 1 line reaches 382 mV against an onset near 600 mV. The sample sigmas of SP on the k = 1 lines are 26, 17 and 66 mV at tt, ss and ff, against 134 mV in the first sizing.

The crossings slow-cold and fast-hot at 1.08 V also ran with 40 samples each (Corner study). Neither reads a wrong value. The worst t_ml0 is 1.403 ns and the worst ratio 0.725, both at slow-cold, and the fast-hot crossing leaves 136 mV between SP of a k = 1 line and the onset.

The conventional reference at 5 uA at IBIAS, 20 uA per word, reads every word right at the three corners, and its slowest match takes 1.49 to 1.83 ns (``array_corners_search.txt``). The energy bench sets its current for itself and checks its outputs in the runs whose energy it uses.

Results with the drawn column and bank
--------------------------------------

Once the bias bank was drawn, the array bench ran again with the extracted bank, MLSA and latch beside the drawn array (``make study_drawn``). Only the wiring between the cells, which the block adds, is still missing. The bank carried its drawn decoupling, 750 um2 on VBIAS, 200 um2 on VFB and 312.5 um2 on VRES in 1 um channels.

.. list-table:: ``mlsa_af`` with the drawn cells, worst values
   :header-rows: 1

   * - Row (limit)
     - Grid and corners
     - 40 at tt
     - 40 at ss
     - 40 at ff
   * - wrong_matches (0)
     - 0
     - 0
     - 0
     - 0
   * - t_search (1.5 ns)
     - 1.482 (ss, 1.08 V, 85 C)
     - 1.330
     - 1.606, a miss in 14 samples
     - 1.138
   * - iml_ratio (0.75)
     - 0.707 (ss, 1.08 V, 0 C)
     - 0.709
     - 0.766, a miss in one sample
     - 0.696

The extracted cells slow every matching word, because their wiring loads SP. Runs at ss with one cell extracted at a time, on the study's configuration with a single layout added, read t_ml0 of 1.321 ns with none, 1.289 ns with the latch, 1.381 ns with the bank and 1.454 ns with the MLSA, against 1.482 ns with all three. The bank's share comes from about 1.6 fF of wiring on each word's SP, mostly the coupling between MB's drain and source bars, which run side by side in the matched array. A plain ngspice run of the same deck with those capacitors removed read 1.316 ns. The MLSA's share is larger. These one-cell runs were made on scratch copies of the configuration that are not kept.

The core block must therefore gain about 0.11 ns at ss before its sample rows can hold, or carry more current. A larger I_BIAS speeds the search but costs energy, which already misses its row, and a smaller SP load in the MLSA costs nothing in energy. The block's own search bench decides this, and the rows stay pending until it runs.

Attempts on the misses
----------------------

The re-sizing started from the first study's cells with new pin currents. A sweep at tt and over the grid (``array_attempts.txt``) set 5 uA at IBIAS, so 20 uA per word, where t_ml0 stays near 1.2 ns at ss and 1.08 V, and 26 uA at IFB, 208 uA per word, where the current ratio stays near 0.63 at ss, 1.08 V, 0 C. This first sizing met every search row over the grid. Over 40 samples at tt it read one wrong value, in sample 5, and its energy ratio at tt was 0.796. Each attempt below was run on a changed copy of the project, and ``array_attempts.txt`` holds every figure.

.. list-table:: Attempts on the drawn array, worst of 40 samples
   :header-rows: 1

   * - Design
     - Change
     - Corner
     - Wrong values
     - t_ml0 (ns)
     - I_ML1/I_ML0
     - SP of ML1 (mV), sigma
   * - first sizing
     - M2 2/0.13, one replica finger, dummy load 4 um, 26 uA at IFB
     - tt
     - 1, a miss
     - 1.116
     - 0.622
     - 91 to 541, 134
   * - attempt 1
     - replica in four fingers fed by a PMOS four times as wide
     - tt
     - 0
     - 1.041
     - 0.561
     - 126 to 518, 110
   * - attempt 2
     - attempt 1 and M2 3/0.13
     - tt, ss, ff
     - 0, 0, 0
     - 1.163, 1.426, 0.983
     - 0.627, 0.804 (a miss), 0.518
     - at most 204, 184, 379
   * - attempt 3, chosen
     - attempt 2, dummy load 2.4 um, I_FB master 0.15/0.13 with 15 uA at IFB
     - tt, ss, ff
     - see Results on the drawn array
     -
     -
     -

The wrong value of the first sizing is a k = 1 line whose FB fell. Its M2 had too little gate drive left above the line, so M2 saturated, SP rose to M1's trip level and the word read as a match. The decks of samples 5, 14 and 6 were run again in plain ngspice with VRES printed. In samples 5 and 14, whose k = 1 lines reached 571 and 579 mV on SP, VRES was 0.606 V. In sample 6, whose lines stayed at 101 mV, it was 0.716 V. The k = 1 lines sat at 41 to 51 mV in all three. The single 0.15/0.13 um replica finger, whose threshold mismatch moves VRES of every word at once, is therefore the device that moves this row. Attempt 1 puts the replica in four fingers at the same current density. It removes the wrong value, but SP of the k = 1 lines still spreads by 110 mV, because M2 itself works close to saturation on a k = 1 line, so its own threshold and the stack's resistance move SP steeply. Attempt 2 widens M2 to 3 um, which leaves more gate drive above the line. The spread of SP falls to 25 mV at tt. A run of M2 at 3 um with the single replica finger gives 34 mV and no wrong value, so the width of M2 does most of it.

Attempt 2 misses the current ratio at ss, with 0.804 in the worst of 40 samples. At ss the search runs at 1.08 V, where MF and its two switches leave the least headroom, and a sample whose VRES and t_ml0 move late leaves a matching line less time on I_FB before MLOFF. Attempt 3 keeps both changes, narrows the dummy load to 2.4 um so that MLOFF follows the slowest matching word by about 220 to 300 ps instead of 250 to 440 ps, and raises I_FB to about 260 uA through a narrower master, whose own current stays at 15 uA. The same design with the single replica finger reads t_ml0 up to 1.498 ns and a ratio up to 0.794 over 40 samples at ss (sigma 0.054 ns and 0.042). With the four-finger replica the sigmas fall to 0.039 ns and 0.026, and every row is met at all three corners.

Energy on the drawn array
-------------------------

The chosen design misses the energy row. Its ratio is 0.963 at tt and 1.051 at worst over the grid (ff, 1.32 V, 85 C, ``array_corners_energy.txt`` and ``array_grid_energy.txt``), against the specification's 0.80. The reference reads every word right in every run whose energy is used (``reference_wrong_matches`` 0 at every point).

The drawn array is what moved the ratio. Its match line is about 46 fF with the MLSA's own share, half the lumped line, so the charge that a k = 1 word of the reference draws from its own VDDML halves too, while the active block's extra costs stay. The reference search at 20 uA per word (5 uA at IBIAS) takes 1.66 ns to its slowest match at tt (``array_corners_search.txt``), so at the active block's 1.07 ns it needs about 34 uA per word. The active block's own word saves the difference, about 15 to 20 fC a search. Against that it carries the bank's steady currents on VDDSA (5 uA at IBIAS, 15 uA at IFB and 23 uA in the replica, 133 fC over the 3.1 ns window, 17 fC a word after the eighth, against about 3 fC for the reference's single master), the gates of nine 6 um MSF switches that the latch charges at every MLOFF, and the dummy word's I_FB until its switches open, each counted at an eighth.

A run of the first sizing at tt that integrated each counted supply shows the split (``array_attempts.txt``). A k = 1 word counted 101 fC. Its own VDDML gave 32.5 fC, an eighth of the dummy's VDDML 10.8 fC and an eighth of VDDSA 58 fC. Of VDDSA's 465 fC, about 250 fC came when MLOFF switched the sources off (the latch, its drivers and the nine words' switch gates), about 105 fC at the two EN edges and about 116 fC from the bank's steady currents.

Three changes that cut the active block's costs were tried at tt on copies of the project (``array_attempts.txt``).

- MSF and SF at 2 um instead of 6 um, with the lighter dummy load (v5): 0.748 at tt with 17.5 uA at IFB and the first master, but the current ratio reads 0.72 to 1.19 over the grid, because the narrow switches throttle I_FB.
- MSF at 3 um and the narrow I_FB master (v6): 0.777 at tt with 7.8 uA at IFB, where the current ratio reads up to 0.94 over the grid, and 0.795 with 11.2 uA, where it still reads up to 0.81.
- The latch's drivers at half width and an I_FB master of twice the length (v8): 0.845 at tt, since the reference gains as much from the smaller latch, and the slower switching lengthens the search.

The four-finger replica that the mismatch rows need adds about 0.045 (v5 against v5r, 0.779 and 0.824 at tt). A lower I_BIAS of 12 to 14 uA, which would save more of the word's own charge, slows t_ml0 to 1.41 to 1.76 ns at ss and 1.08 V (the ``low`` runs in ``array_attempts.txt``). No sizing tried reaches 0.80 while it holds the search rows over the grid and the samples. The best ratio measured on the drawn array is 0.748 at tt, by a design that misses the current ratio. The row stays on ``signoff/pending`` with this analysis. The active block's costs are per block while its saving grows with the match line, so a longer word (the 64-bit words of phase 2) or fewer shared costs (one switch for MB and SF together, a replica shared at a lower current density) are the ways to try next.

Results on the lumped line
--------------------------

These results are those of the first sizing, on the lumped line. Each search bench runs one search of the short pattern set and holds EN high for 20 ns after MLOFF. The rows' conditions are those of the specification: every combination of 1.08 V and 1.32 V with 0 C and 85 C at tt, ss and ff (the grid, which holds the crossings slow-cold and fast-hot at low supply), the three corners of the list, and 40 fixed mismatch samples at tt. The grid and the corners run with ``grid_search.txt`` and ``corners_search.txt``, the samples with ``samples_tt.txt`` and the energy with ``corners_energy.txt`` and ``grid_energy.txt``. The separate crossing runs (``slow_cold_search.txt``, ``fast_hot_search.txt``) give the same figures as the grid's points.

.. list-table:: Specification rows at schematic level, worst value and where
   :header-rows: 1

   * - Row (limit)
     - ``mlsa_af``
     - ``mlsa_af_sp``
     - ``mlsa_cr`` (reference)
   * - wrong_matches (0), grid and corners
     - 0
     - 0
     - 2 (ss, 1.08 V, 0 C)
   * - wrong_matches_mc (0), 40 samples at tt
     - 1 in one sample, a miss
     - 1 in one sample
     - 0
   * - t_search (1.5 ns)
     - 1.410 (ss, 1.08 V, 85 C)
     - 1.509 (ss, 1.08 V, 85 C), a miss
     - 0.978 (ss, 1.08 V, 85 C)
   * - t_search_mc (1.5 ns), 40 samples at tt
     - 1.492
     - 1.569, a miss
     - 0.818
   * - iml_ratio (0.75)
     - 0.711 (ss, 1.08 V, 0 C)
     - 2.128 (ss, 1.08 V, 0 C), a miss
     - 1.480 (ss, 1.08 V, 0 C)
   * - iml_ratio_mc (0.75), 40 samples at tt
     - 0.936, a miss
     - 2.087, a miss
     - 1.352
   * - energy_ratio (0.80)
     - 0.719 (ff, 1.32 V, 85 C)
     - 0.726 (ff, 1.32 V, 85 C)
     - 1 by definition
   * - energy_ratio_stretch (0.60)
     - missed, 0.605 at best (tt, 1.08 V, 0 C)
     - missed, 0.615 at best (tt, 1.08 V, 0 C)
     -
   * - ibias_spread (0.03), grid and corners
     - below 1e-15, since the words are equal without mismatch
     - the same bank
     - not run
   * - ibias_spread_mc (0.03), 40 samples at tt
     - 0.0155
     - the same bank
     - not run

The reference runs its search benches with 28 uA at IBIAS, so each word carries 112 uA. That is more than the current that matches the active block's sense time, which the energy bench finds for itself (``reference_ibias_ua``), so its sense times are shorter and its mismatching lines sit higher than they would at the matched current. Its two wrong matches at ss, 1.08 V, 0 C are the k = 1 lines, whose level (588 mV) reaches M1's decision level (644 mV). The reference is the energy yardstick and not a product, so this is recorded and not mended.

.. list-table:: Study figures of ``mlsa_af``, worst over the grid, the corners and the samples
   :header-rows: 1

   * - Figure
     - Grid and corners
     - 40 samples at tt
   * - SP peak of the k = 16 words and the dummy in the first 200 ps, ``sp_peak_mv``
     - 32.6 mV (ss, 1.32 V, 85 C)
     - 35.6 mV
   * - VBIAS kick during the search, ``vbias_kick_mv``
     - 3.59 mV (ss, 1.08 V, 85 C)
     - 3.28 mV
   * - SP of the k = 1 lines, ``sp_ml1_mv``
     - 364 mV (ff, 1.08 V, 0 C)
     - 573 mV
   * - SP of the matching lines at the feedback onset, ``sp_onset_mv``
     - 517 mV (ff, 1.08 V, 85 C)
     - 599 mV
   * - onset less SP of the k = 1 lines, ``onset_margin_mv``
     - 180 mV (ff, 1.08 V, 85 C)
     - 58 mV
   * - slowest matching line to MLOFF, ``margin_ps``
     - 189 ps (ff)
     - 66 ps

The feedback onset is SP of a matching line when its FB has fallen by a tenth of the supply, which is where SF starts to pass I_FB. A k = 1 line keeps SP 180 mV below it at the worst grid point, so no mismatching word starts feedback. The SP peak at search start stays near 30 mV against the search bench's 0.3 V, because the resets let go of SP only after the switches have closed. The VBIAS kick of nine words stays under 3.6 mV with 600 um2 of decoupling, against the search bench's 5 mV.

Choice and margins
------------------

``mlsa_af`` is chosen. On the lumped line it was the only one of the two candidates whose current ratio met the row over the grid: steering I_FB into SP (``mlsa_af_sp``) speeds SP but sends no extra current into the matching line, so its ratio stayed near 2, and it also missed t_search at ss, 1.08 V, 85 C. ``mlsa_af_sp`` was not carried onto the drawn array.

On the drawn array ``mlsa_af`` meets wrong_matches, t_search and iml_ratio over the grid and their sampled rows over 40 samples at tt, ss and ff (Results on the drawn array), and misses energy_ratio (Energy on the drawn array). On the lumped line the first sizing had missed wrong_matches_mc and iml_ratio_mc over 40 samples at tt, with one wrong value and a worst ratio of 0.936 (``samples_tt.txt``). A larger replica tried there removed the wrong value but left the ratio at 0.917 (``replica_try_tt.txt``). Both misses came from the single replica finger and from M2 working close to saturation, as the attempts on the drawn array show.

The sense resistor
------------------

RS is the kit's ``rsil``, 0.5 um wide and 12.5 um long. Runs of the array benches print the warning that V(i1,c) or V(i2,c) of the resistor exceeds vmax. The kit builds ``rsil`` in ``resistors_mod.lib`` from the compact resistor model ``r3_cmc``, whose nodes i1 and i2 are the two ends of the resistor body behind its end resistances and whose node c is the third pin, here VSS. The model card does not set vmax, so the model's default of 9.9e9 V applies, and the model only prints a message when the limit is passed. It neither clamps a voltage nor changes a current.

The warning is printed only during the first iterations of the initial operating point, at unconverged node voltages above 1e50 V. It never appears at a converged point or during a transient. A copy of the same deck with vmax raised to 1e60 V prints no warning and gives the same waveforms. In a separate run of one resistor with its body at 0 V, raising both ends from 0 V to 1.0 V and 1.3 V changes the resistance by 2.9 and 3.7 ppm, which is the model's body effect, so the real match-line levels are harmless too.

The resistance at tt and 27 C is 186.27 Ohm at 20 uA and at 200 uA. The kit's sheet resistance is 7.0 Ohm per square (``rsh_rsil`` in ``cornerRES.lib``) and each end adds 4.5 Ohm um over the width, 9 Ohm at 0.5 um. The drawn 25 squares therefore give 193 Ohm by hand. The model widens the body by 0.01 um twice, so it counts 24.04 squares, 168.27 Ohm plus 18 Ohm of ends, which is the simulated 186.27 Ohm. The hand figure from the drawn squares lies 3.5 % above the model. The current ratio of the search bench does not depend on RS, since RS cancels in it.

Planted M2 faults
-----------------

The sweep resizes M2 of ``mlsa_af`` in a copy of the project and runs the lumped search bench at tt (``m2_sweep.txt``). It ran with the first sizing, when M2 was 2/0.13 um. M2 is now 3/0.13 um and the line is the drawn one, so the sizes at which the two faults bite must be found again on the block, whose search bench will plant them.

.. list-table:: M2 sweep at tt
   :header-rows: 1

   * - M2 W/L in um
     - W/L against drawn
     - wrong_matches
     - t_ml0_ns
     - SP of ML1, mV
     - onset margin, mV
   * - 2/0.13 (drawn)
     - 1
     - 0
     - 1.115
     - 176
     - 451
   * - 1/0.26
     - 1/4
     - 0
     - 1.114
     - 209
     - 420
   * - 0.67/0.39
     - 1/9
     - 2
     - 0.958
     - 549
     - 77
   * - 0.5/0.52
     - 1/16
     - 12
     - 0.775
     - 825
     - -186
   * - 0.33/0.78
     - 1/36
     - 12
     - 0.599
     - 972
     - -275
   * - 4/0.13
     - 2
     - 0
     - 1.412
     - 89
     - 523
   * - 8/0.13
     - 4
     - 0
     - 1.801
     - 71
     - 519

M2 must be made three times narrower and three times longer before a k = 1 line reads as a match. At that size both k = 1 words still read right 200 ps after MLOFF, and both read as matches in the second sample, 20 ns later, so their FB crossed the inverter's threshold after the first sample and the keeper held it (a rerun of that point's deck in plain ngspice with each word's two samples printed). At a sixteenth of the drawn W/L, 12 of the 16 samples are wrong. The fault ``m2_resistive`` is therefore to be planted at 0.67/0.39 um, where ``wrong_matches`` reads 2 at tt. Its catch relies on the bench's second sample.

A wider M2 lowers SP of a mismatching line (176 mV drawn, 71 mV at four times the width), so no width makes ML1 read as a match, as finding 9 of the design review says. It delays every match instead, since the line must rise further before M2 saturates. At four times the width every output is still right and t_ml0 is 1.80 ns at tt, over the specification's 1.5 ns, so ``m2_widened`` is to be planted at 8/0.13 um. Neither fault is planted yet, since no layout exists.

Simulation cost
---------------

One search of ``search_af_array`` at tt, with the drawn array's extracted netlist, took 41.7 s of CPU (``array_cost.txt``, ``/usr/bin/time`` around ``signoff sim signoff/mlsa_study.toml search_af_array --corner tt -j 1``). The run holds EN for 22.5 ns at a 100 ps step after the first 2.8 ns. No energy run was timed. Each runs both blocks, two arrays, up to three times.

On the lumped line, one 2.5 ns search at a 20 ps maximum step on ``study_af`` took 94 s of CPU on one core of this machine (``cost.txt``). The number comes from ``/usr/bin/time`` around ``signoff sim signoff/mlsa_study.toml cost_af --schematic --corner tt -j 1``, whose bench runs only that transient, 2.8 ns from the start with EN rising at 0.3 ns, and took 651 time points. It includes loading the block's 2,712 PSP transistors, two thirds of which are the static storage devices of the 144 cells. The plan budgets 30 s for a search run of the extracted block, so the block's search bench will not fit that budget unless the run gets cheaper.

Weaknesses
----------

These are known and left open.

- The energy row is missed on the drawn array, by 0.251 at worst (Energy on the drawn array).
- A fresh review of the chosen design found five faults, which the design review table holds as findings 18 to 22. A search soon after PD falls reads every word as a match, a 3.6 sigma sample at ff, 1.08 V, 85 C starts a wrong decision on a k = 1 word that the keeper completes after SRCOFF, PD raised during a search lets mismatching words drift to matches, the energy row is missed, and an EN-low gap under 0.25 ns loses a search. The first, third and fifth fall to the search controller's timing, and the second and fourth stay open in the circuit.
- The bank's steady currents flow whenever PD is low, also between searches: 5 uA in the I_BIAS master, 15 uA in the I_FB master and about 23 uA in the replica, all from VDDSA. The block's own idle row allows 10 uA with PD low and EN low, so the block must either raise PD between searches or share a smaller replica.
- The thinnest search margins are at ss over the samples: 74 ps on t_search_mc and 0.037 on iml_ratio_mc. Raising I_BIAS speeds the search but raises the ratio, and more I_FB helps the ratio at a cost in energy.
- The array benches take the array's extracted netlist but the schematics of the MLSAs, the bank and the latch. ``make study_drawn`` takes all of them extracted and misses t_search_mc and iml_ratio_mc at ss (Results with the drawn column and bank). The wiring between the cells is not in any search run, since the block that adds it is not drawn.
- The bank's decoupling grew after the array runs, from 600 to 750 um2 on VBIAS and from 100 to 312.5 um2 on VRES, all in 1 um channels instead of 5 um. ``make study_array`` therefore gives other figures than its reports. The schematic bank's t_ml0 at ss moved from 1.328 to 1.321 ns.
- The samples ran at each corner's own supply and temperature and at the two crossings at 1.08 V. The other grid points have no samples.
- Each word's bias current comes from ideal sinks at IBIAS and IFB in every bench, as the plan's testbench does, so the bias generator is not part of the study.
- The reference's search bench runs at 5 uA at IBIAS, which is slower than the active block (1.66 ns at tt). The energy bench finds the reference's current for itself and checks its outputs there, so the search bench's figures of the reference are only a record.
- The M2 faults' sizes come from the lumped line and the first M2 of 2 um.
- The lumped study's reports belong to the first sizing. ``make study`` now runs the lumped benches with the new cells and gives other figures.
- ``mlsa_af`` and ``mlsa_cr`` are drawn 16.4 by 7.77 um, 128.65 um2 in sign-off's figure, against the 30 um2 stretch goal. RS, 12.5 um long, sets most of the width, and the cell keeps about 2 um free so that M2 can grow to eight fingers for the widened-M2 fault.
- The load M3 takes its gate from VBIAS instead of a separate VLOAD line, which the plan's pin list still names.
- The energy bench runs the active block again with each run of the reference, which doubles its cost.
