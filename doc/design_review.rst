==========================
moiety-clock design review
==========================

1. Findings
===========

The plan was read before circuit work with nothing but the
specification and the plan. Each finding below was worked with numbers, and
the plan carries its fix. The last column names the test or run that covers the
finding, or the part that will bring it and its entry in ``signoff/pending``.
The following table gives the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A tap string fed by the bias current moves with Ib·R and leaves the
       control window at ss (tap 24 at 0.55 V against a 0.515 V top) and ff.
       Clipped taps read Δn 34% low.
     - serious
     - The taps are fixed supply fractions from a resistor string of the RZ
       type. The pump's unit current is a supply fraction across an RZ-type
       resistor.
     - Bench taps at every corner (row taps_window). Bench model calibrates
       and locks at N = 24 to 31 at every corner.
   * - R2
     - The binary band search keeps a band up to one step from the target and
       misses a quarter of the targets. The tap bound could wrap.
     - serious
     - The other bracketing band is counted and the nearer kept. The stored tap
       is clamped, with cal_error outside taps 2 to 29.
     - The logic bench sweeps each target over two band steps at every ratio
       and corner, with the directed case of a target beyond the string. Bench
       osc prints the taps of every target's nearest band.
   * - R3
     - The code taken from the chord of taps 8 and 24 misses the local slope at
       the lock point by about 20%.
     - serious
     - The slope is counted at s − 8 and s + 8 around the stored tap.
     - Bench model at every corner, N = 24 to 31 (R14 replaced the chord by
       the two-chord form).
   * - R4
     - Four devices set the pump balance. At 32 fins and twice the minimum
       length three sigma is 22.5 ps, 29.5 ps in all against 25.
     - serious
     - The code sets the reference of one fixed pair of large mirrors. Each of
       the four devices has fins × L/Lmin ≥ 280.
     - Bench pump (perturbation and Monte Carlo) at two codes at every corner.
       static_phase_error_ps of bench loop.
   * - R5
     - The loop deck stopped before lock detect could assert, so lock_detect
       read 0.
     - serious
     - The deck runs until the lock output has asserted and 16 more cycles
       have passed, capped at 160 cycles.
     - Bench loop prints the window entry of its settling run and when the
       logic's lock rose in co-simulation (row lock_detect). The logic bench
       checks lock at cycle 64 plus its latency.
   * - R6
     - The bias copy carries about 90% of the ring current, and its noise gives
       12 to 16 ps rms.
     - serious
     - An RC low-pass below 100 kHz on the ring's bias inside pll_vco.
     - Bench model prints the jitter by source at every corner, the bias
       path vbn on its own line.
   * - R7
     - The buffer reaches CZ only through RZ, so settling from a drained vctrl
       takes 380 to 510 ns and relock exceeds 1 µs.
     - serious
     - The class-AB tap buffer holds vctrl and CZ through standby. The
       sequencer waits 0.6 µs after every tap change.
     - Bench precharge at every corner (row precharge_settle).
   * - R8
     - With no PFD reset, a latched UP pulse dumps 0.4 to 1.6 pC when the pump
       is enabled.
     - minor
     - The PFD is held in reset until the divider's first output edge.
     - Bench sequence at every corner (row enable_step).
   * - R9
     - The loop deck and a re-measurement of every block together reach the
       30-minute time-out.
     - serious
     - Bench loop measures only what it uses, sets minutes = 60 and logs its
       CPU time.
     - Bench loop prints cpu_s at every corner. The whole deck needs the two
       runs that the specification allows (section 3).
   * - R10
     - The bandwidth budget missed count, capacitor and delay terms, and the ss
       phase margin fell to 50.0°.
     - minor
     - Design crossover 9.5 MHz, counts of 512 and 4096 cycles, and the
       divider output retimed by its first cell.
     - Bench divider prints the retimed delay. Bench model prints the
       bandwidth and phase margin at every corner over N = 24 to 31.
   * - R11
     - COUNT_A and COUNT_B need 13 bits behind an 8-bit port.
     - minor
     - The register port is 16 bits wide.
     - The logic bench reads all four slope counts after a calibration.

2. Second reading
=================

