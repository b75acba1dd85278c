Transient benches
=================

Four transient testbenches complete the benches of ``lna_core`` at 2.1 GHz:
``iip3`` and ``iip2`` for the intercepts, ``stab`` for the ring after a kick
with the input open, and ``startup`` for the supply current after a ramp.
Each holds the parts of the op bench (doc/lna_core.rst) and runs under
signoff on the extracted cell at tt, ss_hot and ff_cold, iip2 over 40
mismatch samples at tt.

Two-tone benches
----------------

The ``iip3`` and ``iip2`` testbenches measure the third- and second-order
input intercepts of ``lna_core`` at 2.1 GHz in high gain. They hold the parts
of the op bench (doc/lna_core.rst): the bench bias, the stated tank and choke,
the tank capacitor ctank and the 100 pF coupling capacitors. Only the source
differs. Each bench runs the trim search of the sp bench first and takes every
record at the code that it picks, and each reads the differential output
v(out_p) − v(out_n) in a transient.

The source is the 100 Ω differential source of the sp bench, built so that both
sides are exact mirror images. Two ideal sine sources in series (VT1 and VT2)
make the differential EMF on the node drive. The VCVS EP and EN put +drive/2
and −drive/2 behind the 50 Ω resistors RSP and RSN. A tone of P dBm available
power has the peak EMF vtone = √(8 · 100 Ω · P). VT2 also carries ``ac 1``,
which the trim search and the in-band gain of the iip2 bench use.

.. list-table::
   :header-rows: 1

   * - Setting
     - iip3
     - iip2
   * - tones f1, f2
     - 2.14 and 2.16 GHz
     - 0.88 and 1.28 GHz
   * - available power per tone
     - −35 dBm, then −40 dBm
     - −30 dBm
   * - products read
     - 2f1 − f2 = 2.12 GHz, 2f2 − f1 = 2.18 GHz
     - f1 + f2 = 2.16 GHz
   * - common grid of tones and products
     - 20 MHz
     - 80 MHz
   * - window (window_start, window)
     - 50 ns from 30 ns
     - 12.5 ns from 30 ns
   * - simulator step (tran_step)
     - 10 ps
     - 10 ps
   * - runs in a sign-off
     - one at each corner
     - 40 mismatch samples at tt

The iip2 tones lie out of band and their sum lies in the 2.10 to 2.17 GHz band.
On the 80 MHz grid f1, f2 and their sum are 11, 16 and 27 steps, and
m·11 + n·16 = 27 has no solution of order |m| + |n| between 3 and 26, so no
other product of the pair falls on the sum. The pair named in the locked row
(0.90 and 1.24 GHz) has a 20 MHz grid and would need a 50 ns window.

Figures
~~~~~~~

Each amplitude is a single-bin DFT at the exact frequency over the window,
A = 2/N · |Σ v(t_k) · exp(−j2πf·t_k)|, without a window function. The window
holds a whole number of cycles of every tone and product, so the other tones
add nothing to the sum.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - iip3_21_hi_dbm
     - P + (L_tone − L_IM3)/2 at −35 dBm, with L in dB of the output amplitude.
       The larger of the two products is taken with the tone next to it (2.14
       GHz for 2.12 GHz, 2.16 GHz for 2.18 GHz).
   * - iip3_21_hi_lower_level_dbm
     - the same at −40 dBm, read at the tone and product chosen at −35 dBm
   * - im3_slope_21_hi
     - rise of that product from −40 to −35 dBm, in dB per dB of input
   * - iip2_21_hi_dbm
     - P1 + P2 − P_IM2,in. P_IM2,in is the available power of the EMF
       A_IM2/\|H\|, where H is the gain from the differential EMF to the output
       at 2.16 GHz, from a one-point .ac at the trimmed code in the same run.

The second IIP3 figure is the second method. It agrees with the first when
the product rises three times as fast as the tone.

Records and their checks
~~~~~~~~~~~~~~~~~~~~~~~~

The deck writes each record into the run folder (``iip3_main.txt`` and
``iip3_low.txt``, or ``iip2.txt``). ``print`` first writes the settings as
lines ``name = value`` (f1, f2, ptone_dbm, window_start, window, tran_step,
steps_in_window, and gain_sum for iip2). ``linearize`` then resamples v(out_p) −
v(out_n) at tran_step from the window's start to its end, and ``wrdata``
appends it under a header line ``time vout``. The deck sets numdgt to 10,
because the check of whole cycles needs more than the six digits that print
and wrdata write by default.

signoff runs ``benches/iip3.py`` or ``benches/iip2.py`` as the bench's post
command in the run folder. Both use ``benches/twotone.py``, which reads the
record, checks it and takes the DFT. A refused record prints the reason on
stderr, no figure, and exits with 1, which fails the run.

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
   * - levels (iip3)
     - the two records hold other tones, or the second level is not 3 to 10 dB
       below the first

