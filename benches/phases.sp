phases : edges and non-overlaps of the phases block
* ==============================================================================
* phases.sp : clock phases and switch controls against their loads
* ==============================================================================
* The phases block alone, driven as in convert: clocks and rst as pulse and
* PWL sources with 0.5 ns edges through 100 ohm.  rst falls in h1, so hold
* releases as h10 starts at 400 ns, and track falls 2.3 ns after the clk2
* edge that ends h9, as the controller drives it, and rises again at the end
* of h19.  Each output drives the switches that it drives in the stage: the
* bank's transmission gates, the stage's tie, hold, equalizer and selector
* switches, and both comparators on the strobe.  The comparators take
* levels that cycle the decisions through +1, 0 and -1, so every DAC select
* of both banks is used.  The amplifier's phase and preset gates are one
* device of their summed width each.
*
* Every figure reads edges at the block's pins, or at the inverter inside a
* load gate, so the deck runs on any version of the block.  Times are in
* ns: a figure named a_after_b is the edge of a less the edge of b.  Levels
* are half of vddd for instants and a tenth of vddd for non-overlaps, where
* a switch gate is well below its threshold.

* KLU at the project's relative tolerance: at 1e-3 the holds came out
* 0.1 ns longer than at 1e-4 with a 0.1 ns step.  The 1 Tohm shunt of the
* converter benches lets the operating point converge at -20 C.
.option method=gear reltol=1e-4 klu
.option rshunt=1e12

.param h10    = 400n
.param half   = 100n
.param swing  = 0.3
.param vin_cm = 0.6
.csparam h10_value  = {h10}
.csparam half_value = {half}

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vddd   vddd  0 {vddd}
Vlevel level 0 {vin_cm}
Vthp   thp   0 0.6625
Vthn   thn   0 0.5375

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------
* 5 MHz, clk1 high 2 ns to 98 ns of each period, clk2 102 ns to 198 ns
Vclk1  clk1_src  0 pulse(0 {vddd} 2n   0.5n 0.5n 95.5n 200n)
Vclk2  clk2_src  0 pulse(0 {vddd} 102n 0.5n 0.5n 95.5n 200n)
Vrst   rst_src   0 pwl(0 {vddd} 150n {vddd} 150.5n 0)
Vtrack trk_src   0 pwl(0 {vddd} {h10+0.3n} {vddd} {h10+0.8n} 0 {h10+10*half+0.3n} 0 {h10+10*half+0.8n} {vddd})
Rclk1  clk1_src  clk1  100
Rclk2  clk2_src  clk2  100
Rrst   rst_src   rst   100
Rtrack trk_src   track 100

* ------------------------------------------------------------------------------
* Comparator levels
* ------------------------------------------------------------------------------
* From h10 the level of half period k is +swing, 0 and -swing for k - 10 =
* 0, 1, 2 (mod 3), set 10 ns into the half period, far from any strobe.
Vcmpp  cmp_p_src 0 pwl(0 {vin_cm}
+ {h10+10n}        {vin_cm} {h10+10.5n}        {vin_cm+swing/2}
+ {h10+half+10n}   {vin_cm+swing/2} {h10+half+10.5n}   {vin_cm}
+ {h10+2*half+10n} {vin_cm} {h10+2*half+10.5n} {vin_cm-swing/2}
+ {h10+3*half+10n} {vin_cm-swing/2} {h10+3*half+10.5n} {vin_cm+swing/2}
+ {h10+4*half+10n} {vin_cm+swing/2} {h10+4*half+10.5n} {vin_cm}
+ {h10+5*half+10n} {vin_cm} {h10+5*half+10.5n} {vin_cm-swing/2}
+ {h10+6*half+10n} {vin_cm-swing/2} {h10+6*half+10.5n} {vin_cm+swing/2}
+ {h10+7*half+10n} {vin_cm+swing/2} {h10+7*half+10.5n} {vin_cm}
+ {h10+8*half+10n} {vin_cm} {h10+8*half+10.5n} {vin_cm-swing/2}
+ {h10+9*half+10n} {vin_cm-swing/2} {h10+9*half+10.5n} {vin_cm+swing/2})
Ecmpn  cmp_n_src 0 vol = {2*vin_cm} - v(cmp_p_src)
Rcmpp  cmp_p_src compare_p 1k
Rcmpn  cmp_n_src compare_n 1k

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
XDUT clk1 clk2 track rst hi lo
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 vddd 0 phases

