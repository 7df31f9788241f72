MLSA design study
=================

This study settles the match-line sense amplifier (MLSA) of the core block at schematic level, before any of it is laid out. It compares three sense amplifiers on the same eight-word array with its dummy word, bias bank and shut-off latch.

- ``mlsa_af``, the active-feedback candidate. I_FB enters the match-line side of M2 through SF and MF.
- ``mlsa_af_sp``, the variant that steers I_FB into SP, the sense side of M2.
- ``mlsa_cr``, the conventional current-race MLSA, which is the energy reference.

The study chooses ``mlsa_af``. Every figure below names the run that made it, and the full output of each run is kept in ``doc/reports/study/``.

Chosen design
-------------

A search starts when EN rises. The latch ``srcoff_latch`` then drives SWOFF low, which closes the supply-side switches MS of every word, and one gate delay later RST releases the resets. MB (in the bias bank) feeds I_BIAS into SP, and M2, whose gate sits on VRES, passes it into the match line through the sense resistor RS. A matching line (ML0) has no path to VSS, so it rises until M2 leaves the triode region. SP then separates from the line and rises quickly, M1 pulls FB down, SF opens gradually and MF adds I_FB to the line. When FB crosses the low threshold of the output inverter, MLSO rises and the keeper holds FB low. A mismatching line is held near VSS by its compare stacks, M2 stays in the triode region, SP stays low and FB stays high.

The dummy word always matches and carries an extra 4 um by 1 um PMOS gate on its far end, so it decides last. Its MLSO is MLOFF, which sets SRCOFF. SRCOFF opens every switch and, through RST, grounds ML, MLS and SP of every word, while each word's keeper holds its result until EN falls.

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
     - NMOS 2/0.13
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

The TCAM cell ``tcam_cell`` holds two 6T storage cells (pull-down 0.3, access 0.2 and pull-up 0.15 by 0.13 um) and two compare stacks of a 0.5 um search-line device on ML above a 0.8 um data device. The plan's probe used 0.3 and 0.6 um. The wider stack halves the level at which a mismatching line sits, which the margin of M1 against SP of that line needs at ff and 1.08 V.

The bias bank takes 5.5 uA at IBIAS and 17.5 uA at IFB. Its I_BIAS master is a quarter of a word's MB and has a quarter-size copy of the source switch above it, so that each word carries 22 uA. The I_FB master is an eighth of MF, so I_FB is 140 uA. VRES comes from a 0.15/0.13 um NMOS diode, of M2's length, that a 0.65/0.5 um PMOS on VBIAS feeds with about 7 uA. VBIAS carries 600 um2 of PMOS decoupling, VFB 200 um2 and VRES 100 um2 of NMOS. PD opens the reference pins, clamps them to VSS, pulls VBIAS and VFB to VDDSA and grounds VRES. The load M3 takes its gate from VBIAS, so no separate VLOAD line is needed.

``mlsa_cr`` has the same switch, RS, M1, load, inverter, keeper, resets and latch, with M1 on the match line and no M2, SF or MF. Its bank ``bias_bank_cr`` has the same MB array and master, and no feedback master or replica.

Running the study
-----------------

The study's configuration ``signoff/mlsa_study.toml`` lists the cells and benches for ``signoff sim --schematic`` only, since no cell of it has a layout yet. ``make study`` runs the study runs listed below and writes their output to ``doc/reports/study/``. ``make m2_sweep`` runs the M2 sweep. The last run of the table, on a changed copy of the project, is not part of either.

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

The search set is ``search_af``, ``search_af_sp``, ``search_cr`` and ``ibias_af``. The energy benches run both an active block and the reference, and the grid holds the crossings, so they are not run again there. A first run of the energy benches side by side with the others hit signoff's 30 minute limit per run on the loaded machine, so the study's configuration now allows 120 minutes.

Study netlist
-------------

``tools/study_netlist.tcl`` writes the study blocks ``study_af``, ``study_af_sp`` and ``study_cr`` and their word rows into ``cells/``. Each block holds sixteen search-line drivers, eight words of sixteen ``tcam_cell`` on one match line, the dummy word of sixteen ``tcam_dummy`` with its extra load, one MLSA per word, the bias bank and the latch. Column 0 sits next to the MLSA. Word lines are held at VSS and bit lines at VDD, since the study only searches.

The wire of each cell is a lumped model, 2.08 fF and 1.98 Ohm on the match line and 1.6 fF on each search line. The match line is taken as 4.5 um of minimum-width Metal2 per cell, with a Metal2 neighbour at minimum spacing on each side, which is the planned cell width. ``tools/wire_capacitance.tcl`` draws that wire in Magic and extracts it with the kit's rules, and gets 0.462 fF per um (``wire.txt``). The resistance is the kit's 88 mOhm per square of Metal2. A search line is taken as 3.5 um of the same wire per cell.

The search benches store the short pattern set of ``tests/cases/search_short.pattern`` with ``.ic`` on the storage nodes. It holds two words at k = 0 (one all X), two at k = 1 with the mismatch in the column nearest and farthest from the MLSA, two at k = 2 and two at k = 16. ``tools/pattern_stimulus.tcl`` turns a pattern into the bench's key sources, ``.ic`` lines and expected match vector.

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

Results
-------