The check of simulator steps guards against a hazard of the resampling. Where
the simulator keeps to one step, linear interpolation onto the same step is a
fixed linear filter and adds no spurs. Where it shortens some of its steps, the
interpolation error changes from sample to sample and puts spurs next to the
tones. On an early copy of the iip3 deck, which did not yet count the steps,
reltol = 1e-6 without trtol made the simulator take 11036 steps where 8000
fill 80 ns, and the products read 15 dB high.

Simulator settings
~~~~~~~~~~~~~~~~~~

Both decks set ``.option klu reltol=1e-5 trtol=700``. The IIP3 figures depend
on it:

- At the default reltol of 1e-3 the bias nodes drift from their operating
  point while the tones run, by +0.80 mV at vg1 and −1.73 mV at vbp over
  300 ns (run 11). The slowly changing tone amplitudes leak into the product
  bins 20 MHz away, and IIP3 reads 1 to 2 dB low, with a slope of 2.7 (runs 5
  and 6). With reltol = 1e-5 the same nodes move by less than 3 µV.
- reltol also sets the bound of the truncation error. With reltol = 1e-5 and
  the default trtol the simulator shortened its steps at −30 dBm (5623 steps
  where 5000 fill the window), and the post-processing refused the record
  (run 9). trtol = 700 gives back the bound of the default reltol, so that
  tran_step alone sets the step. At −35 and −40 dBm the figures are the same
  with and without it (run 8).
- KLU gives the same figures as the sparse solver to 0.0001 dB in half the
  time (run 4).

The runs below are on the extracted ``lna_core`` at tt, from the working tree
that became commit 614682e. Runs 1 and 2 are ``signoff sim signoff/lna.toml iip3 --corner tt
--at tran_step=1e-11,5e-12`` and ``signoff sim signoff/lna.toml iip2 --corner
tt --samples 2 --at tran_step=5e-12``. The others are ngspice on a copy of run
1's folder (run.sp and cells.spice), with the ``.option`` line of run.sp
replaced and a ``.param`` line added before ``.end`` as listed, followed by the
post command on that folder. The iip2 figures are those of mismatch sample 1
(seed 1). The times are those of one run on one thread beside three others.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - iip3_21_hi_dbm
     - lower level
     - im3_slope_21_hi
     - iip2_21_hi_dbm
     - Time (iip3, iip2)
   * - 1
     - none (10 ps, KLU, reltol = 1e-5, trtol = 700)
     - −4.393
     - −4.257
     - 3.056
     - 57.36
     - 64 s, 26 s
   * - 2
     - tran_step = 5 ps
     - −4.405
     - −4.298
     - 3.045
     - 57.33
     - 113 s, 56 s
   * - 3
     - ``.option klu reltol=1e-6 trtol=700``
     - −4.390
     - −4.246
     - 3.059
     -
     - 67 s
   * - 4
     - ``.option reltol=1e-5 trtol=700`` (sparse solver)
     - −4.393
     - −4.257
     - 3.056
     - 57.36
     - 131 s, 48 s
   * - 5
     - ``.option klu`` (reltol = 1e-3, trtol = 7)
     - −6.226
     - −6.873
     - 2.745
     - 57.37
     - 51 s, 22 s
   * - 6
     - as 5, with ``.param window_start=300e-9``
     - −5.472
     - −6.142
     - 2.740
     -
     - 181 s
   * - 7
     - ``.option klu reltol=1e-4``
     - −4.438
     - −4.510
     - 2.973
     -
     - 57 s
   * - 8
     - ``.option klu reltol=1e-5``
     - −4.393
     - −4.257
     - 3.056
     -
     - 61 s
   * - 9
     - as 8, with ``.param ptone_dbm=-30``
     - refused
     - refused
     - refused
     -
     - 76 s
   * - 10
     - ``.param ptone_dbm=-30``
     - −4.724 (at −30 dBm)
     - −4.257
     - 3.098
     -
     - 62 s
   * - 11
     - run 5 and run 1 with the first transient saved from 0 to 300 ns, vg1 and
       vbp printed at both ends, and ngspice stopped after it
     -
     -
     -
     -
     -

Halving the step moves iip3_21_hi_dbm by 0.012 dB, the lower level by 0.04 dB
and iip2_21_hi_dbm by 0.03 dB (sample 2: 0.09 dB), within the 0.2 dB that we
allow, so 10 ps is kept. A tenfold tighter reltol moves the IIP3 figures by
0.01 dB. Steps of 20 ps and 40 ps were tried on an early copy of the decks. At
20 ps the simulator did not keep to the step with reltol = 1e-5, and at 40 ps
the IIP2 product read 20 dB high.

The second method holds at every corner (Results). From −40 to −35 dBm the
products rise by 3.03 to 3.10 dB per dB, and the two IIP3 figures agree within
0.25 dB. From −35 to −30 dBm the rise is steeper (3.10 at tt in run 10, 3.23
at ff_cold in an earlier sign-off run with −30 dBm as the second level, where
the two figures differed by 0.54 dB), because fifth-order terms start to add.
The second level is therefore the lower one.

Settling
~~~~~~~~

