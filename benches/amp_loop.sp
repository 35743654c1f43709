amp_loop : residue amplifier loops in the amplify state
* ==============================================================================
* amp_loop.sp : DM and CM loop gains of the stage by Tian probes
* ==============================================================================
* Bank A amplifies (d = 0) and bank B samples, with the real switches and
* comparators as load.  1 GH inductors close the DM loop and hold each CMFB
* node at DC only, so the operating point exists and the loops are open
* above a few hertz.  Each CMFB fixture follows the live sensed common mode
* plus the ideal balance of the switched-capacitor loop (bias less
* reference).  A short clocked transient gives the common modes at which the
* loops really settle, and those are judged against the windows.

.include $ROOT/cells/stage.spice

* The clocked transient with the extracted amplifier stopped at the CMFB
* clock edges with a time step of 1e-21 s at vrefp, vrefn or iref, at
* fast_hot and at slow_cold and 105 C.  The transient therefore runs as
* convert does, with KLU, a relative tolerance of 1e-3 and trtol=5, and the
* 1 Tohm shunt of the converter benches.  The operating point and the AC
* analyses keep 1e-4 and the default sparse solver, since KLU's gmin
* stepping failed on the extracted amplifier at slow_cold and -20 C.
.option trtol=5 rshunt=1e12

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
Vinp   inp_src   0 0.6
Vinn   inn_src   0 0.6
Rinp   inp_src   inp   1k
Rinn   inn_src   inn   1k

XLAD   vrefp vrefn vcm thp thn 0 ladder
XBIAS  iref vbn_sink vbn_casc vbp_casc vbp_load vw_ref vcm vdd 0 bias

* ------------------------------------------------------------------------------
* Controls, amplify state
* ------------------------------------------------------------------------------
* DC levels hold the amplify state for the operating point and AC.  The
* CMFB phases also carry a 5 MHz pulse for the clocked transient.
Vhi    high 0 {vddd}
Rc01   high a_feedback 100
Rc02   high a_amplify  100
Rc03   high a_dacz     100
Rc04   high b_topvcm   100
Rc05   high b_sample   100
Rc06   high b_feedback 100
Rc07   0    a_track    100
Rc08   0    a_topvcm   100
Rc09   0    a_sample   100
Rc10   0    a_dacp     100
Rc11   0    a_dacn     100
Rc12   0    b_amplify  100
Rc13   0    b_dacp     100
Rc14   0    b_dacn     100
Rc15   0    b_dacz     100
Rc16   0    tie        100
Rc17   0    hold       100
Rc18   0    preset     100
Rc19   0    strobe     100
Rc20   0    select     100
Rc21   0    equalize   100
Vph1   ph1_src 0 dc 0       pulse(0 {vddd} 4n 0.5n 0.5n 96n 200n)
Vph2   ph2_src 0 dc {vddd}  pulse({vddd} 0 2n 0.5n 0.5n 100n 200n)
Rph1   ph1_src phase1 100
Rph2   ph2_src phase2 100

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------
XS inp inn vrefp vrefn vcm thp thn vw_ref iref vbn_sink vbn_casc vbp_casc vbp_load
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 hi lo
+ amp_inp amp_inn amp_outp amp_outn outp outn sense_out gate_out sense_first gate_first
+ vdd vddd 0 stage

* ------------------------------------------------------------------------------
* Tian probes in the break pairs
* ------------------------------------------------------------------------------
Vtp    outp       amp_outp   dc 0 ac 0
Vtn    outn       amp_outn   dc 0 ac 0 180
Itp    0          outp       dc 0 ac 0
Itn    0          outn       dc 0 ac 0 180
Vto    gate_out   sense_out  dc 0 ac 0
Ito    0          gate_out   dc 0 ac 0
Vtf    gate_first sense_first dc 0 ac 0
Itf    0          gate_first dc 0 ac 0

