Transient benches
=================

The transient benches of ``lna`` are stab, for the ring after a kick with the
input open, startup, for the start from a supply ramp, and iip3 and iip2, for
the intercepts. Each drives the block only through its pins, with the stated
tank and choke of ``tb_lna_sp``, and signoff runs each on the extracted ``lna``
at tt, ss_hot and ff_cold, iip2 over 40 mismatch samples at tt.

Stab bench of lna
-----------------

``tb_lna_stab`` holds the full block ``lna`` through its pins, with the stated
tank and choke of ``tb_lna_sp`` and a source on every control pin. The inputs
see the chokes only. lg and att stay low, because high gain closes the
feedback loop and leaves RL off. ``Ikick`` draws a pulse of 0.5 mA for 80 ps
with 10 ps edges from out_n and delivers it into out_p at tkick = 1 ns, and it
also carries 1 A of AC.

A kick at each of the 48 band and trim settings would take about 22 minutes a
corner, so the bench works in two steps. An AC check of the tank admittance
covers every band and trim code, and the kick then runs at the worst code of
each band. growth_db is the worst of those three kicks.

Admittance check
~~~~~~~~~~~~~~~~

With the kick source as the only AC source, 1/(v(out_p) − v(out_n)) is the
differential admittance at the tank nodes, Ydiff = G + jB. Where B rises
through zero the tank has a resonance, and to first order about that point
its ring decays at σ = G/(dB/dω). A negative G means a growing ring. The check
turns σ into the growth that the kick would read between its two windows,
−8.686·σ·20 ns, so that it speaks in the unit of the row stable.

- The sweep runs from 1.2 to 3.6 GHz in 40 MHz steps at every band and trim
  code, each after its own operating point.
- The zero and G are interpolated linearly between the two points that
  bracket the zero, and dB/dω is a central difference one step either side.
- Every rising zero in the sweep counts, and a code is judged by its worst.
- The worst code of a band is the one with the largest predicted growth, and
  its margin is −20 dB minus that growth.

A code without a rising zero ends the run in an ngspice error
(``code_shows_no_resonance``), as does a zero in the first or last step of the
sweep (``resonance_at_sweep_edge``). Neither leaves a growth_db. We left
``pz`` aside, as it is often unreliable on extracted netlists of this size,
and did not take the half-power width of \|Zdiff\|, which cannot tell a
growing ring from a decaying one.

Kick
~~~~

At the worst code of each band, a transient from the operating point to tkick + 30 ns with a step and largest
step of ring_step = 10 ps gives the peak to peak of v(out_p) − v(out_n) before
the kick, 5 to 10 ns after it and 25 to 30 ns after it, and the growth is
20·log10(late/early). An early ring below 1 µV ends the run in an error
(``kick_left_no_ring``), as does a band without a kick.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - adm_B_codeN_freq_mhz
     - rising zero of B in band B (18, 21, 24) at trim code N, the worst one
       if there are several
   * - adm_B_codeN_g_us
     - G at that zero, in µS
   * - adm_B_codeN_growth_db
     - growth predicted from the admittance
   * - stab_worst_code_B
     - the code of band B with the largest predicted growth
   * - stab_margin_B_db
     - −20 dB minus the predicted growth of that code
   * - kick_code_B
     - the code kicked in band B
   * - ring_B_before_uv, ring_B_early_uv, ring_B_late_uv
     - peak to peak before the kick, 5 to 10 ns and 25 to 30 ns after it, in µV
   * - growth_B_db
     - 20·log10(late/early) of the kick in band B
   * - growth_db
     - the largest growth_B_db, judged by the row stable (at most −20 dB)

Results
~~~~~~~

From ``signoff sim`` on the tree of 9c09381 with the bench of commit 203d4ad, with a scratch
configuration that holds the cells of ``signoff/lna.toml``, ``lna`` at
parasitics "rc" and the stab bench only, one run a corner. The layout of
``lna`` built from 0f7a297, with and without the fault below, compares equal
to the one simulated (KLayout LayoutDiff).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Worst code
     - Margin
     - Growth from the admittance
     - Growth of the kick
   * - tt
     - 1.8 GHz
     - 0
     - 71.42 dB
     - −91.42 dB
     - −90.10 dB
   * - tt
     - 2.1 GHz
     - 0
     - 77.35 dB
     - −97.35 dB
     - −96.57 dB
   * - tt
     - 2.4 GHz
     - 0
     - 79.38 dB
     - −99.38 dB
     - −98.36 dB
   * - ss_hot
     - 1.8 GHz
     - 0
     - 89.15 dB
     - −109.15 dB
     - −108.26 dB
   * - ss_hot
     - 2.1 GHz
     - 0
     - 93.31 dB
     - −113.31 dB
     - −111.42 dB
   * - ss_hot
     - 2.4 GHz
     - 0
     - 88.79 dB
     - −108.79 dB
     - −107.79 dB
   * - ff_cold
     - 1.8 GHz
     - 0
     - 52.41 dB
     - −72.41 dB
     - −71.59 dB
   * - ff_cold
     - 2.1 GHz
     - 0
     - 60.51 dB
     - −80.51 dB
     - −79.52 dB
   * - ff_cold
     - 2.4 GHz
     - 0
     - 67.70 dB
     - −87.70 dB
     - −86.16 dB

growth_db is −90.10 dB at tt, −107.79 dB at ss_hot and −71.59 dB at ff_cold,
so the row stable holds with wide margin. Code 0, the smallest tank capacitor,
is the worst code of every band at every corner, and ff_cold is the worst
corner, as DR13 expects. The worst band is not the highest one, though. At
ff_cold the 2.4 GHz band at code 0 reads −87.70 dB, and the 1.8 GHz band is
worse by 15 dB. That band has the largest vbp leg, and the engine puts its
largest open-input loop gain there too (Design engine, Budgets).

The ring before the kick stays below 0.00002 µV in every run.

Admittance against kick
~~~~~~~~~~~~~~~~~~~~~~~

