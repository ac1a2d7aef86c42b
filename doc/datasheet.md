# moiety-clock datasheet

## 1. Description

moiety-clock is the forwarded-clock PLL of a die-to-die link, an integer-N
charge-pump PLL on the ASAP7 FinFET kit. It multiplies a 250 MHz reference by
N = 24 to 31 to give 6.0 to 7.75 GHz at an output that drives 20 fF, from a
0.7 V ±5% supply between −40 and 125 °C. The loop gain is calibrated
ratiometrically, so its bandwidth stays inside 8 to 13 MHz over process,
supply, temperature and ratio without a stored trim table.

The analog blocks are hand-written SPICE on the kit's predictive models with
ideal resistors and capacitors that spread ±15% over the corners and estimated
wire loads. None is drawn. The logic is SystemVerilog, drawn on ASAP7 by the
kit's stock OpenROAD flow. Every figure in this datasheet names the run that
made it and whether it comes from the schematic, the phase-domain model, or the
RTL and its flow.

## 2. Block diagram and pins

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

The phase-frequency detector (pll_pfd) drives a pump (pll_pump) whose unit
current I0 is a fraction of the supply across a resistor of the loop filter's
type (pll_bias). The pump's 8-bit code scales I0, and a tap string (pll_taps)
of fixed supply fractions lets the logic force the control node during
calibration. The ring (pll_vco) is a three-stage starved ring with 16 bands of
switched capacitors, biased from the same supply-over-resistor current. The
divider (pll_divider) is a chain of four 2/3 cells with a TSPC first cell and a
retimed output. The PFD's sampler flags every cycle whose phase error lies
inside the lock window (win). A ten-bit current DAC (pll_trkdac, trk[9:0]) on
the bias block's mirror gate adds to the ring's bias current ahead of its
low-pass, and a clocked comparator (pll_comp) compares vctrl with the stored
tap once a reference cycle for the logic's drift tracker. It sits in the
analog core beside the pump and is clocked by the buffered reference, and its
decision reaches the logic's input above. The replica (pll_vco_rep) is the
ring's three stages at 1/2.5 of their fins and band capacitors, so it runs at
the ring's current densities and frequency. Its bias devices sit on the ring's
low-passed bias node vbn, it takes the same band bits and enable, and its
control devices and its own pmos gate replica sit on tap r, which a second mux
selects from a tap string of its own. Its output drives a prescaler of three
TSPC divide-by-two cells (pll_prescale) into the logic's replica counter
(rep_clk, up to about 1.1 GHz).

The following table gives the IP's pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | | 0.7 V ±5% |
| ref_in | input | | 250 MHz reference |
| clk_out | output | | 6.0 to 7.75 GHz into 20 fF |
| rst_n | input | ref_in, synchronised | active-low reset |
| standby | input | ref_in, synchronised | holds every code and stops the ring, divider, PFD and pump |
| lock | output | ref_in | asserted after 64 consecutive cycles inside the lock window |
| addr[3:0] | input | ref_in | register address |
| wdata[15:0] | input | ref_in | register write data |
| we | input | ref_in | register write strobe |
| rdata[15:0] | output | ref_in | register read data |

## 3. Registers

