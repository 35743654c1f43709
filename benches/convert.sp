convert : whole converter, one DC input a run
* ==============================================================================
* convert.sp : one conversion of a DC input on transistors
* ==============================================================================
* Clocks and rst come from the bench as PWL sources with 0.5 ns edges
* through 100 ohm.  rst holds the converter idle with bank A tracking until
* 250 ns.  The controller of rtl/controller.sv runs in Icarus through
* d_cosim and starts the first conversion after reset at h8 (400 ns), so h10
* starts at 600 ns and h19 ends at 1.6 us.  Decision i is strobed at the end
* of half period 9 + i and read 20 ns into the next one.  The controller
* drives track low from the clk2 edge that ends h9 (598 ns) to the one that
* ends h19, and loads the code with valid at the clk1 edge that ends h0 of
* the next conversion (1698 ns).

.include $ROOT/cells/stage.spice
.include $ROOT/cells/chordcycle.spice

* The whole converter holds about 800 PSP devices.  KLU and a relative
* tolerance of 1e-3 halve the run time against the project's 1e-4, which
* still resolves a tenth of an LSB at the input.
.option method=gear reltol=1e-3 klu

* A 1 Tohm shunt on every node, the models' internal nodes too, lets the
* operating point converge at -20 C, where the nodes between series
* switches that are all off are otherwise singular.
.option rshunt=1e12

* At fast_hot and -0.2807617 V the default truncation tolerance (trtol=7)
* stopped the transient at 2.298 us with a time step of 1e-21 s.  The
* tighter trtol of 5 passes there and costs about 1 % of CPU time.  With
* XSPICE devices present ngspice lowers trtol to 1 unless xtrtol is set,
* so the control section sets xtrtol to the same 5.  A run that still stops
* is made once more by the convert command with xtrtol=1.
.option trtol=5