* ------------------------------------------------------------------------------
* Stack replicas
* ------------------------------------------------------------------------------
* The extracted amplifier's devices are renumbered, so the saturation voltage
* of each device in the first-stage stack is read from one copy of XM1P, XM3P,
* XM5P or XM7P held at its terminal voltages by ideal followers.  The copies
* load no node of the stage.
Erd    pair_d     0 xs.xota.s1p  0 1
Erg    pair_g     0 amp_inp      0 1
Ers    pair_s     0 xs.xota.tail 0 1
XPAIR  pair_d pair_g pair_s 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
Ecd    ncasc_d    0 xs.xota.x1p  0 1
Ecg    ncasc_g    0 vbn_casc     0 1
Ecs    ncasc_s    0 xs.xota.s1p  0 1
XNCASC ncasc_d ncasc_g ncasc_s 0 sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
Epd    pcasc_d    0 xs.xota.x1p  0 1
Epg    pcasc_g    0 vbp_casc     0 1
Eps    pcasc_s    0 xs.xota.d5p  0 1
Epb    pcasc_b    0 vdd          0 1
XPCASC pcasc_d pcasc_g pcasc_s pcasc_b sg13_lv_pmos w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.2u pd=40.6u
Eld    load_d     0 xs.xota.d5p  0 1
Elg    load_g     0 gate_first   0 1
Els    load_s     0 vdd          0 1
XLOAD  load_d load_g load_s load_s sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* ------------------------------------------------------------------------------
* DC fixtures
* ------------------------------------------------------------------------------
* The CMFB fixtures are clamped to the supplies, which rules out a second
* DC solution with the first-stage outputs above vdd and the loads off.
* The extracted amplifier still found a third one at fast_hot, with the
* first-stage outputs near 0.6 V and the outputs near vdd, so the nodesets
* start the solution at the stage's own operating point.  The DM inductors
* from each output to the opposite input also admit a state with the
* outputs, the inputs and the tail near ground, which the transient's own
* operating point reached at slow_cold and 105 C.  So for the transient
* only, Rcp and Rcn drop from open to 1 kohm and pull the input common mode
* to vcm, where the banks' reset puts it.  They carry no DM current, and in
* operation only the few millivolts between input and output common mode.
* The same vcm-centred fixture in place of the inductors left the operating
* point for AC unsolved at slow_cold and -20 C.  With the first stage
* doubled, the extracted amplifier's operating point at slow_cold and -20 C
* fell into a state with the first-stage outputs near ground under KLU,
* with these nodesets or more.  The sparse solver above reaches the stage's
* own point, and the inputs' nodesets at vcm were kept beside it.
.nodeset v(outp)=0.6 v(outn)=0.6 v(xs.xota.x1p)={vdd-0.45} v(xs.xota.x1n)={vdd-0.45} v(amp_inp)=0.6 v(amp_inn)=0.6
Bfo    fix_out    0 v = min(max((v(outp) + v(outn))/2 + v(vbn_sink) - v(vcm), 0), v(vdd))
Bff    fix_first  0 v = min(max((v(xs.xota.x1p) + v(xs.xota.x1n))/2 + v(vbp_load) - v(vw_ref), 0), v(vdd))
Bdp    fix_inn    0 v = v(vcm) + (v(outp) - v(outn))/2
Bdn    fix_inp    0 v = v(vcm) - (v(outp) - v(outn))/2
Rcp    fix_inn    amp_inn     1e15
Rcn    fix_inp    amp_inp     1e15
Lfp    outp       amp_inn     1g
Lfn    outn       amp_inp     1g
Lfo    fix_out    sense_out   1g
Lff    fix_first  sense_first 1g

.control
set num_threads=1

* operating point for AC, at the ideal balance
* Applying the correction to the fixtures moved the operating point to a
* second solution 90 mV low at fast_hot, far from the clocked common mode.
* The correction is a few millivolts.  At typ and slow_cold, where both
* operating points converged, the corrected one moved the gain by at most
* 0.23 dB and the differential margin by at most 1.4 degrees.
op

* stack headroom, Vds above saturation
let pair_vds    = v(xs.xota.s1p) - v(xs.xota.tail)
let ncasc_vds   = v(xs.xota.x1p) - v(xs.xota.s1p)
let pcasc_vds   = v(xs.xota.d5p) - v(xs.xota.x1p)
let load_vds    = v(vdd) - v(xs.xota.d5p)
let pair_headroom_mv         = 1000*(pair_vds  - @n.xpair.nsg13_lv_nmos[vdss])
let cascode_headroom_mv      = 1000*(ncasc_vds - @n.xncasc.nsg13_lv_nmos[vdss])
let pmos_cascode_headroom_mv = 1000*(pcasc_vds - @n.xpcasc.nsg13_lv_pmos[vdss])
let load_headroom_mv         = 1000*(load_vds  - @n.xload.nsg13_lv_pmos[vdss])
set pair_headroom_mv = $&pair_headroom_mv
set cascode_headroom_mv = $&cascode_headroom_mv
set pmos_cascode_headroom_mv = $&pmos_cascode_headroom_mv
set load_headroom_mv = $&load_headroom_mv

