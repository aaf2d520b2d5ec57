=================
Load capacitance
=================

A product team hangs its own 1.2 V domain on VOUT, with the decoupling that
such a domain carries. The specification states the largest load
capacitance that the odometer supports as ``cload_max_pf`` in
``[output_load]``, 100 pF. It comes on top of the 42 pF of MIM inside the
cell, so the output node carries from 42 pF to 142 pF.

With a Miller capacitor alone the output pole falls about 3.4 times over
that range. At no load the pass device carries only the minimum load of
about 50 uA, and at 125 C its gm2 is about 0.87 mS, so the output pole drops
to about 0.8 MHz at 142 pF while the loop crosses near 1 MHz. The
compensation therefore adds a left-half-plane zero, and the loop is now held
at both ends of the range.

Compensation
============

The Miller network has two branches between the pass gate (GATE) and VOUT.
XCC carries a share ``miller_direct_share`` of the whole capacitance
straight across. XCZ carries the rest in series with XRZ, an rppd of W =
1 um, which puts a zero at 1 / (2 pi Rz Cz). The whole capacitance sets the
integrator, Cc = beta gm1 / (2 pi ``ugf_mhz``).

The zero resistor alone cannot hold the loop at full load. There gm2 is
large and the output pole lies far above the crossing, so above the zero
the loop gain flattens at beta gm1 Rz. Near 1 that floor stretches the
crossing up towards the gate pole and the mirror. XCC keeps the loop gain
falling above the zero, so the gain margin at full load stays above 12 dB.

Moving the mirror load from L = 4 um to L = 2 um raises its pole about four
times, to about 36 MHz, and gives 2.7 degrees at the crossing with 100 pF. The
predicted output offset sigma rises from 2.06 mV to 2.22 mV.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Device
   * - ``ugf_mhz``
     - 1.40
     - Cc = 3.98 pF
   * - ``miller_direct_share``
     - 0.167
     - XCC, 21 x 21 um, 0.66 pF
   * - ``zero_mhz``
     - 1.2
     - XCZ, 47 x 47 um, 3.31 pF, and XRZ, 1 x 153.68 um, 40.0 kohm
   * - ``mirror_length_um``
     - 2.0
     - XM3 and XM4, 8.19 x 2 um

The minimum load, the quiescent current and the output capacitor are
unchanged.

Figures
=======

``signoff sim signoff/odometer.toml stb ac dc dropout steps startup
--schematic --samples 0 -j 6`` on the tree at 013e408, run on 2026-12-24, gave the following worst figures at tt, ss_cold and ff_hot, at
0 mA and 5 mA and at VDD 3.0 V and 3.6 V. The iq row is a stretch row.

.. list-table::
   :header-rows: 1

   * - Row
     - Before (CI at 77903cf)
     - With 0 pF
     - With 100 pF
   * - phase_margin
     - 53.92 deg, ff_hot 3.6 V 0 mA
     - 66.85 deg, ss_cold 3.6 V 0 mA
     - 55.06 deg, ff_hot 3.6 V 0 mA
   * - psrr
     - 43.35 dB, ff_hot 3.6 V 0 mA
     - 42.30 dB, ff_hot 3.6 V 0 mA
     - 42.30 dB, ff_hot 3.6 V 0 mA
   * - vout
     - 1.1996 V to 1.2021 V
     - 1.1995 V to 1.2023 V
     -
   * - iq
     - 59.28 uA
     - 59.28 uA
     -
   * - startup_vout
     - 1.1996 V to 1.2021 V
     - 1.1995 V to 1.2023 V
     - 1.1995 V to 1.2023 V
   * - startup_peak_good
     - 1.241 V
     - 1.2465 V
     - 1.2464 V
   * - load_step (stretch)
     - 116.6 mV to 176.4 mV
     - 109.8 mV to 165.9 mV
     - 111.8 mV to 170.7 mV
   * - line_step (stretch)
     - 68.3 mV to 73.3 mV
     - 71.5 mV to 75.3 mV
     - 72.2 mV to 78.0 mV

With 0 pF the least phase margin is now at ss_cold.

Between the two ends the phase margin falls steadily with the load
capacitance. At 0 mA and 3.6 V it is 80.98, 70.95, 64.14, 59.06 and 55.06
degrees at ff_hot and 74.78, 70.31, 66.49, 63.10 and 60.09 degrees at tt,
with 0, 25, 50, 75 and 100 pF (signoff sim of the stb bench with ``--at
cload=25p,50p,75p,150p`` on the tree at 013e408, the ends from the run
above). 150 pF leaves 49.07 degrees at ff_hot, below the row, and 55.07
degrees at tt. The gain margin, from the study patch
``studies/stb_gain_margin.patch`` at VDD 3.0 V over the same corners and loads,
is at least 12.3 dB (ss_cold, 5 mA, 100 pF). The PSRR at 10 kHz follows the
integrator and does not depend on the load capacitance. It falls by about
1 dB with the larger Cc.

Attempts
========

