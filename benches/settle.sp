settle : full-scale residue step of the stage
* ==============================================================================
* settle.sp : residue settling after a full-scale step
* ==============================================================================
* The bench drives the stage's switch controls itself.  After preset and
* hold, bank A samples -0.1175 V at 1.2 us and amplifies it to -0.235 V,
* which bank B samples and amplifies to -0.47 V, held for 400 ns.
* Meanwhile bank A tracks +0.235 V, and its amplify phase at 1702 ns steps
* the output to +0.47 V, held for 400 ns.  The error at 60 ns is read
* against the end of that hold.

.include $ROOT/cells/stage.spice

* A 1 Tohm shunt on every node, the models' internal nodes too, lets the
* operating point converge at -20 C, where the nodes between series
* switches that are all off are otherwise singular.
.option rshunt=1e12

.param step_start = 1702n
.csparam step_start_value = {step_start}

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
* Input, -0.1175 V then +0.235 V
* ------------------------------------------------------------------------------
Vinp   inp_src   0 pwl(0 0.54125 1250n 0.54125 1250.5n 0.7175)
Vinn   inn_src   0 pwl(0 0.65875 1250n 0.65875 1250.5n 0.4825)
Rinp   inp_src   inp 1k
Rinn   inn_src   inn 1k

* ------------------------------------------------------------------------------
* Switch controls, 0.5 ns edges through 100 ohm
* ------------------------------------------------------------------------------
.param h  = {vddd}
.param t0 = 1.2u
Vpre   s_pre  0 pwl(0 {h} 200n {h} 200.5n 0)
Vhold  s_hold 0 pwl(0 {h} {t0-150n} {h} {t0-149.5n} 0)
Vtie   s_tie  0 pwl(0 0 {t0-149.5n} 0 {t0-149n} {h} {t0} {h} {t0+0.5n} 0)
Vatrk  s_atrk 0 pwl(0 {h} {t0} {h} {t0+0.5n} 0 {t0+102n} 0 {t0+102.5n} {h} {t0+500n} {h} {t0+500.5n} 0)
Vatop  s_atop 0 pwl(0 {h} {t0-3n} {h} {t0-2.5n} 0 {t0+102n} 0 {t0+102.5n} {h} {t0+497n} {h} {t0+497.5n} 0)
Vaamp  s_aamp 0 pwl(0 0 {t0+2n} 0 {t0+2.5n} {h} {t0+100n} {h} {t0+100.5n} 0 {t0+502n} 0 {t0+502.5n} {h} {t0+902n} {h} {t0+902.5n} 0)
Vadz   s_adz  0 pwl(0 0 {t0+2n} 0 {t0+2.5n} {h} {t0+97n} {h} {t0+97.5n} 0 {t0+502n} 0 {t0+502.5n} {h} {t0+899n} {h} {t0+899.5n} 0)
Vbtop  s_btop 0 pwl(0 {h} {t0+97n} {h} {t0+97.5n} 0 {t0+502n} 0 {t0+502.5n} {h} {t0+899n} {h} {t0+899.5n} 0)
Vbsmp  s_bsmp 0 pwl(0 {h} {t0+100n} {h} {t0+100.5n} 0 {t0+502n} 0 {t0+502.5n} {h} {t0+902n} {h} {t0+902.5n} 0)
Vbfb   s_bfb  0 pwl(0 {h} {t0+100n} {h} {t0+100.5n} 0 {t0+102n} 0 {t0+102.5n} {h} {t0+500n} {h} {t0+500.5n} 0 {t0+502n} 0 {t0+502.5n} {h} {t0+902n} {h} {t0+902.5n} 0)
Vbamp  s_bamp 0 pwl(0 0 {t0+102n} 0 {t0+102.5n} {h} {t0+500n} {h} {t0+500.5n} 0)
Vbdz   s_bdz  0 pwl(0 0 {t0+102n} 0 {t0+102.5n} {h} {t0+497n} {h} {t0+497.5n} 0)
Vph1   s_ph1  0 pulse(0 {h} 2n   0.5n 0.5n 95.5n 200n)
Vph2   s_ph2  0 pulse(0 {h} 102n 0.5n 0.5n 95.5n 200n)
Rs01   s_pre  preset     100
Rs02   s_hold hold       100
Rs03   s_tie  tie        100
Rs04   s_atrk a_track    100
Rs05   s_atop a_topvcm   100
Rs06   s_aamp a_amplify  100
Rs07   s_aamp a_feedback 100
Rs08   s_adz  a_dacz     100
Rs09   s_btop b_topvcm   100
Rs10   s_bsmp b_sample   100
Rs11   s_bfb  b_feedback 100
Rs12   s_bamp b_amplify  100
Rs13   s_bdz  b_dacz     100
Rs14   s_ph1  phase1     100
Rs15   s_ph2  phase2     100
Rs16   0      a_sample   100
Rs17   0      a_dacp     100
Rs18   0      a_dacn     100
Rs19   0      b_dacp     100
Rs20   0      b_dacn     100
Rs21   0      strobe     100
Rs22   0      select     100

* ------------------------------------------------------------------------------
* Stage, every break pair joined
* ------------------------------------------------------------------------------
XS inp inn vrefp vrefn vcm thp thn vw_ref iref vbn_sink vbn_casc vbp_casc vbp_load
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold preset strobe select phase1 phase2 hi lo
+ amp_inp amp_inn outp outn outp outn gate_out gate_out gate_first gate_first
+ vdd vddd 0 stage

.control
set num_threads=1
save v(outp) v(outn)
tran 0.1n 2.1u
let residue     = v(outp) - v(outn)
let at_60ns     = step_start_value + 60e-9
let at_hold_end = step_start_value + 395e-9
let before_step = step_start_value - 5e-9
meas tran residue_before find residue at=$&before_step
meas tran residue_60ns   find residue at=$&at_60ns
meas tran residue_final  find residue at=$&at_hold_end
let error_mv = 1000*abs(residue_60ns - residue_final)
print residue_before residue_final error_mv
.endc
.end