A second reading of the plan and the specification found the cases below
without simulation. Each was then run on the blocks or checked against the
design. The following table gives each case and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After calibration at 25 °C and 0.70 V, warming to 60 °C raises a
       β-multiplier ring current by 12% and takes vctrl out of the window.
       A 5% supply change alone exceeds what is left at taps 4 and 28.
     - serious
     - The ring is biased from the supply-over-resistor current, not the
       β-multiplier. With the codes fixed, 60 °C moved the ring by −0.25%
       (oscillator deck, tt, band 4). A 5% supply change still moves it by
       6 to 7%, so supply drift after calibration stays open.
     - Bench model's drift cases with the tracker and the replica calibrate
       at one corner of the square and hold lock at the opposite one (row
       drift_hold, pending).
   * - S2
     - A ring current that follows T/R loses its top frequency at slow-cold
       (7.0 GHz) and its bottom at fast-hot (7.9 GHz), corners that the three
       sign-off corners hide.
     - serious
     - The same supply-over-resistor bias, and a band range of about 2.9 to 1
       at tt. The slow-cold and fast-hot runs of the oscillator bench cover
       6.0 to 7.75 GHz with every target inside taps 4 to 28.
     - Bench osc at the three corners (rows range_low, range_high,
       band_overlap). ``make crossings`` runs every bench at the four
       crossings outside CI, and the margins document gives the figures.
   * - S3
     - With the stored tap at 28 or 4 the slope tap s ± 8 is clamped, the
       counted span falls to 11 or 12 taps, and a fixed K raises the code by
       up to 1.45, giving 13.8 MHz and 45° at ss.
     - serious
     - The code is scaled by the taps actually counted. Where the outer chord
       is clamped, the inner chord alone serves,
       code = round(K × span4 / (16 × Δn4)), and the model's bandwidth and
       margin rows take their code from the same rule.
     - The logic and the model scale a clamped chord by its span, and a
       pytest runs both rules on the same counts at stored taps 2 to 7 and
       24 to 29.

3. Changes since the plan
=========================

The blocks differ from the plan in the points below. They were checked against
the findings above by the benches named, and have not had a separate reading.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Bench
   * - ib_vco comes from the supply-over-resistor current
     - S1 and S2, temperature drift and the range at the crossings
     - osc, bias
   * - Ring range about 2.9 to 1, band steps up to 9.7%, KVCO 2.8 to 5.8 GHz/V
     - The corners move the ring by 0.68 to 1.5 of tt, not ±25%
     - osc, loop (code 18 to 41)
   * - The replica amplifier balances the pump by the DN mirror's gate, holding
       the dummy branch at vctrl
     - One loop sets the balance of UP against DN, so each matched device's
       mismatch counts half in lock. Dummy moves about 100 mV/ns during
       one-sided pulses in acquisition
     - pump, sequence, loop
   * - pll_core groups the reference buffer, bias, taps, PFD, pump, filter
       and tracking comparator
     - The settling run replaces only the ring and the divider
     - loop
   * - The loop bench uses the settling run and a ten-cycle check run
     - R9, the whole deck costs 8 s a simulated nanosecond
     - loop (cpu_s)

4. Review of the first loop
===========================