Every run compares the two at the kicked code. In all the runs above, those
at 5 ps and those with the fault, the kick reads 0.1 to 1.9 dB less decay
than the admittance (0.2 to 1.8 %), never more. Once, a
code that the check did not pick was kicked as well. At ff_cold, 1.8 GHz,
code 15 the admittance gives −85.09 dB and the kick −84.23 dB, from a copy of
the ff_cold deck reduced to that band and code and run by hand with ngspice.

Step and solver
~~~~~~~~~~~~~~~

The same bench with ring_step = 5 ps was run once at tt and once at ff_cold.
The admittance figures do not depend on the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Kick at 10 ps
     - Kick at 5 ps
   * - tt
     - 1.8 GHz
     - −90.10 dB
     - −90.27 dB
   * - tt
     - 2.1 GHz
     - −96.57 dB
     - −96.82 dB
   * - tt
     - 2.4 GHz
     - −98.36 dB
     - −99.23 dB
   * - ff_cold
     - 1.8 GHz
     - −71.59 dB
     - −71.71 dB
   * - ff_cold
     - 2.1 GHz
     - −79.52 dB
     - −79.74 dB
   * - ff_cold
     - 2.4 GHz
     - −86.16 dB
     - −87.28 dB

The 10 ps step reads up to 1.3 % less decay, which errs toward instability and
is 0.26 dB at the row's −20 dB. The error grows with frequency. On the test
resonator at 2.45 GHz it is 1.4 % at 10 ps and 0.1 % at 5 ps. We kept 10 ps
because the 5 ps runs took 4 min 15 s (tt) and 4 min 42 s (ff_cold).

The bench sets ``.option klu``. A copy of the deck without it (SPARSE 1.3) at
ff_cold gave every growth figure within 0.002 dB and every early and late ring
within 0.03 %, in 5 min 12 s against 3 min 1 s.

Run time
~~~~~~~~

In the runs above, each code of the admittance check took about 1.1 s, most of
it the reset and operating point, so the check took about 55 s. Each kick
took about 28 s when run alone. Since commit ed9316c the bench resets once a
band and sets the trim pins of each code by alter, as the sp and noise benches
do (Two-tone benches of lna, Time).

Planted fault m2_width_doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault was planted in a copy of the tree and its build, the layout rebuilt
with ``make layout``, and the bench run at ff_cold on the copy's extracted
``lna``:

.. list-table::
   :header-rows: 1

   * - Band
     - Worst code
     - Margin
     - Growth from the admittance
     - Growth of the kick
   * - 1.8 GHz
     - 0
     - −0.39 dB
     - −19.61 dB
     - −19.43 dB
   * - 2.1 GHz
     - 0
     - 12.87 dB
     - −32.87 dB
     - −32.55 dB
   * - 2.4 GHz
     - 0
     - 30.27 dB
     - −50.27 dB
     - −49.62 dB

growth_db is −19.43 dB, so the row stable misses, and the admittance check
flags the same setting with a margin of −0.39 dB. With ring_step = 5 ps the
kick read −19.47 dB. Half the kick (0.25 mA, band and code as above, run by
hand) read −19.43 dB as well, so the ring is read in the linear range. The
fault misses the row by 0.57 dB only, and was not run at tt or ss_hot.

Tests
~~~~~

``tests/test_benches_lna_stab.py`` runs the control block with its own
stimulus lines on known loads. The load is a parallel RLC at each output whose
C steps with the trim code and whose decay is set for every band and code. It
rings at 1.85, 2.1 and 2.45 GHz, so the windows are whole periods apart.

- Every code's zero, G and predicted growth must equal the closed form within
  0.01 %, 0.1 % and 0.2 %.
- The worst code lies at 0, 6 and 15 in different bands, and the worst band
  is once the lowest and once the highest. Each kick must equal the closed
  form within 1.5 %.
- A worst growth of −19.9 and of −20.1 dB must read on either side of the
  row, and a growing ring (+6 dB) must read positive with a negative G.
- A second, lighter-damped tank in series at 2.9 GHz must be reported at
  every code.
- Resistors alone, a resonance in the sweep's first step, a kick of zero and
  a deck without ring_step must each end in an error without their figure.

The tests also hold that ``lna`` is reached through its pins only, that the
inputs see the chokes only, that the tank and choke equal those of
``tb_lna_sp``, and that every band and trim code sets the pin levels.

Known limits
~~~~~~~~~~~~

- Only high gain is checked. Low gain opens the loop and adds RL, but it has
  not been run.
- The kick and the admittance are differential. A common-mode ring is not
  measured.
- The admittance check is a first-order estimate about each zero. A ring
  outside 1.2 to 3.6 GHz is not seen by it, and the kick sees it only at the
  kicked codes.
- The m2_width_doubled fault is caught by 0.57 dB at one corner.

Startup bench of lna
--------------------

``tb_lna_startup`` holds the full block ``lna`` with the stated tank and choke
of ``tb_lna_sp`` and drives it only through its pins. Each input sees its
choke and a 50 Ω resistor behind a 100 pF capacitor. vdd and every control pin ramp from 0
to their levels in tramp = 1 µs, so the bias generator and its start-up
(MS_P, MS_SENSE, MS_KICK) start from the ramp as they will on the chip. The
bench runs high gain in the 1.8 GHz band at trim code 15. Every bank switch is
then on, so every bottom plate of the banks must find its DC path through its
pull-downs (second review, SR1).

The control block runs five analyses:

- ``op``, for the supply current of the setting;
- ``ac`` from 1.2 to 2.7 GHz in 5 MHz steps, with 1 A of differential current
  from Ikick. The tank's resonance is taken where v(out_p) − v(out_n) has zero
  phase;
- a transient with the ramp in the 1.8 GHz band;
- a transient with the ramp in the 2.4 GHz band, where both band bits are off
  and their plates float up with the outputs, and a change to the 1.8 GHz band
  at tswitch = 5 µs with 2 ns edges;
