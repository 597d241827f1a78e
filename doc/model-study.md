# Model study on ideal elements

Written by `make study` (`python3 -m timflip.study run`, then `python3 -m timflip.study report`) from the runs of 2026-12-20; do not edit, run it again. 172 ngspice runs (172 good), 3,738 CPU-s, 834 s wall with 7 at once (nproc 8). Each run lives in build/study/RUN/ (params.sp, store.sp, run.out; not committed) and is named in doc/model-study/points.csv with its figures; a figure below names its run or the sweep it comes from.

## What was simulated

- Source: the reference case of spec/reference.toml through timflip.source (Ip 70 uA at 200 Hz, Cp 25 nF, Rp 1 MOhm, L 390 uH with R_L 5 Ohm, C_pin 2 pF on each pin).
- Series flip (benches/study/flip_core.sp, flip.sp): SW1, SW2, D1, D2 ideal switches; comparators and the two-state control of architecture 3.3 in XSPICE digital primitives; dead time 20 ns, blanking 200 us after each flip, a flip's end judged from 1 us, a delivery's from 2 us. eta_F is set through the flip loop: each switch's on-resistance is (R_loop - R_L)/2 with R_loop from the plan's relation exp(-pi R_loop/(2 Z0)); eta_F itself is measured on every run (|V_Cp after| / |V_Cp before| each flip, the worse).
- Active full bridge (benches/study/fb_core.sp, fb.sp): four ideal switches of 5 Ohm, each on from its comparator's rise to its current's reversal, blanked 50 us after it turns off.
- Held sweep: VRECT a source at each point of a fixed grid, 3 cycles from the state just after an N -> P flip; the power of the last cycle (architecture 6: the third cycle's charge). Resistive sweep: a 1 uF store and a resistor, started at the VRECT the held sweep found for that load (the circuit's own figure, no model), 8 cycles; settled when the store's energy changes by at most 1 % of the load's energy in a cycle and in every later one.
- Maximum: a parabola through the largest point and its two neighbours in VRECT (timflip.sweep); R_opt = V_opt^2 / P_max; interior = 1 when R_opt lies strictly inside 50 to 200 kOhm and the largest point is not an end of the grid.

| target eta_F | R_loop (Ohm) | each switch (Ohm) |
|---|---|---|
| 0.50 | 55.11 | 25.06 |
| 0.55 | 47.54 | 21.27 |
| 0.60 | 40.62 | 17.81 |
| 0.65 | 34.25 | 14.63 |
| 0.70 | 28.36 | 11.68 |
| 0.80 | 17.74 | 6.37 |

## Decision

The series-flip circuit follows the charge-balance model (architecture 2.2), not eq. (2) of the reference paper: at every eta_F run, the model's maximum power and VRECT lie within 5 % of ngspice's (ngspice +1.3% to +2.5% in power), while eq. (2) gives 58% to 74% of ngspice's maximum power at 58% to 74% of its VRECT. **The sizer uses the charge-balance model**; eq. (2) stays as the paper's formula with its unit test.

## a. Which model holds

Held sweep, each target eta_F over VRECT 0.5 to 9.0 V in 0.5 V steps (runs flip_held_eE_vV); the models are evaluated at the eta_F measured at the grid point nearest the fitted maximum.