Each search bench runs one search of the short pattern set and holds EN high for 20 ns after MLOFF. The rows' conditions are those of the specification: every combination of 1.08 V and 1.32 V with 0 C and 85 C at tt, ss and ff (the grid, which holds the crossings slow-cold and fast-hot at low supply), the three corners of the list, and 40 fixed mismatch samples at tt. The grid and the corners run with ``grid_search.txt`` and ``corners_search.txt``, the samples with ``samples_tt.txt`` and the energy with ``corners_energy.txt`` and ``grid_energy.txt``. The separate crossing runs (``slow_cold_search.txt``, ``fast_hot_search.txt``) give the same figures as the grid's points.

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

``mlsa_af`` is chosen. It is the only one of the two candidates whose current ratio meets the row over the grid: steering I_FB into SP (``mlsa_af_sp``) speeds SP but sends no extra current into the matching line, so its ratio stays near 2, and it also misses t_search at ss, 1.08 V, 85 C.

Over the grid and the corners, ``mlsa_af`` meets every row. Its margins are 0.09 ns on t_search (1.410 against 1.5 ns), 0.039 on iml_ratio (0.711 against 0.75) and 0.081 on energy_ratio (0.719 against 0.80), with no wrong match. Over the 40 samples at tt it misses two rows and only just meets a third.

- wrong_matches_mc: one sample reads one wrong MLSO value.
- iml_ratio_mc: the worst sample reads 0.936.
- t_search_mc: the worst sample reads 1.492 ns, 8 ps inside the limit.

The two misses are on ``signoff/pending`` with their figures. The samples spread far more than the grid points differ: the sigma of t_ml0 is 0.11 ns, of SP of the k = 1 lines 138 mV and of the dummy's margin 91 ps. The VRES replica is the main cause. Its NMOS is 0.15 by 0.13 um, so the kit's mismatch coefficient gives it a threshold sigma of about 28 mV, nearly four times M2's, and that error moves VRES, and with it the separation level of every word at once.

One attempt at a fix was run on a copy of the project under ``build/replica_try``, with the replica NMOS as four parallel devices of 0.15/0.13 um fed by a PMOS four times as wide, so that its current density and VRES stay the same. The command was ``signoff sim signoff/mlsa_study.toml search_af --schematic --corner tt --samples 40`` on the same 40 samples (``replica_try_tt.txt``). It removes the wrong match, halves the spread of the sense time (worst 1.300 ns, sigma 0.062 ns) and narrows that of SP of the k = 1 lines (sigma 104 mV against 138 mV, worst onset margin 140 mV against 58 mV). The current ratio barely moves (worst 0.917, sigma 0.083). It seems to follow the dummy's margin, whose sigma only falls from 91 to 64 ps, so a larger dummy load is the next thing to try. The fix costs about 22 uA more on VDDSA, one eighth of which counts in each word's energy. It is not taken into the design yet, because the grid and energy runs would all have to be repeated, so the results above are for the 0.15 um replica.

Planted M2 faults
-----------------

The sweep resizes M2 of ``mlsa_af`` in a copy of the project and runs the search bench at tt (``m2_sweep.txt``).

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

One 2.5 ns search at a 20 ps maximum step on ``study_af`` took 94 s of CPU on one core of this machine (``cost.txt``). The number comes from ``/usr/bin/time`` around ``signoff sim signoff/mlsa_study.toml cost_af --schematic --corner tt -j 1``, whose bench runs only that transient, 2.8 ns from the start with EN rising at 0.3 ns, and took 651 time points. It includes loading the block's 2,712 PSP transistors, two thirds of which are the static storage devices of the 144 cells. The plan budgets 30 s for a search run of the extracted block, so the block's search bench will not fit that budget unless the run gets cheaper.

Weaknesses
----------

These are known and left open.

- The two misses over the 40 samples at tt and the thin margin of t_search_mc, above. The study ran its samples at tt only, so the samples at ss and ff that the block's rows demand are not run.
- The margin on t_search is 0.09 ns at ss, 1.08 V, 85 C, and the onset margin is 180 mV at ff, 1.08 V, 85 C. Raising I_BIAS speeds the search but lifts SP of the k = 1 lines, and a higher VRES does the opposite.
- Each word's bias current comes from ideal sinks at IBIAS and IFB in every bench, as the plan's testbench does, so the bias generator is not part of the study.
- The wire is a lumped model with minimum spacing to both neighbours, so the farthest-column case differs from the nearest only by about 30 Ohm of line. The extracted array will tell how close 4.83 fF per cell is.
- The shared supplies dominate the energy of a k = 1 word. At tt its own VDDML delivers 22 uA for the 1.37 ns to MLOFF, about 36 fJ of the 124 fJ counted (``corners_energy.txt``), so the eighths of VDDSA and of the dummy word make up most of the rest. The masters (5.5 and 17.5 uA), the replica (7 uA) and the gates of the source switches, which the latch charges at every MLOFF, are the likely share of VDDSA. No run splits it further.
- VBIAS carries 600 um2 of decoupling to keep the kick under 5 mV, and the reference block's bank, with the same decoupling, kicks 6.4 to 8.4 mV at its higher current in its search runs.
- The reference's own search runs use 28 uA at IBIAS, about 1.8 times the current that matches the active block's sense time, so their wrong matches at ss, 1.08 V, 0 C say little about the reference at its matched current.
- No layout exists, so the MLSA's area row is not measured. Its three wide devices (MSF and SF at 6 um, MF at 4 um) and RS (0.5 by 12.5 um) make the 30 um2 stretch goal unlikely.
- The load M3 takes its gate from VBIAS instead of a separate VLOAD line, which the plan's pin list still names.
- The energy bench runs the active block again with each run of the reference, which doubles its cost.