The registers sit on the reference clock behind a 4-bit address and a 16-bit
data port. The following table gives them with their reset values.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable (1), bit 1 standby (0), bit 2 start_cal (write 1, reads 0), bit 3 skip_cal (0), bit 4 auto_recal (0), bit 5 track_en (1) |
| 1 | RATIO | [3:0] N − 16 (15), 8 to 15. Values 0 to 7 are read back but never reach the divider, and a calibration started with them does not run (cause 7) |
| 2 | BAND | [3:0] band, read back or preset for skip_cal (8) |
| 3 | ICP | [7:0] calibrated pump code, read back or preset (32); in lock the pump's pins carry it scaled by the replica's chord |
| 4 | TAP | [4:0] stored tap, read back or preset (16) |
| 5 | STATUS | bit 0 locked, bit 1 lost, bit 2 cal_done, bit 3 cal_error, [7:4] cause, bit 8 track_limit (trk at an end of its range, or the replica's code clamped to 1 to 255) |
| 6 | COUNT_A | bits 15:0 of the count at s − 2h of the last calibration |
| 7 | COUNT_B | bits 15:0 of the count at s + 2h of the last calibration |
| 8 | COUNT_C | bits 15:0 of the count at s − h of the last calibration |
| 9 | COUNT_D | bits 15:0 of the count at s + h of the last calibration |
| 10 | COUNT_HIGH | bits 18:16 of COUNT_A, COUNT_B, COUNT_C and COUNT_D in bits 2:0, 5:3, 8:6 and 11:9, and the doublings of the last slope count in bits 13:12 |
| 11 | TRACK | tracking DAC code, read back or preset; it returns to the nominal code after a calibration |
| 12 | REPLICA | the replica's last chord Δn_rep, prescaled counts between s − 4 and s + 4 in 8192 cycles each |
| 13 | REPLICA_CAL | the replica's chord at calibration, Δn_rep,cal |

The standby pin and CTRL.standby are ORed. With CTRL.enable set, the sequencer
starts by itself after reset. STATUS.cause gives why calibration stopped, as
the following table gives.

| cause | Meaning |
|---|---|
| 1 | a count difference below its floor of 64 counts, or negative, or slope counts that would stay below their floors at four times their length |
| 2 | a pump code outside 1 to 255 |
| 3 | a stored tap outside taps 8 to 24 in both bands that bracket the target |
| 4 | a counter handshake that did not come back (a stopped ring or divider) |
| 5 | calibration aborted by standby or a new start_cal |
| 6 | a replica chord below 64 counts or negative, or a replica count that did not come back (a stopped replica), at calibration or in lock |
| 7 | a calibration started with RATIO below 8, which leaves the loop, band, tap, pump code and tracking code as they were |
| 8 | a re-trim that did not converge within eight rounds |

## 4. Operation

### 4.1 Start-up and calibration

After reset the sequencer waits 8192 reference cycles (32.8 µs) for the bias
and the ring's bias low-pass. It then forces the control node to the middle
tap, searches the four band bits by counting divider edges for 512 reference
cycles a step (band 0 is the fastest), counts the other band that brackets the
target, and keeps the nearer one. A chord of taps 8 and 24 places the stored
tap s by interpolation to the target count. Where that tap lies outside taps 8
to 24, the other bracketing band's chord is counted and its tap taken if it
lies inside, so the stored tap stays off the knees of the tuning curve. Over
the stored taps 8 to 24 the fastest bands at ss do not overlap (7.548 to
7.577 GHz between bands 1 and 2, and 8.172 to 8.227 GHz between bands 0 and 1;
stored tuning table at ss, from the oscillator bench's deck on the schematic,
committed in 8fde92a), though every target N × 250 MHz lies inside one band's
stored taps at the three corners. The slope is then counted on the
widest pair of chords s ± h and s ± 2h that fits the string, and the pump code
is set from D = 8·Δn_h − Δn_2h, which cancels most of the curvature of the
ring's tuning curve. The following table gives the pairs and their count
lengths.

| Stored taps | h | Cycles a count | Calibration time, RTL simulation |
|---|---|---|---|
| 8 to 23 | 4 | 16384 | 281 to 284 µs |
| 4 to 7, 24 to 27 | 2 | 32768 | 544 to 546 µs |
| 2, 3, 28, 29 | 1 | 114688 | 1854 to 1857 µs |

The code is round(3K·w/D) with K = 12566 and a weight w of 4, 4 and 7 for the
three pairs, and D must reach 1300 counts. A slope count whose differences
miss a floor is taken again at the shortest length, two or four times the
pair's, at which those differences would meet every floor, and the code scales
with the length used. At four times it gives up with cause 1. Every stored tap
of the three stored tuning tables meets its floors at its first count, and at
every tap from 2 to 29 of the tables and their drift squares two doublings are
enough. With one doubling a calibration takes up to 0.82 ms at taps 8 to 23 and
1.6 ms at tap 24, and one that fails after every length up to 3.7 ms (count
lengths of the RTL). Because the taps are fractions of
the supply and I0 is a fraction of the supply over a resistor of RZ's type, the
code holds I0·KVCO·RZ/N constant. After every change of tap the sequencer waits
0.6 µs before it counts. A calibration from reset to a closed loop takes about
79,000 reference cycles (0.32 ms) at stored taps 8 to 23 in the RTL simulation.

### 4.2 Closing the loop and lock

The tap buffer holds vctrl at the stored tap, the force switch opens, and the
divider is released from reset on a reference edge. The PFD and the pump are
enabled on the divider's first output edge, so that no latched UP pulse dumps
charge before then. Lock asserts after 64 consecutive reference cycles whose
PFD pulses fall inside the sampler's window (about ±50.5 ps at tt, ±71.7 ps
at ss and ±34.3 ps at ff, PFD bench, schematic), and lost asserts after 4 consecutive
cycles outside it. With CTRL.auto_recal set, lost starts a new calibration.

