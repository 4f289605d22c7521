.. ---------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============================
Echela VGA design failure notes
===============================

Each note gives what failed, the run that showed it, its cause and the fix
or its status. Runs are named as the command and corner that made them.
Notes F1 to F9 come from the schematic netlists, before the core was drawn.
From F10 on, ``signoff sim signoff/vga.toml`` runs the drawn core extracted
unless ``--schematic`` is named.

1 Macro and leaves
==================

F1 Gate common mode stepped when the fast switches opened
---------------------------------------------------------

The wake bench at tt (``signoff sim signoff/vga.toml wake --corner tt``) gave
533 ns against 500 ns. The gain sat 0.5 to 0.8 dB low for several hundred
nanoseconds after fast fell. The pMOS switches across Rb (100/0.15 each) put
their channel charge and gate feedthrough onto g_p and g_n when they opened,
which lifted the gate common mode by about 20 mV. The M1 pair has only about
0.06 V of Vds over Vdsat at tt, so its gm fell, and the error relaxed with
Rb times Cc (0.4 us). Half-size pMOS dummies with source and drain on g,
driven by fast, were added to vga_cc. The same run then gave 385 ns.

F2 Tail gate left high at the slow corner after the fast phase
--------------------------------------------------------------

The wake bench at ss (``signoff run signoff/vga.toml``) gave 987 ns. When the
gates charge at wake, sq rises by about 0.6 V and Cinj carries most of that
onto vtail. The single 10/0.15 nMOS switch across Rbt has only about 0.1 V of
overdrive at 1.62 V and -40 C with vtail near 0.9 V, so vtail was still
124 mV above its final level when fast fell. The tail then ran far above its
design current and the output common mode collapsed to 0.2 V until vtail
relaxed through Rbt. Msw was made 100/0.15 (about 2 kohm at ss), a
half-size dummy on fast_b was added to cancel its charge, and Rbt was cut
from 200 to 50 kohm so that the larger Cinj of F4 keeps a 0.4 MHz corner and
a 0.4 us recovery. The same bench then gave 329 ns at ss, 238 ns at tt and
238 ns at ff (``signoff sim signoff/vga.toml wake --corner ss``, and tt, ff),
with the per-period Fourier reading that F10 replaced.

F3 Maximum gain short at the fast corner
----------------------------------------

``signoff run signoff/vga.toml`` gave gain_max of 13.5 dB at ff against 15 dB,
with 16.4 dB at tt. The fix came with the linearity work of F4: M1 and M2
at 200/0.15 give more gm at the same current, and the wider followers lose
less. RL was then raised from 0.9 to 1.07 kohm. The ac bench gives 15.19 dB
at ff (``signoff sim signoff/vga.toml ac --corner ff``), which is met with
little margin.

F4 Injection had almost no effect on the amplifier's IM3
--------------------------------------------------------

The iip3 bench at tt gave cancel_db of 0.003 dB with the first cut and
0.13 dB after the tail was made short and wide. Diagnostic runs at the 12 dB
vcont showed two causes. The attenuator's triode shunt sits near threshold at
the 12 dB point and sets most of the IM3 (its own IIP3 is about 742 mV
referred to the input). The M1 pair at 20 uA/um and L = 0.15 um is close to
velocity saturation, so its gm hardly follows the tail current: 5 % more tail
current raised the 10 MHz gain by 0.9 %. An ideal injection of
100 mA/V^2 into the tail node moved the output IM3 by only 50 uV of 824 uV.
The attempts below were each run with
``signoff sim signoff/vga.toml iip3 --corner tt --samples 0`` after
``make sheets netlist``, or with a diagnostic deck that repeats that bench's
vcont search and two-tone run on an edited copy of its netlist. Each row
includes the changes above it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - iip3_mv
     - iip3_noinj_mv
     - cancel_db
   * - 1
     - first cut (M1 50/0.15, M3 2 x 100/0.5, M12 96/0.15, R1 3 kohm, Cinj 2 pF)
     - 535
     - 535
     - 0.003
   * - 2
     - M3 2 x 200/0.15, so its gm per gate capacitance is higher
     - 550
     - 542
     - 0.13
   * - 3
     - M1 and M2 200/0.15 at 5 uA/um (moderate inversion), vbg replica to match
     - 768
     - 628
     - 1.75
   * - 4
     - Cinj 45 x 45 um, RL 0.9 kohm
     - 771
     - 591
     - 2.31
   * - 5
     - followers 100/0.15 (5 uA/um), Cinj 60 x 60 um, R1 6 kohm
     - 1177
     - 606
     - 5.76
   * - 6
     - shunt 300/0.15, R1 1.5 kohm, M12 and M13 144/0.15, RL 1.07 kohm
     - 1667
     - 732
     - 7.15
   * - 7
     - Msw 100/0.15 and Rbt 50 kohm (from F2)
     - 1734
     - 717
     - 7.68

