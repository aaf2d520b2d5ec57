=============================
Count design of the front end
=============================

The front end turns a threshold shift of the stressed sense segment into an
arrival difference of two delay chains. Each chain of 96 thick-oxide
inverters sits on its own chain supply, which is joined to its sense drain
in measurement. A die with a 40 mV shift reads at least 1 when
40 S - 1.645 sigma exceeds t_thr + t_first, and a fresh die reads 0 when its
arrival difference stays below t_thr, which must be at least 3 sigma. Both
must hold at tt, ss_cold and ff_hot and at VDD 3.0 V, 3.3 V and 3.6 V
(second review, case 2).

size() (``hatchmeter/sizing/front.py``) predicts S, sigma and t_thr from an
eight-stage replica at every one of those nine points and refuses a design
whose margins fail at one of them. The front bench (``benches/front.py``)
launches both chains from EN on the odometer schematic, and the
``front_*`` rows of ``signoff/odometer.toml`` hold its figures. Where the
two disagree, the bench is the one you sign off against.

The design of this document has these values in the ``[front]`` table of
``specs/odometer_3v3.toml``: 96 stages (``chain_stages``) of W = 3 um and
6 um and L = 1.5 um, each loaded by a 96 fF MIM, a shrinker of the same
devices with a 60 fF MIM on each of its two stages, and the sinks, supplies
and start delay of the earlier design. The earlier design, 72 stages of
L = 1.0 um and a 10 fF shrinker, failed two of the nine points on its
bench figures. Its study is kept below under `Earlier design at b43e497`_.

Runs
====

Every run in the table was made once on 2026-12-23, outside CI, on the
schematic. The signoff runs of R1 and R2 start the front bench with fixed
seeds and took the design of commit 1f4c1fa from a copy of its
``build/odometer`` in a scratch folder (``HATCHMETER_DESIGN`` and a scratch
copy of ``signoff/odometer.toml`` that takes the schematic from there).
One run failed: sample 5 at tt and 3.3 V stopped at 297 ns with
``Timestep too small`` at the IBIAS node. The bench of commit c648a6f
repeats such a run once with Gear integration, and the tt, 3.3 V point of
R1 was run again whole with it, as was R2. Sample 5 is the only run that
needed the repetition. That change acts on a failed run only, so every
other run gives the same figures with either bench.

.. list-table::
   :header-rows: 1
   :widths: 6 64 15 15

   * - Run
     - Command or script
     - Samples
     - CPU
   * - R1
     - ``signoff sim signoff/odometer.toml front --schematic --corner C
       --samples 30 --at vdd=V --at vth_shift=0 --at iload=0 -j 6`` for
       C = tt, ss_cold and ff_hot and V = 3.0, 3.3 and 3.6
     - 30 at each of the nine points
     - 7,880 s, and about 940 s of the first tt, 3.3 V run
   * - R2
     - ``signoff sim signoff/odometer.toml front --schematic --samples 0
       --at vdd=3.0,3.3,3.6 --at vth_shift=0.04 --at iload=0 -j 6``
     - none
     - 502 s
   * - R3
     - size() of 20 variants of the ``[front]`` table, each into a scratch
       folder of its own, with the refusal turned off in the scratch script
       so that every margin is printed. The variants are listed under
       `Choice of the design`_
     - none
     - about 20 s to 50 s of wall time each on 8 cores
   * - R4
     - The front bench as in R2 at tt and 3.0 V, for the earlier design,
       for 120 stages with a 90 fF shrinker, for the chosen design and for
       96 stages of L = 2.0 um with a 62 fF shrinker, and for the chosen
       design with a time step of at most 1 ns and at most 0.1 ns in place
       of 0.2 ns
     - none
     - 387 s

You can repeat R1 and R2 from the repository at commit c648a6f after
``make odometer``, with ``signoff/odometer.toml`` itself. R3 and R4 are
scratch scripts, which are not kept.

Figures at every corner and supply
==================================

S and t_thr of the bench come from R2 (no mismatch, a 40 mV shift against
the fresh run), and so does the width of the shrunk pulse at 40 mV. The
bench sigma is the standard deviation of the fresh arrival difference over
the 30 samples of R1. The figures of size() are those of
``build/odometer/design.json`` (key ``front.corners``) at commit 1f4c1fa.
Since commit cfa8f4f the replica is drawn by the same code as the odometer
cell. Its figures moved by at most 0.6 % (``sigma_chain_ps`` at ff_hot and
3.3 V, 130.5 ps to 131.2 ps), every margin of size() by at most 13 ps and
the least margins by at most 1 ps. Since commit 34d96f1 its chain-supply
switches and decoupling capacitors are drawn by the cell's code too, which
adds the switch to VSS, off in measurement. The figures moved by at most
0.05 % and the least margins by at most 1 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - S, bench
     - S, size()
     - sigma, bench
     - sigma, size()
     - t_thr, bench
     - t_thr, size()
     - Pulse at 40 mV, bench
   * - tt
     - 3.0 V
     - 359.8 ps/mV
     - 362.5 ps/mV
     - 832 ps
     - 667 ps
     - 4,008 ps
     - 4,121 ps
     - 10.439 ns
   * - tt
     - 3.3 V
     - 193.1 ps/mV
     - 190.8 ps/mV
     - 478 ps
     - 360 ps
     - 2,988 ps
     - 3,006 ps
     - 4.751 ns
   * - tt
     - 3.6 V
     - 116.2 ps/mV
     - 114.9 ps/mV
     - 319 ps
     - 223 ps
     - 2,430 ps
     - 2,416 ps
     - 2.199 ns
   * - ss_cold
     - 3.0 V
     - 551.7 ps/mV
     - 578.1 ps/mV
     - 1,132 ps
     - 1,046 ps
     - 4,526 ps
     - 4,722 ps
     - 17.594 ns
   * - ss_cold
     - 3.3 V
     - 255.6 ps/mV
     - 261.3 ps/mV
     - 559 ps
     - 483 ps
     - 2,978 ps
     - 3,131 ps
     - 7.269 ns
   * - ss_cold
     - 3.6 V
     - 142.0 ps/mV
     - 143.2 ps/mV
     - 344 ps
     - 272 ps
     - 2,403 ps
     - 2,405 ps
     - 3.267 ns
   * - ff_hot
     - 3.0 V
     - 247.5 ps/mV
     - 242.0 ps/mV
     - 651 ps
     - 458 ps
     - 3,940 ps
     - 3,939 ps
     - 6.052 ns
   * - ff_hot
     - 3.3 V
     - 149.1 ps/mV
     - 146.0 ps/mV
     - 400 ps
     - 283 ps
     - 3,129 ps
     - 3,115 ps
     - 2.936 ns
   * - ff_hot
     - 3.6 V
     - 100.8 ps/mV
     - 96.6 ps/mV
     - 262 ps
     - 193 ps
     - 2,598 ps
     - 2,620 ps
     - 1.567 ns

The bench S is within 5 % of size() at every point, and the bench t_thr
within 5 %. The bench sigma is 8 % to 43 % above size(). Most of that
comes from the 30 fixed seeds, which draw a larger chain-supply difference
than its predicted sigma (see below).