- a transient from the forced zero-current state, up to tkick. With
  forced = 1 the supply and the pins stand at their levels from t = 0, and
  ``.ic`` holds the reference's gate lines (ref_n at 0 V, ref_p at vdd)
  through the initial operating point, so every other node starts consistent
  with a reference that carries no current. The lines are let go at t = 0.
  Without MS_KICK the reference still starts on the ramp but waits for leakage
  here (Full block lna, Start-up study). With forced = 0 the same ``.ic`` holds
  both lines at the 0 V that the ramp starts from.

Each transient reads the vdd current at tkick = 6 µs. The ring is counted in
the first two. Ikick then draws the
kick of the stab bench (0.5 mA for 80 ps) from out_n and delivers it into
out_p. The ring is v(out_p) − v(out_n) less its value at tkick. Counting from
0.5 ns after the kick, the deck measures the spans from the 2nd to the 6th and
from the 6th to the 10th rising zero crossing, and the ring frequency is eight
periods over their sum. The crossings are taken as spans because ``meas``
keeps only the seven digits that it prints, which would limit a frequency
from two crossing times to about 2·10⁻⁴.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - idd_op_ma
     - vdd current of the .op
   * - idd_settled_ma
     - vdd current at tkick after the ramp in the 1.8 GHz band
   * - idd_band_ma
     - vdd current at tkick after the change from the 2.4 GHz band
   * - idd_release_ua
     - vdd current of the forced zero-current state at t = 0
   * - idd_forced_ma
     - vdd current at tkick after the forced state is let go
   * - startup_ramp_ratio
     - idd_settled_ma/idd_op_ma
   * - startup_forced_ratio
     - idd_forced_ma/idd_op_ma
   * - startup_ratio
     - the one of the two ratios farther from 1, judged by the row startup
       (0.95 to 1.05)
   * - fres_op_ghz
     - zero-phase frequency of the differential output impedance at the .op
   * - fres_ramp_ghz, fres_ramp_ratio
     - ring frequency after the ramp, and the same over fres_op_ghz
   * - fres_band_ghz, fres_band_ratio
     - ring frequency after the band change, and the same over fres_op_ghz

No row judges the ring figures. The bench instead ends in an error
(``tank_above_band_after_start``) after printing them and before printing
startup_ratio, when fres_ramp_ghz or fres_band_ghz lies above 1.84 GHz, the
centre of the band. At code 15 the trim must be able to reach it, and a bank
bit left off after the start (SR1) puts the tank far above it. The row
startup is then not measured, and fails.

A run ends in an error before any figure is printed when the supply draws no
current at the .op (``supply_draws_no_current``), when the sweep has no zero
phase (``ac_found_no_resonance``), when fewer than tring/ring_step time points
follow tkick (``ring_step_not_kept``), when the ring cannot be counted
(``kick_left_no_ring``), or when ref_n or ref_p at t = 0 of the forced run
lies more than 1 mV from its forced value or cannot be read
(``forced_state_not_reached``). ngspice only warns about an ``.ic`` on a
net that does not exist, so the gate lines are read back. The last case covers fewer than ten crossings, less
than 1 µV peak to peak over the last four periods, and last four periods that
differ from the first four by more than 1 %. A ring that has died leaves the
crossings of the numerical floor behind. Without the two checks, a known tank
with a 10 Ω shunt read as a ring of 29 GHz.

Time step
~~~~~~~~~

ngspice keeps one largest step for a whole transient. The ramp runs at
ramp_step = 5 ns. Vgrid, a pulse source of zero amplitude on a node of its
own, puts a breakpoint every ring_step = 10 ps from tkick on, so the ring is
integrated at that step. ngspice cuts its step after every breakpoint, so the
7.5 ns window takes about 3 000 of the 4 550 time points of a run.

Each step was halved once on the extracted ``lna``, with ``signoff sim`` and
``--at ring_step=5p`` at tt and ``--at ramp_step=2.5n`` at ss_cold:

.. list-table::
   :header-rows: 1

   * - Run
     - fres_ramp_ghz
     - fres_band_ghz
     - startup_ratio
     - idd_band_ma
   * - tt, ring_step 10 ps
     - 1.718462
     - 1.718342
     - 1.0000000
     - 5.0655
   * - tt, ring_step 5 ps
     - 1.718659
     - 1.718539
     - 1.0000000
     - 5.0655
   * - ss_cold, ramp_step 5 ns
     - 1.654447
     - 1.654378
     - 0.9999906
     - 2.7731
   * - ss_cold, ramp_step 2.5 ns
     - 1.654448
     - 1.654445
     - 0.9999906
     - 2.7756

The ring frequencies move by 1.2·10⁻⁴ with the ring step and by 4·10⁻⁵ with
the ramp step. idd_band_ma moves by 0.09 % with the ramp step (it read
2.7818 mA at a ramp step of 10 ns, which was tried first), so it is good to
about 0.1 %. Halving the kick to 0.25 mA at tt, on that copy with the 10 ns
step, moved fres_ramp_ghz by 2·10⁻⁶ and fres_band_ghz by 1.2·10⁻⁴, so the
ring is read in the linear range.

Start-up time
~~~~~~~~~~~~~

The kick waits until 6 µs because the bias generator starts slowly at the
slow corners. On copies of the extracted ss_hot and ss_cold decks, run by hand
with ngspice for 10 µs without the kick, the supply current was:

.. list-table::
   :header-rows: 1

   * - Time
     - ss_hot
     - ss_cold
   * - 1.5 µs
     - 2.925 mA
     - 0.656 mA
   * - 2 µs
     - 3.974 mA
     - 1.972 mA
   * - 2.9 µs
     - 4.326 mA
     - 2.692 mA
   * - 5 µs
     - 4.3569 mA
     - 2.7751 mA
   * - 10 µs and .op
     - 4.3570 mA
     - 2.7754 mA

At ss_cold the generator needs about 2 µs after the end of the ramp to come
within 3 % and 4 µs to come within 0.02 %. Read at 2 µs, 1 µs after the end of
the ramp, startup_ratio would be 0.91 at ss_hot and 0.71 at ss_cold and would
fail the row. From 6 µs every corner reads within 10⁻⁵ of
its .op.

Ring and ac resonance
~~~~~~~~~~~~~~~~~~~~~

