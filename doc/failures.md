# Design failures

Each entry gives what failed, its cause and the fix now in the design.

## 1. Loop deck far over its CPU budget

The whole PLL on transistors has about 700 devices. At the typical corner ngspice
spent 4.2 ms a Newton iteration on the compact model and 3.2 iterations a time
point, so a simulated nanosecond at 2.5 ps steps cost 8 s (closed-loop deck, 46 ns
run). A settling run of 100 to 150 reference cycles would have taken 55 to 80
minutes against a budget of 20 to 25 minutes a corner. The plan had assumed 550
devices and 8.6 ms a step.

Fix: the loop bench uses the two runs that the specification allows where a
corner would take over 30 minutes. The settling run keeps the reference buffer,
bias, taps, PFD, pump and filter on transistors and replaces the ring and the
divider by an XSPICE oscillator and divider fitted at that corner (the ring's
tuning from the oscillator bench's deck, the divider's delay from the open-loop
transistor run). Ten reference cycles on transistors alone, started near lock,
then show the right count and a correction of the right sign.

The two runs and the measurements before them take 12 to 15 minutes of CPU a
corner (cpu_s of bench loop in the last two whole sign-off runs), and up to 23
minutes when other benches share the cores.

## 2. Settling deck stopped with a time step too small

With a maximum step of 20 ps the settling deck stopped at the first reference edge
after the PFD was enabled, with the time step too small at the reference input
node. A maximum step of 10 ps runs through every corner tried. The ring is not in
that deck, so 10 ps costs little.

## 3. First phase error off by 150 ps

The open-loop run that finds the divider's first edge once had the pump disabled,
and the closed run had it enabled, so the two runs differed before the first
reference edge. The open-loop run now has the pump enabled with the PFD held in
reset, as in the closed run.

## 4. Ring in the loop away from its own bench

With the same band and vctrl the ring in the whole PLL can run at another
frequency than in the oscillator bench, because its loads differ (the whole
divider, the wire of vco_out). A check run started at the bench's vctrl would
drift. The loop bench now measures the ring's open-loop frequency in the whole PLL
and moves vctrl by the frequency error over KVCO before the check run. At tt the
move was 23 mV.

## 5. Operating point of the whole PLL at −40 °C

At ff and −40 °C neither gmin nor source stepping found an operating point for
the whole PLL, because the TSPC divider's dynamic nodes float at DC. A 1 TΩ
shunt on every node was not enough. The loop decks now set rshunt = 1 GΩ, under
1 nA a node, and the oscillator bench sets 1 TΩ.

## 6. Ring range and gain far from the plan

The plan expected the corners to move the ring by about ±25% and budgeted a
band step of at most 7% and a KVCO of about 2 GHz/V. Measured in the oscillator
bench, ss runs at 0.68 to 0.75 of tt and ff at 1.4 to 1.5, because the ring is
current-limited (f follows I/C) and vdd/R and 1/C move together at the locked
corners, with the devices adding to it. The ring was widened to about 2.9 to 1 at
tt with binary band capacitors. Its steps follow 1/C, so the fast bands step 7.5
to 9.7% and KVCO at 7.75 GHz is 2.8 GHz/V at ss, 4.4 at tt and 5.8 at ff. The
range and overlap rows and the rule that every target lies within taps 4 to 28
still hold. The pump code absorbs the KVCO spread (code 28 at tt, 41 at ss).

## 7. Oscillator bench stopped early on slow bands

At ss the slowest bands gave fewer than nine rising edges in a fixed run. The
run length now grows with the band code (2.5 ns plus 0.12 ns a band).

## 8. PFD reset pulse too long in the first cut

With lvt devices and two reset-delay inverters the reset pulse was 78 ps at tt
and the delay from ref to UP 56 ps, heading past 100 ps at ss. The core moved to
slvt and the delay stages were removed, since the reset path's own five gates
already give a pulse of 56 ps at tt, 76 ps at ss and 43 ps at ff.

## 9. PFD operating point at ff and −40 °C

The NAND latches are bistable, and gmin and source stepping both failed when en
came through a resistor. A .nodeset on the two latch outputs inside the cell
gives the operating point.

## 10. Charge dump when the PFD is enabled

A first PFD released its reset directly on en. With fb leading at that moment the
sequence bench saw a 155 mV step on vctrl. The flip-flops are now released only
after fb has been low with en high, so the first pair of edges seen is matched.
The step is now about 0.001 mV at tt.

## 11. Lock window wider than planned at the corners

The window of the PFD's sampler is ±47.5 ps at tt, −67.5/+72.5 ps at ss and
±32.5 ps at ff (PFD bench, 2.5 ps resolution). Its RC and gate delays move
together by ×1.4 at ss and ×0.7 at ff, so no single delay keeps it within 35 to
70 ps at both. The logic's lock count sees this window. It is left as it is.

## 12. Pump operating points did not converge

Decks of twelve pump copies fell back to gmin stepping or a transient search and
took up to 16 minutes. The mismatch runs now put one copy in a deck, each
started from the nominal solution. Floating nodes of the idle tap buffer gave
NaN at ff and −40 °C, cured by parking the buffer's output and keeping its input
stages biased. A few ff seeds still needed a 1 TΩ shunt on every node.

## 13. Pump current collapsed at the top of the window at ss

With the four matched devices at 80 nm the UP current fell away at the top of
the window at ss. They are now 288 fins at 40 nm (fins × L/Lmin = 576). The
replica amplifier also failed at ss with vctrl at 0.15 V, leaving the dummy at
0.05 V and an error of −84 ps, and now has complementary input pairs.

## 14. Monte Carlo sampling error

With 100 seeds the Monte Carlo sigma differed from the perturbation sigma by
18%, close to the 20% row, although the seeds agreed with the linear prediction
from the sensitivities. The gap is sampling error, about 1/√(2n). The pump bench
now runs 400 seeds and also prints the figure of the first 100.

## 15. Pump unit current mismatch of 7.5% σ

The calibration counts only the ring, so every device between the V-to-I
resistor and the pump's output mirror sets the bandwidth through its mismatch.
The first cut gave 7.6% σ at tt, 5.8% at ss and 9.5% at ff (pump bench,
perturbation of pll_bias with the pump), led by the 4-fin V-to-I copy pair, the
weakly inverted 80 nm DAC diode and the 40 nm output mirror at 0.1 µA a fin.
Fix: long-channel copies in strong inversion (V-to-I pair 32 fins at 320 nm,
forced device and its copies 48 fins at 960 nm, DAC at 1280 nm, output mirror
1152 fins at 160 nm). The bench now reads 1.01% at tt, 0.82% at ss and 1.23%
at ff.

## 16. DAC step lost with the long bits

The 80 nm DAC bits gained about 15% from their drain voltage. The 1280 nm bits
do not, so the step fell. The diode now has 60 fins against 10 fins a unit,
which keeps 1.80 µA a code step at tt.

## 17. V-to-I overshoot at ff

The larger input pair loads the forced node, and the V-to-I loop overshot by
18% at ff. Its compensation capacitor went from 0.5 to 1.5 pF, and no corner
overshoots now.

## 18. Pump bench seed without an operating point

Seed 210 at ff missed its operating point from the nominal guesses, and a
shortened transient fallback then returned a cut-off pump without any error.
A deck that fails is now run once more from the plain guesses, and the bench
raises on any copy whose I0 lies more than 25% from the nominal.

## 19. PFD operating point at −40 °C

Nodes inside the lock-window latches sit between two off devices, so only
leakage defines them at −40 °C. Newton steps ran away at ss and tt, and gmin,
source and transient stepping all failed (5 of 38 crossing runs). An initial
condition of 0 V on those 12 nodes, with node sets on two stack nodes, mends
it (68 of 68 runs converge). The initial condition acts only in transient
runs.

## 20. PFD transfer that depended on its history

One run stepping through every phase offset gave ±15% spread at ±30 ps,
because the dummy node trails a ramping vctrl. Each offset now has its own
run from a settled precharge. A 10 ps maximum step with the default trtol also
left errors of several ps on the PFD's internal edges, and trtol = 1 is set.

## 21. Ring start run at ff and −40 °C

The bias-up run stopped with a time step too small at the β-multiplier's
diode with a 20 ns maximum step. It runs with 5 ns.

## 22. Chord floor of 64 counts

A floor of 64 counts on the chord of taps 8 and 24 (512 cycles) would reject
every ratio at ss and most at tt, where that chord reads 35 to 43 and 57 to 63
counts. The chord has its own floor of 16 counts, the same least KVCO as 64
counts over 8 taps in 4096 cycles.

## 23. Logic bench slowed by NumPy threads

Threads inside the simulator's Python took the tt run from 119 s to 510 s of
CPU, because the loop model works on 4 × 4 matrices. The bench runs NumPy on
one thread.

