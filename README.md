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
     ▲       │ win      code│    │ tap       band│      │ ib    │
     │    ┌──▼──────────────┴┐ ┌─┴─────┐         │   ┌──┴───┐   │
     │    │ logic            ├►│ taps  │         │   │ bias ├─► pump (iu, ib)
     │    │ calibration,     │ └───────┘         │   └──────┘   │
     │    │ sequencer, lock, ├───────────────────┘              │
     │    │ registers        │                                  │
     │    └──▲───────────────┘                                  │
     │       │ count                                            │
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
stored tap from a chord of taps 8 and 24. It then counts at s − 8, s − 4, s + 4
and s + 8 and sets the pump code from (8·Δn4 − Δn8)/3, which cancels most of
the curvature of the ring's tuning curve. Lock is declared after 64 reference
cycles inside the PFD's window. Standby holds every code, and wake closes the
loop again without a calibration. A calibration from reset to a closed loop
takes 30074 reference cycles (120 µs), and wake takes 11 cycles.

The registers sit on the reference clock behind a 4-bit address and 16-bit
data port. The following table gives them with their reset values.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable (1), bit 1 standby (0), bit 2 start_cal (write 1, reads 0), bit 3 skip_cal (0), bit 4 auto_recal (0) |
| 1 | RATIO | [3:0] N − 16 (15) |
| 2 | BAND | [3:0] band, read back or preset for skip_cal (8) |
| 3 | ICP | [6:0] pump code, read back or preset (32) |
| 4 | TAP | [4:0] stored tap, read back or preset (16) |
| 5 | STATUS | bit 0 locked, bit 1 lost, bit 2 cal_done, bit 3 cal_error, [7:4] cause (1 count floor, 2 code range, 3 tap range, 4 handshake time-out, 5 aborted) |
| 6 to 9 | COUNT_A to COUNT_D | counts at s − 8, s + 8, s − 4 and s + 4 of the last calibration |

The standby pin and CTRL.standby are ORed. With enable set, the sequencer starts
by itself after reset.

## 1. Results

The following table gives the figures of the specification at the three
sign-off corners: tt at 0.70 V and 25 °C, ss at 0.665 V and 125 °C with
passives 15% high, and ff at 0.735 V and −40 °C with passives 15% low. Every
figure comes from the whole sign-off run of `.ci/run` on commit RUN_COMMIT.
The transistor figures are from the schematic with estimated wire loads, since
no analog block is drawn. Each names the bench of `signoff/moiety_clock.toml`
that printed it and whether it comes from the schematic, the model or the RTL.

RESULTS_TABLE

A transistor deck of the whole PLL costs about 8 s of CPU a simulated nanosecond,
so a settling run of 110 to 160 reference cycles would take over 30 minutes a
corner. The loop bench therefore uses the two runs that the specification
allows. The settling run keeps the reference buffer, bias, taps, PFD, pump and
filter on transistors, with the ring and the divider fitted to their benches at
that corner, and the logic runs beside it in co-simulation (ngspice d_cosim with
Icarus) from preset codes, fed by the transistor PFD's window flag. The run
stops 16 cycles after the logic's lock output has risen. The check run has every
block on transistors for ten reference cycles. It starts at the lock phase, and
the spur and power are read from its first eight cycles. Its last two cycles
move the reference 60 ps ahead, and the run shows a count of 31 and a
correction of the right sign.

The phase-domain model takes every parameter from block runs at its corner:
each band's tuning curve, the pump's charge per second of phase error from a
PFD, pump and filter run, I0 and its mismatch, the filter, and the PFD's and
divider's delays. It calibrates with the logic's own rule at N = 24 to 31 and
gives the bandwidth, phase margin, relock and jitter rows. The jitter is an
estimate from the ring's impulse sensitivity function and `.noise` at bias
points across the cycle, because ngspice has no periodic noise analysis and its
devices are silent in transient. The kit's model cards set no noise parameters,
so the compact model's defaults apply. `doc/phase_noise.png` gives the phase
noise by source at tt.

Rows not met yet and parts not built yet are listed in `signoff/pending`, which
CI prints. `doc/margins.md` gives the runs at the crossings of the corners and
with doubled wire loads, and `doc/failures.md` the design failures met so far.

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
corner (`CORNER=ss_0p665V_125C` picks another). `make logic` runs the logic's
self-checking bench around the model at the three corners.

The project needs these tools on the machine: ngspice 45 with OSDI and the
d_cosim code model for Icarus, the ASAP7 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command. `signoff run` judges every
row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## 3. Files

The following table gives the layout of the repository.

| Folder | Contents |
|---|---|
| spice/ | one block a file, and pll_divider.sp, pll_core.sp and pll_top.sp above them |
| rtl/ | the logic in SystemVerilog, one module a file, top pll_logic |
| tb/ | the logic's self-checking bench (cocotb and Icarus), its reset test and the co-simulation wrapper |
| benches/ | the bench scripts that `signoff` runs, and the behavioural loop deck |
| model/ | the phase-domain model, its calibration rule and ring plant, the jitter estimate, the filter sizing and the trim codes |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, cases/ (the stored tuning tables, generated), faults/ (the planted faults) |
| doc/ | design review table, design failure notes, margins, and the plots that `make loop`, `make osc` and `make jitter` write |
