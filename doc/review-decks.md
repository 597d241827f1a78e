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

benches/review/case3_halfwave.sp holds VRECT at 3.7 V with an ideal source and puts adiode_n between
VSS and B of the reference transducer, with D1's body diode as the high diode. It runs three cycles
and counts the rising edges of the delivery gate ON in each delivery, both from the saved waveform
and by `meas`, and stops with `case3: error:` if the two counts differ. EN falls for 50 us at 7 and
12 ms to re-arm the cell once a cycle.

The deck expects the ports of the drawing with the delivery rule inside adiode_n
(`adiode_n B EN FEN ON VRECT VSS`). The lean adiode_n has the extra inputs HON, HOFF and FON, which
this deck does not drive.

    bash benches/review/case3_halfwave.sh RUNDIR CORNER TEMP NETLIST
    CASE3_OPTIONS="method=gear reltol=1e-4 trtol=1" bash benches/review/case3_halfwave.sh ...

The script copies the deck, the netlist, the source subcircuit and the kit's spinit into RUNDIR,
runs ngspice under `/usr/bin/time` and prints the figures with the CPU-seconds. Without
CASE3_OPTIONS it runs at ngspice's defaults.

The first two rows are runs of 2026-12-21 on the extracted cell with the rule inside adiode_n, and
the third is the design review's run on the first drawing. All are at tt 27 C and VRECT 3.7 V, with a
max step of 2 us and one thread.

| integration | rising edges of ON, deliveries 1 / 2 / 3 | lowest B | time points | CPU-s |
|---|---|---|---|---|
| ngspice defaults (trapezoidal, reltol 1e-3, trtol 7) | 2 / 1 / 1 | -98.0 mV | 17,725 | 67.0 |
| Gear, reltol 1e-4, trtol 1 (the cmp bench's) | 1 / 1 / 1 | -97.8 mV | 77,378 | 220.3 |
| ngspice defaults, first drawing (commit d778e04) | 615 in delivery 1 | -411 mV | 66,088 | 228 |

With EN held high, deliveries 2 and 3 ran on the body diode (B to -428 and -528 mV), because that
cell held its gate off after a release until EN fell.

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
