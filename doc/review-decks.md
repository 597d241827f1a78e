# Review decks

The decks in benches/review reproduce cases of the design reviews outside sign-off. Case 1 and
case 2 run on ideal elements with the kit's 5 V devices only where a junction matters, and case 3
runs an extracted adiode_n on the reference transducer. They sign off nothing, and no row of
signoff/rectifier.toml reads them. Each deck prints `name = value` lines.

## Running a deck

You run each deck from its own run folder under build/review (not committed), with one ngspice
thread and a corner.sp beside it that holds the kit's `.lib` line and the temperature:

    mkdir -p build/review/case1_tt27 && cd build/review/case1_tt27
    printf '.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n' > corner.sp
    OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/case1_pin_b_ring.sp > run.log

Case 2 also reads the source subcircuit, so run `make source` first. Case 3 has a script that
builds its run folder. Note that the kit's `.lib` line costs about 7.5 CPU-s a run, which a sign-off
run does not pay (Run costs against the budget).

## Case 1: pin B ring after an N-to-P flip (second review S1)

benches/review/case1_pin_b_ring.sp flips N to P through SW2 and D2 with R_loop 40.1 Ohm (measured
eta_F 0.600, flip peak 33.1 mA). D2 is an ideal switch opened at the current's zero or 100 ns later
(0.80 mA left in L). D1 is a pfet_g5v0d10v5 of W 1000 um and L 0.5 um held off, so its body diode is
the clamp. The load is open, and the transducer current is left out because it moves V_Cp by under
1 mV over the ring. At VRECT 5.2 V the deck prints B's peak and its time over 5.5 V, then finds the
largest VRECT that keeps B at or under 5.5 V by bisection.

Runs with ngspice 45, one thread a run:

| corner | release | max v(B) at VRECT 5.2 V | time over 5.5 V | largest VRECT with B <= 5.5 V |
|---|---|---|---|---|
| tt 27 C | at zero | 5.86 V | 350 ns | 4.85 V |
| tt 27 C | +100 ns | 6.05 V | 436 ns | 4.66 V |
| ff -40 C | at zero | 5.91 V | 480 ns | 4.80 V |
| ff -40 C | +100 ns | 6.08 V | 573 ns | 4.64 V |
| ff 125 C | at zero | 5.71 V | 66 ns | 5.00 V |
| ff 125 C | +100 ns | 5.85 V | 159 ns | 4.86 V |

B passes 5.5 V at VRECT 5.2 V at every corner run, with the clamp 0.51 to 0.88 V above VRECT. With
a release 100 ns late, VRECT must stay at or under about 4.6 V at ff -40 C. The same excursion puts
adiode_n's input device MN4 (source on B, gate near 0.75 V, or 0 V when idle) at a gate-source
voltage of about -5.8 V. The ss and sf corners, eta_F other than 0.6 and a real D2's capacitance
were not run. The case stays open as `miss:review_s1_pin_b_ring`.

## Case 2: passive start from an empty store (second review S2)

benches/review/case2_passive_start.sp leaves the four pass devices' gates off, so their body diodes
form a passive bridge. It drives the bridge from the reference source with C_pin into a 1 uF store
and runs 80 cycles (400 ms) from all nodes at 0 V. Put the load in corner.sp as
`.param rload=160k`, or `rload=1e15` for an open load. The deck prints the mean VRECT of every cycle
and the first cycle whose mean changed by under 1 %.

| corner | load | VRECT at 400 ms | settled (under 1 % a cycle) |
|---|---|---|---|
| ss -40 C | 160 kOhm | 0.754 V | yes, from cycle 22 |
| ss -40 C | open | 1.061 V | no: +1.06 mV in cycle 80 |
| tt 27 C | 160 kOhm | 0.930 V | yes, from cycle 22 |
| tt 27 C | open | 1.309 V | no: +1.33 mV in cycle 80 |

At 160 kOhm VRECT stalls at 0.75 V (ss -40 C), far below the 1.7 V at which adiode_n's comparator
still switches in the cmp bench. Unloaded it passes 1.0 V but stays under about 1.4 V within 400 ms.
The ff and ss 125 C corners, loads between 160 kOhm and open, and well leakage were not run. The
case stays open as `miss:review_s2_passive_start`.

## Case 3: adiode_n as the half-wave low diode

benches/review/case3_halfwave.sp holds VRECT at 3.7 V with an ideal source and places adiode_n
between VSS and pin B of the reference transducer, with D1's body diode as the high diode. Half N of
flip_ctrl takes adiode_n's ON and drives its HON and HOFF, and half P is idle (ON_P and ARM_P low).
EN rises at 5 us and stays high, and FEN and FON are low, so adiode_n's flip-mode bias boost stays
off. ARM_N rises at 1 ms, after the bias has started, and is pulled low for 50 us at 7 and 12 ms, in
the positive half cycles while the cell is idle, to re-arm the rule once a cycle. The deck runs three
cycles (15 ms) with a 2 us step limit on one thread. The pin-B damper (`damper B VSS`) can be placed
from B to VSS. Without it, L rings with C_pin after every release.

