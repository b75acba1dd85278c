Device tables
=============

The sizing engine reads gm/ID tables of sg13_lv_nmos and sg13_lv_pmos. One batch
ngspice run for each process and temperature loads the kit's cornerMOSlv once and
holds one instance of each device at each length, so a single nested DC sweep of
VGS and VDS fills every table of that corner. ``make tables`` (``codtank tables
--plot``) builds them in build/gmid/, one run folder for each corner with the
kit's .spiceinit copied beside the deck, PDK=ihp-sg13g2 and one ngspice thread.
The tables are never committed.

Grid
----

Each instance is a pair of 5 µm fingers (W = 10 µm, ng = 2), the finger width
that every device of ``lna`` is drawn near. The shared drain gives the junction area per width of the
inside of a finger row, while the two outer sources carry the end diffusion.

A second instance of 20 fingers (W = 100 µm) at each length carries the
capacitances only. The kit's subcircuit sets the diffusion areas and perimeters
from the finger count, and the overlap capacitances hold a fixed part at the
gate ends, so every capacitance per width has the form a + b/ng for an even
count. The two instances give a and b, and the engine takes the capacitances of
a drawn device at its own finger count. With the two-finger values alone, the
engine read the source junction of a 70-finger M1 half 70 % high and its
overlap capacitances 17 to 27 % high against an .op of the schematic of commit
16db99b at tt, which put the input and the tank of the engine about 190 fF and
70 fF per side above ngspice.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L
     - 0.13, 0.15, 0.18, 0.22, 0.26, 0.35, 0.5, 0.7 and 1.0 µm
   * - VGS
     - 0.05 to 1.26 V in 10 mV steps
   * - VDS
     - 0.01 to 1.26 V in 10 mV steps (at VDS = 0 gm/ID is undefined)
   * - VSB
     - 0

The PMOS has its source and bulk at a 1.2 V supply, and its VGS and VDS are stored
as magnitudes. PSP reports currents, conductances and thresholds positive for both
types, so they are stored as reported, and a table with any quantity at or below zero
is refused. That check found a slightly negative gm of the 1 µm PMOS at VGS = 0 and
\|VDS\| above 1.2 V at ff_m40 (gate-induced drain leakage), where gm/ID has no meaning,
so the sweep starts at VGS = 50 mV.

The corners are read from the locked limits and the crossings configuration, so a
corner added there gets its table on the next run.

.. list-table::
   :header-rows: 1

   * - Table
     - Models
     - Temperature
     - Sign-off corners
   * - tt_27
     - mos_tt
     - 27 °C
     - tt
   * - ss_85
     - mos_ss
     - 85 °C
     - ss_hot
   * - ff_m40
     - mos_ff
     - −40 °C
     - ff_cold
   * - ss_m40
     - mos_ss
     - −40 °C
     - ss_cold
   * - ff_85
     - mos_ff
     - 85 °C
     - ff_hot_low, ff_hot_high
   * - ss_27
     - mos_ss
     - 27 °C
     - ss_passives_low
   * - ff_27
     - mos_ff
     - 27 °C
     - ff_passives_high

Quantities
----------

Every quantity comes from the operating-point variables of the PSP instance inside
the kit's subcircuit, divided by W where the name ends in ``_w``.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Definition
   * - id_w
     - A/m (µA/µm)
     - channel current ids over W
   * - gm_id
     - S/A
     - gm/ID
   * - gm_w, gmb_w, gds_w
     - S/m
     - gm, gmb and gds over W
   * - gm_gds
     -
     - intrinsic gain gm/gds
   * - cgg_w
     - F/m
     - cgg + cgsol + cgdol
   * - cgs_w, cgd_w
     - F/m
     - cgs + cgsol, cgd + cgdol
   * - cdb_w, csb_w
     - F/m
     - cdb + cjd, csb + cjs
   * - css_w, cdd_w
     - F/m
     - css + cgsol + cjs, cdd + cgdol + cjd, the self capacitances of the
       source and the drain with the other terminals held
   * - cdg_w
     - F/m
     - cdg + cgdol
   * - cds_w, csd_w
     - F/m
     - the intrinsic transcapacitances cds = −∂Qd/∂Vs and csd = −∂Qs/∂Vd,
       signed (cds is negative in saturation)
   * - the capacitances with ``_wide``
     - F/m
     - the same of the 20-finger instance
   * - the capacitances with ``_drawn``
     - F/m
     - the same of one 5 µm finger written as Magic extracts it (half of each
       shared diffusion, 0.95 µm² and 5.38 µm of perimeter, pre_layout=0)
   * - ft
     - Hz
     - gm/(2π·cgg), with the total cgg above
   * - vth, vdsat
     - V
     - vth and vdss
   * - gamma
     -
     - sid/(4kT·gm) at the corner temperature