Once locked, and with CTRL.track_en set, a clocked comparator (pll_comp)
compares vctrl with the stored tap once a reference cycle, and the logic
integrates its decisions into a fractional code of the tracking DAC, whose last
step a first-order ΔΣ dithers. The DAC scales the ring's bias current ahead of
its 64 kHz low-pass, so vctrl stays on the stored tap, where the slope was
counted, while the supply and temperature drift. The ring's sensitivity at a
fixed tap still moves with the supply and temperature, so the pump code follows
the replica. At the end of calibration the replica's chord Δn_rep,cal is counted
beside the ring's slope counts, at taps s − 4 and s + 4 for 8192 cycles each
after 150 cycles of settling. In lock the chord Δn_rep is counted again, one
update every 16,684 cycles (66.7 µs), and the pump code becomes
code_cal × Δn_rep,cal / Δn_rep, rounded half up and clamped to 1 to 255. The
code may jump, because a change of I0 at zero phase error moves no charge.
The integrator moves the DAC by one step every 256 reference cycles at most,
977 steps a millisecond. STATUS.track_limit rises with the DAC at either end of
its range or with the replica's code clamped. The logic bench holds lock through full supply and temperature
swings over 1 ms at every corner, with vctrl within 0.23 mV of the tap (RTL on
the model's plant).

### 4.3 Standby and wake

Standby holds the band, tap, code and tracking code and stops the ring,
divider, PFD and pump. Wake restarts the ring, gives it 8 reference cycles, and
closes the loop at the stored tap without a calibration, 11 cycles after the
standby pin falls. The woken ring starts from the stored tap, whose offset from
the lock point the model takes for every ratio, widened by one count of the
chord either way. The worst wake to within 10 ps of the settled phase is given
in section 5 (relock).

### 4.4 Errors

Calibration fails loudly. cal_error is raised, with its cause, on a count
difference below its floor, a code outside the pump's range, a stored tap
outside taps 8 to 24 in both bracketing bands, a handshake time-out, or a
replica chord below its floor or not counted within its time-out (cause 6,
also in lock, where it opens the loop as a failed re-trim does). Standby or a new start_cal
during calibration aborts it with cause 5, and a woken loop never closes on a
half-written band, tap or code. A standby that aborts a calibration keeps the
request, so that wake calibrates again. After any other cal_error the loop
stays open until start_cal is written or CTRL.enable is cleared and set again.

Drift during standby can leave the woken ring beyond the window's reach, so
that neither lock nor lost asserts. With CTRL.track_en set, no lock within 256
cycles of closing therefore starts a re-trim: with vctrl forced at the stored
tap the ring is counted for 4096 cycles, the DAC is stepped by a quarter of
the count's error, and after 3300 cycles the count is taken again. Every later
step is the error scaled by the count's change over the step before, until the
error is within half a step. Over the whole drift square this converges in at
most six rounds (model, on the ring's runs at the DAC's codes at tt and ss). Eight rounds without that raise cal_error with cause 8,
and CTRL.auto_recal then starts a calibration.

## 5. Characteristics

The sign-off corners are tt at 0.70 V and 25 °C, ss at 0.665 V and 125 °C with
passives 15% high, and ff at 0.735 V and −40 °C with passives 15% low. The
doubled-wire and crossing margins are from the runs of the margins document,
which were made on an earlier tree (section 8).

<!-- rows: begin -->
Generated by `python3 -m benches.datasheet` from the CI run (bash .ci/run) on a clean clone on tree 497f869, and from the doubled-wire and crossing blocks of the margins document.

The following table gives every row of the specification and every own row, with the figure and its margin in brackets at each corner, the least margin with doubled wire loads and at the crossings, where the figure comes from, and whether the row stands on the pending list. A negative margin is a miss.

| Row | Limit | tt | ss | ff | Doubled wires | Crossings | From | Open |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 6 GHz | 3.777 (+2.22) | 2.839 (+3.16) | 5.179 (+0.821) | +0.543 | +1.02 | schematic |  |
| range_high | ≥ 7.75 GHz | 11.83 (+4.08) | 9.107 (+1.36) | 15.39 (+7.64) | +0.954 | +1.43 | schematic |  |
| band_overlap | ≥ 10 % | 47.05 (+37.1) | 26.73 (+16.7) | 60.22 (+50.2) | +14.3 | +10.2 | schematic |  |
| bandwidth_low | ≥ 8 MHz | 9.066 (+1.07) | 9.335 (+1.33) | 8.636 (+0.636) | +0.528 | +0.601 | model |  |
| bandwidth_high | ≤ 13 MHz | 10.31 (+2.69) | 10.79 (+2.21) | 9.498 (+3.5) | +2.7 | +1.79 | model |  |
| phase_margin | ≥ 50 deg | 54.2 (+4.2) | 51.85 (+1.85) | 53.53 (+3.53) | +2.57 | +1.21 | model |  |
| jitter | ≤ 5 ps | 1.332 (+3.67) | 1.413 (+3.59) | 1.423 (+3.58) | +3.79 | +3.52 | model |  |
| jitter_stretch | ≤ 4 ps | 1.332 (+2.67) | 1.413 (+2.59) | 1.423 (+2.58) | +2.79 | +2.52 | model |  |
| relock | ≤ 1000 ns | 276 (+724) | 348 (+652) | 256 (+744) | +660 | +644 | model |  |
| drift_hold | ≤ 0 | 2 (-2) missed | 4 (-4) missed | 5 (-5) missed | not run | not run | model on this process corner's transistor ring | yes |
| lock_typical | ≥ 1 | 1 (+0) | not judged | not judged | +0 | +0 | schematic |  |
| lock_corners | ≥ 1 | 1 (+0) | 1 (+0) | 1 (+0) | +0 | +0 | schematic |  |
| lock_detect | ≥ 1 | 1 (+0) | not judged | not judged | +0 | +0 | schematic with the logic in co-simulation |  |
| reference_spur | ≤ -32 dBc | -59.69 (+27.7) | -56.45 (+24.5) | -49.03 (+17) | +26.4 | +20.6 | schematic |  |
| static_phase_error | ≤ 25 ps | 5.37 (+19.6) | 3.788 (+21.2) | 4.606 (+20.4) | +21.6 | +11.9 | schematic and pump bench |  |
| power | ≤ 13 mW | 4.229 (+8.77) | not judged | not judged | +9.29 | +9.86 | schematic |  |
| model_agreement | ≤ 20 % | 4.451 (+15.5) | 4.403 (+15.6) | 6.696 (+13.3) | +12.2 | +7.36 | model and schematic |  |
| pump_sigma_check | ≤ 20 % | 3.021 (+17) | 3.069 (+16.9) | 4.548 (+15.5) | +15.2 | +14.9 | schematic |  |
| logic_bench | ≤ 0 | 0 (+0) | one run | one run | no wire loads | no corners | RTL |  |
| logic_reset | ≤ 0 | 0 (+0) | one run | one run | no wire loads | no corners | RTL |  |
| logic_setup_slack | ≥ 0 ns | 0.0548 (+0.0548) | one run | one run | no wire loads | no corners | layout |  |
| logic_hold_slack | ≥ 0 ns | 0.01822 (+0.0182) | one run | one run | no wire loads | no corners | layout |  |
| logic_route | ≤ 0 | 0 (+0) | one run | one run | no wire loads | no corners | layout |  |
| quadrature_error | ≤ 7.2 deg | no figure | no figure | no figure | not run | not run | schematic | yes |
| quadrature_sigma_check | ≤ 20 % | no figure | no figure | no figure | not run | not run | schematic | yes |
| quadrature_lock | ≤ 1000 ns | no figure | no figure | no figure | not run | not run | schematic | yes |
| quadrature_jitter | ≤ 300 fs | no figure | no figure | no figure | not run | not run | schematic | yes |
| quadrature_power | ≤ 2.5 mW | no figure | not judged | not judged | not run | not run | schematic | yes |
| taps_window | ≥ 0 mV | 25.8 (+25.8) | 17.02 (+17) | 34.59 (+34.6) | +17 | +17 | schematic |  |
| bias_start | ≤ 2000 ns | 930 (+1.07e+03) | 953 (+1.05e+03) | 911 (+1.09e+03) | +1.05e+03 | +889 | schematic |  |
| divider_ratios | ≤ 0 | 0 (+0) | 0 (+0) | 0 (+0) | +0 | +0 | schematic |  |
| precharge_settle | ≤ 600 ns | 276.2 (+324) | 373.5 (+227) | 199.7 (+400) | +227 | +236 | schematic |  |
| enable_step | ≤ 10 mV | 0.000462 (+10) | 0.02192 (+9.98) | 0.001392 (+10) | +9.98 | +9.98 | schematic |  |
| i0_mismatch | ≤ 1.5 % | 1.002 (+0.498) | 0.8155 (+0.685) | 1.295 (+0.205) | +0.224 | +0.141 | schematic |  |
| slope_error | ≤ 2 % | 0.3521 (+1.65) | 0.2625 (+1.74) | 0.4326 (+1.57) | -2.8 missed | -0.421 missed | schematic ring, model calibration |  |
| pfd_dead_zone | ≥ 80 % | 139.1 (+59.1) | 120.8 (+40.8) | 151.1 (+71.1) | +26.5 | +38.5 | schematic |  |
| ring_bias_settle | ≤ 32.8 us | 18.45 (+14.3) | 23.18 (+9.62) | 13.92 (+18.9) | +9.96 | +7.74 | schematic |  |
| replica_tracking_pct | ≤ 5 % | 30.92 (-25.9) missed | 31.87 (-26.9) missed | 32.63 (-27.6) missed | not run | not run | schematic ring and replica, model | yes |
| trim_codes_current | ≤ 0 | 0 (+0) | 0 (+0) | 0 (+0) | +0 | +0 | model calibration |  |
| replica_prescale | ≤ 0 | 0 (+0) | 0 (+0) | 0 (+0) | not run | not run | schematic |  |
| spur_other | ≤ -40 dBc | -53.38 (+13.4) | -62.77 (+22.8) | -55.13 (+15.1) | not run | not run | schematic |  |
| comp_offset | ≤ 1 mV | 0.3195 (+0.681) | 0.4742 (+0.526) | 0.3396 (+0.66) | not run | not run | schematic |  |
| comp_decisions | ≤ 0 | 0 (+0) | 0 (+0) | 0 (+0) | not run | not run | schematic |  |
| logic_power_file | ≤ 10 % | 2.938 (+7.06) | one run | one run | no wire loads | no corners | layout |  |

The band_overlap row is the least overlap of adjacent bands over the whole control window (taps 0 to 31).
<!-- rows: end -->

The power row adds the logic's 0.70 mW from the flow's report at the typical
corner (section 9) to the analog power of the loop bench's transistor check
run, 3.53 mW at tt, of which the replica and its prescaler draw 0.92 mW
(0.70 mW at ss and 1.29 mW at ff, from a short run of the oscillator deck with
their own supplies; CI run on tree 497f869, schematic). The row is judged at
tt, and the same run gives 3.47 mW at ss and 5.55 mW at ff with the logic
power added. The doubled-wire and
crossing margins of the power row were taken on an earlier tree, before the
logic's power and the replica were added.

## 6. Jitter

Random jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model bench takes the ring's impulse
sensitivity function from small charge kicks in one transient and the sources
from `.noise` at bias points across the cycle, and shapes each by the loop's
transfer at N = 31. The kit's model cards set no noise parameters, so the
compact model's defaults apply. `doc/phase_noise.png` plots the phase noise by
source at tt.

<!-- jitter: begin -->
Generated by `python3 -m benches.datasheet` from the CI run (bash .ci/run) on a clean clone on tree 497f869.

The following table gives the integrated jitter of each noise source in picoseconds at N = 31, from the model on the blocks' .noise runs and the ring's impulse sensitivity.

| Source | tt | ss | ff |
|---|---|---|---|
| ring_thermal | 0.934 | 1.169 | 0.712 |
| ring_flicker | 0.058 | 0.061 | 0.053 |
| bias_vbn | 0.636 | 0.421 | 0.920 |
| bias_vbp | 0.123 | 0.296 | 0.043 |
| pump | 0.389 | 0.365 | 0.411 |
| rz | 0.557 | 0.416 | 0.700 |
| pfd | 0.127 | 0.214 | 0.081 |
| divider | 0.050 | 0.084 | 0.031 |
<!-- jitter: end -->

## 7. Drift after calibration

The loop is calibrated at one supply and temperature. At fixed vctrl a 5%
supply step moves the ring by 6.2%, 6.1% and 5.3% at tt, ss and ff
(oscillator bench of the CI run on tree 497f869, schematic), because every bias current follows the supply
and the ring is only lightly starved. The control window leaves 0.40 to 0.72%
of frequency below lock tap 4 and 0.94 to 1.83% above lock tap 28, so the loop
holds lock at the end lock taps only within the drift that the following table
gives. Between them it holds far more, since the pump follows vctrl across the
whole window.

| Corner | Supply change held at lock taps 4 and 28 | Temperature change held |
|---|---|---|
| tt | ±0.36% | 40 °C |
| ss | ±0.32% | 20 °C |
| ff | ±0.45% | 43 °C |

These are an analysis of the oscillator bench's pushing against the room
beyond the end lock taps in the stored tuning tables of tree 6cbb64f, before
the ring's bias devices changed, and were not redone. On earlier trees the
model's drift runs without the tracker lost lock or failed to wake in 36, 37
and 29 of 40 cases, and they are no longer run.

The tracker holds vctrl on the stored tap through drift with the tracking DAC
(pll_trkdac, ten bits of an eighth of a fin on top of half the nominal
current, nominal code 192, up to 3.16 times the nominal current). The
following table gives the DAC against the drift over the supply and
temperature square at tap 16 of the band that holds 7.75 GHz, from the
oscillator bench of the CI run on tree 497f869 (schematic). Spare is the range
over the need, less one, and a fifth is asked for. The exponent is the mean of
the two halves of the square's main diagonal.

| Corner | Range up / down | Need up / down | Spare up / down | Largest step | Exponent along the diagonal |
|---|---|---|---|---|---|
| tt | 52.6 / 29.6% | 17.8 / 15.1% | 1.96 / 0.96 | 0.25% | 2.90 |
| ss | 33.9 / 19.2% | 19.7 / 16.4% | 0.72 / 0.17 | 0.10% | 1.98 |
| ff | 70.1 / 33.6% | 15.2 / 13.2% | 3.61 / 1.55 | 0.32% | 3.42 |

The range that counts is the one at the square's own ends, since the ring
runs up from the slowest point and down from the fastest. The following table
gives it from the same runs, with the top code run at the slowest point of
the square at tap 16 and at stored tap 24, and code 0 at the fastest point.

| Corner | Up at tap 16 (need) | Up at tap 24 (need) | Down at tap 16 (need) | Spare up at 16 / 24 / down |
|---|---|---|---|---|
| tt | 58.1% (17.8%) | 49.7% (18.4%) | 30.0% (15.1%) | 2.26 / 1.71 / 0.99 |
| ss | 47.8% (19.7%) | 30.3% (19.8%) | 20.8% (16.4%) | 1.43 / 0.53 / 0.27 |
| ff | 66.2% (15.2%) | 56.0% (16.2%) | 33.6% (13.2%) | 3.35 / 2.46 / 1.55 |

The ring's bias diode, its stages' bias devices and both gate replicas' bias
devices are slvt at half their former density, so the diode sits at 0.30 V at
the nominal code and 0.45 V at the top code at ss, 0.665 V and 125 °C, and
the top code delivers 2.94 times the nominal current there (design failures,
section 64).

The drift tolerance is judged by the model's drift cases with the tracker
and the replica (row drift_hold). Each case calibrates at one corner of the
square, for N = 24 to 31 and with the stored tap forced to 8 and 24, the lowest
and highest that calibration can store, ramps over 1 ms to the opposite corner
with the tracker, sleeps and wakes, then drifts back while asleep and wakes
again. The ring and the replica run in one deck on transistors at the DAC's
nominal code and at codes 64 and 768 at every corner of the square, and the
band is run one tap apart around taps 8 and 24. The pump code at the end point
is the replica's, once one update has passed after the ramp, and each case is
run at +29.1 mV and −29.1 mV of the replica's control offset against the ring
(three sigma, from `make replica-mismatch` at tt) and judged at the worse. The
following table gives the failing cases of the model bench in the CI run on
tree 497f869 by cause (schematic ring and replica, model).

| Corner | Failing of 40 | End point below 8 MHz or 50° at three sigma of the replica's offset | DAC at its top during the ramp | No stored tap within 8 to 24 | Passing end points |
|---|---|---|---|---|---|
| tt | 2 | 2 | 0 | 0 | 8.19 to 11.75 MHz, 53.4 to 55.6° |
| ss | 4 | 4 | 0 | 0 | 8.93 to 12.05 MHz, 51.4 to 54.7° |
| ff | 5 | 5 | 0 | 0 | 8.36 to 10.32 MHz, 52.9 to 54.4° |

The failing cases, each at the worse sign of the offset, are these. At tt,
stored tap 8 calibrated at 0.665 V and −40 °C ends at 6.68 MHz, and
calibrated at 0.735 V and 125 °C at 7.61 MHz. At ss, N = 25 and 27 (stored
tap 11) calibrated at 0.735 V and 125 °C end at 49.5° and 49.4° with
12.2 MHz, and N = 29 and stored tap 8 from the same point end at 6.89 and
7.53 MHz. At ff, N = 27 and 30 (stored taps 14 and 13, codes 17 and 18
falling to 13) calibrated at 0.665 V and −40 °C end at 7.75 and 7.77 MHz,
and stored tap 8 ends at 6.24 MHz and 49.9°, 7.64 MHz and 7.23 MHz from
three corners of the square.

The replica removes most of the loop-gain failures of the former schedule on
the tracker's code (15, 28 and 16 of 40 cases at tt, ss and ff on tree
c937502), and the wider DAC removes those that ran out of range (4, 15 and 4
failing on tree 6cbb64f, ten of them at ss with the DAC at its top). No case
now runs out of the DAC's range or finds no stored tap. Every failure lies at
stored taps 8 to 14, where the tuning curve bends and the replica's offset
moves its chord along it. The replica's tracking row at taps 8, 16 and 24
reads 30.9%, 31.9% and 32.6% at tt, ss and ff against 5%, led by tap 8, with
2.6 to 3.8% at tap 24 (model bench, schematic ring and replica). The
single-fin control devices of both pmos gate replicas give 29.1 mV of offset
at three sigma (`make replica-mismatch` at tt), five times what was planned
for. Gate replicas fifty times larger gave about 4.9 mV for 4.3 mW more, and
the stages' own control devices give 2.8 mV, while tap 8 needs under 2.4 mV,
so neither is built (design failures, section 62). The drift tolerance of
the specification, 0.665 to 0.735 V and −40 to 125 °C after one calibration,
is therefore not met at stored taps 8 to 14; from stored taps 15 to 24 every
case holds. Section 11 gives the open items.