The transient starts from the operating point with both tones at full
amplitude. The slowest signal time constant is the M2 gate coupling RB·CC,
about 3 ns, so the window must start at 15 ns or later. We moved window_start
with ``signoff sim signoff/lna.toml iip3 --corner tt --at
window_start=5e-9,10e-9,15e-9,20e-9`` and the same for iip2 with
``--samples 2``.

.. list-table::
   :header-rows: 1

   * - window_start
     - iip3_21_hi_dbm
     - iip2_21_hi_dbm, samples 1 and 2
   * - 5 ns
     - −8.84
     - 35.16, 35.20
   * - 10 ns
     - −4.07
     - 59.21, 56.11
   * - 15 ns
     - −4.38
     - 57.50, 58.85
   * - 20 ns
     - −4.396
     - 57.39, 59.00
   * - 30 ns (chosen)
     - −4.393
     - 57.36, 59.02

Both figures settle within 0.2 dB by 15 ns and within 0.03 dB by 20 ns. The
benches start the window at 30 ns, twice the settling time.

Results
~~~~~~~

Figures of the extracted ``lna_core`` (parasitics "rc") from ``signoff run
signoff/lna.toml --only spec -j 4`` on the working tree that became commit
614682e. The ``.ci/run`` of that commit on a clean clone gave the same
figures, IIP2 samples included. Each corner ran at the code that its trim
search chose.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_21 (ctank)
     - iip3_21_hi_dbm
     - lower level
     - im3_slope_21_hi
     - Time
   * - tt
     - 7 (938 fF)
     - −4.39
     - −4.26
     - 3.06
     - 77 s
   * - ss_hot
     - 6 (905 fF)
     - −2.67
     - −2.59
     - 3.03
     - 73 s
   * - ff_cold
     - 7 (938 fF)
     - −6.73
     - −6.48
     - 3.10
     - 73 s

IIP3 is met at every corner, by 3.3 dB at ff_cold. The engine's eq. 8
(doc/engine.rst) gave −8.7, −13.0 and −3.2 dBm at the same corners and is not
a usable estimate here.

Over the 40 samples at tt, iip2_21_hi_dbm runs from 50.25 dBm (sample 19) to
91.40 dBm, with a mean of 61.38 dBm and a sigma of 8.54 dB. Every sample holds
the 45 dBm of the stretch row. Without mismatch the deck reads 89.8 dBm (the
group "none" below), a ceiling that the extracted cell's own asymmetry sets.

The core now has 48 fingers a half (doc/lna.rst). In the ``.ci/run`` of commit
3d6754f on a clean clone, iip3_21_hi_dbm reads −3.21, −1.49 and −5.70 dBm at
tt, ss_hot and ff_cold (codes 7, 6 and 7, slope 3.05, 3.03 and 3.10),
growth_db −76.4, −82.0 and −68.9 dB, startup_ratio 1.000 at every corner, and
iip2_21_hi_dbm runs from 45.37 dBm (sample 36) to 81.59 dBm over the 40
samples at tt (mean 59.24 dBm, sigma 7.72 dB). Every sample still holds the
45 dBm of the stretch row, by 0.4 dB at the worst.

A sample took 25 to 38 s, the 40 samples 312 s and the whole spec group 430 s
on four cores, together with the stab and startup benches. In the ``.ci/run``
of commit 614682e on eight cores the spec group took 246 s, the faults 98 s
and the whole ``signoff run`` 343 s.

The crossings of signoff/crossings.toml ran once outside CI with ``signoff
run signoff/crossings.toml --only spec`` on commit 4078670. Every row of the
four benches holds at every crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - iip3_21_hi_dbm
     - growth_db
     - startup_ratio
   * - ss_cold
     - −6.33
     - −70.4
     - 1.000
   * - ff_hot_low
     - −3.06
     - −80.4
     - 1.000
   * - ff_hot_high
     - −3.52
     - −80.1
     - 1.000
   * - ss_passives_low
     - −3.94
     - −77.9
     - 1.000
   * - ff_passives_high
     - −5.16
     - −75.4
     - 1.000

The worst IIP3 of all eight corners stays −6.73 dBm at ff_cold. The IIP2
samples run at tt only and repeat the figures above.

Mismatch and IIP2
~~~~~~~~~~~~~~~~~

A balanced circuit has no differential second-order product, so the IIP2
comes from mismatch. The row asks for 40 samples, and signoff runs the deck
once a sample with the kit's mismatch libraries (``mos_tt_mismatch``,
``res_typ_mismatch``, ``cap_typ_mismatch``) and ``.option seed`` = 1 to 40.
There is no nominal sample: sample 1 is seed 1 with mismatch. A sample keeps
its mismatch across ``alterparam`` and ``reset`` (an .op before and after a
reset gave the same offset at out_p and out_n), so the trim search, the .ac
and the transient see the same devices. The kit draws the mismatch of every
instance through ``agauss`` with the instance parameter mm_ok, which turns it
off at 0. The extracted cell has each M1 finger as its own instance (168 of
5 µm plus 4 dummies). The kit scales the threshold and mobility draws with
1/√(W·L) of the instance, so for these the spread of a side is that of the
whole device.

