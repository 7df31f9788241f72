Corner study
============

The specification's corner list pairs the slow process with low supply and high temperature, and the fast process with high supply and low temperature. Two crossings lie outside it, the slow process cold and the fast process hot at low supply. Before the corners count as closed, the shortest bench of each block is run once at both crossings, outside CI, with 40 mismatch samples at each. This page gives the results for release 1, whose shortest bench is the mirror bench on ``mirror_p4``.

How it was run
--------------

Both crossings were run with ``signoff sim`` on the extracted ``mirror_p4`` (with its n-well guard ring), using the same 40 fixed mismatch seeds as the sign-off run.

.. code-block:: sh

   signoff sim signoff/primitives.toml mirror --corner ss --samples 40 --at vdd=1.08 --at temp=0
   signoff sim signoff/primitives.toml mirror --corner ff --samples 40 --at vdd=1.08 --at temp=85

The corners of the list come from ``signoff run signoff/primitives.toml``, whose output is kept in ``doc/reports/primitives_signoff.txt``.

Results
-------

The ratio error is abs(Iout/(4 Iin) - 1) without mismatch, and the mismatch figure is sigma/mean of Iout/(4 Iin) over the 40 samples. The ratio error row already runs every combination of 1.08 V and 1.32 V with 0 C and 85 C at each process corner, so it holds both crossings, and the crossing runs give the same values. What the crossing runs add is the mismatch at those two points.

.. list-table::
   :header-rows: 1

   * - Point
     - Process, supply, temperature
     - Ratio error (at most 0.02)
     - Mismatch (at most 0.015)
     - Run
   * - tt
     - tt, 1.20 V, 27 C
     - 0.0052 or less over the grid
     - 0.0111
     - sign-off run
   * - ss
     - ss, 1.08 V, 85 C
     - 0.0071 or less over the grid
     - 0.0099
     - sign-off run
   * - ff
     - ff, 1.32 V, 0 C
     - 0.0091 or less over the grid
     - 0.0118
     - sign-off run
   * - slow and cold
     - ss, 1.08 V, 0 C
     - 0.0071
     - 0.0116
     - crossing run
   * - fast and hot
     - ff, 1.08 V, 85 C
     - 0.0015
     - 0.0101
     - crossing run

Both crossings meet both rows. The slow and cold crossing gives a larger mismatch than the listed slow corner (0.0116 against 0.0099), because the mirror runs at a smaller overdrive there, where the threshold term weighs more. It still leaves 23 % of the 0.015 limit. No row is added and no line is listed for the mirror.

What is not covered
-------------------

The 40 samples at each crossing use the same seeds as the corners of the list, so the five mismatch figures are not independent draws. The TCAM core block's crossings are given in the next section.

Core block
----------

The shortest bench of the TCAM core block is its search bench. ``make crossings`` ran it on the extracted ``tcam8x16`` at both crossings, once without mismatch and over 40 samples, and wrote ``doc/reports/block_slow_cold.txt`` and ``doc/reports/block_fast_hot.txt``.

.. code-block:: sh

   signoff sim signoff/tcam.toml search --corner ss --at vdd=1.08 --at temp=0 --samples 40
   signoff sim signoff/tcam.toml search --corner ff --at vdd=1.08 --at temp=85 --samples 40

.. list-table:: Worst at each crossing, without mismatch and over 40 samples
   :header-rows: 1

   * - Point
     - Wrong values (0)
     - t_ml0 (at most 1.5 ns)
     - I_ML1/I_ML0 (at most 0.75)
     - Onset less SP of the k = 1 lines
   * - slow-cold, no mismatch
     - 0
     - 1.458 ns
     - 0.728
     - 574 mV
   * - slow-cold, samples
     - 0
     - 1.570 ns, 5 of 40 over
     - 0.814, 21 of 40 over
     - 441 mV
   * - fast-hot, no mismatch
     - 0
     - 1.118 ns
     - 0.546
     - 254 mV
   * - fast-hot, samples
     - 0
     - 1.213 ns
     - 0.676
     - 103 mV

The block meets every row without mismatch at both crossings. Slow and cold, samples miss the sense time and the current ratio, as at the slow corner of the list, where samples whose dummy word trails the slowest matching word by longer keep the mismatching lines on I_BIAS for longer (the core block guide, Results). This miss is not mended, and it stays listed in ``signoff/pending`` under ``glomatch:study:corner_crossings``. Fast and hot, no sample reads a wrong word, and the closest k = 1 line stays 103 mV below the feedback onset when MLOFF rises. Beside the drawn array the study kept 136 mV there. The sign-off row ``wrong_matches_fast_hot`` holds this crossing.

MLSA study beside the drawn array
---------------------------------

Before the block was built, the MLSA design study's ``search_af_array`` bench, which places the drawn array's extracted netlist beside the schematic sense amplifiers, bank and latch, ran 40 samples at each crossing.

.. code-block:: sh

   signoff sim signoff/mlsa_study.toml search_af_array --corner ss --at vdd=1.08 --at temp=0 --samples 40
   signoff sim signoff/mlsa_study.toml search_af_array --corner ff --at vdd=1.08 --at temp=85 --samples 40

.. list-table:: Worst of 40 samples at each crossing
   :header-rows: 1

   * - Point
     - Wrong values (0)
     - t_ml0 (at most 1.5 ns)
     - I_ML1/I_ML0 (at most 0.75)
     - Onset less SP of the k = 1 lines
     - Run
   * - slow-cold
     - 0
     - 1.403 ns
     - 0.725
     - 534 mV
     - ``doc/reports/study/array_slow_cold_samples.txt``
   * - fast-hot
     - 0
     - 1.080 ns
     - 0.611
     - 136 mV
     - ``doc/reports/study/array_fast_hot_samples.txt``

Both crossings meet the search rows. The fast-hot crossing leaves the least room between SP of a k = 1 line and the feedback onset, which is where the design review's finding 19 builds a wrong match from a 3.6 sigma sample.

