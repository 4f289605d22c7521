.. ---------------------------------------------------------------------------
.. linearity.rst : IM3 at the 12 dB point, shunt symmetry and injection
.. ---------------------------------------------------------------------------

==================================
Echela VGA linearity at 12 dB gain
==================================

1 Design
========

At the 12 dB point the chain's own third-order distortion is the sum of a
part from the attenuator and a part from the gain stage, and the IM2
injection into the tail gate of vga_core cancels its in-phase part. The
design makes the injection follow the gain stage's cubic by construction
(section 8):

- every stacked device of the core and the load keeps 0.14 V or more over
  Vdsat at the 12 dB swing peak, so the pair M1 and M2 alone makes the
  core's cubic (the Echela VGA headroom record, section 3);
- the squaring pair M12 and M13 (100/0.15 um) has the pair's length and
  runs at a quarter of its current density, because its current is set by
  MSQ in vga_inj, an eighth of the tail from the tail replica vtrep, and
  M3 is at the pair's density, so the three devices' gm/Id move together;
- four 30 um Cinj units against Cdiv1 (16 um) and M3's gate give a
  coupling of about 0.78 to 0.80 at every corner.

The attenuator's shunt is split into two 500/0.15 um halves in series
between a_p and a_n, both gated by vcont, and MSM (360/0.5 um on vbn)
draws about 2 mA from their common node mid near the 12 dB point. Each
channel therefore carries DC and stays off Vds = 0, where the kit's
nfet_01v8 (BSIM4 4.5) is not smooth in its higher derivatives, and the
shunt's expansive cubic is smaller. The followers are 25/0.15 um, in
strong inversion, so their compressive cubic offsets the shunt's and their
common-mode IM2, which reaches sq through the gates' common mode, stays
small. At maximum gain (vcont at 0 V) the halves are off and MSM carries no
current.

The shunt gates are held at the difference tone by MCD in vga_att, an
nfet_01v8 capacitor of about 100 pF on vcont. Without it the gates followed
mid's second-order signal through their own capacitance against the DAC's
1 kohm, which turned the IM3's phase and made it depend on the user's DAC.

The tail current comes from a constant-gm reference in vga_bias, 1.92 mA at
tt, 1.14 mA at ss and 2.84 mA at ff, and the maximum gain is 19.21, 18.13
and 18.08 dB with the core extracted. The netlist without injection
removes every instance named Cinj in vga_inj, so Cdiv1 stays and the tail
gate is still held at the difference tone.

The two-tone window of the iip3 bench opens at 1.6 us, three times the
longest bias time constant (Rb with Cc and the core's gates at ss, about
0.53 us, and Rbt with the divider, about 0.45 us). The bench compares with
the netlist without Cinj at 40 and at 10 mV per tone. Mismatch samples
skip that comparison in sign-off, because no sign-off row reads it there,
and ``make mismatch`` records it outside CI with each sample's own draws
kept (section 8.4).

2 Shunt Symmetry
================

