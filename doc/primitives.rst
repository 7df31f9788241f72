glomatch primitives
===================

The glomatch package draws four kinds of matched layout on IHP SG13G2: a ratioed current mirror, a common-centroid pair, a matched array and a guard ring. Each generator is a Tcl procedure that runs inside Magic with the kit's technology loaded. It places its transistors through Magic's own ``sg13g2`` device generator, then draws its own wiring, dummies, taps and port labels, and saves the cell as ``DIR/NAME.mag``.

Loading the package
-------------------

Start Magic with the kit's start-up file and load the package from the project's ``lib`` folder.

.. code-block:: tcl

   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
   % lappend auto_path lib
   % package require glomatch

Every generator takes its cell name first and then options in pairs. Widths and lengths are in um and must lie on the 0.005 um grid. A wrong parameter stops the generator with an error that names the parameter and its limit, and no cell file is written. These options are common to the transistor generators.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Limit
   * - ``-type``
     - ``nmos`` or ``pmos`` (``sg13_lv_nmos`` or ``sg13_lv_pmos``)
     -
   * - ``-w``
     - width of one unit or device in um, split over its fingers
     - each finger at least 0.15 um, on the grid
   * - ``-l``
     - gate length in um
     - at least 0.13 um, on the grid
   * - ``-fingers``
     - fingers of one unit or device
     - a positive integer
   * - ``-kit``
     - process kit
     - ``ihp-sg13g2``, the default
   * - ``-dir``
     - folder for the cell file
     - an existing folder

Every row of transistors ends in a one-finger dummy at each end, whose gate, source and drain are tied to the rail of its kind. LVS drops these dummies as shorted devices, so the hand netlists leave them out.

Current mirror
--------------

``glomatch::mirror`` draws a ratioed mirror in one row. One unit of ``-fingers`` fingers is placed for each count in the ratio, ordered about a common centroid. A ratio with more than one odd count, such as 1:1, has no common centroid, so its units are spread evenly along the row. The gates and the reference drain share a Metal1 bar, each output has its own Metal2 bus, and the sources run down to a tapped Metal1 rail.

.. code-block:: tcl

   glomatch::mirror mirror_p4 -type pmos -w 4 -l 1 -fingers 2 -ratio {1 4} -dir build/mag

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Limit
   * - ``-ratio``
     - units of the reference and of each output, such as ``{1 4}``
     - at least two positive integers

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - IN
     - Metal1
     - reference input, the gates and the reference drain
   * - OUT, or OUT1 to OUTn
     - Metal2
     - output drains, one port for each output
   * - VDD or VSS
     - Metal1
     - sources, dummies and taps

Common-centroid pair
--------------------

``glomatch::ccpair`` draws two devices A and B of four units each in two rows, ABBA above BAAB, with a dummy at both ends of each row. Each row has its gate tracks above it and its drain and source tracks below it, all on Metal2. Metal3 risers at the right end join the tracks of the two rows, and a Metal1 strap at the left end joins the two tapped rails. Both devices share the source S, so the cell serves as a differential pair or as the two halves of a matched mirror.

.. code-block:: tcl

   glomatch::ccpair ccpair_n8 -type nmos -w 2 -l 0.5 -fingers 2 -dir build/mag

The pair takes only the common options. ``-w`` is the width of one unit, so each device is four times as wide.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - DA, DB
     - Metal2
     - drains of A and B
   * - GA, GB
     - Metal2
     - gates of A and B
   * - S
     - Metal2
     - common source
   * - VSS or VDD
     - Metal1
     - body, dummies and taps

Matched array
-------------

``glomatch::matched_array`` draws ``-count`` equal devices in one row at a given pitch, with a dummy at both ends at the same pitch. The gates share one Metal1 bar. Each device has its own Metal2 drain bar, and the sources are either one Metal2 track or one bar a device. A column is the same row turned a quarter turn, so that the first device is at the bottom.