``studies/iip2_mismatch.py`` takes the folder of one signoff sample, sets
mm_ok=0 on every instance outside one device group and runs the same 40
seeds, four at a time and one thread each. With every group kept it gives the
signoff figures of seeds 1 to 4 exactly. We ran it outside CI on the first
sample of ``signoff sim signoff/lna.toml iip2 --corner tt``::

    build/venv/bin/python studies/iip2_mismatch.py build/signoff/lna.sim.iip2/spec/iip2/tt_sample_1

It writes its runs and figures.csv to build/studies/iip2_mismatch and takes
about 40 minutes on four cores for all its groups.

.. list-table::
   :header-rows: 1

   * - Mismatch kept
     - Least
     - Mean
     - Sigma
     - Most
   * - every device (signoff)
     - 50.25
     - 61.38
     - 8.54
     - 91.40
   * - none (one run)
     - 89.76
     -
     -
     -
   * - M1A and M1B
     - 49.65
     - 59.97
     - 7.49
     - 79.99
   * - M1, threshold (delvto) only
     - 49.32
     - 62.38
     - 9.58
     - 90.01
   * - M1, width and length (dw, dl) only
     - 56.99
     - 68.92
     - 8.19
     - 88.03
   * - M1, mobility (factuo) only
     - 71.94
     - 81.82
     - 6.46
     - 92.16
   * - M2
     - 63.92
     - 74.98
     - 4.58
     - 84.43
   * - CN
     - 72.41
     - 83.78
     - 6.95
     - 95.36
   * - CC and RB
     - 79.62
     - 86.53
     - 3.97
     - 91.72
   * - bench replicas MR1 and MR2
     - 88.27
     - 89.65
     - 0.66
     - 90.88

The figures are iip2_21_hi_dbm in dBm over seeds 1 to 40. The M1 entries
zero the other NMOS mismatch terms of the kit with ``.param
sg13g2_lv_nmos_<term>_mm=0`` lines.

The mismatch of the input devices M1A and M1B sets the IIP2. Alone it gives
the least and the spread of the full set, and of its terms the threshold
mismatch gives nearly all of it. The width and length terms come second. M2
and CN matter much less, and CC, RB and the bench replicas not at all.

We read the cause as follows, without a run that separates it further. M1 runs
at 18 mV of overdrive at tt, close to weak inversion, where a threshold offset
between the two sides changes their currents and their second-order
coefficients the most. The common-mode product of the pair at 2.16 GHz then
reaches the differential output in proportion to that offset. P_IM2,in grows
with the square of the offset, so IIP2 should rise by about 3 dB for each
doubling of the M1 gate area W·L while the threshold term dominates. This has
not been run.

The kit draws the width and length offsets once for each instance with a
fixed sigma (4 and 2 nm), not scaled with the area. The extracted cell has one
instance for each 5 µm finger, so the 2 nm length offset averages over 84
fingers a side, where a schematic instance with ng = 42 would draw it once for
the whole device. The schematic has not been sampled this way.

Note that with mm_ok=0 the kit's rppd does not return to its typical model. A
single rppd of the RB size drew 0.14 % less current than with the typical
library (seed 5, 1 V across it). The shift is the same for both RB and moves no
IIP2.

Tests
~~~~~

``tests/test_twotone.py`` runs under ``make test``:

- the post-processing on written records: a cubic output (IIP3 within 0.1 dB
  of √(4/3·\|a1/a3\|) in available power, at both levels, slope 3), tones and
  products of given amplitudes with the lower and then the upper product the
  larger, where the larger and its own tone must be taken, and a square-law
  output with the in-band gain at the sum equal to and different from the
  tones' gain (IIP2 within 0.1 dB of the hand value);
- refusals: one sample too long, a tone 0.2 MHz off the grid, one sample too
  short, a start before window_start, one sample moved by 0.3 of a step,
  simulator steps other than window/tran_step, a record at another step than
  tran_step, a second level that is not below the first, a missing record, a
  missing folder, a missing gain, and four garbled records in ``tests/cases``
  (a value that is not a number, a cut row, no header, nan);
- the decks: their parts equal the op bench apart from the source, their trim
  search on the known resonator of ``tests/test_benches.py`` with the peak near
  either end, and the whole deck on a known load, read by the post-processing.
  The load is a current k·(x + c2·x² + c3·x³) into a parallel tank on each
  side, and IIP3 at both levels and IIP2 must lie within 0.1 dB of the hand
  values.

Known limits
~~~~~~~~~~~~

- The locked row iip3_21_hi names tones at 2.14 and 2.15 GHz in its text. The
  bench uses 2.14 and 2.16 GHz, the plan's pair, whose 20 MHz grid halves the
  window.
- iip3_18_hi and iip3_24_hi have no figure, because the 1.8 and 2.4 GHz
  settings need the band bank of the full block.