| target | measured eta_F | ngspice P_max | V_opt | R_opt | charge balance P_max, V_opt, R_opt | error P, V, R | shape rms | eq. (2) P_max, V_opt, R_opt | error P, V, R |
|---|---|---|---|---|---|---|---|---|---|
| 0.50 | 0.495 | 84.19 uW | 3.807 V | 172.1 kOhm | 82.11 uW, 3.685 V, 165.4 kOhm | +2.5%, +3.3%, +4.1% | 6.7% | 49.19 uW, 2.208 V, 99.1 kOhm | +71.2%, +72.4%, +73.7% |
| 0.55 | 0.548 | 92.08 uW | 4.163 V | 188.2 kOhm | 89.87 uW, 4.033 V, 181.0 kOhm | +2.5%, +3.2%, +4.0% | 6.0% | 54.87 uW, 2.462 V, 110.5 kOhm | +67.8%, +69.0%, +70.3% |
| 0.60 | 0.599 | 101.51 uW | 4.589 V | 207.5 kOhm | 99.18 uW, 4.451 V, 199.8 kOhm | +2.3%, +3.1%, +3.8% | 6.0% | 61.97 uW, 2.781 V, 124.8 kOhm | +63.8%, +65.0%, +66.2% |
| 0.65 | 0.651 | 112.88 uW | 5.094 V | 229.9 kOhm | 110.47 uW, 4.958 V, 222.5 kOhm | +2.2%, +2.7%, +3.3% | 4.2% | 71.04 uW, 3.188 V, 143.1 kOhm | +58.9%, +59.8%, +60.6% |
| 0.70 | 0.701 | 126.99 uW | 5.730 V | 258.6 kOhm | 124.52 uW, 5.589 V, 250.8 kOhm | +2.0%, +2.5%, +3.1% | 2.7% | 83.11 uW, 3.730 V, 167.4 kOhm | +52.8%, +53.6%, +54.5% |
| 0.80 | 0.802 | 168.46 uW | 7.568 V | 340.0 kOhm | 166.36 uW, 7.466 V, 335.1 kOhm | +1.3%, +1.4%, +1.5% | 0.9% | 125.10 uW, 5.614 V, 252.0 kOhm | +34.7%, +34.8%, +34.9% |

Shape rms: the root mean square, over the held points with two state changes and P > 0, of (ngspice P - model P)/P_max, with the charge-balance model at the measured eta_F.

Held points under the curve (P/V less than at a higher VRECT: the control misfired; left out of the fits): eta_F 0.80 at 0.5 V: 1.54 uW (flip_held_e0.80_v0.5); eta_F 0.80 at 1 V: 1.25 uW (flip_held_e0.80_v1); eta_F 0.80 at 1.5 V: 1.39 uW (flip_held_e0.80_v1.5). The cause is the ring of the last flip, not yet decayed when the next delivery starts (section c).

Held points whose measured cycle did not hold two state changes (the source cannot lift B to a VRECT that high, or the control misfired): eta_F 0.50 at 8 V: 0; eta_F 0.50 at 8.5 V: 0; eta_F 0.50 at 9 V: 0; eta_F 0.55 at 8.5 V: 0; eta_F 0.55 at 9 V: 0; eta_F 0.80 at 0.5 V: 4.

![P against held VRECT](model-study/p_vs_vrect.png)

## b. The band of eta_F with the maximum inside the load range

| measured eta_F | R_opt (held sweep fit) | interior |
|---|---|---|
| 0.495 | 172.1 kOhm | 1 |
| 0.548 | 188.2 kOhm | 1 |
| 0.599 | 207.5 kOhm | 0 |
| 0.651 | 229.9 kOhm | 0 |
| 0.701 | 258.6 kOhm | 0 |
| 0.802 | 340.0 kOhm | 0 |

ngspice: R_opt reaches 200 kOhm at eta_F 0.579 (linear between the runs on either side); it stays above 50 kOhm down to the lowest eta_F run, 0.495. The charge-balance model puts the band at eta_F 0.000 to 0.600.

Against the requirement eta_F >= 0.6 (row flip_eff): the band ends at 0.579, below 0.6, so no design on this source holds both the flip-efficiency row and a sweep maximum strictly inside 50 to 200 kOhm: a design with eta_F >= 0.6 has its maximum at or beyond 200 kOhm, interior = 0. As architecture 2 foresaw, the interior check stays a listed miss; no limit moves.

![R_opt against eta_F, and the ring after a flip](model-study/band_and_ring.png)

## c. The ring after each flip

When the flipping diode releases, L rings with pin B's capacitance around the new V_Cp. From the held runs: the highest B over VRECT within the blanking interval after the N -> P flip, and how long the ring alone reaches past VRECT (the last time B - V(t) crosses VRECT - V(t) at the flip's end, V(t) being the transducer's own node, which the source moves), and the same under 0 V after the P -> N flip. Hand figure: for a release at zero current B swings about eta_F VRECT with amplitude eta_F VRECT, decaying with tau = 2 L/(R_L + R_switch) (the switch that is on closes the ring's loop), so it passes the opposite rail for tau ln(eta_F/(1 - eta_F)).

