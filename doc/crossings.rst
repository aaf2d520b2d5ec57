================
Corner crossings
================

The odometer LDO is signed off at three corners, each of which pairs a
process with its own temperature, supply and passive corner: tt (3.3 V,
27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors wcs) and ff_hot
(ff, 3.6 V, 125 C, resistors and capacitors bcs). The ranges of the
specification allow other combinations. Before the corners count as closed,
the two shortest benches of the regulator were run once at those crossings,
to look for a miss of the output voltage or of the phase margin that the
three corners would not show.

Crossings
=========

Each crossing is a ``[[corner]]`` entry with the keys ``name``,
``process``, ``vdd``, ``temp``, ``res`` and ``cap``. On ihp-sg13g2, wcs is
the high-resistance and high-capacitance corner and bcs the low one.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - res and cap
     - Crosses
   * - ss_cold_3v6
     - ss
     - -40 C
     - wcs
     - ss_cold on the highest supply, 3.6 V
   * - ff_hot_3v0
     - ff
     - 125 C
     - bcs
     - ff_hot on the lowest supply, 3.0 V
   * - ss_cold_bcs
     - ss
     - -40 C
     - bcs
     - slow devices against the low passive corner
   * - ff_hot_wcs
     - ff
     - 125 C
     - wcs
     - fast devices against the high passive corner
   * - tt_wcs
     - tt
     - 27 C
     - wcs
     - typical devices against the high passive corner
   * - tt_bcs
     - tt
     - 27 C
     - bcs
     - typical devices against the low passive corner

Every crossing was run at VDD 3.0 V and 3.6 V, each at a load of 0 mA and
5 mA, with the dc bench (``vout``, ``iq_ua``) and the stb bench
(``pm_deg``, ``ugf_hz``).

Note that the rows vout and phase_margin set VDD to 3.0 V and 3.6 V at every
corner, and this replaces the ``vdd`` of the corner itself. The first two
crossings are therefore the same runs as the signed-off corners. A run of
tt, ss_cold and ff_hot with the same command gave ss_cold exactly the figures
of ss_cold_3v6 and ff_hot those of ff_hot_3v0, at every point and to the last
printed digit. Both crossings are listed for completeness. The four
crossings against the opposite passive corner are new.

Running the study
=================

The crossings are a study and not sign-off corners, so they are never added
to ``signoff/odometer.toml`` in the repository. You build the views with
``make odometer``, copy the worktree without ``.git`` to a scratch folder
outside the repository, append the six ``[[corner]]`` entries to the copy of
``signoff/odometer.toml`` and run there::

    signoff sim signoff/odometer.toml dc stb --schematic --samples 0 \
        --corner ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs \
        -j 2 --out build/signoff/crossings

The odometer cell has no layout yet, so every run is on the schematic
netlist, and ``signoff sim`` reports the figures as not a sign-off. The
figures below come from this command on the tree at commit 823c50a, run on
2026-12-23. Its 48 ngspice runs took 31 s of CPU time (16.5 s wall on two
cores), each with one thread in a run folder of its own.

Results
=======

.. list-table::
   :header-rows: 1

   * - Crossing
     - VDD (V)
     - Load (mA)
     - vout (V)
     - iq_ua (uA)
     - pm_deg (deg)
     - UGF (MHz)
   * - ss_cold_3v6
     - 3.0
     - 0
     - 1.2012
     - 57.33
     - 61.62
     - 1.323
   * - ss_cold_3v6
     - 3.6
     - 0
     - 1.2013
     - 57.64
     - 61.52
     - 1.331
   * - ss_cold_3v6
     - 3.0
     - 5
     - 1.1996
     - 57.31
     - 80.76
     - 1.410
   * - ss_cold_3v6
     - 3.6
     - 5
     - 1.1996
     - 57.62
     - 80.75
     - 1.419
   * - ff_hot_3v0
     - 3.0
     - 0
     - 1.2018
     - 58.48
     - 58.50
     - 1.196
   * - ff_hot_3v0
     - 3.6
     - 0
     - 1.2021
     - 58.69
     - 58.45
     - 1.203
   * - ff_hot_3v0
     - 3.0
     - 5
     - 1.1996
     - 58.47
     - 80.68
     - 1.308
   * - ff_hot_3v0
     - 3.6
     - 5
     - 1.1996
     - 58.67
     - 80.68
     - 1.315
   * - ss_cold_bcs
     - 3.0
     - 0
     - 1.2012
     - 58.36
     - 60.59
     - 1.593
   * - ss_cold_bcs
     - 3.6
     - 0
     - 1.2013
     - 58.67
     - 60.49
     - 1.604
   * - ss_cold_bcs
     - 3.0
     - 5
     - 1.1996
     - 58.34
     - 79.80
     - 1.703
   * - ss_cold_bcs
     - 3.6
     - 5
     - 1.1996
     - 58.65
     - 79.78
     - 1.714
   * - ff_hot_wcs
     - 3.0
     - 0
     - 1.2019
     - 57.48
     - 59.48
     - 0.995
   * - ff_hot_wcs
     - 3.6
     - 0
     - 1.2021
     - 57.69
     - 59.44
     - 1.000
   * - ff_hot_wcs
     - 3.0
     - 5
     - 1.1996
     - 57.47
     - 81.63
     - 1.084
   * - ff_hot_wcs
     - 3.6
     - 5
     - 1.1996
     - 57.66
     - 81.63
     - 1.089
   * - tt_wcs
     - 3.0
     - 0
     - 1.2014
     - 57.49
     - 60.13
     - 1.196
   * - tt_wcs
     - 3.6
     - 0
     - 1.2016
     - 57.75
     - 60.05
     - 1.203
   * - tt_wcs
     - 3.0
     - 5
     - 1.1997
     - 57.48
     - 81.11
     - 1.290
   * - tt_wcs
     - 3.6
     - 5
     - 1.1997
     - 57.73
     - 81.10
     - 1.298
   * - tt_bcs
     - 3.0
     - 0
     - 1.2014
     - 58.51
     - 59.15
     - 1.440
   * - tt_bcs
     - 3.6
     - 0
     - 1.2016
     - 58.77
     - 59.06
     - 1.448
   * - tt_bcs
     - 3.0
     - 5
     - 1.1997
     - 58.50
     - 80.15
     - 1.558
   * - tt_bcs
     - 3.6
     - 5
     - 1.1997
     - 58.75
     - 80.14
     - 1.566

