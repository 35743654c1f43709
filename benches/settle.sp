settle : full-scale residue step of the converter
* ==============================================================================
* settle.sp : residue settling after a full-scale step
* ==============================================================================
* The whole converter runs from its own phases block.  The input of
* +0.485 V gives d = +1 and a first residue of +0.47 V, the largest step
* that the amplifier makes, from its reset state at the end of h10.  The
* clocks stretch h11 by 400 ns, so the residue settles fully before bank B
* takes it, and then run on as usual.  The error is read against the end of
* that hold at two instants of h11: 60 ns after bank A closes the loop, and
* the instant at which bank B's top plates would open in a normal half
* period, taken from the clk2 edge of h13 to the opening that follows it.

.include $ROOT/cells/stage.spice
.include $ROOT/cells/chordcycle.spice

* A 1 Tohm shunt on every node, the models' internal nodes too, lets the
* operating point converge at -20 C, where the nodes between series
* switches that are all off are otherwise singular.
.option rshunt=1e12

* At the project's relative tolerance of 1e-4 the whole converter's
* transient operating point failed at fast_hot and -20 C, as it does in
* convert.  1e-3 with KLU converges, and moved convert's residue error by
* 0.02 mV against 1e-4 (design review, section 5).
.option method=gear reltol=1e-3 klu

* With XSPICE devices present ngspice lowers trtol to 1 unless xtrtol is
* set, so the control section sets xtrtol to the same 5 as convert.
.option trtol=5

.param vin_cm     = 0.6
.param vin_step   = 0.485
.param h11        = 1100n
.param stretch    = 400n
.param stop       = 1.82u
.csparam h11_value     = {h11}
.csparam stretch_value = {stretch}
.csparam stop_value    = {stop}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vddd   vddd      0 {vddd}
Vrefp  refp_src  0 0.85
Vrefn  refn_src  0 0.35
Rrefp  refp_src  vrefp 20
Rrefn  refn_src  vrefn 20

* Each reference pin's bond pad and ESD load.  Without it the pin's 20 ohm
* and a few fF of the bank's wiring made a time constant under a
* picosecond, and the transient stopped on its time step there as the DAC
* switches opened.
Cpadp  vrefp     0 1p
Cpadn  vrefn     0 1p

Iref   0         iref  10u
Rirf   iref      0     10meg

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
Vinp   inp_src   0 {vin_cm + vin_step/2}
Vinn   inn_src   0 {vin_cm - vin_step/2}
Rinp   inp_src   vinp 1k
Rinn   inn_src   vinn 1k

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------
* clk2 stays high from the start of h11 to the end of the stretch, and the
* two clk1 pulses inside it are gated off.  Both gates switch while the
* clock that they act on is already in the state they hold.
Vclk1u clk1_unit 0 pulse(0 1 2n   0.5n 0.5n 95.5n 200n)
Vclk2u clk2_unit 0 pulse(0 1 102n 0.5n 0.5n 95.5n 200n)
Vgate  clk1_gate 0 pwl(0 1 {h11+99n} 1 {h11+99.5n} 0 {h11+stretch+1n} 0 {h11+stretch+1.5n} 1)
Vhold  clk2_hold 0 pwl(0 0 {h11+95n} 0 {h11+95.5n} 1 {h11+stretch+5n} 1 {h11+stretch+5.5n} 0)
Bclk1  clk1_src  0 v = {vddd}*v(clk1_unit)*v(clk1_gate)
Bclk2  clk2_src  0 v = {vddd}*max(v(clk2_unit), v(clk2_hold))
Vrst   rst_src   0 pwl(0 {vddd} 250n {vddd} 250.5n 0)
Vtrack trk_src   0 pwl(0 {vddd} {h11-150n} {vddd} {h11-149.5n} 0)
Rclk1  clk1_src  clk1  100
Rclk2  clk2_src  clk2  100
Rrst   rst_src   rst   100
Rtrack trk_src   track 100

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
XDUT vinp vinn vrefp vrefn iref clk1 clk2 track rst hi lo vdd vddd 0 chordcycle

.control
set num_threads=1
set xtrtol=5
save v(xdut.outp) v(xdut.outn) v(clk2) v(xdut.a_amplify) v(xdut.b_topvcm) v(vddd)
* A 2 ns step ceiling in place of 0.5 ns moved the errors by 0.002 mV at
* slow_cold and -20 C and saves about a quarter of the run.
tran 2n $&stop_value

let stop_time = time[length(time) - 1]
if stop_time lt stop_value - 1e-12
  echo settle: the transient stopped at $&stop_time s, so no figure is printed
  quit
end

* ------------------------------------------------------------------------------
* Instants
* ------------------------------------------------------------------------------
* Each instant starts at -1, so a measure that finds no edge is caught.
let switch_level = 0.5*v(vddd)[0]
let from_h11 = h11_value - 10e-9
let from_h13 = h11_value + stretch_value + 190e-9
let clock_h11 = -1
let clock_h13 = -1
let open_h13  = -1
let loop_h11  = -1
let end_h11   = -1
meas tran clock_h11 when v(clk2)=$&switch_level rise=1 td=$&from_h11
meas tran clock_h13 when v(clk2)=$&switch_level rise=1 td=$&from_h13
meas tran open_h13  when v(xdut.b_topvcm)=$&switch_level fall=1 td=$&clock_h13
meas tran loop_h11  when v(xdut.a_amplify)=$&switch_level rise=1 td=$&from_h11
meas tran end_h11   when v(clk2)=$&switch_level fall=1 td=$&clock_h11
if clock_h11 lt from_h11 or clock_h13 lt from_h13 or open_h13 lt clock_h13 or loop_h11 lt from_h11 or end_h11 lt clock_h11
  echo settle: a clock or switch edge is missing, so no figure is printed
  quit
end
let sample_delay = open_h13 - clock_h13
let at_sample    = clock_h11 + sample_delay
let at_60ns      = loop_h11 + 60e-9
let at_reset     = loop_h11 - 5e-9
let at_final     = end_h11 - 5e-9

* ------------------------------------------------------------------------------
* Errors against the end of the hold
* ------------------------------------------------------------------------------
let residue = v(xdut.outp) - v(xdut.outn)
meas tran residue_reset  find residue at=$&at_reset
meas tran residue_60ns   find residue at=$&at_60ns
meas tran residue_sample find residue at=$&at_sample
meas tran residue_final  find residue at=$&at_final
if abs(residue_final - 0.47) gt 0.05
  echo settle: the held residue is not the +0.47 V of d = +1, so no figure is printed
  quit
end
let error_60ns_mv   = 1000*abs(residue_60ns - residue_final)
let sample_error_mv = 1000*abs(residue_sample - residue_final)
let error_mv = error_60ns_mv
if sample_error_mv gt error_mv
  let error_mv = sample_error_mv
end
let sample_delay_ns = 1e9*(at_sample - loop_h11)
print residue_reset residue_final sample_delay_ns error_60ns_mv sample_error_mv error_mv

* run counts for the CI table
rusage time totiter
.endc
.end
