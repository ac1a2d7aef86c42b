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
     - Bench taps at every corner (row taps_window). The model's calibration
       at N = 24 and 31 comes with the logic and the model (pending).
   * - R2
     - The binary band search keeps a band up to one step from the target and
       misses a quarter of the targets. The tap bound could wrap.
     - serious
     - The other bracketing band is counted and the nearer kept. The stored tap
       is clamped, with cal_error outside taps 2 to 29.
     - The logic bench's band sweep and the directed tap case come with the
       logic (pending). Bench osc prints the taps of every target's nearest band.
   * - R3
     - The code taken from the chord of taps 8 and 24 misses the local slope at
       the lock point by about 20%.
     - serious
     - The slope is counted at s − 8 and s + 8 around the stored tap.
     - The model bench at every corner comes with the model (pending).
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
     - Bench loop prints the window entry of its settling run. lock_detect
       comes with the logic in co-simulation (pending).
   * - R6
     - The bias copy carries about 90% of the ring current, and its noise gives
       12 to 16 ps rms.
     - serious
     - An RC low-pass below 100 kHz on the ring's bias inside pll_vco.
     - The jitter by source comes with the model (pending).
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
     - Bench divider prints the retimed delay. The margin rows come with the
       model (pending).
   * - R11
     - COUNT_A and COUNT_B need 13 bits behind an 8-bit port.
     - minor
     - The register port is 16 bits wide.
     - The logic bench comes with the logic (pending).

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
     - Runs that calibrate at one extreme and hold lock at the other come
       with the logic and the model (pending, drift_after_calibration).
   * - S2
     - A ring current that follows T/R loses its top frequency at slow-cold
       (7.0 GHz) and its bottom at fast-hot (7.9 GHz), corners that the three
       sign-off corners hide.
     - serious
     - The same supply-over-resistor bias, and a band range of about 2.9 to 1
       at tt. The slow-cold and fast-hot runs of the oscillator bench cover
       6.0 to 7.75 GHz with every target inside taps 4 to 28.
     - Bench osc at the three corners (rows range_low, range_high,
       band_overlap). The crossings were run once outside CI (doc/failures.md
       gives the figures).
   * - S3
     - With the stored tap at 28 or 4 the slope tap s ± 8 is clamped, the
       counted span falls to 11 or 12 taps, and a fixed K raises the code by
       up to 1.45, giving 13.8 MHz and 45° at ss.
     - serious
     - The code is scaled by the taps actually counted,
       code = round(K × span / (16 × Δn)), and the model's bandwidth and margin
       rows take their code from the same rule.
     - Not built yet. The logic and the model carry the rule
       (pending, calibration_clamped_span).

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
   * - pll_core groups the reference buffer, bias, taps, PFD, pump and filter
     - The settling run replaces only the ring and the divider
     - loop
   * - The loop bench uses the settling run and a ten-cycle check run
     - R9, the whole deck costs 8 s a simulated nanosecond
     - loop (cpu_s)