The wider followers matter most. At 5 uA/um they put about 0.5 mV of IM2 on
the gate common mode. Without Cinj the tail follows the gates and that IM2
does nothing, while with Cinj the squaring pair and M3 hold the tail still,
so the gate IM2 appears across Vgs of M1 and M2 as expansion. The residual
at tt is mostly in quadrature: the attenuator's IM3 leads by 14 to 19
degrees and the injection lags about 10 degrees at 200 to 220 MHz.

The cancellation does not track the corners. The same sizing gives -4.4 dB
at ss (overcancelled) and 1.9 dB at ff (cancellation_all in
``signoff run signoff/vga.toml``), because the IM3 to be cancelled
changes by a factor of 5.6 from ss to ff while the injection changes far
less. The specification asks for 6 dB at tt only, and the 10 dB stretch at
every corner is not met. A wider pair (400/0.15), a wider tail, more tail
current, a lower RL (0.75 kohm), more follower current and followers wider
than 100 um did not help.

F8 Series switch in the reference path could not close at ss
------------------------------------------------------------

The first vga_bias had an nMOS switch in series with the iref pin, gated by
pwr_en. At 1.62 V and -40 C with its source near 0.8 V it was in weak
inversion, and the pin rose to 1.08 V, outside the 0.5 to 0.9 V that the
reference needs (block bench at ss, ``signoff sim signoff/vga.toml bias
--corner ss``). The pin now enters a cascoded nMOS diode whose cascode gate
(vcn) and mirror gate (vbn) are both clamped to vss in power-down, so the
path opens without a series switch. The pwr_en switch sits only in the diode
connection, where it carries no DC current.

F9 Output common-mode reference does not hold vdd less 0.6 V
------------------------------------------------------------

vocm comes from a fixed replica current through a scaled copy of RL, so it
fixes the current in RL rather than the 0.6 V across it. The bias block
bench gives vocm 50 mV low at ss and 65 mV high at ff, and the CMFB adds
19 mV of systematic offset at ss (``signoff sim signoff/vga.toml bias
--corner ss`` and the block bench of the CMFB, since replaced by the cmfb
bench). No row fails on it today: the output common
mode at ss is 0.96 V and the rows at ss are met. This is open, and a replica
current that scales inversely with the resistor would remove it.

F10 Wake-up missed once its gain was fitted honestly
----------------------------------------------------

With the tone, an offset and a slope fitted per period, the wake bench at
ss gave 575 ns against 500 ns, ready came 114 ns before the gain settled,
and the first period after fast opened was 0.89 dB high
(``signoff sim signoff/vga.toml wake --corner ss --schematic``). Two causes
added up. The gates charged late in the fast phase, so sq rose and Cinj
lifted vtail by about 0.2 V just as the fast buffers stopped, and vtail was
still 19 mV high 1 ns before fast opened. The vga_cc dummies were driven by
fast, which falls 1 to 3 ns before fast_b rises, so they turned on while the
switches were still closed and the switches' charge then landed on g
uncancelled. The fast phase was lengthened from 8 to 10 clock cycles, the
dummies are now driven from fast_b through a local inverter, they were sized
to the share of charge that lands on g (about 0.65 of the switch), and Mswd
became 60/0.15. The same bench then gave 293 ns at tt, ss and ff, and
N_READY became 17.

F11 A dummy on g cost gain at the fast corner
---------------------------------------------

