.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the plan and their status
.. ---------------------------------------------------------------------------

========================
Echela VGA design review
========================

1 Scope
=======

The plan was reviewed before design work by reviewers who had only the
specification, its locked rows and the plan. Each finding below was shown
with a concrete failing case, and the plan was changed for every one of
them. A second review of the plan added cases I1 and I2. The status column
says what the first transistor-level cut does about each finding today. Its
figures come from ``signoff run signoff/vga.toml`` on the schematic netlists
unless another run is named.

2 Findings
==========

The table lists each finding with its failing case, severity, fix, the run
or test that covers it, and its status in this cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - R1
     - nfet_01v8 at L = 0.15 um needs 0.76 V of Vgs at 10 uA/um and 0.92 V at 50 uA/um, so a gate bias near 0.95 V puts the tail in triode and the CMFB rails at ss.
     - serious
     - vbg and vcas come from Vgs-tracking replicas, input common mode 1.3 V, follower sinks with Vdsat under 0.15 V.
     - function, gain rows at ss; headroom run at tt and ss
     - fixed: replicas in vga_bias; headroom recorded at tt, ss and ff, M1 keeps 0.1 V
   * - R2
     - At ss the maximum gain rises about 2 dB, so a shunt sized at tt reaches only about -3 dB against -5 dB.
     - serious
     - Shunt sized at ss with the input common mode at 1.4 V, ac sweep ends exactly at vdd.
     - gain_min at ss
     - fixed: gain_min -7.5 dB at ss (ac bench, signoff run)
   * - R3
     - The 20 uA reference alone is four times the power-down limit at ff if it keeps flowing, and a bench that feeds it from outside the metered supply hides that.
     - serious
     - The macro opens the iref path with pwr_en; the bench mirrors iref from the metered supply.
     - powerdown at ff (supply bench)
     - fixed: 0.17 uA at ff (supply bench, signoff run)
   * - R4
     - At ss each Cc swings about 1.5 V at wake, so a 40 uA bias branch leaves g 0.5 V low when fast opens.
     - serious
     - Buffers on vbg and vtail_dc source 0.5 mA while fast is high; the wake bench prints the gate and tail error when fast opens.
     - wakeup at ss, wake.gate_err_mv and wake.tail_err_mv
     - fixed: wakeup 329 ns at ss, gate error 4.8 mV and tail error 1.6 mV when fast opens
   * - R5
     - An nMOS switch at a node near 1.2 V does not turn on at 1.62 V and -40 C.
     - serious
     - pMOS switches on the 1.2 V nodes, switch type chosen by node level, on-resistance checked at ss.
     - wakeup at ss; block bench of the coupling
     - fixed: pMOS switches on g (235 ohm at ss, cc block bench), nMOS 100/0.15 on vtail
   * - R6
     - Gain moves about 40 dB/V near 12 dB, so model tables 0.1 V apart put the model IIP3 3.4 dB low.
     - serious
     - Table points at most 25 mV apart near 12 dB, ln g interpolated, signed a3.
     - model_iip3
     - not built yet (model)
   * - R7
     - HD3 sees the injection only at 2f while two-tone IM3 takes two thirds of it at the difference tone, so a path that is not flat misleads the model.
     - serious
     - Injection path flat within 0.5 dB and 5 degrees from 10 to 220 MHz. The model's cubic is now taken from two-tone IM3 (case I2).
     - model_iip3; block bench of the injection path
     - open: the injection phase spreads 12.5 degrees from 10 to 210 MHz (``signoff sim signoff/vga.toml core --corner tt``), magnitude within 0.27 dB; cancellation is 7.7 dB at tt
   * - R8
     - A CMFB phase margin of 60 degrees at tt falls to about 45 at ss.
     - moderate
     - Design for 70 degrees at tt, lead capacitors across the sense resistors if needed.
     - cmfb_pm at every corner
     - not built yet: the block bench cmfbloop gives 71 to 76 degrees with a stand-in load; the cmfb bench is pending
   * - R9
     - Planted faults that cannot fail their rows (a redundant strap, Rbt/100 with HD3 at 10 MHz, swapped CMFB inputs read as 240 degrees).
     - moderate
     - Strap that is its net's sole connection, two-tone cubic for the model, negative margin printed for a loop of the wrong sign.
     - faults check
     - not built yet (faults)
   * - R10
     - Switching off on the raw en lets several flops resolve one edge differently, and a re-enable then gets a short fast phase.
     - moderate
     - Deassertion passes through the same two-flop synchroniser.
     - seq bench (pulses during the fast phase and shorter than a cycle)
     - fixed in the RTL; its bench is not built yet
   * - R11
     - A redraw of mismatch between the vcont search and the two-tone run would measure two different samples.
     - moderate
     - vcont is changed with alter on its source inside one ngspice process.
     - iip3_mismatch
     - fixed in the iip3 bench
   * - I1
     - Nothing ties ready to the analog settling, so ready can rise while the gain is still wrong, or far after 500 ns, with every row passing.
     - serious
     - The wake bench prints ready against the settling time, with en just after a clock edge, and two rows hold ready after settling and within 500 ns of en.
     - wake_ready_settled, wake_ready_time
     - fixed: ready 461 ns after en, 131 ns after settling at ss (wake bench, signoff run)
   * - I2
     - A cubic taken from HD3 sees the injection only at 2f, so at a good null the model IIP3 is up to 5 dB off a correct circuit.
     - serious
     - The model takes a3 from two-tone IM3 at 100 and 110 MHz at each table point, and the planted tail-resistor fault is judged by the cancellation row.
     - model_iip3, cancellation
     - not built yet (model); rule kept on the pending list