.. code-block:: tcl

   glomatch::matched_array array_p9 -type pmos -w 4 -l 1 -fingers 2 -count 9 \
       -pitch 5 -sources separate -direction column -dir build/mag

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Limit
   * - ``-count``
     - devices, not counting the dummies
     - a positive integer
   * - ``-pitch``
     - distance between neighbouring devices along the row in um, or ``min``
     - at least the smallest pitch of the device, which the error names
   * - ``-sources``
     - ``shared`` for one source net, ``separate`` for one a device
     -
   * - ``-direction``
     - ``row`` or ``column``
     -

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D1 to Dn
     - Metal2
     - drains
   * - G
     - Metal1
     - common gate
   * - S, or S1 to Sn
     - Metal2
     - sources
   * - VSS or VDD
     - Metal1
     - body, dummies and taps

Guard ring
----------

``glomatch::guard_ring`` draws a closed ring of tap diffusion with contacts and Metal1 on all four sides. A ``pwell`` ring taps the substrate, and an ``nwell`` ring taps an n-well drawn under it. When ``DIR/NAME.mag`` exists, the ring is drawn into that cell, so you call it after the generator of the devices it encloses. With ``-box cell`` the ring encloses the cell's whole extent.

.. code-block:: tcl

   glomatch::mirror mirror_p4 -type pmos -w 4 -l 1 -fingers 2 -ratio {1 4} -dir build/mag
   glomatch::guard_ring mirror_p4 -type nwell -width 0.5 -box cell -space 0.3 -dir build/mag

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Limit
   * - ``-type``
     - ``pwell`` or ``nwell``
     -
   * - ``-width``
     - width of each side in um, 0.3 by default
     - at least 0.3 um, on the grid
   * - ``-box``
     - inner box ``{x0 y0 x1 y1}`` in um, or ``cell``, the default
     - four numbers on the grid with x1 above x0 and y1 above y0
   * - ``-space``
     - clearance from the box to the ring in um, 0.3 by default
     - zero or more, on the grid
   * - ``-net``
     - name of the ring's net, VSS for ``pwell`` and VDD for ``nwell`` by default
     - a letter followed by letters, digits or underscores

The ring is labelled with its net on the bottom side. It becomes a port only when the cell has no port of that name yet. Otherwise the ring joins the existing port through the substrate or the well. An ``nwell`` ring around a cell that already holds an n-well fills its whole inside with n-well, because a narrow gap between two wells would break the n-well spacing rule.

Checking dummies and rings
--------------------------

LVS cannot see a missing dummy, because it drops shorted devices, and it cannot see a missing ring where another tap still holds the body. The project's own check ``tools/structure`` finds both. It reads each cell that ``layout/structure.list`` names from ``build/mag``, extracts it with Magic to find the devices at both ends of each row, and traces the ring's tap diffusion around the device region.

.. code-block:: sh

   tools/structure -table layout/structure.list -dir build/mag
   tools/structure -rows horizontal -ring nwell -region pmos build/mag/mirror_p4.mag

A missing dummy prints the cell, the row and the side, and a missing or open ring prints the cell and the region. A file that is missing or cannot be read, or a cell with no device to check, is an error. ``make check`` runs the check on every listed cell.

Signed-off cells
----------------

Every cell below passes DRC, LVS and extraction with wire resistance and capacitance in ``signoff run signoff/primitives.toml``. The areas are the ``area_um2`` figures of that run, whose output is kept in ``doc/reports/primitives_signoff.txt``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Device and unit
     - Arrangement
     - Ring
     - Area (um2)
   * - ``mirror_p4``
     - mirror
     - PMOS, W 4 um, L 1 um, 2 fingers
     - 1:4
     - n-well, 0.5 um
     - 149.0
   * - ``mirror_pmin``
     - mirror
     - PMOS, W 0.15 um, L 0.13 um, 1 finger
     - 1:1
     -
     - 12.1
   * - ``mirror_p124``
     - mirror
     - PMOS, W 1.5 um, L 0.25 um, 3 fingers
     - 1:2:4
     -
     - 66.7
   * - ``mirror_nmin``
     - mirror
     - NMOS, W 0.15 um, L 0.13 um, 1 finger
     - 1:1
     -
     - 9.57
   * - ``mirror_n8``
     - mirror
     - NMOS, W 2 um, L 0.5 um, 2 fingers
     - 1:8
     -
     - 70.2
   * - ``ccpair_nmin``
     - ccpair
     - NMOS, W 0.15 um, L 0.13 um, 1 finger
     - ABBA over BAAB
     -
     - 96.4
   * - ``ccpair_pmin``
     - ccpair
     - PMOS, W 0.15 um, L 0.13 um, 1 finger
     - ABBA over BAAB
     - n-well, 0.3 um
     - 148.7
   * - ``ccpair_n8``
     - ccpair
     - NMOS, W 2 um, L 0.5 um, 2 fingers
     - ABBA over BAAB
     - substrate, 0.5 um
     - 216.3
   * - ``ccpair_p8``
     - ccpair
     - PMOS, W 2 um, L 0.5 um, 2 fingers
     - ABBA over BAAB
     -
     - 185.8
   * - ``array_nmin``
     - matched_array
     - NMOS, W 0.15 um, L 0.13 um, 1 finger
     - 2 in a row, shared sources
     - substrate, 0.3 um
     - 22.5
   * - ``array_pmin``
     - matched_array
     - PMOS, W 0.15 um, L 0.13 um, 1 finger
     - 2 in a column, separate sources
     -
     - 18.6
   * - ``array_n8``
     - matched_array
     - NMOS, W 2 um, L 0.5 um, 2 fingers
     - 8 in a row, shared sources
     -
     - 79.4
   * - ``array_p9``
     - matched_array
     - PMOS, W 4 um, L 1 um, 2 fingers
     - 9 in a column at 5 um, separate sources
     -
     - 269.8