Note that PSP reports its intrinsic capacitances apart from the overlap and junction
capacitances. At L = 0.13 µm the intrinsic cgg is about a quarter of the gate
capacitance, so an fT taken from it alone reads about four times high. The tables
add the overlaps and junctions. gmb and csb are kept because the source of M1 is
the RF input, where the input conductance is gm + gmb. gamma tends to gds/gm in
triode and is only meaningful in saturation. The PMOS gamma is 1.1 to 1.9, because
the kit sets the PMOS thermal-noise factor fnto to 1.85 (1.0 for the NMOS).

Reading the tables
------------------

.. code-block:: python

   from codtank import tables

   m1 = tables.load("ss_hot")["sg13_lv_nmos"].at(l=0.13e-6, vds=1.2, gm_id=12.6)
   width = 2.9e-3 / m1["id_w"]

``load`` takes a sign-off corner name or a table name. ``at`` takes L and VDS and
either VGS or gm/ID, and returns every quantity with the VGS it used. VGS and VDS
are interpolated linearly. Between two lengths each quantity is interpolated as a
power of L, at equal VGS or at equal gm/ID. A gm/ID request is answered on the
strong-inversion side of the gm/ID peak. A request outside the swept range raises
``TableRangeError`` with the quantity and the range, and nothing is extrapolated.

``engine.capacitances`` interpolates the capacitances in 1/ng between the
two instances. ``tests/test_tables.py`` holds the result against an ac run of a
76-finger NMOS (beyond the wide instance) and a 4-finger PMOS (between the two)
within 2 %, and the drawn capacitances against an op of a 42-finger NMOS row
and a 4-finger PMOS row written finger by finger as the extraction writes
them. pre_layout=0 trims the overlap, but the kit gives each instance its own
gate fringe, so an extracted NMOS row has about 13 % more drain capacitance
than the schematic device of the same width. The transcapacitances can change
sign between two lengths, so they are interpolated linearly in log L there. An odd count gives the source and the drain alike in the kit, so
there the interpolation is close but not exact, and the engine keeps its finger
counts even.

A table is reused only when its cache key is unchanged. The key is a hash of
codtank's version, the table code, the deck, the kit's .spiceinit,
cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and the PSP OSDI
files. ``codtank tables --force`` rebuilds every table.

``make tables`` runs the command every time and passes it ``--stamp
build/gmid/stamp``, which it touches only when it built a table. The design
file depends on the stamp, so one ``make design`` solves again after any
change of the tables' inputs, and a run that reused every table leaves the
design alone. The design must not depend on the table files themselves,
whose times make reads before the tables recipe rewrites them.
``tests/test_makefile.py`` holds both, with a stand-in for the venv's python.

Accuracy
--------

Off the grid, the error is set by the length axis. We compared the tt table with a
second sweep at eight lengths between the table's (0.14 to 0.85 µm), with VGS and
VDS halfway between grid points, over gm/ID from 6 to 20 S/A
(``tests/test_tables_interpolation.py`` run as a script on commit 29740ba).

.. list-table::
   :header-rows: 1

   * - Worst error
     - NMOS at equal VGS
     - NMOS at equal gm/ID
     - PMOS at equal VGS
     - PMOS at equal gm/ID
   * - id_w
     - 2.8 %
     - 0.6 %
     - 2.3 %
     - 1.3 %
   * - gds_w
     - 3.0 %
     - 1.2 %
     - 2.3 %
     - 1.6 %
   * - cgg_w
     - 0.5 %
     - 0.4 %
     - 0.2 %
     - 0.2 %
   * - ft
     - 3.0 %
     - 0.9 %
     - 1.7 %
     - 1.1 %
   * - gamma
     - 1.0 %
     - 0.8 %
     - 0.7 %
     - 0.6 %