The ring's supply sensitivity at that tap, from a 10 mV supply step with its
bias held by the low-pass, is two to three times KVCO, so supply noise above
the loop's bandwidth reaches the output almost unfiltered, and the IP expects
a clean analog supply. The following table gives the sensitivity (oscillator
bench) and the flat supply noise density from 100 kHz to 1 GHz that doubles
the jitter at N = 31, which the model bench gives for 1 GHz/V
(supply_doubling_uv) through the loop's high-pass, divided by the sensitivity.
Both are from the CI run on tree 497f869 (schematic and model).

| Corner | Supply sensitivity, bias held | Jitter for 1 µV/√Hz at 1 GHz/V | Density that doubles the jitter |
|---|---|---|---|
| tt | 6.81 GHz/V | 10.0 ps | 34 nV/√Hz |
| ss | 6.61 GHz/V | 10.3 ps | 36 nV/√Hz |
| ff | 3.49 GHz/V | 10.3 ps | 69 nV/√Hz |

## 8. Margins with doubled wire loads and at the crossings

Nothing analog is drawn, so every row is also run with every wire load doubled
in place of layout parasitics, and every bench is run at the crossings of the
specification's ranges that the three corners leave out: slow-cold (ss,
0.665 V, −40 °C, passives 15% high), fast-hot (ff, 0.665 V, 125 °C, passives
15% low), and passives against transistors (ss with passives low, ff with
passives high). The least margins are in the table of section 5, and the
margins document gives every figure with its run. The doubled-wire runs were
made on tree e081c70, the crossings on e081c70 and f553754, and the model bench
at slow-cold again on f8e8de6, after its PFD charge decks were mended. Later
changes moved the divider's fast case, trimmed the model bench's runs, added
the logic's power, took the model's pump transfer at the middle calibrated code
alone and padded the logic's placement, so those runs were not repeated for
them. Every row held with doubled wires except slope_error at ss (4.80%). At
the crossings slope_error misses at ss with passives low (2.41%) and at
slow-cold (2.42%), slow-cold has the least phase margin (51.2°), and fast-hot
has the largest static phase error (13.1 ps against 25 ps). These slope_error
figures came from the earlier code rule and ring runs. The widest pair of
chords, the model bench's slope ladders and its two-way local slope, the
tracking DAC, the comparator and the tracker came later, and the doubled-wire
and crossing runs have not been repeated since, so the table's two margin
columns do not cover them, and the comparator's rows have none.

