tracking : sampled noise and tracking switch resistance
* ==============================================================================
* tracking.sp : bank A tracking the input, noise and switch resistance
* ==============================================================================
* Bank A tracks a mid-scale input through 1 kohm per side with its top
* plates on vcm.  .noise of the charge that the top plates will trap gives
* the sampled kT/C noise, switches and source included, and a lone tracking
* switch swept over the input range gives its resistance against level.
* Both feed the model.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vddd   vddd      0 {vddd}
Vrefp  refp_src  0 0.85
Vrefn  refn_src  0 0.35
Rrefp  refp_src  vrefp 20
Rrefn  refn_src  vrefn 20
XLAD   vrefp vrefn vcm thp thn 0 ladder

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
.param source = 1k
.csparam source_value = {source}
Vinp   inp_src   0 dc 0.6 ac 1
Vinn   inn_src   0 dc 0.6
Rinp   inp_src   inp {source}
Rinn   inn_src   inn {source}

* ------------------------------------------------------------------------------
* Bank A tracking
* ------------------------------------------------------------------------------
Vhi    high 0 {vddd}
Rc01   high a_track    100
Rc02   high a_topvcm   100
Rc03   0    a_sample   100
Rc04   0    a_feedback 100
Rc05   0    a_amplify  100
Rc06   0    a_dacp     100
Rc07   0    a_dacn     100
Rc08   0    a_dacz     100
XBA inp inn outp outn sum_p sum_n vrefp vrefn vcm
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz vddd 0 bank
Rop    outp 0 1g
Ron    outn 0 1g
Rsp    sum_p 0 1g
Rsn    sum_n 0 1g

* Charge trapped on each side over Cs + Cf, Cs equal to Cf, differential
Bheld  held 0 v = ((v(xba.cs_p) + v(xba.cf_p))/2 - v(xba.top_p)) - ((v(xba.cs_n) + v(xba.cf_n))/2 - v(xba.top_n))

* ------------------------------------------------------------------------------
* Lone tracking switch
* ------------------------------------------------------------------------------
Vlevel level     0 0.6
Vprobe far level 10m
XSW    level far high vdd 0 tgate

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Reference at the DAC and source
* ------------------------------------------------------------------------------
op
let reference_v = v(vrefp) - v(vrefn)
let source_ohm  = source_value
print reference_v source_ohm

* ------------------------------------------------------------------------------
* Sampled noise
* ------------------------------------------------------------------------------
* The switches' RC corner lies near 150 MHz, so the sweep runs to 100 GHz.
noise v(held) vinp dec 20 1k 100g
setplot noise2
let sample_noise_uv = 1e6*onoise_total
print sample_noise_uv

* ------------------------------------------------------------------------------
* Switch resistance against level
* ------------------------------------------------------------------------------
dc vlevel 0.3 0.9 0.01
let resistance = 0.01/(-i(vprobe))
meas dc ron_max max resistance from=0.35 to=0.85
meas dc ron_min min resistance from=0.35 to=0.85
print ron_max ron_min
set filetype=ascii
write tracking.raw v(level) resistance

* run counts for the CI table
rusage time totiter
.endc
.end
