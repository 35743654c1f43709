residue_curve : residue of bank A against its input for each decision
* ==============================================================================
* residue_curve.sp : residue transfer of the stage, 33 points
* ==============================================================================
* The bench drives the stage's switch controls itself, as stage_gain does.
* Bank A samples an input level and amplifies it with the decision d forced
* on its DAC controls, 33 times in one transient.  The decision cycles
* through -1, 0 and +1 from point to point, and each decision meets the
* eleven ideal residues u = 2x - d Vref below, so every decision spans -Vref
* to +Vref of residue.  The ends show any compression of the amplifier,
* and u = +-0.4 V at d = 0 are the inputs of +-0.2 V at which stage_gain
* reads its gain.
*
*   u (V)   -0.5  -0.4  -0.3  -0.2  -0.1   0   0.1   0.2   0.3   0.4   0.5
*
* Each point takes one 200 ns clock period as in the converter: bank A
* amplifies for 100 ns in phase2, as it does in h11 to h19, then tracks the
* next level for 100 ns with the amplifier in its reset tie.  The residue is
* read 95.5 ns into the amplify phase, where the other bank's top plates
* open in the converter.  The run ends with one table, curve_table, of
* decision, level, input and residue in volts.

.include $ROOT/cells/stage.spice

* A 1 Tohm shunt on every node lets the operating point converge at -20 C,
* as in stage_gain.
.option rshunt=1e12

* KLU and a relative tolerance of 1e-3 as in stage_gain.  At slow_cold a
* relative tolerance of 1e-5 took three times as long and moved the curve's
* departure from its two-point line by at most 16 uV, referred to the input.
.option klu reltol=1e-3

.param p      = 200n
.param t0     = 800n
.param points = 33
.param vin_cm = 0.6
.param h      = {vddd}
.csparam period      = {p}
.csparam first       = {t0}
.csparam point_count = {points}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vddd   vddd      0 {vddd}
Vrefp  refp_src  0 0.85
Vrefn  refn_src  0 0.35
Rrefp  refp_src  vrefp 20
Rrefn  refn_src  vrefn 20
Iref   0         iref  10u
Rirf   iref      0     10meg

XLAD   vrefp vrefn vcm thp thn 0 ladder
XBIAS  iref vbn_sink vbn_casc vbp_casc vbp_load vw_ref vcm vdd 0 bias

* ------------------------------------------------------------------------------
* Input, x = (u + d Vref) / 2 a point
* ------------------------------------------------------------------------------
* Level and decision change 50 ns into the amplify phase before their
* point, while bank A is off the input.  The level steps every third point.
Vlevel   level     0 pwl(0 -0.5
+ {t0+ 2*p+50n} -0.5   {t0+ 2*p+50.5n} -0.4
+ {t0+ 5*p+50n} -0.4   {t0+ 5*p+50.5n} -0.3
+ {t0+ 8*p+50n} -0.3   {t0+ 8*p+50.5n} -0.2
+ {t0+11*p+50n} -0.2   {t0+11*p+50.5n} -0.1
+ {t0+14*p+50n} -0.1   {t0+14*p+50.5n}  0
+ {t0+17*p+50n}  0     {t0+17*p+50.5n}  0.1
+ {t0+20*p+50n}  0.1   {t0+20*p+50.5n}  0.2
+ {t0+23*p+50n}  0.2   {t0+23*p+50.5n}  0.3
+ {t0+26*p+50n}  0.3   {t0+26*p+50.5n}  0.4
+ {t0+29*p+50n}  0.4   {t0+29*p+50.5n}  0.5)
Vdecide  decision  0 pwl(0 -1
+ {t0+50n}     -1   {t0+50.5n}     0
+ {t0+p+50n}    0   {t0+p+50.5n}   1
+ {t0+2*p+50n}  1   {t0+2*p+50.5n} -1
+ {t0+3*p+50n} -1) r={t0+50n}
Binp   inp_src   0 v = {vin_cm} + (v(level) + 0.5*v(decision))/4
Binn   inn_src   0 v = {vin_cm} - (v(level) + 0.5*v(decision))/4
Rinp   inp_src   inp 1k
Rinn   inn_src   inn 1k

