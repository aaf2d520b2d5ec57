==========
Sense pair
==========

A fresh die reads 0 only when its two sense segments settle at nearly the
same drain voltage. Each segment is diode-connected in measurement mode and
sunk by the sense current I_m, so its drain sits at VDD - Vsg(I_m). Any
mismatch between the segments appears as a difference of the two chain
supplies and then as an arrival difference of the chains. The design review
(R12) sets a target of at most 2 mV for the sigma of that difference.

Bench
=====

``benches/sense.sp`` instantiates ``pass_pair`` with both main parts off,
diode-connects both sense segments and sinks I_m from each through an ideal
bench source. It prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``vd_stressed_v``
     - Drain of the stressed sense segment
   * - ``vd_reference_v``
     - Drain of the reference sense segment
   * - ``dv_mv``
     - Stressed minus reference drain, in mV
   * - ``vsg_v``
     - VDD minus the stressed drain

The row ``sense_sigma`` in ``signoff/odometer.toml`` holds the sigma of
``dv_mv`` over 30 fixed-seed mismatch samples at tt to at most 2 mV, on the
extracted netlist with wire resistance. The stretch row ``sense_drain``
prints the stressed drain at every corner. You can run the bench alone with
``signoff sim signoff/odometer.toml sense``.

Note that a sigma taken from 30 samples has a relative standard error of
about 13 %, so a figure close to 2 mV does not meet the target with any
confidence.

Sizing
======

The kit draws its length mismatch (3 nm) once per device instance, whatever
the instance's width, while its threshold mismatch falls with the square root
of the gate area. At the zero-temperature-coefficient density the length term
dominates, so the sigma falls with the number of separate units, not with the
total width. The sense current is kept at 18 uA/um, so it grows with the
segment width.

Each attempt below changed ``sense_units``, ``sense_unit_fingers`` and
``[sense] current_ua`` in the specification, rebuilt the views and ran
``signoff sim signoff/odometer.toml sense`` on the extracted layout. Attempt
1 is the pass_pair of commit b8ed3fa with the sense bench of commit 192ea02
at 720 uA. Attempts 2 and 3 are commit 192ea02 with the specification
changed as shown. Attempt 4 is commit 192ea02 as committed.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 12 14 12 12 12

   * - No.
     - Units a side
     - I_m
     - sigma of dv
     - Result
     - Drain, tt
     - Drain, ss_cold
     - Drain, ff_hot
   * - 1
     - 4 of 10 um (2 fingers)
     - 720 uA
     - 2.267 mV
     - missed
     - 1.9868 V
     - 1.6058 V
     - 2.3761 V
   * - 2
     - 8 of 5 um (1 finger)
     - 720 uA
     - 2.196 mV
     - missed
     - 1.9867 V
     - 1.6058 V
     - 2.3760 V
   * - 3
     - 12 of 5 um (1 finger)
     - 1,080 uA
     - 1.821 mV
     - met
     - 1.9848 V
     - 1.6039 V
     - 2.3742 V
   * - 4
     - 16 of 5 um (1 finger)
     - 1,440 uA
     - 1.553 mV
     - met, chosen
     - 1.9829 V
     - 1.6020 V
     - 2.3721 V

The drains are given at each corner's own supply (3.3 V at tt, 3.0 V at
ss_cold and 3.6 V at ff_hot). The difference between the drains without
mismatch is below 10 nV at every corner in every attempt, so the turned
wiring adds nothing measurable at DC.

Attempt 2 shows that halving the unit width at the same total width gains
little. Attempt 3 meets the target by 9 %, which is within the spread of a
30-sample estimate, so attempt 4 was chosen. It costs 1.44 mA in each
segment during a measurement and 2,418 um2 more cell area than attempt 1
(12,195 um2 against 9,777 um2, the lvs figure ``pass_pair.area_um2``).

Layout
======

The 32 sense units sit in one row at the centre of ``pass_pair``. Their order
is chosen from the orders that turn into themselves under a rotation by 180
degrees with S and R exchanged. Of these the floorplan takes the one with the
best-centred stressed units, then the shortest run of like units and the
fewest like neighbours. For 16 units a side this is
S R S R S R S R R S R S R S R S R S R S R S R S S R S R S R S R, with no run
longer than two.

Open
====

The sinks are ideal bench sources here. The sense sinks of the sensor path
will add their own mismatch, and the count design must carry the sigma of the
whole path (design review R12).