- IIP2 is sampled at tt only, as the row asks. The IIP3 benches run at the
  three corners without mismatch.
- The bias of vg1, vg1b and vbp comes from the bench replicas through 10 kΩ
  and 10 pF, as in the other benches. The figures hold for this network. The
  bias generator of the full block has another impedance at the 20 MHz beat
  of the tones, and its effect on the products has not been run.
- The trim is chosen at the corner of the run, not held from 27 °C and 1.2 V
  (SR3).
- ``signoff/crossings.toml`` includes both benches, but the crossings have not
  been run with them.

Stability and start-up benches
------------------------------

Two more testbenches hold ``lna_core`` with the stated tank and choke of the
locked corners: ``stab`` for the ring after a kick with the input open, and
``startup`` for the supply current after a supply ramp. Both carry the tank,
choke, trim range, bench bias and replicas of the op bench (doc/lna_core.rst,
Benches), and a test holds their parts equal to those of ``tb_op``.

Stab bench
~~~~~~~~~~

The inputs see the chokes only. The ports and their 100 pF coupling
capacitors of the other benches are left out, because the positive feedback
is strongest when no source loads the inputs (doc/engine.rst, open-input loop
gain). A current source ``Ikick`` draws a pulse of 0.5 mA from out_n and
delivers it into out_p, with 10 ps edges and an 80 ps top, starting at
tkick = 1 ns. That is 45 fC and leaves 6 to 17 mV peak to peak of differential
ring 5 ns later on the extracted cell.

The control block runs a transient to tkick + 30 ns with a step and a largest
step of ring_step = 5 ps, once with trim_code = 0 and once with trim_code = 15
(704.9 and 1204.4 fF of tank capacitor). The transient starts from the
operating point, without uic, so the kick lands on a settled circuit. On
``ring = v(out_p) − v(out_n)`` it measures the peak-to-peak value before the
kick, 5 to 10 ns after it (early) and 25 to 30 ns after it (late). Peak to
peak does not see a DC offset between the outputs. The growth of each code is
20·log10(late/early), and growth_db is the larger of the two.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ctank_21_codeN_ff
     - tank capacitor of code N (0 and 15)
   * - ring_21_codeN_before_uv
     - peak to peak of the ring from 0 to tkick, in µV
   * - ring_21_codeN_early_uv, ring_21_codeN_late_uv
     - peak to peak 5 to 10 ns and 25 to 30 ns after the kick, in µV
   * - growth_21_codeN_db
     - 20·log10(late/early) of code N
   * - growth_db
     - the larger of the two, judged by the row stable (at most −20 dB)

A code whose early ring is below 1 µV ends the run in an ngspice error
(``kick_left_no_ring``), and growth_db is then not printed, because a growth
cannot be read without a ring. Every band and trim code of the full block
joins this loop once the banks exist. On ``lna_core`` only the two ends of the
2.1 GHz trim range exist.

The bench sets ``.option klu``. On the extracted cell at tt, KLU and the
default solver (SPARSE 1.3) gave growth figures within 0.0004 dB of each other
and every amplitude within 0.01 %, in 31 s against 67 s.

Startup bench
~~~~~~~~~~~~~

The startup bench is the op bench with vdd and vbias ramped. Both sources
read ``dc {vdd} pwl(0 0 {tramp} {vdd})`` with tramp = 1 µs. vbias is ramped
with vdd because the replicas stand in for the bias generator. The ``op``
analysis takes the DC value, and the transient starts from its own operating
point at 0 V. The control block runs ``op`` first, then a transient with a
1 ns step to 2·tramp, and divides the vdd current at 2 µs by the current of
the op. The tank inductors hold out_p and out_n at vdd throughout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - idd_op_ma
     - vdd current of the operating point
   * - idd_settled_ma
     - vdd current at 2 µs, 1 µs after the end of the ramp
   * - startup_ratio
     - idd_settled_ma/idd_op_ma, judged by the row startup (0.95 to 1.05)

A supply that draws no current at the operating point ends the run in an
error (``supply_draws_no_current``). The bench keeps trim code 7, because the
tank capacitor does not move the DC state.

Step and solver
~~~~~~~~~~~~~~~

The stab step was halved once at every corner with ``signoff sim
signoff/lna.toml stab --at ring_step=2.5p`` on the extracted cell. growth_db
moved by at most 0.07 dB and the early and late amplitudes by at most 0.08 dB.
A step of 10 ps, tried once on a copy of the tt deck, moved the late amplitude
by 0.25 dB, so 5 ps is kept. Halving the kick to 0.25 mA moved growth_db at tt by 0.002 dB,
so the ring is read in the linear range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - growth at 5 ps
     - growth at 2.5 ps
     - early at 5 / 2.5 ps
     - late at 5 / 2.5 ps
   * - tt
     - 0
     - −76.79 dB
     - −76.83 dB
     - 14263 / 14235 µV
     - 2.064 / 2.050 µV
   * - tt
     - 15
     - −87.26 dB
     - −87.30 dB
     - 7230.5 / 7224.3 µV
     - 0.3136 / 0.3118 µV
   * - ss_hot
     - 0
     - −81.47 dB
     - −81.53 dB
     - 12416 / 12408 µV
     - 1.048 / 1.040 µV
   * - ss_hot
     - 15
     - −89.75 dB
     - −89.81 dB
     - 6438.8 / 6432.1 µV
     - 0.2097 / 0.2079 µV
   * - ff_cold
     - 0
     - −68.48 dB
     - −68.53 dB
     - 16995 / 16977 µV
     - 6.401 / 6.360 µV
   * - ff_cold
     - 15
     - −81.87 dB
     - −81.91 dB
     - 8552.5 / 8546.3 µV
     - 0.6898 / 0.6862 µV