The test holds every quantity within about 1.5 times these figures. At a table
length, the VGS and VDS interpolation alone was within 0.22 % of a direct .op at
eight points for each device (L = 0.13 and 0.26 µm, commit c97b946). Five
lengths interpolated in 1/L read cgg_w up to 13 % high and the PMOS gds_w up to
22 % off between lengths, so the grid has nine lengths and the interpolation is
a power law. Designs should keep to table lengths where they can.

Checks
------

The tables are held against separate decks at VGS = 0.48 V, VDS = 1.2 V and
L = 0.13 µm (``tests/test_tables.py``, commit 29740ba). fT is compared with gm from
an .op and cgg from the gate admittance of an .ac run. gamma is compared with the
white part of the drain noise of a .noise run, taken from the spectra at 1 and
2 GHz with the 1/f part removed.

.. list-table::
   :header-rows: 1

   * - Device, table
     - fT table
     - fT separate deck
     - gamma table
     - gamma .noise
   * - sg13_lv_nmos, tt_27
     - 15.48 GHz
     - 15.48 GHz
     - 0.913
     - 0.925
   * - sg13_lv_pmos, tt_27
     - 9.17 GHz
     - 9.17 GHz
     - 1.301
     - 1.302
   * - sg13_lv_nmos, ss_85
     - 13.17 GHz
     - 13.17 GHz
     - 0.869
     - 0.879

The tolerance is 2 %. The NMOS gamma reads 1.1 to 1.3 % below the .noise run at
both temperatures. The cause of that difference was not traced.

gds, gmb, cgs, cgd, cdb and csb are compared with the admittances of an .ac run in
which each terminal is driven in turn, and vth and vdsat with an .op of the same
deck, at the same point for both devices at tt (commit b267fbe). They agree within 0.35 % (cdb of
the NMOS) against a tolerance of 2 %, and vth and vdsat within 0.01 %.

The first hand run of the plan (sg13_lv_nmos, L = 0.13 µm, VGS = 0.48 V,
VDS = 1.2 V, tt) used 10 µm fingers (W = 300 µm, 30 fingers). An .op of that
geometry gives the hand run's current and gm/ID again, and the table at 5 µm
fingers agrees with an .op of its own geometry to 0.5 %.

.. list-table::
   :header-rows: 1

   * - At the hand-run point
     - Hand run
     - .op, 10 µm fingers
     - Table, 5 µm fingers
   * - gm/ID
     - 12.6 S/A
     - 12.60 S/A
     - 13.24 S/A
   * - ID for W = 300 µm
     - 3.29 mA
     - 3.30 mA
     - 2.72 mA
   * - gamma
     - 0.88
     - 0.907
     - 0.913

The 5 % in gm/ID and 18 % in current between the two finger widths is the narrow-
width dependence of the kit's model, so a device must be sized from a table at its
own finger width. gamma is 3 % above the hand run's 0.88 at both widths. That case
is kept as an expected failure in ``tests/test_tables.py`` and is a listed miss.

Cost
----

``make tables`` starts seven ngspice processes, one for each table. On the 8-core
machine, commit 29740ba, ``codtank tables --force``:

.. list-table::
   :header-rows: 1

   * - Jobs
     - Each corner
     - All seven
   * - 1
     - 5.4 to 6.2 s
     - 39.4 s
   * - 2
     - 5.5 to 6.0 s
     - 22.5 s
   * - 7
     - 5.7 to 6.5 s
     - 6.5 s

The plots take a few seconds more. In the review of commit 5a85a77,
``taskset -c 0,1 bash .ci/run`` on a clean clone spent 96 s in the tables stage,
which includes creating the Python environment and drawing the plots.

Figures
-------

``make figures`` (``codtank tables --figures doc/figures``) writes the tt plots of
both devices into doc/figures/. Each shows ID/W, fT and gm/gds against gm/ID at
\|VDS\| = 1.2 V for every length.

.. image:: figures/gmid_sg13_lv_nmos_tt_27.png

.. image:: figures/gmid_sg13_lv_pmos_tt_27.png
