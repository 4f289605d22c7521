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
says what the design does about each finding today. Its figures come from
``signoff sim signoff/vga.toml BENCH --corner CORNER`` with the drawn core
extracted, unless another run or the schematic is named.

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
     - fixed at 1.3 V: gain_min -5.88 dB at ss (ac bench); missed at 1.4 V, see C15
   * - R3
     - The 20 uA reference alone is four times the power-down limit at ff if it keeps flowing, and a bench that feeds it from outside the metered supply hides that.
     - serious
     - The macro opens the iref path with pwr_en; the bench mirrors iref from the metered supply.
     - powerdown at ff (supply bench)
     - fixed: 0.32 uA at ff (supply bench)
   * - R4
     - At ss each Cc swings about 1.5 V at wake, so a 40 uA bias branch leaves g 0.5 V low when fast opens.
     - serious
     - Buffers on vbg and vtail_dc source 0.5 mA while fast is high; the wake bench prints the gate and tail error when fast opens.
     - wakeup at ss, wake.gate_err_mv and wake.tail_err_mv
     - fixed: wakeup 294 ns at ss with the fitted measurement of C1; the buffers' pulse was lengthened for low passives (C18)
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
     - built: the points are placed by gain, 0.93 dB apart at most near 12 dB (10 to 25 mV of vcont), with ln g interpolated; the cubic is no longer signed (C10)
   * - R7
     - HD3 sees the injection only at 2f while two-tone IM3 takes two thirds of it at the difference tone, so a path that is not flat misleads the model.
     - serious
     - Injection path flat within 0.5 dB and 5 degrees from 10 to 220 MHz. The model's cubic is now taken from two-tone IM3 (case I2).
     - model_iip3; block bench of the injection path
     - open: the injection phase spreads 22.8 degrees and its magnitude 1.0 dB from 10 to 220 MHz, against 10.9 degrees before the capacitive divider of C3, because Cinj in series with Cdiv now loads sq more (``signoff sim signoff/vga.toml core --corner tt --schematic``, core among its real neighbours)
   * - R8
     - A CMFB phase margin of 60 degrees at tt falls to about 45 at ss.
     - moderate
     - Design for 70 degrees at tt, lead capacitors across the sense resistors if needed.
     - cmfb_pm at every corner
     - fixed: 67, 63 and 70 degrees at tt, ss and ff with the loop broken between cm_out and cm_in of the whole amplifier (cmfb bench, extracted core)
   * - R9
     - Planted faults that cannot fail their rows (a redundant strap, Rbt/100 with HD3 at 10 MHz, swapped CMFB inputs read as 240 degrees).
     - moderate
     - Strap that is its net's sole connection, two-tone cubic for the model, negative margin printed for a loop of the wrong sign.
     - faults check
     - built: swapped OTA inputs print -180 degrees and fail cmfb_pm; the cas_p trunk left out of the layout script fails LVS; ready raised one count early fails seq_bench; RREP drawn a tenth of its length takes the output common mode to 1.41 V at ss against 1.08 V (cmfb bench at ss on a patched copy, core extracted), the pMOS sources to the edge of triode, and the model's IIP3 at 12 dB there under 250 mV (vocm_resistor, judged by model_iip3_own at ss; before the tracking design the fault drew RREP ten times long and was judged at ff)
   * - R10
     - Switching off on the raw en lets several flops resolve one edge differently, and a re-enable then gets a short fast phase.
     - moderate
     - Deassertion passes through the same two-flop synchroniser.
     - seq bench (pulses during the fast phase and shorter than a cycle)
     - fixed in the RTL; the seq bench drives en low during the fast phase and the count, a pulse shorter than a cycle and a low glitch, with no mismatch (seq bench)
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
     - The model takes its cubic from two-tone IM3 at 100 and 110 MHz at each table point, with the in-phase and quadrature parts tabulated apart because the injection nulls the in-phase part near 12 dB.
     - model_iip3, model_iip3_own
     - built: the model's IIP3 at 12 dB is within 0.01, 0.07 and 0.12 dB of the transistors at tt, ss and ff, and within 0.17 dB at the midway check (model bench, make model)

