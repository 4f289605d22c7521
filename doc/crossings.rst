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
     - -2.73 / 398
     - -2.74 / 453
     - -2.21 / 250
   * - cc, gate error when fast opens (mV)
     - -0.43
     - -2.32
     - -5.25
   * - core, gain (dB) and bandwidth (MHz)
     - 18.1 / 668
     - 22.4 / 636
     - 20.9 / 528
   * - core, M1 Vds less Vdsat (V)
     - 0.070
     - 0.087
     - 0.135
   * - core, injection phase spread 10 to 220 MHz (degrees)
     - 21.6
     - 19.6
     - 26.1
   * - bias, vocm error against vdd - 0.6 V (mV)
     - 72
     - 114
     - -112
   * - bias, power-down current (uA)
     - 0.075
     - 0.00004
     - 0.15
   * - cmfb, phase margin (degrees) and unity gain (MHz)
     - 73.7 / 38.4
     - 70.7 / 54.0
     - 64.4 / 54.2
   * - wake, enable to settled (ns) and ready margin (ns)
     - 293.2 / 107.5
     - 293.6 / 107.1
     - 293.6 / 107.1
   * - ac, maximum gain (dB)
     - 14.17
     - 18.31
     - 17.59
   * - ac, minimum gain (dB)
     - -10.86
     - -8.53
     - -12.61
   * - ac, bandwidth at maximum gain (MHz)
     - 594
     - 592
     - 487

3 Cases Found
=============

Two cases stopped a block or missed a row at a crossing.

The wake-up at ss with low passives took 1685 ns, with the gates 596 mV
low when fast opened, because the fast buffers' pulse is set by an RC delay
that shrinks with the passives. CDLY in vga_bias was enlarged, and the wake
bench then gives 293.6 ns there. The case is kept as the wake bench of the
crossings configuration, since the sign-off corners cannot carry a
crossing.

The maximum gain at ff with the supply at 1.62 V is 14.17 dB, under the
specification's 15 dB. There the tail current is 5 % lower than at 1.98 V,
vcas falls with the supply so that M1 keeps only 0.07 V over Vdsat, and the
core's gain drops by 0.85 dB. This is open and stands in the pending list.
The sign-off corner ff (1.98 V) gives 15.24 dB on the extracted core.