## 24. Unbounded wait in a logic-bench case

The case of standby in mid-count waited without a bound for the slope tap, and
under the planted band-search fault it hung. The wait is bounded and counted
as a check.

## 25. force is a SystemVerilog keyword

The pin named force in the plan cannot be declared as written. It is the
escaped identifier \force, which yosys and VPI see as force.

## 26. Lock during the logic's start-up clock in co-simulation

In the first co-simulated run the logic's fast start-up clock was handed over
to the reference after the PFD was enabled, so the logic sampled win 64 times
within 26 ps and asserted lock at 7.1 ns. The hand-over now comes 0.3 ns
before the PFD is enabled.

## 27. Lock-phase start off by the reference path

Placing the reference edge of the transistor check run at the feedback edge
less the static error left the first error 25 ps off, because the pad buffer
delays the edge that the PFD sees. That delay is measured in the settling run
and taken off, and the first error is now 1.3 ps against 1.5 ps settled.

## 28. Oscillator deck short of steady state

The ring's period settles about 3 ns after enable, because vbn rises by 1.5 to
2 mV when the ring starts and the bias low-pass holds it there. The 2.5 ns
oscillator deck therefore reads 0.4% fast at tt and 1.2% at ss, and jumps by
up to 0.35% where the number of counted edges changes. Local slopes taken
across such decks were up to 7% off at ss. The model bench now steps band and
vctrl through one running deck a pass, with equal one-tap steps into each tap.

## 29. Divider start-up pulse at the PFD

After the divider is released, its first feedback edges come about 0.3 and
1.7 ns later. The PFD arms on fb low, so it holds DN for about 3.7 ns
(0.17 pC) and the first regular pair lands 1.5 to 2 ns apart. The model's
relock includes this and still meets 1 µs. It is left as it is for now. The
cure is to arm the PFD on the first whole divider period.

## 30. Restart deck at ff and −40 °C

The operating point of the ring and divider restart deck failed with a 1 TΩ
shunt on every node, and converges with 1 GΩ, as in the loop decks.

## 31. Counted slope against the local slope

The ring's tuning curve is S-shaped, so a chord reads below the local slope at
the stored tap. The own row slope_error holds the counted slope within 2% of
the local slope over N = 24 to 31 (model bench, schematic ring, model
calibration). Three forms were run.

| Attempt | Slope form | Largest error, tt / ss / ff |
|---|---|---|
| 1 | chord of s ± 8 | 11.5% / 9.6% / 11.8% |
| 2 | chord of s ± 4 | 4.3% / 3.9% / 3.3% |
| 3 | (8·Δn4 − Δn8)/3 from both chords | 0.90% / 2.19% / 0.34% |

Attempts 1 and 2 were read from the first stored tuning tables at the lock
points, and attempt 3 from the model bench's own settled runs in the sign-off
run of `.ci/run` on commit 416ca1d. The third form is built into the logic and
the model. At ss it misses at N = 27, 28 and 30 (2.19, 2.07 and 2.03%), where
it overcorrects the curvature. There the chord of s ± 4 alone reads within
1.25%, but at tt that chord misses by up to 4.1%. The ring's control
characteristic must get straighter to meet the row there.

## 32. Pump gain taken as the DC current

The model first took the pump's gain as its DC current I0. A PFD, pump and
filter run at the trim code shows that the charge of a cycle depends on the
cycles before it. The first pulse after cycles in phase carries 71 to 79% of
I0 times the phase error (tt codes 22 and 26, ff code 18), because the dummy
node trails vctrl and the output pair's drains share the difference when they
switch. In a train of equal offsets, which is what a loop in lock sees, the
pulses carry 90 to 95%. With DC I0 the model's first correction in the settling
run was too large at ff, and model_agreement read 30.8% there (15.4% at tt,
11.5% at ss). The following table gives the attempts.

