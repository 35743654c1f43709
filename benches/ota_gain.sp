ota_gain : DC differential gain of the amplifier alone
* ==============================================================================
* ota_gain.sp : DC differential gain of the amplifier alone
* ==============================================================================
* The amplifier with its CMFB, fed by the bias tree and the ladder's vcm,
* drives 1.8 pF per side.  1 GH inductors close the DM loop from each output
* to the opposite input and hold each CMFB sense node at DC only, much as
* in amp_loop.  Above a few hertz the loop is open, and 1 F capacitors carry a
* differential test signal onto the inputs.

.include $ROOT/cells/bias.spice
.include $ROOT/cells/ladder.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vrefp  refp_src  0 0.85
Vrefn  refn_src  0 0.35
Rrefp  refp_src  vrefp 20
Rrefn  refn_src  vrefn 20
Iref   0         iref  10u
Rirf   iref      0     10meg

XLAD   vrefp vrefn vcm thp thn 0 ladder
XBIAS  iref vbn_sink vbn_casc vbp_casc vbp_load vw_ref vcm vdd 0 bias

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* DC levels hold one refresh phase for the operating point and AC.
Vddd   vddd    0 {vddd}
Rpre   0       preset 100
Rph1   0       phase1 100
Rph2   vddd    phase2 100

* ------------------------------------------------------------------------------
* Amplifier and load
* ------------------------------------------------------------------------------
* Each CMFB pin pair is joined as the stage's level above joins it.
XOTA   inp inn outp outn sense_out sense_out sense_first sense_first
+      vcm vw_ref iref vbn_sink vbn_casc vbp_casc vbp_load phase1 phase2 preset vdd 0 ota
XCLP   outp 0 cap_cmim w=34.6u l=34.6u
XCLN   outn 0 cap_cmim w=34.6u l=34.6u

* ------------------------------------------------------------------------------
* Test signal
* ------------------------------------------------------------------------------
Vsp    drive_p  0 dc 0 ac 0.5
Vsn    drive_n  0 dc 0 ac 0.5 180
Csp    drive_p  inp 1
Csn    drive_n  inn 1

* ------------------------------------------------------------------------------
* DC fixtures
* ------------------------------------------------------------------------------
* The DM fixtures return each output's half of the difference to the
* opposite input around vcm, where the banks' reset puts the input common
* mode.  Plain inductors from output to input, as in amp_loop, also admit a
* state with the outputs and inputs at ground and the pair off, which the
* extracted amplifier's operating point reached at fast_hot.
* Each CMFB fixture holds its sense node at the ideal balance of the
* switched-capacitor loop, the sensed common mode less the reference plus
* the bias.  amp_loop's clocked transient, which adds the correction that
* the real switching finds, stopped at fast_hot on the extracted amplifier
* when its fixtures let go, so this bench leaves it out.
Bdp    fix_inn    0 v = v(vcm) + (v(outp) - v(outn))/2
Bdn    fix_inp    0 v = v(vcm) - (v(outp) - v(outn))/2
Bfo    fix_out    0 v = min(max((v(outp) + v(outn))/2 + v(vbn_sink) - v(vcm), 0), v(vdd))
Bff    fix_first  0 v = min(max((v(xota.x1p) + v(xota.x1n))/2 + v(vbp_load) - v(vw_ref), 0), v(vdd))
Lfp    fix_inn    inn         1g
Lfn    fix_inp    inp         1g
Lfo    fix_out    sense_out   1g
Lff    fix_first  sense_first 1g

.control
set num_threads=1

* operating point and common-mode windows
op
let cm_out   = (v(outp) + v(outn))/2
let cm_first = (v(xota.x1p) + v(xota.x1n))/2
let cm_out_error   = cm_out - v(vcm)
let cm_first_error = cm_first - v(vw_ref)
print cm_out cm_first cm_out_error cm_first_error
set cm_out_v = $&cm_out
set cm_first_v = $&cm_first
if abs(cm_out_error) > 0.05
  echo "output common mode outside vcm +- 50 mV"
  quit 1
end
if abs(cm_first_error) > 0.05
  echo "first-stage common mode outside vw_ref +- 50 mV"
  quit 1
end

* DM gain, read where the fixtures are open
ac dec 40 10 100k
let gain_vector = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac dm_gain_db min gain_vector from=100 to=1k
set dm_gain_db = $&dm_gain_db

* Each value was set from a vector that a failed measure would not have
* made, so a missing figure stops the run rather than printing a stale one.
echo "dm_gain_db = $dm_gain_db"
echo "cm_out_v = $cm_out_v"
echo "cm_first_v = $cm_first_v"

* run counts for the CI table
rusage time totiter
.endc
.end