The aged margin is 40 S - 1.645 sigma - t_thr - t_first and the fresh
margin t_thr - 3 sigma, both with t_first = 450 ps, the estimate of size().
The bench columns take S, sigma and t_thr all from the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Aged, bench
     - Aged, size()
     - Fresh, bench
     - Fresh, size()
   * - tt
     - 3.0 V
     - 8,564 ps
     - 8,831 ps
     - 1,512 ps
     - 2,120 ps
   * - tt
     - 3.3 V
     - 3,500 ps
     - 3,583 ps
     - 1,554 ps
     - 1,928 ps
   * - tt
     - 3.6 V
     - 1,244 ps
     - 1,364 ps
     - 1,473 ps
     - 1,748 ps
   * - ss_cold
     - 3.0 V
     - 15,230 ps
     - 16,233 ps
     - 1,130 ps
     - 1,583 ps
   * - ss_cold
     - 3.3 V
     - 5,877 ps
     - 6,077 ps
     - 1,302 ps
     - 1,682 ps
   * - ss_cold
     - 3.6 V
     - 2,260 ps
     - 2,424 ps
     - 1,371 ps
     - 1,591 ps
   * - ff_hot
     - 3.0 V
     - 4,440 ps
     - 4,540 ps
     - 1,987 ps
     - 2,566 ps
   * - ff_hot
     - 3.3 V
     - 1,725 ps
     - 1,811 ps
     - 1,929 ps
     - 2,265 ps
   * - ff_hot
     - 3.6 V
     - 554 ps
     - 475 ps
     - 1,812 ps
     - 2,042 ps

Every margin is positive on the bench figures and on those of size(). The
least is the aged margin at ff_hot and 3.6 V, 554 ps on the bench and
475 ps in size(). The least fresh margin is at ss_cold and 3.0 V, 1,130 ps
on the bench and 1,583 ps in size(). The row ``front_margin`` takes sigma
from size() and holds the aged margin at 3.0 V only.

Where the fresh sigma comes from
================================

For each point of R1, a least-squares fit of each sample's arrival
difference against its chain-supply difference at START splits the bench
sigma into a part that follows the supply difference and a residual. The
residual is the chains' own part, which size() calls ``sigma_chain_ps``.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Supply difference, 30 seeds
     - Slope of the fit
     - Residual of the fit
     - Chains, size()
     - Supplies, size()
   * - tt
     - 3.0 V
     - 2.42 mV
     - 331.6 ps/mV
     - 223 ps
     - 237 ps
     - 624 ps
   * - tt
     - 3.3 V
     - 2.43 mV
     - 184.9 ps/mV
     - 161 ps
     - 147 ps
     - 328 ps
   * - tt
     - 3.6 V
     - 2.45 mV
     - 119.5 ps/mV
     - 126 ps
     - 102 ps
     - 198 ps
   * - ss_cold
     - 3.0 V
     - 2.22 mV
     - 493.5 ps/mV
     - 289 ps
     - 324 ps
     - 995 ps
   * - ss_cold
     - 3.3 V
     - 2.24 mV
     - 236.6 ps/mV
     - 178 ps
     - 176 ps
     - 450 ps
   * - ss_cold
     - 3.6 V
     - 2.25 mV
     - 137.4 ps/mV
     - 151 ps
     - 114 ps
     - 246 ps
   * - ff_hot
     - 3.0 V
     - 2.71 mV
     - 228.3 ps/mV
     - 201 ps
     - 190 ps
     - 416 ps
   * - ff_hot
     - 3.3 V
     - 2.73 mV
     - 137.4 ps/mV
     - 141 ps
     - 130 ps
     - 251 ps
   * - ff_hot
     - 3.6 V
     - 2.74 mV
     - 86.9 ps/mV
     - 111 ps
     - 98 ps
     - 166 ps

The residual agrees with the chain part of size() within 14 % at seven of
the nine points. At 3.6 V it is 23 % above size() at tt and 32 % above it
at ss_cold. The supply difference of the 30 seeds is 2.22 mV to 2.74 mV,
against the 1.72 mV that size() predicts from the kit's mismatch
coefficients. Over 200 seeds of the earlier design it was 1.87 mV (E5
below), so the 30 fixed seeds draw high. size() keeps the prediction from
the coefficients, and the bench holds the row figure.

What size() now models
======================