The symmetry bench drives a device with +vx/2 and -vx/2 about 0.55 V, with
the gate at 1.2788 V (the first cut's 12 dB vcont at tt), and fits
``I = g v + k v|v| + c v^3`` over ``|v| <= 50 mV``. The table gives the result of
``signoff sim signoff/vga.toml symmetry --corner tt`` (run by
``make linearity``). The curvature is d2I/dV2 averaged from 5 to 20 mV on
either side of zero.

.. list-table::
   :header-rows: 1

   * - Device
     - Even residual (A)
     - g (mS)
     - k (mA/V2)
     - k / g (1/V)
     - Curvature below / above (A/V2)
   * - single 300/0.15, body at vss
     - 6.4e-13
     - 4.00
     - 6.13
     - 1.53
     - -0.0137 / +0.0139
   * - single 300/0.15, body at the common mode
     - 2.6e-14
     - 17.66
     - 23.87
     - 1.35
     - -0.0503 / +0.0504
   * - split, two 600/0.15 halves, 0.4 mA from mid
     - 4.4e-16
     - 4.19
     - -0.67
     - -0.16
     - -0.0039 / +0.0038

The single device's current is odd to 1e-12 A, yet it holds a ``v|v|`` term of
1.5 times its conductance per volt. A linear resistor has none, so a
triode shunt that swings through Vds = 0 gives IM3 that grows with the
square of the tone level rather than its cube. Moving the body to the
common mode raises the conductance but leaves the ratio, so more overdrive
alone does not remove it. With DC through both halves the term falls by a
factor of ten, and the split shunt is used in vga_att.

3 IM3 against Tone Level
========================

``make linearity`` runs the iip3 bench's deck at 5, 10, 20, 40 and 60 mV
per tone at the 12 dB vcont found with 40 mV tones, with and without Cinj,
at tt, ss and ff on the schematic netlists. The points run as parallel
single-threaded ngspice processes, two at a time. It takes about 15 minutes
and is not part of CI. The first cut's table was made with the two-tone step at 25 ps and the
second at 50 ps. The bench now steps at 100 ps, which gave the same IIP3 as
50 ps within 0.02 dB at tt, ss and ff.

The first cut (single 300/0.15 shunt, four Cinj units, no divider) gave the
IIP3 below in mV per tone, with the slope of IM3 in dB per dB of tone level
from 5 to 40 mV. An exactly cubic chain has a slope of 3.

.. list-table::
   :header-rows: 1

   * - Corner, case
     - 5 mV
     - 10 mV
     - 20 mV
     - 40 mV
     - 60 mV
     - Slope 5 to 40 mV
   * - tt, with Cinj
     - 203
     - 313
     - 552
     - 1666
     - 1094
     - 0.97
   * - tt, without Cinj
     - 195
     - 286
     - 437
     - 718
     - 982
     - 1.74
   * - ss, with Cinj
     - 263
     - 452
     - 1172
     - 698
     - 689
     - 2.06
   * - ss, without Cinj
     - 242
     - 367
     - 602
     - 1172
     - 1291
     - 1.48
   * - ff, with Cinj
     - 178
     - 261
     - 396
     - 616
     - 722
     - 1.79
   * - ff, without Cinj
     - 174
     - 249
     - 357
     - 495
     - 547
     - 1.99

The first cut met the 250 mV row only at 40 mV, and its 7.3 dB
cancellation at tt was a notch at that level. The split-shunt design that
preceded the tracking design (shunt gates driven through the bench's
1 kohm alone, tail from vbp, Cinj1 30 um and Cinj2 16 um) gave the
following, from the same command on the schematic netlists. The tracking
design's sweep is in section 5.1.

.. list-table::
   :header-rows: 1

   * - Corner, case
     - 5 mV
     - 10 mV
     - 20 mV
     - 40 mV
     - 60 mV
     - Slope 5 to 40 mV
   * - tt, with Cinj
     - 2218
     - 2254
     - 2294
     - 2320
     - 1578
     - 2.96
   * - tt, without Cinj
     - 1251
     - 1276
     - 1277
     - 1184
     - 1005
     - 3.05
   * - ss, with Cinj
     - 1128
     - 1121
     - 1125
     - 1292
     - 1384
     - 2.87
   * - ss, without Cinj
     - 1262
     - 1289
     - 1297
     - 1186
     - 1137
     - 3.06
   * - ff, with Cinj
     - 846
     - 849
     - 838
     - 791
     - 723
     - 3.06
   * - ff, without Cinj
     - 727
     - 729
     - 722
     - 691
     - 643
     - 3.04

The chain is now cubic from 5 to 40 mV at every corner, with and without
Cinj, and the IIP3 is 720 mV or more at every level. The cancellation in dB
at each level follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 mV
     - 10 mV
     - 20 mV
     - 40 mV
     - 60 mV
   * - tt
     - 4.97
     - 4.94
     - 5.09
     - 5.85
     - 3.92
   * - ss
     - -0.98
     - -1.21
     - -1.24
     - 0.74
     - 1.71
   * - ff
     - 1.32
     - 1.33
     - 1.30
     - 1.17
     - 1.02

On that design the injection lowered the IIP3 at ss by up to 1.2 dB
below 40 mV, and at tt the cancellation was 5.85 dB at 40 mV on the
schematic and about 5 dB below it. Above 40 mV a fifth-order part appeared
at tt and ss.

.. figure:: linearity.png

   IIP3 against tone level at the 12 dB point, with and without Cinj, at the
   three corners (schematic, ``make linearity``). The dotted line is the
   specification's 250 mV.

3.1 Design by Construction
--------------------------

``make linearity`` was run on the final design of section 8 (schematic).
The table gives the IIP3 with and without Cinj in mV and the cancellation
in dB, at 100 and 110 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 mV
     - 10 mV
     - 20 mV
     - 40 mV
     - 60 mV
   * - tt
     - 2682 / 943 / 9.08
     - 2734 / 956 / 9.12
     - 2763 / 958 / 9.20
     - 2840 / 954 / 9.48
     - 2886 / 944 / 9.71
   * - ss
     - 1148 / 581 / 5.92
     - 1182 / 585 / 6.10
     - 1193 / 587 / 6.16
     - 1208 / 593 / 6.18
     - 1231 / 601 / 6.22
   * - ff
     - 1448 / 938 / 3.77
     - 1467 / 947 / 3.81
     - 1466 / 948 / 3.79
     - 1444 / 945 / 3.68
     - 1410 / 939 / 3.53

The chain is cubic at every corner: the IIP3 without Cinj moves by under
4 % from 5 to 60 mV, and the cancellation by under 0.7 dB. The injection
raises the IIP3 at every level and corner.

The same target then runs the iip3 bench's deck at 10 and 40 mV per tone
with the tones at 100 and 103 MHz (bench linearity_close, ``signoff sim
signoff/vga.toml linearity_close --corner CORNER --schematic``), whose
window holds three periods of the 3 MHz difference tone, so that both
tones and their products fall on whole periods. The table compares the
cancellation in dB with that at 100 and 110 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 100/110 MHz, 40 / 10 mV
     - 100/103 MHz, 40 / 10 mV
     - IIP3 with / without Cinj at 100/103 MHz, 40 mV (mV)
   * - tt
     - 9.48 / 9.12
     - 5.60 / 5.70
     - 1797 / 943
   * - ss
     - 6.18 / 6.10
     - 4.76 / 4.80
     - 1017 / 588
   * - ff
     - 3.68 / 3.81
     - 2.64 / 2.79
     - 1275 / 941

The closer pair costs 1.0 to 3.9 dB of cancellation, most at tt, where the
injection and the native cubic are closest in size, so a phase error of
the injection counts the most. The injection path turns the 3 MHz
difference tone by more than the 10 MHz one, because the coupling corner
(Rbt with the divider, about 0.35 MHz) is closer to it (the pending item
injection_flatness). The native IIP3 does not move with the spacing
(943 against 954 mV at tt). The injection still raises the IIP3 at both
levels and every corner. A first run of this bench with four periods of
the difference tone did not hold whole periods of the 100 MHz tone, and
its leakage read as a 66 uV IM3 at 10 mV per tone. The window is now
chosen for whole periods of both tones, and a test covers it.

4 Corner Figures
================

The table gives the rows that the attenuator and the injection bear on for
the tracking design, each from ``signoff sim signoff/vga.toml BENCH`` on
the sign-off netlists (core extracted) at the corners that its rows name.
The own row cancel_never_hurts holds the worse of cancel_db and
cancel_10mv_db at 0 dB or more at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (1.8 V, 27 C)
     - ss (1.62 V, -40 C)
     - ff (1.98 V, 85 C)
     - Limit
   * - vcont at 12 dB (V)
     - 1.2686
     - 1.2515
     - 1.2718
     -
   * - iip3_mv, 40 mV tones
     - 4047.7
     - 1441.9
     - 616.1
     - at least 250
   * - iip3_noinj_mv
     - 1648.8
     - 912.5
     - 594.9
     -
   * - cancel_db, 40 mV tones
     - 7.80
     - 3.97
     - 0.30
     - at least 6 at tt, 6 at ss and ff (own row), 10 (stretch)
   * - cancel_10mv_db, 10 mV tones
     - 5.10
     - 4.59
     - 0.32
     - at least 0 with cancel_db (own row)
   * - gain_max_db
     - 18.70
     - 18.16
     - 16.57
     - at least 15; 17.7 to 19.7 (own row)
   * - gain_min_db
     - -10.92
     - -8.78
     - -13.49
     - at most -5
   * - bw_mhz
     - 471
     - 404
     - 587
     - at least 300
   * - gain_span_db (tran)
     - 29.63
     - 26.95
     - 30.07
     - at least 20
   * - power_mw (supply)
     - 6.63
     -
     -
     - at most 9 at tt
   * - ipd_ua (supply)
     -
     -
     - 0.321
     - at most 5 at ff
   * - wake_ns (wake)
     - 293.9
     - 293.6
     - 294.5
     - at most 500

The stretch row (10 dB at every corner) is missed at every corner, and the
project's row cancellation_corners at ss and ff. The power is taken at
maximum gain, where MSM carries no current. At the 12 dB point its 0.45 mA
adds about 0.8 mW at tt.

5 Design Response
=================

Three designs were run. Each was simulated with the iip3 bench, and with the
ac bench where a gain is given, on a copy of the netlists through
``signoff sim`` one corner at a time. The tuning runs of the second design
(2a to 2e) changed one or two of its parameters each.

.. list-table::
   :header-rows: 1

   * - Design
     - Change
     - iip3_mv tt / ss / ff
     - iip3_noinj_mv tt / ss / ff
     - cancel_db tt / ss / ff
     - Other
   * - first cut
     - single 300/0.15 shunt, four Cinj units
     - 1666 / 698 / 616
     - 718 / 1172 / 495
     - 7.31 / -4.50 / 1.90
     - gain_max ff 15.19, gain_min ss -7.46
   * - 1
     - split shunt 2 x 600/0.15, MSM 120/0.5 (0.6 mA), four Cinj units
     - 879 / 716 / 1093
     - 1470 / 1644 / 675
     - -4.47 / -7.23 / 4.19
     - gain_min ss -5.17, bw ss 430 MHz
   * - 2
     - as 1, Cinj one 30 x 30 unit against Cdiv three units
     - 2412 / 1379 / 733
     - 1248 / 1335 / 664
     - 5.72 / 0.28 / 0.86
     -
   * - 2a
     - as 2, halves 800/0.15, RL L 4.6 um
     - 1856 / 1123 / 764
     - 1579 / 1286 / 693
     - 1.41 / -1.18 / 0.85
     - gain_max ff 16.33, gain_min ss -6.32, bw ss 373 MHz
   * - 2b
     - as 2, RL L 4.6 um
     - 2154 / - / -
     - 1380 / - / -
     - 3.87 / - / -
     -
   * - 2c
     - as 2, halves 800/0.15
     - 2967 / 1153 / 720
     - 1365 / 1419 / 654
     - 6.75 / -1.81 / 0.83
     -
   * - 2d
     - as 2, halves 700/0.15, Cinj2 11 x 11 um added
     - 2889 / 1208 / -
     - 1308 / 1409 / -
     - 6.89 / -1.33 / -
     - gain_min ss -6.45
   * - 2e
     - as 2, MSM 80/0.5, Cinj2 11 x 11 um added
     - 2274 / 1360 / -
     - 1190 / 1198 / -
     - 5.63 / 1.10 / -
     - gain_min ss -5.79
   * - 3
     - as 2e with Cinj2 20 x 20 um (kept)
     - 2480 / 1284 / 796
     - 1190 / 1198 / 689
     - 6.38 / 0.60 / 1.26
     - gain_max ff 15.19, gain_min ss -5.79

The first cut's row is from the level sweep at 40 mV with the 1.6 us
window. A dash marks a corner that was not run for that design.

Design 3 was then run with the core drawn and extracted, with the
following cancellation in dB at tt, ss and ff
(``signoff sim signoff/vga.toml iip3 --corner CORNER --samples 0``, and
``--schematic`` for the last column, where vga_core no longer carries wire
estimates). Cinj2 was set to 16 x 16 um from these runs, the only size of
the three at which the injection never lowers the IIP3, and the level sweep
above was not run again on it.

.. list-table::
   :header-rows: 1

   * - Cinj2
     - Extracted core, tt / ss / ff
     - Schematic, tt
   * - 16 x 16 um (kept)
     - 6.41 / 0.21 / 1.08
     - 5.85
   * - 20 x 20 um
     - 6.47 / -0.08 / 1.18
     - 5.96
   * - 24 x 24 um
     - 6.04 / -0.42 / 1.30
     - 5.70

The runs were read further by splitting each IM3 sideband into the part in
phase with the tones' third-order product and the part in quadrature (a
diagnostic script on the bench's raw files, not a project bench). In the
third design the chain's own IM3 at tt is almost in phase (170 uV at -174
degrees on the lower sideband), and the injection of 168 uV leaves a
quadrature residual of 23 to 40 uV. At ss the chain's own in-phase cubic is
about 0.7 times that at tt and the upper sideband holds a quadrature part of
121 uV, while the squaring pair injects 1.2 times as much as at tt
(202 uV), so the injection overshoots there. At ff the chain's own cubic is
three times that at tt, because the 12 dB point lies only 3 dB under the
maximum gain and the shunt halves work near threshold, while the injection
is 0.8 times that at tt. The ratio of injection to the chain's own cubic
thus spans a factor of seven over the corners, and a fixed divider gives
6 dB at tt with little margin at ss. With the wider halves of design 2c the
in-phase cubic at ss fell to almost nothing (4.8 uV on the lower sideband),
so every injection lowered the IIP3 there.

