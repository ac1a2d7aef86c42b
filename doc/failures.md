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

## 4. Ring in the loop faster than in its own bench

With the same band and vctrl the ring in the whole PLL ran up to 0.8% away from the
oscillator bench's figure because its loads differ. The check run started in lock
therefore drifted by 30 ps a cycle. The loop bench now measures the ring's open-loop
frequency in the whole PLL and moves vctrl by the frequency error over KVCO before
the check run.