The ring before the kick is below 0.0001 µV at every corner and step. That is
the numerical floor of the run, more than 70 dB under the smallest late ring.

The startup transient was run once at tt with a largest step of 0.1 ns in
place of 1 ns. startup_ratio read 1.000016 both ways.

Run times on the extracted cell at one thread, three runs in parallel on
8 cores: stab 31 to 36 s, startup 10 to 14 s. The whole ``signoff run
signoff/lna.toml --only spec -j 3`` with op, sp, noise, stab and startup at
three corners, before the iip3 and iip2 benches were added, took 84 s.

Tests
~~~~~

``tests/test_benches_stab.py`` runs the control blocks of both benches, with
their own stimulus lines, on known loads:

- stab on a parallel RLC at each output whose C is the tank capacitor and
  whose envelope decays at a set rate for code 0 and another for code 15,
  ringing at exactly 2.1 GHz so that the windows are 42 periods apart. The
  growth of each code must equal −8.686·σ·20 ns within 0.05 dB and the
  amplitudes the closed-form response to the trapezoidal kick within 0.5 %.
  The worse code is once code 0, once code 15, and once a growing ring
  (+8.69 dB). out_p returns to vdd and out_n to ground, so a transient that
  did not start from the operating point would ring before the kick;
- stab on resistors alone, which leave no ring and must fail, and a bench
  without ring_step, which must fail;
- startup on 1 kΩ with a series RC of 0.5 µs, whose capacitor current after
  the ramp is C·(vdd/tramp)·(1 − e⁻²)·e⁻² at 2 µs (1.061, just above the row),
  and on a series RL of 0.5 µs (0.9415, just below it), both within 0.001 of
  the hand figure;
- startup on a capacitor alone, which draws no current and must fail, and a
  deck whose supply source is not named Vdd, which must fail.

The tests also hold that the stab bench has nothing on its inputs but the
chokes, and that the kick draws from out_n and delivers into out_p.

Results
~~~~~~~

From ``signoff sim signoff/lna.toml stab startup --corner
tt,ss_hot,ff_cold -j 3 --out build/signoff/stab_final`` on the working tree
over commit e1f0f8b, on the extracted ``lna_core`` (parasitics "rc"). The
spec run named under Step and solver and the ``.ci/run`` of commit 614682e on
a clean clone gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - growth, code 0
     - growth, code 15
     - growth_db
     - idd_op_ma
     - idd_settled_ma
     - startup_ratio
   * - tt
     - −76.79 dB
     - −87.26 dB
     - −76.79 dB
     - 4.9006
     - 4.9006
     - 1.000016
   * - ss_hot
     - −81.47 dB
     - −89.75 dB
     - −81.47 dB
     - 4.6654
     - 4.6654
     - 1.000016
   * - ff_cold
     - −68.48 dB
     - −81.87 dB
     - −68.48 dB
     - 4.9582
     - 4.9583
     - 1.000017

Both rows are met at every corner with wide margin. The smallest tank
capacitor rings longest at every corner, as DR13 expects, and ff_cold is the
worst corner. idd_op_ma equals idd_hi_ma of the op bench at each corner.

The decay was checked once against a second simulation. An .ac run of the
same extracted deck at tt, with an AC magnitude of 1 A on the kick source,
gave the differential impedance at the outputs. Its half-power bandwidth BW
gives a growth of −8.686·π·BW·20 ns for a single resonance:

.. list-table::
   :header-rows: 1

   * - Code
     - Resonance
     - BW
     - Q
     - Growth from BW
     - growth from the bench
   * - 0
     - 2.335 GHz
     - 140.3 MHz
     - 16.6
     - −76.57 dB
     - −76.79 dB
   * - 15
     - 1.973 GHz
     - 159.7 MHz
     - 12.4
     - −87.15 dB
     - −87.26 dB

The .ac deck was run by hand and is not kept.

Planted fault m2_width_doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault doubles both M2 (tests/faults/m2_width_doubled.patch). It was
planted in a copy of the tree and its build, the layout rebuilt with ``make
layout``, and the stab bench run with ``signoff sim signoff/lna.toml stab
--corner tt,ss_hot,ff_cold`` on the copy's extracted cell:

.. list-table::
   :header-rows: 1

   * - Corner
     - growth, code 0
     - growth, code 15
   * - tt
     - −38.18 dB
     - −58.50 dB
   * - ss_hot
     - −46.58 dB
     - −63.92 dB
   * - ff_cold
     - −25.37 dB
     - −49.50 dB

The ring lasts far longer, but the row stable still holds at −25.37 dB at
ff_cold. On the extracted ``lna`` the same fault misses stable by 0.57 dB
(Stab bench of lna, below), and signoff's fault entry holds it to s11_18_hi,
which it misses at ff_cold (−7.83 dB in a ``signoff sim`` of the sp bench on
the planted copy of 0f7a297's tree).

Known limits
~~~~~~~~~~~~

- Only the 2.1 GHz trim range exists on ``lna_core``, so growth_db is the worse
  of codes 0 and 15 and not the worst over every band and trim code (DR13).
  The engine puts its largest open-input loop gain in the 1.8 GHz band (0.54
  at ff_cold), which is not benched yet.
- The kick is purely differential. A common-mode ring is not measured.
- The startup bench ramps the core and its bench replicas only. The ideal
  reference currents are on from the first instant, so the bias start-up of
  the constant-gm reference is not exercised, and neither are the bank plates
  of SR1, the tank resonance after the ramp or a band change.
- The startup transient has a 1 ns largest step, which cannot resolve a
  2 GHz ring, so the bench does not show a start-up oscillation directly.
  The stab bench covers the small-signal ring.
- The tank capacitor is ideal, as in the other benches.

Stab bench of lna
-----------------

``tb_lna_stab`` holds the full block ``lna`` through its pins, with the stated
tank and choke of ``tb_lna_sp`` and a source on every control pin. The inputs
see the chokes only. lg and att stay low, because high gain closes the
feedback loop and leaves RL off. ``Ikick`` is the kick of the ``lna_core``
bench (0.5 mA for 80 ps with 10 ps edges, from out_n into out_p at
tkick = 1 ns), and it also carries 1 A of AC.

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

The kick at the worst code of each band follows the ``lna_core`` bench. A
transient from the operating point to tkick + 30 ns with a step and largest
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

From ``signoff sim`` on the tree of 9c09381 plus this bench, with a scratch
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

One thread a run, two of our runs at once on the shared 8-core machine, with
a load average of 5 to 13:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time
   * - tt
     - 3 min 15 s
   * - ss_hot
     - 3 min 0 s
   * - ff_cold
     - 3 min 1 s

Each code of the admittance check takes about 1.1 s, most of it the reset and
operating point, so the check takes about 55 s. Each kick takes about 28 s
when run alone.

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

The control block runs four analyses:

- ``op``, for the supply current of the setting;
- ``ac`` from 1.2 to 2.7 GHz in 5 MHz steps, with 1 A of differential current
  from Ikick. The tank's resonance is taken where v(out_p) − v(out_n) has zero
  phase;
- a transient with the ramp in the 1.8 GHz band;
- a transient with the ramp in the 2.4 GHz band, where both band bits are off
  and their plates float up with the outputs, and a change to the 1.8 GHz band
  at tswitch = 5 µs with 2 ns edges.

Each transient reads the vdd current at tkick = 6 µs. Ikick then draws the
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
   * - startup_ratio
     - idd_settled_ma/idd_op_ma, judged by the row startup (0.95 to 1.05)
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
follow tkick (``ring_step_not_kept``), or when the ring cannot be counted
(``kick_left_no_ring``). The last case covers fewer than ten crossings, less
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
within 3 % and 4 µs to come within 0.02 %. Read at 2 µs, where the startup
bench of ``lna_core`` reads, startup_ratio would be 0.91 at ss_hot and 0.71 at
ss_cold and would fail the row. From 6 µs every corner reads within 10⁻⁵ of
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
as ``make studies`` runs it (16 s) on the tree of commit 3d6754f plus this
bench.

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
on the tree of commit 3d6754f plus this bench, one corner a run, two runs at a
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

Known limits
~~~~~~~~~~~~

- The extraction keeps no names inside the bias generator or the banks (the
  plates come out as a_* nets), so the bench reads the supply current and the
  outputs only. The start node is not probed on the extracted block.
- One setting is run: high gain in the 1.8 GHz band at code 15, with the
  change from the 2.4 GHz band. The 2.1 GHz band, a change from it, low gain
  and the other codes are not run.
- The kick is differential. A common-mode ring is not measured.

Two-tone benches of lna
-----------------------

``xschem/tb_lna_iip3.sch`` and ``xschem/tb_lna_iip2.sch`` drive the block
``lna`` through its pins only: the 100 Ω differential source, the chokes and
tank π-models of ``tb_lna_sp``, the supply and the control levels (high gain,
att off). Each searches the trim code of its band centre at 27 °C and 1.2 V by
the .ac gain and holds it at the corner (SR3), as the sp bench does. signoff
runs both on the extracted ``lna``; the benches of ``lna_core`` above stay
built and tested, and are no longer in signoff.

- iip3: two tones 10 MHz apart at each band centre (1.84/1.85, 2.14/2.15 and
  2.44/2.45 GHz) at −35 dBm, in 100 ns windows after 20 ns of settling, at a
  16 ps step. ``benches/iip3.py --bands 18,21,24`` reads the records
  iip3_BAND_main.txt and refuses tones or products outside the band. With the
  deck's parameter level_count at 2 (``signoff sim ... iip3 --at
  level_count=2``) the deck also runs 5 dB lower, and ``benches/iip3.py
  --bands 18,21,24 --slope`` reads both levels, prints the IIP3 at the lower
  level and the slope of the products, and refuses two levels run at other
  trim codes. signoff runs one level: the second level doubled the run.