| Attempt | Pump gain in the model | model_error_pct at ff |
|---|---|---|
| 0 | DC I0 at the trim code | 30.8 (loop bench) |
| 1 | one cycle after cycles in phase, and its charge against error | 37.9 (loop bench) |
| 2 | trains of equal offsets, and their charge against error | 6.9 (the model on attempt 1's transistor run) |

The model bench and the loop bench now measure trains at their codes and use
the small-signal gain in the bandwidth, phase margin, relock and jitter, and
the charge against error in the step response. K was set again at tt with this
gain (12566). Within a train the charge still rings with a period of about six
cycles, which points at the replica amplifier's loop and is left to check.

## 33. Stored tuning tables from unsettled runs

The tuning tables that the logic bench reads were first written from the
2.5 ns oscillator deck (section 28), and the ss table was not monotone at band
1, taps 7 to 8. They are now written by runs that keep the ring running across
the taps of a band and read a 2 ns window after each step has settled. They
moved by up to −0.59% at tt, −1.57% at ss and −0.27% at ff, and are monotone
everywhere.

## 34. PFD charge decks at slow-cold

The PFD, pump and filter charge trains that the model and loop benches run
stopped in their operating point at slow-cold (ss, 0.665 V, −40 °C). Source
stepping failed, and ngspice reported a singular matrix at the PFD sampler's
dynamic nodes, which only leakage defines at DC. In the first crossing run the
model bench failed at code 25. A 1 TΩ shunt on every node, as in the oscillator
deck, mended that deck, but the next run failed in the
loop bench's train at code 31 and vctrl 0.334 V. A 100 GΩ shunt passed all four
failing decks of both runs, but in the next slow-cold run the model bench's
train at code 47 stopped. That deck passes with 1 TΩ and fails with no
shunt and with 10, 30 and 300 GΩ. The convergence follows the shunt chaotically.

Fix: every PFD charge deck starts with the 1 TΩ shunt, and a deck whose log
says that the operating point could not be found runs again with 100 GΩ, then
10 TΩ. The failed log is kept beside the deck, and the bench prints a line for
each retry. The code 47 train, forced to start at 100 GΩ, failed and then
passed at 1 TΩ. 100 GΩ leaks under 7 pA from vctrl, 0.03 fC a cycle, the same
at every offset, so the gain read from the charges does not move. A sampler
whose dynamic nodes are defined at DC would remove the cause, and was not
built.

## 35. Trim codes at the crossings

The pump bench ran the lowest and highest trim codes of its locked corner
only. At three crossings the calibration set codes outside that range: 26 to
28 at fast-hot against 17 to 18 stored for ff, 45 to 81 with ss and passives
low against 34 to 46, and 12 to 13 with ff and passives high. The stored range
of each corner now spans the corner and the crossings moved from it (tt 23 to
28, ss 25 to 81, ff 12 to 28), and the pump bench runs those. The pump's unit
current σ at ff with code 12 is 1.28% (at most 1.5%).

## 36. Supply pushing of the ring

At fixed vctrl a 5% supply step moves the ring by 6.4% at tt (oscillator
bench, taps 4, 16 and 28 of the band that holds 7.75 GHz). Runs with one part
held at a time gave this split at tt, band 6, tap 16 (schematic): the ring
with its bias current held gives +2.8%, the bias current, which follows the
supply, adds +3.0%, the control device's share is 0.4%, and the head
replica's unequal drain voltage adds 0.6%. Every current on chip follows the
supply (ib_vco as vdd^1.1, the β-multiplier as vdd^0.9), and the
β-multiplier rises 45% from −40 to 125 °C.

The loop holds lock after drift only if the lock voltage stays in the control
window. The taps are supply fractions, so at any supply the window holds four
taps below lock tap 4 and three above lock tap 28. The flat lower knee leaves
0.56% of frequency below tap 4 at tt (0.48% at ss), and 1.5% above tap 28.
Even a ring with no pushing loses lock tap 28 when the supply falls 10%,
because tap 28 at 0.735 V sits above the window's top at 0.665 V. The ring
must therefore be ratiometric, which at a fixed tap means within about 0.4%
for 5% of supply and 0.3% over temperature. Three attempts were run on the
schematic, with the pushing for 5% at taps 4, 16 and 28 of a band near 7 GHz
and the model's drift check at tt.

| Attempt | Change | Pushing tt / ss / ff, % | Drift to 25 °C from −40 / 125 °C, tt, % | Drift failures, tt |
|---|---|---|---|---|
| 0 | as built | 5.8 / 6.2 / 4.7 | +0.56 / −0.53 | 36 of 40 |
| 1 | slvt switches and enable device, starving devices at 0.8 | 2.2 / 4.5 / 0.6 | +4.2 / −3.3 | 18 of 40 |
| 2 | slvt switches at 1.6, 2.5 µA of the β-multiplier's current in ib_vco | 1.4 / 6.2 / −1.2 | +1.6 / +1.3 | ring stops at 125 °C and 0.735 V |
| 3 | attempt 2 with a degenerated control device (105 fins, 250 Ω a stage) | 1.7 / 9.2 / −1.3 | +1.3 / +3.8 | ring stops at 125 °C and 0.735 V |

A more strongly starved ring pushes less at tt and ff but runs 4 to 5%
faster when cold, and at ss it stays limited by its switches, because it
must reach 7.75 GHz there, so its pushing stayed at 4.5 to 9%. The rings of
attempts 2 and 3 stopped in mid-window at 125 °C and 0.735 V, and their
oscillator runs at ss read bands 0 and 1 faster at tap 0 than at tap 10.
None of the three was kept. A ring whose frequency follows vctrl over vdd,
for example one on a regulated supply with its reference taken from the tap
string, is the next step and needs its own review.

## 37. Counted slope with doubled wire loads

With every wire load doubled the counted slope at ss lies 4.8% from the local
slope at N = 25 (band 3, tap 9) and 3.5% at N = 27 (band 2, tap 9), against
2.19% with the stated loads. Both lock points sit on the tuning curve's lower
knee, where the two-chord form overcorrects (section 31), and the doubled
loads move the ss lock taps down by one or two. The cause is the same
control characteristic as in sections 31 and 36.

## 38. Divider fast case at the stored trim codes

The divider bench found its fast case from the pump's upper limit at code 18,
while calibration sets codes from 12 to 81 over the corners and their
crossings. A sweep of the limit (where the UP current falls by 10%) over the
stored codes showed that it falls as the code rises at tt and ss, but not at
ff, where code 12 holds 2.3 mV less than code 23. Fix: the bench runs the
limit at every stored code of the corner and takes the highest, which gives
10.46, 9.76 and 10.11 GHz at tt, ss and ff (divider bench, schematic).

## 39. Sign-off run over its time and CPU budget

The CI run took 45 to 49 minutes and 245 to 267 CPU-minutes against about 30
minutes and 200 CPU-minutes. Runs of each bench at tt showed the causes. The
logic bench simulated its three corners one after another in Icarus, 547 s of
CPU on one core, and its planted fault runs it again. The model bench ran its
block measurements one after another, and measured the pump's charge trains at
two codes (234 s). The loop bench ran its lock window, pump transfer and
mismatch runs in the chain ahead of its transistor runs, with 11 train
offsets. The logic's global and detailed routing spent about 550 s of CPU,
140 s of it on pin access. Jobs that run at once also cost more CPU each:
under a whole sign-off the model bench took 960 to 1049 s of CPU a corner (its
cpu_s), against 862 s at tt with the machine otherwise idle.

Fix: the logic bench runs its corners at once on one Verilator build (133 s of
CPU, every check record as on Icarus). The model and loop benches start each
block run as soon as what it needs is known, under a bound of ngspice runs at
once. Sign-off starts its benches in the order of the specification's rows, so
the loop bench of the third corner starts when the first oscillator bench
ends, and the oscillator bench now runs its band decks four at a time. The
model bench measures the pump transfer at the middle calibrated code alone,
since the share of the DC current that a train carries moved only from 95.0%
to 95.5% between codes 23 and 28 at tt. The loop bench takes the transfer at
the model bench's seven offsets and runs its open-loop decks for 9.5 ns. The
logic's cells are padded by one site in placement, which cut pin access by
about 90 s.

The CI run on tree 4473591, before the oscillator bench's change, took 40.4
minutes and 231 CPU-minutes (sign-off 27 minutes, faults 12.7 minutes), and
the CI run on tree 78f519d took 34.3 minutes and 204 CPU-minutes (sign-off
22.3 minutes, faults 11.3 minutes), with every figure as before. That is still
above both aims. The sign-off's spec stage needs about 145 CPU-minutes under
load, so eight cores cannot finish it in under about 18 minutes, and the model
bench, which its planted fault runs again at every corner, is the largest
share (about 15 CPU-minutes a corner). The next step is to cut the model
bench's own runs.

## 40. Slope chords clamped at the ends of the string

Where s ± 8 ran past an end of the string, the code came from the inner chord
alone, which reads the S-shaped curve's slope high near the knees. On the
stored tuning tables (schematic) it read +6.5, +23 and +46% at stored taps 4,
3 and 2 at tt, and up to +75% at ff, so the code was 11% or more low. The
curvature-cancelling form on shorter chords multiplies the count error, since
8·Δn_h − Δn_2h carries ±9 counts for ±1 in each chord. At 4096 cycles a count
it read 191 counts at tap 28 at ss (±4.7%), and even the pair of s ± 4 and
s ± 8 read only 640 to 990 counts at ss on the same tables.

Fix: the code is taken on the widest pair of chords that fits the string, and
the combination must reach 1300 counts (0.7%). The counts are lengthened as
the following table gives, so the counter has 17 bits and a register
(COUNT_HIGH) holds the top bits of the four counts.

| Stored taps | Chords | Cycles a count | Least 8·Δn_h − Δn_2h, stored tables | Calibration, logic bench |
|---|---|---|---|---|
| 8 to 23 | s ± 4, s ± 8 | 16384 | 2331 (ss, tap 8) | 281 to 284 µs |
| 4 to 7, 24 to 27 | s ± 2, s ± 4 | 32768 | 1368 (ss, tap 4) | 544 to 546 µs |
| 2, 3, 28, 29 | s ± 1, s ± 2 | 114688 | 1504 (ff, tap 2) | 1854 to 1857 µs |

A count of 2^17 cycles at taps 2 and 3 would overflow the counter, and the
fastest band at ff needs 98,800 cycles there, so that pair counts 7 × 2^14.
The code is round(3K·w/D) with w = 4, 4 and 7 for the three pairs, so K is
unchanged. The calibration at taps 2, 3, 28 and 29 takes 1.86 ms, three times
the 0.6 ms planned, because the string's bottom end flattens most and one
count length serves both ends.

On the stored tuning tables the rule reads within 1.7% of the local slope (the
central difference over ±1 tap) at stored taps 3 to 29 at every corner, and
+3.5% (ss) and −2.8% (ff) at tap 2. The model bench (schematic ring, model
calibration) gives slope_error 1.32% at tt, 2.25% at ss (N = 28, band 2, tap
14) and 0.26% at ff, every stored tap there using the pair of s ± 4 and s ± 8.
The miss at ss comes from the bench's ring runs and not from the rule. The
frequency that a ring run reads at a tap depends on the steps before it, by up
to 0.13% at ss. Grouped over three decks, as the bench runs them, taps 18 and
22 of band 2 read 0.06% fast against the deck of the stored tables, which
steps one tap at a time, and the counted slope moves by 2.2%. Grouped over two
decks, the same calibration reads +0.57%. On the one-tap staircase the rule
reads within 0.35% at taps 6 to 29 and within 1.5% at taps 3 to 5 of bands 2
and 3 at ss. The counted taps must be run with the same steps into each tap as
the local slope for the row to measure the rule.

On the measured curves the chord of taps 8 and 24 never stores taps 2 to 4: a
target at taps 0 to 4 of the slowest band is stored at tap 5 or 6 at every
corner (the rule on the stored tuning tables), because the curve flattens
below tap 8. The logic bench therefore reaches taps 2 to 4 on straight curves.

## 41. Standby during a calibration after loss of lock

With auto-recalibration set, lost starts a calibration, and a standby in
mid-count aborted it with cal_error and dropped the request, so the woken
loop went to HALT and stayed open with valid codes committed. Fix: an abort
by standby keeps the request, so wake calibrates again. The logic bench runs
this case and the plain standby in mid-count, and both end in cal_done and
lock.

## 42. Comparator latch offset at ss

The first comparator drove its output NAND latch from the latch nodes
themselves, with an 8-fin latch tail and an 8-fin cross pair at 40 nm. The
output latch settled on its balance point at the operating point and, once
set, loaded one latch node more than the other, and the latch regenerated
within about 20 ps of firing, before its input pair had integrated. Its
cross pair then set the offset (175 µV a device at ss), and the comparator
bench gave 0.96 mV three sigma by perturbation and 1.008 mV with the
systematic offset at ss (schematic), over the 1 mV of the design review.

Fix: equal inverters buffer the latch nodes into a NOR latch, the latch tail
has 2 fins, the cross pair 16 fins at 80 nm and the latch inputs 48 fins at
80 nm, and the stage loads rise to 36 and 18 kΩ. The comparator bench then
gave 0.61 mV three sigma and 0.65 mV with the systematic offset at ss
(schematic). The first clock delays also left the ss decision at 1.81 ns of
the 2 ns comparing phase, and halving them gave 1.28 ns with the offset
unchanged.

At the fast-hot crossing (ff, 0.665 V, 125 °C) the amplifier pairs, whose
offsets are stored, still moved the trip by 141 µV (first stage) and 118 µV
(second stage) a sigma, and three sigma came to 0.90 mV. When the latch
fires it pulls its inputs down by about 0.1 V, which reaches the second
stage through the coupling capacitors and changes its gain while it holds
the stored offset, so a few percent of that offset returns. The pairs are
now 16 and 32 fins at 80 nm, which gives 0.57 mV three sigma at fast-hot and
0.44 mV at ss (comparator bench, schematic).

The bench first read every copy's latch difference at one fixed time, so a
moved clock device, which only shifts when the latch fires, appeared to move
the trip point by 0.69 mV. Each copy is now read when its own latch common
mode falls through 0.8 vdd. At slow-cold a deck of several copies ends its
operating point on a NaN from the device model with either solver, while
each copy alone converges, so such a deck is run again one copy a deck
(about 450 s of CPU at slow-cold, against 50 to 60 s at the locked corners).

## 43. Drift tracker: pump-code schedule and ramp reversals

The first pump-code schedule looked up ((trk + 139)/232)^2.35 in a table of
256 entries and multiplied it by the calibrated code, which synthesised to
about 930 generic cells in yosys, a third of the logic before it. The
schedule now stores only the differences of the rounded scale between
neighbouring codes and walks the product by adding or taking away the
calibrated code once a cycle. The walk telescopes to the same product, the
pytest of the schedule compares it code by code with the model's rule, and it
synthesised to about 550 cells.

With a pure integrator the logic bench's supply ramps at tt left vctrl up to
1.11 mV from the stored tap (limit 1 mV, model plant on the stored tables),
at the points where a ramp reverses. There the ring's bias low-pass still
carries the old ramp's lag, its rate times τ (about 0.2 DAC step at 70 steps
a millisecond), and the integrator needs that long again to take it back. A
quarter step that follows the comparator's decision on top of the integrator
takes most of the lag back at once, and the largest deviation fell to 0.19,
0.25 and 0.15 mV at tt, ss and ff (0.10, 0.09 and 0.18 mV on the temperature
ramps).

