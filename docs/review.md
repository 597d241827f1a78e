# Review findings and where their fixes are shown

The plan's design review (one round, before any work; findings R1 to R9) and a second review of
the plan (cases S1 and S2, read from the plan and the specification, nothing simulated by the
reviewer) each name a fault and the test or run that must show its fix. This table says where that
test or run lives and whether it has shown the fix. A row is open until the part it needs is built
and the named run passes; the matching items stay on signoff/pending until then.

| id | fault, in short | fix in the plan | shown by | lives in | status |
|---|---|---|---|---|---|
| R1 | the L-C_pin ring after a flip fires the other diode | C_pin in the source model; delivery detection blanked about 200 us after a flip; eta_F = 0 unless a cycle holds exactly two state changes and two flips | op bench with C_pin: state changes per cycle = 2 at every corner | benches/op.sp (not built) | open: op bench and flip_ctrl not built. Built so far: C_pin in the source model (spec/reference.toml, pins.c_pin; timflip.source puts it on both pins). Model study on ideal elements (docs/model-study.md, section c, run of 2026-12-20): the ring carries pin B past the opposite rail for 5.8 to 95 us over eta_F 0.55 to 0.8 (none at 0.5), within 0.6 us of the hand figure tau ln(eta_F/(1 - eta_F)), tau = 2 L/(R_L + R_switch); at 5.0 V a blanking of 100 us gave two state changes a cycle at eta_F 0.6, 0.7 and 0.8, 30 us failed at 0.7 and 0.8, 2 us at all three. New case: at eta_F 0.8 and VRECT 0.5 to 1.5 V the 200 us blanking is too short in another way: the next delivery starts about 340 us after the flip while the ring's residue still holds B apart from the transducer's node (run flip_held_e0.80_v1 written again with its traces: D2 turned on 343 us after the P -> N flip with that node 5.4 mV above B, and released 2.0 us later, at the end of its minimum on-time), so the L-Cp loop's current reverses at once and the delivery ends early; the held power there is 1.3 to 1.5 uW against 77 uW at 2.0 V. flip_ctrl must hold off deliveries until the ring has decayed well below the source's current times Z0, or tolerate it (pending row brief:cell:flip_rect) |
| R2 | a flip-sized pass device bursts at MHz while delivering | pass device split into a delivery and a flip segment; minimum on-time; end of delivery by re-trip; gate charge counted by the sizer | op bench: toggles per half cycle and p_ctrl_uw at every corner; sizer test of the gate-charge term | benches/op.sp, tests of timflip.sizer (neither built) | open. Built so far: adiode_n has the two segments (gate gf only with FEN = 1), sized by the sizer to MPD 0.61 um and MPF 160 um, xschem/adiode_n.sch; the sizer counts gate charge times VRECT times one on-off cycle of each segment and switch per source cycle, with 33 % for drivers (8 nW at tt for the reference sizes, docs/sizer.md), tested against a hand calculation (tests/test_sizer.py, test_gate_charge_term_against_hand). It assumes one edge per delivery; since the delivery rule (C1) the cmp bench's delivery part counts one at every corner and sample; the op bench's toggles and p_ctrl_uw wait for flip_rect |
| R3 | a preset-store load sweep measures the model, not the circuit | VRECT is the independent variable; resistive sweep as the second simulation; both-orders run | sweep bench against the resistive sweep at tt at one point; both-orders run | benches/sweep.sp (not built) | open: the sweep bench is not built. Model study on ideal elements (docs/model-study.md, section d, run of 2026-12-20): the resistive sweep, 1 uF store started at the held sweep's VRECT for that load and settled (store energy change at most 1 % of the load's a cycle), agrees with the held sweep within 0.3 % at all 31 loads run (eta_F 0.5, 0.6, 0.7, 0.8; 50 to 320 kOhm), and every run settled by its second cycle |
| R4 | PCE from signed means reads over 100% when a diode sticks on | positive-part P_in outside flips; pce and eta_F 0 when no flip ran or P_out <= 0 | post-script test on a stuck-on and a clean trace; offset_inverted caught by spec:pce | op bench post-script (not built) | open |
| R5 | the baseline runs below its comparators' supply range | afb_rect gets its own comparator supply VDDC; ratio 0 unless every baseline gate switched; cmp prints delay at 1.7 V | sweep bench's baseline toggle count; baseline maximum against 23.6 uW | benches/sweep.sp (not built); benches/cmp.sp prints delay_n_low_ns | open. Built so far: cmp bench prints delay_n_low_ns for adiode_n (docs/budget.md names the run); the hand figure is code, timflip.equations.fb_optimum: 23.64 uW at 1.061 V, 47.6 kOhm (tests/test_equations.py); model study on ideal elements (docs/model-study.md, section e, run of 2026-12-20): the ideal active full bridge's held sweep peaks at 24.37 uW at 1.104 V, 50.0 kOhm (+3.1 %, +4.0 %, +4.9 % against the hand figure; tolerance 5 %), its resistive sweep at 24.16 uW, 49.9 kOhm; four turn-ons a cycle wherever it conducts |
| R6 | VRECT and pin B pass the 5.5 V rating | over-voltage guard; flip segment on with its switch at flip start; binding soa row | soa bench at ff_cold, open load | benches/soa.sp (not built) | open; see S1: the guard window of 5.0 to 5.3 V is not low enough. The sizer holds VRECT at 200 kOhm under the guard's lowest trip point at every corner: on the reference case it finds sizes only with that point at 5.2 V or over (none at 5.0 or 5.1 V; docs/sizer.md), so S1 needs a fix of its own |
| R7 | CI exceeds its time on 2 cores | each sweep point simulated once a corner; both orders only at tt; budget table from measured costs | docs/budget.md with each bench's measured CPU-seconds and the whole CI time on 2 cores | docs/budget.md | open: first figures measured (signoff's checks and the cmp bench on adiode_n, docs/budget.md): the cmp bench was about 4 times over its budget line and is about 12 times over since the delivery rule (C1; 3,740 CPU-s of a whole sign-off run) (miss:budget_cmp); the sweep, op and other benches are not built; the whole CI time on 2 cores is in docs/budget.md |
| R8 | at rest one comparator sits at its trip point and its driver at mid-rail | bias only the comparator the state needs; idle output forced off; Schmitt trigger at the first stage; iq at ff_hot 5.0 V a sizer constraint | iq bench in both rest states at every corner and 5.0 V | benches/iq.sp (not built) | open. Built so far: adiode_n's EN = 0 turns its bias off and forces gd, gf and ON low; a starved Schmitt trigger follows the common-gate stage, so a comparator resting near its trip point draws at most its bias (extracted, cmp bench at B = 0 V: 0.44 uA enabled at tt 3.7 V, 0.86 uA at ff_hot 5.0 V, under 5 nA idle, in the CI run of commit cc7637a; 0.39 and 0.77 uA after the sizer lengthened the bias resistor, signoff run of 2026-12-20); its hysteresis was too small (0.01 to 2.4 mV; dropped as a miss since the delivery rule, C1, holds the gate through the comparator's dither). The case was seen again under mismatch: on 41a2b66 sample 21, whose trip point sat at -0.63 mV, drew 33.4 uA enabled at B = 0 V (cmp bench); after the repair (C3) no sample's trip point is above -9.5 mV and the enabled current is 0.62 to 1.34 uA over the corners (sign-off run of the working tree on 2026-12-21). The sizer holds iq (enabled comparator, off-state leakage of the worse state, 0.2 uA for the rest) <= 2 uA at every corner and 3.7 and 5.0 V: 1.11 uA at ff_hot 5.0 V for the reference sizes (docs/sizer.md). The case itself was seen: adiode_n's first drawing, with a plain Schmitt trigger, drew 7.0 uA at tt 5.0 V and 45.6 uA at ff_hot 5.0 V enabled at rest, its o1 resting mid-rail (cmp bench, schematic) |
| R9 | faults listed before their parts; issues too large | a fault enters with its part and its row; brief:fault rows pending until then | signoff's faults check passing for each fault as it lands | signoff/rectifier.toml [[fault]] (none yet) | open: no fault's part is built yet; each stays a brief:fault row on signoff/pending |
| S1 | after a flip, pin B rings past VRECT into D1's body diode: the pass device that just opened sees VRECT + 0.6 V, over 5.5 V whenever VRECT is near the guard's 5.0 to 5.3 V window | the guard's upper threshold so low that VRECT plus the clamp drop stays at or under 5.5 V at every corner (about 4.8 V at most with a release at the current's zero, 4.6 V with one 100 ns late, by the review deck), or stacked devices on pin B; iq's 5.0 V test kept in both states | soa bench at the flip ends at VRECT just under the guard, open load, every corner | benches/soa.sp (not built); review deck benches/review/case1_pin_b_ring.sp | open: the case holds (see below); flip_rect and its guard are not built. The rule is in the pending rows brief:cell:flip_rect and rectifier:spec:soa |
| S2 | a batteryless tag cannot start from an empty store: only body diodes conduct, VRECT stalls far below what 5 V comparators need | a start-up path that works from the passive voltage at every corner (for example a small boosted supply from pin B holding SW2 on, a voltage doubler, until the control runs) | coldstart bench at every corner, ss_cold first | benches/coldstart.sp (not built); review deck benches/review/case2_passive_start.sp | open: the case holds (see below); flip_rect has no start-up path yet. The rule is in the pending rows brief:cell:flip_rect and brief:bench:coldstart |
| C1 | the delivery segment chatters: 389 to 900 gate edges in one delivery over the corners (commit d778e04); on the re-sized cell of 41a2b66 the cmp bench's delivery part counts 58 (tt), 54 (ss -40 C) and 68 (mismatch sample 1) rising edges | delivery rule (architecture 3.1): in adiode_n with FEN low the first turn-on sets latch seen (only once rdy, after the bias has started), which holds the gates on for a minimum on-time (timer tc: 224 to 505 us over the corners, measured); after it the first release sets latch done, which holds them off until EN falls or FEN rises; Schmitt buffers between the latches and the gate NAND (a half-set latch never moves the gate); with FEN high the gates follow the comparator | own rows dlv_edges_n (exactly 1 at every corner, 3.7 and 5.0 V) and dlv_edges_n_mc (30 samples), i_rel_n and i_rel_n_mc (0 to 7 uA), on the cmp bench's delivery part (half-sine 70 uA, 200 Hz out of B, 2 pF, EN high, FEN low) | signoff/rectifier.toml, benches/cmp.sp, xschem/adiode_n.sch (sections 7 to 10) | shown: sign-off run of the working tree on 2026-12-21 (`signoff run signoff/rectifier.toml`, 8 cores; the committed cell and bench): dlv_edges_n = 1 in all 10 corner runs and all 30 samples; release current 3.27 to 6.43 uA over the corners (tt 3.7 V 3.86 uA), 2.03 to 5.25 uA over the samples; lowest B before the turn-on -31 to -61 mV. Hand check at tt 3.7 V: the release point -14.94 mV over MPD's on-resistance 3,657 Ohm from a DC sweep (benches/ron_dlv.sp) gives 4.09 uA against the bench's 3.86 uA (-5.6 %). Hysteresis (review R8; it was 0.01 to 2.4 mV, miss:adiode_n_hysteresis) no longer sets the edge count: the latches hold the gate through the comparator's dither, so that row is dropped. Open: the latches' numerics (miss:adiode_n_latch_numerics) and the gate's dither with FEN high (miss:adiode_n_flip_mode_dither); re-arming by EN restarts the bias (rdy 3.7 to 14.4 us after EN at 3.7 and 5.0 V), which flip_ctrl must allow for |
| C2 | the delay fails under mismatch: 8 of 30 samples over 500 ns on d778e04, 7 of 30 on 41a2b66 (218 to 858 ns, mean 447, sigma 145 ns = 32 %; enabled current 0.20 to 0.79 uA, sigma 33 %; clean-clone CI of 41a2b66) | Pelgrom (sigma VT = 8.2 mV um / sqrt(WL) nfet, 12 mV um pfet, the kit's mismatch parameters): the bias current is set by MP1 (W 1 L 2: 8.5 mV), MN1-MN2 (5.8 mV each), MP2 (3.0 mV) against about 75 mV across the bias resistor, and every mirror of MP1 adds its own (MP3-MP4 4.9 mV, MSH 4.2 mV); redrawn at L 8 um with the same ratios: MP1 and MN1-MN2 W 4 (2.1 and 1.45 mV), MP2 W 32 (0.75 mV), MP3-MP4 W 12 in 4 fingers (1.22 mV), MSH W 8 L 4 (2.1 mV), MSF W 16 L 4 (1.0 mV) | row delay_mc (locked; waits for adiode_p) and miss:adiode_n_delay_mc | xschem/adiode_n.sch | spread shown, delay not: sign-off run of the working tree on 2026-12-21 (`signoff run signoff/rectifier.toml`, 8 cores; the committed cell and bench): 30 samples 597 to 759 ns, mean 661 ns, sigma 35 ns (5.3 %); enabled current sigma/mean on the schematic netlist 8 % against 35 % before (exploration runs of 30 samples, not kept). All 30 are over 500 ns: the nominal delay rose to 665 ns at tt, 875 ns at ss_hot 3.7 V (the larger devices and the new logic's wiring on o1 and st; the schematic netlist gives 143 and 240 ns at ss_hot). The sizer must carry a delay margin for mismatch (about 3 sigma, 16 %) and is not yet re-run on this comparator (miss:sizer_comparator_char) |
| C3 | the preset offset can change sign under mismatch: release points -32.3 to +2.19 mV, sigma 8.8 mV, 2 of 30 at or over 0 V (+0.15, +2.19 mV; the pending row said 1) on 41a2b66 | input pair and its loads by area: MN3/MN4 W 2.5/2 L 12 um (ratio 1.25 kept; 1.5 and 1.67 mV), MP3/MP4 W 12 L 8 (1.22 mV); cg decoupled by MCG (PMOS W 12 L 12 to VRECT) against MN4's larger gate | own row release_n_mc: offset_n_mv (release point, fine ramp) below 0 V in all 30 samples | signoff/rectifier.toml | shown: sign-off run of the working tree on 2026-12-21 (`signoff run signoff/rectifier.toml`, 8 cores; the committed cell and bench): release points -19.15 to -8.10 mV, mean -14.82, sigma 2.51 mV (8.8 before); none at or over 0 V. The preset is 5.9 sigma at tt (14.9 mV) and 5.0 sigma at the smallest corner preset (ff -40 C 3.7 V, 12.5 mV). The sizer must hold the preset at 4 sigma or more at every corner; it does not yet (miss:sizer_comparator_char) |