* ------------------------------------------------------------------------------
* Loads: bank A
* ------------------------------------------------------------------------------
Xa_track1    level level a_track    vddd 0 tgate
Xa_track2    level level a_track    vddd 0 tgate
Xa_track3    level level a_track    vddd 0 tgate
Xa_track4    level level a_track    vddd 0 tgate
Xa_topvcm1   level level a_topvcm   vddd 0 tgate
Xa_topvcm2   level level a_topvcm   vddd 0 tgate
Xa_sample1   level level a_sample   vddd 0 tgate
Xa_sample2   level level a_sample   vddd 0 tgate
Xa_feedback1 level level a_feedback vddd 0 tgate
Xa_feedback2 level level a_feedback vddd 0 tgate
Xa_amplify1  level level a_amplify  vddd 0 tgate
Xa_amplify2  level level a_amplify  vddd 0 tgate
Xa_dacp1     level level a_dacp     vddd 0 tgate
Xa_dacp2     level level a_dacp     vddd 0 tgate
Xa_dacn1     level level a_dacn     vddd 0 tgate
Xa_dacn2     level level a_dacn     vddd 0 tgate
Xa_dacz1     level level a_dacz     vddd 0 tgate
Xa_dacz2     level level a_dacz     vddd 0 tgate

* ------------------------------------------------------------------------------
* Loads: bank B
* ------------------------------------------------------------------------------
Xb_topvcm1   level level b_topvcm   vddd 0 tgate
Xb_topvcm2   level level b_topvcm   vddd 0 tgate
Xb_sample1   level level b_sample   vddd 0 tgate
Xb_sample2   level level b_sample   vddd 0 tgate
Xb_feedback1 level level b_feedback vddd 0 tgate
Xb_feedback2 level level b_feedback vddd 0 tgate
Xb_amplify1  level level b_amplify  vddd 0 tgate
Xb_amplify2  level level b_amplify  vddd 0 tgate
Xb_dacp1     level level b_dacp     vddd 0 tgate
Xb_dacp2     level level b_dacp     vddd 0 tgate
Xb_dacn1     level level b_dacn     vddd 0 tgate
Xb_dacn2     level level b_dacn     vddd 0 tgate
Xb_dacz1     level level b_dacz     vddd 0 tgate
Xb_dacz2     level level b_dacz     vddd 0 tgate

* ------------------------------------------------------------------------------
* Loads: stage switches and comparators
* ------------------------------------------------------------------------------
Xtie1        level level tie        vddd 0 tgate_small
Xtie2        level level tie        vddd 0 tgate_small
Xhold1       level level hold       vddd 0 tgate
Xhold2       level level hold       vddd 0 tgate
Xequalize1   level level equalize   vddd 0 tgate_small
Xselect1     level level select     vddd 0 tgate
Xselect2     level level select     vddd 0 tgate
XSIN select_b select 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as in the stage
XSIP select_b select vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as in the stage
XCH compare_p compare_n thp thn strobe hi hi_b vdd 0 comparator
XCL compare_p compare_n thn thp strobe lo lo_b vdd 0 comparator

* ------------------------------------------------------------------------------
* Loads: amplifier gates
* ------------------------------------------------------------------------------
* Sixteen 0.5 um switch gates and one inverter on each phase; four 4 um by
* 0.3 um PMOS gates, six 1 um NMOS gates and one inverter on preset.
XP1N level phase1   level 0    sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 16 switch gates
XP1I phase1_b phase1 0 0       sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gate inverter
XP1P phase1_b phase1 vdd vdd   sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate inverter
XP2N level phase2   level 0    sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 16 switch gates
XP2I phase2_b phase2 0 0       sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gate inverter
XP2P phase2_b phase2 vdd vdd   sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate inverter
XPRP level preset   level vdd  sg13_lv_pmos w=16u l=0.3u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 4 tap gates
XPRN level preset   level 0    sg13_lv_nmos w=6u  l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 6 preset gates
XPRI preset_b preset 0 0       sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gate inverter
XPRQ preset_b preset vdd vdd   sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate inverter