The bench's plant at first let its linear phase loop settle at a lock voltage
beyond the control window, so a woken loop whose ring had drifted out of reach
locked in the model at 1.5 V and never timed out into a re-trim. The plant now
holds vctrl and the CZ node inside the window, since the pump cannot drive
them past it.

The first routed logic with the tracker had −0.44 ns of setup slack at the
slow corner (flow bench, layout). The re-trim's step was worked out from the
counter's output in the divider's clock domain straight into the integrator,
which left the crossing's bound of one divider period (1.5 ns). The count's
error is now registered every reference cycle, and the sequencer reads it
only after the stop flag has crossed back, so the crossing ends at that
register and the slack is +0.15 ns.

## 44. Slope error read from the model bench's ring runs

With the widest pair of chords in place, the model bench still gave a slope
error of 2.25% at ss (N = 28, band 2, tap 14), while the rule read within 0.35%
of the local slope on one-tap staircases of the same ring. The frequency that a
staircase reads at a tap follows what ran before it. A jump of 4 to 8 taps
leaves 0.01 to 0.03% of its settling after the 1.9 to 2.3 ns allowed, and the
ring's start drifts by about 0.5 MHz a nanosecond 5 ns after its enable and
0.05 MHz a nanosecond after 15 ns (band 2 at ss, schematic, one tap held for
11 ns against jumps into it). The slope taps were read in whatever order their
pass sorted them, and the local slope came from one-tap steps upward only, so
the drift read it about 1% low at ss.

Fix: each stored tap's slope taps are run as a ladder of equal steps of h taps
(a step in, then s − 2h to s + 2h), so every counted tap follows the same step,
and the local slope is run both up and down in one-tap steps and the two
readings averaged, so that the drift and the settling cancel. On the model
bench the slope error became 0.37% at tt, 0.43% at ss and 0.37% at ff
(schematic), and KVCO at the lock points rose by about 1% at ss. The ladders and
the second local run added about 270 s of CPU a corner at ss, so the staircases
now run at a 2 ps maximum step instead of 1.5 ps, which reads the ring 0.03%
slower, smoothly with frequency, and brought the bench back to about 890 s at
ss (run alone). The stored tuning and pushing tables keep the 1.5 ps step of
the oscillator bench.

## 45. Tracking DAC on the ring's bias

The drift that the DAC must cover was measured on the oscillator bench
(schematic, tap 16 of the band that holds 7.75 GHz, vctrl on the tap at each
supply, over 0.665 to 0.735 V and −40 to 125 °C). The ring must be pulled up
17.4%, 19.4% and 15.1% from the slowest point of the square to the fastest at
tt, ss and ff, and down 14.8%, 16.2% and 13.1% the other way.

The first cut had eight bits of a quarter fin from two thirds of the nominal
current. It stepped 0.50% of frequency at the bottom of its range at ff (the
ring moves up to 0.68% for 1% of current there) and reached only 12.8% down at
ss. Its idle bits left their drains floating, and at 125 °C their switches
leaked 2% of ib_vco into the ring, so the nominal code ran the ring 0.8% fast
at ss. A steering switch of one fin a fin of current dropped enough at
0.665 V to move the nominal current by 0.1%. Idle bits pulled to vss leaked
through the pull-down of the active bits instead (0.6 to 0.9% at 125 °C), or left
the operating point of the oscillator decks at ff and −40 °C unsolved.

Fix: nine bits of an eighth of a fin from half the nominal current, steering
switches of four fins a fin of current, and idle bits steered into a twin of
the ring's bias diode, which one always-on fin keeps biased. The nominal code
then matches the single twin of Nv within 0.05% of current at every corner
and crossing (operating points of the cell alone). The first Newton step of
the compact model from all-zero voltages still ends in NaN in some oscillator
decks at ff and −40 °C, so the DAC's drains carry starting guesses and the
oscillator bench runs a deck again with the next shunt, as the PFD bench does.

Not met: the upward range at ss. At 0.665 V and 125 °C the ring is limited by
its switches. Runs with the fins of the ring's bias copy scaled (schematic,
band 1, tap 16) moved it +14.2% for 1.71 times ib_vco and +22.5% for 3 times,
against 19.4% of drift plus a fifth (23.2%). No current DAC on ib_vco covers
that, and the passives-low crossing at ss needs more still. The ring must be
made less switch-limited at ss, or the band capacitors must take part of the
drift.

## 46. CI time and CPU after the tracker

The CI run on tree 0d8b6f0 took 57.5 minutes and 358 CPU-minutes (user plus
sys of `time bash .ci/run`) on 8 cores, against 34.3 minutes and 204
CPU-minutes on tree 78f519d, far over the aim of about 30 minutes and 200
CPU-minutes. Its benches' own CPU a corner (cpu_s of the sign-off):

| Bench | Before (78f519d) | After (0d8b6f0) |
|---|---|---|
| model | 828 to 906 s | 1458 to 1632 s, 1520 to 1739 s again under rz_third |
| loop | 876 to 957 s | 1207 to 1276 s |
| pfd | 122 to 129 s | 178 to 189 s |
| flow | 643 s | 942 s |
| logic | about 130 s | about 400 s, run three times (the bench and two logic faults) |
| comp | none | 54 to 76 s |

Causes, as measured:

- The tracking DAC put about 60 transistors into every instance of pll_bias,
  and every deck of the ring, pump, PFD and loop carries one (the ISF deck
  carries seven). The model bench read 885 s at ss before the DAC merged
  (run alone, with a load near 6) and 1458 s in the CI run's spec stage and
  1520 s in its planted fault's run (a load near 5), with the same runs. One
  staircase deck of that run (tt, 32.5 ns of the ring) took 56.4 s of CPU as
  netlisted and 37.6 s with pll_bias as it was before the DAC, run side by
  side on an idle machine.
- The model bench's slope ladders and two-way local slope add ring runs, paid
  back in part by the 2 ps staircase step (section 44).
- The oscillator bench's tracking stage adds 140 to 220 s a corner, and the
  first oscillator benches ended after 11 to 13 minutes against 4.
- The logic's slope counts are 4 to 28 times longer (section 40), so every
  calibration of the logic bench costs 285 µs of simulated time at stored
  taps 8 to 23. The sweep runs every eighth of a band step, not every
  sixteenth, which brought the bench from 612 to 406 s.
- The logic grew from 4387 to 6220 cells, and the flow took 942 s of CPU.
- The model bench's chain of ring runs now runs outside its bound, so that
  up to nine ring decks a corner run at once, and with 8 benches side by side
  the load reached 26 on 8 cores in the spec stage. The chain still set the
  spec stage's length (34 minutes), and the planted fault rz_third, which runs
  the model bench at three corners, took 22 minutes.