| target eta_F | VRECT | B over VRECT | for | B under 0 V | for | hand: tau, time past the rail | run |
|---|---|---|---|---|---|---|---|
| 0.50 | 3 V | -0.033 V | 0.0 us | -0.033 V | 0.0 us | 26 us, 0.0 us | flip_held_e0.50_v3 |
| 0.50 | 4 V | -0.046 V | 0.0 us | -0.043 V | 0.0 us | 26 us, 0.0 us | flip_held_e0.50_v4 |
| 0.50 | 5 V | -0.056 V | 0.0 us | -0.053 V | 0.0 us | 26 us, 0.0 us | flip_held_e0.50_v5 |
| 0.55 | 3 V | 0.269 V | 5.8 us | 0.269 V | 5.6 us | 30 us, 6.0 us | flip_held_e0.55_v3 |
| 0.55 | 4 V | 0.365 V | 5.8 us | 0.361 V | 5.8 us | 30 us, 6.0 us | flip_held_e0.55_v4 |
| 0.55 | 5 V | 0.455 V | 5.8 us | 0.453 V | 5.8 us | 30 us, 6.0 us | flip_held_e0.55_v5 |
| 0.60 | 3 V | 0.586 V | 13.9 us | 0.591 V | 13.9 us | 34 us, 13.9 us | flip_held_e0.60_v3 |
| 0.60 | 4 V | 0.775 V | 13.9 us | 0.788 V | 13.7 us | 34 us, 13.9 us | flip_held_e0.60_v4 |
| 0.60 | 5 V | 0.968 V | 13.9 us | 0.987 V | 13.9 us | 34 us, 13.9 us | flip_held_e0.60_v5 |
| 0.65 | 3 V | 0.901 V | 24.9 us | 0.897 V | 24.7 us | 40 us, 24.6 us | flip_held_e0.65_v3 |
| 0.65 | 4 V | 1.200 V | 24.9 us | 1.197 V | 24.7 us | 40 us, 24.6 us | flip_held_e0.65_v4 |
| 0.65 | 5 V | 1.499 V | 24.9 us | 1.495 V | 24.7 us | 40 us, 24.6 us | flip_held_e0.65_v5 |
| 0.70 | 3 V | 1.201 V | 40.1 us | 1.203 V | 39.9 us | 47 us, 39.6 us | flip_held_e0.70_v3 |
| 0.70 | 4 V | 1.599 V | 39.9 us | 1.604 V | 39.9 us | 47 us, 39.6 us | flip_held_e0.70_v4 |
| 0.70 | 5 V | 2.006 V | 40.1 us | 2.005 V | 39.9 us | 47 us, 39.6 us | flip_held_e0.70_v5 |
| 0.80 | 3 V | 1.790 V | 95.2 us | 1.800 V | 94.7 us | 69 us, 95.1 us | flip_held_e0.80_v3 |
| 0.80 | 4 V | 2.383 V | 95.4 us | 2.404 V | 94.7 us | 69 us, 95.1 us | flip_held_e0.80_v4 |
| 0.80 | 5 V | 2.996 V | 94.8 us | 2.998 V | 94.5 us | 69 us, 95.1 us | flip_held_e0.80_v5 |

Blanking runs (flip_blank_eE_v5_bTu): VRECT 5 V held, the blanking interval cut short; state changes in the measured cycle (2 is right):

| target eta_F | 2 us | 10 us | 30 us | 100 us | 200 us |
|---|---|---|---|---|---|
| 0.60 | 1910 | 690 | 2 | 2 | 2 |
| 0.70 | 1423 | 0 | 294 | 2 | 2 |
| 0.80 | 1861 | 0 | 0 | 2 | 2 |

