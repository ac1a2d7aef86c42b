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
frequency does not follow temperature. The logic that runs the calibration is
not built yet.

## 1. Results

The following table gives the figures of the specification at the typical
corner (tt, 0.70 V, 25 °C). Every figure comes from the schematic with estimated
wire loads, since no analog block is drawn, and from the whole sign-off run of
`.ci/run`. Each names the bench of `signoff/moiety_clock.toml` that printed it.

| Figure | Limit | Typical | Bench, run |
|---|---|---|---|
| Lowest frequency of the slowest band | at most 6.0 GHz | 3.93 GHz | osc, schematic |
| Highest frequency of the fastest band | at least 7.75 GHz | 11.53 GHz | osc, schematic |
| Least overlap of adjacent bands | at least 10% | 44.6% | osc, schematic |
| KVCO at 7.75 GHz (band 4) | none | 4.4 GHz/V | osc, schematic |
| Lock at N = 31 from preset codes, 20 mV and 200 ps off | 1 | 1 | loop, settling run and transistor check run |
| Reference spur | at most −32 dBc | −55 dBc | loop, transistor check run, spectrum of clk_out |
| Static phase error with 3σ of pump mismatch | at most 25 ps | 5.0 ps | loop settling run and pump perturbation |
| Power at 7.75 GHz, buffer into 20 fF included | at most 13 mW | 2.6 mW | loop, transistor check run |
| Pump sigma, perturbation against 400-seed Monte Carlo | at most 20% apart | 1.17 ps against 1.17 ps, at most 4.3% apart over both codes and three vctrl levels | pump, schematic |
| Bandwidth, phase margin, jitter, relock | see the specification | not measured | the phase-domain model is not built yet |
| Lock detect | 1 | not measured | the logic is not built yet |

A transistor deck of the whole PLL costs about 8 s of CPU a simulated nanosecond,
so a settling run of 150 reference cycles would take over 30 minutes a corner.
The loop bench therefore uses the two runs that the specification allows. The
settling run keeps the reference buffer, bias, taps, PFD, pump and filter on
transistors, with the ring and the divider fitted to their benches at that
corner. The check run has every block on transistors for ten reference cycles,
started near lock, and shows a count of 31 and a correction of the right sign.
Figures at the slow and fast corners, and every row of the specification, are
printed by `signoff run signoff/moiety_clock.toml`. Rows not met yet and parts
not built yet are listed in `signoff/pending`. `doc/margins.md` gives the runs
at the crossings of the corners and with doubled wire loads.

## 2. Set-up and use

Two commands set up and run everything on a fresh machine with the tools below:

```
make loop     # the closed loop at the typical corner, with doc/lock_transient.png
make test     # the tests
```

Both create a Python environment in `build/venv` with NumPy, SciPy, Matplotlib
and pytest from PyPI. `make signoff` runs the sign-off, and `make osc` and
`make pump` run single benches (`CORNER=ss_0p665V_125C` picks another corner).

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges every
row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## 3. Files

The following table gives the layout of the repository.

| Folder | Contents |
|---|---|
| spice/ | one block a file, pll_divider.sp, pll_core.sp and pll_top.sp above them, and the generators of two netlists |
| benches/ | the bench scripts that `signoff` runs, and the behavioural loop deck |
| model/ | the closed-form filter sizing |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest |
| doc/ | design review table, design failure notes, margins, and the plots that `make loop` and `make osc` write |