The first closed loop was read once more, with the netlists, the benches and
the figures of its sign-off run, before the logic and the model were built.
The following table gives each finding and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The calibration counts only the ring, so the pump's unit current goes
       straight into the bandwidth. The first cut's I0 path gave 7.6% σ at
       tt, 5.8% at ss and 9.5% at ff.
     - serious
     - Every device from the V-to-I resistor to the output mirror is long and
       in strong inversion: 1.01% σ at tt, 0.82% at ss, 1.23% at ff. The
       model's bandwidth and phase-margin rows take ±3σ of the measured I0.
     - Bench pump perturbs pll_bias with pll_pump and prints i0_sigma_pct
       (own row i0_mismatch, at most 1.5%). Bench model's bandwidth rows.
   * - R13
     - A band search that counts while the ring's bias low-pass is still
       rising picks bands one to three steps too fast.
     - serious
     - The sequencer waits 8192 reference cycles (32.8 µs) after reset before
       it enables the ring and counts.
     - Bench ringstart prints ring_settle_us from bias-up (own row
       ring_bias_settle, at most 32.8 µs). The logic bench's case with a
       settling ring bias must choose the band of a settled ring.
   * - R14
     - The counted chord of s ± 8 reads 6 to 14% below the local slope of
       the S-shaped tuning curve.
     - serious
     - The slope is the two-chord form (8·Δn4 − Δn8)/3 from counts at s − 8,
       s − 4, s + 4 and s + 8. Where the outer chord is clamped, the inner
       chord alone serves, scaled by its span.
     - Bench model prints slope_error_pct over N = 24 to 31 at every corner
       (own row slope_error, at most 2%).
   * - R15
     - A 5% supply change moves the ring by 6 to 7%, so a loop calibrated at
       one supply cannot hold lock at the other end of the range.
     - serious
     - Not fixed. Three recorded attempts at a more strongly starved ring
       brought the pushing at tt from 5.8% to 1.4% for 5%, but not at ss, and
       traded it for temperature drift or a ring that stops when hot. A loop
       at lock tap 28 fails even with no pushing, because the window's top
       follows the supply, so the ring must follow vctrl over vdd.
     - Taken over by the drift tracker (R30) and the replica (R43): row
       drift_hold of the model bench judges every drift case with both.
       Bench osc prints pushing_pct_per_5pct. The drift cases without the
       tracker are no longer run.
   * - R16
     - Calibration could end without cal_done or cal_error (standby in
       mid-count, a frozen ring, a reversed slope).
     - serious
     - A 64-cycle time-out on every counter handshake, an abort by standby or
       start_cal, signed count differences with floors, and band, tap and
       code committed together.
     - Logic bench cases: frozen ring, standby in mid-count, flat tuning
       curve, KVCO outside the trim range, target beyond the string.
   * - R17
     - The ring's PMOS head bias vbp has no low-pass, and its noise was not
       counted.
     - minor
     - vbp is a noise source of its own in the jitter estimate (0.10 ps rms
       at tt), so no low-pass is added.
     - Bench model's jitter by source.
   * - R18
     - The pump bench ran codes 40 and 100, outside the trim range.
     - minor
     - The pump bench runs the lowest and highest codes that calibration
       sets at its corner, from ``benches/trim_codes.json``.
     - Bench pump at every corner.
   * - R19
     - The loop bench judged lock with ±50 ps while the sampler window is
       ±34 ps at ff.
     - minor
     - The bench judges lock with the tighter of ±50 ps and the corner's
       measured sampler window, side by side.
     - Bench loop at every corner, with the window from the PFD bench's
       sampler run.
   * - R20
     - The divider's fast case of 9.3 GHz left 0.5% of margin over what a
       choosable band reaches.
     - minor
     - The fast case is the highest frequency of a band that calibration can
       choose, with vctrl at the pump's upper limit, plus 10%. The limit is
       the highest over every trim code stored for the corner, because at ff
       it does not fall with the code.
     - Bench divider at every corner (row divider_ratios).
   * - R21
     - Relock to 10 ps measured against zero never completes where the
       static error is near 10 ps.
     - minor
     - Relock is measured to within 10 ps of the settled phase error.
     - Bench model's relock row.
   * - R22
     - Four netlists were written by scripts.
     - rule
     - The netlists are the sources, and the generators are removed.
     - Reading the netlists.
   * - R23
     - No bench showed the pump's charge against phase near zero, so a dead
       zone could pass unseen.
     - minor
     - The gain near zero is above the gain at ±20 ps at every corner, so the
       reset path has no delay element.
     - Bench pfd prints gain_near_zero_pct (own row pfd_dead_zone, at least
       80%).
   * - R24
     - The spur was read from a run that starts 60 ps off, outside the
       window.
     - minor
     - The transistor check run starts at the lock phase, and the spur and
       power are read from its eight cycles in lock.
     - Bench loop at every corner.

5. Review of the calibrated loop
================================