Note that Cdiv stays in the netlist without injection, so the reference
changed with the second design. With nothing on vtail but Rbt, the tail gate
follows the tail node at the difference tone through M3's gate capacitance,
and the reference IIP3 was 1470, 1644 and 675 mV (design 1). With Cdiv
holding the gate it is 1248, 1335 and 664 mV (design 2), 1.4 dB lower at tt.

Raising RL for gain margin at ff increased the quadrature part at tt, which
no injection can cancel, and the cancellation at tt fell to 3.9 dB at best
(RL L = 4.6 um). The gain margin at ff is therefore not taken from RL.

5.1 Tracking Design
-------------------

The design that follows the budget of section 6 came in three steps, each
recorded in the design failure notes (F22 to F25). The shunt gates were
held first, which removed the quadrature but left the slow corner's cubic
expansive. The tail current then came from a constant-gm reference, which
brought the slow corner's maximum gain to within 0.6 dB of tt and made its
cubic compressive again. Last, Cinj was cut to one 24 x 24 um unit against
the smaller native cubic at tt.

``make linearity`` on the final design (every leaf from its schematic)
gives the IIP3 below in mV per tone at the 12 dB vcont, with the slope of
IM3 in dB per dB from 5 to 40 mV. The chain is now cubic at every corner.

.. list-table::
   :header-rows: 1

   * - Corner, case
     - 5 mV
     - 10 mV
     - 20 mV
     - 40 mV
     - 60 mV
     - Slope 5 to 40 mV
   * - tt, with Cinj
     - 3688
     - 3230
     - 3316
     - 4423
     - 2106
     - 2.82
   * - tt, without Cinj
     - 1715
     - 1796
     - 1788
     - 1638
     - 1292
     - 3.04
   * - ss, with Cinj
     - 1950
     - 2116
     - 2088
     - 1767
     - 1341
     - 3.09
   * - ss, without Cinj
     - 1013
     - 1033
     - 1029
     - 983
     - 890
     - 3.03
   * - ff, with Cinj
     - 691
     - 692
     - 681
     - 636
     - 576
     - 3.07
   * - ff, without Cinj
     - 664
     - 664
     - 654
     - 613
     - 556
     - 3.07

The cancellation in dB over the same levels follows. It is positive at
every corner and level, and 6 dB or more at tt at 40 mV, where the
specification sets it.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 mV
     - 10 mV
     - 20 mV
     - 40 mV
     - 60 mV
   * - tt
     - 6.65
     - 5.10
     - 5.36
     - 8.63
     - 4.24
   * - ss
     - 5.69
     - 6.23
     - 6.15
     - 5.10
     - 3.57
   * - ff
     - 0.35
     - 0.35
     - 0.35
     - 0.33
     - 0.30

With the core extracted, the iip3 bench gives 7.80, 3.97 and 0.30 dB at
40 mV per tone at tt, ss and ff (``signoff sim signoff/vga.toml iip3
--corner tt,ss,ff --samples 0``). The fast corner's maximum gain is still
2.1 dB under tt's, so its attenuator works at 4 dB less attenuation and
the core sees 1.5 times the gate swing, and its native cubic is about six
times tt's against an injection of half tt's. Its cancellation stays open.

The cubic at tt is sensitive to the tail current. In diagnostic runs on the
extracted core, a tail reference with a share of vbp's constant current
mixed in raised the maximum gain at tt by 0.2 dB and cut the native
in-phase cubic from -88 to -70 uV, and the cancellation at tt fell from
7.4 to 4.2 dB, because the gain stage's compressive part and the
attenuator's expansive part are of similar size.

6 IM3 Budget
============

The budget bench takes the chain's IM3 at the 12 dB point apart. At each
corner it finds the 12 dB vcont with the iip3 bench's search (40 mV tones,
Cinj in place) and then runs the iip3 bench's two-tone deck (100 and
110 MHz, 100 ps step, window from 1.6 us) at that vcont with 40 and 10 mV
per tone on five versions of the netlist:

- the chain as is, probed at a_p, a_n, g_p, g_n, sq and vtail;
- the chain without Cinj (every unit named Cinj removed from vga_inj);
- the chain with every Cinj unit at half its area (W and L times 0.707);
- the core alone, without Cinj, with vga_cc replaced by ideal sources that
  drive g_p and g_n at the level and phase of the two tones of the chain's
  g_p - g_n, about each gate's level at the chain's operating point;
- the chain without Cinj, with 1 uF from the vcont node to ground (40 mV
  only).