.control
set num_threads=1
save v(clk1) v(clk2) v(track) v(rst) v(hi) v(lo) v(vddd)
save v(a_track) v(a_topvcm) v(a_sample) v(a_feedback) v(a_amplify) v(a_dacp) v(a_dacn) v(a_dacz)
save v(b_topvcm) v(b_sample) v(b_feedback) v(b_amplify) v(b_dacp) v(b_dacn) v(b_dacz)
save v(tie) v(hold) v(equalize) v(preset) v(strobe) v(select) v(phase1) v(phase2)
save v(xa_topvcm1.disable) v(xb_topvcm1.disable)
tran 0.5n 1.45u

let stop_time = time[length(time) - 1]
if stop_time lt 1.449e-6
  echo phases: the transient stopped at $&stop_time s, so no figure is printed
  quit
end

let mid = 0.5*v(vddd)[0]
let low = 0.1*v(vddd)[0]
set mid = $&mid
set low = $&low

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* Each window starts 5 ns before the clock edge that it follows: h10 ends
* with clk1 at 498 ns, h11 with clk2 at 598 ns, h12 with clk1 at 698 ns.
let end_h10   = h10_value + half_value - 5e-9
let end_h11   = h10_value + 2*half_value - 5e-9
let end_h12   = h10_value + 3*half_value - 5e-9
let start_h10 = h10_value - 5e-9
let start_h11 = end_h10
let start_h12 = end_h11
let start_h13 = end_h12
set end_h10 = $&end_h10
set end_h11 = $&end_h11
set end_h12 = $&end_h12
set start_h10 = $&start_h10
set start_h11 = $&start_h11
set start_h12 = $&start_h12
set start_h13 = $&start_h13

* Main phases held past their clocks, and the gaps between them
meas tran phase1_hold  trig v(clk1) val=$mid fall=1 td=$end_h12 targ v(phase1) val=$mid fall=1 td=$end_h12
meas tran phase2_hold  trig v(clk2) val=$mid fall=1 td=$end_h11 targ v(phase2) val=$mid fall=1 td=$end_h11
meas tran phase12_gap  trig v(phase1) val=$low fall=1 td=$end_h12 targ v(phase2) val=$low rise=1 td=$end_h12
meas tran phase21_gap  trig v(phase2) val=$low fall=1 td=$end_h11 targ v(phase1) val=$low rise=1 td=$end_h11

* Strobe: delay from the clock, width, and lead of the sampling bank's
* top-plate PMOS, read at the inverter inside the top-plate gate
meas tran strobe1_delay trig v(clk1) val=$mid fall=1 td=$end_h12 targ v(strobe) val=$mid rise=1 td=$end_h12
meas tran strobe2_delay trig v(clk2) val=$mid fall=1 td=$end_h11 targ v(strobe) val=$mid rise=1 td=$end_h11
meas tran strobe1_width trig v(strobe) val=$mid rise=1 td=$end_h12 targ v(strobe) val=$mid fall=1 td=$end_h12
meas tran strobe2_width trig v(strobe) val=$mid rise=1 td=$end_h11 targ v(strobe) val=$mid fall=1 td=$end_h11
meas tran strobe_after_a_top_h10 trig v(xa_topvcm1.disable) val=$mid rise=1 td=$end_h10 targ v(strobe) val=$mid rise=1 td=$end_h10
meas tran strobe_after_a_top_h12 trig v(xa_topvcm1.disable) val=$mid rise=1 td=$end_h12 targ v(strobe) val=$mid rise=1 td=$end_h12
meas tran strobe_after_b_top_h11 trig v(xb_topvcm1.disable) val=$mid rise=1 td=$end_h11 targ v(strobe) val=$mid rise=1 td=$end_h11

* Bottom plates open after the top plates
meas tran a_track_after_top_h10  trig v(a_topvcm) val=$mid fall=1 td=$end_h10 targ v(a_track)  val=$mid fall=1 td=$end_h10
meas tran a_sample_after_top_h12 trig v(a_topvcm) val=$mid fall=1 td=$end_h12 targ v(a_sample) val=$mid fall=1 td=$end_h12
meas tran b_sample_after_top_h11 trig v(b_topvcm) val=$mid fall=1 td=$end_h11 targ v(b_sample) val=$mid fall=1 td=$end_h11

* DAC release after the sampling bank's top plates: bank A's +1 select at
* the end of h11, bank B's zero select at the end of h12
meas tran a_dac_after_b_top_h11 trig v(b_topvcm) val=$mid fall=1 td=$end_h11 targ v(a_dacp) val=$mid fall=1 td=$end_h11
meas tran b_dac_after_a_top_h12 trig v(a_topvcm) val=$mid fall=1 td=$end_h12 targ v(b_dacz) val=$mid fall=1 td=$end_h12