What would bring it back is a DAC of fewer devices or a cell of its own that
only the decks that move it carry, a machine-wide bound on ngspice runs
across the benches of one sign-off, a cheaper tracking stage in the
oscillator bench, and a logic bench whose plant costs less per simulated
reference cycle. None of these was tried in this run.

## 47. Tracking DAC in every deck

The DAC of section 45 sat inside pll_bias, so every deck with a bias block
carried its 58 transistors, whether ib_vco drove a ring or only a diode. The
bias block grew from 16 to 74 transistors. Eighteen of the DAC's devices were
code inverters that only drove the PMOS steering switches, fourteen formed the
stacks of the three fractional bits, and eleven formed the dump path.

NMOS steering switches gated by trk first dropped too much. ib_vco sits at
0.34 to 0.53 V, above half the supply, so at 0.665 V an active switch has as
little as 0.14 V of gate drive. With four fins a fin of current, lvt switches
moved the nominal current by −0.77% at slow-cold and slvt switches by −0.17%
at ss with passives low (operating points of the cells alone, nominal code
against the single twin of Nv, each into a twin of the ring's bias diode).

Fix: the DAC is a cell of its own (pll_trkdac) on the mirror gate that
pll_bias brings out (vbp), and only the decks whose ib_vco drives a ring carry
it. Nvco keeps the fixed half of the nominal current in pll_bias. The steering
switches are slvt NMOS gated by trk, with 24 fins a fin of current for bits 6
and 7, which are on at the nominal code, eight for bit 8 and four for bits 3
to 5. The fractional bits are single devices of eight, four and two unit
lengths. An idle switch has its gate at least 0.34 V below ib_vco, so an idle
drain can rise to vdd without leaking, and the dump path was dropped. The cell
has 18 transistors.

The following table gives the cells alone at every corner and crossing
(operating points, schematic, tree d6c48a5). The nominal code is set against
the single twin of Nv, and code 0 against Nvco alone, which shows the idle
bits' leakage. In the same runs the DAC of section 45 read −0.082% at ss with
passives low.

| Corner | Nominal against the twin | Code 0 against Nvco | Current at codes 0 and 511 |
|---|---|---|---|
| tt | −0.007% | −0.012% | 0.509 and 1.742 |
| ss | −0.017% | −0.013% | 0.523 and 1.602 |
| ff | −0.005% | −0.010% | 0.507 and 1.790 |
| slow-cold | −0.011% | −0.010% | 0.509 and 1.694 |
| ss, passives low | −0.033% | −0.016% | 0.549 and 1.459 |
| fast-hot | −0.011% | +0.007% | 0.515 and 1.692 |
| ff, passives high | −0.004% | −0.010% | 0.506 and 1.802 |

The top of the range is a little lower than before at slow-cold (1.729 times)
and at ss with passives low (1.464 times), where the switches have the least
gate drive. The following table gives the oscillator bench at tap 16 of the
band that holds 7.75 GHz (schematic, tree d6c48a5).

| Corner | Range up / down | Need up / down | Largest step | Exponent p | Supply sensitivity |
|---|---|---|---|---|---|
| tt | 25.3 / 30.0% | 17.4 / 14.8% | 0.30% | 2.41 | 7.24 GHz/V |
| ss | 15.5 / 21.9% | 19.3 / 16.2% | 0.20% | 1.94 | 6.11 GHz/V |
| ff | 34.3 / 34.2% | 15.1 / 13.1% | 0.33% | 2.96 | 3.55 GHz/V |

The bands, their overlap and the PFD bench's figures at tt did not move. The
tracking stage took 101, 102 and 132 s of CPU at tt, ss and ff. One staircase
deck (tt, band 2, taps 12 to 19, 30.2 ns of the ring) took 26.3 s of CPU
against 34.6 s with the DAC of section 45, and 22.6 s with no DAC at all. One
PFD train deck (tt, code 64, 2 ps trains) took 15.6 s against 18.7 s. Each pair
ran side by side at a load of 4 to 6. The upward range at ss is still short.

## 48. The logic's law of the tracking DAC

The tracker, the pump-code schedule and the logic bench's plant were written
for an eight-bit DAC with ib_vco = (139 + trk)/232 of its calibrated value.
The DAC built in pll_bias has nine bits and gives (192 + trk)/384, so the
logic's nominal code 93 set 0.84 of the calibrated current, and the schedule
scaled the pump code on the wrong law. The plant's answer of the ring to
ib_vco was three points typed from the architecture's text, with the split of
the downward figure between the corners assumed.

Fix: nine bits with nominal and base code 192 in the tracker, the schedule
(18-bit product, 3-bit table of differences) and the register block. One step
is now 1/384 of ib_vco, so the integrator takes one step in 2^10 cycles
instead of 2^11, which keeps the rate in ib_vco per millisecond about the
same, and the re-trim's gain shift is 2, because a count error now asks for
more and finer steps. The plant reads the ring's answer to codes 0 to 511
from the oscillator deck at tap 16 of the band that holds 7.75 GHz at each
corner (schematic). The ring moves 0.70, 0.78 and 0.66 times at code 0 and
1.25, 1.16 and 1.34 times at code 511 at tt, ss and ff. On the nine-bit RTL
the logic bench passes every check at the three corners, and with the planted
tracker_reversed fault it fails 27.

## 49. Cheaper routing of the logic

Detailed routing takes about 70% of the flow's CPU, in four passes, and the
first two cost 260 to 290 s each whatever the number of violations they
leave. The table below gives the flow runs of the nine-bit logic (layout, two
cores on a shared machine, so CPU moves by about 5% between equal runs).
Every run met setup and hold with the 5% derate and the margins as set and
ended with no routing violation.

| Configuration | Flow CPU (s) | Detailed route CPU (s) | First-pass violations | Passes | Setup slack (ns) | Hold slack (ns) | Die (µm²) |
|---|---|---|---|---|---|---|---|
| utilisation 40%, density 0.65, padding 1 | 929, 884 | 660, 623 | 1218 | 4 | 0.164 | 0.0235 | 2051 |
| the same, layer adjustment 0.7 | 884 | 623 | 1218 | 4 | 0.164 | 0.0235 | 2051 |
| utilisation 30% | 964 | 705 | 1182 | 4 | 0.170 | 0.0189 | 2671 |
| utilisation 30%, density 0.50 | 1094 | 818 | 1083 | 6 | 0.162 | 0.0161 | 2671 |
| utilisation 30%, density 0.60, padding 2 | 916 | 644 | 979 | 4 | 0.160 | 0.0172 | 2671 |
| the same, routing up to M6 | 840 | 600 | 1143 | 4 | 0.158 | 0.0159 | 2671 |
| utilisation 40%, density 0.65, padding 1, routing up to M5 | 852, 844 | 613, 612 | 1174 | 4 | 0.156 | 0.0185 | 2051 |

A sparser floorplan does not route more easily, because the violations of
the first pass are local (M2 end-of-line keep-outs and spacing at the pins),
and a lower density let the router need six passes. The layer adjustment of
global routing left the layout unchanged. Routing up to M5 on the same die
kept the flow about 6% cheaper, and it is kept. With it the planted
fb_period_tenfold_short fault gave a setup slack of −0.503 ns. A larger cut
would need fewer cells or a first pass with no violations.

## 50. Comparator in the precharge deck

The tracking comparator is clocked on the reference, which keeps running while
the tap buffer forces vctrl, so it belongs in the precharge deck. With it on
each case, ngspice stopped with a time step too small at the comparator's
first clock edge with steps of up to 0.5 ns (the whole deck) and of up to
100 ps and 50 ps (the comparator and taps alone), and within a few cycles
with steps of up to 20 ps (either deck) at tt (schematic). At 10 ps one case took 450 s of CPU, against 270 s for the same
case without the comparator and 30 s for all four cases at 0.5 ns, so the
whole deck with it would cost about 1800 s a corner.

The comparator changes little. While vctrl is far from the tap, its input
capacitors pull the tap node by up to 7.9 mV, and the settling from 0 V to
tap 29 took 279.0 ns against 276.3 ns, and from vdd to tap 2 272.9 ns against
272.2 ns (tt, schematic, both at 10 ps). The CI's precharge bench therefore runs
without the comparator, and `make precharge-comparator` runs it with the
comparator on every case.

## 51. Drift with the tracker over the drift square

The model bench now runs the tracker on the ring over the drift square. Each
corner of the square is run on transistors at the nominal code and at codes
64, 352 and 511, and the tracker model steps the comparator, the integrator
of one DAC step in 1024 cycles, the modulator, the bias low-pass, the end
stops, the pump-code schedule and the re-trim on that ring. The twelve runs
at the DAC's codes take about 330 s of CPU a corner. drift_hold fails in 24
of 40 cases at tt and 37 of 40 at ss (model bench, schematic). The passing
cases end at 8.47 to 11.91 MHz and 52.5 to 55.5° at tt and at 8.02 to
8.17 MHz and 55.6 to 55.8° at ss.

Causes, as measured:

- The schedule follows trk alone, but the ring's sensitivity also moves with
  temperature at nearly fixed frequency. At 0.665 V the chord of taps 8 to 24
  falls from 4.59 to 3.42 GHz/V between −40 and 125 °C while tap 16 stays at
  7.47 to 7.49 GHz (stored pushing table of tt, schematic). On the diagonal
  from 0.665 V −40 °C to 0.735 V 125 °C the code falls to 0.48 to 0.6 of its
  calibrated value while KVCO stays within 0.62 to 1.27 of it, so every such
  case ends at 3.9 to 7.5 MHz. The other way the code rises 1.7 to 2.1-fold
  and the loop ends at 13.7 to 21.4 MHz with 34.8 to 50.1°, except at tap 4,
  where KVCO falls to 0.36 to 0.52 and the loop ends at 5.6 to 7.8 MHz.
- On the main diagonal toward 0.735 V −40 °C the single exponent cuts the code
  too far at ss, where KVCO rises only 1.8 to 2.1-fold for 0.59 to 0.69 of
  ib_vco, and those cases end at 3.1 to 7.9 MHz. At tt the ratio cases stay
  within the limits there, and the lock taps end at 6.1 and 6.9 MHz.
- Toward 0.665 V 125 °C the integrator's 244 steps a millisecond fall behind.
  At tt the ratio cases lag up to 67 mV (five taps) and stay inside the
  window, but tap 28 lags 37 mV and leaves it after 571 µs. At ss vctrl lags
  up to 204 mV, half of the cases leave the window, and in the rest the
  re-trim at the end point runs to code 500 to 511 without converging, since
  the ring needs more than the DAC's upward range there.
- The re-trim halves its gain at the first crossing, so after a drift across
  the whole square in standby it closes about half of the error a round and
  does not come within two counts in eight rounds (1 case at tt and 1 at ss).
- The code rule's floor fails at tap 4 at 0.665 V −40 °C (8 inner − outer of
  1060 at tt and 709 at ss against 1300), since the band's curve is flat there.