In each delivery window the deck counts the rising edges of the delivery gate xdut.gd through
VRECT/2. It also counts the rising edges of ON, because the rule hides the comparator's own toggles
from the gate. Each count is taken from the saved waveform and again by `meas`. A toggle faster than
the time step the tolerances allow is not in the waveform, so the counts depend on the integration
settings. Window k runs from (k - 0.12)/f to (k + 0.1)/f with f = 200 Hz, which gives [4.4, 5.5],
[9.4, 10.5] and [14.4, 15.0] ms. The deck ends with exit 1 after a `case3: error:` line in any of
these cases:

- the transient stops before 15 ms
- B's first fall through 0 V after Ip turns negative lies outside [(k - 0.12)/f, k/f]
- HOFF, xdut.gd or ON is above VRECT/2 at the start of a window
- a `meas` fails, the two counts of a window differ, or a count passes 5,000
- xdut.gd is still high at 5.5 ms

A figure from a run that ended with exit 1 must not be used as a result.

| figure | meaning |
|---|---|
| `gd_edges_wK` | rising edges of xdut.gd in window K |
| `on_edges_wK` | rising edges of ON in window K |
| `b_min_mv_wK` | lowest B in window K, in mV |
| `t_b_below0_s_wK` | B's first fall through 0 V in delivery K |
| `gd_edges_to_5ms` | rising edges of xdut.gd in [4.4, 5.0] ms, the review's first-delivery window |
| `gd_edges_total`, `on_edges_total` | rising edges over the whole run, including any at EN's rise |
| `t_gd_fall_s` | first fall of xdut.gd after 4.4 ms |
| `time_points` | accepted time points |

### Running case 3

The deck needs the source subcircuit and netlists of both cells. You make them and run the deck at
tt 27 C with the cmp bench's integration settings as follows:

    make source PYTHON=.venv/bin/python
    signoff extract signoff/rectifier.toml adiode_n flip_ctrl
    CASE3_OPTIONS="method=gear reltol=1e-4 trtol=1 chgtol=1e-15" \
      bash benches/review/case3_halfwave.sh build/review/case3_tt27_gear tt 27 build/extracted/adiode_n.spice

To run with the pin-B damper, you give its netlist as a fifth argument:

    signoff extract signoff/rectifier.toml damper
    CASE3_OPTIONS="method=gear reltol=1e-4 trtol=1 chgtol=1e-15" \
      bash benches/review/case3_halfwave.sh build/review/case3_tt27_gear_damper tt 27 \
      build/extracted/adiode_n.spice build/extracted/damper.spice

The script copies the deck, the netlist as cell.spice, flip_ctrl.spice from the netlist's folder, the
source subcircuit and the kit's spinit into the run folder. It also writes pin_b.sp, which the deck
includes. With a fifth argument the script copies that netlist as damper.spice, and pin_b.sp
includes it and places `xdmp b 0 damper`. Without it pin_b.sp holds only a comment, and B has no
damper. The script then runs ngspice under `/usr/bin/time` and prints the damper it placed, the
figures, the errors and the CPU-seconds. CASE3_OPTIONS holds the body of one `.option` line, and
without it the run uses ngspice's defaults. The script stops with an error if flip_ctrl.spice is not
beside the netlist.

### Results

The runs of 2026-12-21 on the extracted cells of sign-off run C are listed below (run folders under
build/review ending in `_arm1ms`, made with the deck as committed). "Gear" stands for
`method=gear reltol=1e-4 trtol=1 chgtol=1e-15`. Figures are for deliveries 1 / 2 / 3.

| run folder | corner | integration | gd edges | ON edges | lowest B (mV) | time points | CPU-s | exit |
|---|---|---|---|---|---|---|---|---|
| case3_tt27_gear_arm1ms | tt 27 C | Gear | 1 / 1 / 1 | 2 / 2 / 1 | -97.0 / -97.7 / -97.7 | 70,077 | 188.6 | 0 |
| case3_ss125_gear_arm1ms | ss 125 C | Gear | 1 / 1 / 1 | 2 / 2 / 1 | -144.8 / -145.1 / -145.1 | 37,230 | 102.2 | 0 |
| case3_ff-40_gear_arm1ms | ff -40 C | Gear | 1 / 1 / 1 | 3 / 2 / 2 | -74.9 / -75.7 / -75.7 | 102,662 | 238.2 | 0 |
| case3_tt27_default_arm1ms | tt 27 C | ngspice defaults | 3 / 0 / 4 | 1 / 0 / 1 | -418.9 / -132.7 / -97.7 | 64,179 | 143.9 | 1 |

