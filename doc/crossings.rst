.. ---------------------------------------------------------------------------
.. crossings.rst : block benches at the corner crossings
.. ---------------------------------------------------------------------------

===========================
Echela VGA corner crossings
===========================

1 Runs
======

The sign-off corners pair slow transistors with a cold die, a low supply
and high passives, and fast transistors with a hot die, a high supply and
low passives. Each block's shortest bench was also run once at the
crossings that the specification's ranges allow. The runs are made by
``make crossings``, which calls
``signoff sim doc/crossings/crossings.toml BENCH --corner CORNER --schematic``
for each bench and crossing. That configuration lists the crossings and the
benches only, and judges no row, so CI does not run it. Every figure below
comes from the schematic netlists.

The crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ff_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - ss_low_passives
     - ss
     - 1.62
     - -40
     - low
   * - ff_high_passives
     - ff
     - 1.98
     - 85
     - high

2 Results
=========

The table gives the main figure of each block bench at the three crossings,
after the fix of section 3. The attenuator's gains are at an input common
mode of 1.3 V.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_low_supply
     - ss_low_passives
     - ff_high_passives
   * - att, attenuator gain at vcont 0 / vdd (dB)
     - -1.24 / -26.3
     - -1.38 / -28.2
     - -1.09 / -31.3
   * - att, follower sink Vds less Vdsat at 1.2 V (V)
     - 0.356
     - 0.253
     - 0.372
   * - cc, coupling loss at 10 MHz (dB) and corner (kHz)
     - -2.72 / 398
     - -2.70 / 454
     - -2.20 / 250
   * - cc, gate error when fast opens (mV)
     - -0.69
     - -2.86
     - -5.45
   * - core, gain (dB) and bandwidth (MHz)
     - 18.0 / 635
     - 21.2 / 590
     - 20.7 / 503
   * - core, M1 Vds less Vdsat (V)
     - 0.072
     - 0.098
     - 0.137
   * - core, injection phase spread 10 to 210 MHz (degrees)
     - 14.5
     - 13.6
     - 16.9
   * - bias, vocm error against vdd - 0.6 V (mV)
     - 72
     - 114
     - -112
   * - bias, power-down current (uA)
     - 0.074753
     - 4.3375e-05
     - 0.14567
   * - cmfb, phase margin (degrees) and unity gain (MHz)
     - 74.8 / 35.3
     - 75.8 / 38.5
     - 65.8 / 50.4
   * - wake, enable to settled (ns) and ready margin (ns)
     - 293.2 / 107.5
     - 293.4 / 107.3
     - 294.1 / 106.6
   * - ac, maximum gain (dB)
     - 14.05
     - 17.14
     - 17.44
   * - ac, minimum gain (dB)
     - -10.98
     - -9.70
     - -12.76
   * - ac, bandwidth at maximum gain (MHz)
     - 571
     - 554
     - 467

3 Cases Found
=============

Two cases stopped a block or missed a row at a crossing.

The wake-up at ss with low passives took 1685 ns, with the gates 596 mV
low when fast opened, because the fast buffers' pulse is set by an RC delay
that shrinks with the passives. CDLY in vga_bias was enlarged, and the wake
bench then gives 293.6 ns there. The case is kept as the wake bench of the
crossings configuration, since the sign-off corners cannot carry a
crossing.

The maximum gain at ff with the supply at 1.62 V is 14.05 dB, under the
specification's 15 dB. The constant-gm reference gives the tail 1.85 mA
there against 2.87 mA at 1.98 V, vcas falls with the supply so that M1
keeps only 0.07 V over Vdsat, and the maximum gain drops by 2.5 dB. This
is open and stands in the pending list. The sign-off corner ff (1.98 V)
gives 16.57 dB on the extracted core.

The figures above were run again on the tracking design (shunt gates held
by MCD, the tail from the constant-gm reference, Cinj1 at 24 um). Its
reference raises the tail with the supply at ss, so the maximum gain at ss
with 1.98 V is 19.9 to 20.9 dB from -40 to 85 C (``signoff sim
signoff/vga.toml ac --corner ss --at vdd=1.98 --at temp=-40,27,85``,
extracted core), outside the 17.7 to 19.7 dB window that gain_max_window
holds at the sign-off corners.