The core alone keeps its real load, CMFB, bias and vga_inj, and the
attenuator stays in place with nothing but its wiring on a_p and a_n. The
bench fails when a probe, the g_p and g_n ports of vga_cc or a Cinj unit
with W and L is missing, and when the ideal drive misses the chain's gate
tones by over 1 %. ``make budget`` runs
``signoff sim signoff/vga.toml budget --corner CORNER --schematic -j 2`` at
tt, ss and ff, every leaf from its schematic, copies each corner's
``budget.json`` to ``build/budget`` and writes the tables of this section
into ``build/budget/tables.rst``. It took 3 min 54 s of wall time and 6.1
CPU-minutes, two ngspice processes at a time, and is not part of CI. Every
figure in this section is from that run, on the schematic.

6.1 Operating Points
--------------------

The table gives the levels at the 12 dB vcont with 40 mV per tone, as the
differential peak of one tone. The gate tones are the ideal drive of the
core alone. At 10 mV they are 0.25 times these within 0.4 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcont (V)
     - a_p - a_n tone (mV)
     - g_p - g_n tone (mV)
     - Gate DC (V)
     - Output tone (mV)
   * - tt
     - 1.2710
     - 15.67
     - 11.82
     - 1.0836
     - 156.3
   * - ss
     - 1.2819
     - 11.86
     - 9.12
     - 1.1598
     - 155.9
   * - ff
     - 1.2475
     - 24.17
     - 17.85
     - 1.0154
     - 155.9

6.2 IM3 Parts
-------------

Every IM3 part below is a peak amplitude in uV, split into the part in
phase with the cube of the output tones (2 phi_low - phi_high for the
lower sideband, 2 phi_high - phi_low for the upper) and the part in
quadrature with it, as ``echela.spectrum.im3_parts`` gives them. A
positive in-phase part is expansive and a negative one compressive. The
attenuator is read on a_p - a_n with its own tones as the reference, and
its row referred to the output is multiplied by the ratio of the output
tone to the a_p - a_n tone of the same run. The core alone is read at the
output with the gate tones as its input. The injection J is the complex
difference of the output IM3 with and without Cinj. The first table is at
40 mV per tone.

.. list-table::
   :header-rows: 1

   * - Corner, part
     - Lower, in phase
     - Lower, quadrature
     - Upper, in phase
     - Upper, quadrature
   * - tt, whole chain as is
     - -13.40
     - -26.12
     - -15.53
     - -43.63
   * - tt, whole chain without Cinj
     - -171.25
     - -13.20
     - -172.83
     - -42.67
   * - tt, attenuator at a_p - a_n
     - 10.52
     - -2.06
     - 10.19
     - -5.66
   * - tt, attenuator referred to the output
     - 104.92
     - -20.51
     - 101.65
     - -56.44
   * - tt, core alone, ideal gate drive
     - -280.50
     - 3.91
     - -276.70
     - 10.76
   * - tt, injection J, with less without Cinj
     - 157.85
     - -12.92
     - 157.30
     - -0.96
   * - tt, injection J, Cinj at half area
     - 94.54
     - -5.67
     - 94.35
     - 3.29
   * - tt, without Cinj, vcont held at AC ground
     - -93.12
     - 7.64
     - -91.11
     - 13.33
   * - tt, attenuator referred to the output, vcont held
     - 185.54
     - 0.16
     - 186.54
     - -1.23
   * - ss, whole chain as is
     - 80.64
     - -37.12
     - 73.39
     - -129.97
   * - ss, whole chain without Cinj
     - -112.10
     - -30.16
     - -119.15
     - -130.85
   * - ss, attenuator at a_p - a_n
     - 13.09
     - -3.30
     - 12.65
     - -11.63
   * - ss, attenuator referred to the output
     - 172.12
     - -43.45
     - 166.28
     - -152.91
   * - ss, core alone, ideal gate drive
     - -256.51
     - 4.58
     - -252.20
     - 13.24
   * - ss, injection J, with less without Cinj
     - 192.74
     - -6.96
     - 192.54
     - 0.87
   * - ss, injection J, Cinj at half area
     - 115.72
     - -2.27
     - 115.74
     - 4.91
   * - ss, without Cinj, vcont held at AC ground
     - 119.10
     - 7.93
     - 119.59
     - 10.49
   * - ss, attenuator referred to the output, vcont held
     - 409.36
     - -6.11
     - 413.40
     - -11.79
   * - ff, whole chain as is
     - -397.12
     - 38.48
     - -386.30
     - 88.37
   * - ff, whole chain without Cinj
     - -519.85
     - 46.95
     - -509.00
     - 85.17
   * - ff, attenuator at a_p - a_n
     - -21.40
     - 5.09
     - -20.57
     - 9.98
   * - ff, attenuator referred to the output
     - -138.06
     - 32.84
     - -132.70
     - 64.37
   * - ff, core alone, ideal gate drive
     - -385.91
     - 12.46
     - -381.53
     - 19.26
   * - ff, injection J, with less without Cinj
     - 122.73
     - -8.47
     - 122.70
     - 3.20
   * - ff, injection J, Cinj at half area
     - 73.07
     - -3.42
     - 73.10
     - 4.93
   * - ff, without Cinj, vcont held at AC ground
     - -585.55
     - 33.93
     - -578.26
     - 47.53
   * - ff, attenuator referred to the output, vcont held
     - -206.16
     - 19.79
     - -205.00
     - 26.28

The second table is at 10 mV per tone, where an exactly cubic part gives
1/64 of its 40 mV figure.

.. list-table::
   :header-rows: 1

   * - Corner, part
     - Lower, in phase
     - Lower, quadrature
     - Upper, in phase
     - Upper, quadrature
   * - tt, whole chain as is
     - 0.25
     - -0.47
     - 0.23
     - -0.73
   * - tt, whole chain without Cinj
     - -2.28
     - -0.27
     - -2.29
     - -0.72
   * - tt, attenuator at a_p - a_n
     - 0.20
     - -0.03
     - 0.19
     - -0.09
   * - tt, attenuator referred to the output
     - 1.98
     - -0.34
     - 1.91
     - -0.94
   * - tt, core alone, ideal gate drive
     - -4.29
     - 0.05
     - -4.23
     - 0.15
   * - tt, injection J, with less without Cinj
     - 2.53
     - -0.20
     - 2.52
     - -0.02
   * - tt, injection J, Cinj at half area
     - 1.51
     - -0.09
     - 1.51
     - 0.05
   * - ss, whole chain as is
     - 2.34
     - -0.75
     - 2.23
     - -2.15
   * - ss, whole chain without Cinj
     - -0.83
     - -0.62
     - -0.93
     - -2.15
   * - ss, attenuator at a_p - a_n
     - 0.27
     - -0.06
     - 0.26
     - -0.19
   * - ss, attenuator referred to the output
     - 3.55
     - -0.76
     - 3.39
     - -2.47
   * - ss, core alone, ideal gate drive
     - -3.90
     - 0.06
     - -3.83
     - 0.19
   * - ss, injection J, with less without Cinj
     - 3.17
     - -0.14
     - 3.16
     - -0.00
   * - ss, injection J, Cinj at half area
     - 1.90
     - -0.05
     - 1.90
     - 0.07
   * - ff, whole chain as is
     - -5.42
     - 0.60
     - -5.25
     - 1.34
   * - ff, whole chain without Cinj
     - -7.36
     - 0.71
     - -7.19
     - 1.30
   * - ff, attenuator at a_p - a_n
     - -0.28
     - 0.08
     - -0.26
     - 0.16
   * - ff, attenuator referred to the output
     - -1.80
     - 0.53
     - -1.71
     - 1.05
   * - ff, core alone, ideal gate drive
     - -5.59
     - 0.16
     - -5.53
     - 0.22
   * - ff, injection J, with less without Cinj
     - 1.95
     - -0.11
     - 1.95
     - 0.05
   * - ff, injection J, Cinj at half area
     - 1.16
     - -0.04
     - 1.15
     - 0.07