The ring reads 0.37 to 0.45 % above fres_op_ghz at every corner. The two
figures differ by definition. For an inductor L with a series loss R across
a capacitor C, the ring has ω² = 1/LC − (R/2L)², while the impedance is real
at ω² = 1/LC − (R/L)². With the stated tank (Q = 8.1 at 1.71 GHz) the ring
sits 0.57 % higher. The block's parallel losses slow the ring further and do
not move the zero phase, which brings the offset down. On the known tank of
the tests both formulas hold within 0.05 %.

As a hand check of the frequency itself, the sp bench of ``lna`` picks code 11
at 1.84 GHz at tt on the schematic, which puts about 2.078 pF per side on
3.6 nH.
Four more trim steps of 35.15 fF give 2.219 pF and 1.781 GHz. The schematic
rings at 1.7785 GHz after the ramp (the drawn copy of the study below). The
extracted block rings 3.4 % lower with the capacitance of its layout.

Plates without a DC path
~~~~~~~~~~~~~~~~~~~~~~~~

The study sr1_plate_path runs the schematic of ``lna`` at tt twice in one
deck, as drawn and with MD_18_p and MD_18_n left out. Each copy has its own
tank, choke, terminations and kick, with the timing of the bench. It was run
as ``make studies`` runs it (16 s) on the tree of commit 3d6754f with the
bench of commit 02a478c.

.. list-table::
   :header-rows: 1

   * - Figure
     - As drawn
     - Without MD_18
   * - plate_18_p at the .op
     - 2.4 µV
     - 1.104 V
   * - plate_18_p at 6 µs, after the ramp
     - 2.4 µV
     - 1.159 V
   * - plate_18_p at 6 µs, after the band change
     - 0.11 mV
     - 1.158 V
   * - resonance at the .op
     - 1.7715 GHz
     - 2.0607 GHz
   * - ring after the ramp and after the band change
     - 1.7785 GHz
     - 2.0663 GHz
   * - ring over its own .op resonance
     - 1.0039
     - 1.0027
   * - ring over the drawn block's .op resonance
     - 1.0039
     - 1.1664

In the 2.4 GHz band, before the change, the drawn block's plate of bit 18
floats at 1.094 V with its bit off, and its pull-down takes it to 0.1 mV once
the bit turns on. Without the pull-downs the plates stay at 1.16 V under a
gate at 1.2 V, bit 18 stays off after the ramp and after the change, and the
tank rings 16.6 % high. By hand, the off bit leaves its 627.5 fF in series
with the switch junction of about 10 % of it (57 fF), so the tank loses
570 fF of 2.219 pF, which gives 2.066 GHz.

The ratios of the bench compare the block with its own .op. They catch a
plate that the transient leaves up while the .op puts it down, which is the
case as reviewed. They do not catch a plate that both leave up, and the block
without its pull-downs is such a case: at its own .op the switch's gate
leakage also holds the plates at 1.10 V, so its ratios read 1.003 like the
drawn block's. That fault shows in fres_ramp_ghz, which at code 15 must lie
below the band centre of 1.84 GHz for the trim to reach it, and that is the
bound the bench holds. The extracted block reads 1.65 to 1.79 GHz at the
corners below. The schematic without the pull-downs reads 2.07 GHz.

Results
~~~~~~~

From ``signoff sim`` of a scratch configuration holding the [[cell]] entries
of the lna configuration with ``lna`` at parasitics "rc" and this bench alone,
on the tree of commit 3d6754f with the bench of commit 02a478c, one corner a run, two runs at a
time on the shared 8 cores. ss_cold is the crossing of the crossings
configuration, run with the same scratch configuration and that corner added.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_op_ma
     - startup_ratio
     - idd_band_ma
     - fres_op_ghz
     - fres_ramp_ratio
     - fres_band_ratio
     - Time
   * - tt
     - 5.0692
     - 1.0000000
     - 5.0655
     - 1.7114
     - 1.00414
     - 1.00407
     - 89 s
   * - ss_hot
     - 4.3570
     - 0.9999989
     - 4.3546
     - 1.6476
     - 1.00426
     - 1.00423
     - 92 s
   * - ff_cold
     - 5.4456
     - 1.0000001
     - 5.4449
     - 1.7830
     - 1.00376
     - 1.00369
     - 101 s
   * - ss_cold
     - 2.7754
     - 0.9999906
     - 2.7731
     - 1.6470
     - 1.00451
     - 1.00447
     - 103 s

The row startup holds at every corner and at ss_cold, so the bias generator
starts from the ramp at the slow, cold crossing as well. The tank rings where
the .op puts it after the ramp and after the band change at every corner.

Tests
~~~~~

``tests/test_bench_lna_startup.py`` holds the bench's instance and source
lines (the block through its pins only, every control pin ramped to its level,
the band pins moving at tswitch, the grid source on a node of its own), its
tank and choke against the design file, and the pin levels at the .op,
before the change and after it for three pairs of bands. It runs the control
block with the bench's own sources on a known block: a fixed capacitor and one
bank bit a side, with a switch between the plates that is on in the 1.8 GHz
band.

- The plates pulled down by their bit, not at all, by band1 in place of the
  bit (stuck after the ramp only), and by the bit during the first 1.5 µs only
  (stuck after the change only). Every ring and the ac resonance must match
  the two formulas above within 0.05 %. The known block rings at 1.79 GHz
  with its bank and at 2.07 GHz without it, so the last three cases must end
  in ``tank_above_band_after_start`` without startup_ratio.
- A series RC across the supply that still charges at tkick (startup_ratio
  1.06) and a series RL that still lags (0.94), within 0.001 of the hand
  figure.
- A supply without current, a tank outside the sweep, an overdamped ring, a
  ring that dies in two periods, a deck without Vgrid and a deck without Vdd,
  each of which must fail without printing startup_ratio.