* ------------------------------------------------------------------------------
* DM loop
* ------------------------------------------------------------------------------
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 40 10 10g
set voltage_run = $curplot
let injected_v = v(outp)
let injected_i = i(vtp)
let gain_vector = db((v(amp_outp) - v(amp_outn)) / (v(amp_inp) - v(amp_inn)))
meas ac dm_gain_db min gain_vector from=100 to=1k
set dm_gain_db = $&dm_gain_db
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 40 10 10g
let dm_t = -1/(1 - 1/(2*({$voltage_run}.injected_i*v(outp) - {$voltage_run}.injected_v*i(vtp)) + {$voltage_run}.injected_v + i(vtp)))
let dm_t_db    = db(dm_t)
let dm_t_phase = 180/pi*cph(dm_t)
meas ac dm_crossover_hz when dm_t_db=0 fall=last
meas ac dm_phase find dm_t_phase at=dm_crossover_hz
let dm_pm_deg = 180 + dm_phase
while dm_pm_deg > 180
  let dm_pm_deg = dm_pm_deg - 360
end
while dm_pm_deg <= -180
  let dm_pm_deg = dm_pm_deg + 360
end
set dm_pm_deg = $&dm_pm_deg
set dm_crossover_hz = $&dm_crossover_hz

* feedback factor, one over the amplifier's gain at the crossover
set loop_run = $curplot
setplot $voltage_run
meas ac crossover_gain_db find gain_vector at=$dm_crossover_hz
let feedback_factor = 10^(-crossover_gain_db/20)
set feedback_factor = $&feedback_factor
setplot $loop_run

* non-dominant pole pair against the crossover
* Above the dominant pole the loop gain has -90 degrees, and a pole pair
* adds another 90 degrees exactly at its natural frequency, whatever its
* damping.  So the pair's frequency is read where the loop phase reaches
* -180 degrees, searched above the crossover.  The -180 degree line is
* taken in the same turn as the phase at the crossover, since cph may carry
* whole turns, and below the crossover the DC fixtures bend the phase.
* A loop with no margin has no pair above its crossover, and pole_ratio
* then prints 0.
let dm_pair_phase = dm_phase - dm_pm_deg
let dm_pair_hz = 0
meas ac dm_pair_hz when dm_t_phase=$&dm_pair_phase cross=1 from=$&dm_crossover_hz
let pole_ratio = dm_pair_hz/dm_crossover_hz
set pole_ratio = $&pole_ratio
alter itp acmag = 0
alter itn acmag = 0

* ------------------------------------------------------------------------------
* Output CM loop
* ------------------------------------------------------------------------------
alter vto acmag = 1
ac dec 40 10 10g
set voltage_run = $curplot
let injected_v = v(gate_out)
let injected_i = i(vto)
alter vto acmag = 0
alter ito acmag = 1
ac dec 40 10 10g
let out_t = -1/(1 - 1/(2*({$voltage_run}.injected_i*v(gate_out) - {$voltage_run}.injected_v*i(vto)) + {$voltage_run}.injected_v + i(vto)))
let out_t_db    = db(out_t)
let out_t_phase = 180/pi*cph(out_t)
meas ac cm_out_crossover_hz when out_t_db=0 fall=last
meas ac cm_out_loop_db find out_t_db at=100k
set cm_out_loop_db = $&cm_out_loop_db
meas ac cm_out_phase find out_t_phase at=cm_out_crossover_hz
let cm_out_pm_deg = 180 + cm_out_phase
while cm_out_pm_deg > 180
  let cm_out_pm_deg = cm_out_pm_deg - 360
end
while cm_out_pm_deg <= -180
  let cm_out_pm_deg = cm_out_pm_deg + 360
end
set cm_out_pm_deg = $&cm_out_pm_deg
set cm_out_crossover_hz = $&cm_out_crossover_hz
alter ito acmag = 0

* ------------------------------------------------------------------------------
* First-stage CM loop
* ------------------------------------------------------------------------------
alter vtf acmag = 1
ac dec 40 10 10g
set voltage_run = $curplot
let injected_v = v(gate_first)
let injected_i = i(vtf)
alter vtf acmag = 0
alter itf acmag = 1
ac dec 40 10 10g
let first_t = -1/(1 - 1/(2*({$voltage_run}.injected_i*v(gate_first) - {$voltage_run}.injected_v*i(vtf)) + {$voltage_run}.injected_v + i(vtf)))
let first_t_db    = db(first_t)
let first_t_phase = 180/pi*cph(first_t)
meas ac cm_first_crossover_hz when first_t_db=0 fall=last
meas ac cm_first_loop_db find first_t_db at=100k
set cm_first_loop_db = $&cm_first_loop_db
meas ac cm_first_phase find first_t_phase at=cm_first_crossover_hz
let cm_first_pm_deg = 180 + cm_first_phase
while cm_first_pm_deg > 180
  let cm_first_pm_deg = cm_first_pm_deg - 360