The attenuator referred to the output and the core alone add up to the
chain without Cinj within 6 uV at tt and ff. At ss the sum is 28 to 33 uV
less compressive in phase than the chain, a share that the two parts taken
apart do not account for. The attenuator is expansive at tt and ss and
compressive at ff, while the core is compressive at every corner, so at tt
and ss the attenuator cancels part of the core's cubic and the core sets
the chain's native IM3. Most of the quadrature comes from the
attenuator. At 10 mV the attenuator's part at ss is larger than a cube
would give (3.55 uV in phase against 2.69 uV scaled from 40 mV), while the
core's follows the cube within 3 %, so the chain's own in-phase IM3 at ss
falls to 0.38 times tt at 10 mV.

6.3 Injection
-------------

The coupling is the ratio of vtail to sq at the 10 MHz difference tone with
Cinj, less the same ratio without it. The table compares the coupling and
the injection J with every Cinj unit at half its area against the full
size.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcont (V)
     - Coupling
     - Coupling ratio, half area
     - J ratio, lower
     - J ratio, upper
   * - tt
     - 1.2710
     - 0.2698
     - 0.581
     - 0.598
     - 0.600
   * - ss
     - 1.2819
     - 0.2730
     - 0.584
     - 0.600
     - 0.602
   * - ff
     - 1.2475
     - 0.2676
     - 0.579
     - 0.595
     - 0.597

The coupling is within 2 % of 0.270 at every corner, and J follows it. The
half-area units give 0.58 times the coupling and 0.60 times J at every
corner. J is in phase with the cube within 13 uV of quadrature, so it can
cancel the in-phase part only.

6.4 Tracking
------------

The table gives the in-phase parts of the chain without Cinj (native) and
of the injection, each the mean of the two sidebands, against tt. The last
column is the share of the native cubic that the injection cancels, 1 for
an exact cancellation.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - Native (uV)
     - Native / tt
     - Injected (uV)
     - Injected / tt
     - Injected / -native
   * - tt, 40 mV
     - -172.04
     - 1.00
     - 157.57
     - 1.00
     - 0.92
   * - ss, 40 mV
     - -115.63
     - 0.67
     - 192.64
     - 1.22
     - 1.67
   * - ff, 40 mV
     - -514.43
     - 2.99
     - 122.72
     - 0.78
     - 0.24
   * - tt, 10 mV
     - -2.29
     - 1.00
     - 2.53
     - 1.00
     - 1.10
   * - ss, 10 mV
     - -0.88
     - 0.38
     - 3.16
     - 1.25
     - 3.59
   * - ff, 10 mV
     - -7.28
     - 3.18
     - 1.95
     - 0.77
     - 0.27