The pairs are large for their devices, because five Metal2 tracks run along each row. Nothing but DRC, LVS and extraction checks the pairs other than ``ccpair_n8`` or any of the arrays.

Measured figures
----------------

The rows below come from the same sign-off run, on the extracted netlists. The mirror rows are the specification's, and the pair rows are the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell and bench
     - Limit
     - Result
   * - mirror_ratio_error
     - ``mirror_p4``, 10 uA in, output at VDD/2, figure abs(Iout/(4 Iin) - 1)
     - at most 0.02
     - worst 0.0091 at ff, 1.32 V, 85 C
   * - mirror_mismatch
     - the same, sigma/mean of the ratio over 40 samples
     - at most 0.015
     - tt 0.0111, ss 0.0099, ff 0.0118
   * - ccpair_offset
     - ``ccpair_n8``, 10 uA a side, sigma of the input-referred offset over 40 samples
     - at most 3.5 mV
     - tt 2.84 mV, ss 2.83 mV, ff 2.84 mV
   * - ccpair_offset_nominal
     - the same without mismatch, over 1.08 V and 1.32 V and 0 C and 85 C
     - at most 0.3 mV
     - at most 0.0023 mV

The pair's bench ``benches/ccpair.sp`` pulls 20 uA out of S, holds both drains at VDD and sweeps the differential input V(GA) - V(GB) from -30 mV to +30 mV in 0.1 mV steps. The offset is the input at which the two drain currents are equal, found by linear interpolation. The bench prints no figure unless the difference of the currents crosses zero exactly once and rises.

Offset against the Pelgrom estimate
-----------------------------------

The kit's mismatch library gives each NMOS instance a threshold shift with a standard deviation of 3.9 mV divided by the square root of m W L (in um), and a mobility factor with 0.5 % divided by the same root. Each device of ``ccpair_n8`` has m W L of 4 um2, so one device has 1.95 mV and 0.25 %. The offset of a pair grows by the square root of 2 over one device, and the current-factor term is divided by gm/Id, which an operating-point run of the bench gives as 20.2 per volt at tt.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - threshold, 1.41 x 1.95 mV
     - 2.76 mV
   * - current factor, 1.41 x 0.25 % / 20.2 per volt
     - 0.17 mV
   * - width and length draws of 4 nm and 2 nm
     - 0.33 mV
   * - all terms in quadrature
     - 2.78 mV

The 40 samples of the schematic gave 2.68 mV at tt (``signoff sim signoff/primitives.toml ccpair --schematic --corner tt --samples 40``), and the extracted cell gave 2.84 mV at tt in the sign-off run. Both lie within the range that 40 samples allow around the estimate, 0.78 to 1.22 times the true sigma in 95 % of draws. The row's limit of 3.5 mV sits just above 1.22 times the estimate, so a layout that adds offset beyond chance fails it. The three corners use the same fixed seeds, so their sigmas are not independent checks.