## 9. Logic layout

The logic (pll_logic) is the one block drawn on ASAP7. `make flow` takes it
from SystemVerilog through the kit's stock OpenROAD flow with one SDC, and the
flow bench reads setup and hold slack, routing violations, die area and power
from the flow's own reports. Synthesis maps to the slow library, and every
later step times and repairs the slow and fast libraries together with a 5%
derate on cells and nets. The reference clock is 250 MHz. The divided ring is
250 MHz in lock, but the band search counts it at the top of band 0, 15.0 GHz
at ff, so the fb domain is timed at 1500 ps, 6% above the 626 MHz it reaches
at N = 24. Paths between the two domains pass through two-flop synchronisers
and keep a bound of one fb period with no hold check. The slack, routing and
power rows are in the table of section 5.

In the CI run on tree 497f869 the logic, with the drift tracker, the replica's
counter and its code rule (one divider shared with the calibration's code
rule), the re-trim's divider and the 19-bit counter, has 9242 cells (fill
excluded) on a die of 2831 µm², and the flow took 1514 s of CPU on four
threads. The prescaled
replica's clock rep_clk is timed at 900 ps, 10% above the 1.00 GHz of the
fastest point that the replica is counted at (band 10 at tap 21 at ff, 8.02
GHz over the prescaler's 8), and its count crosses to the reference domain as a
held word under a bound of one period. Every cell is padded by one site in
placement, which shortens pin access and routing, routing stops at M5, and
global routing leaves 35% of M2 and M3 free so that the detailed router starts
with fewer violations.
Its power is
taken with OpenROAD's report_power on the routed database and its parasitics
with the typical library, fb at 250 MHz, rep_clk at 1 GHz and 0.1 transitions
a cycle on every data input. The stored figure of 0.70 mW (`python3 -m benches.flow --write-power`,
layout, from a flow run of the logic before its pump code grew to eight bits and trk to ten) is what the loop bench adds to the
analog power at every corner, and the flow bench checks it against a fresh
one: 0.72 mW in the same CI run, 2.9% apart against the 10% allowed. `doc/logic_layout.png` shows the routed logic
(`make flow`, layout).

## 10. Planted faults

Six faults are planted by `signoff run`, each a patch applied to a copy of
the project, and each must fail its row at every corner where the row is
judged. The logic bench stops at its first failed check, so a logic fault
costs about half a minute. The following table gives them.

| Fault | Slip | Row that catches it |
|---|---|---|
| tap_top_tenfold | the top resistor of the tap string typed ten times too large | taps_window (schematic) |
| rz_third | the filter's RZ typed at a third of its value (3.3 kΩ for 9.9 kΩ) | phase_margin (model) |
| band_search_reversed | the band search comparing the count with the target the wrong way round | logic_bench (RTL) |
| tracker_reversed | the tracker integrating the comparator's decision the wrong way round | logic_bench (RTL) |
| replica_chord_swapped | the replica's chord taps swapped, s + 4 counted where s − 4 belongs | logic_bench (RTL) |
| fb_period_tenfold_short | the fb clock's period typed as 150 ps for 1500 ps in the SDC | logic_setup_slack (layout) |

## 11. Not met

The following table gives what is not met or not built, with its best figure
and the reason. The pending list of the sign-off configuration holds the same
items. The sign-off of the CI run on tree 497f869 (`bash .ci/run` on a clean
clone) ended SIGNOFF OPEN, with 36 of 43 items of the specification and all
six planted faults passed, and only the items below failing. The release
check's result follows the table.

| Item | Best figure | Reason |
|---|---|---|
| drift_hold (at most 0 failing cases) | 2, 4 and 5 of 40 cases fail at tt, ss and ff (model, CI run on tree 497f869) | every failure lies at stored taps 8 to 14, where the replica's 29.1 mV of three-sigma offset moves its chord along the bent tuning curve; no case runs out of the DAC's range or finds no stored tap; third recorded attempt (section 7) |
| replica_tracking_pct (at most 5%) | 30.9%, 31.9% and 32.6% at tt, ss and ff at tap 8, 2.6 to 3.8% at tap 24 (model, CI run on tree 497f869) | the single-fin control devices of both pmos gate replicas give 29.1 mV of three-sigma offset, five times the plan's estimate (`make replica-mismatch` at tt); larger gate replicas cannot bring tap 8 below 5%, whose error needs under 2.4 mV against the stages' own 2.8 mV, so tap 8 needs a finer band step or larger control devices in the ring and replica; second recorded attempt |
| shared drivers of ring and replica | 0.66% and 1.68% swing over 2 ns windows with shared drivers, 0.06% with drivers of their own (mismatch deck, schematic) | vco_en and the band bits of both come from the same nets, and local buffers for each are not built |
| the comparator in the block decks | in the loop decks; the precharge deck with it settles in 279.0 ns against 276.3 ns at tt (`make precharge-comparator`, schematic) | the precharge, PFD, sequence and model decks build vctrl and the tap without the analog core; with the comparator the precharge deck needs a 10 ps step and about 1800 s of CPU a corner |
| quadrature output | not built | the delay-locked line and its bench qdll are not built |

The release check (`signoff run signoff/moiety_clock.toml --release`) was run
once on tree 497f869 on a clean clone. It ended SIGNOFF FAIL, with the same
seven items of the specification failing (drift_hold, replica_tracking_pct and
the five quadrature rows) and all six planted faults caught, so the IP is not
signed off.

## 12. Plots

The following table gives the plots and the runs that made them.

| Plot | Shows | Run |
|---|---|---|
| `doc/tuning_curves.png` | frequency against vctrl of every band at tt | `make osc`, schematic |
| `doc/lock_transient.png` | vctrl and phase error of the settling run at tt | `make loop`, schematic with the logic in co-simulation |
| `doc/phase_noise.png` | phase noise by source at tt | `make jitter`, model |
| `doc/logic_layout.png` | the routed logic | `make flow`, layout |