* Equalizer and loop: open before the loop closes, closed after it opens
meas tran a_loop_after_equalize_h11 trig v(equalize)  val=$low fall=1 td=$start_h11 targ v(a_amplify) val=$low rise=1 td=$start_h11
meas tran b_loop_after_equalize_h12 trig v(equalize)  val=$low fall=1 td=$start_h12 targ v(b_amplify) val=$low rise=1 td=$start_h12
meas tran a_loop_after_equalize_h13 trig v(equalize)  val=$low fall=1 td=$start_h13 targ v(a_amplify) val=$low rise=1 td=$start_h13
meas tran equalize_after_a_loop_h11 trig v(a_amplify) val=$low fall=1 td=$end_h11   targ v(equalize)  val=$low rise=1 td=$end_h11
meas tran equalize_after_b_loop_h12 trig v(b_amplify) val=$low fall=1 td=$end_h12   targ v(equalize)  val=$low rise=1 td=$end_h12

* Top plates: summing node and vcm never both closed
meas tran a_top_after_loop_h11 trig v(a_amplify) val=$low fall=1 td=$end_h11 targ v(a_topvcm) val=$low rise=1 td=$end_h11
meas tran b_top_after_loop_h12 trig v(b_amplify) val=$low fall=1 td=$end_h12 targ v(b_topvcm) val=$low rise=1 td=$end_h12

* Bottom plates of Cs: amplifier output and DAC never both closed
meas tran a_sample_after_dac_h11 trig v(a_dacp)   val=$low fall=1 td=$end_h11 targ v(a_sample)  val=$low rise=1 td=$end_h11
meas tran b_dac_after_sample_h11 trig v(b_sample) val=$low fall=1 td=$end_h11 targ v(b_dacz)    val=$low rise=1 td=$end_h11
meas tran b_sample_after_dac_h12 trig v(b_dacz)   val=$low fall=1 td=$end_h12 targ v(b_sample)  val=$low rise=1 td=$end_h12
meas tran a_dac_after_sample_h12 trig v(a_sample) val=$low fall=1 td=$end_h12 targ v(a_dacn)    val=$low rise=1 td=$end_h12

* Leaving the track: Cf from the input to the output, reset tie before the loop
meas tran a_feedback_after_track_h10 trig v(a_track) val=$low fall=1 td=$end_h10 targ v(a_feedback) val=$low rise=1 td=$end_h10
meas tran a_loop_after_tie_h10       trig v(tie)     val=$low fall=1 td=$end_h10 targ v(a_amplify)  val=$low rise=1 td=$end_h10

* Selector back to the amplifier only once the strobe of h10 has ended
meas tran select_after_strobe_h10 trig v(strobe) val=$mid fall=1 td=$end_h10 targ v(select) val=$mid fall=1 td=$end_h10

* Hold released by the clk1 edge that starts h10
meas tran hold_release trig v(clk1) val=$mid rise=1 td=$start_h10 targ v(hold) val=$mid fall=1 td=$start_h10

* ------------------------------------------------------------------------------
* Pulses outside their half periods
* ------------------------------------------------------------------------------
* The strobe may only be high from 2 ns before each clock's fall to 8 ns
* after it, h10 to h19; each DAC select only in the half periods whose
* decision it carries, from 1 ns before the half period to 6 ns after it.
* Both figures are the highest level outside those windows.  An idle
* select held low by its NOR still takes about 10 mV from its inputs as
* the decision latches open; a logic glitch would reach the supply.
let t = time
let h_start = h10_value
let in_range = (t ge h_start + 5e-9) and (t le h_start + 10*half_value + 5e-9)
let strobe_allowed = 0*t
let k = 0
while k < 10
  let edge = h_start + (k + 1)*half_value - 2e-9
  let strobe_allowed = strobe_allowed + ((t ge edge - 2e-9) and (t le edge + 8e-9))
  let k = k + 1
end
let strobe_outside = v(strobe)*in_range*(strobe_allowed eq 0)
let strobe_glitch_mv = 1000*vecmax(strobe_outside)

