Design review
=============

The plan was reviewed before design work against the specification, by working concrete cases
through it (headroom, range, stability and start-up at the worst corner, the logic's sequences,
CI time). The table keeps each fault that held for the plan, its fix and the test or run of this
project that covers it. Every run named here now exists; what is still unmet stands on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR1
     - With a 1:2 rectifier the diode carries half of a 0.1 uA charging current, and the pair's
       overlap puts 29 to 42 fF on x. Phase margin falls to 37 to 43 deg at slow and fast.
     - major
     - Rectifier 1:1 and an 8 uA tail, so the diode carries the whole charging current. C_x is
       held under 35 fF and printed by the loop bench. No cascode, since the OTA has five
       transistors.
     - loop bench (pm_deg at 0.1 and 4 uA, c_x_ff) at every corner at -40, 27 and 85 C, on the
       extracted core
   * - DR2
     - The rectifier output's off current flows into hold while armed and the loop can only
       source, so hold creeps up by tens of mV within milliseconds.
     - major
     - Leakage bleed: an off replica of the rectifier output, mirrored out of hold, so the net
       leakage flows out in every state. Rectifier output L of at least 2 um.
     - droop bench: armed_drift row (at 85 C, out of reach and on signoff/pending) and the
       signed droop of a 50 mV and a 1 V capture
   * - DR3
     - A macro that captures nothing read as a perfect first pulse, since two failed captures
       agree.
     - major
     - capture_error_mv is a magnitude for each pulse. first_pulse_error_mv is printed against a
       reference capture after CLEAR and against its own input peak.
     - planted fault rst_shifter_weak (tests/faults), judged by signoff on the feedthrough row
       in ``signoff run signoff/peakhold.toml``; the same copy's function captures, which read
       37 to 950 mV off at typical and slow, are recorded in the patch
   * - DR4
     - The follower's body effect gives 2.8 to 3.8 mV of INL, and its bias point multiplies the
       sink's mismatch by the ratio of gm/ID.
     - major
     - Follower in an isolbox with its bulk on its source, gm/ID equal to the sink's, W*L of at
       least 40 um2. Bias diode unit of at least 60 um2. The bench's IBIAS mirror has mm_ok=0.
     - linearity bench (inl_mv, inl_hold_mv) and offset bench (30 seeds a corner)
   * - DR5
     - With fb and hold joined only in a SPICE parent, the drawn path would be open-loop while
       LVS passed.
     - major
     - The cell analog holds the fb strap and is drawn in the same step as core.
     - LVS of analog; function and every analog-path bench on its extract
   * - DR6
     - With VDDL absent and VDDA present, the shifter latches power up by mismatch and sleep can
       come up low, turning on 16 uA of bias.
     - major
     - A VDDA-domain power-on default in each shifter forces sleep = 1 and rst = 1 while VDDL is
       absent, with at most 10 nA of static current at 85 C.
     - powerup bench (VDDA ramped in 1 us and 100 us with VDDL at 0)
   * - DR7
     - The raw capture error at hold had no budget. Pair DIBL, load CLM and the charge left on x
       sum to +2.3 to +6.2 mV on a 50 mV pulse.
     - major
     - Budget line added, pair L of 1.5 to 2 um, no cascode.
     - function bench, which also prints the x voltage at the end of charging for each pulse
   * - DR8
     - A bias diode sized for the sink's offset share puts 3 to 5 pF on vbn, which settles 1.5 to
       2.3 us after WAKE at slow.
     - minor
     - IBIAS 4 uA in repeated units (diode 1, tail 2, sink 2) with vbn under 1.5 pF.
     - wake bench (bias_margin_us) at every corner
   * - DR9
     - In sleep the follower still charges the ADC's 2 pF in subthreshold, so an early reading
       of the sleep current exceeds 100 nA.
     - minor
     - The sleep figure is averaged from 50 us after sleep is entered.
     - sleep bench
   * - DR10
     - HV gates see up to 3.6 V at the fast corner, above the 3.3 V rating at 27 C.
     - minor
     - No change. The kit's own sg13g2_io library runs the same devices from a 3.6 V supply at
       its fast corner, and no node goes beyond the rails.
     - the fast-corner runs of every bench
   * - DR11
     - A CLEAR held longer than the CLEAR state re-entered CLEAR after one READY cycle.
     - minor
     - CLEAR acts on its synchronised rising edge.
     - logic bench, CLEAR held for 100 cycles

