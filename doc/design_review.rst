Design review table
===================

This table holds the eleven findings of the Design review of the glomatch
plan, the four cases of a second design review of the glomatch
architecture, findings 16 and 17 from the Design review's section Probe
of the candidate, findings 18 to 22 from a fresh review of the chosen
MLSA, findings 23 to 25 from the benches of the drawn bias bank, and findings 26 to 29 from the benches of the core block. For each one you find the failing case, its severity, the fix
or the reason for none, and the test or run that covers it.

A finding is high when it gives a wrong search result or when a specification
row is missed, including a miss that the measurement hides. It is medium when
it wastes current that no row measures. Figures quoted from either review are
the reviews' own estimates, not results of a run of this project. The second
review simulated nothing. Findings 16 and 17 come from a schematic probe of
the candidate with four words, run outside this project. Findings 18 to 22
come from a review that was given only the specification's limits, the MLSA
design study and the cell netlists, and that worked each case in small ngspice
runs of its own with lumped match lines. Its report is
``doc/reports/mlsa_review.txt``, and its decks are not kept.

Release 1 built the primitives. Before the core block was laid out,
the MLSA design study ran its sense amplifiers, bias bank and latch at
schematic level on an eight-word array, and its benches and meter tests now
cover findings 1 to 9, 16 and 17 at that level. The checks
on the extracted block stay on the pending list under the row named in the
last column until they pass.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 32 10 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1, charge sharing at search start
     - The source switches sat between the current sources and SP. Their drain
       nodes charged to VDDML while idle and dumped that charge onto SP when EN
       rose, so every word could trip at once, the k = 16 words and the dummy
       included.
     - high
     - The switches MS are placed on the supply side of MB and SF, so no node
       held at VDDML meets SP or ML (the glomatch architecture, section
       Active-feedback MLSA).
     - The study's search benches print ``sp_peak_mv``, the highest SP of the
       k = 16 words and the dummy in the first 200 ps, over the grid, the
       crossings and 40 samples at tt: at most 32.6 mV over the grid and
       35.6 mV over the samples (``doc/reports/study/``). The meter test
       ``tests/search_meter.test`` checks the figure on known waveforms. The
       0.3 V check on the extracted block stays pending under
       ``tcam:spec:wrong_matches``.
   * - 2, VBIAS kick
     - The same switch edge coupled the drains of all nine MB devices onto
       VBIAS. By the review's estimate I_BIAS rose by about 30 % for several
       nanoseconds.
     - high
     - MOS decoupling on VBIAS, VFB and VRES in the bias bank, sized to keep
       the kick under 5 mV.
     - The study's search benches print ``vbias_kick_mv``: at most 3.6 mV with 600 um2 of decoupling
       on VBIAS. The meter
       test checks it with kicks up and down. The bank's ``kick`` bench on the
       extracted bank, MLSA column and latch holds the row ``kick`` (VBIAS,
       VFB and VRES within 300 ps) and the row ``vbias_search`` (VBIAS within
       1.5 ns) to 5 mV, at most 4.26 and 4.33 mV over the grid with 750 um2
       on VBIAS (the bias bank guide, Results). The block's search bench
       holds VBIAS within 5 mV in every run, at most 2.86 mV in the tcam sign-off run.
   * - 3, results decay after MLOFF
     - Once MLOFF shut the sources, FB recovered and MLOFF fell, so a plain
       buffer on SRCOFF turned every source back on and the results changed
       before the controller sampled them.
     - high
     - A keeper on FB gated by MLSO and EN, and SRCOFF made a latch that MLOFF
       sets and only EN low clears.
     - The study's search benches hold EN high for 20 ns after MLOFF, sample
       MLSO 200 ps after MLOFF and 100 ps before EN falls, and add one for
       every search without exactly one MLOFF edge. ``wrong_matches`` is 0
       over the grid and 1 in one of 40 samples at tt, which is recorded in the
       pending row ``tcam:spec:wrong_matches_mc``.
       The meter test forces outputs that are right at the first sample and
       wrong at the second, and two MLOFF edges.
   * - 4, sense time over budget
     - The first hand budget took the kit threshold as M1's decision level, but
       FB falls in time only near SP = 0.5 V. The review's estimate of t_ml0 at
       tt exceeded the specification's 1.5 ns.
     - high
     - The hand budget is redone with the real decision level and capacitances,
       and the sizes come from a schematic study before layout (the glomatch
       architecture, section Design study).
     - The MLSA design study at schematic level, with all rows at three
       corners, the grid, the crossings and 40 samples at tt. ``t_ml0_ns``
       is at most 1.410 ns over the grid and 1.492 ns over the samples.
   * - 5, match-line capacitance
     - The budget took 1.6 fF of match-line load per cell. The kit's values
       give 2.4 to 2.9 fF, so a word's match line carries 40 to 48 fF, and SP
       adds about 4 fF.
     - high
     - The budget uses 45 fF per word and 4 fF on SP.
     - The study's ``budget`` bench and ``tools/wire_capacitance.tcl`` give
       4.83 fF per cell at tt from the kit (2.75 fF of devices with 0.5 um
       compare devices and 2.08 fF of minimum-spaced Metal2), above the
       review's 2.4 to 2.9 fF, and the study netlist uses them. The ``mlcap``
       bench of the extracted array reads 2.45 to 2.49 fF per cell over the
       three corners (``tcam_signoff.txt``), inside the review's range, and the
       project's row match_line_cell_load holds it below the study's 4.83 fF.
   * - 6, M2 gate on VDD
     - With its gate on VDD, M2 conducts best at high supply and low
       temperature, so SP separates from ML least there. By the review's
       estimate both the sense time and the energy ratio missed their limits at
       1.32 V and 0 C.
     - high
     - M2's gate is driven by VRES from an NMOS replica in the bias bank. The
       counted overheads are kept within 0.2 of the ratio, with masters at no
       more than a quarter of an output's current and a small load current.
     - The study's search and energy benches over the full V and T grid at
       each corner, 1.32 V and 0 C included, with M2 on VRES from the
       replica: t_ml0 at most 1.410 ns and the energy ratio at most
       0.719 (ff, 1.32 V, 85 C). On the extracted block ``t_search`` is
       met, and ``energy_ratio`` stays pending under
       ``tcam:spec:energy_ratio`` (the core block guide, Results).
   * - 7, late feedback
     - I_FB switched on with the same FB edge that flipped MLSO, so the
       feedback acted only after the decision. A current ratio taken on VDDML
       looked good only because it included the charge of SP.
     - high
     - SF grades I_FB with FB, so feedback flows well before the skewed
       inverter switches. A sense resistor RS in series with each match line
       carries the current measurement.
     - The study's ``iml1_over_iml0`` on RS currents: at most 0.711 over the grid, but 0.936 in the worst
       of 40 samples at tt, recorded in the pending row ``tcam:spec:iml_ratio_mc``.
       The meter test
       ``tests/search_meter.test`` includes a word whose VDDML current differs
       from its RS current, which the figure must not see. On the extracted
       block ``iml_ratio`` is met, and ``iml_ratio_mc`` stays pending under
       ``tcam:spec:iml_ratio_mc``.
   * - 8, ibias bench measured leakage
     - The DC bench kept EN high, so the dummy raised MLOFF and shut every
       source. The spread was then computed on switch leakage.
     - high
     - A transient bench with the dummy's VDDML at 0 V. It fails unless MLOFF
       and SRCOFF stay low and the mean word current is within 10 % of nominal.
     - The study's ``ibias_af`` bench holds the dummy's VDDML at 0 V and fails
       unless MLOFF and SRCOFF stay low and the mean is within 10 % of the
       set current: 21.8 to 22.2 uA over the grid against 22 uA, and a
       spread of at most 0.0155 over 40 samples at tt.
       ``tests/ibias_meter.test`` makes MLOFF or SRCOFF
       rise in the window, as a dummy left at VDD would, and the bench must
       fail. On the extracted block ``ibias_spread`` and
       ``ibias_spread_mc`` are met.
   * - 9, M2 fault cannot fail as written
     - A wider M2 lowers SP of a mismatching line, so no width makes that line
       read as a match. The planted fault escaped, or counted as caught only
       because MLOFF never rose.
     - high
     - Fault m2_resistive (narrower, longer M2) must fail wrong_matches. Fault
       m2_widened, at a factor that keeps every output defined, must fail
       t_search. The fault as first worded stays pending with this analysis.
     - The study's M2 sweep (``make m2_sweep``): at a third of the width and
       three times the length, 2 wrong MLSO samples at tt, and at four times
       the width every output right and t_ml0 1.80 ns. The search bench
       stops with exit 1 when MLOFF never rises. On the block, m2_resistive
       fails ``wrong_matches`` and m2_widened fails ``t_search`` (the core
       block guide, Faults), and the fault as first worded stays pending
       under ``glomatch:fault:m2_widened_ml1_match``.
   * - 10, CI budget
     - The search run was budgeted below the measured time of a synthetic
       array, and several benches ran long or sequential transients. By the
       review's estimate CI took 61 minutes on 8 cores and 168 on 2.
     - high
     - The budget is kept in CPU minutes for 2 and 8 cores, with one 2.5 ns
       search per run at a 20 ps step, three reference runs in the energy bench
       and the system test on the trimmed two-word array tcam2x16.
     - ``.ci/run`` logs the wall time of each stage. One extracted search run
       is timed as soon as the block exists. The 2-core budget stays on the
       pending list as ``glomatch:budget:ci_two_cores`` until ``make check``
       pinned to two cores ends within it.
   * - 11, power-down and energy window
     - In PD the reference sinks still drew current from VDDSA, and after PD
       nothing waited for VBIAS to settle. The energy window closed before the
       switched nodes recharged.
     - medium
     - PD-gated series switches and a clamp on the reference pins, a wake-up
       count and a search time-out in the controller, and the energy window
       extended to 300 ps after EN falls.
     - The standby bench with the sinks on and off, and a transient from PD
       falling to a first search at ss, 1.08 V, 0 C. Not built, so nothing
       covers it yet. Pending row ``tcam:spec:standby``.
   * - Second review 1, idle current between searches
     - While EN is low, SRCOFF is cleared, so the switches MS conduct while MR
       holds SP at VSS, and each word's I_BIAS runs to ground. By the second
       review's estimate nine words draw about 90 uA while the block waits. The
       energy window opens at EN rising and standby runs with PD high, so no
       row sees this current.
     - medium, current is wasted but no result or row is wrong
     - In both blocks the MS gates are driven by SRCOFF OR NOT EN. The switches
       then close at EN rising, and the VBIAS check of finding 2 covers that
       edge.
     - A check of the supply current with PD low and EN low. Not built, so
       nothing covers it yet. Pending row ``tcam:spec:idle_current``.
   * - Second review 2, wake-up without VRES
     - PD removes the replica's current, so VRES falls below M2's threshold.
       The wake-up time covers VBIAS only. A search before VRES recovers finds
       M2 off in every word, so mismatching words read as matches and the
       controller reports a hit with no error.
     - high, a wrong search result with no error
     - Wake-up is defined as the settling of VBIAS, VFB, VRES and VLOAD, and
       the controller's hold-off covers that time.
     - A tcam8x16 bench that searches mismatching words right after the
       enforced hold-off, at every corner. Not built, so it stays pending
       under ``tcam:spec:wake_search``. The bank's ``bank_wake`` bench already
       waits for VBIAS, VFB and VRES at every corner (finding 18).
   * - Second review 3, shipped block never written
     - Only tcam2x16 is written and read. A word-line swap made alike in the
       top netlist and the layout of tcam8x16 passes LVS and every search, yet
       a write lands in the wrong word. Read disturb and write strength are
       tested at a quarter of the real bit-line load.
     - high, data lands in the wrong word while every row passes
     - A write, read and search run on the extracted tcam8x16 at each corner,
       with different data in the D0 and D1 cells of every word, counted in
       system.errors. The run adds to the CI budget of finding 10.
     - The system bench on tcam8x16. Not built, so nothing covers it yet.
       Pending row ``tcam:spec:pattern_errors``.
   * - Second review 4, dummy current left out of the energy
     - The energy per word counts its own VDDML pin and one eighth of VDDSA, so
       the dummy's current on VDDML[8] is left out, although the glomatch
       architecture, section Conventional CR-MLSA, counts the dummy's I_FB as
       an overhead. By the second review's estimate the ratio is 0.79 without
       it and 0.81 with it, over the specification's 0.80.
     - high, a missed specification row reads as met
     - In both blocks, one eighth of the VDDML[8] current is added to the
       sensing energy per word.
     - The energy bench with the corrected definition. Not built, so nothing
       covers it yet. Pending row ``tcam:spec:energy_ratio``.
   * - 16, current ratio through RS
     - In the probe, I_ML1/I_ML0 through RS came out 0.87 to 1.5 in every
       variant tried, against the row's 0.75, while the VDDML charge of the
       same runs read 0.44 to 0.9. ML0's current through M2 falls after
       separation, and I_FB started only a few hundred picoseconds before
       MLSO because the feedback stage ran on about 1 uA.
     - high, a specification row is missed
     - The study searches for feedback that starts early and runs long, with
       a low separation level, a feedback stage biased near I_FB and the
       dummy word's margin. The ratio stays measured through RS, and the row
       is listed as pending if no topology meets it.
     - The study's ``search_af`` bench prints ``iml1_over_iml0`` from the RS
       currents for the rows iml_ratio and iml_ratio_mc. The grid and the
       corners meet 0.75, with at most 0.711 at ss, 1.08 V, 0 C
       (``grid_search.txt``). The worst of 40 samples at tt reads 0.936
       (``samples_tt.txt``), a miss that is recorded in the pending row
       ``tcam:spec:iml_ratio_mc``. The rows on the extracted word rows
       run in the core block's search bench. The block meets
       ``iml_ratio`` over the grid, at most 0.728, and misses
       ``iml_ratio_mc`` at ss, up to 0.783 (the core block guide, Results),
       which stays pending.
   * - 17, bias-line kick
     - In the probe, four words starting at once moved VBIAS by 4 to 11 mV
       with 1 pF of decoupling, against the search bench's 5 mV. Nine words
       move it further.
     - medium, the study's kick stays under the search bench's 5 mV
     - The bank's decoupling is sized from the kick measured on the extracted
       bank, or the switches are arranged so that the source node of MB does
       not swing when EN rises.
     - The study's bank carries 600 um2 of PMOS decoupling on VBIAS, and its
       search benches print ``vbias_kick_mv`` with nine words starting at
       once. The kick is at most 3.59 mV over the grid and the corners,
       reached at ss, 1.08 V, 85 C (``grid_search.txt``), and at most
       3.28 mV over 40 samples at tt (``samples_tt.txt``). The decoupling is
       now sized from the kick bench of the extracted bank, with all nine
       words starting at once. VBIAS carries 750 um2, which holds its move to
       4.33 mV over the whole search (the bias bank guide, Results). The
       block's search bench fails a run whose VBIAS moves by more than 5 mV,
       and no run of the sign-off does.
   * - 18, search right after power-down
     - At tt, 1.2 V, 27 C a search issued 200 ns after PD falls reads every
       word as a match, with a normal MLOFF. VBIAS falls through 600 um2 of
       decoupling on the 5 uA master and settles within 5 mV only after
       1.41 us, and VRES, fed through a PMOS on VBIAS, is still 0.20 V at
       200 ns. MB already conducts while M2 is off, so SP charges in every word
       alike. Searches at 150 to 250 ns read all matches at tt, ss and ff, and
       searches stay slower than 1.5 ns until 0.6 to 1 us after PD falls.
     - high, a wrong search result that nothing outside can see
     - The controller's hold-off after PD falls must cover the settling of
       VRES and VBIAS at the slowest corner, at least 1.5 us by this case. A
       bias-ready signal that holds SWOFF high, or a start-up current for the
       replica, would make the block safe on its own.
     - The review's lumped runs (``mlsa_review.txt``). The bank's
       ``bank_wake`` bench on the extracted bank and MLSA column finds VBIAS,
       VFB and VRES within 1 % of their final levels after at most 2182 ns
       (ss, 1.08 V, 85 C), which the row ``bank_wake`` holds below the 4095
       cycles of a 1 ns clock that the controller's 12-bit hold-off counts.
       The block's ``wake`` bench searches mismatching words 2176 cycles after
       PD falls, 6 cycles before that hold-off, and finds no match at tt, ss
       and ff (row ``wake_search``).
   * - 19, replica mismatch at ff and 1.08 V
     - At ff, 1.08 V, 85 C, M2 is close to saturation even on a k = 1 line,
       so SP of that line follows VRES at about -2.9 V/V. With the replica 3
       sigma low and one word's M2, M1, M3 and MB 1 sigma each the wrong way
       (about 3.6 sigma jointly), the k = 1 word reads right 200 ps after
       MLOFF. RST then pulls SP down, which couples FB down, and the half-on
       keeper beats the 0.4 uA load, so the word ends as a match. The replica
       4 sigma low alone turns both k = 1 words into matches.
     - medium, a margin that the samples at the list's corners do not show
     - The review's failing deck, run again with FB, SP and SF's source
       printed (``review_case19.txt``), shows FB of the k = 1 word already falling from 1.0 V to
       0.6 V in the 0.5 ns before RST, with SP at 0.49 V. The word was
       deciding wrongly before SRCOFF, and the keeper only completed it, so a
       latch at SRCOFF would hide the half decision rather than cure it. The
       fix is a smaller spread of VRES (more replica fingers at the same
       current density, at a cost in the bank's steady current) or more
       gate drive on M2. The samples are also run at ff, 1.08 V, 85 C.
     - The review's 400 kit samples at ff, 1.08 V, 85 C read no wrong value.
       The study's 40 samples at the same point read none, with the onset
       136 mV above SP of the worst k = 1 line
       (``array_fast_hot_samples.txt``). The end-of-search change is not
       made, so the case stays open under ``tcam:spec:wrong_matches_mc``.
   * - 20, power-down during a search
     - At ff, 1.32 V, 85 C, PD raised while EN stays high pulls VBIAS to VDDSA,
       which turns off the load M3, while MP is off because EN is high. FB of
       every mismatching word floats down, and 8.4 us later a k = 1 and a
       k = 16 word read as matches, which the keeper then holds.
     - medium, a wrong result in a mode that no row covers
     - EN must be low whenever PD is high. The MLSA column's guide states it,
       and the search controller enforces it. Gating EN with not PD inside the
       block would make it safe on its own.
     - The review's lumped run (``mlsa_review.txt``). The controller is not
       written, so the rule stays open under ``glomatch:controller:search_ctrl``.
   * - 21, energy of the active block
     - The review's own split at tt gives 113 fJ per k = 1 word against 126 fJ
       for the reference at the same sense time, 0.90. The latch takes about
       47 fJ per word and search, more than the word's own 40 fJ, and I_FB
       keeps charging the dummy and the matching lines for 215 to 505 ps
       between MLOFF and SWOFF.
     - high, a specification row is missed
     - The MLSA study tried narrower switches, a narrower I_FB master and a
       smaller latch. None reaches 0.80 while the search rows hold. The review
       adds a switch that cuts each word's I_FB once its own MLSO rises, and a
       shorter path from MLOFF to SWOFF, both untried.
     - The study's ``energy_af_array`` bench reads 0.93 to 1.05 over the grid
       (``array_grid_energy.txt``). The row stays pending under
       ``tcam:spec:energy_ratio``.
   * - 22, short gap between searches
     - At ss, 1.08 V, 0 C, with EN low for 100 ps between two searches, the
       second search returns the first one's result. With 200 ps, MLOFF is
       still high when EN rises, SRCOFF sets again at once and the search is
       lost. 250 ps or more is right.
     - low, the controller decides the gap
     - EN stays low for at least 0.5 ns between searches. The MLSA column's
       guide states it, and the search controller enforces it.
     - The review's lumped run (``mlsa_review.txt``). The controller is not
       written, so the rule stays open under ``glomatch:controller:search_ctrl``.
   * - 23, SWOFF beside VRES in the MLSA column
     - The SWOFF track runs 0.24 um from the VRES track over the full height
       of the MLSA column, 1.54 fF a word in the extracted MLSA. When the
       latch lowers SWOFF at the start of a search, the nine words pull VRES
       down by 9 to 12 mV with 100 um2 of decoupling, against the kick row's
       5 mV. The schematic bench reads 3 mV, since it has no wiring.
     - medium, a project row is missed and M2's gate moves in every word
     - VRES carries 312.5 um2 of decoupling, which holds the kick to 4.26 mV
       over the grid. Moving SWOFF away from VRES, or a quiet track between
       them, would remove the coupling at no area, but the MLSA is signed off
       as drawn and is not changed here.
     - The bank's ``kick`` bench and its hand check, where removing the two
       coupling capacitors from the extracted MLSA removes the kick
       (``bank_kick_hand.txt``).
   * - 24, slow decoupling channels
     - In the kit's NQS transistor model (rfmode=1) a decoupling finger of
       5 um holds only about a third of its capacitance at 1 GHz, and the
       kick bench then reads 6.8 mV on VBIAS and 8.0 to 10.4 mV on VRES at
       tt. The default model, which sign-off uses, shows none of this.
     - medium, a margin that the sign-off model does not show
     - The decoupling is drawn in 1 um channels of the same gate area, which
       keep 95 % of their capacitance at 1 GHz. The area of the decoupling
       rows grows by about 40 %.
     - The length study at tt and runs of the drawn bank with rfmode=1 on its
       decoupling (``bank_decap_nqs.txt``), which read at most 4.36 mV on the
       kick row and 4.26 mV on vbias_search at the points run at tt, ss and
       ff. Sign-off runs the default model, so no row holds this case, and
       ss and ff at 1.32 V, 0 C and at 1.08 V, 85 C were not run.
   * - 25, extracted cells slow the search
     - With the extracted bank, MLSA and latch beside the drawn array, t_ml0
       reaches 1.482 ns at ss, 1.08 V, 85 C, and 14 of 40 samples at ss read
       more than 1.5 ns, up to 1.606 ns. One sample reads an I_ML1/I_ML0 of
       0.766. The wiring of the cells loads SP, the MLSA most and the bank
       by about 1.6 fF a word.
     - high, two specification rows are missed
     - The core block must gain about 0.11 ns at ss, by a smaller SP load in
       the MLSA or more current at an energy cost. It is not mended here.
     - ``make study_drawn`` (the MLSA design study, Results with the drawn
       column and bank). The rows stay pending under ``tcam:spec:t_search_mc``
       and ``tcam:spec:iml_ratio_mc`` until the block's search bench runs.

   * - 26, the block's wires load the MLSA's output inverter
     - The MLSA decides with a skewed inverter whose PMOS is 0.3 um wide, and
       in the block it drives MLSO across the bank and MLOFF down the MLSA
       column to the latch. With both on Metal3 and Metal2, MLOFF rose in
       1.07 ns (10 to 90 %) at ss, 1.08 V, 0 C, the dummy word trailed the
       slowest matching word by 570 ps, and I_ML1/I_ML0 read 0.921 there.
     - high, two specification rows are missed
     - MLOFF and MLSO run on Metal5. The ratio then reads 0.737 and the lag
       247 ps at that point, and t_ml0 falls from 1.552 to 1.506 ns. The
       wider output inverter of finding 28 meets the sense time over the
       grid.
     - The block's ``search`` bench in ``signoff run signoff/tcam.toml``
       (the core block guide, Results). The rows stay pending under
       ``tcam:spec:t_search_mc`` and ``tcam:spec:iml_ratio_mc``.

   * - 27, a k = 1 word matches after MLOFF
     - Sources and SP stayed live up to 343 ps after MLOFF at ff.
     - high, a wrong match
     - RST rises one gate after the latch sets.
     - ``wrong_matches_offset``, and ``wrong_matches_fast_hot`` outside CI
       (``make crossings``).

   * - 28, a gate on MLSO and MLOFF
     - One sg13g2_inv_1 input on each output raised I_ML1/I_ML0 to 0.765
       at ss, 1.08 V, 0 C.
     - high, a row is missed
     - The output inverter is 0.74/1.5 um.
     - The ``search`` bench, which loads them.

   * - 29, MLOFF cuts matching charge short
     - Three matching and three k = 1 words read 0.706 at tt, 0.692 at ff.
     - high, samples hide a miss
     - Open after three attempts, all with a failing fast-hot sample.
     - Row ``iml_ratio_three_mc``, outside CI (``make three_word``).

Points raised and not taken as faults
-------------------------------------

The first review noted that the energy bench needs a matching word to define
the sense time. Word 7 at k = 0 now gives it. It also noted that ss at 1.08 V
and 85 C is not the slowest point for timing in every topology. The binding
rows run the full V and T grid at each process corner, and the crossings are
run once outside CI with 40 samples each (the glomatch architecture, section
Corner study), so no point of the range is left out.

The second review's case 2 states that no bench measures wake-up. The
Measurements section of the glomatch architecture lists none, but finding 11
names a transient from PD falling to a first search at ss, 1.08 V, 0 C. That
run waits for VBIAS only and at one corner. The bank's ``bank_wake`` bench now
waits for VBIAS, VFB and VRES over the grid at every corner, and the search
right after the hold-off stays open with the block.