Not mended. The schedule needs a term for temperature or a background count
of the slope at tap s, the integrator must move faster, the upward range at
ss needs the ring change of section 45, and the re-trim needs a gain that
follows the count's change per step. All of these change the tracker's and
the sequencer's logic, which was outside this work.

## 52. Drift with the tracker, second attempt

The tracker was changed in three places, in the RTL and in the tracker model
alike. The integrator now moves one DAC step in 2^8 cycles (977 steps a
millisecond) in place of 2^10. The re-trim keeps its first move of a quarter
of the count's error, and scales every later move by the count's change over
the last move that changed it the right way (a secant), using a serial
divider that settles eleven cycles after the sequencer's measured pulse. The
schedule's exponent is 1.5 in place of 2.35. Figures are from the model
bench's runs at the DAC's codes at tt and ss (schematic). For each choice the
drift cases were rerun in Python on saved runs (this tree's run at tt and
section 51's at ss), and the model bench on the final tree then gave the same
counts, 15 at tt and 28 at ss. No ff runs were made.

The following table gives the failing drift cases of 40 at each step.

| Integrator | Re-trim | Exponent | tt | ss |
|---|---|---|---|---|
| 2^10 cycles a step | gain halved at crossings | 2.35 | 25 | 37 |
| 2^10 cycles a step | secant | 2.35 | 23 | 36 |
| 2^9 cycles a step | secant | 2.35 | 25 | 36 |
| 2^8 cycles a step | secant | 2.35 | 25 | 36 |
| 2^8 cycles a step | secant | 1.5 | 15 | 28 |

The first row is the model bench at tt on this tree before the change, one
case more than section 51 gives. On the ramp from 0.735 V −40 °C to
0.665 V 125 °C the lock code of the ratio cases climbs at up to 480 steps a
millisecond at tt and that of tap 28 at up to 750. At 2^9 cycles a step tap
28 still lagged 31 mV, and at 2^8 every case at tt stays within its
calibrated offset from the tap until trk reaches its top code. Holding still,
the integer code moves by one step and vctrl by 0.2 mV peak to peak at tt and
0.4 mV at ss, with the bias low-pass at 2.5 and 3.3 µs. A faster integrator alone does not cut the
failures, because vctrl then reaches the tap and the loop gain follows the
schedule's error.

The logic bench passed at every corner with the new tracker. In its drift
ramps vctrl stayed within 0.23 mV of the stored tap, and after drift in
standby the re-trim locked again within 26796 to 34198 cycles. The flow run of
the logic (layout, tt) met setup with 0.208 ns and hold with 0.019 ns of
slack, with no routing or antenna violation, 7885 cells on a die of
2458 µm² and 0.62 mW.

The re-trim was run from codes 0 to 496 in steps of 16 at taps 2, 4, 8, 16,
24, 28 and 29, with the target set at each corner of the square and the
re-trim at every corner and at the middle, wherever a code holds the target.
The old rule failed 376 of 4384 such runs at tt and 442 of 4256 at ss, and
the secant failed none, in at most six rounds.

The following table gives the failing cases against the exponent, with the
faster integrator and the secant re-trim.

| Exponent | 1.0 | 1.25 | 1.5 | 1.75 | 2.0 | 2.35 |
|---|---|---|---|---|---|---|
| tt | 20 | 20 | 15 | 19 | 19 | 25 |
| ss | 29 | 25 | 28 | 29 | 34 | 36 |

The count moves unevenly with the exponent because many end points sit just
outside 8 to 13 MHz. An exponent of 1.5 cuts the failures at both corners.

Left at tt (15 cases):

- Nine end points below 8 MHz (4.75 to 7.75 MHz), mostly on the ramps from
  −40 °C, where 1.5 now under-corrects.
- Four end points above 13 MHz (13.0 to 15.0 MHz) on the ramps from
  0.735 V 125 °C, one of them with 49.8° of margin.
- Tap 28 toward 0.665 V 125 °C, where the ring needs more than the DAC's
  upward range and trk reaches its top code after 896 µs.
- Tap 4 at 0.665 V −40 °C, where the code rule's floor fails (section 51).

Left at ss (28 cases):

- Nine cases toward 0.665 V 125 °C, where trk reaches its top code after 670
  to 950 µs, since the ring needs the change of section 45.
- Ten end points below 8 MHz (4.6 to 7.5 MHz) and eight on the ramps from
  0.735 V 125 °C with up to 17.4 MHz or down to 41.8° of margin.
- Tap 4 at 0.665 V −40 °C, as at tt.

A single exponent cannot hold both diagonals of the square. The schedule
still needs a term for temperature or a background count of the slope at
tap s, and ss needs the DAC's upward range of section 45.

## 53. Divider bench without the tracking DAC's cell

When the tracking DAC moved into a cell of its own, the divider bench's cell
list in the sign-off configuration was left without it, although its band runs
carry a ring and its bias. Every deck of the branch had found its operating
point on the project's own files, but under `signoff sim` the divider's band
runs stopped with an unknown subcircuit at tt. Fix: pll_trkdac is netlisted for
the divider bench, and a pytest checks that every bench whose cells include the
ring also lists the DAC. The divider bench then passed at tt (344 s of CPU).

## 54. CI time and CPU after the DAC's own cell

The CI run on tree c937502 (clean clone, empty HOME) took 42.8 minutes and 306
CPU-minutes (302.3 user and 3.9 sys), against 57.5 minutes and 358 CPU-minutes
on 0d8b6f0. The spec stage took 27.6 minutes and the faults 14.3. The tracking
DAC of 18 devices in its own cell, left out of the decks whose ib_vco drives no
ring, cut the model bench at tt from 1327 to 875 s of CPU alone (same figures
to four digits) and one staircase deck from 34.6 to 26.3 s. The drift cases
with the tracker then added twelve ring runs a corner (about 330 s), the
comparator in the loop decks about 23% of the settling deck, and the re-trim's
divider 1445 cells to the logic.

The following table gives the CPU of the longest benches in that run, a corner
each (cpu_s as printed).

| Bench | tt | ss | ff |
|---|---|---|---|
| model | 1420 s | 1374 s | 1516 s |
| model under rz_third | 1191 s | 1113 s | 1330 s |
| loop | 1195 s | 1134 s | 1192 s |
| PFD | 116 s | 110 s | 129 s |
| flow (no corners) | 1044 s, and 1118 s under fb_period_tenfold_short | | |

Not met: the aim of about 30 minutes and under 200 CPU-minutes. The model
bench runs six times (three of them under rz_third) and takes 43% of the CPU. The
levers left are the local slope runs at a 1 ns window, a cheaper plant for the
logic bench, which runs three times, and the tracker's own serial divider,
which repeats the shape of pll_round_divider and could share it.

## 55. Replica tracking read from tables four taps apart

The first model bench run with the replica read replica_tracking_pct at 14.6%
at tt (tap 8 −12.7 to +14.6%, tap 24 up to +11.5%). Staircases of the ring one
tap apart at the four corners of the drift square (tt, schematic) gave 2.95%
at most for the plain chord s ± 4 without offset. Cause: near taps 8 and 24 the
band's curve in the model was itself four taps apart, and the tap voltages
follow the supply, so at 0.665 V tap 4 and at 0.735 V tap 28 lay beyond the
drift runs and the model extrapolated the replica's chord. Fix: the drift runs
reach from tap 3 at 0.665 V to tap 29 at 0.735 V, widened by the replica's
offset, and the band is run one tap apart around taps 8 and 24 at the corner.
The same figure then read 6.7% at 5.3 mV of offset (model bench at tt).

## 56. Tap r's switching kicked tap s through the shared string

With both muxes on one resistor string, the comparator bench with tap r
switching between s − 4 and s + 4 read 7 wrong decisions and an offset of
0.77 mV at tt, against none and 0.32 mV with tap r held (schematic). The
replica's control gates draw their charge through the string that gives tap s,
and the kick of 0.91 mV peaked about 2 ns after a switch and was still 0.78 mV
at the next sampling edge. Fix: tap r's mux has a string of its own with the
same fractions of vdd. The bench then read no wrong decisions and 0.32 mV.

## 57. Replica offset five times its estimate

The plan took 5.3 mV of three-sigma control offset between ring and replica.
The perturbation run `make replica-mismatch` at tt (schematic, checked against a
16-seed Monte Carlo) gave 27.3 mV, because the single-fin control device of
each pmos gate replica (10.6 mV a sigma) moves the equivalent control by about
6 mV a sigma, while the control devices of the stages give under 0.6 mV each.
At that offset the replica's tracking error at tap 8 is 15.3% by perturbation
and 18.3% by Monte Carlo, against 5%. Not mended. On the model bench at tt the
error at tap 8 grows about in proportion to the offset (6.7% at 5.3 mV and
30.5% at 27.3 mV), so the offset must fall below about 4.5 mV. Control devices
of 7 fins in both gate replicas (a fifth of a ring stage and half a replica
stage, exact ratios in place of 0.7 fin rounded up to one) would give about
10 mV, which is not enough alone. A replica on the ring's own vbp would cancel
both gate replicas' offsets, since the ring's offset then moves both alike, at
the cost of the replica's kicks on the ring's pmos bias. Either changes the
ring or its bias and every stored table with it.

## 58. Replica count in the flow

The first flow run with the replica's counter failed setup by 0.436 ns at the
prescaled replica's 900 ps period, because the chord's subtraction sat behind
the count in the rep_clk domain. Fix: the raw count is registered first, and
only a held word crosses. Setup slack then read +0.061 ns.

## 59. Logic bench CPU with the replica's clock

The logic bench rose from 438 to 815 CPU-s a run with the replica, most of it
the prescaled clock at about 1 GHz, four edges a reference cycle. Fix: the
testbench drives rep_clk only while the replica's counter runs or stops, since
the counter restarts at its first edge and never counts the others, and ratios
that calibrate on the same counts share the sweep's points. It then took 534 s.
The bench also stops at its first failed check, so that a planted fault costs
about 33 s instead of a whole run.

## 60. Ring and replica pulled through shared drivers

In the mismatch deck with the ring on tap 16 and the replica on tap 20 at
0.665 V and 125 °C, 2 ns windows swung 0.66% (ring) and 1.68% (replica) with a
beat of about 4 ns while the enable and band bits of both came from one 2-fin
inverter and 1 kΩ sources. With drivers of their own the swing fell to 0.06%.
The mismatch bench gives each its own drivers. pll_top still feeds both from
the same vco_en and band nets, so local buffers for each oscillator are not
built yet and stand in the pending list.

## 61. CI time and CPU with the replica

The CI run on tree dd41db5 (clean clone, empty HOME) took 54.0 minutes and 375
CPU-minutes, against 42.8 minutes and 301 CPU-minutes on c937502. The logic
bench's faults now stop at the first failed check (about 33 s each), the flow
shares one divider between the code rule and the replica (1214 s), and the
comparator bench keeps one phase of tap r's switching (174 to 194 s). The
model bench did not pay for the replica in its drift decks, the wider runs
that its offset needs and the one-tap runs at the stored range's ends: it took
1696 to 1836 s a corner and 1586 to 1688 s under rz_third, which reruns it at
every corner. The following table gives the CPU of the longest benches in that
run, a corner each (cpu_s as printed, under a load of about 25 on 8 cores).

| Bench | tt | ss | ff |
|---|---|---|---|
| model | 1748 s | 1696 s | 1836 s |
| model under rz_third | 1643 s | 1586 s | 1688 s |
| loop | 1509 s | 1417 s | 1527 s |
| comparator | 185 s | 194 s | 174 s |
| flow (no corners) | 1214 s, and 1354 s under fb_period_tenfold_short | | |

Not mended. The levers left are the model bench's drift decks (the replica
doubles each, and nine runs at two DAC codes over four conditions plus the
corner's), a cheaper planted model fault, and the loop bench's check run.

## 62. Gate replicas scaled fiftyfold

A perturbation run of the replica's control offset at tt (schematic, the
four corners of the drift square, stored taps 8, 16 and 24) gave each device's
share at one sigma. The control device of each pmos gate replica moves the
equivalent control by 5.3 to 6.7 mV. The control devices of the stages give
0.1 to 0.4 mV each in the ring and 0.1 to 0.6 mV each in the replica, 0.94 mV
together, so 2.8 mV at three sigma before the gate replicas count.

