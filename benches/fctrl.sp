* fctrl.sp -- timflip bench fctrl: flip_ctrl's delivery rule, both halves in one transient
*
* Ideal sources drive ON and ARM of both halves at VRECT levels (10 ns edges) through one table of
* sequences: arm, turn-on, early dither inside the minimum on-time, release after it, a re-fire
* after the release, disarm, re-arm and a second delivery, and a turn-on already high when ARM
* rises. Half P runs the same sequence 30 us behind half N, so the halves are driven differently at
* every moment. Each output carries 100 fF.
*
* To run it standalone at tt 27 C and VRECT 3.7 V, from the project's root:
*   mkdir -p build/fctrl_work/tt && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/fctrl_work/tt/.spiceinit
*   cd build/fctrl_work/tt && ngspice -b ../../../benches/fctrl.sp
* signoff replaces the .lib and .include lines and sets vdd and the corner.
*
* | figure          | unit | meaning                                                                 |
* |-----------------|------|-------------------------------------------------------------------------|
* | fc_errors_n     |      | checks of half N where HON_N or HOFF_N is not the expected level         |
* | fc_errors_p     |      | the same for half P                                                     |
* | ton_min_n_us    | us   | first rise of ON_N through VRECT/2 to the next fall of HON_N             |
* | ton_min_p_us    | us   | the same for half P                                                     |
*
* A level counts as 1 above 0.9 VRECT and 0 below 0.1 VRECT; in between it is wrong. Lines "fc: ..."
* are notes. A half whose output never crosses VRECT/2 both ways, or whose measure fails, prints
* "fc: error: ..." and no figure, and the deck ends with quit 1.
*
* Cost: 7.7 CPU-s a run on the extracted cell with signoff's header (tt, 3.7 V, sign-off run C); the
* kit's .lib line adds about 10 CPU-s standalone.
* Integration is Gear at reltol 1e-3 with a 0.1 us step limit. Against Gear at reltol 1e-4 and trtol 1
* (extracted, tt 27 C and ff 125 C, VRECT 3.7 and 5.0 V, on the drawing before the done latch got its
* static set gate) the minimum on-times agreed within 1.5 % and every error count was 0 in both. With
* a 0.2 us limit, half N came out 2.4 % short at tt 3.7 V (drawing with a 1:28 timer mirror).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/flip_ctrl.spice

.param vdd=3.7

Vdd   VRECT 0 {vdd}

* input sequences, 0 to 1, half P 30 us behind half N
Varmn armn 0 PWL(0 0 5u 0 5.01u 1 115u 1 115.01u 0 120u 0 120.01u 1 180u 1 180.01u 0 186u 0 186.01u 1
+ 243u 1 243.01u 0)
Vonn  onn 0 PWL(0 0 50u 0 50.01u 1 50.4u 1 50.41u 0 50.6u 0 50.61u 1 50.9u 1 50.91u 0 51.2u 0
+ 51.21u 1 51.5u 1 51.51u 0 51.8u 0 51.81u 1 102u 1 102.01u 0 106u 0 106.01u 1 110u 1 110.01u 0 125u 0
+ 125.01u 1 175u 1 175.01u 0 183u 0 183.01u 1 238u 1 238.01u 0)
Varmp armp 0 PWL(0 0 35u 0 35.01u 1 145u 1 145.01u 0 150u 0 150.01u 1 210u 1 210.01u 0 216u 0
+ 216.01u 1 273u 1 273.01u 0)
Vonp  onp 0 PWL(0 0 80u 0 80.01u 1 80.4u 1 80.41u 0 80.6u 0 80.61u 1 80.9u 1 80.91u 0 81.2u 0
+ 81.21u 1 81.5u 1 81.51u 0 81.8u 0 81.81u 1 132u 1 132.01u 0 136u 0 136.01u 1 140u 1 140.01u 0 155u 0
+ 155.01u 1 205u 1 205.01u 0 213u 0 213.01u 1 268u 1 268.01u 0)

* scaled to VRECT
Earmn ARM_N 0 armn 0 {vdd}
Eonn  ON_N  0 onn  0 {vdd}
Earmp ARM_P 0 armp 0 {vdd}
Eonp  ON_P  0 onp  0 {vdd}