- A stand-in reference x2 whose ref_n relaxes towards vdd/2 above 0.2 V and
  towards 0 below it, and draws supply current in proportion. The ramp
  couples it over the threshold. Without a start-up it stays at zero current
  from the forced state (startup_forced_ratio below 0.001, taken as
  startup_ratio, while the ramp reads 1), and with a start-up resistor it
  reads 1 both ways. Held at 0.6 V by a source, or without ref_n, it must
  end in ``forced_state_not_reached``.
- The pick of the ratio farther from 1 in both orders: a ramp reading 1.06
  against a forced run reading 0.97, and a ramp reading 1.02 against 0.96.
- The pins at their final levels from t = 0 in the forced run, for three
  settings.

Known limits
~~~~~~~~~~~~

- The extraction keeps the names of the reference's gate lines (x2_ref_n,
  x2_ref_p), which the forced run holds, but not those of the bank plates,
  which come out as a_* nets. The start node is not probed on the extracted
  block.
- One setting is run: high gain in the 1.8 GHz band at code 15, with the
  change from the 2.4 GHz band. The 2.1 GHz band, a change from it, low gain
  and the other codes are not run.
- The kick is differential. A common-mode ring is not measured.

Two-tone benches of lna
-----------------------

``xschem/tb_lna_iip3.sch`` and ``xschem/tb_lna_iip2.sch`` drive ``lna``
through its pins only: the 100 Ω differential source, the chokes and tank
π-models of ``tb_lna_sp``, the supply and the control levels (high gain, att
off). Each searches the trim code of its band centre at 27 °C and 1.2 V by the
.ac gain and holds it at the corner (SR3), as the sp bench does, and reads the
differential output v(out_p) − v(out_n) in a transient.

Both sides of the source are exact mirror images. Two ideal sine sources in
series (VT1 and VT2) make the differential EMF on the node drive, and the VCVS
EP and EN put +drive/2 and −drive/2 behind the 50 Ω resistors RSP and RSN. A
tone of P dBm available power has the peak EMF vtone = √(8 · 100 Ω · P). VT2
also carries ``ac 1``, which the trim search and the in-band gain of the iip2
bench use.

.. list-table::
   :header-rows: 1

   * - Setting
     - iip3
     - iip2
   * - tones f1, f2
     - 1.84 and 1.85, 2.14 and 2.15, 2.44 and 2.45 GHz
     - 0.90 and 1.24 GHz
   * - available power per tone
     - −35 dBm, and −40 dBm with level_count = 2
     - −30 dBm
   * - products read
     - 2f1 − f2 and 2f2 − f1, in the same band
     - f1 + f2 = 2.14 GHz
   * - common grid of tones and products
     - 10 MHz
     - 20 MHz
   * - window (window_start, window)
     - 100 ns from 20 ns
     - 50 ns from 20 ns
   * - simulator step (tran_step)
     - 25 ps in the 1.8 and 2.1 GHz bands, 16 ps in the 2.4 GHz band
     - 25 ps
   * - runs in a sign-off
     - one a corner, all three bands
     - 40 mismatch samples at tt

The iip2 tones lie out of band and their sum lies in the 2.10 to 2.17 GHz
band. On the 20 MHz grid no other product of the pair below order 107 falls
on the sum. signoff runs iip3 at one level, because the second level doubled
the run. The deck's parameter level_count = 2 (``signoff sim ... iip3 --at
level_count=2``) adds the run 5 dB lower for the study of the slope.

Figures
~~~~~~~

Each amplitude is a single-bin DFT at the exact frequency over the window,
A = 2/N · \|Σ v(t_k) · exp(−j2πf·t_k)\|, without a window function. The window
holds a whole number of cycles of every tone and product, so the other tones
add nothing to the sum.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - iip3_B_hi_dbm (B = 18, 21, 24)
     - P + (L_tone − L_IM3)/2 at −35 dBm, with L in dB of the output amplitude.
       The larger of the two products is taken with the tone next to it.
   * - iip3_B_hi_lower_level_dbm
     - the same at −40 dBm, read at the tone and product chosen at −35 dBm
       (``--slope``)
   * - im3_slope_B_hi
     - rise of that product from −40 to −35 dBm, in dB per dB of input
       (``--slope``)
   * - iip2_21_hi_dbm
     - P1 + P2 − P_IM2,in. P_IM2,in is the available power of the EMF
       A_IM2/\|H\|, where H is the gain from the differential EMF to the output
       at 2.14 GHz, from a one-point .ac at the held code in the same run.

Records and their checks
~~~~~~~~~~~~~~~~~~~~~~~~

The deck writes each record into the run folder (``iip3_B_main.txt``, with
``iip3_B_low.txt`` at level_count = 2, or ``iip2.txt``). ``print`` first
writes the settings as lines ``name = value`` (f1, f2, ptone_dbm,
window_start, window, tran_step, steps_in_window, trim_code, and gain_sum for
iip2). ``linearize`` then resamples v(out_p) − v(out_n) at tran_step from the
window's start to its end, and ``wrdata`` appends it under a header line
``time vout``. The deck sets numdgt to 10, because the check of whole cycles
needs more than the six digits that print and wrdata write by default.

signoff runs ``benches/iip3.py --bands 18,21,24`` or ``benches/iip2.py`` as the
bench's post command in the run folder. Both use ``benches/twotone.py``, which
reads the record, checks it and takes the DFT. A refused record prints the
reason on stderr, no figure, and exits with 1, which fails the run.

.. list-table::
   :header-rows: 1

   * - Check
     - A record is refused when
   * - reading
     - the file is missing or not text, a setting is missing or set twice, a
       value is not a finite number, the header is not ``time`` and vectors, a
       row has another number of fields than the header, or fewer than two
       samples are left
   * - uniform sampling
     - any step differs from the mean step by more than 0.1 %
   * - settling
     - the first sample lies before window_start
   * - length
     - the record does not span the window within 0.1 % of a step, so a
       record one sample short or long is refused
   * - simulator steps
     - the record's step is not tran_step, or the simulator took another
       number of steps in the window than window/tran_step (±1)
   * - grid
     - a tone or product makes fewer than one cycle in the window, or is more
       than 0.001 cycle from a whole number
   * - sampling
     - a tone or product has fewer than four samples a cycle
   * - band (iip3)
     - a tone or product lies outside its band (1.80 to 1.88, 2.10 to 2.17 or
       2.40 to 2.4835 GHz)
   * - levels (iip3, ``--slope``)
     - the two records hold other tones or other trim codes, or the second
       level is not 3 to 10 dB below the first