With 100/0.15 switches and 65/0.15 dummies, gain_max at ff fell from 15.19
to 15.09 dB (``signoff sim signoff/vga.toml ac --corner ff --schematic``),
because a dummy that is on puts its channel capacitance on g, where it
divides with Cc. The switches are now 70/0.15 with 45.5/0.15 dummies, which
gave 15.26 dB.

F12 Gate tracks of the first core layout took the maximum gain under 15 dB
--------------------------------------------------------------------------

On the first drawn core, gain_max at ff came out at 14.93 dB on the
extracted netlist against 15.19 dB on the schematic
(``signoff sim signoff/vga.toml ac --corner ff``). The g_p and g_n tracks ran
side by side 0.2 um apart and every unit's metal1 strap reached under both,
so Magic found 31 fF between them, which counts double for a differential
signal and divides Cc down by about 0.26 dB. Each gate net now keeps one
track on its own side of the row, with a metal3 jumper joining each unit's
straps, and the two nets share 2.6 fF. The same run then gave 15.17 dB.

F13 A wider CMFB input pair alone lost phase margin
---------------------------------------------------

To lift the OTA tail's 0.02 V over Vdsat at ss, the input pair was first
widened from 4/0.15 to 16/0.15 with the tail unchanged. The tail gained only
0.06 V, and the phase margin fell to 57 degrees at tt and 52 at ss
(``signoff sim signoff/vga.toml cmfb --corner ss --schematic``), because the
extra gm raised the unity-gain frequency to 101 MHz. Halving the tail
current (4/0.5) lowers both Vgs and the tail's own current, so with the
16/0.15 pair and the 0.3 pF compensation kept the tail has 0.11 V and the
margin is 67, 63 and 70 degrees at tt, ss and ff.

F14 The split shunt with the first injection over-cancelled
-----------------------------------------------------------

Splitting the shunt into two 600/0.15 halves with a DC sink made the chain
cubic, but its own cubic fell about three times, so the unchanged injection
was 3.8 times too strong: cancel_db was -4.47 dB at tt and -7.23 dB at ss
(``signoff sim signoff/vga.toml iip3 --corner tt --samples 0 --schematic``).
The injection now reaches M3 through a capacitive divider (Cinj1 and Cinj2
against Cdiv1 to Cdiv3), which gave 6.38 dB at tt. A 120/0.5 sink lowered
the followers' impedance at vcont = vdd and left gain_min at ss at
-5.17 dB; an 80/0.5 sink gives -5.79 dB. Raising RL for gain margin capped
the tt cancellation at 3.9 dB whatever the injection, because it grew the
quadrature part of IM3, and 800 um halves nulled the ss in-phase cubic so
that any injection hurt (-1.81 dB). Neither was kept. The linearity record
holds the runs.

F15 The injection does not follow the corners
---------------------------------------------

The chain's own in-phase cubic at 12 dB is about 0.7 times the tt value at
ss and 3 times at ff, while the injection is 1.2 and 0.8 times. No single
divider then suits every corner: with Cinj2 at 20 x 20 um the extracted
core gave cancel_db of 6.47 dB at tt, -0.09 dB at ss and 1.18 dB at ff
(``signoff sim signoff/vga.toml iip3 --corner CORNER --samples 0``), so the
own row cancel_never_hurts missed at ss, and below 40 mV per tone the ss
figure was -1.2 to -1.5 dB on the schematic. Cinj2 at 16 x 16 um gives
6.41, 0.21 and 1.08 dB, which meets that row at 40 mV with 0.21 dB to
spare. On the schematic alone the tt figure is 5.85 dB, because the core's
schematic no longer carries the tail node's wiring. The tracking is open. A squaring
pair in moderate inversion, or an injection that scales with the shunt's
overdrive, are the candidates, and neither has been run.

F16 Fast buffers stopped too early with the passives low at ss
--------------------------------------------------------------