At 40 mV the native in-phase cubic is 0.67 times the tt value at ss and
2.99 times at ff, and the injection 1.22 and 0.78 times, against 0.7, 3,
1.2 and 0.8 in the Echela VGA design failure notes (F15, "The injection
does not follow the corners"). The injection then overshoots by 1.67 times
at ss and cancels a quarter of the native cubic at ff. Since the coupling
holds over the corners, the injection's spread must come from the squaring
pair's IM2 at sq and from M3's transfer to the output, not from the
divider.

For the two to track, the native cubic has to keep one ratio to the
injection at every corner. Most of its spread is the attenuator's. Its
part at the output moves from +105 uV at tt to +172 uV at ss and -138 uV at
ff, while the core's moves from -280 uV to -257 and -386 uV. The gate tones
that 12 dB needs are 0.77 times tt at ss and 1.51 times at ff, because the
core's gain spreads with the corner, and the shunt works at another vcont
at each corner. A gain stage whose gain holds over the corners would hold
the gate swing and the shunt's point at 12 dB. No such stage has been run. From
these parts alone, with the attenuator's part held at its tt value the
native cubic would be about 0.88 times tt at ss and 1.63 times at ff, so
the injection would still have to change by about 0.72 at ss and 2.1 at
ff against its spread today.

6.5 Shunt Gate Drive
--------------------

The quadrature of the native IM3 comes from the drive of the shunt gates
through the bench's 1 kohm. With the vcont node held at AC ground (1 uF)
and without Cinj, the table gives the upper sideband at 40 mV per tone,
from the rows of section 6.2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Native, 1 kohm (uV)
     - Native, held (uV)
     - Attenuator at the output, 1 kohm (uV)
     - Attenuator at the output, held (uV)
   * - tt
     - -172.83 - 42.67j
     - -91.11 + 13.33j
     - +101.65 - 56.44j
     - +186.54 - 1.23j
   * - ss
     - -119.15 - 130.85j
     - +119.59 + 10.49j
     - +166.28 - 152.91j
     - +413.40 - 11.79j
   * - ff
     - -509.00 + 85.17j
     - -578.26 + 47.53j
     - -132.70 + 64.37j
     - -205.00 + 26.28j

The Echela VGA Design Review (section 5, "Review of the Built
Specification", finding D15) gives -104 - 124j uV turning to +125 + 12j uV
for the same case, and the schematic confirms it. With the gates held the
attenuator's quadrature falls to 12 uV or less at tt and ss, and its
in-phase part grows in magnitude at every corner, so the drive through
1 kohm also hides part of the attenuator's own cubic. At ss the held chain
is then expansive, and the injection, which is expansive too, can only add
to it.

6.6 Budget of the Tracking Design
---------------------------------

``make budget`` was run again on the final design (schematic, the same
bench and corners). The table gives the in-phase IM3 at 40 mV per tone in
uV, lower and upper sideband, of the parts of section 6.2.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - Chain without Cinj
     - -92.8 / -91.2
     - -255.4 / -251.5
     - -660.9 / -652.2
   * - Attenuator referred to the output
     - 169.8 / 171.4
     - 188.3 / 187.0
     - -66.3 / -66.1
   * - Core alone
     - -269.6 / -266.1
     - -467.4 / -460.3
     - -586.9 / -578.5
   * - Injection J
     - 97.4 / 96.8
     - 177.0 / 175.8
     - 47.7 / 48.3

With the maximum gain held at ss, the attenuator's part there is within
11 % of tt's, where it was 1.6 times tt's. The core's part grew instead,
because the tail runs at 0.59 times tt's current and M1's overdrive falls
with it, and the injection grew 1.8 times. The injection over the native
cubic is 1.06, 0.70 and 0.07 at tt, ss and ff. The quadrature of the
native IM3 is under 10 uV at tt and ss, where section 6.2 gave up to
131 uV before the gates were held, and 46 to 77 uV at ff, about a tenth
of its in-phase part.

7 First-Order Laws of the Cancellation
======================================

The laws bench measures the three first-order terms of section 9.1 of the
Echela VGA Architecture. This section gives them on the tracking design
(section 6.6), before any size change of section 8, as the basis of that
design. At each corner it finds
the 12 dB vcont with the iip3 bench's search (40 mV tones, Cinj in place)
and runs the iip3 bench's two-tone deck (100 and 110 MHz) at 40 and 10 mV
per tone on the following netlists:

- the chain with and without Cinj, probed at g_p, g_n, sq and vtail, with
  M3a's drain current saved;
- the core alone without Cinj, driven at the chain's gate tones and DC as
  in the budget bench (section 6);
- the same, with each pMOS source of vga_load replaced by an ideal DC
  current at its operating-point current and a linear resistor of its gds
  to a node held at its drain's DC level, RL kept;
- the same, with M1 and M2 draining into ideal sources held at the DC
  level of cas_p and cas_n, and the cascodes' sources held at that level,
  so that the pair's differential current is read with its tail in place.

Five operating points at the 12 dB vcont give the devices' gm, Id, gmbs
and gds: one as is, two with an ideal current of 2.5 % of the tail
current taken from, or added to, the tail node, and two with vtail moved
2 mV up or down by a source in series with Rbt. Device parameters need
the schematic netlists. ``make laws`` runs
``signoff sim signoff/vga.toml laws --corner CORNER --schematic -j 1`` at
tt, ss and ff, two ngspice processes at a time, copies each corner's
``laws.json`` to ``build/laws`` and writes the tables of this section into
``build/laws/tables.rst``. It took 4 min 29 s of wall time and 7.6
CPU-minutes, and is not part of CI. Every figure in this section is from
that run.

The inversion coefficient IC is taken from each device's gm/Id with the
EKV law I = Is ln^2(1 + exp(u/2)), so that gm/Id = (1 - exp(-q)) / (q n UT)
with q = sqrt(IC), n = 1 + gmbs/gm and UT at the corner's temperature.
Velocity saturation at L = 0.15 um lowers gm/Id, so this estimate reads
high in strong inversion. The same law gives the pair's cubic, the
squaring pair's IM2 and d ln gm / d ln I at that IC, which the tables
list as "EKV at IC".

7.1 The Core's Part
-------------------

The core's IM3 at the output is split into the pair's, read at the held
drains and referred to the output by the core's own gain, and the rest.
The linear pMOS sources change the core's gain by under 1 %. The table
gives the parts in uV at 40 mV per tone.

.. list-table::
   :header-rows: 1

   * - Corner, part
     - Lower, in phase
     - Lower, quadrature
     - Upper, in phase
     - Upper, quadrature
   * - tt, core alone
     - -269.62
     - 1.05
     - -266.06
     - 6.34
   * - tt, core alone, pMOS sources linear
     - -237.65
     - -1.66
     - -235.54
     - 1.11
   * - tt, pair alone, drains held
     - -280.71
     - 0.69
     - -280.89
     - 1.48
   * - tt, rest (core less pair)
     - 11.09
     - 0.37
     - 14.83
     - 4.85
   * - tt, pMOS sources (core less linear)
     - -31.97
     - 2.71
     - -30.53
     - 5.22
   * - tt, cascodes and RL (linear less pair)
     - 43.06
     - -2.34
     - 45.35
     - -0.37
   * - ss, core alone
     - -467.38
     - -4.32
     - -460.25
     - -2.41
   * - ss, core alone, pMOS sources linear
     - -467.98
     - -3.43
     - -462.66
     - -2.74
   * - ss, pair alone, drains held
     - -546.37
     - 2.71
     - -546.68
     - 4.52
   * - ss, rest (core less pair)
     - 79.00
     - -7.04
     - 86.43
     - -6.93
   * - ss, pMOS sources (core less linear)
     - 0.60
     - -0.89
     - 2.41
     - 0.33
   * - ss, cascodes and RL (linear less pair)
     - 78.39
     - -6.15
     - 84.02
     - -7.26
   * - ff, core alone
     - -586.92
     - 35.06
     - -578.52
     - 61.84
   * - ff, core alone, pMOS sources linear
     - -201.18
     - 2.94
     - -199.87
     - 2.65
   * - ff, pair alone, drains held
     - -224.03
     - 0.44
     - -224.06
     - 0.69
   * - ff, rest (core less pair)
     - -362.89
     - 34.62
     - -354.46
     - 61.14
   * - ff, pMOS sources (core less linear)
     - -385.74
     - 32.12
     - -378.65
     - 59.19
   * - ff, cascodes and RL (linear less pair)
     - 22.85
     - 2.50
     - 24.19
     - 1.95

The same parts at 10 mV per tone follow.

.. list-table::
   :header-rows: 1

   * - Corner, part
     - Lower, in phase
     - Lower, quadrature
     - Upper, in phase
     - Upper, quadrature
   * - tt, core alone
     - -4.15
     - 0.01
     - -4.09
     - 0.09
   * - tt, core alone, pMOS sources linear
     - -3.69
     - -0.03
     - -3.66
     - 0.02
   * - tt, pair alone, drains held
     - -4.38
     - 0.02
     - -4.38
     - 0.02
   * - tt, rest (core less pair)
     - 0.23
     - -0.01
     - 0.29
     - 0.07
   * - tt, pMOS sources (core less linear)
     - -0.46
     - 0.04
     - -0.44
     - 0.08
   * - tt, cascodes and RL (linear less pair)
     - 0.69
     - -0.04
     - 0.73
     - -0.01
   * - ss, core alone
     - -7.31
     - -0.07
     - -7.19
     - -0.04
   * - ss, core alone, pMOS sources linear
     - -7.32
     - -0.06
     - -7.23
     - -0.04
   * - ss, pair alone, drains held
     - -8.58
     - 0.06
     - -8.58
     - 0.07
   * - ss, rest (core less pair)
     - 1.27
     - -0.13
     - 1.39
     - -0.11
   * - ss, pMOS sources (core less linear)
     - 0.01
     - -0.02
     - 0.04
     - 0.00
   * - ss, cascodes and RL (linear less pair)
     - 1.26
     - -0.11
     - 1.35
     - -0.11
   * - ff, core alone
     - -7.77
     - 0.46
     - -7.66
     - 0.73
   * - ff, core alone, pMOS sources linear
     - -3.09
     - 0.04
     - -3.07
     - 0.04
   * - ff, pair alone, drains held
     - -3.56
     - 0.01
     - -3.56
     - 0.01
   * - ff, rest (core less pair)
     - -4.21
     - 0.45
     - -4.10
     - 0.72
   * - ff, pMOS sources (core less linear)
     - -4.67
     - 0.42
     - -4.59
     - 0.69
   * - ff, cascodes and RL (linear less pair)
     - 0.47
     - 0.04
     - 0.48
     - 0.03

The pair alone makes the core's cubic at tt and ss, where the cascodes and
RL give back about 15 % of it. At ff the pMOS sources add -382 uV in phase, two
thirds of the core's part, and most of its 35 to 62 uV of quadrature,
because they reach triode at the swing peak. With them made linear, the
core's part at ff is -200 uV, under tt's. The pair's part moves from
-281 uV at tt to -547 uV at ss and -224 uV at ff. At 10 mV the pair's and
the cascodes' parts follow the cube within 2 %, while the pMOS sources'
part at ff is 0.77 of its 40 mV figure scaled by the cube, because triode
at the swing peak grows faster than the cube.

7.2 The Pair's Cubic
--------------------

The table gives the pair's operating point, and d ln gm / d ln I from the
two operating points 5 % apart in tail current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (mA)
     - gm/Id (1/V)
     - n
     - IC
     - Vgs - Vth (mV)
     - 2 Id / gm (mV)
     - d ln gm / d ln I
     - EKV at IC
   * - tt
     - 1.919
     - 17.03
     - 1.140
     - 2.51
     - 36
     - 117
     - 0.792
     - 0.705
   * - ss
     - 1.134
     - 21.99
     - 1.152
     - 2.39
     - 3
     - 91
     - 0.822
     - 0.709
   * - ff
     - 2.869
     - 12.76
     - 1.126
     - 3.71
     - 77
     - 157
     - 0.744
     - 0.664

The gm exponent is 0.74 to 0.82, 0.08 to 0.11 above the EKV value at the
estimated IC. BSIM4's threshold puts Vgs - Vth at only 3 to 77 mV, so the
strong-inversion formula with Vov = Vgs - Vth does not apply to these
devices, and the table below uses Vov = 2 Id / gm instead. The relative
cubic a3 / a1 is 4/3 of the in-phase IM3 of the held current over its tone
and the square of the gate tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Measured, 40 mV
     - Measured, 10 mV
     - -(gm/Id)^2 / 32
     - Measured / square law
     - EKV at IC
     - Measured / EKV
   * - tt
     - -16.65
     - -16.70
     - -9.06
     - 1.84
     - -15.73
     - 1.06
   * - ss
     - -29.26
     - -29.46
     - -15.11
     - 1.94
     - -26.47
     - 1.11
   * - ff
     - -8.31
     - -8.33
     - -5.08
     - 1.63
     - -8.19
     - 1.01

The pair's cubic is 1.63 to 1.94 times the square law in gm/Id form, as
section 9.1 of the Echela VGA Architecture expects for moderate inversion, and
within 1 to 11 % of EKV at the estimated IC. The constant-gm reference
holds the IC at 2.4 to 2.5 at tt and ss, so the cubic at ss follows
(gm/Id)^2, which rises with 1/UT at -40 C: 1.76 times tt's cubic against
1.67 times tt's (gm/Id)^2.

7.3 The Squaring Pair's IM2
---------------------------

Under the core's differential drive the difference tone at sq is the
squaring pair's own. R1 loads it with the share
G R1 / (1 + G R1), G the sum of gm, gmbs and gds of M12 and M13, and
R1 = V(sq) over their current. The table gives the difference tone over
the product of the two gate tones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Id per device (uA)
     - gm/Id (1/V)
     - IC
     - R1 share
     - Core alone, 40 mV
     - Core alone, 10 mV
     - (gm/Id) / 8
     - Measured / law with share
     - EKV at IC
     - Measured / EKV with share
   * - tt
     - 127.2
     - 21.63
     - 1.04
     - 0.913
     - 1.949
     - 1.960
     - 2.704
     - 0.79
     - 1.902
     - 1.12
   * - ss
     - 111.2
     - 26.25
     - 1.28
     - 0.926
     - 2.284
     - 2.302
     - 3.281
     - 0.75
     - 2.223
     - 1.11
   * - ff
     - 151.1
     - 18.39
     - 1.07
     - 0.903
     - 1.695
     - 1.707
     - 2.299
     - 0.82
     - 1.644
     - 1.14

The measured figure is 0.75 to 0.82 of the law with its current held,
(gm/Id)_sq / 8 times R1's share. The squaring pair runs at IC 1.0 to 1.3, in moderate
inversion, and the source-referred law carries 1/n from the body effect,
so the weak-inversion form does not hold here. EKV at the estimated IC,
(F''/F') / (8 n^2 UT) times R1's share, reads 11 to 14 % under the
measured figure. As a second check the
difference tone scales as the square of the tone level: the ratio at
10 mV is within 0.8 % of that at 40 mV at every corner, and the sq
spectrum at ff holds f1 + f2 at the level of the difference tone and 2 f1
at half of it, as a pure square gives.

In the chain, sq also follows the common mode of g_p and g_n at the
difference tone, which comes from the attenuator through Cc. The table
gives both over the tone product, and the core's own term plus the
follower's gain times the common mode, over the chain's figure.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - Without Cinj
     - With Cinj
     - Gate common mode
     - Follower gain
     - Core alone and common mode / chain
   * - tt, 40 mV
     - 4.853
     - 4.806
     - 3.667
     - 0.791
     - 0.999
   * - tt, 10 mV
     - 4.903
     - 4.856
     - 3.721
     - 0.791
     - 1.000
   * - ss, 40 mV
     - 4.856
     - 4.815
     - 3.236
     - 0.794
     - 0.999
   * - ss, 10 mV
     - 4.909
     - 4.865
     - 3.286
     - 0.794
     - 1.000
   * - ff, 40 mV
     - 2.737
     - 2.707
     - 1.315
     - 0.794
     - 1.001
   * - ff, 10 mV
     - 2.747
     - 2.717
     - 1.310
     - 0.794
     - 1.000

The two terms add up to the chain's figure within 0.1 %. The gates'
common mode makes 60 % of the difference tone at sq at tt, 53 % at ss
and 38 % at ff, so the injection today is driven mostly by the
attenuator's even order and not by the squaring pair.

7.4 The Tail's Response
-----------------------

The tail's response is d(I_tail)/I_tail per volt at vtail, from the
2 mV steps at DC and from M3a's current at the difference tone in the
two-tone runs (with Cinj less without), against (gm/Id)_3 of M3a.

.. list-table::
   :header-rows: 1

   * - Corner
     - (gm/Id)_3 (1/V)
     - IC
     - DC step (1/V)
     - 10 MHz, 40 mV (1/V)
     - Phase (deg)
   * - tt
     - 15.63
     - 2.90
     - 14.42
     - 14.35
     - -0.1
   * - ss
     - 19.88
     - 2.89
     - 18.78
     - 18.72
     - -0.2
   * - ff
     - 12.80
     - 3.22
     - 11.14
     - 11.03
     - -0.4

The DC step and the difference tone agree within 1 % and are 0.87 to 0.95
times (gm/Id)_3, because the tail node moves with the pair's current. The
law holds within 13 %.

7.5 Injection per Unit of Coupling
----------------------------------

The coupling c is vtail over sq at the difference tone with Cinj less the
same without. J is the in-phase IM3 at the output with Cinj less without.
"J from the laws" is Vout (d ln gm / d ln I) (gm/Id)_3 c V(sq) / 2, with
Vout the output tone and V(sq) the difference tone at sq. "J from the tail
current" takes the measured tail current at the difference tone in place
of (gm/Id)_3 c V(sq).

.. list-table::
   :header-rows: 1

   * - Corner, level
     - c
     - vtail / sq with Cinj
     - J (uV)
     - J from the laws (uV)
     - J from the tail current (uV)
     - J / c (uV)
   * - tt, 40 mV
     - 0.1559
     - 0.1674
     - 97.10
     - 104.55
     - 95.95
     - 622.8
   * - ss, 40 mV
     - 0.1583
     - 0.1692
     - 176.35
     - 155.65
     - 146.52
     - 1114.1
   * - ff, 40 mV
     - 0.1539
     - 0.1611
     - 47.97
     - 71.47
     - 61.53
     - 311.6
   * - tt, 10 mV
     - 0.1559
     - 0.1675
     - 1.55
     - 1.64
     - 1.51
     - 10.0
   * - ss, 10 mV
     - 0.1583
     - 0.1693
     - 2.79
     - 2.45
     - 2.30
     - 17.6
   * - ff, 10 mV
     - 0.1540
     - 0.1612
     - 0.70
     - 1.14
     - 0.98
     - 4.5

The laws give J within 8 % at tt. At ss they give 12 % less than the
measured J, and at ff 49 % more, of which the tail's response accounts
for 16 % and the step from the tail current to the output the rest. So
the pair's DC gm exponent does not carry the tail's modulation to the
output at ss and ff, where the cascodes and load respond to it as well.
J per unit of c is 623, 1114 and 312 uV at tt, ss and ff at 40 mV,
against a c of 0.154 to 0.158 that holds within 3 % over the corners.

The table gives the c that would cancel the core's part, with the native
cubic taken as the core's (the attenuator's part cut to nothing), with the
attenuator's part at a third of the core's of either sign, and with the
pMOS sources made linear.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - Core alone (uV)
     - c for the core
     - c, attenuator at a third
     - c for the core, pMOS sources linear
   * - tt, 40 mV
     - -267.84
     - 0.430
     - 0.287 to 0.573
     - 0.380
   * - ss, 40 mV
     - -463.82
     - 0.416
     - 0.278 to 0.555
     - 0.418
   * - ff, 40 mV
     - -582.72
     - 1.870
     - 1.247 to 2.493
     - 0.643
   * - tt, 10 mV
     - -4.12
     - 0.414
     - 0.276 to 0.552
     - 0.369
   * - ss, 10 mV
     - -7.25
     - 0.411
     - 0.274 to 0.548
     - 0.412
   * - ff, 10 mV
     - -7.71
     - 1.696
     - 1.131 to 2.261
     - 0.678

With today's squaring pair and tail, the core's part needs c of 0.42 to
0.43 at tt and ss, 2.6 to 2.8 times today's, and 1.9 at ff, beyond the divider's
maximum of about 0.9. With the pMOS sources kept out of triode the fast
corner needs 0.64, against 0.38 and 0.42 at tt and ss, so a fixed c leaves
a spread of 1.7 in the injection over the core's part. That spread follows
from J per unit of c, which falls 3.6 times from ss to ff while the pair's
part at the output falls 2.4 times.

8 Design by Construction
========================

8.1 Changes
-----------

The laws of section 7 showed three things on the tracking design. At tt
and ss the pair made the core's cubic, but at ff two thirds of it came from
the pMOS sources in triode. The squaring pair's own IM2 followed the pair
within 6 % over the corners, while 38 to 60 % of the difference tone at sq
was the gates' common mode, the attenuator's even-order product, which
does not follow the pair. And the attenuator's part, of the opposite sign
to the core's at tt, made the native cubic a small difference. The design
changed as follows, in the order of the Echela VGA Architecture, section
9.1, and the failure notes F29 to F32 give each step's figures.

- DC plan: the output common-mode reference follows the tail with a cap
  from iref, the cascodes are 80/0.25 um, the pMOS sources 70/0.5 um and
  RL 3.35 um (the Echela VGA headroom record, section 3).
- Squaring pair and tail: M12 and M13 at 100/0.15 um, their current from
  MSQ, an eighth of the tail from the replica vtrep, and R1 raised to
  about 15 kohm so that it no longer sets that current.
- Divider: four 30 um Cinj units and a 16 um Cdiv1, for a coupling of
  about 0.8, and Rbt at 50 kohm for the wake-up (F32).
- Attenuator: followers of 25/0.15 um and MSM of 360/0.5 um, which cut the
  attenuator's part and its common-mode IM2.

8.2 Tracking
------------

``make budget`` was run on the final design (schematic, at tt, ss and ff,
the bench of section 6). The table gives the in-phase IM3 at 40 mV per
tone in uV at the output, the mean of the two sidebands.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - Chain without Cinj (native)
     - -271.5
     - -691.4
     - -277.9
   * - Attenuator referred to the output
     - -49.1
     - -242.4
     - -127.2
   * - Core alone
     - -236.5
     - -475.2
     - -157.2
   * - Injection J
     - 275.7
     - 546.8
     - 163.4
   * - Coupling
     - 0.785
     - 0.798
     - 0.776
   * - J over the core's part, per unit of coupling
     - 1.48
     - 1.44
     - 1.34
   * - Attenuator's part over the core's
     - 0.21
     - 0.51
     - 0.81
   * - Injection over native
     - 1.02
     - 0.79
     - 0.59

At 10 mV per tone the injection over native is 1.03, 0.79 and 0.60. The
injection now follows the core's cubic: per unit of coupling it is 1.48,
1.44 and 1.34 times the core's part, where on the tracking design it fell
by 1.5 times from ss to ff (section 7.5). The attenuator's part is now of the
core's sign at every corner, so the native cubic is a sum, not a small
difference, but it is 0.51 and 0.81 of the core's at ss and ff against the
third aimed at, so the tracking table holds within 0.8 to 1.25 at tt alone
(0.79 at ss, 0.59 at ff). Narrower followers make the attenuator more
compressive at ss and ff and less expansive at tt, and the 25 um kept
favour the typical corner, which the specification sets (F31).

8.3 Cancellation
----------------

With the core extracted, ``signoff sim signoff/vga.toml iip3 --corner
tt,ss,ff --samples 0`` gives the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 with Cinj (mV)
     - IIP3 without (mV)
     - Cancellation at 40 mV (dB)
     - Cancellation at 10 mV (dB)
   * - tt
     - 2802
     - 943
     - 9.45
     - 9.60
   * - ss
     - 1079
     - 569
     - 5.55
     - 5.44
   * - ff
     - 1395
     - 940
     - 3.43
     - 3.51

The tracking design gave 7.80, 3.97 and 0.30 dB at 40 mV. The injection
raises the IIP3 at every corner and level, and at every corner crossing
(the Echela VGA corner crossings record, section 3).

8.4 Mismatch
------------

``make mismatch`` runs the iip3 bench on the ten fixed-seed mismatch
samples at tt with the core extracted, and compares each sample with its
own draws with Cinj's vtail plates moved to vss (``signoff sim
doc/mismatch/mismatch.toml pairs --corner tt -j 4``). Every sample keeps
the injection's gain: the cancellation is 6.81 to 9.67 dB at 40 mV per tone
and 6.45 to 9.61 dB at 10 mV (standard deviation 1.1 dB), against -4.33 to
6.65 dB and -10.09 to 4.91 dB on the tracking design (design failure note
F28). The IIP3 with Cinj spreads from 1770 to 2956 mV, and without it from
807 to 1159 mV. The native cubic is now the sum of the core's part and an
attenuator's part of the same sign, so a draw moves it by a small share
of itself.

9 Open Items
============

The following are open.

- The cancellation at ss and ff is 5.55 and 3.43 dB with the core
  extracted against the 6 dB that the project's row cancellation_corners
  asks, and the 10 dB stretch row is missed at ss and ff. The injection
  follows the core's cubic within 10 %, and the spread left is the
  attenuator's part (section 8.2).
- The attenuator's part is 0.51 and 0.81 of the core's at ss and ff
  against a third. The followers' width trades the typical corner against
  the other two (design failure note F31). A gain law from the control
  leaf, which will change how the shunt is driven, comes next and will
  move it.
- The symmetry bench uses an ideal 0.4 mA sink for the split shunt, while
  MSM now carries about 2 mA near the 12 dB point.