The check of simulator steps guards against a hazard of the resampling. Where
the simulator keeps to one step, linear interpolation onto the same step is a
fixed linear filter and adds no spurs. Where it shortens some of its steps, the
interpolation error changes from sample to sample and puts spurs next to the
tones. On an early copy of the iip3 deck, which did not count the steps, the
products read 15 dB high that way.

Simulator settings
~~~~~~~~~~~~~~~~~~

Both decks set ``.option klu reltol=1e-5 trtol=700``. We measured the reasons
on the iip3 bench of ``lna_core`` alone, extracted, at tt (commit 614682e),
and have not run them again on ``lna``:

- At the default reltol of 1e-3 the bias nodes drifted from their operating
  point while the tones ran, by +0.80 mV at vg1 and −1.73 mV at vbp over
  300 ns. The slowly changing tone amplitudes leaked into the product bins,
  and IIP3 read 1 to 2 dB low with a slope of 2.7. With reltol = 1e-5 the
  same nodes moved by less than 3 µV.
- reltol also sets the bound of the truncation error. With reltol = 1e-5 and
  the default trtol the simulator shortened its steps (5623 where 5000 fill
  the window), and the post-processing refused the record. trtol = 700 gives
  back the bound of the default reltol, so that tran_step alone sets the step.
- KLU gave the same figures as the sparse solver to 0.0001 dB in half the
  time.

Steps and settling
~~~~~~~~~~~~~~~~~~

Runs of ``signoff sim`` on the extracted ``lna`` of commit 5f77f10 with the
benches of commit c0d43d5, outside CI, not committed:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Step (ps)
     - 1.8 GHz
     - 2.1 GHz
     - 2.4 GHz
   * - iip3 (dBm), tt
     - 8 / 12.5 / 16 / 25
     - 2.02 / 2.02 / 2.02 / 2.05
     - −0.79 / −0.82 / −0.85 / −0.95
     - −6.44 / −6.53 / −6.60 / −6.76
   * - iip3 (dBm), ff_cold
     - 12.5 / 16 / 25
     - −0.15 / −0.23 / −0.12
     - −3.39 / −3.41 / −3.43
     - −8.95 / −8.98 / −8.93

Each band steps at the largest step at which halving it moves its figure by
no more than the bench's own 0.2 dB. At 25 ps, halving the step moves the
1.8 and 2.1 GHz figures by 0.03 and 0.13 dB at tt and by 0.03 and 0.04 dB at
ff_cold, so those two bands step at 25 ps (tran_step_lower_bands). It moves
the 2.4 GHz figure by 0.23 dB at tt, so that band steps at 16 ps (tran_step),
where halving moves it by 0.16 dB. The 16 ps run at ff_cold picked code 10 in
the 1.8 GHz band where the others picked 11, before the trim ties rule (Trim
ties). Until commit 3ce5822 every band stepped at 16 ps; on the extracted
netlist of the tt iip3 run of the ``.ci/run`` of commit d25f61b, the deck of
commit 3ce5822 read 2.054, −0.951 and −6.598 dBm against that run's 2.023,
−0.850 and −6.598 dBm, in 266 s of ngspice against 442 s of signoff's run
(extraction included, two runs at once).

iip2 at tt, samples 1 and 2, reads 59.67 and 76.06 dBm at 12.5 ps, 59.63 and
75.94 dBm at 25 ps, and 60.65 and 76.27 dBm at 50 ps. 25 ps is taken, because
halving it moves the figures by 0.04 and 0.12 dB. Settling for 10 ns in place of 20 ns
moved sample 2 by 1.8 dB (77.72 dBm), so the settling stays at 20 ns; 30 ns
was not run.

Results on the extracted lna
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/lna.toml`` in the ``.ci/run`` of commit 3ce5822 on
a clean clone, on two cores (SIGNOFF PASS; trim codes 6/6/6 at tt, 2/4/5 at
ss_hot and 10/9/8 at ff_cold, as the sp bench picks):

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 1.8 GHz (dBm)
     - IIP3 2.1 GHz (dBm)
     - IIP3 2.4 GHz (dBm)
   * - tt
     - 2.05
     - −0.95
     - −6.60
   * - ss_hot
     - 3.70
     - 1.44
     - −4.24
   * - ff_cold
     - −0.27
     - −3.43
     - −8.98

Every IIP3 row is met, the least by 1.02 dB at 2.4 GHz and ff_cold.
The fast, cold corner has the most gain and so the least IIP3.

iip2_21_hi over the 40 mismatch samples at tt, in the same run: least
45.44 dBm (sample 7), then 49.38 and 51.76 dBm, median 61.57 dBm, greatest
79.34 dBm. Every sample meets the stretch row of 45 dBm, sample 7 by 0.44 dB.
The trim code was 6 in every sample.

The slope of the products between −35 and −40 dBm (level_count 2, ``signoff
sim`` outside CI, read by ``benches/iip3.py --bands 18,21,24 --slope``), at
1.8, 2.1 and 2.4 GHz: 3.01, 3.01 and 2.97 dB/dB at tt (the two-level deck of
commit 5f77f10), 3.03, 2.95 and 2.93 at ss_hot and 3.00, 3.06 and 3.02 at
ff_cold (the deck of commit c0d43d5). The IIP3 read at the lower level lies
within 0.19 dB of the figure at −35 dBm in every band at ss_hot and ff_cold
(the lower-level figures of the tt run are not in its record here), so one
level at −35 dBm is in the third-order region.

Mismatch
~~~~~~~~

