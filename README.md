# moiety-clock

moiety-clock is the forwarded-clock PLL of a die-to-die link. It is an integer-N
charge-pump PLL on the ASAP7 FinFET kit at 0.7 V ±5% from −40 to 125 °C. A
250 MHz reference and ratios N = 24 to 31 give 6.0 to 7.75 GHz at an output that
drives 20 fF. The design is pre-layout on predictive models, with ideal resistors
and capacitors that spread ±15% over the corners.

```
                  up, dn                 vctrl                    out
 ref_in ─►┌─────┐───────►┌───────────┐───┬───►┌─────────────┐───┬───►┌────────┐─► clk_out
          │ PFD │        │ pump      │  [Z]   │ ring VCO    │   │    │ buffer │   (20 fF)
     fb ─►└──┬──┘        └──▲────▲───┘        └──▲──────▲───┘   │    └────────┘
     ▲       │ win      code│    │ tap s     band│  vbn │ ib    │
     │    ┌──▼──────────────┴┐ ┌─┴─────┐         │   ┌──▼───┐   │
     │    │ logic            ├►│ taps  │ tap r   ├──►│ ring │   │
     │    │ calibration,     │ │ two   ├────────────►│ rep- │   │
     │    │ sequencer, lock, │ │ muxes │         │   │ lica │   │
     │    │ tracker, replica │ └───────┘         │   └──┬───┘   │
     │    │ count, registers ├───────────────────┘      │ ÷8    │
     │    └──▲────────▲──────┘ rep_clk                  │       │
     │       │ count  └─────────────────────────────────┘       │
     └───────┴────────── divider, four 2/3 cells, TSPC first ◄──┘
```

The loop gain is calibrated ratiometrically. The taps that the calibration forces
onto the control node are fixed fractions of the supply, and the pump's unit
current is a fraction of the same supply across a resistor of the loop filter's
type. A pump code that holds the count difference between two taps constant
therefore sets I0·KVCO·RZ/N free of the resistor, supply and KVCO spread. The
ring's own bias comes from the same supply-over-resistor current, so its
frequency does not follow temperature.

After reset the logic waits 8192 reference cycles for the bias and the ring's
bias low-pass, searches the 16 bands by counting divider edges at the middle
tap, keeps the nearer of the two bands that bracket the target, and places the
stored tap from a chord of taps 8 and 24. Where that tap falls outside taps 8
to 24, the other bracketing band is taken, so the stored tap stays off the
tuning curve's knees. It then counts the widest pair of
chords s ± h and s ± 2h that fits the string (h = 4, 2 or 1) and sets the pump
code from (8·Δn_h − Δn_2h)/3, which cancels most of the curvature of the ring's
tuning curve. Lock is declared after 64 reference cycles inside the PFD's
window. Once locked, a clocked comparator watches vctrl against the stored tap
and the logic's tracker steps a DAC on the ring's bias current, so that vctrl
stays on the tap where the slope was counted while the supply and temperature
drift. A replica of the ring (pll_vco_rep, the ring's stages at 1/2.5 of their
fins) runs on the ring's low-passed bias and band bits, with its control on a
second tap, tap r, from a tap string of its own. A divide-by-8 prescaler feeds
its own counter in the logic, which counts it for 8192 reference cycles at each
of s − 4 and s + 4 at calibration and once every 16,684 cycles (66.7 µs) in
lock, and sets the pump code to code_cal × Δn_rep,cal / Δn_rep, rounded, so the
loop gain follows the ring's slope through drift. Standby holds every code, and wake
closes the loop again without a calibration. A calibration from reset to a
closed loop takes about 79,000 reference cycles (0.32 ms) at stored taps 8 to
23 and up to 1.9 ms at the ends of the string in the RTL simulation, and wake
from the standby pin takes 11 cycles.