Both gate replicas were then scaled fifty times (300, 50 and 600 fins, the
former 1 to 6 to 12 ratio), which left vbp within 0.03 mV at the operating
point (0.735 V, 125 °C). The share of each control device fell to 0.8 to
0.95 mV a sigma, about 4.9 mV at three sigma in all. The change was not kept,
for three reasons. Each gate replica then drew 3.1 mA at the operating
point, about 4.3 mW more for the two, since a gate replica carries a stage's
peak current and not its average. One perturbed copy at 0.735 V and −40 °C
found no operating point with any of the three shunts. Finally, the model
bench at tt puts the replica's tracking error at tap 8 at about +2.5% with no
offset, moving by 1.0% a millivolt (−25.5% and +30.5% at ∓27.3 mV), so 5%
at tap 8 needs less than 2.4 mV at three sigma. The stages' own control
devices already give more than that.

Not mended. Tap 8 can only meet the tracking row off the knee, with a finer
band step that narrows the stored range, or with larger control devices in
the stages and long-channel control devices in both gate replicas. Either
changes the ring and its stored tables, which the range work at ss changes
anyway.

## 63. CI time and CPU paid back

The replica left CI at 54.0 minutes and 375 CPU-minutes (section 61). The
following cuts were each checked at tt against the bench's own figures before
them (schematic).

- Model bench: every ring staircase, calibration and drift alike, at a 3 ps
  step for 2 ps; the replica taken out of the eight decks at the tracking
  DAC's codes, its answer laid from the ring's, which agreed within 0.12% of f;
  pump transfer trains of six cycles for eight. It fell from 1746 to 1094 CPU-s
  at tt with the same bands, taps and codes at every ratio, bandwidth 8.91 to
  10.04 MHz for 8.86 to 9.94 MHz, and the same four drift cases failing. The
  trim codes were regenerated at the new step; the stored file was older than
  the stored range of taps 8 to 24, and its top code at ss fell from 81 to 71.
- Loop bench: one coarse run for both sides of the lock window, the pump
  transfer at five offsets in trains of six cycles, the open-loop frequency
  from a 7 ns run, and eight cycles held after lock for sixteen. It fell from
  1509 to 1248 CPU-s at tt, with model_error_pct 4.29% for 4.42%.
- Flow: global routing keeps 35% of M2 and M3 free, so the detailed router
  starts with 1221 violations for 1495 (1064 CPU-s for 1214, one thread).

A layout fault that stops the flow at placement (the core utilisation typed
as 400) cost 48 s against about 1300 s for the short fb period, but signoff
counts a bench that gives no value as an error and not as a caught fault
(CI run on tree 5c7e465, which failed on it), so the short fb period stays.
That CI run took 40.2 minutes and 263.5 CPU-minutes with the faster fault.
The flow now runs on four threads, which shortens the detailed router's wall
time under the fault. The CI run on tree 6cbb64f took 41.3 minutes and 281.3
CPU-minutes (277.4 user and 3.9 sys), against 42.8 and 301 before the replica.
The following table gives the CPU of its longest benches, a corner each.