The worst figure of each row over all crossings and points is given below.
The iq row is a stretch row and gates nothing. The UGF has no row of its own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - vout
     - 1.164 V to 1.236 V
     - 1.2021 V highest, 1.1996 V lowest
     - highest at ff, 125 C, 3.6 V, 0 mA (bcs and wcs), lowest at 5 mA at
       ss and ff
     - met, 33.9 mV below the upper limit and 35.6 mV above the lower one
   * - phase_margin
     - at least 50 deg
     - 58.45 deg
     - ff_hot_3v0, 3.6 V, 0 mA (the ff_hot point)
     - met
   * - phase_margin, opposite passive corners only
     - at least 50 deg
     - 59.06 deg
     - tt_bcs, 3.6 V, 0 mA
     - met
   * - iq (stretch)
     - at most 60 uA
     - 58.77 uA
     - tt_bcs, 3.6 V, 0 mA
     - met
   * - UGF
     - none
     - 0.995 MHz lowest
     - ff_hot_wcs, 3.0 V, 0 mA
     - not judged

Every crossing meets the vout and phase_margin rows, so nothing was added to
``signoff/pending`` and ``signoff/odometer.toml`` keeps its three corners.

The output voltage moves by less than 3 mV over all crossings, because the
ratio of the divider does not depend on the resistor corner. The passive
corner moves mostly the UGF, which follows the MIM Miller capacitor. With
wcs capacitors the UGF at no load falls to 1.32 MHz at ss, 1.20 MHz at tt
and 0.995 MHz at ff. The phase margin moves by about 1 degree between the
two passive corners.

A PSRR of 40 dB at 10 kHz needs a UGF of about 1.2 MHz, so the ac bench
was run afterwards at the four new crossings, with the same scratch copy at
commit 823c50a (``signoff sim signoff/odometer.toml ac --schematic
--samples 0 --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs -j 2``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - psrr_10k_db, lowest of the four points
     - Margin to 40 dB
   * - ss -40 C bcs
     - 44.74 dB
     - 4.74 dB
   * - ff 125 C wcs
     - 40.79 dB
     - 0.79 dB
   * - tt 27 C wcs
     - 42.31 dB
     - 2.31 dB
   * - tt 27 C bcs
     - 43.97 dB
     - 3.97 dB

The psrr row holds at every crossing, but ff 125 C with wcs capacitors leaves
only 0.79 dB. It is the thinnest margin of the LDO core, and the extracted
layout must be checked there first. The figures of this section are those of
the design at 823c50a, before the load capacitance was stated.

Largest load capacitance
========================

With 100 pF on VOUT (``cload_max_pf``) and the Miller network of
doc/load_capacitance.rst, the stb and ac benches were run again at the four
new crossings, at 0 pF and 100 pF, 0 mA and 5 mA and VDD 3.0 V and 3.6 V. The
scratch copy held the tree at 013e408 with the four ``[[corner]]`` entries
appended, and the command was::

    signoff sim signoff/odometer.toml stb ac --schematic --samples 0 \
        --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs \
        --at cload=0,100p --at iload=0,0.005 --at vdd=3.0,3.6 -j 4

Its 64 runs took 757 s of CPU time (3 min 16 s wall on four cores), on
2026-12-24. The ss_cold_3v6 and ff_hot_3v0 crossings are the signed-off
corners, whose figures are in doc/load_capacitance.rst. The worst figure of
each crossing is given below, over both supplies and both loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_deg with 0 pF
     - pm_deg with 100 pF
     - psrr_10k_db
   * - ss_cold_bcs
     - 76.59 deg
     - 59.65 deg
     - 44.19 dB
   * - ff_hot_wcs
     - 77.34 deg
     - 60.61 deg
     - 40.67 dB
   * - tt_wcs
     - 70.57 deg
     - 61.45 deg
     - 41.97 dB
   * - tt_bcs
     - 78.64 deg
     - 57.69 deg
     - 43.61 dB

The thinnest margin of the phase_margin_cload row at the crossings is
7.69 degrees, at tt_bcs, 0 mA, 100 pF and 3.6 V, wider than the 5.06 degrees
at ff_hot. The PSRR does not depend on the load capacitance, and its
thinnest margin is still at ff_hot_wcs, 0.67 dB at 0 mA and 3.6 V.

Not run
=======

The following were not run at the crossings:

* the benches dropout, startup, steps and sense, and the count bench, which
  was not built yet at 823c50a (ac was run afterwards, as above), and the
  dc bench with 100 pF, which has no load capacitance
* mismatch samples (``--samples 0``), so the vout_mismatch row is not covered
* the extracted netlist, because the odometer cell has no layout
* the sf and fs process corners, the hbt corner other than typ, and the
  temperatures 27 C and 125 C at ss and -40 C and 27 C at ff