Every attempt below was run with ``signoff sim signoff/odometer.toml stb
--schematic --samples 0`` (and ac where a PSRR is given) on a scratch copy
of the tree at add0a6e whose netlist ``build/odometer/odometer.spice`` was
edited by hand, on 2026-12-24, at tt, ss_cold and ff_hot, at 0 mA and 5 mA,
with 0 pF and 100 pF, at VDD 3.0 V. The gain margins come from the study
patch. Unless named, the worst phase margin is at ff_hot, 0 mA and 100 pF.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst phase margin
     - Gain margin
     - PSRR
   * - The design at add0a6e, XCC of 3.50 pF alone
     - 32.5 deg (54.0 deg with 0 pF)
     - 14.2 dB
     - 43.38 dB
   * - 3.50 pF in series with 10 kohm
     - 39.5 deg
     -
     -
   * - 3.50 pF in series with 20 kohm
     - 45.7 deg
     -
     -
   * - 3.50 pF in series with 30 kohm
     - 22.8 deg at ss_cold, 5 mA, 100 pF, crossing at 9.8 MHz above the floor of beta gm1 Rz
     -
     -
   * - 4.20 pF in series with 15 kohm, 20 kohm and 22.6 kohm
     - 48.6, 52.0 and 53.6 deg
     - 9.5, 6.5 and 5.2 dB, at ss_cold, 5 mA, 100 pF
     - 41.88 dB
   * - 4.20 pF in series with 24 kohm and 26 kohm
     - 56.0 and 37.6 deg at ss_cold, 5 mA, 100 pF, crossing at 8.9 and 9.6 MHz
     -
     -
   * - 4.89 pF in series with 20 kohm
     - 57.4 deg
     -
     - 40.62 dB
   * - Direct and series branches, about 4.2 pF in all, 12 splits of 0.1 to 0.33 direct and 20 kohm to 35 kohm
     - 44.9 deg to 51.7 deg
     - 12.9 dB to 16.0 dB
     -
   * - As above, with the mirror at 8.5 x 2 um, four splits
     - 54.1 deg to 56.3 deg
     - 12.9 dB to 14.4 dB
     - 41.29 dB to 41.86 dB
   * - 4.20 pF in series with 20 kohm, with the mirror at 8.5 x 2 um
     - 54.8 deg
     - 5.7 dB at ss_cold, 5 mA, 100 pF
     -
   * - Sized, ``ugf_mhz`` 1.33 and ``zero_mhz`` 1.3
     - 55.56 deg (VDD 3.6 V)
     -
     - 41.88 dB, 40.25 dB at the crossing ff_hot_wcs
   * - Sized, ``ugf_mhz`` 1.40 and ``zero_mhz`` 1.3
     - 54.37 deg
     - 12.5 dB
     - 42.32 dB, 40.68 dB at ff_hot_wcs
   * - Sized, ``ugf_mhz`` 1.40 and ``zero_mhz`` 1.2, the design
     - 55.06 deg
     - 12.3 dB
     - 42.32 dB, 40.68 dB at ff_hot_wcs

A larger Cc buys phase margin with PSRR, because both follow the
integrator. The design leaves 0.68 dB of PSRR at the crossing ff_hot_wcs, where the
design at 823c50a left 0.79 dB (doc/crossings.rst).

Two other ways were weighed and not simulated. A larger minimum load raises
gm2 in proportion, but the pass device at no load is in weak inversion, so
each uA of minimum load is a uA of quiescent current. The iq stretch row is
at 59.3 uA of 60 uA, and holding the loop with a Miller capacitor alone at
142 pF would take about 140 uA (design review R15). A lower output
resistance of the error amplifier moves only the dominant pole of a Miller
loop and leaves the crossing and the output pole where they are.

Prediction
==========

``size()`` predicts the loop at no load and at full load, at tt 27 C and
ff 125 C, with 0 pF and with ``cload_max_pf``, and refuses a design whose
least predicted margin is below 50 degrees. At 150 pF it predicts 50.3
degrees at ff 125 C, and at 155 pF it refuses the design. Against the stb
bench at tt, 3.3 V and no load (the tests of ``tests/test_ldo_benches.py``
in CI at 9ea7780) it predicted 77.07 deg and 2.352 MHz where the bench gave
74.98 deg and 2.425 MHz with 0 pF, and 60.66 deg and 1.225 MHz where the
bench gave 60.12 deg and 1.264 MHz with 100 pF. The LC-break deck gave
59.94 deg with 100 pF.

The model needed two parts that the first one lacked. The tables' Cgg leaves
out the gate overlaps, about 0.34 fF/um for the PMOS, and the FB node has a
pole near 20 MHz of the divider's 45 kohm against the feedback gate and the
rppd body. Without them the prediction with 100 pF was 67.5 deg against the
bench's 61.8 deg at tt, 3.0 V.

Solver tolerance
================

The stb bench takes its operating point at ngspice's default tolerance.
``signoff sim signoff/odometer.toml stb --schematic --samples 0 --at
cload=0,100p --at iload=0,0.005 --at vdd=3.0,3.6 -j 2`` on the tree at
013e408 was run twice, once as it is and once with ``.option reltol=1e-6``
in a copy of the deck. Over the 24 points the phase margin moved by at most
0.023 degrees (tt, 0 mA, 100 pF, 3.6 V), and the worst stayed 55.059
degrees. The runs took 388 s and 430 s of CPU time, and ngspice stepped
gmin in 12 of the 24 runs in both. The deck therefore sets no tolerance of
its own.

An earlier tree gave 57.76 degrees at the default and 56.93 degrees at reltol
1e-6 (tt, 3.0 V, 0 mA), and that difference did not come back. On the design at add0a6e the phase
margin at 0 mA moved by at most 0.041 degrees between the default and reltol
1e-6 at the three corners and both supplies. On the hand-edited netlist
with XCC of 21.6 um, XCZ of 48.3 um, 35 kohm and the mirror at 2 um it moved
by at most 0.033 degrees over 24 points, while reltol 1e-5 and 1e-6 made
ngspice step gmin in every operating point there and took 27.9 and 24.4 CPU-minutes
for 48 runs against 7.7 at the default.
