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
is `signoff run`) on commit 6cbb64f, on a clean clone. The transistor figures are from the
schematic with estimated wire loads, since no analog block is drawn. Each names
the bench of `signoff/moiety_clock.toml` that printed it and whether it comes
from the schematic, the model or the RTL.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band | at most 6.0 GHz | 3.96 GHz | 2.87 GHz | 5.48 GHz | osc, schematic |
| Highest frequency of the fastest band | at least 7.75 GHz | 11.56 GHz | 8.83 GHz | 15.03 GHz | osc, schematic |
| Least overlap of adjacent bands | at least 10% | 44.2% | 23.6% | 60.0% | osc, schematic |
| Bandwidth after trim, N = 24 to 31, ±3σ of I0 | 8 to 13 MHz | 8.91 to 10.04 MHz | 9.17 to 10.32 MHz | 8.55 to 9.68 MHz | model, calibrated with the logic's rule on the corner's block runs |
| Phase margin after trim, with the reference sampling delay | at least 50° | 54.5° | 52.6° | 53.5° | model |
| Integrated jitter at 7.75 GHz, 10 kHz to 100 MHz | at most 5 ps (stretch 4) | 1.14 ps | 1.24 ps | 1.12 ps | model, an estimate from the ISF and .noise |
| Relock from standby to within 10 ps of the settled phase | at most 1 µs | 272 ns | 348 ns | 264 ns | model, from each ratio's offset between the stored tap and the lock point plus a count, with the ring and divider restart from a transistor run |
| Lock at N = 31 from preset codes, 20 mV and 200 ps off | 1 | 1 | 1 | 1 | loop, settling run and transistor check run (schematic) |
| Lock detect within the run | 1 | 1 (lock rose at 376 ns) | 1 | 1 | loop, settling run with the logic in co-simulation (schematic and RTL) |
| Reference spur | at most −32 dBc | −45.7 dBc | −56.7 dBc | −43.2 dBc | loop, spectrum of clk_out over eight cycles in lock of the transistor check run, the tracking comparator included (schematic) |
| Static phase error with 3σ of pump mismatch | at most 25 ps | 2.5 ps | 3.9 ps | 2.4 ps | loop settling run and pump perturbation (schematic) |
| Power at 7.75 GHz, buffer into 20 fF included | at most 13 mW at tt | 4.28 mW | 3.48 mW | 5.78 mW | loop, transistor check run with the replica and its prescaler running (schematic), plus 0.70 mW of logic from the routed layout at the typical corner |
| Model against the transistor loop, phase-step response | at most 20% | 4.3% | 8.4% | 7.6% | loop (model and schematic) |
| Pump sigma, perturbation against 400-seed Monte Carlo | at most 20% apart | 4.5% | 4.9% | 4.4% | pump, schematic, at the corner's lowest and highest trim codes |
| Drift cases that fail after calibration, 0.665 to 0.735 V and −40 to 125 °C, with the tracker and the replica | at most 0 of 40 | 4 | 15 | 4 | model on the corner's transistor ring and replica at the tracking DAC's codes, each case at three sigma of the replica's offset either way; missed, see below |
| Replica's chord ratio against the ring's slope ratio across the drift square, taps 8, 16 and 24, three sigma of offset | at most 5% | 30.3% | 36.8% | 29.3% | model on the ring and replica runs; missed, see below |
| Largest spur that is not a reference harmonic | at most −40 dBc | −46.1 dBc | −67.3 dBc | −54.3 dBc | loop, ten-cycle transistor run with the replica running (schematic) |
| Logic's self-checking bench around the model | 0 failures | 0 of 3790 checks | | | logic, RTL in Verilator (cocotb) around the three corners' stored tuning tables, drift cases with the tracker and the replica included |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| Setup and hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.050 and 0.019 ns | | | flow, layout |
| Routing violations of the logic | 0 | 0 | | | flow, layout |

The design review's own rows are in the same run. The pump's unit current has
0.99%, 0.85% and 1.28% σ at tt, ss and ff (at most 1.5%), at the lowest and highest
trim codes of each corner and of the crossings moved from it. The PFD's gain between
±2 ps is 139%, 121% and 151% of that between ±20 ps (at least 80%), so it has no
dead zone. The ring's bias settles in 18.2, 22.8 and 13.7 µs against the
sequencer's wait of 32.8 µs. The counted slope lies within 0.30%, 0.58% and
0.30% of the local slope at tt, ss and ff (at most 2%). The comparator's offset
with three sigma is 0.32, 0.47 and 0.34 mV (at most 1 mV) with tap r switching
every cycle, and it made no wrong decision. The replica runs within 0.09%,
0.08% and 0.09% of the ring at taps 8, 16 and 24, and its prescaler counts
every edge up to 9.5, 8.9 and 9.7 GHz, 10% above the fastest replica frequency
of a stored band. The divider counts every ratio at 6.0 GHz and
at its fast case of 10.46, 9.76 and 10.11 GHz. The jitter at tt is led by the
ring (0.81 ps), the ring's bias (0.51 ps) and RZ (0.47 ps).
`doc/phase_noise.png` plots the phase noise by source at tt from `make jitter`,
a run of the same estimate trimmed to the 9.5 MHz design crossover (1.14 ps).
`doc/lock_transient.png` is the settling run of the loop bench at tt.

At fixed vctrl the ring moves 6.4% for a 5% supply step at tt (6.5% at ss and
5.5% at ff), because every bias current follows the supply and the ring is only
lightly starved. The tracker (the DAC pll_trkdac on the ring's bias, the
comparator in the analog core and the logic) holds vctrl on the stored tap, and
the replica sets the pump code from its own count, so the loop gain follows the
ring's slope. On the model's drift cases, run on the corner's transistor ring
and replica at the DAC's codes, drift_hold is still missed in 4, 15 and 4 of 40
cases (15, 28 and 16 with the former schedule on the DAC's code). The offset
between the replica's control and the ring's is 27.3 mV at three sigma
(`make replica-mismatch` at tt), five times the plan's estimate, because the
pmos gate replicas of both have single-fin control devices, so the replica's
tracking row reads 29 to 37% at stored tap 8 against 5% and most failing cases
lie at taps 8 to 13. Gate replicas fifty times larger would cost 4.3 mW and
still leave tap 8 above 5%, because the stages' own control devices give
2.8 mV at three sigma where tap 8 needs under 2.4 mV. At ss the DAC's upward range (15.5% against 19.3% of
drift) runs out toward 0.665 V and 125 °C, where the ring is limited by its own
switches. Section 7 of the datasheet gives the drift tolerance, and the ring's
supply sensitivity of 7.2, 6.1 and 3.6 GHz/V, with the supply noise of 27, 34
and 52 nV/√Hz that doubles the jitter. These items stand on the pending list.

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
CI prints. `doc/margins.md` gives every row with doubled wire loads and every bench at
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