A balanced circuit has no differential second-order product, so the IIP2
comes from mismatch. signoff runs the iip2 deck once a sample with the kit's
mismatch libraries (``mos_tt_mismatch``, ``res_typ_mismatch``,
``cap_typ_mismatch``) and ``.option seed`` = 1 to 40. There is no nominal
sample: sample 1 is seed 1 with mismatch. A sample keeps its mismatch across
``alterparam`` and ``reset`` (an .op before and after a reset gave the same
offset at out_p and out_n), so the trim search, the .ac and the transient see
the same devices. The extracted block has each finger as its own instance, and
the kit scales the threshold and mobility draws with 1/√(W·L) of the instance,
so the spread of a side is that of the whole device. The width and length
offsets are drawn once an instance with a fixed sigma, so they average over
the fingers of an extracted device.

Tests
~~~~~

``tests/test_twotone.py`` and ``tests/test_twotone_lna.py`` run under ``make
test``:

- the post-processing on written records: a cubic output in every band (IIP3
  within 0.1 dB of √(4/3·\|a1/a3\|) in available power, at both levels,
  slope 3), tones and products of given amplitudes with the lower and then
  the upper product the larger, where the larger and its own tone must be
  taken at one level and at two, and a square-law output with the in-band
  gain at the sum equal to and different from the tones' gain (IIP2 within
  0.1 dB of the hand value);
- refusals: one sample too long, a tone 0.2 MHz off the grid, one sample too
  short, a start before window_start, one sample moved by 0.3 of a step,
  simulator steps other than window/tran_step, a record at another step than
  tran_step, a second level that is not below the first, levels at other trim
  codes, tones of another band, a product 0.1 MHz past a band edge (and one on
  the edge, which is taken), a missing record, folder, gain or trim code, a
  missing or wrong bands argument, and four garbled records in
  ``tests/cases`` (a value that is not a number, a cut row, no header, nan);
- the decks: ``lna`` reached through its pins only, the tank and choke of
  ``tb_lna_sp``, one source and option line for both, a search without gain
  that stops before any figure, and each deck on a stand-in block whose
  current k·(x + c2·x² + c3·x³) peaks at a known trim code. The code must be
  chosen at 27 °C and 1.2 V and held at 85 °C and 1.14 V, and IIP3 at one
  and two levels and IIP2 must lie within 0.1 dB of the hand values.

Known limits
~~~~~~~~~~~~

- IIP2 is sampled at tt only, as the row asks. The iip3 bench runs at the
  three corners without mismatch.
- The crossings run (Full block lna, Crossings) left the iip2 samples out.
- The slope and the lower-level figures come from runs outside CI.

Time
~~~~

The budget is 60 minutes of ``.ci/run`` on two cores (codtank architecture,
CI). ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit d25f61b, with
nothing else running, took 73 min 20 s: tables 155 s, design 143 s, tests
162 s and signoff 3899 s (spec 2851 s, faults 1047 s). The review had measured
37 min 8 s on commit 5a85a77 on another machine; on this one the tables, the
design and the spec took 1.6 to 1.9 times as long. The runs of the spec are
packed onto the two workers (their times add up to the spec's time on two
cores), so only cheaper runs shorten it. In the faults, each fault runs its
bench at the three corners one after another. The start-up fault, listed
sixth, began only when m2_width_doubled (505 s) had ended on the same worker,
and its own 507 s ran on after the other worker had ended its list.

Commit 3ce5822 made these runs cheaper, with no sample, corner, band or
setting left out:

- The sp and noise benches searched the trim with a reset at every code, and
  a reset reads the extracted block again (0.9 s, against 0.6 s for the .ac
  with its operating point). They now search as the two-tone benches do:
  one reset at 27 °C and 1.2 V, then alter of the four trim pins. The sp
  bench then holds the code with one reset at the corner and alter of the
  detune capacitors CDP and CDN and of the lg and att pins. The trim ties
  study read the same gains from both searches within 2·10⁻⁸.
- The sp bench sets ``.option klu``. The noise bench does not: with it,
  ngspice 45 ran each .noise on the extracted block without an error and
  wrote no noise plot, so no figure came out.
- The iip3 bench steps at 25 ps in the 1.8 and 2.1 GHz bands (Steps and
  settling).
- signoff/lna.toml lists the start-up fault first, so that it starts with
  the others.

Standalone ngspice, one thread, on the extracted netlists of the ``.ci/run`` of
commit d25f61b at tt: the sp bench took 143 s before, 94 s with the alter
search and 49 s with KLU as well, and the noise bench 77 s before and 47 s
after. The sp deck without KLU gave every figure to the printed digit, and
with KLU within 10⁻⁵ dB; the noise deck gave every figure to the printed
digit. The new decks on the netlists of the same run at ss_hot and ff_cold
gave all 57 figures of the sp bench within 1.0·10⁻⁵ dB and all 6 of the noise
bench within 5·10⁻⁷ dB of that run's figures, so the corner's temperature
holds across the alters.

Commit ed9316c made the same change in the stab bench: one reset a band, then
alter of the trim pins at the corner's supply for each code. On the extracted
netlists of the run of commit d25f61b its tt run took 201 s against 262 s
with every figure to the printed digit, and its ss_hot run gave all 169
figures within 5·10⁻⁴ µS of that run's (in 260 s; both decks go through the
same 14 gmin-stepping operating points at ss_hot). The bench's tests held it
on known loads keyed on the trim_code parameter, which an alter of the pins
does not reach, so the known load now reads its code from the trim pins: each
code's RLC hangs on a copy of the output's voltage, and a behavioural source
returns only the decoded code's current. ngspice's voltage-controlled switch
reads as open in .ac, so it could not select the RLC. The same commit runs
``make test`` as two pytest processes at once (Makefile, TESTS_FIRST): they
took 104 s and 117 s side by side, against 173 s of test time in one process
(pytest --durations=0), both while another ``.ci/run`` ran on six other
cores.