At low VRECT the next delivery starts sooner after a flip, while the ring's residue still holds pin B some millivolts away from the transducer's node; when the delivering diode turns on, that step drives the L-Cp loop (Z0 = sqrt(L/Cp)) with a current larger than the source's at that moment, the current reverses within the delivery's minimum on-time, and the delivery ends at once and changes the state early. Held points lost this way: flip_held_e0.80_v0.5, flip_held_e0.80_v1, flip_held_e0.80_v1.5 (the design review page, row R1, gives the traces of one of them). The blanking after a flip must then last until the ring has decayed to well under the source's current times Z0, not only until it stops crossing the rail.

The longest ring past a rail in the held runs is 95.4 us; the shortest blanking run with two state changes at every eta_F run is 100 us. The control's blanking of 200 us (architecture 3.3, rule 2) covers both on ideal elements, but not the low-VRECT deliveries above. The ring on the built block also depends on the body diodes that clamp it (second review S1) and on the real switch's resistance, which sets tau; the op bench's state-change count checks it there (R1).

## d. Held sweep against the resistive sweep

| target eta_F | load | VRECT | P resistive | P held at that VRECT | difference | settled from cycle | run |
|---|---|---|---|---|---|---|---|
| 0.50 | 50 kOhm | 1.710 V | 58.75 uW | 58.82 uW | -0.1% | 2 | flip_load_e0.50_r50k |
| 0.50 | 75 kOhm | 2.303 V | 71.07 uW | 71.17 uW | -0.1% | 1 | flip_load_e0.50_r75k |
| 0.50 | 100 kOhm | 2.787 V | 78.08 uW | 78.21 uW | -0.2% | 1 | flip_load_e0.50_r100k |
| 0.50 | 130 kOhm | 3.262 V | 82.33 uW | 82.49 uW | -0.2% | 1 | flip_load_e0.50_r130k |
| 0.50 | 160 kOhm | 3.652 V | 83.88 uW | 84.06 uW | -0.2% | 1 | flip_load_e0.50_r160k |
| 0.50 | 200 kOhm | 4.078 V | 83.57 uW | 83.77 uW | -0.2% | 1 | flip_load_e0.50_r200k |
| 0.50 | 250 kOhm | 4.502 V | 81.20 uW | 81.44 uW | -0.3% | 1 | flip_load_e0.50_r250k |
| 0.50 | 320 kOhm | 4.941 V | 76.63 uW | 76.82 uW | -0.3% | 2 | flip_load_e0.50_r320k |
| 0.60 | 50 kOhm | 1.781 V | 63.67 uW | 63.71 uW | -0.1% | 1 | flip_load_e0.60_r50k |
| 0.60 | 75 kOhm | 2.435 V | 79.26 uW | 79.32 uW | -0.1% | 1 | flip_load_e0.60_r75k |
| 0.60 | 100 kOhm | 2.982 V | 89.09 uW | 89.19 uW | -0.1% | 1 | flip_load_e0.60_r100k |
| 0.60 | 130 kOhm | 3.529 V | 96.03 uW | 96.14 uW | -0.1% | 1 | flip_load_e0.60_r130k |
| 0.60 | 160 kOhm | 3.990 V | 99.69 uW | 99.80 uW | -0.1% | 1 | flip_load_e0.60_r160k |
| 0.60 | 200 kOhm | 4.498 V | 101.34 uW | 101.47 uW | -0.1% | 1 | flip_load_e0.60_r200k |
| 0.60 | 250 kOhm | 5.007 V | 100.48 uW | 100.67 uW | -0.2% | 1 | flip_load_e0.60_r250k |
| 0.60 | 320 kOhm | 5.554 V | 96.83 uW | 96.95 uW | -0.1% | 1 | flip_load_e0.60_r320k |
| 0.70 | 50 kOhm | 1.857 V | 69.13 uW | 69.16 uW | -0.0% | 1 | flip_load_e0.70_r50k |
| 0.70 | 75 kOhm | 2.575 V | 88.63 uW | 88.67 uW | -0.0% | 1 | flip_load_e0.70_r75k |
| 0.70 | 100 kOhm | 3.191 V | 102.13 uW | 102.18 uW | -0.1% | 1 | flip_load_e0.70_r100k |
| 0.70 | 130 kOhm | 3.826 V | 112.98 uW | 113.04 uW | -0.0% | 1 | flip_load_e0.70_r130k |
| 0.70 | 160 kOhm | 4.372 V | 119.82 uW | 119.89 uW | -0.1% | 1 | flip_load_e0.70_r160k |
| 0.70 | 200 kOhm | 4.992 V | 124.82 uW | 124.90 uW | -0.1% | 1 | flip_load_e0.70_r200k |
| 0.70 | 250 kOhm | 5.621 V | 126.80 uW | 126.94 uW | -0.1% | 1 | flip_load_e0.70_r250k |
| 0.70 | 320 kOhm | 6.324 V | 125.49 uW | 125.63 uW | -0.1% | 1 | flip_load_e0.70_r320k |
| 0.80 | 75 kOhm | 2.730 V | 99.62 uW | 99.63 uW | -0.0% | 1 | flip_load_e0.80_r75k |
| 0.80 | 100 kOhm | 3.435 V | 118.22 uW | 118.22 uW | -0.0% | 1 | flip_load_e0.80_r100k |
| 0.80 | 130 kOhm | 4.179 V | 134.63 uW | 134.65 uW | -0.0% | 1 | flip_load_e0.80_r130k |
| 0.80 | 160 kOhm | 4.834 V | 146.44 uW | 146.43 uW | +0.0% | 1 | flip_load_e0.80_r160k |
| 0.80 | 200 kOhm | 5.597 V | 156.99 uW | 156.98 uW | +0.0% | 1 | flip_load_e0.80_r200k |
| 0.80 | 250 kOhm | 6.405 V | 164.44 uW | 164.47 uW | -0.0% | 1 | flip_load_e0.80_r250k |
| 0.80 | 320 kOhm | 7.327 V | 168.28 uW | 168.28 uW | -0.0% | 1 | flip_load_e0.80_r320k |