- iip2: tones at 0.90 and 1.24 GHz at −30 dBm, product at 2.14 GHz, the
  in-band gain at the sum from an .ac at the held code, a 50 ns window after
  20 ns of settling at a 25 ps step; ``benches/iip2.py`` unchanged.

tests/test_twotone_lna.py holds the post-processing against cubic and square
stand-ins of known intercept (hand formula within 0.1 dB), the refusals, and
the decks' pins, tank, source and trim search, with the iip3 deck run at one
level and at two.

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

At 16 ps, halving the step moves no iip3 figure by more than 0.16 dB at tt;
at 25 ps, halving it moves the 2.4 GHz figure by 0.23 dB, past the bench's own
0.2 dB, so the step stays at 16 ps. The 16 ps run at ff_cold picked code 10
in the 1.8 GHz band where the others picked 11 (see Results below).

iip2 at tt, samples 1 and 2: 59.67 and 76.06 dBm at 12.5 ps, 59.63 and
75.94 dBm at 25 ps, 60.65 and 76.27 dBm at 50 ps; so 25 ps is taken, halving
it moves the figures by 0.04 and 0.12 dB. Settling for 10 ns in place of 20 ns
moved sample 2 by 1.8 dB (77.72 dBm), so the settling stays at 20 ns; 30 ns
was not run.

Results on the extracted lna
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/lna.toml`` in the ``.ci/run`` of commit c0d43d5 on
a clean clone (SIGNOFF PASS; trim codes 6/6/6 at tt, 2/4/5 at ss_hot and
11/9/8 at ff_cold, as the sp bench picks):

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 1.8 GHz (dBm)
     - IIP3 2.1 GHz (dBm)
     - IIP3 2.4 GHz (dBm)
   * - tt
     - 2.02
     - −0.85
     - −6.60
   * - ss_hot
     - 3.65
     - 1.57
     - −4.24
   * - ff_cold
     - −0.15
     - −3.41
     - −8.98

Every IIP3 row is met; the least margin is 1.02 dB, at 2.4 GHz and ff_cold.
The fast, cold corner has the most gain and so the least IIP3.

iip2_21_hi over the 40 mismatch samples at tt: least 45.44 dBm (sample 7),
then 49.38 and 51.76 dBm, median 61.36 dBm, greatest 79.30 dBm; every
sample meets the stretch row of 45 dBm, sample 7 by 0.44 dB. The trim code
was 6 in every sample.

The slope of the products between −35 and −40 dBm (level_count 2, ``signoff
sim`` outside CI, read by ``benches/iip3.py --bands 18,21,24 --slope``), at
1.8, 2.1 and 2.4 GHz: 3.01, 3.01 and 2.97 dB/dB at tt (the two-level deck of
commit 5f77f10), 3.03, 2.95 and 2.93 at ss_hot and 3.00, 3.06 and 3.02 at
ff_cold (the deck of commit c0d43d5). The IIP3 read at the lower level lies
within 0.19 dB of the figure at −35 dBm in every band at ss_hot and ff_cold
(the lower-level figures of the tt run are not in its record here), so one
level at −35 dBm is in the third-order region.

Time
~~~~

In that run every bench ran at once on eight cores. The iip3 bench took 515 s
at tt, 520 s at ss_hot and 471 s at ff_cold, and each iip2 sample 56 to 90 s,
48 core-minutes for the 40; sp, stab and startup took 200, 310 and 180 s a
corner. The spec group took 900 s, the faults 563 s, of which 553 s were the
three sp runs of m2_width_doubled, and signoff as a whole 1464 s: over the
plan's 15 minutes on eight cores (CI), and so over its 60 minutes on a
two-core machine too. The plan shortens the costliest bench, never its samples
or corners. What was tried, with the figures above: one iip3 level in place of
two (taken, half the run), iip3 at 25 ps (refused, 0.23 dB), iip2 at 25 ps
(taken), at 50 ps (refused, 1.0 dB) and with 10 ns of settling (refused,
1.8 dB). The iip3 run alone (about 8 minutes a corner) and the fault's sp runs
(about 6 minutes each) run one after the other, so the run takes at least
14 minutes on any number of cores; the budget is not met by steps, and it
stays open in signoff/pending.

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
of the two-tone benches reads the same gains as the reset search of the sp
and noise benches within 2·10⁻⁸. An earlier run of the study (15 extractions,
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