At the crossing of ss transistors with low passives, the wake bench gave
1685 ns, with the gates 596 mV low when fast opened
(``signoff sim doc/crossings/crossings.toml wake --corner ss_low_passives``).
The fast buffers on vbg and vtail_dc run while fast_early is high, and
fast_early ends after the RDLY CDLY delay, which falls with the passives.
The buffer's own gate bias takes about 20 ns to come up after pwr_en, so
only 14 ns of buffer drive were left, against 36 ns with the passives high,
and at wake Cc has pushed g below ground, where the pMOS switches barely
conduct. CDLY was raised from 22 x 22 to 30 x 30 um, which makes fast_early
66 ns long there and 108 ns at ss. The wake bench then gave 293 to 294 ns
at tt, ss, ff and the three crossings.

F18 More cascode bias for gain at low supply broke the cancellation
-------------------------------------------------------------------

The crossing of ff transistors with a 1.62 V supply gives 14.17 dB of
maximum gain (corner crossings record), because vcas falls with the supply
and M1 keeps only 0.07 V over Vdsat. As a first attempt RCSX in vga_bias
was lengthened from 85.64 to 120 um, which raised vcas by 0.15 V. The
maximum gain rose to 14.74 dB at that crossing and 15.80 dB at ff, and
gain_min at ss moved from -5.88 to -5.43 dB, but the cancellation fell to
-1.10 dB at tt and -1.71 dB at ss
(``signoff sim signoff/vga.toml iip3 --corner tt --samples 0 --schematic``,
and ss), since the pair's own cubic depends on how close M1 sits to triode
and the injection is tuned against it.

Two more attempts kept the longer RCSX and retuned the injection on the new
cubic, with the same iip3 runs at tt, ss and ff on the schematic. With Cinj1
at 21 x 21 um and no Cinj2 the cancellation was 2.70, 0.31 and 0.62 dB, and
with Cinj1 at 25 x 25 um it was 1.94, -0.12 and 0.85 dB, so the tt optimum
lies under the specification's 6 dB whatever the injection, with the upper
IM3 sideband about twice the lower. None of the three was kept, and the
miss at the crossing is open.

F22 Held shunt gates made the slow corner's cubic expansive
-----------------------------------------------------------

The shunt gates were driven only by the bench's 1 kohm, so mid's
second-order signal reached them through their capacitance and turned the
IM3's phase (upper sideband at ss, without Cinj, -119 - 131j uV on the
schematic, ``make budget``). A first attempt held them with 100 pF on vcont
alone. The quadrature went (the same sideband became +107 + 10j uV), but
at ss the native cubic was then expansive, of the injection's own sign,
and the injection lowered the IIP3 by 4.45 dB at ss while it raised it by
1.90 dB at tt. These were diagnostic runs of the iip3 bench's own deck
(``echela.iip3.deck``) on edited copies of the schematic netlists, outside
the repository. The capacitor is kept (MCD in vga_att), and the gain
stage was changed next, because the attenuator's part of the cubic follows
the attenuation that the 12 dB point needs, 8.1 dB at tt against 10.5 dB
at ss and 4.4 dB at ff.

F23 Tail current bought gain at ss but not at ff
------------------------------------------------

As the second attempt at holding the maximum gain, the tail reference was
scaled per corner in the same diagnostic runs (gates held, Cinj1 at 24 um).
At ss, half the reference current gave a tail of 1.22 mA, a maximum gain of
18.81 dB against tt's 18.90 dB, a native cubic of -165 uV and a
cancellation of 12.3 dB at 40 mV and 5.7 dB at 10 mV per tone. At ff, 1.3
and 1.6 times the current raised the maximum gain only from 15.26 to 16.00
and 16.45 dB, while the IIP3 without Cinj fell from 653 to 577 and 443 mV,
because the pMOS sources run out of headroom under the 12 dB swing (0.18 V
left over Vdsat at 1.3 times). The slow corner's half was kept as the aim
of the new reference, and the fast corner's gain was left to other work.

F24 Replicas that followed the tail lost the gain at ff
-------------------------------------------------------

