=============
Design review
=============

Before any design work, a design review of the odometer plan found fifteen
failing cases (R1 to R15 in ../shared/design-review.md). Each has a fix that
is now part of the architecture and a test or run that must cover it. A
second reading of the plan raised four more cases. They are listed in the
second table with the rule that each puts on the part that will carry it.

Most rows are open, because the parts that would cover them are not built
yet. Two rows concern the pass pair, which is built as the cell pass_pair (R5
and R12), and R14 concerns the ngspice runner. Their state says what already
exists. When a part lands with its test, its row names that test instead of
the part.

Findings R1 to R15
==================

.. list-table::
   :header-rows: 1
   :widths: 5 7 26 26 20 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - State
   * - R1
     - high
     - The counter and XOR are enabled as soon as EN rises. The reference
       chain starts from 0 V and its nodes sit near mid-supply for about
       23 ns, so a fresh die at tt and 3.0 V can see a 20 ns pulse and count
       to 15.
     - The ring enable is gated by START and the counter is held clear until
       START. The settling delay is longer than the chain-supply settling
       plus one chain propagation at ss_cold.
     - Count bench from EN low over the mismatch seeds. The XOR output must
       stay low between EN and START.
     - Covered on the schematic. The ring enable needs START, and the
       counter is held clear while START is low and DONE is not set, so
       nothing counts before START. START waits for the settling timer,
       which runs only while EN, GOOD and VOK hold and longer than the
       chain supplies' settling at every corner (size()'s replica, at least
       1.58 times, at ss_cold). The count bench runs from EN low, and all 30
       fresh samples at tt and 3.0 V count 0, as do the fresh corner runs at
       0 mA and 5 mA. In the fresh IBIAS-late run EN falls for 20 ns while
       the chains run, and the count after it is 0 at every corner, with
       START again waiting the timer's full delay (row enpulse_restart),
       CI at 6f7a79c.
   * - R2
     - high
     - The count budget left out the time from ring enable to the first
       counted edge and assumed a 0.8 ns ring. An unstarved 7-stage HV ring
       runs at 0.91 ns to 1.0 ns with its first edge 0.75 ns after enable,
       and a tracking starved ring of 3 ns counts 0 on about half of the
       40 mV samples.
     - size() requires 40 S - 1.645 sigma > t_thr + t_first at every corner,
       with t_first and T_RO simulated with the counter as load. Counting
       both ring edges is allowed.
     - size() prints the five count quantities at every corner, and the
       count model is compared with the count bench at 40 mV.
     - Covered on the schematic. size() characterises the ring with the
       whole counter as its load at nine points of corner and supply and
       prints t_first (165 ps to 218 ps) and T_RO (4.40 ns to 6.12 ns), and
       refuses a design whose count at 40 mV is below 1 at any of them.
       The count bench prints the count model's count from each run's own
       arrivals, t_thr, t_first and T_RO, and rows count_model_fresh,
       count_model_aged, count_model_corners_fresh and
       count_model_corners_aged hold it within 1 of the counter. In CI at
       ce07364 it was within 1 on all 79 count runs and equal on 76. On
       samples 4, 16 and 20 at 40 mV it reads 2 against the counter's 3,
       where the arrival difference less t_thr and t_first falls 0.005 to
       0.034 of a ring period short of two periods.
   * - R3
     - high
     - An rppd sink passes only 75 % of the threshold shift to the chain
       supply, and the zero-temperature-coefficient bias puts the chain at
       1.69 V rather than 1.5 V. Together they halve S.
     - High-impedance sinks mirrored from IBIAS. The bias point is stated as
       1.59 V to 1.74 V and S is computed there.
     - size() prints the drain shift per mV of threshold and S, and both are
       compared with the count bench.
     - Partly covered on the schematic. The sinks are two groups of 36
       units of 40 uA mirrored from IBIAS, with an output resistance of
       34.5 kohm at tt (size()). The stressed drain falls by 39.1 mV to
       39.3 mV for a 40 mV shift at the three corners (scratch runs of the
       front end at 3.0 V). size() prints S with the sink loss at every
       corner, and ``tests/test_front.py`` holds 40 S of size() within 10 %
       of the front bench at tt and 3.0 V (14.50 ns against 14.39 ns in the
       test run at 1f4c1fa, 96 stages). S is 100.8 ps/mV to 551.7 ps/mV on
       the bench over the three corners at 3.0 V, 3.3 V and 3.6 V
       (doc/count_design.rst, run R2 at c648a6f). The count bench is still
       to come.
   * - R4
     - medium
     - When EN falls, the decoupling capacitor of the stressed chain rejoins
       VOUT. At 3.6 V and 0 mA it lifts VOUT to 1.39 V to 1.58 V, and the
       PMOS LDO cannot sink the charge.
     - Each chain and its decoupling capacitor sit on a chain-supply node
       behind switches, held at VSS in normal operation. The sense drain
       rejoins VOUT only after the chain supply is off.
     - Count bench continued past EN falling at 3.6 V and 0 mA, printing
       measure_vout_step and measure_recovery. The locked rows sit at 3.0 V
       and carry no limit, so the 3.6 V point is a run of the project's
       own. Both rows show the step without failing on it.
     - Covered on the schematic. The count bench goes on past EN falling at
       every corner with 0 mA and 5 mA at 3.0 V (measure_vout_step and
       measure_recovery) and with 0 mA at 3.6 V (rows of our own
       measure_vout_step_high and measure_recovery_high). DONE opens the
       chain supplies and the diode connections and holds the stressed
       segment's gate at VDD until JOIN, so that the floating drain is not
       charged above VOUT. At full load VOUT leaves the 3 % band for a
       short time after DONE (measure_vout_step up to 70.7 mV at 3.0 V,
       CI at 7024323). Before the gate was held, the join alone
       moved VOUT by 36.1 mV at tt and 5 mA (a run of the count bench at
       c387ed8). The rows en_falling_vout_low and en_falling_vout_high hold
       VOUT inside 1.164 V to 1.236 V over the whole run at 3.6 V and 0 mA
       at every corner, from 1.1919 V to 1.2040 V (CI at 6f7a79c).
   * - R5
     - medium
     - The 5 mA of the main part flows in a source bus shared with the
       stressed sense segment. 1 ohm of bus gives 5 mV, 380 ps of arrival
       difference and a fresh_zero yield near 86 %.
     - The sense segments take VDD on a strap of their own from the pin.
       The strap drop counts in the systematic budget of 0.2 t_thr.
     - Row fresh_count_corners at 0 mA and 5 mA on the extracted netlist.
     - Open. In pass_pair both sense segments take their source from VDDS,
       a Metal3 strap from its own pin at the top edge that meets VDD
       nowhere in the cell. signoff's lvs keeps VDDS and VDD as separate
       ports on every landing. The wells stay on VDD, so the main-part drop
       reaches the sense segments only through the body effect, which
       belongs in the same budget. Still to come are the join of VDDS and
       VDD at the top-level pin and the count bench on the extracted
       netlist.
   * - R6
     - high
     - At ff and 125 C on 3.0 V the sense drain sits at 1.74 V, where 40 mV
       slows a stage by only 3.4 %. S falls to 33 ps/mV, the pulse left
       after the shrinker is shorter than one ring period, and
       aged40_count_corners fails.
     - The count design is redone at the real chain supply with about twice
       the total delay and checked at ff_hot.
     - Row aged40_count_corners at ff_hot, and a ring-period sweep over the
       corners.
     - Covered on the schematic. aged40_count_corners reads 2 at ff_hot,
       3 at tt and 5 at ss_cold, and size() gives T_RO at nine points
       (4.40 ns to 6.12 ns), which is the ring-period sweep (CI at ce07364).
   * - R7
     - high
     - Power-up with EN high starts a count before VDD settles, and nothing
       resets the counter. An EN low pulse shorter than about 40 ns is
       counted as aging.
     - A power-on reset. START also waits for VDD power-good, the counter is
       clear until START, and the settling delay restarts on every EN rise.
     - Count bench with VDD ramped while EN is high, and with a 20 ns EN low
       pulse. A fresh die must read 0.
     - Covered on the schematic by the sequence bench. A power-good
       comparator of divided VDD against VREF gives GOOD and RESET, which
       holds from 0 V (a weak NMOS holds the comparator's output low while
       RESET is high) and clears DONE, MEAS and the counter, and the timer
       starts only while EN, GOOD and VOK hold. In the power-up with EN tied
       to VDD and DONE and the counter pushed high until VDD passes 1.5 V, a
       fresh die counts 0 and a 40 mV die counts 2 to 5, START rises only
       after GOOD, and a 20 ns EN pulse during a measurement leaves a fresh
       die at 0 (CI at 6f7a79c).
   * - R8
     - high
     - With IBIAS absent at power-up the pass gate floats low. VOUT reaches
       2.57 V at tt and 3.14 V at ff_hot on 3.6 V with no load.
     - A weak pull-up holds the pass gate at VDD until the amplifier's tail
       current flows.
     - Rows startup_vout and startup_peak_good with IBIAS 20 us late, with
       startup_peak printed, and the fault pull_up_removed.
     - Covered on the schematic. The gate pull-up XMPU holds the pass gate
       at VDD until a bias unit sees IBIAS. The row startup_peak_good holds
       VOUT to at most 1.32 V once VDD has passed 2.7 V (the figure
       vout_peak_good_v of the startup bench), with IBIAS on at once or
       20 us after the ramp, at 0 mA and 5 mA. The clean design reaches at
       most 1.2411 V there (ff_hot, IBIAS at once, 0 mA), and vout_end is
       1.1996 V to 1.2021 V at every corner and point. The fault
       pull_up_removed leaves XMPU out of the schematic. With IBIAS 20 us
       late and no load, VOUT then peaks at 2.693 V (tt), 2.2231 V
       (ss_cold) and 3.2494 V (ff_hot) after VDD has passed 2.7 V, while
       vout_end stays at 1.1996 V to 1.2021 V. These figures come from
       ``signoff sim signoff/odometer.toml startup --schematic`` on the
       tree and on a patched copy, and the faults check of ``signoff run
       --only faults`` reports the fault as caught by
       startup_peak_good/schematic, all on the working tree at 634f977
       before the row was committed. The table under Planted faults gives every point. With
       IBIAS on at once, VOUT follows VDD while VDD is below about 1.5 V,
       because the amplifier's mirror cannot work there, and peaks at
       1.3979 V (tt) to 1.4378 V (ff_hot) in the same run. The row
       startup_peak prints it. The extracted layout is still to come.
   * - R9
     - medium
     - The charge dump of R4 seen from the mode change. At 3.0 V VOUT
       reaches 1.39 V.
     - As R4.
     - As R4, and at 3.0 V, where measure_vout_step is printed.
     - Covered on the schematic, as R4, with rows en_falling_vout_low and
       en_falling_vout_high at 3.6 V.
   * - R10
     - high
     - Halving both devices of the input pair in weak inversion moves gm by
       only 6 % to 7 % and raises the phase margin. Neither phase margin nor
       accuracy fails, so the planted fault survives.
     - No design change, because a sound amplifier is expected to survive
       this fault. The fault is planted as written and a survivor is listed
       as a miss with its figures. A second entry halves one device only,
       which gives about 42 mV of output offset at ff_hot against a 36 mV
       band.
     - The two [[fault]] entries, each tried with ``signoff sim`` before it
       lands.
     - Open as a listed miss (``odometer:faults:pair_halved``). On the
       schematic the halved pair lowers the unity-gain frequency to between
       1.00 MHz and 1.13 MHz (clean 1.20 MHz to 1.42 MHz) and raises the
       phase margin to between 64.0 deg and 83.4 deg (clean 58.4 deg to
       80.8 deg). vout stays between 1.1931 V and 1.2089 V. The one-sided
       entry is caught by vout at every corner, with 1.2716 V at ff_hot
       (see Planted faults).
   * - R11
     - high
     - The count bench was budgeted at 20 s a run, but a stand-in without RC,
       counter or LDO takes 56 s for 100 ns on one core. About 100 count runs
       would take at least 95 core-minutes.
     - About 30 s a run at ss_cold on one core, and 100 core-minutes for all
       of CI. The bench stops once the count settles, the chains use fewer
       heavily loaded stages, about 75 count runs are planned, and every run
       logs its time.
     - CI logs the time of each stage and each count run. The first
       extracted count run at ss_cold is timed before the count rows land.
     - Partly covered on the schematic. Every count run logs its CPU time.
       One held fresh run at ss_cold and 3.0 V took 23.0 s of CPU alone on
       the machine (the count bench at ce07364). In CI at ce07364 the 79
       count runs took 2,447 s, 22.2 s to 57.6 s each with up to eight at a
       time, and CI 98.3 core-minutes in all. The step is at most 0.3 ns
       with Gear integration and coarse after EN falls
       (doc/count_design.rst, Time step of the count bench). The extracted
       count run is still to come.
   * - R12
     - high
     - The fresh sigma is 266 ps to 354 ps rather than 200 ps. The kit's
       per-instance length mismatch on one 40 um segment gives 4 mV between
       the chain supplies, so a t_thr of 600 ps misses 2 % to 9 % of fresh
       dies.
     - Segments and sinks are built from many interleaved unit devices, with
       a target of at most 2 mV. t_thr is set at 3 sigma from a Monte Carlo
       with the full kit mismatch.
     - A 300-sample count run at tt in the yield study, and a size() test
       that holds its sigma against a 30-sample Monte Carlo.
     - Covered for the sense segments. ``benches/sense.sp`` and the row
       ``sense_sigma`` hold the sigma of the sense drain difference over 30
       samples at tt on the extracted pass_pair to at most 2 mV. With 16
       one-finger units of 5 um a side at 1.44 mA it is 1.553 mV
       (``signoff sim signoff/odometer.toml sense`` at commit 192ea02). The
       four attempts are in doc/sense_pair.rst. With the sinks of the front
       end the supply difference has a sigma of 1.87 mV over 200 seeds and
       2.43 mV over the 30 seeds of the row (doc/count_design.rst, b43e497).
       The row ``front_sigma`` holds the fresh arrival difference of 30
       samples at tt to at most a third of t_thr. With 96 stages it is met
       at 0.2018 (R1 of doc/count_design.rst at c648a6f), and t_thr is at
       least 3 sigma of the bench at all nine points of corner and supply.
       size() now takes the chain's sigma from a replica fed by sense
       segments, with the slope that one stage hands the next, the MIM
       load and the level shifter. Its chain part agrees with the residual
       of the bench within 14 % at seven of the nine points, and
       ``tests/test_front.py`` holds it within 35 % of 20 mismatch seeds of
       the replica (60.5 ps against 55.7 ps in the test run at cfa8f4f,
       and against 64.0 ps at 34d96f1, where one more device in the deck
       moves the seeds' draws). Still open is the yield study.
   * - R13
     - medium
     - S is 53 ps/mV of threshold rather than 68 after the sink loss. At
       ff_hot the window for t_thr closes, with 3 sigma at 1,062 ps against a
       ceiling of 1,059 ps.
     - S is defined per mV of threshold including the sink loss, and the
       margin check includes the first ring edge.
     - Row aged40_count_corners at ff_hot with the chosen t_thr.
     - Covered on the schematic. size() checks the window at nine points
       of corner and supply with t_first simulated with the counter as load
       and with the larger of its own sigma and the front bench's, and
       refuses a design that misses it. The least aged margin is 608 ps at
       ff_hot and 3.6 V in size() (make odometer at 952ecf4), where the
       count bench reads 1 (row count_vdd_aged). At 3.0 V
       aged40_count_corners reads 2 at ff_hot (CI at ce07364).
   * - R14
     - medium
     - ngspice runs two threads by default. Eight parallel runs took 32 s of
       wall time instead of 2.6 s.
     - Every ngspice run that the project starts sets num_threads=1. signoff
       already does so for its own runs.
     - The project's runners are tested for the setting, and CI logs CPU and
       wall time.
     - Partly covered. The runner in hatchmeter/ngspice.py appends
       ``set num_threads=1`` to the .spiceinit of every run folder, and
       ``tests/test_ngspice.py::test_run_sets_one_thread`` reads the thread
       count back from ngspice. The gm/ID table sweeps run through the same
       runner, and ``tests/test_tables.py::test_table_runs_use_one_thread``
       reads the setting in their run folders. Open for the verify and yield
       runners, which must use this runner and carry the same test.
   * - R15
     - low
     - Keeping the pass device out of subthreshold costs 100 uA to 150 uA,
       against the 60 uA stretch row.
     - The minimum load is sized from the pass transconductance alone, about
       1 uA per pF of output capacitance at 125 C. The output capacitor is
       about 50 pF of MIM devices of at most 5,625 um2 each.
     - Row iq at ff_hot, and row phase_margin at 0 mA.
     - Covered on the schematic. The minimum load is 22 bias units that
       sink 44.9 uA, with the divider's 5 uA about 1.2 uA for each of the
       42.2 pF of output capacitance (five MIM devices of 75 um x 75 um).
       Since commit b43e497 the number of units follows from the unit
       current at VOUT. The row iq is at most 58.25 uA (ff_hot, 3.6 V) and
       phase_margin at least 54.51 degrees (ff_hot, 0 mA, 3.6 V), both on
       the schematic (``signoff run`` at c648a6f, and again in the CI run of
       64716f2). The extracted layout is still to come.

Planted faults
==============

Each fault of the architecture's Verification table is a [[fault]] entry in
``signoff/odometer.toml``, added with the part that it tests. Each is a patch
in ``tests/cases/faults/`` whose first lines say that it is a deliberate test bug.
``signoff run`` plants it in a copy of the project, rebuilds the views and
runs the named check, which must fail.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Fault
     - Entry
     - Expected catch
     - State
   * - A spacing cut in the layout
     - ``spacing_cut``
     - drc
     - Caught. The gap between the Metal3 VDD and drain buses is cut from
       0.4 um to 0.2 um, and drc reports rule M3.b at both buses (the faults
       check of ``signoff run`` at commit 87e427a).
   * - VOUT shorted to VDD in the layout
     - ``vout_short``
     - lvs
     - Caught. One Metal3 shape joins the VDD and VOUT buses of the stressed
       device, and lvs reports the ports VDD and VOUT as shorted (same run).
   * - A guard-ring segment missing
     - ``ring_segment``
     - The guard-ring check, ``make guard-ring``
     - Caught. The right side of the ring is dropped, and the check prints
       ``guard ring is open`` on Activ and Metal1 (the faults check of
       ``signoff run --only faults`` on branch ring, commit 7eb6e19).
   * - Stressed pass device at half width
     - ``half_width``
     - fresh_count_corners, on the schematic
     - Caught. The patch draws the stressed main part and sense segment at
       half width in the schematic. A fresh die without mismatch then
       counts 15 at every corner at 0 mA and 5 mA, against at most 0
       (the faults check of ``signoff run`` at d829a38).
   * - Error-amplifier input pair halved
     - ``pair_halved``
     - phase_margin, on the schematic
     - Missed, and listed as ``odometer:faults:pair_halved``. The faults
       check prints that no item of ``spec:phase_margin/schematic`` went
       from pass to fail (``signoff run --only faults`` at commit adfcdbe).
       The figures are in the table below. See R10.
   * - One input device at half width
     - ``pair_one_side_half``
     - vout, on the schematic
     - Caught. vout reads 1.251 V to 1.2716 V on all 12 points, with
       1.27165 V at ff_hot, 0 mA and 3.6 V against a limit of 1.236 V
       (same run).
   * - Gate pull-up of the pass device left out
     - ``pull_up_removed``
     - startup_peak_good, on the schematic
     - Caught. With IBIAS 20 us late, VOUT peaks at up to 3.2494 V
       (ff_hot, no load) once VDD has passed 2.7 V, against at most 1.32 V
       (``signoff run --only faults`` at 634f977). See R8 and the last table
       below.

The odometer cell has no layout yet, so the error-amplifier entries and
pull_up_removed name the schematic item of their row. The next table gives
the clean design and each error-amplifier copy side by side, from ``signoff
sim dc``, ``signoff sim dc --samples 30`` and ``signoff sim stb``, all with
``--schematic``, on copies of commit 823c50a. Each corner covers VDD 3.0 V and 3.6 V at 0 mA and 5 mA.
The mismatch range is over 30 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - Clean
     - ``pair_halved``
     - ``pair_one_side_half``
   * - vout at tt (V)
     - 1.1997 to 1.2016
     - 1.1996 to 1.2018
     - 1.2574 to 1.2594
   * - vout at ss_cold (V)
     - 1.1996 to 1.2013
     - 1.1996 to 1.2014
     - 1.2510 to 1.2528
   * - vout at ff_hot (V)
     - 1.1996 to 1.2021
     - 1.1996 to 1.2024
     - 1.2691 to 1.2716
   * - vout over mismatch (V)
     - 1.1949 to 1.2067
     - 1.1931 to 1.2089
     - 1.2515 to 1.2659
   * - Phase margin at 0 mA (deg)
     - 58.4 to 61.6
     - 64.0 to 68.0
     - 61.1 to 65.3
   * - Phase margin at 5 mA (deg)
     - 80.7 to 80.8
     - 83.1 to 83.4
     - 82.2 to 82.7
   * - Unity-gain frequency at 0 mA (MHz)
     - 1.20 to 1.33
     - 1.00 to 1.07
     - 1.09 to 1.19
   * - Unity-gain frequency at 5 mA (MHz)
     - 1.31 to 1.42
     - 1.07 to 1.13
     - 1.18 to 1.27

The one-sided offset is larger than the 42 mV that R10 estimated at ff_hot.
vout rises by about 58 mV at tt, 52 mV at ss_cold and 70 mV at ff_hot, so the
row fails at every corner.

The next table gives vout_peak_good_v, the highest VOUT once VDD has passed
2.7 V, for the clean design and for a copy with ``pull_up_removed``, from
``signoff sim signoff/odometer.toml startup --schematic`` at 634f977 on the
tree and on a patched copy. Each corner runs at its own VDD (3.3 V at tt,
3.0 V at ss_cold and 3.6 V at ff_hot). The row startup_peak_good allows at
most 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 25 25

   * - Corner
     - IBIAS
     - Load (mA)
     - Clean (V)
     - ``pull_up_removed`` (V)
   * - tt
     - at once
     - 0
     - 1.2356
     - 1.2356
   * - tt
     - at once
     - 5
     - 1.2340
     - 1.2340
   * - tt
     - 20 us late
     - 0
     - 1.2298
     - 2.6930
   * - tt
     - 20 us late
     - 5
     - 1.1996
     - 1.9184
   * - ss_cold
     - at once
     - 0
     - 1.2330
     - 1.2330
   * - ss_cold
     - at once
     - 5
     - 1.2315
     - 1.2315
   * - ss_cold
     - 20 us late
     - 0
     - 1.2288
     - 2.2231
   * - ss_cold
     - 20 us late
     - 5
     - 1.1996
     - 1.5907
   * - ff_hot
     - at once
     - 0
     - 1.2411
     - 1.2411
   * - ff_hot
     - at once
     - 5
     - 1.2390
     - 1.2390
   * - ff_hot
     - 20 us late
     - 0
     - 1.2325
     - 3.2494
   * - ff_hot
     - 20 us late
     - 5
     - 1.1996
     - 2.2533

With IBIAS on at once the two agree, because the bias unit turns the pull-up
off as soon as IBIAS flows. With IBIAS late and the pull-up missing, nothing
holds the pass gate at VDD, and at tt with no load VOUT stays within 1 mV of
its 2.693 V peak from 12 us until IBIAS arrives at 30 us (a scratch run of
the patched deck at 634f977 with added measures). The peak is highest with no load, and the
six points with IBIAS late fail the row.

With the pull-up missing, the start-up bench stalled ngspice at IBIAS at the
default step (ss_cold, IBIAS 20 us late, no load, VDD near 0.75 V), so the
bench holds its step to 25 ns. Against the default step this moves the
clean startup_peak by up to 1.4 mV and startup_time by up to 30 ns, and
leaves vout_end unchanged.

Cases from the second review
============================

These four cases come from reading the plan. Each is open under the pending
key in its state until the part that carries it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 27 29 17 23

   * - No.
     - Case
     - Fix
     - State
     - Run that will show it
   * - 1
     - Holding EN high ages the reference segment. COUNT stays valid until
       EN falls and the load can keep running, so you may tie EN high. For
       all that time both sense segments carry the same I_m (17 uA/um to
       20 uA/um at a Vsg of about 1.3 V), well above the 3 uA/um to 5 uA/um
       that the regulating device carries at 5 mA. Both segments then age
       alike and a used die reads 0. The single EN pin of the published
       design is there so that the reference path cannot be aged alone
       (Self-contained LDO Odometer to Detect Recycled Counterfeit AMS Chips,
       Section I). A held EN reaches the same result another way, because
       the stressed sense segment then leaves the main part and ages like the
       reference.
     - Once the count has settled, the measurement control must latch
       COUNT and end the measurement on chip while EN stays high. Both sense
       sinks turn off, the chain supplies are disconnected and discharged,
       the stressed sense segment then rejoins the main part, and the
       reference sense segment returns to zero gate-source voltage, in the
       order of R4. COUNT holds its value until EN falls.
     - Built. The DONE latch ends the measurement on chip once both
       chains have arrived and the shrunk pulse has ended: the sinks turn
       off, the chain supplies open and are pulled to VSS, the diode
       connections open, and the stressed drain rejoins VOUT at JOIN. COUNT
       holds until EN falls. In the aged power-up of the sequence bench EN
       is held 2 us past DONE at every corner: the count does not change
       (row en_held_count) and the reference segment's gate-source voltage
       is below 0.1 V 1.8 ns after DONE (row en_held_rest), CI at 6f7a79c.
     - Count bench with EN held high well past the settled count, fresh and
       with 40 mV. COUNT must keep its value until EN falls, both sense sinks
       must be off and both segments back in their normal-operation state,
       and the VOUT excursion at the hand-back is printed. The run goes on
       past the settled count, so its time counts against the budget of
       R11.
   * - 2
     - The counts are checked only at VDD 3.0 V, where a shift is easiest
       to see. The chain supply is VDD - Vsg, about 1.67 V, 2.0 V and 2.3 V
       at 3.0 V, 3.3 V and 3.6 V (tt). An alpha-power fit to the 3.4 % to
       4 % slowdown at 1.7 V gives about 2.6 % and 2 % at the higher
       supplies, so the 40 mV arrival difference falls to about 57 % and
       37 % of its 3.0 V value while t_thr falls only to about 79 % and
       67 %. A design with 1.5 t_thr at 3.0 V has 0.8 t_thr at 3.6 V.
     - size() must refuse a design unless a fresh die counts 0 and a die
       with 40 mV counts at least 1 at VDD 3.0 V, 3.3 V and 3.6 V at every
       process corner. The project's count runs must include the same
       points.
       The locked rows stay at 3.0 V.
     - Built on the schematic. size() checks the fresh and the aged margin
       and the count at 40 mV at 3.0 V, 3.3 V and 3.6 V at every process
       corner. The count bench runs a fresh die at ss_cold, where size()
       finds the least fresh margin at 3.3 V and 3.6 V (row count_vdd_fresh,
       0 at both), and a 40 mV die at ff_hot, where it finds the least aged
       margin (row count_vdd_aged, 1 at both), CI at ce07364. The
       other corners at these supplies are a study outside CI.
     - Count bench without mismatch at 3.3 V and 3.6 V at each signed-off
       corner, fresh and with 40 mV, beside the locked 3.0 V runs, and the
       margins that size() prints at all three supplies. The 12 added runs
       take about 6 core-minutes at 30 s each, which must fit the CI budget
       of R11.
   * - 3
     - With EN high at power-up, START can rise before the sense currents
       exist. IBIAS may arrive 20 us after the supply ramp, and START waits
       only for the settling delay, which runs from EN, and for VDD
       power-good. START then rises with both sense sinks off, the ring,
       starved from the reference sense current, never runs, and a used die
       reads 0 until EN toggles. On a slow ramp the delay can also expire
       before power-good.
     - The settling delay must start only while EN is high, VDD is above
       power-good and the sense current flows. If any of the three is lost,
       START falls, the counter is cleared and the delay starts again.
     - Built. The timer is charged by a copy of the sinks' diode current,
       so it cannot run before IBIAS and MEAS, and it needs GOOD and VOK,
       so VOUT must be in regulation. With IBIAS switched on 3 us after EN,
       START rises 2.50 us to 2.99 us after IBIAS, with VOUT at 1.209 V to 1.224 V, and
       a fresh die counts 0 and a 40 mV die 2 to 5 (rows
       ibias_late_start, ibias_late_vout, ibias_late_fresh, ibias_late_aged,
       CI at 6f7a79c). The slow ramp of the run column is not run; the ramp
       of R7 takes 2 us.
     - Count bench with EN high from power-up and IBIAS 20 us after the
       ramp, and again with a VDD ramp slower than the settling delay. A
       fresh die must read 0 and a die with 40 mV at least 1, with no EN
       toggle.
   * - 4
     - VOUT has no stated load capacitance, and the loop is stable only
       for a small one. The loop is sized for about 50 pF on chip. At no
       load and 125 C the pass device carries about 50 uA, about 1 mS, so
       the output pole sits near 3.2 MHz against a unity-gain frequency of
       1.2 MHz. 150 pF of load brings the pole to 0.8 MHz (about 45 degrees)
       and 1 nF leaves about 20 degrees.
     - The locked specification names no load capacitance on VOUT, and
       neither do the Ports table of the architecture or
       specs/odometer_3v3.toml. The project must state the largest load
       capacitance allowed on VOUT in the Ports table of the datasheet,
       sized for a realistic 5 mA domain, and run stb, steps and startup at
       zero and at that value, with at least 50 degrees of phase margin at
       both. The locked rows stay as they are.
     - Built on the schematic. The specification states 100 pF
       (``cload_max_pf``) in the README's port table, and stb, ac, steps and
       startup take it as a bench capacitor. The Miller capacitor is split
       into a direct share and a branch with a zero resistor, and the mirror
       is at L = 2 um (doc/load_capacitance.rst). The phase margin is at
       least 66.85 deg with 0 pF and 55.06 deg with 100 pF, and the PSRR at
       10 kHz at least 42.30 dB at both (rows phase_margin_cload,
       psrr_cload, startup_vout_cload and startup_peak_good_cload, signoff
       sim at 013e408).
     - stb at 0 mA and 5 mA and at VDD 3.0 V and 3.6 V, then steps and
       startup, each at zero load capacitance and at the stated maximum.
       The phase margin must be at least 50 degrees at both.

Output pole of case 4
---------------------

The output pole of case 4 was redone by hand as f_p = gm / (2 pi C) with
gm = 1 mS, where C is the 50 pF on chip plus the load. This is the only figure
of the four cases that was redone, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Capacitance on VOUT
     - f_p
     - f_p / 1.2 MHz
     - Phase margin, two-pole estimate
   * - 50 pF (no load capacitance)
     - 3.18 MHz
     - 2.7
     - 70 degrees
   * - 200 pF (150 pF of load)
     - 0.80 MHz
     - 0.66
     - 44 degrees
   * - 1.05 nF (1 nF of load)
     - 152 kHz
     - 0.13
     - 20 degrees

The phase margin column takes a dominant pole that alone would put the
unity-gain frequency at 1.2 MHz, and f_p as the second pole. It leaves out
the gate pole and the Miller zero, so the stb bench will give the real
figure. The estimates agree with the 45 and 20 degrees of the case. By this
estimate, 150 pF of load already takes the loop below the 50 degree row. The stb bench on the Miller capacitor alone gave 32.5 deg at ff_hot, 0 mA
and 100 pF of load (doc/load_capacitance.rst), below this estimate, since
gm2 at 125 C is 0.87 mS and the gate node adds its own pole.

Findings F1 to F8
=================

Two later reviews of the plan (../shared/design-review.md) found F1 to F5 in
the plan for the sensor back end and the layout, and F6 to F8 in the plan
for the bias switching and the extraction cost.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Covering test or run
     - State
   * - F1
     - high
     - The count bench's cost is set by its time step, so a run that also
       waits one chain propagation before START costs 59 s to 70 s.
     - Every count run logs its CPU, and the closing note of the back-end
       issue gives the CPU of one run at ss_cold and of CI.
     - Covered on the schematic. START waits for the settling timer but
       not for a chain propagation, since START low holds the chains at
       rest. The step is coarse after EN
       falls. One held fresh run at ss_cold and 3.0 V took 23.0 s of CPU
       alone, and in CI at ce07364 the 79 count runs took 2,447 s and CI
       98.3 core-minutes. The count runs at 3.3 V and 3.6 V are
       four, at the corners of least margin, and the half-width fault uses
       fresh_count_corners.
   * - F2
     - high
     - IBIAS late with EN high lets START rise before the sink current and
       VOUT have settled.
     - The IBIAS-late sequence, with the chain supplies at START against
       their settled values.
     - Covered on the schematic. The timer is charged from a copy of the
       sinks' diode and needs VOK. In the IBIAS-late run the chain supplies
       at START are within 1.35 mV of the settled values of size()'s
       replica at every corner (rows ibias_late_reference_supply and
       ibias_late_stressed_supply), CI at 6f7a79c.
   * - F3
     - high
     - Power-up with EN tied high, or a brown-out, leaves DONE and the
       counter in any state.
     - Ramp and brown-out sequences started with DONE and the counter
       forced high.
     - Covered on the schematic. DONE can be set only while START is high,
       and EN low or RESET clears it. In the power-up and in the brown-out
       to 0.5 V, DONE and the counter are pushed high by bench current
       sources until VDD passes 1.5 V: a fresh die counts 0, and a 40 mV die
       counts 2 to 5 again after the brown-out, with the counter read 0
       as GOOD returns (rows ramp_fresh, ramp_aged, brownout_count,
       brownout_new_measurement), CI at 6f7a79c.
   * - F4
     - medium
     - size()'s sigma cannot be held within 10 % of a 30-sample sigma.
     - A test of size()'s sigma against the bench's at three corners.
     - Covered. Every margin takes the larger of size()'s sigma and the
       front bench's recorded one (R1 at c648a6f). ``tests/test_front.py``
       holds size()'s within 0.79 to 1.21 of the bench's at 3.0 V: 0.795 at
       tt and 0.92 at ss_cold pass, and 0.70 at ff_hot is a listed miss
       (``build:test:sigma_ff_hot``). The yield study is still to come.
   * - F5
     - low
     - The MIM alone exceeds the area row.
     - The area row of the top cell.
     - Open until the odometer has a layout (``build:spec:area``).
   * - F6
     - high
     - An extracted count run at twice the schematic's cost takes CI to
       about 140 core-minutes.
     - The CPU of one extracted count run at tt and ss_cold, timed before
       the rows move, and the CPU that CI prints.
     - Open until the odometer has a layout. The schematic runs are above,
       under F1.
   * - F7
     - medium
     - Each way out of the IBIAS kick cost the quiescent row or could not
       be built.
     - The IBIAS excursion at every edge, the quiescent row at ff_hot, and
       the IBIAS-late and EN-pulse sequences at ss_cold.
     - Covered on the schematic except the sequences. A half-width bias
       unit feeds about 1 uA into a PMOS diode of its own, and the switch
       and the gain to the sinks come after it. Row ibias_kick holds the
       excursion of the IBIAS pin to 2 mV and reads at most 0.091 mV
       (CI at ce07364), against 5.0 mV (ss_cold) to 7.7 mV
       (ff_hot) at the EN edges of the design of b6c7d3b with the same
       1 pF (a scratch run of that design at 3.0 V, not kept). The
       quiescent current is 59.50 uA at ff_hot and 3.6 V with the feed,
       against 60 uA. The sequences come with the measurement control.
   * - F8
     - low
     - The fault table named fresh_zero for the half-width fault, which
       costs 30 runs.
     - The CPU of the faults check that CI prints.
     - Covered. The fault half_width names fresh_count_corners, six runs.