end
while cm_first_pm_deg <= -180
  let cm_first_pm_deg = cm_first_pm_deg + 360
end
set cm_first_pm_deg = $&cm_first_pm_deg
set cm_first_crossover_hz = $&cm_first_crossover_hz
alter itf acmag = 0

* ------------------------------------------------------------------------------
* Clocked transient for the common modes
* ------------------------------------------------------------------------------
* It runs after the AC analyses, so that its fixture changes touch no AC
* figure.
* ngspice's transient stops at its first steps with 1 GH inductors, so they
* drop to 1 kH here.  Over 2 us a 1 kH fixture with 20 mV across it moves
* under 0.1 fC onto a sense node, about 0.01 mV.  Switching the fixtures to
* repeat their own nodes stopped the extracted amplifier's transient with a
* time step of 1e-21 s.
alter lfp = 1k
alter lfn = 1k
alter lfo = 1k
alter lff = 1k
alter rcp = 1k
alter rcn = 1k
option reltol=1e-3
option klu
tran 0.5n 2u
option reltol=1e-4
let stop_time = time[length(time) - 1]
if stop_time lt 1.999e-6
  echo "amp_loop: the clocked transient stopped at $&stop_time s"
  quit 1
end

* common-mode windows, over the last clock period
* A switched-capacitor CMFB copies any mismatch between its bias line and
* the gate voltage the stage needs into the common mode one to one, so the
* rows of the project's own configuration hold each error to 50 mV.  A
* node held in error by the fixtures would sit hundreds of millivolts
* away.  The correction is what the sense capacitors carry beyond the
* ideal balance.
let cm_out_wave   = (v(outp) + v(outn))/2
let cm_first_wave = (v(xs.xota.x1p) + v(xs.xota.x1n))/2
let out_balance   = v(sense_out) - cm_out_wave - v(vbn_sink) + v(vcm)
let first_balance = v(sense_first) - cm_first_wave - v(vbp_load) + v(vw_ref)
meas tran cm_out           avg cm_out_wave   from=1.8u to=2u
meas tran cm_first         avg cm_first_wave from=1.8u to=2u
meas tran vcm_level        avg v(vcm)        from=1.8u to=2u
meas tran vw_ref_level     avg v(vw_ref)     from=1.8u to=2u
meas tran correction_out_v   avg out_balance   from=1.8u to=2u
meas tran correction_first_v avg first_balance from=1.8u to=2u
let cm_out_error   = cm_out - vcm_level
let cm_first_error = cm_first - vw_ref_level
let cm_out_error_mv   = 1000*abs(cm_out_error)
let cm_first_error_mv = 1000*abs(cm_first_error)
set cm_out_v = $&cm_out
set cm_first_v = $&cm_first
set cm_out_error_mv = $&cm_out_error_mv
set cm_first_error_mv = $&cm_first_error_mv

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each value was set from a vector that a failed measure would not have
* made, so a missing figure stops the run rather than printing a stale one.
let cm_pm_deg = $cm_out_pm_deg
if $cm_first_pm_deg < $cm_out_pm_deg
  let cm_pm_deg = $cm_first_pm_deg
end
echo "dm_gain_db = $dm_gain_db"
echo "dm_pm_deg = $dm_pm_deg"
echo "dm_crossover_hz = $dm_crossover_hz"
echo "pole_ratio = $pole_ratio"
echo "feedback_factor = $feedback_factor"
echo "pair_headroom_mv = $pair_headroom_mv"
echo "cascode_headroom_mv = $cascode_headroom_mv"
echo "pmos_cascode_headroom_mv = $pmos_cascode_headroom_mv"
echo "load_headroom_mv = $load_headroom_mv"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_out_pm_deg = $cm_out_pm_deg"
echo "cm_first_pm_deg = $cm_first_pm_deg"
echo "cm_out_crossover_hz = $cm_out_crossover_hz"
echo "cm_first_crossover_hz = $cm_first_crossover_hz"
echo "cm_out_loop_db = $cm_out_loop_db"
echo "cm_first_loop_db = $cm_first_loop_db"
echo "cm_out_v = $cm_out_v"
echo "cm_first_v = $cm_first_v"
echo "cm_out_error_mv = $cm_out_error_mv"
echo "cm_first_error_mv = $cm_first_error_mv"

* run counts for the CI table
rusage time totiter
.endc
.end