The replica of size() is eight stages of the chain, their level shifter,
output inverters and XOR, and the shrinker with its shifter and AND. Since
commit cfa8f4f they are drawn by the functions that draw them in the
odometer cell, so the replica follows any change of their devices. Each
chain supply in it is fed by a diode-connected sense segment, sunk by an
ideal I_m. The feed passes through the cell's closed supply switch and its
5 pF decoupling capacitor (drawn by the cell's code since commit 34d96f1),
so the supply sags while the chain switches (20 mV to 48 mV at the nine
points). The XOR drives the shrinker, which sits on a second such
supply, as it does on the bench.

For sigma, each run perturbs one group by 10 mV or 1 %, and size() takes
the change of a whole pair of stages for each group. A device that slows its
own edge also slows the next stage through the slower slope, and the
earlier model missed that part (E7 below). The groups are the threshold of
every chain NMOS or every chain PMOS, the MIM loads of the falling or the
rising stages (the kit draws each MIM's area factor with a sigma of 1 %
over its side in um), and the threshold of each of the seven devices
that switch on the timed edge between the chain's last stage and its VDD
output: the complement inverter's NMOS, the four devices of the level
shifter, and one device of each output inverter. The current-factor, length and width terms of the chain are scaled in the same
proportion as the threshold terms, and those of the shifter devices follow
the chain's ratio of all terms to threshold terms. That ratio is an
assumption of the model, not a run.

Three tests in ``tests/test_front.py`` compare the model with simulation:

* 40 S of size() against the front bench at tt, 3.0 V and 40 mV, within
  10 % (14.500 ns against 14.392 ns in the test run at 1f4c1fa)
* t_thr of size() against the same bench run, within 10 % (4.121 ns
  against 4.008 ns)
* the chain and shifter sigma of size() against 20 mismatch seeds of its
  own replica at tt and 3.0 V, its timed chain on an ideal supply, within
  35 %. The figures were 60.5 ps against 54.4 ps at 1f4c1fa, 60.5 ps
  against 55.7 ps in the test run at cfa8f4f, and 60.5 ps against 64.0 ps
  in the test run at 34d96f1. The seeds fall on the devices in another
  order in each of these runs. At 34d96f1, one more device in the deck
  (the chain supply's switch to VSS) moves every later draw. A run of
  that commit with this one device left out of the deck gave 55.7 ps
  again, so the change from 55.7 ps to 64.0 ps is the spread of a 20-seed
  estimate and not a change of the circuit.

Choice of the design
====================

The window for t_thr is widest where S is large against t_first and
sigma. Both S and the supply part of sigma grow with the chain's delay,
so a longer or slower chain leaves t_first a smaller share of 40 S. A
longer device length raises S most at ff_hot and 3.6 V, where the aged
margin is least. More shrinker load raises t_thr about 2.5 times as much at
ss_cold and 3.0 V as at ff_hot and 3.6 V, which moves margin from the aged
to the fresh side.

Every variant of R3 below changes the ``[front]`` table only. Each row
gives the stages, the device length in um of the chain and shrinker and
the shrinker load in fF, and the chain delay at tt and 3.0 V. The worst
margins are those of size(). The last two columns give the worst margins
again, with the supply part of sigma scaled by 2.43 / 1.72. 2.43 mV is the
supply difference that the 30 seeds of the row drew for the earlier design.

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 16 13 13

   * - Stages, length, shrinker load
     - Chain at tt, 3.0 V (ns)
     - Fresh, size()
     - Aged, size()
     - Fresh, 30 seeds
     - Aged, 30 seeds
   * - 72, 1.0, 10 (design of b43e497)
     - 128.7
     - 175 ps at ss_cold, 3.0 V
     - 9 ps at ff_hot, 3.6 V
     - -332 ps
     - -29 ps
   * - 96, 1.0, 10
     - 171.5
     - -263 ps
     - 521 ps
     - -949 ps
     - 467 ps
   * - 96, 1.0, 40
     - 171.5
     - 480 ps
     - 219 ps
     - -206 ps
     - 165 ps
   * - 96, 1.0, 70
     - 171.5
     - 1,084 ps
     - -70 ps
     - 512 ps
     - -124 ps
   * - 120, 1.0, 70
     - 214.4
     - 760 ps
     - 442 ps
     - -105 ps
     - 373 ps
   * - 120, 1.0, 85
     - 214.4
     - 1,116 ps
     - 300 ps
     - 251 ps
     - 230 ps
   * - 120, 1.0, 100
     - 214.4
     - 1,302 ps
     - 161 ps
     - 599 ps
     - 91 ps
   * - 144, 1.0, 100
     - 257.3
     - 1,026 ps
     - 673 ps
     - -18 ps
     - 588 ps
   * - 144, 1.0, 140
     - 257.3
     - 1,625 ps
     - 302 ps
     - 918 ps
     - 217 ps
   * - 72, 2.0, 10
     - 330.2
     - 1,050 ps
     - 525 ps
     - -264 ps
     - 409 ps
   * - 72, 2.0, 25
     - 330.2
     - 1,783 ps
     - 240 ps
     - 469 ps
     - 125 ps
   * - 72, 2.0, 40
     - 330.2
     - 2,235 ps
     - -39 ps
     - 1,199 ps
     - -154 ps
   * - 72, 1.0, 40, stage load 192 fF
     - 215.0
     - -164 ps
     - 660 ps
     - -1,043 ps
     - 597 ps
   * - 72, 1.0, 70, stage load 192 fF
     - 215.0
     - 554 ps
     - 371 ps
     - -325 ps
     - 308 ps
   * - 96, 1.5, 30
     - 294.4
     - 502 ps
     - 899 ps
     - -684 ps
     - 797 ps
   * - 96, 1.5, 55
     - 294.4
     - 1,411 ps
     - 543 ps
     - 225 ps
     - 442 ps
   * - **96, 1.5, 60 (chosen)**
     - 294.4
     - 1,583 ps
     - 475 ps
     - 397 ps
     - 374 ps
   * - 96, 1.5, 65
     - 294.4
     - 1,671 ps
     - 405 ps
     - 576 ps
     - 304 ps
   * - 96, 2.0, 30
     - 440.2
     - 940 ps
     - 1,500 ps
     - -823 ps
     - 1,343 ps
   * - 96, 1.5, 20, shrinker length 2.0 um
     - 294.4
     - 1,870 ps
     - -139 ps
     - 684 ps
     - -240 ps

Where no point is named, the fresh margin is at ss_cold and 3.0 V and the
aged margin at ff_hot and 3.6 V. The chosen design has the largest least
margin in the two columns of the 30 seeds of all the variants, 374 ps, and
its bench run costs about twice that of the earlier design. One front
bench run with a 40 mV shift (a fresh run and an aged run) at tt and 3.0 V
took 26.9 s of CPU for the earlier design, 53.1 s for 120 stages with a
90 fF shrinker, 54.1 s for the chosen design and 78.4 s for 96 stages of
L = 2.0 um with a 62 fF shrinker (R4). The variant of 96 stages at
L = 2.0 um has more margin on both sides once its shrinker load is raised,
but by the same scaling the row front_sigma alone would then take about
1,600 s of CPU in CI.

The time step of the bench is at most 0.2 ns. With at most 0.1 ns, S moves
by 0.14 % and t_thr by 1.8 %, and the run takes 2.5 times as long. With at
most 1 ns, S falls by 5.3 % (R4). These runs have no mismatch, so both
chains take the same steps. With mismatch the two chains switch at
different times, and the integration error no longer cancels in the
difference. Sample 4 at tt and 3.3 V, run by hand from its R1 deck, gives
an arrival difference of -493 ps with the trapezoidal rule, -562 ps with
Gear integration and -462 ps with the trapezoidal rule and 1 pF on IBIAS.
A single figure of the bench with mismatch is therefore uncertain by some
tens of ps, against a least margin of 554 ps. How that error adds to the
sigma of 30 samples was not run.

Not run
=======

The following were not run in this study:

* the odometer layout and extracted netlist, which do not exist yet, so
  every figure is on the schematic
* the ring oscillator and counter, so t_first is the 450 ps estimate of
  size() and T_RO is not known. A count of 4 bits saturates at 15, and the
  shrunk pulse of 17.6 ns at ss_cold and 3.0 V fills it at a T_RO below
  about 1.2 ns
* a load of 5 mA and an 80 mV shift in R1 and R2, and temperatures other
  than each corner's own
* a second set of seeds (``--seed``) for the 30-sample points, and the
  300-sample count run of the yield study
* the variants of R3 on the bench, except the chosen one

Time step of the count bench
============================

The count bench (``benches/count.py``) runs one measurement on the odometer
schematic. EN rises at 5 ns and START follows about 80 ns (ff_hot) to
95 ns (ss_cold) later. Both chains arrive 275 ns to 350 ns after START at
3.0 V, and a held run stops 11 ns after DONE. A run with SIGNOFF_ILOAD set
lowers EN 20 ns after DONE and runs for RECOVERY_NS = 400 ns more.

Most of the CPU time of a run goes into the device models, which ngspice
evaluates at every Newton iteration, so the cost follows the number of time
points. In a fresh run at ss_cold and 3.0 V with the settings below,
loading the matrix took 23.8 s of 27.7 s, and factoring and solving it
took 2.3 s (ngspice's ``rusage all`` in run T11). The operating point took
1,533 of the 5,912 Newton iterations, about 7 s, because Newton does not
converge from the guesses and dynamic gmin stepping does. The time step
does not change that part.

The bench of d2fd021, which this study chose, stepped as follows:

* from the start of the run until the fifth stage of the start delay falls,
  one stage before START, the step is left to the truncation-error
  control up to LIMIT_NS / 50 (``set nostepsizelimit``, which ngspice reads
  again at every ``resume``)
* from there until the run stops, or until 5 ns after EN falls in a run that
  goes on, the step is at most STEP_NS = 0.3 ns
* through the recovery of a run that goes on, the step is coarse again
* the trapezoidal rule is used, with KLU as the solver
  (``OPTIONS = "rshunt=1e12 klu"``)

The bench then took the fine step from the start of the run, used Gear
integration, and went coarse only 50 ns after EN falls (see `After the full
runs`_).

With the measurement control, START follows EN by about 120 ns (ss_cold) to
135 ns (tt, ff_hot) at 3.0 V, most of it the settling timer's run. The bench
now takes the fine step until the timer starts (TRUN), coarse steps bounded
by breakpoints every 20 ns while the timer runs, and the fine step again from
TCAP 0.5 V above VDD/2, about 30 ns before START. Coarse steps across the
entry into measurement or across the timer's edge made runs stop with
'timestep too small'. A held run at tt and 3.0 V with 40 mV took 1,687 time
points (a run of the count bench of ea4640f, outside CI), against 1,598 in CI at
a4c0a6a with the fixed 80 ns START.

The same change brought back runs that stopped with 'timestep too small' and
trouble at IBIAS, one or two in each CI run, at the entry into measurement or
at DONE, in mismatch samples at tt and in corner runs at ss_cold and ff_hot.
Two causes were found in the circuit and mended: the kit's MIM on IBIAS puts
55 mohm in series with its plates, and the swing of SREFP at the measurement's
edges reached IBIAS through the feed's gate. A MOS capacitor and a cascode on
VOUT under the feed let the runs of CI at 5d79fd3 and ac923e5 that stopped
finish, but one sample of 60 still stopped at DONE in CI at 6f7a79c. Each of
the six runs that had stopped finished with a relative tolerance of 5e-4 in
place of ngspice's default 1e-3 (runs of their decks outside CI), at about 5 %
more CPU, so the count, front and sequence benches now take 5e-4. In CI at
77903cf one fresh IBIAS-late run at tt still stopped so, at a breakpoint of
the sequence bench's clock after the second timer had run. A run that stops
with 'timestep too small' is therefore run once more at 2.5e-4 by the count
and sequence benches (``run_with_retry`` in ``hatchmeter/benches.py``), which
say so on their error output, and a second stop fails the run.

A held run at ss_cold and 3.0 V takes 1,355 time points against 2,340 with
the bench of c387ed8, and a run that goes on at tt and 5 mA takes 1,251
against 4,980.

Runs of the count bench
-----------------------

Every run was made on 2026-12-23 on the schematic, outside CI. Each
starts ``benches/count.py`` by hand from the repository root with the
variables that signoff sets. SIGNOFF_HEADER holds the corner's model
sections, its temperature and ``.param vdd``, SIGNOFF_NETLIST holds
``pass_pair.spice`` and ``odometer.spice`` of ``build/odometer``, and
SIGNOFF_CORNER, SIGNOFF_VDD = 3.0, SIGNOFF_VTH_SHIFT and, for a run that
goes on, SIGNOFF_ILOAD give the point. HATCHMETER_DESIGN points to a copy
of ``build/odometer`` whose ``design.json`` carries placeholders in
``back.corners`` (t_first_ps = 250 and t_ro_ps = 5000 at every corner).
The bench uses them only where a run shows no ring edge, so t_first_ns,
t_ro_ns and model_count of a fresh run are placeholders. No figure of this
section depends on them.

Runs T1 to T15, R2 and R3 use the bench of commit c387ed8 with the
settings of their row, which a scratch script sets in STEP_NS, OPTIONS,
RECOVERY_NS or the transient lines before it calls the bench's ``main()``.
That script is not kept. R1 and the runs of the chosen settings use a
bench of one commit unchanged, so you can repeat them from that commit
after ``make odometer``.

.. list-table::
   :header-rows: 1
   :widths: 6 20 52 22

   * - Run
     - Bench
     - Points
     - CPU of each run
   * - T1 to T15
     - c387ed8, with the settings of `Settings tried`_
     - ss_cold and tt, fresh and 40 mV, held, and for T1 also ff_hot
       fresh and at 40 mV and ss_cold at 80 mV
     - 25 s to 108 s
   * - R1
     - c387ed8
     - tt, ss_cold and ff_hot, fresh, SIGNOFF_ILOAD = 0 and 0.005
     - 70 s to 92 s
   * - R2, R3
     - c387ed8, with coarse steps before START and after EN falls as in
       d2fd021, at most 0.2 ns, the Sparse solver and RECOVERY_NS = 1500,
       which LIMIT_NS cuts to about 1,000 ns after EN falls
     - ff_hot (R2) and ss_cold (R3), fresh, SIGNOFF_ILOAD = 0
     - 37 s and 52 s
   * - C1
     - d2fd021
     - ss_cold at 0, 40 and 80 mV, tt at 0 and 40 mV, ff_hot at 0 and
       40 mV, all held
     - 16 s to 44 s
   * - C2
     - d2fd021, three times, and c387ed8 once, one run at a time
     - ss_cold, fresh, held
     - 24 s to 46 s
   * - C3
     - d2fd021, three times, and c387ed8 once, one run at a time
     - tt, fresh, SIGNOFF_ILOAD = 0.005
     - 21 s to 65 s
   * - C4
     - d2fd021
     - as R1
     - 19 s to 28 s

CPU is the bench's own ``cpu_s``. Up to three of these runs shared the
eight-core machine with the runs of other work, and the CPU time of one
deck varied by up to 25 % between repeats (23.8 s to 29.8 s in C2). Compare
CPU figures within one table row rather than across rows.

Settings tried
--------------

S is (dt_ns at 40 mV - dt_ns fresh) / 40 from the bench's own figures, at
3.0 V and without mismatch, and its change is against T1. The counts are
those of the fresh and the 40 mV run at ss_cold and then at tt. t_thr is the
bench's t_thr_ns of the 40 mV run, since a fresh run shows no shrunk pulse.
CPU is given for the same four runs in the same order.

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 14 10 12 16

   * - Run
     - Settings
     - S, ss_cold
     - S, tt
     - Counts
     - t_thr, ss_cold and tt
     - CPU
   * - T1
     - at most 0.1 ns (STEP_NS = 0.1)
     - 592.5 ps/mV
     - 371.1 ps/mV
     - 0, 5, 0, 3
     - 4.741 ns, 4.145 ns
     - 92, 102, 75, 89 s
   * - T2
     - at most 0.2 ns, the bench of c387ed8
     - +0.02 %
     - +0.01 %
     - 0, 5, 0, 3
     - 4.704 ns, 4.056 ns
     - 55, 63, 49, 46 s
   * - T3
     - at most 0.3 ns
     - -0.42 %
     - +1.50 %
     - 0, 5, 0, 3
     - 4.539 ns, 3.884 ns
     - 40, 46, 35, 41 s
   * - T4
     - at most 0.4 ns
     - +0.66 %
     - +0.14 %
     - 0, 5, 0, 3
     - 4.617 ns, 4.019 ns
     - 36, 46, 29, 40 s
   * - T5
     - at most 0.5 ns
     - +2.39 %
     - stopped
     - 0, 5, 0, none
     - 4.200 ns, none
     - 26, 38, 32 s
   * - T6
     - Gear integration, at most 0.2 ns
     - +0.09 %
     - +0.34 %
     - 0, 5, 0, 3
     - 4.680 ns, 4.091 ns
     - 52, 76, 58, 54 s
   * - T7
     - KLU, at most 0.2 ns
     - +0.02 %
     - +0.01 %
     - 0, 5, 0, 3
     - 4.704 ns, 4.056 ns
     - 38, 52, 36, 39 s
   * - T8
     - ``tran 0.2n 1500n 0 1n``, the step left to the truncation-error
       control up to 1 ns
     - stopped
     - stopped
     - 0, none, none, 3
     - none, 3.570 ns
     - 27, 30 s
   * - T9
     - ``set nostepsizelimit`` for the whole run, up to 30 ns
     - -0.02 %
     - stopped
     - 0, 8, 1, none
     - 4.359 ns, none
     - 30, 48, 25 s
   * - T10
     - coarse until the start delay's fifth stage falls, then at most 0.2 ns
     - +0.16 %
     - +0.20 %
     - 0, 5, 0, 3
     - 4.664 ns, 4.039 ns
     - 43, 60, 47, 63 s
   * - T11
     - as T10 with at most 0.3 ns and KLU, the chosen settings
     - +0.28 %
     - +1.29 %
     - 0, 5, 0, 3
     - 4.561 ns, 4.148 ns
     - 30, 39, 26, 35 s
   * - T12
     - as T10 with at most 0.4 ns and KLU
     - stopped
     - +1.18 %
     - 0, none, 0, 3
     - none, 3.838 ns
     - 28, 25, 35 s
   * - T13
     - as T11 with Gear integration
     - +0.72 %
     - -0.05 %
     - 0, 5, 0, 3
     - 4.726 ns, 4.069 ns
     - 42, 54, 33, 39 s
   * - T14
     - as T12 with Gear integration
     - +1.17 %
     - +2.53 %
     - 0, 5, 0, 3
     - 4.391 ns, 4.131 ns
     - 39, 52, 29, 36 s
   * - T15
     - as T11 with the Sparse solver, at ss_cold only
     - +0.28 %
     - not run
     - 0, 5
     - 4.561 ns
     - 40, 43 s

Every run marked stopped ended with ``Timestep too small``, and the bench
printed no figure for it:

* T5 at tt and 40 mV at 385.4 ns on VOUT, at the start of the shrunk
  pulse
* T8 at ss_cold and 40 mV at 100.1 ns and fresh at tt at 88.4 ns, both on
  IBIAS at the START edge
* T9 at tt and 40 mV at 388.9 ns on IBIAS, in the ring before DONE
* T12 at ss_cold and 40 mV at 470.3 ns on VOUT, while the ring runs

KLU gives the same figures as the Sparse solver in five of the six runs
compared (T7 against T2, T11 against T15). In the sixth, at ss_cold and
40 mV with 0.2 ns, dt_ns differs by 0.3 ps and ibias_kick_mv by
0.0002 mV. For a fresh run at ss_cold, factoring and solving took 2.3 s
with KLU (T11, 5,912 iterations) and 5.6 s with Sparse (T15, 5,944
iterations). Gear integration takes more time points for that run
(1,428 accepted and 70 rejected in T13, against 1,355 and 41 in T11). At
0.3 ns it moves S at ss_cold further from T1 than the trapezoidal rule
does and S at tt closer, and at 0.4 ns it moves S at tt by 2.53 % (T14).

Choice
------

The chains switch from START until they arrive, and the ring runs until
DONE, so almost every time point of a run lies where something is timed.
The step left to the truncation-error control alone (T8, T9) stops the run
at the START edge or in the ring, or changes the count (8 against 5 at
ss_cold and 40 mV, 1 against 0 fresh at tt). The step is therefore bounded
from one stage before START to the end of the count, and it grows only
where nothing is timed, before START and after EN falls. A bound of 0.4 ns
or 0.5 ns stops a run while the ring runs (T5, T12), so 0.3 ns is the
largest bound that every run survived. Gear integration at that bound
(T13) costs more time points than the trapezoidal rule and holds S no
better at both corners together. KLU is kept because it cuts the solver's
time at no change of any figure.

With the chosen settings S stays within 1.3 % of its 0.1 ns figure at every
point run, and no count moves. t_thr does not follow S. It moves by up to
-5.6 % (0.23 ns at ff_hot, below), against at most -2.2 % at ss_cold and
tt for the bench of c387ed8. The shrunk pulse is then up to 0.23 ns longer
than in a run at 0.1 ns, which makes the bench pessimistic for fresh_zero
and optimistic for aged40_detect by at most that amount.

The runs of the chosen settings below were made one at a time, with no
other run of this study alongside. The bench of c387ed8 ran in the same
conditions for comparison.

.. list-table::
   :header-rows: 1
   :widths: 6 44 25 25

   * - Run
     - Point
     - CPU, chosen settings
     - CPU, bench of c387ed8
   * - C2
     - ss_cold, 3.0 V, fresh, held
     - 29.2 s, 23.8 s and 29.8 s
     - 46.1 s
   * - C3
     - tt, 3.0 V, fresh, 5 mA, goes on
     - 24.1 s, 20.8 s and 22.2 s
     - 64.6 s

A run that goes on now costs about as much as a held run. The held run at
ss_cold and 3.0 V meets the goal of 30 s only narrowly. About a quarter of
it is the operating point, which the step cannot reduce.

Check at ff_hot and at 80 mV
----------------------------

Run C1 repeats the points of T11 and adds ff_hot at 3.0 V (fresh and 40 mV)
and ss_cold at 3.0 V with an 80 mV shift, each against T1 at the same
point. At 80 mV, S is (dt_ns at 80 mV - dt_ns fresh) / 80.
C1 gives the figures of T11 to six digits at the points they share.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 14 18 14

   * - Point
     - S, 0.1 ns
     - S, chosen
     - Counts
     - t_thr, 0.1 ns and chosen
     - CPU, chosen
   * - ff_hot, 3.0 V, fresh and 40 mV
     - 256.2 ps/mV
     - 254.8 ps/mV (-0.53 %)
     - 0, 2 and 0, 2
     - 4.023 ns, 3.798 ns
     - 16, 18 s
   * - ss_cold, 3.0 V, 80 mV
     - 632.4 ps/mV
     - 630.9 ps/mV (-0.24 %)
     - 11 and 11
     - 4.740 ns, 4.508 ns
     - 44 s

Recovery window
---------------

R1 ran the bench of c387ed8 past EN falling at every corner at 0 mA and
5 mA, and C4 ran the chosen settings at the same points. The step that
VOUT takes comes at DONE, when the stressed sense drain rejoins VOUT, and
at 0 mA its largest excursion comes 60 ns to 80 ns after EN falls.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner and load
     - recovery_us, R1
     - recovery_us, C4
     - vout_step_mv, R1
     - vout_step_mv, C4
   * - tt, 0 mA
     - 0
     - 0
     - 28.76
     - 28.81
   * - tt, 5 mA
     - 0
     - 0
     - 36.13
     - 36.17
   * - ss_cold, 0 mA
     - 0
     - 0
     - 23.12
     - 23.19
   * - ss_cold, 5 mA
     - 0
     - 0
     - 30.66
     - 30.68
   * - ff_hot, 0 mA
     - 0.1342
     - 0.1294
     - 40.77
     - 40.83
   * - ff_hot, 5 mA
     - 0.0304
     - 0.0267
     - 46.03
     - 46.03

At ff_hot and 5 mA, VOUT leaves the 3 % band shortly after DONE, before
EN falls, and is back 30 ns after EN falls. The longest recovery is
0.134 us (ff_hot, 0 mA), but VOUT is not flat at twice that time. In R2
and R3, VOUT at 0 mA rings with a period of about 600 ns and stays within
1 mV of its final value only from 552 ns (ff_hot) and 425 ns (ss_cold)
after EN falls. At ff_hot it is 4.1 mV above that value 268 ns after EN
falls and still falling by 0.18 mV/ns, and 6.2 mV below it at the end of
the 400 ns window. RECOVERY_NS therefore stays at 400 ns. With coarse
steps the window costs about 70 time points, so its length hardly changes
the CPU time.

recovery_us is the last accepted time point outside the band, and after EN
falls those points are coarse. The chosen settings therefore give a
recovery 3.7 ns (5 mA) and 4.7 ns (0 mA) shorter at ff_hot than the bench
of c387ed8.

After the full runs
-------------------

The chosen settings above were then run at every point of CI with
``signoff run --only spec`` (the first time with ``signoff run`` whole),
each at the commit given, on eight cores. Some runs stopped with
``Timestep too small``, which signoff counts as a run without a value.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Commit
     - Settings and design
     - Runs that stopped
   * - d829a38
     - trapezoidal rule at 0.3 ns with KLU, as chosen above
     - 2 of 76: ss_cold, 3.6 V, fresh at 266.5 ns, as both level shifters
       flip; ss_cold, 3.0 V, 80 mV at 458.1 ns, while the ring runs
   * - 0af5d8f
     - as d829a38, with 2 pF of MIM on IBIAS inside the cell
     - 2 of 76: samples 13 (fresh, 415.8 ns) and 7 (40 mV, 397.6 ns) at
       tt, each as a level shifter flips
   * - 879ba45
     - Gear integration at 0.3 ns with KLU, in both the count and the
       front bench
     - 2 of 79: samples 5 (fresh, 389.5 ns, a shifter flip) and 24
       (40 mV, 73.3 ns, the first step after the coarse part); and the
       front bench's aged run at ss_cold and 40 mV (461.8 ns)
   * - da28af2
     - as 879ba45, with the chain outputs' level shifters of 6 um NMOS
       against 1/0.9 um PMOS in place of 2 um against 1/0.45 um
     - 0 of 79 count runs; the front bench's aged run at ss_cold and 80 mV
       (497.5 ns, as the stressed shifter flips while the ring runs)

ngspice names IBIAS or VOUT as the node in trouble, but IBIAS moved by less
than 0.1 mV in every run that finished, and a stopped run finishes
unchanged in its figures with any small change of the settings (a step of
0.2 ns, ``trtol=1``, ``xmu=0.45``, the Sparse solver or Gear). In a
stopped run at ss_cold and 80 mV with the trapezoidal rule (``xmu=0.45``),
the master node of the counter's first flip-flop alternates by up to 65 mV
from one step to the next before the ring starts, the undamped mode of the
rule on small nodes, which Gear integration damps. The stops come at fast
regenerative edges: the level shifters, whose 2 um NMOS with their gates on
a chain supply of 1.3 V to 1.7 V flip slowly against the cross-coupled
PMOS (in the stopped run of sample 5 both shifter outputs stood at 0.79 V at
the last accepted point), and the first edges of the ring. With the
stronger shifters the chain output's shifter takes 1.8 ns in place of
1.9 ns at tt and 3.0 V (its delay in size() includes the last stage's own
slow edge), and its share of the predicted sigma falls from 54 ps to 19 ps.
The shrinker's shifter keeps the lighter devices, since its heavier input
took the aged margin at ff_hot and 3.6 V from 608 ps to 131 ps in size().

The runs of 879ba45 and da28af2 that stopped late (samples 5 at 389.5 ns,
the front bench's runs at 461.8 ns and 497.5 ns) had all resumed from the
coarse part at about 70 ns, and sample 24 stopped at that very resume. A
scratch copy of each stopped deck without the coarse part and its resume,
with nothing else changed, finished: sample 5, the front bench's aged run at
ss_cold and 80 mV, and a run of the half-width fault at tt and 5 mA that had
stopped in CI at 532.8 ns. Without the coarse part sample 5 took 26.5 s of
CPU, against 26.2 s to its stop with it, so the coarse part saved little
(T10 was no cheaper than T3 either). Both benches therefore take the fine
step from the start of the run, with Gear integration, and the count bench
goes coarse only once 50 ns have passed after EN falls, when the back end
has settled. A scratch copy of the bench of 879ba45 at tt and
ss_cold, 3.0 V, fresh and 40 mV, gives for Gear against a step of 0.1 ns:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Largest step
     - S, ss_cold
     - S, tt
     - CPU of the four runs
   * - 0.1 ns, trapezoidal
     - 592.4 ps/mV
     - 371.2 ps/mV
     - 72, 83, 71, 78 s
   * - 0.3 ns, Gear
     - 587.1 ps/mV (-0.89 %)
     - 375.3 ps/mV (+1.09 %)
     - 28, 40, 24, 29 s
   * - 0.5 ns, Gear
     - 608.7 ps/mV (+2.75 %)
     - 370.2 ps/mV (-0.27 %)
     - 23, 38, 21, 33 s
   * - 1.0 ns, Gear
     - stopped at 82 ns and 83 ns
     - stopped at 73 ns
     - none

The counts were 0 and 5 at ss_cold and 0 and 3 at tt in every run that
finished. These runs shared the machine with up to seven others.

The operating point of a count run took 1,533 Newton iterations in T11. The
sink reference's always-on feed left Newton far from IBIAS, and the guess of
SREFP near VDD - 0.9 V sent it astray, so ngspice fell back to gmin
stepping. With IBIAS started at 0.75 V by the bench and no guess for SREFP,
the operating point of the count deck takes 34 iterations and 0.35 s (a
scratch run at 0af5d8f). The same change cut the dc bench's operating point
from 10.4 s to about 2.7 s a run, which its 132 runs in CI feel most.

recovery_us is now interpolated between the time points where VOUT comes
back into its band, so the coarse steps after EN falls no longer shorten it.

Not covered
-----------

The following were not run with the chosen settings:

* mismatch samples. Without mismatch both chains take the same steps and
  the integration error cancels in their difference. With mismatch it
  does not (see `Choice of the design`_), and the fresh sigma of 30
  samples was not compared against 0.1 ns
* 3.3 V and 3.6 V, the sequences, and the extracted netlist, whose largest
  step that holds S within 2 % must be found again

Counts of the back end
======================

The figures below are those of the count bench in CI at ce07364, on the
schematic at 3.0 V unless a supply is given. t_thr, t_first and T_RO are the
run's own where it shows them (every run with a shrunk pulse), and size()'s
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Fresh, 0 mA and 5 mA
     - 40 mV
     - 80 mV
     - t_thr at 40 mV
     - T_RO at 40 mV
     - EN to count at 40 mV
     - CPU at 40 mV
   * - tt
     - 0, 0
     - 3
     - 6
     - 4.158 ns
     - 4.646 ns
     - 0.392 us
     - 39.9 s
   * - ss_cold
     - 0, 0
     - 5
     - 11
     - 4.697 ns
     - 4.440 ns
     - 0.468 us
     - 44.5 s
   * - ff_hot
     - 0, 0
     - 2
     - 4
     - 3.975 ns
     - 4.822 ns
     - 0.366 us
     - 37.4 s

At 3.3 V and 3.6 V a fresh die at ss_cold reads 0 and a 40 mV die at
ff_hot reads 1 at both supplies. The 30 fresh samples at tt all read 0, with
a sigma of the arrival difference of 0.2096 t_thr, and the 30 samples at
40 mV read 2 (six), 3 (22), 4 (one) and 5 (one). The count model agrees with
the counter on 76 of the 79 runs and reads one less on samples 4, 16 and 20
at 40 mV, whose arrival difference less t_thr and t_first lies 0.005 to
0.034 of T_RO short of two periods. The shrunk pulse of those runs is about
0.14 ns longer than the arrival difference less t_thr, which carries them
over the boundary. The model takes t_thr between the rising edges of XOR
and LD, and the gates after them were not timed on their own.

The run at tt and 80 mV, worked by hand: OR arrives at 381.558 ns and OS at
412.505 ns, so the arrival difference is 30.947 ns. XOR rises at
381.739 ns and LD at 385.898 ns, so t_thr is 4.159 ns. RE rises at
386.271 ns and CK at 386.471 ns, so t_first is 0.200 ns, and the six rising
edges of CK up to 409.845 ns give T_RO = 23.374 / 5 = 4.675 ns. Then
(30.947 - 4.159 - 0.200) / 4.675 = 5.69 periods after the first edge, a
count of 1 + 5 = 6, which COUNT[3:0] reads. Counting both edges of CK would
give 12. ``tests/test_count_bench.py`` carries the
same arithmetic on a faked run with the times of the run at c387ed8.

Earlier design at b43e497
=========================

This section is the study of the design before this one, with its runs
named E1 to E8. It found the two failing points and the parts that the
earlier model of size() left out. Its figures of size() are those of that
model.

Its runs
--------

Every run of this section was made once on 2026-12-23 at commit b43e497, outside CI,
on the schematic. The signoff runs start the front bench with fixed seeds,
so sample N of one run draws the same mismatch as sample N of another run
whenever the netlist keeps the same devices in the same order. You can
repeat E1 to E3 from the repository at that commit after ``make odometer``.
E4 to E8 are scratch decks and scripts, which are not kept in the
repository. Each of them runs ngspice on one thread in its own folder with
the kit's mismatch libraries and ``.option seed=N``.

.. list-table::
   :header-rows: 1
   :widths: 6 64 15 15

   * - Run
     - Command or deck
     - Samples
     - CPU
   * - E1
     - ``signoff sim signoff/odometer.toml front --schematic --corner C
       --samples 30 --at vdd=3.0 --at vth_shift=0 --at iload=0 -j 4`` for
       C = tt, ss_cold and ff_hot
     - 30 at each corner
     - 1,313 s
   * - E2
     - As E1 with ``--at vdd=3.3,3.6``
     - 30 at each corner and supply
     - 2,700 s
   * - E3
     - ``signoff sim signoff/odometer.toml front --schematic --samples 0
       --at vdd=3.0,3.3,3.6 --at vth_shift=0.04 --at iload=0 -j 4``
     - none
     - 189 s
   * - E4
     - A copy of the front bench that also times stages 2, 36 and 72 of
       each chain (at half its own supply) and the level-shifter outputs,
       run by ``signoff sim`` as in E1 at tt from a scratch copy of
       ``signoff/odometer.toml``
     - 12
     - 369 s
   * - E5
     - Operating point of the odometer deck of E1 with EN high and the
       chains removed, with mismatch on every device or on one group only
       (``mm_ok=0`` on the others)
     - 200 seeds for each group
     - 2,311 s
   * - E6
     - Both chains alone on ideal 1.6905 V supplies at tt and VDD 3.0 V,
       each ending in its level shifter and output inverters, with every
       mismatch term or with one term only
     - 30 seeds for all terms, 20 for each term
     - 1,744 s
   * - E7
     - The deck of E6 without mismatch, with the threshold of one device
       of chain S raised by 10 mV, or with the MIM loads of its falling or
       its rising stages 1 % larger
     - none
     - 108 s
   * - E8
     - The three attempts below, each sized by size() into its own folder
       and run as in E1 at tt and as in E3 at VDD 3.0 and 3.6 V, from a
       scratch copy of ``signoff/odometer.toml`` that takes the schematic
       from that folder and sets ``HATCHMETER_DESIGN`` to it
     - 30 at tt, 3.0 V
     - 3,447 s

The study took 12,428 s of CPU in all (207 core-minutes), including
waveform checks of about 160 s and a first trial of E3 at tt of 87 s. Build
and characterisation by ``make odometer`` are not counted.

Its figures at every corner and supply
--------------------------------------

S and t_thr of the bench come from E3 (no mismatch, a 40 mV shift against
the fresh run). The bench sigma is the standard deviation of the fresh
arrival difference over the 30 samples of E1 and E2. The figures of size()
are those of ``build/odometer/design.json`` (key ``front.corners``).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - S, bench
     - S, size()
     - sigma, bench
     - sigma, size()
     - t_thr, bench
     - t_thr, size()
   * - tt
     - 3.0 V
     - 158.5 ps/mV
     - 154.5 ps/mV
     - 418 ps
     - 291 ps
     - 1,524 ps
     - 1,301 ps
   * - tt
     - 3.3 V
     - 84.1 ps/mV
     - 80.7 ps/mV
     - 238 ps
     - 159 ps
     - 1,109 ps
     - 970 ps
   * - tt
     - 3.6 V
     - 50.5 ps/mV
     - 48.4 ps/mV
     - 164 ps
     - 101 ps
     - 950 ps
     - 794 ps
   * - ss_cold
     - 3.0 V
     - 243.7 ps/mV
     - 247.0 ps/mV
     - 579 ps
     - 452 ps
     - 1,608 ps
     - 1,431 ps
   * - ss_cold
     - 3.3 V
     - 113.5 ps/mV
     - 110.7 ps/mV
     - 293 ps
     - 211 ps
     - 1,084 ps
     - 974 ps
   * - ss_cold
     - 3.6 V
     - 62.7 ps/mV
     - 60.2 ps/mV
     - 158 ps
     - 121 ps
     - 920 ps
     - 767 ps
   * - ff_hot
     - 3.0 V
     - 107.6 ps/mV
     - 103.4 ps/mV
     - 334 ps
     - 205 ps
     - 1,552 ps
     - 1,302 ps
   * - ff_hot
     - 3.3 V
     - 66.3 ps/mV
     - 62.0 ps/mV
     - 209 ps
     - 129 ps
     - 1,269 ps
     - 1,043 ps
   * - ff_hot
     - 3.6 V
     - 42.3 ps/mV
     - 40.7 ps/mV
     - 135 ps
     - 90 ps
     - 1,082 ps
     - 886 ps

The aged margin is 40 S - 1.645 sigma - t_thr - t_first and the fresh
margin t_thr - 3 sigma, both with t_first = 450 ps, the estimate of size().
The bench columns take S, sigma and t_thr all from the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Aged, bench
     - Aged, size()
     - Fresh, bench
     - Fresh, size()
   * - tt
     - 3.0 V
     - 3,679 ps
     - 3,949 ps
     - 271 ps
     - 427 ps
   * - tt
     - 3.3 V
     - 1,413 ps
     - 1,547 ps
     - 395 ps
     - 492 ps
   * - tt
     - 3.6 V
     - 350 ps
     - 523 ps
     - 458 ps
     - 491 ps
   * - ss_cold
     - 3.0 V
     - 6,737 ps
     - 7,256 ps
     - -130 ps
     - 76 ps
   * - ss_cold
     - 3.3 V
     - 2,524 ps
     - 2,657 ps
     - 204 ps
     - 342 ps
   * - ss_cold
     - 3.6 V
     - 880 ps
     - 993 ps
     - 445 ps
     - 404 ps
   * - ff_hot
     - 3.0 V
     - 1,750 ps
     - 2,046 ps
     - 550 ps
     - 688 ps
   * - ff_hot
     - 3.3 V
     - 589 ps
     - 772 ps
     - 642 ps
     - 655 ps
   * - ff_hot
     - 3.6 V
     - -60 ps
     - 144 ps
     - 677 ps
     - 615 ps

Two margins are negative on the bench figures. At ff_hot and 3.6 V the aged
margin is -60 ps, because the bench t_thr is 196 ps longer than size()
predicts and the bench sigma 45 ps larger. At ss_cold and 3.0 V, 3 sigma is
1,737 ps against a t_thr of 1,608 ps. Note that the bench sigma comes from
30 fixed seeds that draw a large chain-supply difference (see below), so it
is pessimistic by about a fifth at tt and 3.0 V. The row ``front_margin``
takes sigma from size(), and E3 gives it 12 ps at ff_hot and 3.6 V.

The bench S is 2 % to 7 % above size() at every point but ss_cold and
3.0 V. During the propagation both chain supplies sag by about 30 mV,
because each sense segment alone feeds its chain's switching current, and
the chains run slower than on the ideal supply of size(). The bench t_thr is
11 % to 22 % longer than size() predicts. size() drives its shrinker replica
from an ideal step at VDD, while in the bench the XOR drives the shrinker on
the sagging reference supply.

Where its fresh sigma came from
-------------------------------

At tt and 3.0 V the 30 samples of E1 give a sigma of 418 ps (``dt_share``
0.3210 against the limit of 0.3333). A least-squares fit of each sample's
arrival difference against its chain-supply difference at START gives
-155.9 ps/mV, close to S of size(), and splits the sigma as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Run
     - Bench
     - size()
   * - Chain-supply difference
     - E1, 30 samples
     - 2.43 mV, 376 ps at 154.5 ps/mV
     - 1.72 mV, 266 ps
   * - Everything else, as the residual of the fit
     - E1, 30 samples
     - 174 ps
     - 119 ps (chains)
   * - Both chains alone on ideal supplies
     - E6, 30 seeds
     - 145 ps
     - 119 ps
   * - Level shifters and output inverters
     - E6, 30 seeds
     - 30 ps
     - not modelled
   * - Arrival difference
     - E1, 30 samples
     - 418 ps
     - 291 ps

The supply difference carries most of the sigma, and the chains and what
follows them carry about 175 ps. E4 shows the same on seeds 1 to 12, where
the difference at stage 72 has a sigma of 403 ps, of which 384 ps follow the
supply difference, and the level shifters and output inverters add 47 ps.

The settled supply difference of E5 agrees with the difference at START of
E1 sample by sample (a sigma of 0.32 mV between them). Its parts are shown
below.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Sigma over 200 seeds
     - size()
   * - Every device
     - 1.87 mV
     - 1.72 mV
   * - Sense segments only
     - 1.59 mV
     - 1.58 mV
   * - Sinks only
     - 0.67 mV
     - 0.68 mV
   * - Sink reference, switches or the rest only
     - below 0.01 mV
     - not modelled

The model of the supply difference therefore holds. Over 200 seeds the
difference is 9 % above the prediction, about 1.6 standard errors of a
200-seed sigma. The 30 seeds of the row, however, draw 2.40 mV (seeds 31
to 60 draw 1.61 mV). Because the seeds are fixed, every change of the
``[front]`` table that keeps the segments and sinks keeps this draw. At the
present S and t_thr the supply difference alone then gives a ``dt_share``
of 376 / 1,301 = 0.289.

What the earlier model left out
-------------------------------

The chain term of size() is low by about a quarter, and two smaller terms
are missing. If you correct all three, the prediction at tt and 3.0 V is 305 ps with the
predicted supply difference of 1.72 mV and 404 ps with the 2.43 mV of the
row's seeds, against 418 ps from E1.

**Sensitivity of one device.** size() takes the change of the falling stage
in its ``nmos`` case (fall_n, 2,225 ps/V at tt and 3.0 V) and of the rising
stage in its ``pmos`` case (rise_p, 2,910 ps/V). A device that slows its own
edge also slows the next stage through the slower input slope, so one
device moves the arrival by more. E7 gives 2,760 ps/V for the NMOS of a
falling stage and 3,860 ps/V for the PMOS of a rising stage, while the
inactive devices of each stage move it by -40 ps/V and -170 ps/V only. The
same characterisation runs already print the missing parts, the rising
stage in the ``nmos`` case (rise_n, 478 ps/V) and the falling stage in the
``pmos`` case (fall_p, 754 ps/V). size() can therefore use fall_n + rise_n
(2,703 ps/V) and rise_p + fall_p (3,664 ps/V) for the threshold terms, and
scale the current-factor, length and width terms of the NMOS by
(fall_n + rise_n) / fall_n = 1.21 and those of the PMOS by
(rise_p + fall_p) / rise_p = 1.26.

**MIM load.** The kit draws the area factor of every cap_cmim with a sigma
of 1 % over the side in um (``cap_carea_mm`` in
``capacitors_mod_mismatch.lib``), which is 0.125 % for the 8 x 8 um load of
a stage. E7 finds that 1 % more load on every falling stage moves the
arrival by 8.6 ps a stage, and on every rising stage by 14.1 ps a stage.
Both chains together then give 18 ps. size() would need a load case for the
falling and one for the rising stages.

**Level shifters.** The shifter's 2 um NMOS pulls against a PMOS at full VDD
with only the chain supply on its gate, so the shifter takes about 1.1 ns
and its mismatch shows (30 ps in E6). This term does not follow from a kit
coefficient alone. It needs a perturbation case of the shifter devices at
the slope of the chain's last stage.

The terms of the chain compare as follows at tt and 3.0 V.

.. list-table::
   :header-rows: 1

   * - Term
     - size()
     - Corrected
     - E6, 20 seeds
   * - Threshold
     - 89 ps
     - 109 ps
     - 122 ps
   * - Current factor
     - 46 ps
     - 56 ps
     - 41 ps
   * - Drawn length
     - 62 ps
     - 77 ps
     - 67 ps
   * - Drawn width
     - 15 ps
     - 19 ps
     - 12 ps
   * - MIM load
     - none
     - 18 ps
     - 20 ps
   * - All terms
     - 119 ps
     - 147 ps
     - 145 ps (30 seeds)

A sigma from 20 seeds has a relative standard error of about 16 %, so the
corrected terms agree with E6 within two standard errors. The supply sag
during the propagation and the longer bench t_thr (see above) also move S
and t_thr, but they are not mismatch terms.

Attempts on front_sigma
-----------------------

Each attempt changed the ``[front]`` table of a scratch copy of
``specs/odometer_3v3.toml`` and nothing else (E8). The row figure is the
sigma of ``dt_share`` over the 30 samples at tt and 3.0 V, with t_thr taken
from the attempt's own size(). S and t_thr are given at tt and 3.0 V as
size() / bench. The worst margins are those that size() prints.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 11 11 12 24

   * - No.
     - Change of ``[front]``
     - Row figure
     - S (ps/mV)
     - t_thr (ps)
     - Supply difference
     - Worst margins of size()
   * - 0
     - none (commit b43e497, E1)
     - 0.3210, met
     - 154.5 / 158.5
     - 1,301 / 1,524
     - 2.43 mV
     - fresh 76 ps at ss_cold, 3.0 V, aged 144 ps at ff_hot, 3.6 V
   * - 1
     - ``chain_wn_um`` 6, ``chain_wp_um`` 12, ``chain_load_ff`` 192,
       ``shrinker_load_ff`` 20
     - 0.3235, met
     - 156.3 / 165.0
     - 1,290 / 1,569
     - 2.42 mV
     - fresh 62 ps at ss_cold, 3.0 V, aged 176 ps at ff_hot, 3.6 V
   * - 2
     - ``chain_length_um`` 1.5, ``chain_wn_um`` 4.5, ``chain_wp_um`` 9,
       ``chain_load_ff`` 60, ``shrinker_load_ff`` 15
     - 0.3448, missed
     - 168.7 / 170.9
     - 1,292 / 1,439
     - 2.41 mV
     - fresh 51 ps at ss_cold, 3.0 V, aged 454 ps at ff_hot, 3.6 V
   * - 3
     - ``sink_length_um`` 4
     - 0.3017, not valid
     - 155.0 / 154.4
     - 1,301 / 1,520
     - 2.12 mV
     - fresh 148 ps at ss_cold, 3.0 V, aged 156 ps at ff_hot, 3.6 V
   * - 3b
     - ``sink_length_um`` 4, ``start_load_ff`` 6000
     - 0.3116, met
     - 155.0 / 158.4
     - 1,301 / 1,518
     - 2.21 mV
     - as attempt 3

Attempt 1 doubles the chain devices and loads at the same stage delay, and
the shrinker load with them to hold t_thr. The residual of the fit falls
from 177 ps to 142 ps, but the doubled switching current deepens the supply
sag, the bench S rises to 165 ps/mV, and the row figure does not move.

Attempt 2 lengthens the chain devices at the same W/L and cuts the MIM load
to hold the stage delay. The cut did not make up for the larger gates, so
the stage is 11 % to 15 % slower and S rises by 9 %. The residual falls to
143 ps, but the larger supply part misses the row. Note that S at ff_hot
and 3.6 V rises more than at tt and 3.0 V, so size() prints an aged margin
of 454 ps there, against 144 ps for the present design.

Attempt 3 makes the sinks twice as long at the same gm/ID, which halves
their mismatch and doubles their output resistance (67.0 kohm). The sink
gate node (SREFN) now carries four times the gate area and settles slowly,
so at START (88 ns at tt) the chain supplies are still about 100 mV above
their final level and falling. The
figure of attempt 3 is therefore not a valid measurement. Attempt 3b keeps
the sinks of attempt 3 and lengthens the start delay, which moves START to
211 ns at tt and 241 ns at ss_cold (3.0 V). By then the chain supplies are
within about 1 mV of their final level and within 0.01 mV of each other.
It costs 14,400 um2 more MIM in the start delay and about 2,950 um2 more
gate area in the sinks and their mirror diodes. E8 at ff_hot and 3.6 V
gives the row ``front_margin`` 156 ps for attempt 3b, against 12 ps for the
present design in E3.

Attempt 3b meets the row with the most margin, 0.3116 against 0.3333. That
margin is 6.5 %, while a sigma from 30 samples has a relative standard
error of about 13 %, so it meets the row without confidence. The present
design meets it by 3.7 % on the same seeds. A larger gain needs a smaller
chain-supply difference, which lives mostly in the sense segments of
``[pass_pair]``, or a smaller S / t_thr at tt and 3.0 V. Attempt 2 shows
that a gate-loaded chain gains aged margin at ff_hot and 3.6 V that a
longer t_thr could use, but that combination was not run.

Not run in the earlier study
----------------------------

The following were not run in this study:

* the odometer layout and extracted netlist, which do not exist yet, so
  every figure is on the schematic
* the ring oscillator and counter, so t_first is the 450 ps estimate of
  size() and T_RO is not known
* a load of 5 mA, an 80 mV shift, and temperatures other than each
  corner's own
* the split of sigma at ss_cold and ff_hot, and at 3.3 V and 3.6 V
* the attempts at any point but tt with mismatch, or at 3.3 V without it
* a second set of seeds (``--seed``) for the 30-sample rows, and the
  300-sample count run of the yield study
