# Margins at the crossings and with doubled wire loads

## 1. Runs

The crossings of the specification's ranges and the doubled wire loads were run
once outside CI, on the schematic, by each bench's script with `--corner` and
`--at` or `--wire-scale`. Slow-cold is ss at 0.665 V and −40 °C with passives
15% high. Fast-hot is ff at 0.665 V and 125 °C with passives 15% low. The
passives-against-transistors runs swap the passive spread of ss and ff.

## 2. Oscillator

The following table gives the oscillator bench's figures. Rows marked with an
asterisk ran on the netlist just before the last change of the ring's output
inverter (8/12 fins, now 16/24, about 0.3% in frequency) or of its ring-node wire
load (0.15 fF, now 1.5 fF).

| Run | fmin GHz | fmax GHz | Overlap % | KVCO at 7.75 GHz, GHz/V | Target taps |
|---|---|---|---|---|---|
| tt | 3.93 | 11.53 | 44.6 | 4.40 | 12.1 to 18.7 |
| ss | 2.84 | 8.78 | 24.0 | 2.80 | 10.3 to 23.7 |
| ff | 5.49 | 15.04 | 60.0 | 5.77 | 13.7 to 17.3 |
| ss, wires ×2 | 2.82 | 8.65 | 25.6 | 2.57 | 6.1 to 23.5 |
| tt, wires ×2 * | 3.95 | 11.61 | 44.7 | 4.44 | 11.2 to 17.9 |
| ff, wires ×2 * | 5.52 | 15.15 | 60.5 | 5.81 | 13.4 to 17.1 |
| slow-cold * | 2.84 | 9.16 | 33.9 | 3.99 | 9.5 to 21.2 |
| fast-hot | 4.94 | 12.35 | 50.4 | 4.20 | 11.7 to 18.5 |

With the band and vctrl fixed at tt, 60 °C moved the ring by −0.25%, 0.665 V by
−6.5% and 0.735 V by +6.0% (vctrl held at 0.35 V).

## 3. Bias, taps, precharge and divider

The following table gives the other benches at the crossings.

| Run | Bias start ns | Tap window margin mV | Precharge settle ns | Divider ratio errors |
|---|---|---|---|---|
| slow-cold | 997 | 17.0 | 358 | 0 |
| fast-hot | 933 | 17.0 | 202 | not run |
| ss with passives 15% low | 955 | 17.0 | 208 | not run |
| ff with passives 15% high | 910 | 34.6 | 367 (at 0.665 V, 125 °C) | not run |
| ss, wires ×2 | not run | 17.0 | 373.5 | 0 |

Every block kept working at these runs. The pump bench at slow-cold stops in the
operating point of the PFD, and the sequence and loop benches were not run at the
crossings. These stay on the pending list.

## 4. Pump and PFD at slow-cold

The pump and PFD benches were run once at slow-cold (ss, 0.665 V, −40 °C,
passives 15% high) with `--corner ss_0p665V_125C --at temp=-40`, on the
schematic after the PFD's cold operating point was mended. The pump bench was
also run with doubled wire loads at tt and ss. The following table gives their
figures.

| Run | I0 sigma % | Static sigma ps | Perturbation against Monte Carlo % | On-time ps | PFD gain near zero % | Sampler window ps |
|---|---|---|---|---|---|---|
| slow-cold | 1.20 | 0.54 | 4.5 | 64.0 | 118.5 | −65.5 / +65.6 |
| tt, wires ×2 | 1.01 | 0.48 | not recorded | not recorded | not run | not run |
| ss, wires ×2 | 0.82 | 0.78 | not recorded | not recorded | not run | not run |