The calibrated loop was read once more after the logic, the model, the
doubled-wire runs and the flow had landed, with the netlists, the logic and the
stored tuning tables, and with the sign-off run of that tree. The fix for R30,
drift tracking, had one reading of its own, and runs of the ring across the
supply and temperature square gave R42. The findings on the quadrature output
(R37 to R41) belong to a block that is not built yet and are left out here.
The following table gives each finding, what is built, and the test or run
that covers it. Where the covering part is not built, the entry in
``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - The drift check counted a case as held when the new lock point lay in
       the window, while the lock point slid along the S-shaped curve and
       the crossover moved to 6 to 30 MHz.
     - serious
     - Drift cases are judged on the bandwidth and phase margin at the end
       point, and the tracker holds vctrl on the stored tap.
     - Row drift_hold of the model bench, which judges every case's end
       point on the bandwidth and phase margin; missed, and pending
       (moiety_clock:spec:drift_hold).
   * - R26
     - The relock row woke from half a tap, while calibration leaves the lock
       point up to 0.88 tap from the stored tap, plus a count.
     - minor
     - The model wakes every ratio from its own offset between the stored
       tap and the lock point, one count of the chord either way.
     - Bench model's relock row, which prints the offsets.
   * - R27
     - A standby during a calibration started by lost aborted it and dropped
       the request, so wake halted with the loop open.
     - serious
     - An abort by standby keeps the calibration request, so wake
       calibrates again.
     - Logic-bench case: auto_recal, lost, standby in mid-count, wake,
       ending in cal_done and lock, at the three corners.
   * - R28
     - Where s ± 8 clamped, the inner chord alone read the slope 6.5 to 75%
       high at stored taps 2 to 4.
     - serious
     - The curvature-cancelling form on the widest pair of chords that fits
       (s ± 4 with s ± 8, s ± 2 with s ± 4, s ± 1 with s ± 2).
     - The code-rule pytest over stored taps 2 to 29, RTL against model;
       logic-bench cases at stored taps 2, 3, 4, 28 and 29.
   * - R29
     - The restart and the transistor check run only at N = 31.
     - minor
     - No change, since N = 31 has the longest divider cycle, and the model
       scales the edges to each ratio.
     - Bench model's relock row.
   * - R30
     - The ring moves 5.5 to 6.5% for 5% of supply, so most drift cases lose
       lock or fail to wake.
     - serious
     - A current DAC on ib_vco behind the ring's bias low-pass, a clocked
       comparator of vctrl against the stored tap, and a tracker in the
       logic.
     - Oscillator bench (the DAC's range against the drift square, its
       largest step); comparator bench (rows comp_offset,
       comp_decisions); logic-bench drift cases; the model bench's drift
       cases with the tracker (row drift_hold, missed and pending as
       moiety_clock:spec:drift_hold; the DAC's upward range falls short at
       ss).
   * - R31
     - The ring's supply sensitivity is about three times its KVCO, so
       supply noise above the loop's bandwidth reaches the output.
     - minor
     - The IP expects a clean supply, and the datasheet gives the supply
       noise that doubles the jitter.
     - Oscillator bench prints supply_sensitivity_hz_per_v from a 10 mV
       step with the bias held; model bench prints supply_jitter_ps_per_uv
       and supply_doubling_uv at N = 31 for 1 GHz/V, which the datasheet
       divides by that sensitivity.
   * - R32
     - A tracker with a dead band of two taps lets vctrl sit where KVCO is
       0.54 to 1.56 times the counted slope.
     - serious
     - The tracker servoes vctrl onto tap s itself, with a dithered
       fractional code and a comparator offset below 1 mV.
     - Comparator bench (comp_offset at most 1 mV); logic-bench ramps hold
       vctrl within 0.23 mV of the tap.
   * - R33
     - Drift in standby can leave the woken loop where neither lock nor
       lost ever asserts.
     - serious
     - A lock time-out 256 cycles after closing starts a re-trim of trk,
       with cal_error after eight rounds. After its first move the re-trim
       scales each step by the count's change over the last one.
     - Logic-bench cases: drift in standby then wake, and a re-trim beyond
       the DAC's reach; the re-trim's pytest, RTL against model on eleven
       rings; the model bench's drift cases wake after drift in standby.
   * - R34
     - The curvature-cancelling form carries ±9 counts for ±1 in each chord,
       ±4.7% at tap 28 at ss.
     - serious
     - The count floor of 1300 applies to the combination, with counts of
       16384 to 114688 cycles and a 17-bit counter.
     - The code-rule pytest; the logic bench's calibration times.
   * - R35
     - A full swing needs more DAC steps than planned, and a 7-bit DAC steps
       0.58% at its bottom.
     - minor
     - The step stays at most 0.5% over the whole range, and the tracker
       follows a full swing over 1 ms.
     - Oscillator bench's trk_step_max_pct at every corner; logic-bench
       ramps over 1 ms; the model bench's drift ramps on the ring's runs at
       the DAC's codes, with the integrator at 977 steps a millisecond.
   * - R36
     - Thresholds at s ± 2 for stored taps 2 and 29 fall outside the window
       at 0.665 V.
     - minor
     - Gone with R32, since the comparator looks at tap s.
     - Comparator bench at taps 2, 16 and 29.
   * - R42
     - Tracking holds the frequency but not the loop gain, which moves to
       0.31 to 2.26 of its calibrated value.
     - serious
     - The logic schedules the pump code on the tracker,
       code = code_cal × (ib_vco/ib_vco,cal)^p, one step at a time, with
       p = 1.5, the exponent with the fewest failing drift cases at tt and
       ss on the model bench's runs.
     - The schedule's pytest against the model; the oscillator bench's
       exponent along the square's main diagonal (1.9 to 3.0); drift_hold's
       end points, which still leave 8 to 13 MHz on both diagonals, since
       one exponent cannot follow a sensitivity that also moves with
       temperature (pending, moiety_clock:spec:drift_hold).