``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 3ce5822, with
nothing else running, took 61 min 22 s: tables 205 s, design 182 s, tests
222 s, parasitics 36 s, annotated 24 s and signoff 3002 s (spec 2496 s,
faults 504 s). Against the run of commit d25f61b the spec took 355 s less and
the faults 543 s less, the start-up fault now running beside the others. The
tables, the design and the tests, whose work did not change (the tests' sp and
noise runs only got shorter), took 39 to 60 s more each (609 s against 460 s),
so the machine ran slower in the first minutes of that run; at the pace of the
run of d25f61b the whole run would have ended about 2.5 minutes sooner, near
the budget but not within it by a margin. The run is past the 60-minute budget,
and signoff/pending keeps codtank:ci:time open with its figure. The 40 iip2
samples take 19 min 25 s of it on the two cores, at the largest step and the
shortest settling that keep their figures within 0.2 dB (Steps and settling).

The same command on a clean clone of commit a2f74db, which adds the stab
bench's alter search and the two pytest processes, with nothing else
running, took 64 min 3 s: tables 157 s, design 140 s, tests 88 s and signoff
3418 s (spec 2602 s, faults 814 s), SIGNOFF PASS. Against the run of
3ce5822 the tests took 134 s less and the stab runs 203 to 245 s against 237
to 299 s, but the spec took 106 s more and the faults 310 s more: the start-up
fault's three runs took 803 s against 477 s, each corner slower than the last
while the other worker ran the sp and noise faults. The same runs take up to
70 % longer at some times than at others on this machine, so neither run
shows the budget met, and codtank:ci:time stays open with the later figure.

Trim ties
~~~~~~~~~

The sp, noise, iip3 and iip2 benches of lna search the trim from code 0
upwards and take a code only if its centre gain beats the best so far by more
than the ratio 1 + trim_tie, with trim_tie = 10⁻³ (a ``let`` in each control
block). Two codes within the tie keep the lower one. The engine's band search
takes the same rule and the same value. tests/test_bands.py and
tests/test_benches_lna.py hold the rule with two codes whose gains lie 0.99
and 1.01 times the tie apart, the better gain on either code, in the engine
and in all four benches on a stand-in block.

The rule was 1 ppm before. At ff_cold in the 1.8 GHz band codes 10 and 11
tie within a few parts per million, and ``signoff sim`` and ``signoff run``
extract the block afresh every time, so the pick followed the extraction. Of
five iip3 runs at ff_cold one took code 10 and four took 11, and their IIP3
differed by 0.08 dB.

``studies/trim_ties.py`` measures the spread. It runs a copy of the sp
bench's search that prints the centre gain of every code at 27 °C and 1.2 V
(``signoff sim studies/trim_ties.toml trim_gains``), ten times at each of tt,
ss_hot and ff_cold, with a fresh extraction in each run. The extractions hold
the same elements, device parameters and R and C values on every net. They
differ in net numbering, in the order of the R and C elements and in the node
of the resistance network that each device terminal of in_p and in_n (up to
96 of them) and of vbp (up to 5) connects to. Its text result is
studies/trim_ties.txt (runs on commit 0012e33, 30 extractions):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest spread of a code's gain
     - Smallest gap, best to second
     - Codes at 1 ppm, 1.8 GHz
     - Codes at the tie
   * - tt
     - 1.7 / 2.6 / 3.6·10⁻⁵
     - 3.9·10⁻³ / 1.6·10⁻² / 1.4·10⁻²
     - 6 in every run
     - 6 / 6 / 6
   * - ss_hot
     - 1.5 / 2.3 / 3.3·10⁻⁵
     - 9.3·10⁻³ / 1.5·10⁻² / 3.4·10⁻²
     - 2 in every run
     - 2 / 4 / 5
   * - ff_cold
     - 1.8 / 2.5 / 3.5·10⁻⁵
     - 4·10⁻⁸ / 1.2·10⁻² / 1.4·10⁻²
     - 11 in seven runs, 10 in three
     - 10 / 9 / 8

The three figures of a cell are the 1.8, 2.1 and 2.4 GHz bands. The spread of
the ratio of the two leading codes is at most 1.1·10⁻⁵, and the alter search
of the two-tone benches reads the same gains as the reset search, which the sp
and noise benches made until commit 3ce5822, within 2·10⁻⁸. Since that
commit every bench searches by alter (Time). An earlier run of the study (15 extractions,
the working tree of commit 5a85a77) gave a largest spread of 3.8·10⁻⁵ at
ff_cold, 2.4 GHz, so the decks quote 4·10⁻⁵.

The tie is more than 25 times the largest spread and lies below every gap
between two codes that is not a tie, the least being 3.9·10⁻³ at tt, 1.8 GHz.
Every step of every search in the study is at least 10⁻³ from its threshold,
and every run took the same codes. A code taken within the tie gives up at
most 0.009 dB of centre gain, against a least margin of 2.08 dB on the gain
rows (gain_18_hi at ss_hot). The other figures follow the code, not the
centre gain. At the tie at ff_cold, 1.8 GHz, code 10 against code 11 reads the
worst S11 at −11.88 dB against −13.31 dB, the least gain at 19.22 dB against
19.58 dB and IIP3 at −0.23 dBm against −0.15 dBm (code 11 from the run above
and from Full block lna, Results on the extracted block). The rule now takes
code 10 every time, and every row stays met.

With the tie, four sp runs and three iip3 runs at ff_cold (``signoff sim
signoff/lna.toml sp`` and ``iip3 --corner ff_cold`` at commit 0012e33, each
with its own extraction) all took codes 10/9/8. The sp runs read s11_18_hi
from −11.8805 to −11.8799 dB, gain_18_hi 19.2202 dB and step_18 6.4515 to
6.4516 dB, and the iip3 runs read iip3_18_hi from −0.2307 to −0.2306 dBm. The
sp bench took the same codes at tt, ss_hot and ff_cold at commit 5a85a77,
before the change (a run that happened to take 10 at ff_cold), as after it,
and no figure moved by more than 0.003 dB between the two runs.

The engine's pick moves only at ss_hot in the 1.8 GHz band, from code 3 to 2,
whose gains in the engine's model lie 6.7·10⁻⁴ apart. Code 2 is the one that
the extracted bench picks there. A gap within the spread of the tie would
still flip a code, so the study must be run again after a change of the
design or the layout. It prints the nearest step of any search to its
threshold.
