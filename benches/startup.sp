startup : converter start-up from a supply ramp
* ==============================================================================
* startup.sp : supply ramp with rst, converter left tracking
* ==============================================================================
* Every capacitor starts uncharged (uic) and the supplies and references
* ramp in 1 us.  rst is held for the first 2 us with the clocks running,
* and track stays high, so the amplifier sits in its reset tie.  The output
* common mode is read 5 us after the ramp.

.include $ROOT/cells/stage.spice
.include $ROOT/cells/chordcycle.spice

* KLU at the project's relative tolerance.  At 1e-3 the ramp stopped on
* a time step of 6e-21 s at a clock edge at two to four corners, which
* moved with each change of the phases block, and a 2.5 ns step ceiling or
* trtol=5 did not cure it.  1e-4 costs about twice the time and ran
* through at every corner.
.option method=gear reltol=1e-4 klu

* With the first stage doubled, the ramp stopped on a time step of 6e-21 s
* at vrefp at slow_cold and -20 C.  The 1 Tohm shunt of the converter
* benches lets it run, and gave 4.8 mV there.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd    vdd       0 pwl(0 0 1u {vdd})
Vddd   vddd      0 pwl(0 0 1u {vddd})
Vrefp  refp_src  0 pwl(0 0 1u 0.85)
Vrefn  refn_src  0 pwl(0 0 1u 0.35)
Rrefp  refp_src  vrefp 20
Rrefn  refn_src  vrefn 20
Iref   0         iref  pwl(0 0 1u 10u)
Rirf   iref      0     10meg

* ------------------------------------------------------------------------------
* Input at mid-scale
* ------------------------------------------------------------------------------
Vinp   inp_src   0 pwl(0 0 1u 0.6)
Vinn   inn_src   0 pwl(0 0 1u 0.6)
Rinp   inp_src   vinp 1k
Rinn   inn_src   vinn 1k

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------
* Clocks and rst follow the logic supply during the ramp.
Vclk1u clk1_unit 0 pulse(0 1 2n   0.5n 0.5n 95.5n 200n)
Vclk2u clk2_unit 0 pulse(0 1 102n 0.5n 0.5n 95.5n 200n)
Vrstu  rst_unit  0 pwl(0 1 2u 1 2.0005u 0)
Bclk1  clk1_src  0 v = v(vddd) * v(clk1_unit)
Bclk2  clk2_src  0 v = v(vddd) * v(clk2_unit)
Brst   rst_src   0 v = v(vddd) * v(rst_unit)
Btrack trk_src   0 v = v(vddd)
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
save v(xdut.outp) v(xdut.outn) v(xdut.vcm) v(refp_src) v(refn_src)

tran 5n 6u uic
let cm_error = (v(xdut.outp) + v(xdut.outn))/2 - (v(refp_src) + v(refn_src))/2

* The figure is read 0.5 ns before clk2 falls, at the end of the half
* period where the outputs have settled and the converter samples.  Read
* 2 ns after that edge, it moved 0.1 to 0.5 mV with solver settings, so
* that reading is printed beside it only.
meas tran cm_error_rst  find cm_error at=1.99u
meas tran cm_error_end  find cm_error at=5.9975u
meas tran cm_error_edge find cm_error at=6u
let cm_error_mv      = 1000*abs(cm_error_end)
let cm_error_rst_mv  = 1000*abs(cm_error_rst)
let cm_error_edge_mv = 1000*abs(cm_error_edge)
print cm_error_rst_mv cm_error_edge_mv cm_error_mv

* run counts for the CI table
rusage time totiter
.endc
.end