Second review
-------------

A second reading of the plan and the specification found three more cases. Each was checked with
the shortest run that shows it, at the typical corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - SR1
     - While armed at 85 C with IN at the baseline, a bleed of only twice the rectifier's off
       current balances with x a few tens of mV below VDDA. The OTA load is then in triode and
       hold settles above IN. With a 2:1 bleed at ff and 85 C, hold was 13 mV above IN after
       1 ms and still rising, and about 24 mV after 20 ms, which would hide a 20 mV pulse.
     - major
     - The rectifier output is 1.5 um wide (3 pA off at ff and 85 C) and the bleed is an off
       replica mirrored 1:5 out of hold, 24 times the output's off current at ff. Hold then
       settles about 3.7 mV above IN at ff. A larger ratio breaks the droop limit at fast.
     - late_pulse row (a 50 mV pulse 1 ms after reset opens, at 85 C, every corner); the
       armed_drift row of DR2 is still unmet and stays on signoff/pending
   * - SR2
     - With reset opened at the start of SETTLE, a 500 mV pulse with 0.5 us peaking that peaks
       just after the opening is held, and a 300 mV pulse 1 us after READY read 193 mV high.
     - major
     - Reset stays closed through SETTLE and opens on the clock edge that raises READY. The same
       run then reads the 300 mV pulse within 0.24 mV.
     - wake bench, whose input carries an 800 mV pulse that peaks 0.5 us before READY
   * - SR3
     - A controller that raises CLEAR and checks READY one cycle later still sees the old READY,
       since the request sits in the synchroniser for two cycles, and may open its next window
       before the macro clears.
     - minor
     - Handshake defined: CLEAR is raised while READY is high and kept high until READY falls,
       then the user waits for READY to rise. READY falls on the edge that enters CLEAR.
     - README port description; logic bench, handshake case

Review of the first landing
---------------------------

The first landing was read as a design review: every cell, the sequencer, the benches and their
waveforms, and a whole CI run on a clean clone. R8 to R12 came from a further reading of the
specification, the plan and the landed files, with numbers worked from the kit's own files.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The function and wake decks stopped at ff, 3.6 V and 85 C with "timestep too small;
       trouble with node clk", so the function row, the wake rows at fast and the planted
       fault were not judged.
     - major
     - Bisected to one sg13g2_dfrbpq_1: the kit's PSP model has no Newton voltage limiting, an
       iterate on a stacked inner node runs away over a long trial step across a clock edge,
       JUNCAP returns NaN and ngspice retries from it. That fix is not ours to make. The clock
       ramp now has a corner every 0.2 ns, so every edge is crossed in short steps, which makes
       the stop rare but not impossible (design notes).
     - function and wake at all three corners in ``signoff run signoff/peakhold.toml``
   * - R2
     - One function run took about 10 minutes of one thread, and CI would pass 30 minutes
       with the fault and the extracted runs.
     - major
     - KLU, a 10 ns step limit with time points on the input peaks, and a 7.5 us stimulus
       with every pulse, corner and logic transistor kept. Clock gating of the sequencer was
       tried and dropped, since it added transistors and time points.
     - timed runs before and after in the design notes; CI time
   * - R3
     - The follower's isolbox was an ideal 200 fF capacitor, so its leakage was missing and
       LVS refused it.
     - major
     - The capacitor is gone. The isolbox bench runs the kit's isolbox device at the
       follower's bias.
     - isolbox_leakage row (at most 10 nA at 85 C); LVS of core
   * - R4
     - DR2's armed-drift row measures the loop settling from below, since the loop's static
       error sets the armed level a few mV above IN.
     - minor
     - The armed_drift row stays unmet on signoff/pending with this analysis and its three
       attempts as out of reach. A 10 ms armed run records hold minus IN and a late 50 mV
       pulse.
     - ``make armed``, figures in doc/corners.md
   * - R5
     - The linearity and offset benches reached their operating point only through the
       transient fallback.
     - minor
     - Both start awake with reset closed, and the operating point converges by gmin
       stepping. The powerup bench, whose supplies start at 0, starts from every node at 0.
     - run logs of linearity, offset and powerup at every corner; no transient-fallback note
       in ``signoff run``
   * - R6
     - The whole-circuit decks run with a 100 pA current tolerance against a bleed of 4 to
       73 pA.
     - minor
     - No change. Leakage figures come only from analog-only decks at the default
       tolerance.
     - droop, sleep and isolbox benches
   * - R7
     - The phase margin was 53.8 deg at fast on the schematic, with C_x near its budget, and
       drawn wiring would take more.
     - major
     - x is drawn short, with the rectifier abutting the OTA. The extracted core has
       31.0 to 31.6 fF on x.
     - phase_margin on the extracted core (signoff/core.toml)
   * - R8
     - The planted fault rst_shifter_weak patched only the schematic, so once analog is
       drawn its extract still flips and nothing is caught.
     - major
     - The patch narrows the rst shifter's pull-down in the layout script and the schematic,
       LVS still matches, and the fault's build remakes the layout.
     - rst_shifter_weak in ``signoff run signoff/peakhold.toml``
   * - R9
     - The isolbox cannot pass LVS as planned: Magic's SG13G2 extraction has no isolbox
       device and signoff's LVS reader has no isolbox kind.
     - major
     - The junction is left out of both views and listed as a 'tool:' row. Its capacitance
       by the kit's model, 174 to 216 fF, is printed by the isolbox bench and quoted in the
       datasheet. The own isolbox row stands in for its leakage.
     - isolbox_leakage row; isolbox-junction on signoff/pending
   * - R10
     - A long x wire is too small a layout fault to be caught, and under a layout fault signoff
       probes only nets labelled in the top cell.
     - minor
     - x, nl, tail, vbn, hold and the shifter outputs are labelled in the top cells. The
       layout fault is a substrate tie moved beyond 20 um, caught by layout/rules.py.
     - the layout fault entry
   * - R11
     - The kit's cmim PCell has its top plate on TopMetal1 and its bottom plate on Metal5, and
       hold could not be routed between dummies at the minimum spacing.
     - minor
     - Hold is linked on TopMetal1 over the whole array at one 11.0 um pitch and leaves on
       TopMetal2; the Metal5 plates form one VSS sheet. holdcap.spice says so.
     - DRC of core and analog; layout/rules.py on Metal5
   * - R12
     - The two configurations of kind analog had no locked limits files.
     - major
     - core.limits.toml and analog.limits.toml are locked and copied unchanged.
     - ``signoff lock``