At the cmp bench's settings every delivery has exactly one rising edge of the delivery gate through
the reference transducer with its inductor, and B stays above -145.1 mV. ON rises two or three times
in a delivery; in the waveform of the tt run (case3_tt27_gear_arm1ms_wave) the extra rise is a
re-trip of the comparator 0.1 us after the release, which HOFF keeps off the gate. At ngspice's
defaults the run fails: xdut.gd rose 3 times in delivery 1 while ON rose once, and B went down to
-418.9 mV, so flip_ctrl's latches must not be judged at ngspice's default tolerances (the pending
row `miss:flip_ctrl_latch_numerics`).

The same runs with ARM_N raised together with EN at 5 us all ended with exit 1 (run folders without
the suffix). ON pulses high at 5.2 us while the comparator's bias starts and falls about 1 us later.
flip_ctrl, already armed, took the pulse as a turn-on, held HON for the minimum on-time and then set
HOFF, which stayed high until the re-arm at 7.05 ms, so delivery 1 ran on the body diode (B down to
-381 to -419 mV). The control must therefore arm a diode only after its bias has started, as the
architecture's rule on bias start-up before the end of blanking asks.

The runs of 2026-12-21 under build/case3_cost repeat the three Gear runs on the extracted cells of
the working tree, in which adiode_n has the flip-mode bias boost, once without the damper and once
with the extracted damper on B. Every run ended with exit 0, and the damper leaves the figures
almost as they were:

| run folder | corner | damper | gd edges | ON edges | lowest B (mV) |
|---|---|---|---|---|---|
| tt27_nodamper | tt 27 C | no | 1 / 1 / 1 | 2 / 2 / 1 | -97.0 / -97.7 / -97.7 |
| tt27_damper | tt 27 C | yes | 1 / 1 / 1 | 2 / 2 / 1 | -97.0 / -97.7 / -97.7 |
| ff-40_nodamper | ff -40 C | no | 1 / 1 / 1 | 3 / 3 / 2 | -74.9 / -75.7 / -75.7 |
| ff-40_damper | ff -40 C | yes | 1 / 1 / 1 | 3 / 3 / 2 | -74.9 / -75.7 / -75.7 |
| ss125_nodamper | ss 125 C | no | 1 / 1 / 1 | 2 / 2 / 1 | -144.8 / -145.1 / -145.1 |
| ss125_damper | ss 125 C | yes | 1 / 1 / 1 | 2 / 2 / 1 | -144.7 / -145.0 / -144.9 |

The lowest B moves by 0.11 mV at most with the damper, and a run without it costs 2.3 to 6.8 times
the CPU-seconds of one with it (Run costs against the budget). At ff -40 C ON rose three times in
delivery 2 with and without the damper, against twice on run C's cells, while the gate still rose
once. The cause was not looked into.

### Earlier result

| integration | rising edges of ON, deliveries 1 / 2 / 3 | lowest B | time points | CPU-s |
|---|---|---|---|---|
| ngspice defaults (trapezoidal, reltol 1e-3, trtol 7) | 2 / 1 / 1 | -98.0 mV | 17,725 | 67.0 |
| Gear, reltol 1e-4, trtol 1 (the cmp bench's) | 1 / 1 / 1 | -97.8 mV | 77,378 | 220.3 |
| ngspice defaults, first drawing (commit d778e04) | 615 in delivery 1 | -411 mV | 66,088 | 228 |

The first two rows are runs of 2026-12-21 on the extracted cell with the delivery rule inside
adiode_n, where ON was the delivery gate and EN was pulsed to re-arm the cell, and the third is the
design review's run on the first drawing, all at tt 27 C.

## Case 4: adiode_n in flip mode on a slow ramp

benches/review/case4_fen_ramp.sp holds FEN high and HON, HOFF and FON low, so that the flip gate gf
follows the comparator, and ramps B from 0 to -40 mV and back at 0.1 mV/us. It prints `gf_rises`,
the rising edges of gf after the bias has started, and the run's time points. A gate that dithers
at the trip point counts more than one edge and costs tens of thousands of time points, as the cell
with the delivery rule inside did (414 crossings in one ramp window at tt, 5.0 V).

    mkdir -p build/review/case4_tt27 && cd build/review/case4_tt27
    printf '.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n' > corner.sp
    cp ../../extracted/adiode_n.spice cell.spice     # signoff extract signoff/rectifier.toml adiode_n
    cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit
    OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/case4_fen_ramp.sp > run.log

On the extracted lean adiode_n of sign-off run C (2026-12-21, Run costs against the budget) the
ramp gave exactly one edge of gf at each point run, with 4,937 to 5,258 time points for the 860 us:

| corner | VRECT | gf_rises | time points |
|---|---|---|---|
| tt 27 C | 3.7 V | 1 | 4,937 |
| tt 27 C | 5.0 V | 1 | 4,994 |
| ss -40 C | 3.7 V | 1 | 4,960 |
| ss 125 C | 5.0 V | 1 | 5,258 |
| ff -40 C | 3.7 V | 1 | 4,957 |
| ff 125 C | 5.0 V | 1 | 5,190 |

The flip-mode dither is therefore gone from the lean cell at these points; the flip end with the
inductor in the loop is the flip-start and flip parts' to show.
