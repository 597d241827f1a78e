Design review findings
======================

This page lists the findings of the design reviews, both of the plan before any work and of the
built cells after, with the fix for each and the test or run that shows it. You can read the full
case behind each row in the design review, and the fixes as they now stand in the architecture. A
row stays open until its part is built and the named run passes, and its items stay on
``signoff/pending`` until then.

Severity is high when the block fails its specification or a device rating, medium when a figure
or a check can be wrong or a budget is missed, and low when only cost or tidiness suffers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - R1
     - At tt, 3.7 V and eta_F 0.6 the L-C_pin ring after a flip swings pin B down to -0.74 V, so
       the idle diode sees a delivery and the next flip goes the wrong way. Any eta_F above 0.5
       does this.
     - high
     - C_pin is in the source model, delivery detection is blanked about 200 us after each flip,
       and eta_F reads 0 unless a cycle holds exactly two state changes and two flips.
     - Op bench with C_pin, two state changes a cycle at every corner. Open, because flip_rect and
       the op bench are not built. On ideal elements the ring and the blanking it needs are
       measured in the model study, section c. At eta_F 0.8 and VRECT 0.5 to 1.5 V the 200 us
       blanking is too short: in run flip_held_e0.80_v1, written again with its traces, D2 turned
       on 343 us after the P to N flip with the transducer's node 5.4 mV above B and released
       2.0 us later, at the end of its minimum on-time.
   * - R2
     - At tt and 70 uA a flip-sized pass device drops 0.44 mV, under any offset, so it toggles at
       about twice the comparator delay and burns 27 to 137 uW of gate charge against about 100 uW
       harvested.
     - high
     - Each pass device is split into a delivery segment and a flip segment enabled only in a
       flip, with one turn-on a delivery, and the sizer counts gate charge times toggles.
     - Op bench toggles per half cycle and ``p_ctrl_uw`` at every corner, and the sizer's
       gate-charge test. Partly shown: the test in ``tests/test_sizer.py`` passes in the
       clean-clone CI of deee5f2 (8 nW at tt for the reference sizes). The op bench is not built.
   * - R3
     - With a 1 uF store preset from the model, the sweep finds the model's maximum (about
       180 kOhm, interior 1) where the circuit's lies at 208 kOhm (interior 0).
     - medium
     - VRECT is the independent variable (R_k = V_k / I(V_k)) with no model in the loop. The
       resistive sweep is the second simulation, and the both-orders run is made at tt.
     - Sweep bench against the resistive sweep at one point at tt, and the both-orders run. Open,
       because the sweep bench is not built. On ideal elements the two sweeps agree within 0.3 %
       at 31 loads (the model study, section d).
   * - R4
     - With ``offset_inverted`` at tt, 3.7 V and 160 kOhm, D1 never releases, P_in reads
       -13.7 uW and pce 100 to 154 %, so the fault passes.
     - medium
     - P_in counts only power entering the pins outside flips. pce and eta_F read 0 when no flip
       ran or P_out <= 0, and no measure may void a run.
     - Post-script test on a stuck-on trace (pce 0) and a clean trace, and ``offset_inverted``
       caught by ``spec:pce``. Open, because the op bench is not built.
   * - R5
     - The baseline peaks at 1.06 V (48 kOhm), where 5 V comparators do not switch, so it runs as
       a body-diode bridge (about 3.4 uW instead of 23.6 uW) and flatters ``power_ratio`` about
       7 times.
     - medium
     - afb_rect has its own comparator supply VDDC held at the corner's vdd. The ratio reads 0
       unless every baseline gate switched in every half cycle, and the cmp bench also prints the
       delay at 1.7 V.
     - Sweep bench's baseline toggle count, and the baseline maximum against 23.6 uW. Open,
       because afb_rect and the sweep bench are not built. On ideal elements the full bridge
       peaks 3.1 % over the hand figure (the model study, section e).
   * - R6
     - The plan's widths give eta_F 0.78 to 0.80 and VRECT 5.4 to 5.8 V at 200 kOhm (about 13 V
       with the 2 uA receiver alone), and B rides a body diode past the rail at each flip start.
     - high
     - An over-voltage guard stops flipping and holds SW2 and D2 on, the flip segment turns on
       with its switch at flip start, and the ``soa`` row binds. Where the guard may trip is set by
       S1, D9, E2 and E3.
     - Soa bench at ff -40 C with open load. Open, because the guard and the soa bench are not
       built.
   * - R7
     - Two orders of 16 points at 5 corners, again for ``pass_shrunk``, plus the other benches,
       come to 8,100 to 10,200 CPU-s against 4,800.
     - medium
     - Each sweep point runs once a corner, both orders only at tt, cold start stops on its
       event, and the budget table is filled from measured costs.
     - Measured CPU-s of each bench and the whole CI on 2 cores (Run costs against the budget).
       Partly shown: with the delivery rule inside adiode_n the cmp bench took 3,740 CPU-s of the
       sign-off run of the working tree on 2026-12-21 (corner runs 82 to 92 CPU-s), about
       12 times the 300 CPU-s then budgeted for cmp and iq. The other benches are not built.
   * - R8
     - At rest in state P, COM_N sits only its preset offset from its trip point, its output can
       rest mid-rail, and a 1/0.5 um inverter there draws about 20 uA against the 2 uA bound.
     - high
     - Only the comparator the state needs is biased, an idle output is forced off, a Schmitt
       trigger follows the first stage, and iq at ff 125 C, 5.0 V is a sizer constraint.
     - Iq bench in both rest states at every corner and 5.0 V. Partly shown: on the drawing with
       the rule inside adiode_n the enabled comparator drew 0.62 to 1.34 uA over the corners
       (sign-off run of the working tree on 2026-12-21), and the sizer predicts 1.11 uA at ff 125 C,
       5.0 V (The sizer, section Result on the reference case). The iq bench is not built.
   * - R9
     - A fault listed before its part makes signoff demand its removal, and ``pass_shrunk`` at a
       tenth still leaves ``power_ratio`` about 3.0, so the plant would not be caught.
     - medium
     - A fault enters with its part and the row that catches it, its ``brief:fault`` row stays
       pending until then, and plant strength is set by calculation.
     - Signoff's faults check for each fault as it lands. Open, because no fault's part is built
       yet.
   * - S1
     - After an N-to-P flip pin B rings past VRECT into D1's body diode: at VRECT 5.2 V it peaks
       at 5.71 to 6.08 V over tt, ff -40 C and ff 125 C (review deck, case 1).
     - high
     - The guard's upper trip is set so that VRECT plus B's excursion stays at or under 5.5 V at
       every corner, with the damper (D7), a narrow eta_F spread and a timely flip end (E2).
     - Soa bench at both flip ends with VRECT just under the guard, open load, every corner.
       Open, because flip_rect and its guard are not built (``miss:review_s1_pin_b_ring``).
   * - S2
     - From an empty store only body diodes conduct, and at 160 kOhm VRECT stalls at 0.754 V
       (ss -40 C, 400 ms), far below what a 5 V comparator needs (review deck, case 2).
     - high
     - A start-up path that works from the passive voltage at every corner, for example a small
       boosted supply from pin B that holds SW2 on until the control runs.
     - Coldstart bench at every corner, ss -40 C first. Open, because flip_rect has no start-up
       path yet (``miss:review_s2_passive_start``).
   * - C1
     - On the first drawing of adiode_n (commit d778e04) the delivery segment chattered, with 615
       gate edges in one delivery at tt and 389 to 900 over the corners, and B fell as low as
       -0.54 V.
     - high
     - One turn-on and one release a delivery, with a release current of at most a tenth of the
       peak. The rule was first drawn as latches inside adiode_n and has moved to flip_ctrl (D3).
     - Rows ``dlv_edges_n``, ``dlv_edges_n_mc`` and ``i_rel_n`` on the cmp bench's delivery part.
       Shown for the rule inside adiode_n: one edge in all 10 corner runs and 30 samples, release
       current 3.27 to 6.43 uA (sign-off run of the working tree on 2026-12-21), and 4.09 uA by
       hand against 3.86 uA at tt, 3.7 V (``benches/ron_dlv.sp``). For flip_ctrl's rule, see D3.
       The two pending rows of that drawing are closed: its latch numerics went with its latches
       (flip_ctrl's own case is ``miss:flip_ctrl_latch_numerics``), and its gate's dither in flip
       mode is gone from the lean cell (review deck case 4, one gate edge on a slow ramp at six
       corner and VRECT points on run C's extracted cell).
   * - C2
     - At tt and 3.7 V, 8 of 30 mismatch samples exceeded 500 ns (worst 662 ns) on commit
       d778e04, while the pending row said 3.
     - high
     - The bias mirrors are sized for the spread by Pelgrom's law (L 8 um, same ratios), and
       counts are read off the run's logs.
     - Row ``delay_mc``, all 30 samples. Partly shown: sigma fell from 32 % of the mean
       (clean-clone CI of 41a2b66) to 5.3 %, but all 30 samples lie at 597 to 759 ns (sign-off run
       of the working tree on 2026-12-21). The nominal delay is D1's.
   * - C3
     - Under mismatch the release point spread from -34.1 to -5.4 mV (sigma 8.0 mV) around
       -15.8 mV at tt, so about 1 % (tt) to 7 % (ff -40 C) of parts release after the current
       reverses.
     - high
     - The input pair and its loads are sized by area (MN3/MN4 L 12 um, MP3/MP4 L 8 um), and the
       preset must be at least 4 sigma, a sizer constraint.
     - Row ``release_n_mc``, below 0 V in every sample. Shown on the drawing with the rule inside
       adiode_n: -19.15 to -8.10 mV, sigma 2.51 mV (sign-off run of the working tree on
       2026-12-21). The sizer's 4-sigma constraint is open (``miss:sizer_comparator_char``).
   * - C4
     - With gf = s2 . EN . FEN the flip segment waits for the comparator: at tt, 3.7 V B falls to
       -0.68 V, stays under -0.3 V for 180 ns and drives up to 1.5 mA through body diodes.
     - high
     - Built: gf = EN . FEN . (s2 + FON), with FON raised together with the switch, and FEN also
       raises adiode_n's bias (MRS) so that the comparator ends the flip near the current's zero.
     - Flip part of the cmp bench (SW2 a 13 Ohm bench switch, Cp preset at -VRECT, L 390 uH with
       5 Ohm, 2 pF and the damper on B) with row ``b_flip_n`` on the lowest B in the first 500 ns
       (bound -150 mV, its hand calculation in the row). Shown: -45 to -91 mV at every corner at
       3.7 and 5.0 V and -57.4 mV in all 30 samples, gf at VRECT/2 1.2 to 1.8 ns after the switch
       (sign-off run F of the working tree on 2026-12-21). A stand-in without the force input falls
       to about -650 mV and fails the row (tests/test_cmp_bench.py).
   * - C5
     - At the flip start of C4 the source junction of XMN4 (on B) conducts 4.6 uA peak, 0.33 pC a
       flip, beside bias nodes at about 0.1 uA, and the extraction has no substrate model to see
       it.
     - medium
     - Built: every device with a terminal on B (XMN4, XMPD, XMPF) stands alone in a second ring
       (HV n-tap to VRECT), and the placer refuses a floorplan that puts a device on a
       ``solo_nets`` pin into a group or leaves it without a second ring. XMN4 sits in band 0
       between cg's diode and the clamp, each in its own p-tap ring. The guard-ring check on the
       layout is still to come.
     - The floorplan's ring list, enforced by the placer (tests/test_place_route.py, a device on B
       without a second ring and one put into a group both fail). Open: the layout check is
       ``brief:check:guard_ring``.
   * - D1
     - On the extracted cell the delay is 665 ns at tt and 875 ns at ss 125 C (3.7 V), because
       the layout puts 28.7 and 18.8 fF on o1 and st, which slew at 7 to 9 ns/fF.
     - high
     - Built: adiode_n is redrawn lean (62 devices) with the delivery rule moved out, and its
       first stage (MP3/MP4 at L 4 um) and the trigger's pull-down (MSF at L 2 um) run at twice the
       current; MN3/MN4 grew to W 7.5/6 um to keep the preset. The wiring targets of 10 and 7 fF
       and the sizer's 3-sigma margin come with the issues on placement and on the sizer.
     - Rows ``delay`` and ``delay_mc`` on both diodes (open until adiode_p exists), and o1's and
       st's extracted wiring (``timflip.netcap``). Partly shown: placed in function groups, o1 and
       st carry 17.99 and 12.56 fF (22.43 and 13.19 fF before), still over their targets
       (``miss:adiode_n_wiring``); ``delay_n_ns`` is 293 ns at tt and 390 ns at ss 125 C, 3.7 V
       (sign-off runs H and I of the working tree on 2026-12-21). Before that, ``delay_n_ns`` was
       300 ns at tt 3.7 V and 168 to 394 ns over the corners at 3.7 and 5.0 V (worst ss 125 C,
       3.7 V), and 272 to 334 ns over 30 samples at tt 3.7 V (sigma 5.5 %), all under 500 ns
       (sign-off run C of the working tree on 2026-12-21).
   * - D2
     - On the schematic at tt, with the rule armed and B 5.9 mV above its trip point, a 100 mV
       step on VRECT in 1 us moves cg by 22 mV through its decoupling to VRECT and turns the diode
       on.
     - high
     - Built: MCG holds cg against VSS only, so the trip point is set against its own rail, and
       flip_ctrl holds the idle diode's delivery gate off through blanking (HOFF).
     - VRECT-step part of the cmp bench (100 mV in 1 us, both signs, B 5 mV on the off side of
       the trip point) with row ``vstep_n`` at 0 turn-ons. Shown at every corner at 3.7 and
       5.0 V and in all 30 samples: 0 turn-ons (sign-off run C of the working tree on 2026-12-21). On the extracted cell cg moves by 5.5
       to 7.4 mV during the steps (6.8 mV at tt, 3.7 V), against 22 mV on the schematic before.
   * - D3
     - The delivery rule took 71 of adiode_n's 125 devices and 40,897 um2 for one diode against
       50,000 um2 for the block, and re-arming by EN restarted the bias for 3.7 to 14.4 us.
     - high
     - Built: flip_ctrl holds the rule once, with hold on and hold off outputs per diode and a
       minimum on-time of a few us made without nA ramps, in static CMOS. adiode_n takes them as
       HON and HOFF (gd = EN . !HOFF . (s2 + HON)) and holds no state of its own.
     - Rows ``dlv_edges_n`` on the delivery part with flip_ctrl's rule, every corner and sample,
       and device count and area in Run costs against the budget. Shown: ``dlv_edges_n`` is 1 at
       every corner at 3.7 and 5.0 V and in all 30 samples, and flip_ctrl's own table has 0
       errors in both halves at every corner at 1.7, 3.7 and 5.0 V (sign-off run C of the working tree on 2026-12-21). adiode_n has 62
       devices in 15,583 um2 and flip_ctrl 82 in 7,718 um2, both over their area targets.
       Through the reference transducer with its inductor (review deck case 3, cmp bench's
       tolerances), every delivery of three cycles has one gate edge at tt, ss 125 C and
       ff -40 C.
   * - D4
     - Device boxes fill 8.9 % of adiode_n's area and the routing channel 39 %, and 24 nets run
       over 200 um (nd 611 um, 112 fF).
     - high
     - Built: function groups with one shared tap ring each, bands of two rows stacked in two
       dimensions and sharing rails, met3 crossings between bands, ports pinned on met3 at the
       cell's edges, and other cells' layouts placed as items (the layout guide, doc/layout.md).
     - ``CELL.area_um2`` in the sign-off report and the ``area`` row on flip_rect. Shown: adiode_n
       9,613 um2 (device boxes 16.2 %) and flip_ctrl 7,733 um2 with its 90 devices, drc, lvs and
       pex clean (sign-off run I of the working tree on 2026-12-21). Open: the ``area`` row waits
       for flip_rect.
   * - D5
     - At tt and 3.7 V the delivery released 73 ns after turn-on at Gear with reltol 1e-3 and
       57 us after it at the defaults, against a minimum on-time of 224 to 505 us, yet
       ``dlv_edges_n`` and ``i_rel_n`` passed both runs.
     - medium
     - Built: flip_ctrl makes its minimum on-time without nA ramps, the cmp bench prints
       ``tdlv_n_us`` (turn-on to release) with a row at or over the minimum on-time, and a
       convergence run set the bench's tolerances.
     - The ``tdlv_n_us`` row and the convergence table (Run costs against the budget, section
       cmp bench since the lean adiode_n). Partly shown: ``tdlv_n_us`` is 1,502 to 1,605 us over
       the corners and 1,545 to 1,578 us over the samples, against a minimum on-time of 2.4 to
       8.2 us (sign-off run C of the working tree on 2026-12-21). Not shown: the bench does not agree within 2 % at Gear with reltol 1e-3,
       where the delivery counts 2 to 5 edges and the delays move by up to 9 %, because
       flip_ctrl's latches change state within one long time step; with chgtol 1e-15 at the
       sign-off tolerances every run holds (``miss:flip_ctrl_latch_numerics``). flip_ctrl now
       holds about 47 fF on one node of each latch in either state, after a 3.8 fF change on B
       made three samples fail; the looser settings still fail (convergence run I).
   * - D6
     - The delivery part draws an ideal half-sine from B with 2 pF, so the release ring behind C1
       (42 to 84 mV at 5.7 MHz) never reaches the edge count.
     - medium
     - Built: the delivery part drives B through ``transducer_n`` (the reference transducer with
       its sine started into the negative half cycle, so that L carries no current at the operating
       point), pin A at VRECT, with the damper on B.
     - The cmp bench's delivery part and its rows, and the ring after the release (``ring_n_mv``,
       ``settle_n_us``, row ``settle_n`` at most 5 us). Shown in sign-off run F: one gate edge at
       every corner and sample, release current 3.3 to 6.6 uA over the corners and 2.7 to 5.1 uA
       over the samples. The ring takes B back below the release point by 23.8 to 42.2 mV, which
       turns the comparator on once more while HOFF holds the gate off, and B stays within 1 mV of
       the transducer's node 0.33 to 2.57 us after the release (1.24 to 2.16 us over the samples).
       The last millivolt is the comparator's own kick on B as it switches, not the ring. With an
       empty damper (tt, 3.7 V, the bench alone on run F's cells) the ring is 43.3 mV and B settles
       in 2.62 us, far sooner than the 691 us of L and C_pin alone, because the comparator's input
       device (source on B) loads the ring while B is below 0 V.
   * - D7
     - On ideal elements (eta_F 0.6, 4 V) the ring after a flip reaches 0.775 V past VRECT for
       13.9 us and costs 13,700 time points a flip at Gear with reltol 1e-3, about 87 % of a
       projected flip_rect run.
     - medium
     - Built: the ``damper`` cell, 14 kOhm of res_xhigh_po_0p69 in series with 4 pF of
       cap_mim_m3_1 from B to VSS (2,715 um2, clean in drc, lvs and pex). By hand a 6 uA release
       settles within 1 mV in 0.47 us, against 691 us for L and C_pin alone (``timflip.damper``,
       held against ngspice in tests/test_damper.py).
     - Partly shown: on the half-wave review deck (case 3, three cycles at the cmp bench's
       tolerances) the damper cuts the time points 5.3 times at tt, 7.0 times at ff -40 C and
       2.9 times at ss 125 C, with the same gate edges (Run costs against the budget, section
       Half-wave review deck with the pin-B damper). In the cmp bench at tt, 3.7 V an empty damper
       takes the delivery part from 4,674 to 95,034 time points and the whole run from about 70
       to 345 CPU-s, and B's swing after the flip's release from 1.23 to 3.76 V over VRECT. The op bench's ring figures and state-change
       count stay open until flip_rect and the op bench exist.
   * - D8
     - Scaled from measured runs, the whole sign-off comes to about 429,000 CPU-s at the cmp
       bench's tolerances and 50,000 at Gear with reltol 1e-3, against 4,800.
     - medium
     - The damper, cells without nA-fed latches, lean cells, preset states, no 2 ns step where
       nothing switches, and 25 CPU-s or less for a three-cycle flip_rect run.
     - Each bench's cost on its first extracted run and the whole CI on 2 cores. Partly shown: the
       cmp bench with the transducer and the flip part costs 70 CPU-s a corner run and 54 a
       mismatch run (sign-off run F's decks alone), and the half-wave case with the damper takes
       13,616 time points against 72,050 without it at tt (Run costs against the budget). The op,
       sweep and soa benches are not built.
   * - D9
     - Holding VRECT at 200 kOhm under the guard's lowest trip at every corner, the sizer finds
       sizes only with that trip at 5.2 V or over, while S1 asks VRECT at or under about 4.6 to
       4.8 V.
     - high
     - The guard stays above VRECT at 200 kOhm (E3), and the window is opened by a narrow eta_F
       spread over corners and a timely flip end (E2).
     - The sizer's guard constraint and its table (The sizer, section Where the guard must trip),
       and the ``soa`` row. Partly built: the sizer prints the guard's window after every sizing and
       can hold it as its guard constraint (``rule = "window"``). On the committed sizes there is
       no window (lowest trip 5.197 V, highest 4.695 V, both at ff -40 C, eta_F 0.737); a trial on
       sign-off run I's comparator with a regulated flip drive reaches 0.135 V of window but no size
       meets iq (The sizer, sections The guard's window and When no size meets the
       specification). Open until the comparator can be sized.
   * - E1
     - With 14 kOhm and 4 pF, B still passes VRECT after the N-to-P flip by 0.449 V for 0.14 us
       at eta_F 0.721 and 4.45 V, because its first swing is about 1.5 times its step.
     - high
     - Blanking stays, the damper is kept for the ring's decay and the cost, and the overshoot is
       bounded through the eta_F spread (E2).
     - The op bench's state-change count and ring figures at every corner. Open, because flip_rect
       and the op bench are not built. The cmp bench's flip part prints B's first swing after the
       release (``b_swing_n_mv``): 166 to 3,049 mV over VRECT at the corners in sign-off run F.
       The bench has no D1, so the current left in L by a late release rings B freely there.
   * - E2
     - With the damper and eta_F 0.736, B stays at or under 5.5 V only up to VRECT 4.558 V at
       ff -40 C with a release 200 ns late, while the guard must lie above VRECT at 200 kOhm
       (5.13 to 5.20 V at the cold corners).
     - high
     - eta_F is held within about 0.60 to 0.66 at every corner, which leaves the guard a window of
       about 4.8 to 5.4 V, and the flip ends within about 100 ns of the current's zero. Built so far:
       FEN raises adiode_n's bias, so that its comparator ends the flip sooner.
     - Row ``flip_end_n`` (gf's fall within 100 ns of the zero of L's current, flip part of the cmp
       bench). Partly shown in sign-off run F: -68 to +96 ns at every corner at 3.7 and 5.0 V, but
       -12 to +133 ns over the 30 samples, 2 outside (``miss:flip_end_n_mc``; the row prints as a stretch). The
       late samples are those with the release point nearest 0 V (-8.2 mV in sample 5). Three other
       biases were tried on the flip part alone: without the raise the flip ended 342 ns late at
       tt; with a device across MR1 as well (MR1 at half or two thirds of its resistance) B fell to
       -0.6 to -0.7 V during the flip and the flip ended 131 ns early at tt, or 54 ns early at tt
       and 117 ns early at ff -40 C. At VRECT 1.7 V (tt, the bench alone) the flip ends 383 ns
       late. Sign-off runs H and I: -78 to +86 ns at the corners, -18 to +114 ns over the samples,
       1 outside. The sizer's regulated flip drive (``mode = "regulated"``) holds the N to P flip's
       eta_F at 0.614 to 0.616 over the corners on the committed sizes' inputs. ``op.eta_f`` and the
       ``soa`` row stay open until flip_rect and its benches exist.
   * - E3
     - With a guard trip at 4.6 V the largest load reachable by charge balance is 166 to 199 kOhm
       at four of the five corners, so the locked sweep cannot span 50 to 200 kOhm.
     - high
     - The guard's lowest trip stays above VRECT at 200 kOhm at every corner, which withdraws
       D9's first fix.
     - The sweep bench's R_k span at every corner. Open until the sweep bench exists; the sizer's
       window keeps the guard's lowest trip over VRECT at 200 kOhm at every corner.
   * - E4
     - At VRECT 1.7 V a damper resistor of 5 V devices held on is 5.8 MOhm at B = 0.68 V and
       318 MOhm at 0.85 V (tt), where B settles after a flip at the sweep's 50 kOhm end.
     - medium
     - Built: R is the kit's high-resistance poly (res_xhigh_po_0p69), with its reason written in the
       damper's schematic and the README.
     - The damper's ring figures at 1.7 V in the cmp bench and at the sweep's 50 kOhm end. Open: the
       cmp bench's rows run at 3.7 and 5.0 V. At 1.7 V (tt, the bench alone on run F's cells) the
       delivery releases at 189.9 degrees, too near the end of the run for the 20 us ring window.
   * - E5
     - The budget rows summed to 4,850 CPU-s against their own 4,800, a three-cycle flip_rect run
       scales to 31 to 63 CPU-s against 25, and the area targets summed to 32,000 um2 against
       25,000 um2.
     - medium
     - The table sums to 4,800, lean cells and the damper are required for 25 CPU-s a run, and
       the area targets sum to 40,000 um2 with MIM only where no met3 crosses.
     - Measured cost per run, the whole CI on 2 cores, and the ``area`` row. Partly shown:
       adiode_n (9,613 um2) and flip_ctrl's delivery rule (7,733 um2) are within their targets of
       10,000 and 8,000 um2 (sign-off run I of the working tree on 2026-12-21). Open: the damper
       stands alone in 2,715 um2 until flip_rect's assembly puts its MIM over other devices
       (``miss:damper_area``), and the cost rows (``miss:budget_cmp``).