Review of the drawn macro
-------------------------

The signed macro was read again as a design review: the cells, the layout scripts, the extracted
netlists, the benches and their read times, the model and its fit, the README and datasheet
against their runs, and a whole CI run on a clean clone. A pulse train and an overrange case that
the design had never seen were run on the extracted analog path at the three corners. The
figures that only the final run can give (the coupling, the feedthrough and every row) are not
repeated here; they are in the results table of the README and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R13
     - A 1 V pulse read about 4 mV low on the extracted path once IN had returned to the
       baseline, against well under 1 mV on the schematic. The core's layout ran IN beside fb
       and the OTA's risers of IN and fb close together, so about 7 fF from IN to each of hold
       and fb moved hold with the input.
     - major
     - IN is drawn away from hold and fb, with a VSS track or another metal layer between them
       and no riser within 2 um. C(IN, hold) + C(IN, fb) is held to at most 0.5 fF.
     - the build's coupling check, which reads C(IN, hold) and C(IN, fb) from the extracted
       netlists and prints them; feedthrough bench, feedthrough row (at most 0.5 mV at every
       corner)
   * - R14
     - No row saw R13, because every capture was read while IN was still near its top
       (function 0.25 us after the peak, linearity 1.2 us, wake about 1 us). The ADC converts
       after the pulse has gone.
     - major
     - Every capture is read 2.5 us after the input's peak, at hold and at OUT.
     - function (capture_error_mv and out_error_mv), linearity, peaking, wake and the model's
       capture deck, all read at 2.5 us
   * - R15
     - The model's hold capacitance was gm / (2 pi fbw) with gm and fbw taken at different
       currents, so it absorbed R13 as loop lag, and its agreement row passed only because it
       was read where the model was fitted.
     - major
     - The hold capacitance comes from the array and the extracted hold net, the input
       coupling from the extracted C(IN, hold), and gm and fbw from one operating point.
       Agreement is read 2.5 us after each peak, with a 500 mV pulse at 0.5 us peaking among
       the cases.
     - model bench, which prints fitted chold and fitted cin; model_agreement row
   * - R16
     - Claims untrue of the runs: the README gave the verdict as SIGNOFF OPEN while every
       configuration ended SIGNOFF PASS, since armed drift was kept outside the rows;
       ``make function`` failed on a clean clone; the datasheet labelled the model, logic and
       flow rows with the wrong view and quoted the wake-up time and the isolbox junction
       wrongly.
     - minor
     - armed_drift is a row with out_of_reach and stands on signoff/pending, so peakhold ends
       SIGNOFF OPEN. Every make target installs the Python packages once and builds the
       layouts, model and sequencer its benches need. tools/datasheet.py labels command
       benches by what they simulate and quotes the wake-up time and the junction from the
       runs.
     - ``make function`` and ``make test`` on a clean clone; the README verdict against
       ``signoff run``; tests/test_datasheet.py
   * - R17
     - late_pulse_mismatch ran at the fast corner only, while the late pulse's nominal error
       is largest at slow.
     - minor
     - The row runs at the slow and fast corners.
     - late_pulse_mismatch at slow and fast, 30 seeds each
   * - R18
     - The tests of the code that turns deck output into figures were built from the code's
       own formulas, and no garbled, missing or partial input was tried.
     - minor
     - Tests with answers worked by hand on curves of another law, and damaged inputs that must
       fail: a capture line that lost its amplitude, a run without its 1 V capture, a garbled
       capture line and wave row, a missing spectrum and sweep file, damaged fit logs. Two
       faults in tools/inl.py came to light and were fixed (design notes).
     - tests/test_inl.py, tests/test_datasheet.py, tests/test_fit.py (a bowed and a stepped
       static transfer, a two-pole response, damaged logs) and tests/test_records.py (a missing
       model run)
   * - R19
     - False or stale PEAK at each re-arm. With reset closed and IN at VBASE the rectifier
       already sources 35 to 40 nA into the reset switch, plus 39 nA per mV of offset, so about
       half the channels would hold chg above the flag's threshold through BIAS, SETTLE and
       CLEAR; and a controller that answers PEAK with an immediate CLEAR re-armed while IN was
       still 12 to 27 mV up, so hold caught the tail.
     - major
     - chg is held low while sleep or rst is high; the sequencer blanks pf for 8 cycles after
       reset opens; after a PEAK, reset stays closed until 44 cycles after PEAK rose (REARM).
     - flag bench, false_pf row (no pf in 20 us after reset opens over 30 offset seeds); logic
       bench cases clear_after_peak and blanking_end; wake bench, peak_before_pulse row
   * - R20
     - PEAK late. Only the 15 nA sink discharges chg, so a full-swing chg on 5 to 6 fF would
       take 275 to 740 ns to fall, and PEAK would come 0.5 to 1.0 us after the peak.
     - major
     - chg's swing is clamped a little above a comparator's reference, a Schmitt trigger
       restores VDDA levels, and the down-shifter is driven from the restored levels.
     - flag bench, pf_latency row (at most 250 ns at every corner); function bench,
       peak_latency row (at most 1 us at every corner)
   * - R22
     - PEAK stayed high through a second pulse in the same READY window, so a conversion started
       on PEAK could read a moving OUT.
     - major
     - A pf high while PEAK is up drops PEAK; PEAK rises again 2 cycles after the new turn-over.
     - logic bench case pile_up; the function bench prints PEAK's drop and rise for its 500 mV
       pulse, which starts while PEAK of the 50 mV pulse is up, and its peak_hold_error row
   * - R21
     - A feedthrough row read as the held value's move while IN returns fails even with no
       wiring: as IN falls, the fb device takes the whole tail current and its gate charge
       leaves hold, about 1.7 mV for a 1 V pulse on the schematic core.
     - major
     - The term has its own line in the capture error budget and the fit takes it as offset.
       The feedthrough row is read from 0.5 us after the peak, once the pair has finished
       steering, to 2.5 us. The model carries a steering charge as a smooth function of
       hold minus IN.
     - feedthrough bench from 0.5 us; model_agreement at 2.5 us with the steering term
   * - R23
     - Reading 2.5 us after each peak lengthens the function and wake decks, and a planted
       fault that reruns function at three corners would take CI past 30 minutes.
     - minor
     - Planted faults aim at short analog-only benches, and one lengthened run is timed
       before the rest.
     - CI time of the clean-clone run
   * - R24
     - A sampling capacitor connected discharged to OUT at PEAK's rise left hold high; the
       documents never said how the ADC may connect.
     - major
     - README and datasheet say how the ADC's input may sample OUT.
     - no bench; documents only
