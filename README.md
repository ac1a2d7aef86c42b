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
wire loads, since no analog block is drawn. Each names the bench of
`signoff/moiety_clock.toml` that printed it.

RESULTS_TABLE

Figures at the slow and fast corners, and every row of the specification, are
printed by `signoff run signoff/moiety_clock.toml`. Rows not met yet and parts
not built yet are listed in `signoff/pending`.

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
| doc/ | design review table, design failure notes, plots |