3 Review of the first cut
=========================

The first cut was run again, its waveforms were read, and its tone level was swept. The table lists those findings and the ones met while mending them, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - C1
     - When fast opens each Cc holds the tone's instantaneous value, so outp - outn carries -233 mV decaying with 0.53 us at ss. The per-period Fourier amplitude read that ramp as tone and gave 329 ns, while the amplitude fitted with an offset and a slope settled at 575 ns, after ready.
     - serious
     - Tone, offset and slope fitted per period on a 2 ns slide, common mode judged on a 10 ns running mean, final values from the last three periods.
     - tests/test_wake.py and tests/test_settling.py (a 1 dB step under a 233 mV decaying offset to 0.05 dB, gain slower and common mode slower in both orders, an 8 ns common-mode kick, truncated and garbled raw files); wakeup
     - fixed: 294 ns at tt, ss and ff (wake bench), 293 to 294 ns at the corner crossings
   * - C2
     - 10.6 mV of gate and 20.4 mV of tail error as 10 ns means from 5 ns after fast opens, and a first-period gain error of 0.89 dB at ss. The gates charged late in the fast phase, and the vga_cc dummies on fast turned on before the switches opened.
     - serious
     - N_FAST 10 and N_READY 17; vga_cc dummies driven from fast_b through a local inverter; switches 70/0.15 with 45.5/0.15 dummies; Mswd 60/0.15.
     - wake bench gate and tail errors and first-period error at every corner
     - fixed: gate and tail errors within 3.6 mV and first-period error within 0.12 dB at tt, ss, ff and the crossings (wake bench, schematic runs of the corner crossings record)
   * - C3
     - IM3 grew 1.3 to 2.2 dB per dB of tone level at 12 dB, and IIP3 was 203 mV at 5 mV per tone at tt. A single triode shunt at Vds = 0 holds a v|v| term of 1.53 /V of its conductance in BSIM4 4.5.
     - serious
     - Shunt split into two 600/0.15 halves with the MSM 80/0.5 sink on vbn (v|v| ratio 0.16 /V); injection through Cinj1 and Cinj2 against the Cdiv divider; own row cancel_never_hurts.
     - symmetry bench; ``make linearity`` (the linearity record); iip3 rows
     - partly fixed: the chain is cubic at every corner (IM3 slope 2.9 to 3.1 dB/dB) and cancel_never_hurts holds at 40 mV (6.42, 0.22 and 1.08 dB, extracted); the injection does not track the corners, and the schematic alone gives 5.85 dB at tt
   * - C4
     - vcn and vbp in vga_bias have a zero-current state. With the start-up device removed the gain is -97 to -105 dB and the supply draws 5.5 to 18.6 mA.
     - serious
     - Locked row startup on a bench that ramps the supply from 0 V over 10 us with every node at 0 V; the bias needed no change.
     - startup at every corner; a diagnostic run with the start-up device removed
     - fixed: 18.9, 21.2 and 15.2 dB at tt, ss and ff (startup bench)
   * - C5
     - Cinj was one 60 x 60 um MIM against the kit's 30 um maximum, and the no-injection run accepted exactly one MIM.
     - moderate
     - Cinj as kit-size units, every Cinj unit of vga_inj removed by name, and the run fails where it finds none.
     - tests/test_iip3_netlist.py; cancellation rows
     - fixed
   * - C6
     - The two-tone window opened at 300 ns, under one Rbt Cinj (0.37 us) or Rb Cc (0.43 us).
     - moderate
     - Window at 1.6 us, three times the longest constant (Rb with Cc and the gates, 0.53 us at ss); mismatch samples skip the no-injection run.
     - iip3 rows; a window sweep at ss (697.6, 697.5 and 698.0 mV at 1.2, 1.6 and 2.4 us)
     - fixed
   * - C7
     - The gain from input to output common mode peaked at 20.9 dB near 150 MHz at ss, 13 dB of it through Cinj.
     - moderate
     - Printed by the ac bench for the datasheet. The Cdiv divider of C3 lowered it.
     - ac.cm_peak_db
     - recorded: 10.7, 12.8 and 8.5 dB at 119, 120 and 115 MHz at tt, ss and ff (ac bench); a transient with a 5 mV common-mode tone at 114 MHz gave 10.71 dB at tt against 10.73 dB from the ac run
   * - C8
     - ``make check`` stopped without pytest, and ``make typical`` stopped at the supply bench, where 1.29 nA at tt was refused.
     - moderate
     - ``make setup`` (a dependency of both README commands) builds a virtual environment from requirements.txt; the supply bench lists ipd_ua in as_printed; ``make check`` ends by listing the open rows.
     - a fresh clone running the README's two commands with an empty HOME (.ci/run)
     - fixed
   * - C9
     - Five sheets were written by a program from device tables, without wires, with values in place of reasons.
     - moderate
     - The writer and ``make sheets`` are removed; every sheet is kept by hand in signal flow with a reason beside each device.
     - reading the sheets
     - fixed
   * - C10
     - A signed a3 interpolated across the designed null puts the model's IIP3 3.3 dB high.
     - serious
     - In-phase and quadrature parts of IM3 tabulated and interpolated apart.
     - model_iip3
     - built: at tt the in-phase part changes sign between the points at 12.5 and 11.6 dB, and the model is within 0.03 dB of the transistors at 12 dB (model bench)
   * - C11
     - The model's table points take 17 minutes of two-tone runs at ss in series.
     - moderate
     - Table points as parallel single-threaded runs.
     - CI time
     - built: four single-threaded ngspice processes, each in its own folder, about 4 minutes of wall time for a corner
   * - C12
     - The differential offset at ready depended on the tone's phase (-188 mV at the bench's phase, +4 mV at a zero crossing).
     - moderate
     - The tone's peak is placed at the opening instant from N_FAST and the clock, and the bench refuses a record more than 10 degrees off.
     - wake.offset_ready_mv
     - fixed: -131, -184 and -81 mV at tt, ss and ff (wake bench)
   * - C13
     - gain_max at ff cleared its limit by only 0.19 dB on the schematic, and the first core layout took it to 14.93 dB: the g_p and g_n tracks ran side by side with 31 fF between them.
     - serious
     - Each gate net keeps one track on its own side of the row, with a metal3 jumper in each unit (2.6 fF between the nets).
     - gain_max at ff on the extracted core
     - fixed: 15.24 dB at ff (ac bench); the margin stays under the 1 dB aimed for
   * - C14
     - The CMFB OTA's tail kept 0.02 V over Vdsat at ss.
     - moderate
     - OTA input pair 16/0.15 and tail 4/0.5.
     - headroom run at ss; cmfb_pm
     - fixed: 0.11 V at ss (headroom record), phase margin 63 degrees at ss
   * - C15
     - At ss with the input common mode at 1.4 V the triode shunt has the least gate drive, and the split shunt of C3 reaches only -3.4 dB.
     - serious
     - Own rows gain_max_vicm and gain_min_vicm at 1.2 and 1.4 V.
     - gain_min_vicm
     - open: -3.39 dB at ss, 1.4 V (ac bench); the locked gain_min at 1.3 V holds at -5.88 dB
   * - C16
     - Cc loses 2.3 to 2.6 dB into the core's gates, against 0.4 dB in the plan, which the 0.1 pF stand-in of the first block bench hid.
     - moderate
     - Block benches now run every leaf among its real neighbours.
     - cc block bench
     - recorded: -2.46, -2.29 and -2.64 dB at tt, ss and ff; a larger Cc would buy gain margin at ff
   * - C17
     - Title adornments in the design review and the failure notes were shorter than their titles, so the documents did not parse.
     - moderate
     - Adornments mended; a pytest test parses every document with docutils and fails on any warning.
     - tests/test_docs.py
     - fixed
   * - C18
     - At the crossing of ss transistors with low passives the fast buffers' RC-timed pulse left 14 ns of drive, the gates were 596 mV low when fast opened, and the wake-up took 1685 ns.
     - serious
     - CDLY 30 x 30 um, so that the pulse is 66 ns there and 108 ns at ss.
     - wake bench of the corner crossings record
     - fixed: 293.6 ns at that crossing
   * - C19
     - The maximum gain is 14.17 dB at ff, 85 C and 1.62 V, because vcas falls with the supply and M1 keeps 0.07 V over Vdsat.
     - serious
     - Three attempts with a higher vcas broke the tt cancellation (design failure notes, F18).
     - ac bench of the corner crossings record
     - open