| Bench | tt | ss | ff |
|---|---|---|---|
| model | 1074 s | 1017 s | 1148 s |
| model under rz_third | 1014 s | 978 s | 1056 s |
| loop | 1205 s | 1123 s | 1243 s |
| flow (no corners) | 1105 s, and 1158 s under fb_period_tenfold_short | | |

The CI run on tree 7d2e60b, whose benches differ only in calling the loop
bench's pump transfer through the shared helper (same pump gain to the last
printed digit), took 42.7 minutes and 289.8 CPU-minutes, so the wall time
sits within a minute of its bound. The aim of about 30 minutes and 200
CPU-minutes is not reached. The two
benches that run the loop's transistor decks, the flow's detailed router and
the model bench's second pass under its planted fault are what is left.

## 64. Tracking DAC short of range at ss

Runs of the oscillator deck at ss, 0.665 V and 125 °C, band 1, tap 16
(schematic) showed why the tracker ran out of range toward the square's slow
corner. The DAC's top code (511) delivered 12.74 µA against 7.95 µA at the
nominal code, 1.60 times and not 1.83, because the ring's bias diode rose to
0.513 V and left the DAC's pmos sources too little drain voltage. With an
ideal current source in place of the DAC, 1.83, 2.5 and 3 times the current
moved tap 16 by +19.3, +26.9 and +30.7% and tap 24 by +17.2, +24.1 and
+27.5%, against a need plus a fifth of 23.2% and 25.9%. At three times the
diode sat at 0.673 V, above the supply. Inverter devices of the slvt type
made the ring 20% faster but raised the need to 23.0% and 25.1%, while the
top code still gave only +15.7% and +14.2%, so they were not kept.

Fix: the diode, the stages' bias devices and both gate replicas' bias devices
are slvt at half the former density (diode of 2 fins), and the DAC has a tenth
bit, 0.5 to 3.16 times the nominal current in the same eighth-fin steps. The
diode then sits at 0.30 V at the nominal code and 0.45 V at the top code, which
delivers 2.94 times. The bias devices, now saturated on a low foot, made the
ring 8% faster at the former mirror ratio, so that band 15 placed 6.0 GHz at
tap 3 at ff. At 550 fins a stage that was restored, but the span of taps 8 to
24 fell to 5.7 to 9.7% of frequency at ss against band steps of up to 8.5%,
and the trim-code runs found no stored tap for N = 29 at ss and for N = 30 at
ss with passives low. With 45 control fins and 500 bias fins a stage (the
replica's 18 and 200) calibration stores every ratio at taps 8 to 24 at every
corner and crossing (`python3 -m benches.model --write-trim-codes`, codes 19 to
24, 21 to 54 and 10 to 24 at tt, ss and ff with their crossings).

## 65. Pump code 255 cost a quarter of the pump's gain

The pump's code grew to eight bits. The output pair and its references were
first doubled to 2304 fins, and the steering switches and their drivers to 48
fins, so that code 255 kept its current across the window. The PFD bench at
tt (schematic, code 32) then read a charge a cycle per ps of phase of
33.3 µA for 44.1 µA before, which would have lowered every bandwidth by about
a quarter. The PFD's output inverters at twice the size gave 33.4 µA. The
doubled pair with the former switches gave 39.6 µA, the former pair with the
doubled switches 39.4 µA, a pair of 1152 fins at 80 nm 43.5 µA with I0 sigma
1.24% for 0.99% at tt's trim codes, and 1536 fins at 120 nm 41.3 µA. Fix:
the pair and the switches keep their sizes, and only bit 7 is added. At code
255 the pump gives 426 µA at mid-window at tt and 344 µA at ss, falling to
0.69 and 0.60 of that at vdd − 0.15 V (pump bench, schematic). Codes above
127 come only from the replica in lock, with vctrl on a stored tap between
taps 8 and 24, so the window's ends are not reached at those codes.

## 66. Count floor missed at tap 2 after the ring change

With the ring's new bias devices the code-rule pytest over every tap of the
stored tables and their drift squares found one combination below its floor
after both doublings: tap 2 of band 0 at ss, 0.665 V and −40 °C, 228 counts
against 1300, where that band's curve is flattest. It would need a third
doubling and a 20-bit counter. Calibration never stores tap 2, so only a tap
forced there meets it, and it then ends in cal_error with the floor's cause,
as the code rule states. Not mended. The pytest lists it as a miss.

## 67. Check run pulled off lock by the replica at ff

The CI run on tree 2a867fe failed the loop bench at ff: in the transistor
check run, which alone holds the replica, the feedback ran 0.2% fast and the
phase error grew to 35 ps in the eight cycles read for the spur, outside the
lock window. The open-loop run that sets the check run's vctrl held no
replica and read the ring 29 ppm off the target, but the same run with the
replica read +1927 ppm (schematic, ff), since ring and replica pull each
other through their shared drivers. Fix: both open-loop runs that set the
check run's vctrl hold the replica as the check run does, and vctrl is
corrected once more from the second when it is still more than 200 ppm off.

## 68. Pump sigma at code 255 read through the solver's tolerance

The same CI run read pump_sigma_check at 22.3% at ff, at code 255 and
mid-window (perturbation 0.270 ps against 0.220 ps by the 400-seed Monte
Carlo). A sweep of the replica amplifier's load diode from −3 to +3 sigma
(pump deck at ff, schematic) gave a t_err at mid-window that was not a line
of the offset: it jumped by up to 0.09 ps between neighbouring steps against
a slope of 0.067 ps a sigma. The pump decks ran at ngspice's default reltol
of 1e-3, which lets I0 settle anywhere within about 0.5 µA at 535 µA; that
is of the order of the whole mid-window sigma at code 255, which is eight
times smaller than at the window's ends. At reltol 1e-4 the sweep is a
straight line, the same to 0.1 fs as at 1e-5. Fix: the pump decks' sweeps
run at reltol 1e-4 with vntol 1e-5, which two of 470 copies at ff needed to
find their operating point. The pump bench on that tree then read 1.9% at
ff at code 255 and mid-window (0.217 ps against 0.213 ps), and at most 3.0%,
3.1% and 4.5% over every code and level at tt, ss and ff (schematic).

The tight tolerances went at first to every deck of the pump's operating
points, the nominal currents of the model and loop benches included. The
model bench's deck of five codes at five levels, which starts from plain
guesses, then went through gmin stepping for 233 s of the CI run at tt,
against 28 s at the default tolerance (model bench at tt, schematic). Only
the mismatch decks, which start from the nominal pump's operating point, run
at the tight tolerances now; the pump bench's figures come from those alone.

## 69. CI time and CPU over the bound

The CI run on tree a534d25 was green but took 43.9 minutes and 306.9
CPU-minutes, against 42.7 minutes and 289.8 CPU-minutes of the run before the
range was widened. Three causes were found. The nominal pump decks at tight
tolerances cost about 200 s of CPU each (section 68). The loop bench ran its
open-loop runs one after another ahead of the settling run, three of them at
tt when vctrl needed the second correction, and that bench at tt sets the
length of the sign-off stage. And NumPy's OpenBLAS started a thread on every
core for its linear algebra: 3000 solves of 200 × 200 took 21.7 s of CPU
against 3.8 s on one thread for 1.4 times the speed, and the model bench at
tt took 1546 s of CPU with those threads against 1291 s without, with the
same figures to the last digit. Fixes: the tight tolerances stay on the
mismatch decks; the settling decks take the divider's delay from the first
open-loop run at the stored tap's vctrl, so the corrected runs go beside the
settling run and only the check run waits for them (in the loop bench at tt
the corrected and pulled runs, 109 s and 98 s, ran beside the 649 s
settling run, and the chain took 1308 s; schematic); and the benches and the model set
OPENBLAS_NUM_THREADS to 1 unless it is set outside.

The CI run on tree 497f869 with these fixes took 57.7 minutes and 402.9
CPU-minutes (399.1 user, 3.8 sys), on another machine than the run on
a534d25: there the unchanged PFD and comparator benches took 146 and 239 s of
CPU at tt against 117 and 170 s, and the PFD bench alone took 155 s. The two
runs therefore cannot be set against each other, and no run of the tree
before this work was made on this machine. In that run the spec stage took
2290 s, led by the loop bench at ff, which signoff starts only when the first
oscillator bench ends (about 670 s in) and which then took 1620 s; the faults
took 1081 s, led by the model bench under rz_third (1373 to 1580 s of CPU a
corner) and the flow under fb_period_tenfold_short (1963 s). The CI stays over
its aim of 30 minutes and 200 CPU-minutes, and the row ci_budget of the
pending list holds it.