The third attempt fed the vbg replica and the fast buffers from the same
scaled reference as the tail, so that the gate bias followed the tail
current. At ss the tail came to 1.21 mA but the native cubic was only
-85 uV, so the injection still lowered the IIP3 (-0.55 dB), and at 1.47
times the current at ff vbg rose far enough to push M1 into triode: the
maximum gain fell to 10.3 dB and the iip3 search found no 12 dB point. Not
kept. The design keeps a constant-gm reference (MNBMA, MNBMB, RBM and the
MPBM mirror in vga_bias) on the tail mirror MPTD alone, with the pMOS
sources widened to 120/0.5 um for the fast corner's larger current and
Cinj cut to one 24 x 24 um unit. With the core extracted the maximum gain
is 18.70, 18.16 and 16.57 dB at tt, ss and ff (``signoff sim
signoff/vga.toml ac --corner tt,ss,ff``), and the cancellation 7.80, 3.97
and 0.30 dB (``signoff sim signoff/vga.toml iip3 --corner tt,ss,ff --samples
0``). The fast corner's gain and cancellation stay open.

F25 The new reference started too slowly at wake-up at ss
---------------------------------------------------------

With only its 1 uA start current from vbp, the constant-gm reference had
not come up when fast opened at ss: the tail gate was 12.5 mV low, and the
wake bench gave 859 ns with ready 458 ns early (``signoff sim
signoff/vga.toml wake --corner ss``). MNBMK lifts bm_a while fast_early is
high, as MNKICK does for vcn, and the same bench then gave 293.7 ns at ss
and 293.9 ns at tt.

F28 The cancellation at tt did not survive mismatch
---------------------------------------------------

``make mismatch`` compares each of the ten mismatch samples at tt with its
own draw, Cinj's vtail plate moved to vss. On the design of F24 the
cancellation at 40 mV per tone ranged from -4.33 to 6.65 dB, and the worse
of 40 and 10 mV from -10.09 to 4.91 dB, with five samples under 0 dB. The
IIP3 without Cinj spread from 1118 to 3010 mV against 1649 mV nominal, and
it rose with the sample's 12 dB vcont, so a sample with more gain has a
less compressive cubic. The native cubic is the difference of the core's
compressive part and the attenuator's expansive part, 2.7 and 1.7 times the
sum at tt, so a small shift of either moves it by a large fraction.

Two attempts moved the nominal design to a more compressive cubic. With
the tail reference cut to 90 % (MPTD 21.6 um) and Cinj1 at 27.3 um, the
extracted core gave 9.21, 3.55 and 0.49 dB at tt, ss and ff, and eight of
the ten samples kept the injection at 0 dB or more (worst -1.36 dB at
10 mV). But at ss the tail then ran at 1.05 mA, under what RL alone draws
at vocm, so the pMOS sources turned off, the CMFB lost its range (output
common mode 23 mV high, cmfb_pm failed) (``signoff sim signoff/vga.toml
cmfb --corner ss``). RL lengthened by 10 % gave the CMFB its range back
(29.8 dB of loop gain at ss), but the native cubic at tt fell to -77 uV,
and the cancellation at tt was 1.9 dB and -0.2 dB at 10 mV per tone
(``signoff sim signoff/vga.toml iip3 --corner tt --samples 0
--schematic``, with diagnostic netlist edits). Neither was kept. The
robustness over mismatch is open, and needs an attenuator whose own cubic
is small against the core's, or a pMOS share that does not vanish at ss.

F29 The tail's spread left the fast corner's cubic in the cascodes
------------------------------------------------------------------

As the first attempt at the cancellation by construction, the output
common-mode reference was made to follow the tail (MNOC mirrors the tail
reference into RREP, so RL carries about 0.7 of each side's current at
every corner), the cascodes went from 50/0.15 to 80/0.25 um for output
resistance, and the pMOS sources from 120/0.5 to 80/0.5 um. The maximum
gain came to 19.67, 18.69 and 18.34 dB at tt, ss and ff on the schematic
(``signoff sim signoff/vga.toml ac --corner tt,ss,ff --schematic``, on
edited netlists), inside the 2 dB window. The fast corner had lost about
3 dB to M1 and the 0.15 um cascodes, whose intrinsic gain there was 5.5 and
7. The IM3 budget (``echela.budget`` on the same netlists) then gave an
injection of 116, 194 and 47 uV against a native cubic of +38, -225 and
-222 uV at tt, ss and ff (40 mV per tone, in phase). At tt the attenuator's
part (+236 uV) cancelled the core's (-232 uV), and at ff the laws bench
(``echela.laws``) put 114 uV of the core's 272 uV in the cascodes and M1,
with the outputs at 0.93 V. Not kept as it was. The drop was capped next
(MNOCB, a series sink from vbn, holds it near 0.8 V at ff), vcas was
raised by 30 mV, and the fast corner's core part fell to 153 uV, all of it
the pair's.