4 Review of the built specification
===================================

The whole specification was run again on a clean clone with an empty HOME.
Its linearity was measured again with an independent two-tone script, and
the design was run on cases outside its benches: other tone frequencies and
levels, other input common modes, corner crossings, wake-up cases, the
model away from its points, and the drawn core's GDS and extraction. The
plan's work after the specification (Echela VGA Architecture, section 8)
was then read against them. The table lists those findings in the same
form. Rows D1 to D15 come from
the runs and rows P1 to P5 from the reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - D1
     - In CI on a clean clone the flow bench hung in Yosys's ABC pass for 30 minutes, its log stopped at "Extracting gate netlist" while ABC's output had been written in the same minute, and seq_routed and seq_slack gave no value. Four further runs finished.
     - serious
     - A time limit on each flow step well under signoff's, and one retry that is printed as a count, so that a second hang fails.
     - CI on a clean clone
     - fixed: the flow gets a short TMPDIR and a set TERM, each step runs under a 240 s limit with its process group ended on time-out, one retry is printed as flow.retries and a second hang fails (tests/test_flow.py; design failure note F26)
   * - D2
     - The cancellation on the schematic is 5.85 dB at tt against the 6 dB that the specification sets there (6.42 dB with the core extracted).
     - serious
     - The tracking design of D3, and a schematic configuration with its own cancellation row.
     - cancellation_schematic
     - fixed: cancellation_schematic in signoff/vga_schematic.toml, 8.63 dB at tt with every leaf from its schematic; 7.80 dB with the core extracted
   * - D3
     - The injection does not track the corners (cancellation 6.42, 0.22 and 1.08 dB at tt, ss and ff). The native cubic is 0.7 and 3 times tt's at ss and ff while the injection is 1.2 and 0.8 times, the injected IM3 is in phase, so rescaling alone reaches only 6.6, 1.2 and 6.9 dB, and at ss the upper sideband's quadrature exceeds its in-phase part.
     - serious
     - Maximum gain held within 1 dB over the corners first, then the quadrature's source removed or the injection phased, then the injection scaled.
     - cancellation_corners, gain_max_window
     - partly fixed: shunt gates held by MCD, tail from a constant-gm reference, Cinj1 24 um; the maximum gain is 18.70, 18.16 and 16.57 dB and the cancellation 7.80, 3.97 and 0.30 dB at tt, ss and ff (extracted); cancellation_corners and gain_max_window stand pending at ff and ss (design failure notes F22 to F24)
   * - D4
     - At ss the injection raises the IM3 below 40 mV per tone (-0.98 to -1.24 dB of cancellation from 5 to 20 mV in the level sweep), and other tone pairs move the tt cancellation by several dB.
     - serious
     - The tracking design, with the injection path flat over the difference tone.
     - cancel_never_hurts at 10 and 40 mV per tone
     - fixed for the tone level: cancel_never_hurts reads the worse of 40 and 10 mV per tone, 0.30 dB at worst (ff); make linearity gives 0.30 dB or more from 5 to 60 mV at every corner. Other tone pairs were not run; the injection path spreads 15.2 degrees from 10 to 210 MHz (pending injection_flatness)
   * - D5
     - At a fixed vcont (1.2701 V, tt) the gain is 7.6, 12.0 and 15.6 dB with the input common mode at 1.25, 1.30 and 1.35 V.
     - serious for the AGC
     - vga_ctl refers the shunt's drive to the attenuator's common mode.
     - law rows at an input common mode of 1.2 and 1.4 V
     - open, later work (vga_ctl)
   * - D6
     - The control law stays within 0.5 dB of maximum up to 1.0 V and then falls by 47 to 102 dB/V at 12 dB.
     - moderate
     - vga_ctl shapes a law linear in dB.
     - law rows
     - open, later work (vga_ctl)
   * - D7
     - The model's cubic has no limit. One 10 MHz tone of 400 mV at vcont 0, tt gives 667 mV out against 1488 mV from the transistors, and 600 mV in gives a 7.5 V peak.
     - serious
     - An output limit fitted to the transistors.
     - a model limit row
     - open, later work (model limits)
   * - D8
     - The model passes DC while the macro has a high-pass near 0.3 MHz, its knee gain is 1.15 to 1.63 dB off, its IIP3 with tones at 50 and 60 MHz is 1.7 to 1.9 dB optimistic, and it has no pwr_en, fast or iref pin.
     - moderate
     - High-pass, knee points, frequency dependence tabulated or stated, and the macro's pins with wake-up.
     - model rows
     - open, later work (model limits)
   * - D9
     - The core's tail current of about 2 mA leaves through 0.23 um of metal1 in the guard ring (8.7 mA/um), which raises vss by 9 mV.
     - serious
     - A vss strap and port sized for the tail.
     - layout review; LVS
     - open, later work (layout of the signal path)
   * - D10
     - The core's halves are not mirror images (the gate tracks are 22 % longer on g_p), so common mode in converts to differential out at -36.2 dB and differential in to common mode out at -44.7 dB at 100 MHz.
     - moderate
     - Mirrored wiring, and both conversions printed.
     - ac bench figures
     - open, later work (layout of the signal path)
   * - D11
     - The core's gates are contacted at one end (about 17 ohm per input device, about 1.1 dB of the pair's noise), its taps reach vss through diffusion, and sq couples 57 fF to vdd.
     - moderate
     - Contacts at both ends, strapped taps, sq moved or shielded.
     - layout review
     - open, later work (layout of the signal path)
   * - D12
     - With no tone during the wake the wake post script fitted a 3 nV tone and printed wake_ns 545 and ready_margin_ns -145.
     - moderate
     - The post script refuses a record whose tone is far below the drive.
     - a test on a quiet record
     - fixed: the post script refuses a quiet record (tests/test_wake.py; design failure note F27)
   * - D13
     - The datasheet omitted four facts that a user needs: the netlists' need for ngbehavior=hsa, the time that the offset at ready takes to fall below 10 mV, the output common mode following vdd, and the common-mode peak at a corner crossing.
     - moderate
     - Datasheet sections on each, every figure with its run.
     - reading at review
     - fixed: datasheet sections 5.3, 5.4 and 7.5 (see M3)
   * - D14
     - Over ten mismatch samples at tt the IIP3 with injection spans 1558 to 2963 mV (2528 mV nominal). Sample 3 gave 1560 mV with Cinj and 1115 mV without, about 2.9 dB, although the pairing is approximate because removing instances shifts later draws.
     - moderate
     - A record over the samples with the draws kept, and the squaring pair's and shunt's mismatch weighed in the tracking design.
     - a record outside CI
     - recorded, open: make mismatch compares each sample with its own draws kept; five of ten samples give under 0 dB at the worse level (design failure note F28, pending mismatch_cancellation)
   * - D15
     - The native IM3 depends on the impedance that drives vcont. The bench's 1 kohm DAC resistance against the shunt's gate capacitance carries mid's second-order signal onto the gates, and holding vcont at AC ground turns the ss upper-sideband IM3 without injection from -104 - 124j to +125 + 12j uV and the tt IIP3 without injection from 1207 to 1639 mV.
     - serious
     - A defined drive of the shunt gates inside the macro (a decoupling capacitor, or vga_ctl).
     - IIP3 and cancellation with the DAC's resistance at 0, 1 and 10 kohm
     - fixed for the bench's 1 kohm: MCD holds the shunt gates (native IM3 quadrature under 10 uV at tt and ss, make budget). The runs with 0 and 10 kohm were not made
   * - P1
     - Tracking gm times RL needs the tail at 1.7 times at ff and 0.5 to 0.7 times at ss. RL's current is fixed by vocm, so the change lands in the pMOS sources, whose Vdsat reaches 0.3 to 0.49 V at ff against a Vsd of 0.53 V less a 160 mV swing, and at ss the CMFB loses its range.
     - serious
     - A DC plan for the tail range before any size changes.
     - the DC plan in doc/; headroom bench at ff, 1.98 and 1.62 V
     - fixed: vocm follows the tail with a cap from iref (MNOC on vtrep, MNOCB on vbn), so the pMOS sources carry 0.17 to 0.33 of each side's current and keep 0.24 V or more over Vdsat at the swing peak, with 116 to 550 mV of CMFB range (headroom record, section 3)
   * - P2
     - With the shunt's gate at vdd the floor is -3.39 dB at a 1.4 V input. A 1 dB common-mode rule down to the floor ties the 1.3 V case to it, and an output stage under the rail costs 3 to 4.4 dB more.
     - serious
     - The common-mode and corner rules over the linear range only, and the floor sized at ss, 1.62 V and a 1.4 V input counting the output stage's drop.
     - gain_min_vicm
     - open, later work (vga_ctl)
   * - P3
     - The squaring pair works in weak inversion with gm R1 about 12.5, so its IM2 at sq is about vd^2/(8 n UT) within 8 % whatever its current or R1, and follows 1/T. Re-referencing it cannot move the injection.
     - serious
     - The gain stage's spread first, then the divider or M3's gm scaled by a replica of the shunt's overdrive, or by a PTAT current.
     - cancellation_corners
     - superseded: the squaring pair now runs at a fixed quarter of the pair's current density from the tail replica (E1), and the cancellation at ss and ff stays open
   * - P4
     - At the 12 dB vcont the shunt's gate must be within 5 mV for 0.5 dB, a 1 MHz control takes about 0.9 us from 0 V, and the shunt's sink current moving into the followers steps a_p and a_n by 12 to 20 mV, which Cc passes onto g. The wake bench runs at vcont 0 only.
     - serious
     - vga_ctl settled within the fast phase, and wake rows at vcont 0, the 12 dB point and vdd.
     - wakeup at three values of vcont
     - open, later work (vga_ctl)
   * - P5
     - The added checks take CI from about 80 to about 160 CPU-minutes.
     - moderate
     - A budget for each bench, with the rest as recorded make targets.
     - CI time in the README
     - fixed: a whole bash .ci/run on a clean clone took 18.1 minutes of wall time and 94.9 CPU-minutes on 8 cores, against 120; the README gives each bench's CPU time
   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - M1
     - A hang in one flow step (D1) held the flow bench until signoff's own time limit, and the row gave no value.
     - serious
     - A time limit on each flow step, a single retry printed as a count, and a failure on a second hang.
     - flow bench; CI on a clean clone
     - fixed: flow bench with step limits and retries (tests/test_flow.py)
   * - M2
     - The wake post script took a quiet record as data (D12).
     - moderate
     - The post script refuses a record whose fitted tone is far below the drive.
     - a test on a quiet record in tests/
     - fixed: tests/test_wake.py feeds quiet records and expects a refusal
   * - M3
     - The datasheet omitted four facts (D13).
     - moderate
     - Datasheet 7.5 gives the ngbehavior=hsa requirement (without it the netlists no longer load; before MCD they gave 11.86 against 12.00 dB at the tt 12 dB vcont). Datasheet 5.3 gives the offset's decay (-126 mV at ready, 1.45 us to 10 mV and 0.57 us at ss, under 0.03 mV with a quiet input). Datasheet 5.4 gives the output common mode's supply tracking (49.98 mV for a 50 mV step at tt, within 5 mV in 9.7 ns, 22.9 ns at ss) and the common-mode peak (9.2 dB at ss, 1.98 V, 85 C).
     - the offset and supply_step benches; ac at the corners and crossings; an iip3 run folder's deck run by hand with and without ngbehavior=hsa
     - fixed
   * - M4
     - CI time had no budget per bench (P5).
     - moderate
     - The README gives the CI time of each bench.
     - CI time in the README
     - fixed: the README's table of CPU time per bench, and the clean-clone CI run of 94.9 CPU-minutes