Stated tolerance: 2 %. Largest difference: 0.30% over 31 points; not settled: none.
- eta_F target 0.50: resistive maximum 84.01 uW at 3.803 V, R_opt 172.1 kOhm, interior 1; held: 84.19 uW, 172.1 kOhm, interior 1.
- eta_F target 0.60: resistive maximum 101.37 uW at 4.579 V, R_opt 206.9 kOhm, interior 0; held: 101.51 uW, 207.5 kOhm, interior 0.
- eta_F target 0.70: resistive maximum 126.84 uW at 5.724 V, R_opt 258.3 kOhm, interior 0; held: 126.99 uW, 258.6 kOhm, interior 0.
- eta_F target 0.80: resistive maximum 168.28 uW at 7.327 V, R_opt 319.0 kOhm, interior 0 (largest power at an end of the sampled range); held: 168.46 uW, 340.0 kOhm, interior 0.

Resistive points not run (their load lies outside the held sweep's range): flip eta_F 0.8, 50 kOhm: load 50000 Ohm lies outside the held sweep's 51757.9 to 498489 Ohm.

![P against load](model-study/p_vs_load.png)

## e. The active full bridge

Held sweep, VRECT 0.2 to 2.4 V (runs fb_held_vV): maximum 24.37 uW at 1.104 V, R_opt 50.0 kOhm; hand figure (timflip.equations.fb_optimum) 23.64 uW at 1.061 V, 47.6 kOhm: +3.1%, +4.0%, +4.9% (stated tolerance 5 %).
Resistive sweep (runs fb_load_rRk): maximum 24.16 uW at 1.098 V, R_opt 49.9 kOhm. Turn-ons per cycle at every held point: [0.0, 4.0].

![Active full bridge](model-study/full_bridge.png)

## Misses and failed runs

None.

## Not run here

- Corners and mismatch: the study is on ideal elements at one temperature; the blocks' benches take the corners.
- Body diodes and real switch devices: the ring is unclamped here; comparator delays are under 10 ns.
- eta_F below 0.5 and above 0.8; loads beyond the held sweep's reach.