The registers sit on the reference clock behind a 4-bit address and 16-bit
data port. The following table gives them with their reset values.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable (1), bit 1 standby (0), bit 2 start_cal (write 1, reads 0), bit 3 skip_cal (0), bit 4 auto_recal (0), bit 5 track_en (1) |
| 1 | RATIO | [3:0] N − 16 (15), 8 to 15; below 8 a calibration does not start (cause 7) |
| 2 | BAND | [3:0] band, read back or preset for skip_cal (8) |
| 3 | ICP | [7:0] calibrated pump code, read back or preset (32) |
| 4 | TAP | [4:0] stored tap, read back or preset (16) |
| 5 | STATUS | bit 0 locked, bit 1 lost, bit 2 cal_done, bit 3 cal_error, [7:4] cause (1 count floor, 2 code range, 3 tap range, 4 handshake time-out, 5 aborted, 6 replica, 7 RATIO below 8, 8 re-trim), bit 8 track_limit (trk at an end, or the replica's code clamped) |
| 6 to 9 | COUNT_A to COUNT_D | bits 15:0 of the 19-bit counts at s − 2h, s + 2h, s − h and s + h of the last calibration |
| 10 | COUNT_HIGH | bits 18:16 of COUNT_A to COUNT_D in bits 2:0 to 11:9, the doublings of the last slope count in bits 13:12 |
| 11 | TRACK | tracking DAC code, read back or preset (nominal code after calibration) |
| 12 | REPLICA | the replica's last chord Δn_rep, counts of the prescaled replica between s − 4 and s + 4 in 8192 cycles |
| 13 | REPLICA_CAL | the replica's chord at calibration, Δn_rep,cal |

The standby pin and CTRL.standby are ORed. With enable set, the sequencer starts
by itself after reset.

The datasheet (`doc/datasheet.md`) gives the pins, operation and errors, every
row at every corner with its margin, doubled-wire margin and crossings, the
jitter by source, the tracking DAC against the drift, the logic's layout and the planted
faults.

## 1. Results

The following table gives the figures of the specification at the three
sign-off corners: tt at 0.70 V and 25 °C, ss at 0.665 V and 125 °C with
passives 15% high, and ff at 0.735 V and −40 °C with passives 15% low. Every
figure comes from the sign-off of the CI run (`bash .ci/run`, whose last stage
is `signoff run`) on commit 497f869, on a clean clone. The transistor figures are from the
schematic with estimated wire loads, since no analog block is drawn. Each names
the bench of `signoff/moiety_clock.toml` that printed it and whether it comes
from the schematic, the model or the RTL.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band | at most 6.0 GHz | 3.78 GHz | 2.84 GHz | 5.18 GHz | osc, schematic |
| Highest frequency of the fastest band | at least 7.75 GHz | 11.83 GHz | 9.11 GHz | 15.39 GHz | osc, schematic |
| Least overlap of adjacent bands over the whole control window (taps 0 to 31) | at least 10% | 47.1% | 26.7% | 60.2% | osc, schematic |
| Bandwidth after trim, N = 24 to 31, ±3σ of I0 | 8 to 13 MHz | 9.07 to 10.31 MHz | 9.34 to 10.79 MHz | 8.64 to 9.50 MHz | model, calibrated with the logic's rule on the corner's block runs |
| Phase margin after trim, with the reference sampling delay | at least 50° | 54.2° | 51.8° | 53.5° | model |
| Integrated jitter at 7.75 GHz, 10 kHz to 100 MHz | at most 5 ps (stretch 4) | 1.33 ps | 1.41 ps | 1.42 ps | model, an estimate from the ISF and .noise |
| Relock from standby to within 10 ps of the settled phase | at most 1 µs | 276 ns | 348 ns | 256 ns | model, from each ratio's offset between the stored tap and the lock point plus a count, with the ring and divider restart from a transistor run |
| Lock at N = 31 from preset codes, 20 mV and 200 ps off | 1 | 1 | 1 | 1 | loop, settling run and transistor check run (schematic) |
| Lock detect within the run | 1 | 1 (lock rose at 376 ns) | 1 | 1 | loop, settling run with the logic in co-simulation (schematic and RTL) |
| Reference spur | at most −32 dBc | −59.7 dBc | −56.5 dBc | −49.0 dBc | loop, spectrum of clk_out over eight cycles in lock of the transistor check run, the tracking comparator included (schematic) |
| Static phase error with 3σ of pump mismatch | at most 25 ps | 5.4 ps | 3.8 ps | 4.6 ps | loop settling run and pump perturbation (schematic) |
| Power at 7.75 GHz, buffer into 20 fF included | at most 13 mW at tt | 4.23 mW | 3.47 mW | 5.55 mW | loop, transistor check run with the replica and its prescaler running (schematic), plus 0.70 mW of logic from the routed layout at the typical corner |
| Model against the transistor loop, phase-step response | at most 20% | 4.5% | 4.4% | 6.7% | loop (model and schematic) |
| Pump sigma, perturbation against 400-seed Monte Carlo | at most 20% apart | 3.0% | 3.1% | 4.5% | pump, schematic, at the corner's lowest and highest trim codes |
| Drift cases that fail after calibration, 0.665 to 0.735 V and −40 to 125 °C, with the tracker and the replica | at most 0 of 40 | 2 | 4 | 5 | model on the corner's transistor ring and replica at the tracking DAC's codes, each case at three sigma of the replica's offset either way; missed, see below |
| Replica's chord ratio against the ring's slope ratio across the drift square, taps 8, 16 and 24, three sigma of offset | at most 5% | 30.9% | 31.9% | 32.6% | model on the ring and replica runs; missed, see below |
| Largest spur that is not a reference harmonic | at most −40 dBc | −53.4 dBc | −62.8 dBc | −55.1 dBc | loop, ten-cycle transistor run with the replica running (schematic) |
| Logic's self-checking bench around the model | 0 failures | 0 of 3975 checks | | | logic, RTL in Verilator (cocotb) around the three corners' stored tuning tables, drift cases with the tracker and the replica included |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| Setup and hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.055 and 0.018 ns | | | flow, layout |
| Routing violations of the logic | 0 | 0 | | | flow, layout |

The design review's own rows are in the same run. The pump's unit current has
1.00%, 0.82% and 1.30% σ at tt, ss and ff (at most 1.5%), at the lowest and highest
trim codes of each corner and of the crossings moved from it. The PFD's gain between
±2 ps is 139%, 121% and 151% of that between ±20 ps (at least 80%), so it has no
dead zone. The ring's bias settles in 18.5, 23.2 and 13.9 µs against the
sequencer's wait of 32.8 µs. The counted slope lies within 0.35%, 0.26% and
0.43% of the local slope at tt, ss and ff (at most 2%). The comparator's offset
with three sigma is 0.32, 0.47 and 0.34 mV (at most 1 mV) with tap r switching
every cycle, and it made no wrong decision. The replica runs within 0.09%,
0.07% and 0.11% of the ring at taps 8, 16 and 24, and its prescaler counts
every edge up to 9.5, 9.2 and 10.2 GHz, above the fastest replica frequency
of a stored band plus 10% (9.4, 9.1 and 10.0 GHz). The divider counts every ratio at 6.0 GHz and
at its fast case of 10.65, 10.08 and 10.68 GHz. The jitter at tt is led by the
ring (0.93 ps), the ring's bias (0.64 ps) and RZ (0.56 ps).
`doc/phase_noise.png` plots the phase noise by source at tt from `make jitter`,
a run of the same estimate trimmed to the 9.5 MHz design crossover (1.38 ps, on
tree 497f869), and `doc/tuning_curves.png` is from `make osc` at tt on the same
tree. `doc/lock_transient.png` is the settling run of the loop bench at tt on an
earlier tree, before the ring's stages and bias devices changed; it was not
made again.

At fixed vctrl the ring moves 6.2% for a 5% supply step at tt (6.1% at ss and
5.3% at ff), because every bias current follows the supply and the ring is only
lightly starved. The tracker (the DAC pll_trkdac on the ring's bias, the
comparator in the analog core and the logic) holds vctrl on the stored tap, and
the replica sets the pump code from its own count, so the loop gain follows the
ring's slope. The DAC reaches up to 3.16 times the ring's nominal current on
slvt bias devices, which covers the drift with a fifth to spare at the square's
slowest point at every corner at tap 16 (47.8% against 19.7% needed at ss), and
the pump code has eight bits. On the model's drift cases, run on the corner's
transistor ring and replica at the DAC's codes, no case runs out of range any
more, but drift_hold is still missed in 2, 4 and 5 of 40 cases at tt, ss and ff
(4, 15 and 4 before the DAC was widened, 15, 28 and 16 with the former schedule
on the DAC's code). Every failing case lies at stored taps 8 to 14. The offset
between the replica's control and the ring's is 29.1 mV at three sigma (`make
replica-mismatch` at tt), five times the plan's estimate, because the pmos gate
replicas of both have single-fin control devices, so the replica's tracking row
reads 31 to 33% at stored tap 8 against 5%. Gate replicas fifty times larger
would cost 4.3 mW and still leave tap 8 above 5%, because the stages' own
control devices give 2.8 mV at three sigma where tap 8 needs under 2.4 mV. At
ss the DAC's upward range at the highest stored tap, 24, is 30.3% against 19.8%
needed, and downward at the fastest point 20.8% against 16.4%, so its spare is
0.53 and 0.27 there, above the fifth asked for (oscillator bench, schematic). Section 7 of the datasheet gives the drift
tolerance, and the ring's supply sensitivity of 6.8, 6.6 and 3.5 GHz/V, with the
supply noise of 34, 36 and 69 nV/√Hz that doubles the jitter. These items stand
on the pending list.

A transistor deck of the whole PLL costs about 8 s of CPU a simulated nanosecond,
so a settling run of 110 to 160 reference cycles would take over 30 minutes a
corner. The loop bench therefore uses the two runs that the specification
allows. The settling run keeps the reference buffer, bias, taps, PFD, pump and
filter on transistors, with the ring and the divider fitted to their benches at
that corner, and the logic runs beside it in co-simulation (ngspice d_cosim with
Icarus) from preset codes, fed by the transistor PFD's window flag. The run
stops 8 cycles after the logic's lock output has risen. The check run has every
block on transistors for ten reference cycles. It starts at the lock phase, and
the spur and power are read from its first eight cycles. Its last two cycles
move the reference 60 ps ahead, and the run shows a count of 31 and a
correction of the right sign.

The phase-domain model takes every parameter from block runs at its corner:
each band's tuning curve, the pump's charge per second of phase error from a
PFD, pump and filter run at the middle calibrated code (taken at every code as
the same share of its DC current), I0 and its mismatch, the filter, and the
PFD's and divider's delays. It calibrates with the logic's own rule at N = 24
to 31 and gives the bandwidth, phase margin, relock and jitter rows. The jitter is an
estimate from the ring's impulse sensitivity function and `.noise` at bias
points across the cycle, because ngspice has no periodic noise analysis and its
devices are silent in transient. The kit's model cards set no noise parameters,
so the compact model's defaults apply.

Rows not met yet and parts not built yet are listed in `signoff/pending`, which
CI prints. The release check (`signoff run signoff/moiety_clock.toml --release`)
was run once, on commit 497f869 on a clean clone with an empty HOME. It ended
SIGNOFF FAIL, the verdict of a release run with anything open: 36 of 43 items
of the specification passed, the seven that failed are drift_hold,
replica_tracking_pct and the five quadrature rows, all on the pending list, and
all six planted faults were caught. It took 53.5 minutes. `doc/margins.md` gives every row with doubled wire loads and every bench at
the crossings (`make margins`, `make crossings`, outside CI), and `doc/failures.md` the design failures met so far.

## 2. Set-up and use

Two commands set up and run everything on a fresh machine with the tools below:

```
make loop     # the closed loop at the typical corner, with doc/lock_transient.png
make test     # the tests
```

Both create a Python environment in `build/venv` with NumPy, SciPy, Matplotlib,
pytest and cocotb from PyPI, and install Icarus Verilog from the Debian packages
where it is missing. `make signoff` runs the sign-off, and `make osc`,
`make pump`, `make pfd`, `make model` and `make jitter` run single benches at one
corner (`CORNER=ss_0p665V_125C` picks another). `make precharge-comparator`
runs the precharge bench with the clocked comparator on every case, which needs
steps of 10 ps and stays outside CI. `make replica-mismatch` perturbs the control devices
of ring and replica over the drift square against a fixed-seed Monte Carlo
(about 80 CPU-minutes at one corner), also outside CI. `make logic` runs the logic's
self-checking bench around the model at the three corners, and `make flow` takes
the logic through the stock OpenROAD flow and draws `doc/logic_layout.png`.

The project needs these tools on the machine: ngspice 45 with OSDI and the
d_cosim code model for Icarus, Verilator 5 for the logic bench, the ASAP7 kit
under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and
Yosys, and `signoff`, the sign-off command. `signoff run` judges every
row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## 3. Files

The following table gives the layout of the repository.

| Folder | Contents |
|---|---|
| spice/ | one block a file (the ring's replica pll_vco_rep and its prescaler pll_prescale among them), and pll_divider.sp, pll_core.sp and pll_top.sp above them |
| rtl/ | the logic in SystemVerilog, one module a file, top pll_logic |
| tb/ | the logic's self-checking bench (cocotb and Verilator), its reset test (Icarus) and the co-simulation wrapper |
| benches/ | the bench scripts that `signoff` runs, the block runs that feed the model (tuning, ISF kicks, .noise, PFD timing, restart), the behavioural loop deck and the stored trim codes (generated) |
| model/ | the phase-domain model alone, which imports nothing from benches/ (loop, calibration rule, ring plant, filter sizing and the jitter sums) |
| signoff/ | the configuration, the locked limits and the pending list |
| flow/ | the logic's ORFS configuration, SDC, power script and layout picture script, and the stored logic power (generated) |
| tests/ | pytest, cases/ (the stored tuning and pushing tables and the ring's answer to the tracking DAC, all generated from the oscillator deck for the logic bench's plant, and report excerpts), faults/ (the planted faults) |
| doc/ | datasheet, design review table, design failure notes, margins, and the plots that `make loop`, `make osc`, `make jitter` and `make flow` write |
