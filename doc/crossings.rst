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
comes from the schematic netlists of the design by construction (the
Echela VGA linearity record, section 8). The iip3 bench was run at every
crossing with ``signoff sim doc/crossings/crossings.toml iip3 --corner
ff_low_supply,ss_low_passives,ff_high_passives,ss_high_supply,ff_low_supply_cold
--schematic -j 3``, and the other benches the same way, one bench at a
time, rather than one corner at a time as ``make crossings`` does.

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
   * - ss_high_supply
     - ss
     - 1.98
     - -40
     - high
   * - ff_low_supply_cold
     - ff
     - 1.62
     - -40
     - low

2 Results
=========

The table gives the main figure of each bench at the five crossings. The
attenuator's gains are at an input common mode of 1.3 V, and the iip3
bench searches vcont for 12 dB of gain at each crossing.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_low_supply
     - ss_low_passives
     - ff_high_passives
     - ss_high_supply
     - ff_low_supply_cold
   * - att, attenuator gain at vcont 0 / vdd (dB)
     - -1.34 / -29.5
     - -1.49 / -32.3
     - -1.16 / -31.7
     - -1.43 / -34.8
     - -1.25 / -30.2
   * - att, follower sink Vds less Vdsat at 1.2 V (V)
     - 0.266
     - 0.177
     - 0.372
     - 0.189
     - 0.295
   * - cc, coupling loss at 10 MHz (dB) and corner (kHz)
     - -2.40 / 413
     - -2.43 / 469
     - -1.94 / 258
     - -1.97 / 292
     - -1.50 / 489
   * - cc, gate error when fast opens (mV)
     - -1.51
     - -362.84
     - -5.17
     - -4.81
     - -9.86
   * - core, gain (dB) and bandwidth (MHz)
     - 19.1 / 601
     - 21.3 / 611
     - 22.1 / 464
     - 23.7 / 467
     - 19.3 / 616
   * - core, M1 Vds less Vdsat (V)
     - 0.148
     - 0.194
     - 0.240
     - 0.286
     - 0.161
   * - core, injection phase spread 10 to 210 MHz (degrees)
     - 20.6
     - 22.2
     - 19.3
     - 20.7
     - 18.9
   * - bias, output common mode (V)
     - 0.991
     - 1.116
     - 1.160
     - 1.324
     - 1.022
   * - cmfb, phase margin (degrees) and unity gain (MHz)
     - 76.3 / 30.3
     - 76.3 / 36.3
     - 68.4 / 44.2
     - 69.6 / 48.0
     - -180.0 / 0.0
   * - wake, enable to settled (ns) and ready margin (ns)
     - 294.4 / 106.3
     - 1243.3 / -842.6
     - 295.6 / 105.1
     - 295.2 / 105.5
     - 417.9 / -17.2
   * - ac, maximum / minimum gain (dB)
     - 15.37 / -12.76
     - 17.42 / -13.35
     - 18.96 / -11.60
     - 20.26 / -13.10
     - 15.74 / -13.19
   * - ac, bandwidth at maximum gain (MHz)
     - 523
     - 545
     - 424
     - 433
     - 573
   * - iip3, IIP3 with / without Cinj at 40 mV (mV)
     - 785 / 587
     - 814 / 534
     - 2034 / 951
     - 1370 / 950
     - 904 / 492
   * - iip3, cancellation at 40 / 10 mV (dB)
     - 2.52 / 2.66
     - 3.66 / 3.56
     - 6.60 / 7.59
     - 3.18 / 3.17
     - 5.28 / 5.32

3 Cases Found
=============

The injection raises the IIP3 at every crossing, at 40 and at 10 mV per
tone, by 2.5 to 6.6 dB. At ss with 1.98 V and -40 C the tracking design
lowered it by 4.89 dB. The maximum gain at ff with the supply at 1.62 V is
now 15.37 dB, over the specification's 15 dB (it was 14.05 dB), because
the cascodes at 0.25 um and the lower output common mode keep their
output resistance there. At ss with 1.98 V the maximum gain is 20.26 dB,
0.56 dB over the 2 dB window that gain_max_window holds at the sign-off
corners.

Two cases stop a block at a crossing, and both stand in the pending list.

The wake-up at ss with low passives takes 1243 ns, with the gates 363 mV
low when fast opens (cc bench). The fast buffers' pulse is set by RDLY and
CDLY in vga_bias and shrinks with the passives, while the narrower
followers of this design put a_p lower, so each Cc must take more charge.
An RDLY of 100, 120 and 140 um instead of 70 um gave 472, 292 and 294 ns
there, but 120 um gave 475 ns at ff with high passives and 140 um 486 ns
at ss, because the longer pulse then overlaps the opening of fast
(``signoff sim`` of the wake bench on edited netlists). The pulse length
needs a reference that does not follow the passives, for example a count
from the sequencer, and RDLY stays at 70 um.

At ff with 1.62 V and -40 C, a crossing added with this design, the pMOS
sources turn off and the CMFB loses its loop (no unity-gain crossing,
output common mode 17.7 mV over vocm). RL there takes more than each
side's current at the drop that vocm asks for, because MNOC, a 0.15 um
mirror at a much larger Vds than its diode MNTR, gives more than its ratio
of the tail when cold. The wake bench there gives 418 ns with ready 17 ns
early. A cascode on MNOC, or a longer mirror, is the likely fix and was not
run.