## Second review: what the review decks showed

Review decks on ideal elements (they sign off nothing), ngspice 45, one thread a run, models from
the kit's combined library; run folders build/review/RUN/ (not committed). Commands:
`cd build/review/RUN && ngspice -b ../../../benches/review/DECK.sp` with the run's corner.sp beside it.

S1, benches/review/case1_pin_b_ring.sp: N-to-P flip through SW2 and D2 (R_loop 40.1 Ohm, measured
eta_F 0.600, flip peak 33.1 mA), D2 an ideal switch opened at the current's zero or 100 ns later
(0.80 mA left in L), D1 a pfet_g5v0d10v5 W 1000 um L 0.5 um held off, its body diode the clamp;
open load; the transducer current left out (it moves V_Cp by under 1 mV over the ring).

| corner | release | max v(B) at VRECT 5.2 V | time over 5.5 V | largest VRECT with B <= 5.5 V |
|---|---|---|---|---|
| tt 27 C | at zero | 5.86 V | 350 ns | 4.85 V |
| tt 27 C | +100 ns | 6.05 V | 436 ns | 4.66 V |
| ff -40 C | at zero | 5.91 V | 480 ns | 4.80 V |
| ff -40 C | +100 ns | 6.08 V | 573 ns | 4.64 V |
| ff 125 C | at zero | 5.71 V | 66 ns | 5.00 V |
| ff 125 C | +100 ns | 5.85 V | 159 ns | 4.86 V |