.param h10_start = 600n
.param half      = 100n
.param vin_cm    = 0.6
.csparam vin_diff_value = {vin_diff}
.csparam h10_value      = {h10_start}
.csparam half_value     = {half}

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

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
Vinp   inp_src   0 {vin_cm + vin_diff/2}
Vinn   inn_src   0 {vin_cm - vin_diff/2}
Rinp   inp_src   vinp 1k
Rinn   inn_src   vinn 1k

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------
* 5 MHz, clk1 high 2 ns to 98 ns of each period, clk2 102 ns to 198 ns
Vclk1  clk1_src  0 pulse(0 {vddd} 2n   0.5n 0.5n 95.5n 200n)
Vclk2  clk2_src  0 pulse(0 {vddd} 102n 0.5n 0.5n 95.5n 200n)
Vrst   rst_src   0 pwl(0 {vddd} 250n {vddd} 250.5n 0)
Rclk1  clk1_src  clk1  100
Rclk2  clk2_src  clk2  100
Rrst   rst_src   rst   100

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* The input bridges and d_cosim keep their default 1 ns delays, 2 ns of
* clock to output for the controller in all.  track then crosses half of
* vddd about 2.3 ns after the clk2 edge that ends h9, and the NOR that takes
* it into the track registers of the phases block settles 1.8 to 2.0 ns
* ahead of the rise of main1 that loads them.  The bridges delay the clocks
* and hi and lo alike, so the controller records each decision as it stood
* at its clock edge, 0.4 to 0.8 ns before the next strobe rises.
Alogic_in   [rst clk1 clk2 hi lo] [rst_d clk1_d clk2_d hi_d lo_d] logic_in
Acontroller [rst_d clk1_d clk2_d hi_d lo_d]
+           [track_d valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+           controller
Alogic_out  [track_d valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+           [trk_src valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+           logic_out
Rtrack      trk_src track 100

.model logic_in   adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model logic_out  dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller.vvp"] delay=1n

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
XDUT vinp vinn vrefp vrefn iref clk1 clk2 track rst hi lo vdd vddd 0 chordcycle

.control
set num_threads=1
set xtrtol=5
save v(hi) v(lo) v(xdut.amp_inp) v(xdut.amp_inn) v(xdut.outp) v(xdut.outn) v(xdut.a_topvcm) v(xdut.b_topvcm) i(vdd) i(vddd) i(vrefp) i(vrefn) v(vdd) v(vddd) v(refp_src) v(refn_src) v(iref) v(clk1) v(clk2)
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(vrefp) v(vrefn) v(xdut.thp) v(xdut.thn)
* A step ceiling of 2 ns in place of the print step's 1 ns takes about 7 %
* of the Newton iterations off a run.  Over nine runs at the three corners
* the codes stayed and the residue error moved by at most 0.009 mV.  A
* ceiling of 3 ns moved it by 0.012 mV at fast_hot and -0.4682617 V.
tran 1n 1.71u 0 2n

* A transient cut short by a time-step failure prints no figure, since the
* reads past its end would find nothing and leave earlier values standing.
let stop_time = time[length(time) - 1]
if stop_time lt 1.709e-6
  echo convert: the transient stopped at $&stop_time s, so no figure is printed
  quit
end

* ------------------------------------------------------------------------------
* Code from the controller
* ------------------------------------------------------------------------------
* The code is read 2 ns after valid rises.  A bit the controller left
* unknown sits at half of vddd on its bridge, and then no figure is printed.
let logic_level = 0.5*v(vddd)[0]
let valid_time  = -1
meas tran valid_time when v(valid)=$&logic_level rise=1 td=$&h10_value
if valid_time lt h10_value
  echo convert: valid never rose, so no figure is printed
  quit
end
let code_time = valid_time + 2e-9
let code      = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let bit_level = -1
  meas tran bit_level find v(code$bit) at=$&code_time
  if bit_level gt 0.25*v(vddd)[0] and bit_level lt 0.75*v(vddd)[0]
    echo convert: code bit $bit is unknown, so no figure is printed
    quit
  end
  if bit_level lt 0
    echo convert: code bit $bit was not read, so no figure is printed
    quit
  end
  let code = code + (bit_level gt logic_level)*2^$bit
  unlet bit_level
end
let lsb            = 1/1024
let ideal_code     = floor((vin_diff_value + 0.5)/lsb)
let code_error_lsb = abs(code - ideal_code)

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
let decision = 0*unitvec(11)
let i = 1
while i <= 10
  let read_time = h10_value + i*half_value + 20e-9
  meas tran hi_level find v(hi) at=$&read_time
  meas tran lo_level find v(lo) at=$&read_time
  let high_bit = hi_level gt 0.5*v(vddd)[0]
  let low_bit  = lo_level gt 0.5*v(vddd)[0]
  let decision[i] = high_bit + low_bit - 1
  unlet hi_level lo_level
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Residue error at each sampling instant
* ------------------------------------------------------------------------------
* Residue k leaves the amplifier in half period 10 + k and is taken by the
* other bank when its top plates open: bank B after odd residues, bank A
* after even ones.  Each is compared with 2 r(k-1) - d(k) Vref built from
* the residue that was itself sampled, and r(0) is the source's input, so an
* error in sampling the input counts against the first residue.
* The residue is read where the top-plate control has fallen to 90 % of
* vddd, about where the NMOS half of the gate stops conducting with the
* plates at vcm.  The output then rings by about 1 mV with the edge's own
* feedthrough, which the sampled charge does not carry: read at the 50 %
* point, that ringing alone gave 1.1 mV of apparent error at typ.
let residue      = v(xdut.outp) - v(xdut.outn)
let reference    = v(refp_src)[0] - v(refn_src)[0]
let switch_level = 0.9*v(vddd)[0]
let sampled      = 0*unitvec(10)
let sampled[0]   = vin_diff_value
let k = 1
while k <= 9
  let search_from = h10_value + k*half_value + 50e-9
  let sample_time = -1
  if k % 2 eq 1
    meas tran sample_time when v(xdut.b_topvcm)=$&switch_level fall=1 td=$&search_from
  else
    meas tran sample_time when v(xdut.a_topvcm)=$&switch_level fall=1 td=$&search_from
  end
  if sample_time lt search_from
    echo convert: no top-plate opening after $&search_from s, so no figure is printed
    quit
  end
  meas tran sampled_value find residue at=$&sample_time
  let sampled[k] = sampled_value
  unlet sample_time sampled_value
  let k = k + 1
end
let residue_error = 0
let k = 1
while k <= 9
  let error = abs(sampled[k] - (2*sampled[k - 1] - decision[k]*reference))
  if error gt residue_error
    let residue_error = error
  end
  let k = k + 1
end
let residue_error_mv = 1000*residue_error

* ------------------------------------------------------------------------------
* Summing-node step over each strobe, residues 1 to 9
* ------------------------------------------------------------------------------
* From 3 ns before the clock edge, ahead of the early phase, to 0.5 ns after
* it, ahead of the main phase: a DAC switch that moved at the strobe while
* the loop was closed would show here.
let summing = v(xdut.amp_inp) - v(xdut.amp_inn)
let summing_step_mv = 0
let i = 1
while i <= 9
  let before = h10_value + i*half_value - 3e-9
  let after  = h10_value + i*half_value + 0.5e-9
  meas tran summing_before find summing at=$&before
  meas tran summing_after  find summing at=$&after
  let step = 1000*abs(summing_after - summing_before)
  if step gt summing_step_mv
    let summing_step_mv = step
  end
  unlet summing_before summing_after
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Power while converting
* ------------------------------------------------------------------------------
* Averaged over h10 to h19, the half of a conversion in which the amplifier
* and the comparators work.  In tracking the amplifier sits in its reset tie
* at the same bias.
let delivered = -v(vdd)*i(vdd) - v(vddd)*i(vddd) - v(refp_src)*i(vrefp) - v(refn_src)*i(vrefn) + v(iref)*10e-6
let from_time = h10_value
let to_time   = h10_value + 10*half_value
meas tran power_w avg delivered from=$&from_time to=$&to_time
let power_mw = 1000*power_w

* ------------------------------------------------------------------------------
* Reference and comparator thresholds for the model
* ------------------------------------------------------------------------------
* Both are averaged over the same half periods at the pins of the DAC and
* the comparators.
let reference = v(vrefp) - v(vrefn)
let threshold = v(xdut.thp) - v(xdut.thn)
meas tran reference_v avg reference from=$&from_time to=$&to_time
meas tran threshold_v avg threshold from=$&from_time to=$&to_time

print code ideal_code code_error_lsb power_mw summing_step_mv residue_error_mv reference_v threshold_v

* run counts for the CI table
rusage time totiter
.endc
.end
