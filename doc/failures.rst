.. ---------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============================
Echela VGA design failure notes
===============================

Each note gives what failed, the run that showed it, its cause and the fix
or its status. Runs are named as the command and corner that made them, and
every figure comes from the schematic netlists, because no layout is drawn
yet.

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
238 ns at ff (``signoff sim signoff/vga.toml wake --corner ss``, and tt, ff).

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
--corner ss`` and ``cmfbloop``). No row fails on it today: the output common
mode at ss is 0.96 V and the rows at ss are met. This is open, and a replica
current that scales inversely with the resistor would remove it.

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
