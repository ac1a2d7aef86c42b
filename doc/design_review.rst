==========================
moiety-clock design review
==========================

1. Findings
===========

The plan was reviewed before circuit work by readers who had only the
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
     - Bench loop prints the window entry. lock_detect comes with the logic
       in co-simulation (pending).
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
     - Bench loop prints cpu_s at every corner.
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