The case holds: B passes 5.5 V at VRECT 5.2 V at every corner run; the clamp sits 0.51 to 0.88 V
above VRECT. With the 100 ns late release that adiode_n's measured turn-off delay (about 200 ns,
docs/budget.md) makes likely, VRECT must stay at or under about 4.6 V at ff -40 C. The same
excursion puts adiode_n's comparator input device MN4 (source on B, gate near 0.75 V, or 0 V when
idle) at a gate-source voltage of about -5.8 V. Not run: ss and sf corners, eta_F other than 0.6,
a real D2 device's capacitance.

S2, benches/review/case2_passive_start.sp: the four pass devices' body diodes as a passive bridge
(gates off), the reference source with C_pin, 1 uF store, 80 cycles (400 ms) from all nodes at 0 V.

| corner | load | VRECT at 400 ms | settled (under 1% a cycle) |
|---|---|---|---|
| ss -40 C | 160 kOhm | 0.754 V | yes, from cycle 22 |
| ss -40 C | open | 1.061 V | no: +1.06 mV in cycle 80 |
| tt 27 C | 160 kOhm | 0.930 V | yes, from cycle 22 |
| tt 27 C | open | 1.309 V | no: +1.33 mV in cycle 80 |

The case holds: at 160 kOhm VRECT stalls at 0.75 V (ss -40 C), far below the 1.7 V at which
adiode_n's comparator still switches (cmp bench) and below any 5 V comparator's supply. Unloaded it
passes 1.0 V but stays under about 1.4 V within 400 ms, against the reviewer's 1.0 V. Not run: ff
and ss_hot corners, loads between 160 kOhm and open, well leakage.