* ------------------------------------------------------------------------------
* Switch controls, 0.5 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* Preset and hold end as in stage_gain.  From t0 each point repeats one
* period: the top plates open 3 ns ahead of the bottom plates, the reset
* tie opens with the bottom plates, and bank A amplifies from 2 ns after
* until 100 ns.  The DAC control of the point's decision closes with the
* amplify switches and opens with them, after the read, as each bank's DAC
* is released with the main phase in the converter.
Vpre   s_pre  0 pwl(0 {h} 200n {h} 200.5n 0)
Vhold  s_hold 0 pwl(0 {h} 600n {h} 600.5n 0)
Vtie   s_tie  0 pwl(0 0 600.5n 0 601n {h} {t0} {h} {t0+0.5n} 0 {t0+100.5n} 0 {t0+101n} {h} {t0+p} {h}) r={t0}
Vatrk  s_atrk 0 pulse({h} 0 {t0}     0.5n 0.5n 100n  {p})
Vatop  s_atop 0 pulse({h} 0 {t0-3n}  0.5n 0.5n 103n  {p})
Vaamp  s_aamp 0 pulse(0 {h} {t0+2n}  0.5n 0.5n 97.5n {p})
Vdacn  s_dacn 0 pulse(0 {h} {t0+2n}      0.5n 0.5n 97.5n {3*p})
Vdacz  s_dacz 0 pulse(0 {h} {t0+p+2n}    0.5n 0.5n 97.5n {3*p})
Vdacp  s_dacp 0 pulse(0 {h} {t0+2*p+2n}  0.5n 0.5n 97.5n {3*p})
Vph1   s_ph1  0 pulse(0 {h} 102n 0.5n 0.5n 95.5n {p})
Vph2   s_ph2  0 pulse(0 {h} 2n   0.5n 0.5n 95.5n {p})
Vhi    s_high 0 {h}
Rs01   s_pre  preset     100
Rs02   s_hold hold       100
Rs03   s_tie  tie        100
Rs04   s_atrk a_track    100
Rs05   s_atop a_topvcm   100
Rs06   s_aamp a_amplify  100
Rs07   s_aamp a_feedback 100
Rs08   s_dacz a_dacz     100
Rs09   s_high b_topvcm   100
Rs10   s_high b_sample   100
Rs11   s_high b_feedback 100
Rs12   0      b_amplify  100
Rs13   0      b_dacz     100
Rs14   s_ph1  phase1     100
Rs15   s_ph2  phase2     100
Rs16   0      a_sample   100
Rs17   s_dacp a_dacp     100
Rs18   s_dacn a_dacn     100
Rs19   0      b_dacp     100
Rs20   0      b_dacn     100
Rs21   0      strobe     100
Rs22   0      select     100
Rs23   0      equalize   100

* ------------------------------------------------------------------------------
* Stage, every break pair joined
* ------------------------------------------------------------------------------
XS inp inn vrefp vrefn vcm thp thn vw_ref iref vbn_sink vbn_casc vbp_casc vbp_load
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 hi lo
+ amp_inp amp_inn outp outn outp outn gate_out gate_out gate_first gate_first
+ vdd vddd 0 stage

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vcm)
let stop = first + (point_count - 1)*period + 100e-9
tran 1n $&stop 0 4n

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
let residue  = v(outp) - v(outn)
let input    = v(inp) - v(inn)
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let curve_decision = vector(point_count)
let curve_level    = vector(point_count)
let curve_input    = vector(point_count)
let curve_residue  = vector(point_count)
let worst_cm_error = 0
let k = 0
while k < point_count
  let input_at = first + k*period - 5e-9
  let read_at  = first + k*period + 97.5e-9
  meas tran point_input    find input    at=$&input_at
  meas tran point_residue  find residue  at=$&read_at
  meas tran point_cm_error find cm_error at=$&read_at
  let curve_decision[k] = k - 3*floor(k/3) - 1
  let curve_level[k]    = 0.1*floor(k/3) - 0.5
  let curve_input[k]    = point_input
  let curve_residue[k]  = point_residue
  if abs(point_cm_error) > abs(worst_cm_error)
    let worst_cm_error = point_cm_error
  end
  let k = k + 1
end

let worst_cm_error_mv = 1000*worst_cm_error
print worst_cm_error_mv

* A stage away from its operating point gives no curve, as in stage_gain.
if abs(worst_cm_error) > 0.05
  echo "output common mode outside vcm +- 50 mV at a read"
  quit 1
end

* The table is printed from a plot of its own, since vectors made in the
* transient's plot print beside its time scale.  Nine digits, since the
* compression is about 1 mV on 0.5 V.
set transient = $curplot
setplot new
let curve_decision = {$transient}.curve_decision
let curve_level    = {$transient}.curve_level
let curve_input    = {$transient}.curve_input
let curve_residue  = {$transient}.curve_residue
set numdgt=9
set width=200
set height=1000
echo curve_table
print curve_decision curve_level curve_input curve_residue

* run counts for the CI table
rusage time totiter
.endc
.end