F30 The squaring pair at the pair's density tracked ss and ff, not tt
---------------------------------------------------------------------

The second attempt gave the squaring pair a sink from the tail reference
(MSQ, an eighth of the tail, so M12 and M13 at 100/0.15 run at a quarter
of the pair's current density) with R1 raised to about 15 kohm, and a
coupling of 0.29 to 0.40 (one 30 um Cinj unit against two or one Cdiv
units). The injection per unit of coupling over the core's cubic came to
3.0, 2.4 and 2.4 at tt, ss and ff, so the injection followed the pair at
ss and ff within 2 %. At tt, however, the attenuator's expansive part was
0.85 of the core's, so the native cubic was about zero and the injection
could only hurt there. In the attenuator the narrow followers' compressive
cubic offsets the shunt's expansive one. Three times the shunt sink's
current cut the attenuator's part at tt by 21 %, a shunt of 400 um per
half by 36 % (with 50 um followers its minimum gain was -4.5 dB at ss and
a 1.4 V input, so not kept), and followers of 35 um instead of 100 um to 0.23 of the core's
(``echela.budget`` at tt on edited netlists).

F31 No follower width and coupling held 6 dB at every corner
------------------------------------------------------------

The third attempt scanned the followers' width with the coupling, on the
iip3 bench at tt, ss and ff on the schematic (``signoff sim
signoff/vga.toml iip3 --corner tt,ss,ff --schematic``, edited netlists).
The cancellation at 40 mV per tone was as follows.

.. list-table::
   :header-rows: 1

   * - Followers (um)
     - Coupling
     - tt (dB)
     - ss (dB)
     - ff (dB)
   * - 35
     - 0.57
     - 3.41
     - 6.92
     - 5.81
   * - 30
     - 0.78
     - 2.82
     - 9.51
     - 7.09
   * - 25
     - 0.78
     - 8.64
     - 7.28
     - 4.38

The attenuator's part changes sign between tt and the other two corners
(+0.09, -0.41 and -0.63 of the core's at 25 um), so the native cubic over
the core's is 1.03 at tt and 1.35 to 1.58 at ss and ff, while the injection
per unit of coupling over the core's cubic is 1.49, 1.45 and 1.31. From the
budget's complex parts no coupling between 0.5 and 0.85 gives 6 dB at all
three corners with any of the three widths. The 25 um followers were kept,
because they hold the typical corner's cancellation, which the
specification sets, with the most margin, and the attenuator's part is then
of the core's sign at every corner, so the native cubic is no longer a
small difference. The load was then trimmed for bandwidth at ss (RL
3.35 um, pMOS sources 70/0.5 um, maximum gain 0.4 dB lower) and the
coupling raised to 0.83. On that final design ``make budget`` gives the
attenuator's part as -0.21, -0.51 and -0.81 of the core's at tt, ss and
ff, and the injection over the native cubic as 1.02, 0.79 and 0.59. With
the core extracted the cancellation is 9.45, 5.55 and 3.43 dB
(``signoff sim signoff/vga.toml iip3 --corner tt,ss,ff --samples 0``).
cancellation_corners stays pending at ss and ff.

F32 The larger Cinj kicked the tail gate at wake-up
---------------------------------------------------

With four 30 um Cinj units (7.4 pF) the wake bench at ss gave 1195 ns
(``signoff sim signoff/vga.toml wake --corner ss --schematic``). The gates
reach their level late in the fast phase, sq follows them by 0.3 V, and
Cinj carries that step onto vtail and into vtail_dc's buffer. When fast
opened, vtail was 27 mV above its final value, and the squaring sink,
whose gate was then on vtail_dc, stepped sq again as vtail_dc left its
fast-phase level. A wider switch (300 um) alone gave 976 ns, and Rbt at
100 kohm with it 620 ns. The sink's gate now comes from its own replica
vtrep (MPTR, MNTRC and MNTR in vga_bias, with no fast buffer), Msw is 300
um with a 180 um dummy, and Rbt is 50 kohm, which puts the coupling corner
near 0.35 MHz. The same bench then gave 291 ns at ss and 296 ns at tt and
ff. The shorter Rbt turns the injection by a few degrees at the difference
tone and cost about 1 dB of cancellation at ss and 0.4 dB at ff.

F34 The narrower followers broke the wake-up at ss with low passives
--------------------------------------------------------------------

The corner crossings' wake bench at ss, 1.62 V, -40 C with low passives
gave 1243 ns, and its cc bench put the gates 363 mV low when fast opened
(``signoff sim doc/crossings/crossings.toml wake --corner ss_low_passives
--schematic``). The tracking design gave 293 ns there. The 25 um followers
put a_p lower, so each Cc needs more charge, while the fast buffers' pulse
from RDLY and CDLY shrinks with low passives. RDLY at 100, 120 and 140 um
gave 472, 292 and 294 ns there, but 120 um gave 475 ns at ff with high
passives and 140 um 486 ns at ss, because the longer pulse then overlaps
fast's opening. RDLY stays at 70 um and the case stands in the pending
list (crossing_wake). A pulse that does not follow the passives, such as a
count from the sequencer, is the likely fix.

F35 The CMFB lost its loop at ff, 1.62 V and -40 C
--------------------------------------------------

At that crossing, added with this design, the pMOS sources turned off,
the CMFB had no loop gain and the output common mode sat 17.7 mV over vocm
(``signoff sim doc/crossings/crossings.toml cmfb --corner
ff_low_supply_cold --schematic``). MNOC, a 0.15 um mirror at a far larger
Vds than its diode MNTR, gives more than its ratio of the tail when cold,
so RL takes all of each side's current. A cascode on MNOC or a longer
mirror was not run. The case stands in the pending list
(crossing_cmfb_cold).

2 Benches and tools
===================

F5 Block figures that disagreed with the whole amplifier
--------------------------------------------------------

The first block benches were run with plain ngspice. Sign-off's ngspice
start-up file sets ngbehavior=hsa for this kit, and under it the same
netlists gave up to 0.5 dB more gain and an attenuator IIP3 of 0.74 V
instead of 2 V. Every block bench now runs under ``signoff sim``, so it sees
the same models and start-up file as the amplifier benches.

F6 The sequencer counted twice as fast under d_cosim
----------------------------------------------------

In the first wake run, fast and ready came after half their counts. An
adc_bridge with different low and high thresholds passes through the unknown
state, and Icarus counts both 0 to x and x to 1 as a posedge. The bridge now
has one threshold at vdd/2. The first name in a d_cosim vector is its top
bit, which the wake deck and the wrapper now agree on.

F7 A parameter named pwr switched the bench supply off
------------------------------------------------------

A bench parameter called pwr evaluated to zero, because ngspice reads pwr as
its built-in power function, so every bench first ran with the macro in
power-down. The parameters are now called enable and fastlevel.

F17 Three sign-off simulations of one bench shared a folder
-----------------------------------------------------------

Three ``signoff sim signoff/vga.toml iip3`` runs started together for tt, ss
and ff, and two of them stopped at once because the first held
build/signoff/vga.sim.iip3. Runs of one bench side by side now each take
their own ``--out`` folder.

F19 The first model read its IIP3 6 dB high
-------------------------------------------

The first model bench at tt gave the model an IIP3 of 5046 mV at 12 dB
against 2524 mV for the transistors, and 6.3 dB off at the midway point.
The bench tabulates the IM3 parts relative to the gain, while the model
applied them as an absolute cubic, so its IM3 was low by the gain (about 4
at 12 dB). The model now applies the cubic inside the gain,
p g (vid - c vid^3), and the same table gave 2528 mV (0.01 dB) and
-0.17 dB at the midway point. A test feeds a known cubic through the
coefficient's equation.

F20 The sequencer testbench hung on a sequencer that never raised fast
----------------------------------------------------------------------

The first testbench waited for a falling edge of fast with no limit, so an
edited copy of the RTL that kept its count when en fell hung the run. The
wait now ends after N_FAST + 8 edges and counts a failure, and a 1 ms
watchdog ends the run without count lines, which makes the seq bench fail.

F21 A model table point missed its gain by 0.2 dB at the knee
-------------------------------------------------------------

At ff the points were first placed on a sweep refined only where a 0.1 V
step moved the gain by over 1 dB. Between 1.1 and 1.2 V the gain fell by
0.87 dB with a bend, and the point meant for 14.25 dB landed at 14.47 dB,
1.07 dB from the next one. The sweep is now refined wherever a step moves
the gain by over 0.5 dB, and the bench prints the widest step between the
points near 12 dB (table_fine_step_db).

F26 The flow bench hung in Yosys's ABC pass
-------------------------------------------

In a clean-clone CI run the flow bench hung in Yosys's ABC pass for 30
minutes. The synthesis log stopped at "Extracting gate netlist of module
vga_seq" while ABC's output.blif had been written, so seq_routed and
seq_slack gave no value. The hang was reproduced with the flow's synthesis
step alone: 7 of 7 runs hung with TERM unset and a 45-character TMPDIR, and
none of 18 did with either TERM set or a short TMPDIR. The flow now gets a
short temporary folder of its own under /tmp and a set TERM. Each flow step
(synth to finish) runs under a 240 s limit, and its process group is ended
on time-out. One retry is allowed and printed as ``retries``, and a second
hang fails the bench.

F27 The wake post script took a quiet record as data
----------------------------------------------------

A wake record with the input quiet through the wake, and the tone starting
only after ready, was taken as data. The post script fitted an output tone
of about 3 nV and printed wake_ns = 545 and ready_margin_ns = -145 with no
signal behind them. The script now refuses a record in three cases: the
input tone at the end is under 1 mV, the input tone at the fast opening is
under half of that, or the final output tone is under half the input times
a -20 dB gain floor. The tt wake figures are unchanged by the fix.

F33 A flow test read a killed process as alive under load
---------------------------------------------------------

In a clean-clone run of ``bash .ci/run`` with other simulations loading
every core, tests/test_flow.py failed once in
test_second_hang_of_a_step_fails: the stand-in's child had been sent
SIGTERM with its process group but had not yet ended when the test read
its state. The tests now poll the child's state up to 100 times, 50 ms
apart, before they call it alive. The flow bench itself was not changed.

F36 The close tone pair read leakage as IM3
-------------------------------------------

The first run of the level sweep at 100 and 103 MHz gave an IM3 of 66 uV
at 10 mV per tone with and without Cinj, an IIP3 of 243 mV, while 40 mV
gave 191 uV, far from the cube (``signoff sim signoff/vga.toml
linearity_close --corner tt --schematic``). The window held four periods
of the 3 MHz difference tone, 133.3 periods of the 100 MHz tone, so the
tone leaked into the IM3 bins. Before that, the run had also stopped with
the window's end a rounding error past the last time point. The window
now holds the fewest difference-tone periods that contain whole periods of
both tones (three here), the run goes two steps past it, and tests cover
both. The same run then gave 1.16 and 77.3 uV at 10 and 40 mV, which
scale as the cube.


F37 A whole CI run went over the plan's CPU budget
--------------------------------------------------

Three clean-clone runs of ``bash .ci/run`` made the same benches, with no
other job on the machine (23c6ecb, a05254c and 297b75c). They took 83.5,
113.1 and 145.4 CPU-minutes, against the plan's 120. The spec stage alone
took 626 s of wall time in the second run and 940 s in the third, and the
guest counted under 20 s of steal time over both. So the cause lies outside the
benches' work, which is fixed in count and seed. The iip3 bench (30.6
against 30 CPU-minutes) and the model bench with its fault (about 48
against 40) are already over their own budgets, so they leave no margin
for the variance. The budget stands open as ``ci_cpu_budget``. The fix is
to cut the iip3 and model benches to their own budgets, which has not been
made yet.