* Active half periods: bank A +1 in h11 and h17, -1 in h13 and h19, 0 in
* h15; bank B 0 in h12 and h18, +1 in h14 and h20, -1 in h16.  Bank B
* still amplifies in h20, the first half period of the next track, with the
* decision of h19.
let dac_glitch_mv = 0
let dac_allowed_a_dacp = ((t ge h_start + 1*half_value - 1e-9) and (t le h_start + 2*half_value + 6e-9)) + ((t ge h_start + 7*half_value - 1e-9) and (t le h_start + 8*half_value + 6e-9))
let dac_allowed_a_dacn = ((t ge h_start + 3*half_value - 1e-9) and (t le h_start + 4*half_value + 6e-9)) + ((t ge h_start + 9*half_value - 1e-9) and (t le h_start + 10*half_value + 6e-9))
let dac_allowed_a_dacz = ((t ge h_start + 5*half_value - 1e-9) and (t le h_start + 6*half_value + 6e-9))
let dac_allowed_b_dacz = ((t ge h_start + 2*half_value - 1e-9) and (t le h_start + 3*half_value + 6e-9)) + ((t ge h_start + 8*half_value - 1e-9) and (t le h_start + 9*half_value + 6e-9))
let dac_allowed_b_dacp = ((t ge h_start + 4*half_value - 1e-9) and (t le h_start + 5*half_value + 6e-9)) + ((t ge h_start + 10*half_value - 1e-9) and (t le h_start + 11*half_value + 6e-9))
let dac_allowed_b_dacn = ((t ge h_start + 6*half_value - 1e-9) and (t le h_start + 7*half_value + 6e-9))
let in_conversion = (t ge h_start) and (t le h_start + 10*half_value + 40e-9)
foreach select a_dacp a_dacn a_dacz b_dacp b_dacn b_dacz
  let outside = v($select)*in_conversion*(dac_allowed_$select eq 0)
  let peak = 1000*vecmax(outside)
  if peak gt dac_glitch_mv
    let dac_glitch_mv = peak
  end
end

* Each active select must reach the supply in its half period.
let dac_missing = 0
foreach select a_dacp a_dacn a_dacz b_dacp b_dacn b_dacz
  let inside = v($select)*in_conversion*(dac_allowed_$select gt 0)
  if vecmax(inside) lt 0.9*v(vddd)[0]
    let dac_missing = dac_missing + 1
  end
end

* ------------------------------------------------------------------------------
* Figures in ns
* ------------------------------------------------------------------------------
foreach figure phase1_hold phase2_hold phase12_gap phase21_gap strobe1_delay strobe2_delay strobe1_width strobe2_width strobe_after_a_top_h10 strobe_after_a_top_h12 strobe_after_b_top_h11 a_track_after_top_h10 a_sample_after_top_h12 b_sample_after_top_h11 a_dac_after_b_top_h11 b_dac_after_a_top_h12 a_loop_after_equalize_h11 b_loop_after_equalize_h12 a_loop_after_equalize_h13 equalize_after_a_loop_h11 equalize_after_b_loop_h12 a_top_after_loop_h11 b_top_after_loop_h12 a_sample_after_dac_h11 b_dac_after_sample_h11 b_sample_after_dac_h12 a_dac_after_sample_h12 a_feedback_after_track_h10 a_loop_after_tie_h10 select_after_strobe_h10 hold_release
  let {$figure}_ns = 1e9*$figure
end
print phase1_hold_ns phase2_hold_ns phase12_gap_ns phase21_gap_ns
print strobe1_delay_ns strobe2_delay_ns strobe1_width_ns strobe2_width_ns
print strobe_after_a_top_h10_ns strobe_after_a_top_h12_ns strobe_after_b_top_h11_ns
print a_track_after_top_h10_ns a_sample_after_top_h12_ns b_sample_after_top_h11_ns
print a_dac_after_b_top_h11_ns b_dac_after_a_top_h12_ns
print a_loop_after_equalize_h11_ns b_loop_after_equalize_h12_ns a_loop_after_equalize_h13_ns
print equalize_after_a_loop_h11_ns equalize_after_b_loop_h12_ns
print a_top_after_loop_h11_ns b_top_after_loop_h12_ns
print a_sample_after_dac_h11_ns b_dac_after_sample_h11_ns b_sample_after_dac_h12_ns a_dac_after_sample_h12_ns
print a_feedback_after_track_h10_ns a_loop_after_tie_h10_ns select_after_strobe_h10_ns hold_release_ns
print strobe_glitch_mv dac_glitch_mv dac_missing
.endc
.end