6. Review of the drift tracker
==============================

The drift tracker was read again after it had landed, with the sign-off run of
that tree on a clean clone (drift_hold failing 15, 28 and 16 of 40 cases at tt,
ss and ff), the failing cases that the model bench prints, the stored tuning and
pushing tables and the netlists. Its fix, a replica of the ring counted in the
background, had one reading of its own (R45 to R50). The following table gives
each finding, what is built, and the test or run that covers it. Where the
covering part is not built, the entry in ``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R43
     - The pump code followed the tracker's code alone, but at a fixed
       frequency and tap the ring's slope also moves with temperature. At ss
       the crossover ended at 6.6 to 7.5 MHz along one diagonal of the drift
       square and at 12.1 to 15.3 MHz with 43.7 to 49.7° along the other.
     - serious
     - A replica of the ring (pll_vco_rep) on the ring's low-passed bias and
       band bits is counted in the background at s − 4 and s + 4 through a
       divide-by-8 prescaler, and in lock the pump code is
       code_cal × Δn_rep,cal / Δn_rep, rounded. The schedule on the
       tracker's code is removed.
     - drift_hold at every corner, each case at both signs of three sigma of
       the replica's offset; the logic bench's ramps along both diagonals,
       with the code checked against the model's rule after each update.
   * - R44
     - The tracker's upward range at ss is 15.5% against 19.3% of drift plus
       a fifth, so ramps toward 0.665 V and 125 °C end with trk at its top
       code.
     - serious
     - The ring's bias diode, its stages' bias devices and both gate
       replicas' bias devices are slvt at half the former density, so the
       DAC's sources keep about 0.2 V at its top code at 0.665 V and 125 °C,
       and the DAC has ten bits, 0.5 to 3.16 times the nominal current in
       the same eighth-fin steps. The stages have 45 control fins and 500
       bias fins, so that taps 8 to 24 still reach every ratio at every
       corner and crossing (design failures, section 64).
     - The oscillator bench's range at the square's slowest point at tap 16
       and at stored tap 24; drift_hold at ss (pending,
       moiety_clock:spec:drift_hold).
   * - R45
     - A replica counted 1024 cycles a tap through a divider gives 167 to
       271 counts of chord at tt, ±3.3 to 5.4% an update.
     - serious
     - A prescaler of three TSPC divide-by-two cells into the replica's own
       16-bit counter, 8192 reference cycles at each of s − 4 and s + 4
       after 150 cycles of settling, one update every 16,684 cycles
       (66.7 µs). Each drift case is judged once one update has passed after
       its 1 ms ramp.
     - The logic bench's least replica chord over every band and stored tap
       at the square's corners (624, 420 and 949 counts at tt, ss and ff,
       at least 290); the oscillator bench's prescaler count
       (replica_prescale).
   * - R46
     - Near the knee at tap 4 the slope changes by 33 to 44% a tap, so 5.3 mV
       of three-sigma offset between ring and replica moves their slope ratio
       by 8 to 10% across the square.
     - serious
     - The calibration stores taps 8 to 24 only, taking the other bracketing
       band where the nearer one would store outside them, with cause 3 where
       neither can. The drift cases force taps 8 and 24. The control devices
       keep their sizes, and the perturbation run shows that the single-fin
       control devices of both pmos gate replicas give 29.1 mV of 3σ offset
       on the ring with slvt bias devices (``make replica-mismatch`` at tt;
       27.3 mV on the former ring), five times the plan's estimate. Gate
       replicas fifty times larger gave about 4.9 mV for 4.3 mW more, and
       the stages' own control devices give 2.8 mV, against the 2.4 mV that
       tap 8 needs, so neither sizing is built and the row is missed at tap 8
       (pending, moiety_clock:spec:replica_tracking_pct).
     - replica_tracking_pct at stored taps 8, 16 and 24 at every corner; the
       logic bench's end-tap cases and the calibration pytest on the stored
       tables.
   * - R47
     - Calibrated codes reach 102 at the forced end taps and the replica then
       asks for up to 169, clamped at 127 without a flag.
     - serious
     - The pump code has eight bits, bit 7 a binary copy like the others. The
       output pair and switches keep their sizes, because doubling them cut
       the pump's gain by a quarter (design failures, section 65), and codes
       above 127 come only from the replica in lock, with vctrl on a stored
       tap. A clamped code raises track_limit.
     - The pump bench at code 255 at every corner (I0, static error and
       sigma at three levels of vctrl); the logic bench's case whose replica
       asks beyond 255; drift_hold's forced-tap cases (pending,
       moiety_clock:spec:drift_hold).
   * - R48
     - A perturbation of the replica's tracking in CI costs 108 to 440
       CPU-minutes, and a replica with a divider copy adds half the loop deck.
     - serious
     - In CI the tracking row comes from the model bench's ring runs, with the
       replica in the same deck, and a ±3σ offset on tap r taken from the
       perturbation of ``make replica-mismatch`` (29.1 mV at tt), which
       checks it against a fixed-seed Monte Carlo. The
       replica runs with its prescaler only in the loop bench's ten-cycle
       transistor run. The model bench's ring runs take a 3 ps step, its
       decks at the DAC's codes go without the replica, and the loop bench
       and the flow were cut, so that CI costs less than before the replica.
     - The CPU of the model, loop and logic benches in the sign-off log, and
       the CI run's time.
   * - R49
     - The code rule's count floor fails at forced tap 4 at 0.665 V and
       −40 °C.
     - minor
     - Forced taps are now 8 and 24, where the floor holds. A slope count
       that misses a floor is taken again at two or four times its length,
       in the RTL and the model alike, before cause 1. At tap 4 at ss,
       0.665 V and −40 °C one doubling meets the floor, and the code of about
       215 lies within the 8-bit pump code (R47).
     - The code-rule pytest over every tap of the stored tables and their
       drift squares; the logic bench's lengthened case; drift_hold's
       forced-tap cases.
   * - R50
     - Tap r's mux hangs the replica's control gates on the string that gives
       the comparator its tap s, so tap r's switching kicks tap s while the
       comparator decides.
     - minor
     - The second mux hangs on a resistor string of its own with the same
       fractions of vdd (3.2 µA more), because on the shared string tap r's
       switching gave 0.91 mV of kick on tap s and 7 wrong decisions at tt.
     - The comparator bench runs its decisions, kickback and tap 16's
       offset copies with tap r switching between s − 4 and s + 4 every
       cycle, 50 ps before the sampling edge (comp_decisions, comp_offset,
       tap_r_kick_mv).