5 Review of the tracking design
===============================

The tracking design was run again on a clean clone, its IIP3 was measured
again with an independent two-tone script, and the design was run on other
tone pairs and levels, corner crossings, DAC resistances, input common
modes, mismatch draws and wake-up cases. One further reviewer read the
plan's section 9. The table lists those findings. Rows E1 to E9 come from
the runs, rows S1 to S5 from the reading of the plan, and R1 from the work
on them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - E1
     - With the core extracted the cancellation was 7.80, 3.97 and 0.30 dB at tt, ss and ff, and the injection over the native cubic 1.06, 0.70 and 0.07 (schematic budget). At ff the core's part was 2.2 times tt's while the injection fell to half.
     - serious
     - The cubic made by the pair alone (DC plan), the squaring pair and the tail at fixed ratios of current density to the pair from the reference, the attenuator's part cut.
     - tracking table (make budget); cancellation_corners
     - partly fixed: 9.45, 5.55 and 3.43 dB extracted; the injection over the core's part per unit of coupling is 1.48, 1.44 and 1.34, but the injection over native is 1.02, 0.79 and 0.59 because the attenuator's part is 0.21 to 0.81 of the core's (linearity record, section 8); cancellation_corners, tracking_table and attenuator_share pending
   * - E2
     - At ss, 1.98 V, -40 C, high passives the injection lowered the IIP3 from 1734 to 988 mV (-4.89 dB at 40 mV, -3.97 dB at 10 mV), with a maximum gain of 19.94 dB.
     - serious
     - As E1, and the maximum gain held over the supply.
     - the crossings record with the iip3 bench at every crossing
     - fixed for the cancellation: 3.18 dB at 40 mV and 3.17 dB at 10 mV there, and 2.5 to 6.6 dB at every crossing (crossings record, section 3); the maximum gain there is 20.26 dB on the schematic, over the 2 dB window that the sign-off corners hold
   * - E3
     - The tail's spread landed in the pMOS sources: 31 uA each at ss (38 mV of CMFB range) and 40 mV over Vdsat at the 12 dB swing peak at ff.
     - serious
     - A vocm drop that follows the tail, with a limit for the nMOS stack.
     - headroom record at the swing peak, CMFB range per corner
     - fixed: see P1; every stacked device keeps 0.14 V or more at the swing peak at tt, ss, ff and at ff, 1.62 V and ss, 1.98 V
   * - E4
     - The datasheet gave the supply power at tt only; it is 4.57 mW at ss and 9.48 mW at ff.
     - moderate
     - Power and current at every corner.
     - datasheet table from the supply bench
     - fixed: datasheet section 3.4
   * - E5
     - MCD (3000/4 um, 12000 um2) ties the AGC loop's bandwidth to the user's DAC: 1.7 MHz with 1 kohm, 0.17 MHz with 10 kohm.
     - moderate
     - vga_ctl's driver and a gate capacitor sized from a sweep.
     - law bench step rows (later work)
     - open, later work (vga_ctl); the datasheet (section 5.1) states the control bandwidth against the DAC's resistance
   * - E6
     - In the signed CI run every operating point of the iip3 bench at ss and the model bench's ss points fell back to a transient operating point after gmin and source stepping failed, and no bench said so.
     - moderate
     - Find the cause; every bench prints its count of fallbacks.
     - op_fallbacks printed by every bench (echela/oplog.py, tests/test_oplog.py)
     - partly fixed: the count is printed; the cause is the vcn and vbp loop of vga_bias (XMNTURNC on vcn), which defeats gmin stepping, with source stepping stalling at -40 C while the bias is off; the fallback agrees with a converged point within 8 uV; the circuit change is open (op_convergence)
   * - E7
     - At tt the cancellation fell from 7.78 dB at 100/110 MHz to 6.12 dB at 100/103 MHz, with the two sidebands 4 to 10 dB apart.
     - moderate
     - The injection path flat over the difference tone.
     - a second tone spacing in the linearity record
     - recorded: at 100/103 MHz the cancellation is 5.60, 4.76 and 2.64 dB at tt, ss and ff against 9.48, 6.18 and 3.68 dB at 100/110 MHz (schematic, linearity record section 3.1); injection_flatness pending
   * - E8
     - ``signoff sim signoff/vga.toml iip3 --at vicm=1.22,1.38`` ran at 1.3 V, because surround.spice's ``.param vicm=1.3`` came after the header's value, and nothing warned.
     - moderate
     - The command benches repeat the swept surround parameters after the fixture.
     - tests/test_swept.py runs ngspice on written decks with a swept vicm
     - fixed: the same run moves the 12 dB vcont by 0.157 V for 0.16 V of vicm
   * - E9
     - Draws of another seed at tt gave -0.14 dB at 40 mV and -3.32 dB at 10 mV on one sample, and two draws at ss kept only 1.77 and 2.39 dB.
     - serious
     - As E1.
     - the mismatch record (make mismatch)
     - fixed: every one of the ten samples at tt keeps 6.45 dB or more at the worse of 40 and 10 mV, with each sample's own draws (make mismatch, linearity record section 8.4)
   * - S1
     - A vocm drop that follows the tail also follows vdd: 0.81 V of output common mode at ff, 1.62 V with a 2.87 mA tail, where M1 and the cascode need about 1.0 V.
     - serious
     - A limit on the drop for the nMOS stack; headroom at both supply ends.
     - headroom record at the ff, 1.62 V and ss, 1.98 V crossings
     - fixed: the tail is 1.84 mA at ff, 1.62 V, and MNOCB caps the drop near 0.8 V at ff, 1.98 V; the output common mode is 0.99 to 1.32 V over the corners and both crossings
   * - S2
     - A tail in strong inversion needs 1.8 to 1.9 V of stack at ff against 1.62 V.
     - serious
     - The tail at the pair's own current density and length.
     - headroom record
     - fixed: M3 runs at the pair's density and length (0.14 V over Vdsat at ff)
   * - S3
     - The pair sits at an inversion coefficient of 1 to 7, where a square-law check cannot pass.
     - serious
     - Laws in gm/Id form; only the injection-over-native table gates.
     - the laws bench (linearity record, section 7)
     - fixed: the laws are recorded in gm/Id form with EKV inversion coefficients
   * - S4
     - A squaring pair in strong inversion leaves too little injection, and its current V(sq)/R1 follows neither the reference nor the pair.
     - serious
     - The squaring pair at a fixed density ratio from the reference, the injection budgeted per unit of coupling.
     - tracking table
     - fixed: MSQ sets the squaring pair at a quarter of the pair's density; J per unit of coupling is recorded (linearity record, sections 7.5 and 8.2); the coupling is 0.8
   * - S5
     - A 0.3 mW driver cannot hold the gates at twice the tone frequency, and MCD cannot be slewed in 100 ns.
     - serious
     - vga_ctl's driver with a gate capacitor from a sweep, and a step rule.
     - law bench step rows
     - open, later work (vga_ctl)
   * - R1
     - With four 30 um Cinj units the wake bench at ss gave 1195 ns, because sq's step at wake-up reached vtail through the large Cinj and the squaring sink followed vtail_dc's fast-phase level.
     - serious
     - The sink's gate on its own replica vtrep, a wider fast switch on vtail and Rbt at 50 kohm.
     - wakeup at ss
     - fixed: 291 ns at ss (failure note F32)
