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