xfc ON_N ARM_N HON_N HOFF_N ON_P ARM_P HON_P HOFF_P VRECT 0 flip_ctrl

* loads: each output drives a diode's hold input
Chonn  HON_N  0 100f
Choffn HOFF_N 0 100f
Chonp  HON_P  0 100f
Choffp HOFF_P 0 100f

.control
set num_threads=1
option method=gear reltol=1e-3
save v(VRECT) v(ON_N) v(HON_N) v(HOFF_N) v(ON_P) v(HON_P) v(HOFF_P)
tran 10n 278u 0 0.1u

* check table: time (us), expected HON, expected HOFF
compose tck values 2 8 30 50.3 50.5 51 51.65 51.9 101 103 107 112 117 123 126 174 177 182 185 186.5 236 240 245
compose xhon values 0 0 0 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0
compose xhoff values 1 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 1 1 1 0 0 1 1
compose shift values 0 30

let fail = 0
let m_vr = -99
meas tran m_vr find v(VRECT) at=1u
if m_vr lt 1
  echo "fc: error: VRECT not found at 1 us"
  quit 1
end
let vmid = 0.5*m_vr
let vhi = 0.9*m_vr
let vlo = 0.1*m_vr
echo "fc: VRECT $&m_vr V"

let h = 0
foreach half n p
  let bad = 0
  let err = 0
  let done_checks = 0

  * outputs must cross VRECT/2 both ways
  foreach out HON HOFF
    let m_up = -99
    let m_dn = -99
    meas tran m_up when v({$out}_$half)=$&vmid rise=1
    meas tran m_dn when v({$out}_$half)=$&vmid fall=1
    if m_up lt -50
      echo "fc: error: half $half: $out never rises through VRECT/2"
      let bad = 1
    end
    if m_dn lt -50
      echo "fc: error: half $half: $out never falls through VRECT/2"
      let bad = 1
    end
  end

  * minimum on-time: first turn-on to the next fall of HON
  let m_on = -99
  let m_end = -99
  meas tran m_on when v(ON_$half)=$&vmid rise=1
  if m_on lt -50
    echo "fc: error: half $half: ON never rises"
    let bad = 1
  else
    meas tran m_end when v(HON_$half)=$&vmid fall=1 td=$&m_on
  end
  if m_end lt -50
    echo "fc: error: half $half: HON never falls after the first turn-on"
    let bad = 1
  end
  let ton = (m_end - m_on)*1e6

  * levels at each check
  let k = 0
  while k lt length(tck)
    let tchk = (tck[k] + shift[h])*1e-6
    let m_hon = -99
    let m_hoff = -99
    meas tran m_hon find v(HON_$half) at=$&tchk
    meas tran m_hoff find v(HOFF_$half) at=$&tchk
    if m_hon lt -50
      echo "fc: error: half $half: HON not read at $&tchk s"
      let bad = 1
    end
    if m_hoff lt -50
      echo "fc: error: half $half: HOFF not read at $&tchk s"
      let bad = 1
    end
    let ok_on = -1
    let ok_off = -1
    let ok_on = (m_hon gt vhi)*(xhon[k] eq 1) + (m_hon lt vlo)*(xhon[k] eq 0)
    let ok_off = (m_hoff gt vhi)*(xhoff[k] eq 1) + (m_hoff lt vlo)*(xhoff[k] eq 0)
    if (ok_on lt 0) or (ok_off lt 0)
      echo "fc: error: check $half at $&tchk s not evaluated"
      let bad = 1
    end
    let done_checks = done_checks + 1
    if ok_on*ok_off eq 0
      let err = err + 1
      let want_on = xhon[k]
      let want_off = xhoff[k]
      echo "fc: mismatch $half at $&tchk s: HON $&m_hon V (want $&want_on), HOFF $&m_hoff V (want $&want_off)"
    end
    let k = k + 1
  end

  if done_checks ne length(tck)
    echo "fc: error: $&done_checks of the checks of half $half ran"
    let bad = 1
  end
  if bad eq 0
    echo "fc_errors_{$half} = $&err"
    echo "ton_min_{$half}_us = $&ton"
  else
    let fail = 1
  end
  let h = h + 1
end

if fail gt 0
  quit 1
end
quit 0
.endc
.end
