comparator_trip : trip points of both comparators
* ==============================================================================
* comparator_trip.sp : comparator trip points against +-125 mV
* ==============================================================================
* Both comparators sit behind the stage's selector and take their thresholds
* from the ladder.  Each trip point is found by bisection, one strobe a
* transient, so every trial starts from the same operating point and no
* decision leaves charge behind for the next one.

.option noinit
.param vin_cm = 0.6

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
* Input, set by the search
* ------------------------------------------------------------------------------
Vinp   inp_src   0 dc {vin_cm}
Vinn   inn_src   0 dc {vin_cm}
Rinp   inp_src   inp 1k
Rinn   inn_src   inn 1k

* ------------------------------------------------------------------------------
* Controls, 0.5 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* The strobe is 3 ns wide, as the phases block makes it.
Vsel   sel_src   0 {vddd}
Vstb   stb_src   0 pwl(0 0 5n 0 5.5n {vddd} 8.5n {vddd} 9n 0)
Rsel   sel_src   select 100
Rstb   stb_src   strobe 100

* ------------------------------------------------------------------------------
* Selector and comparators, as in the stage
* ------------------------------------------------------------------------------
* The amplifier outputs rest on vcm, as in its reset tie.
XS1 inp  compare_p select   vddd 0 tgate
XS2 inn  compare_n select   vddd 0 tgate
XS3 vcm  compare_p select_b vddd 0 tgate
XS4 vcm  compare_n select_b vddd 0 tgate
XSIN select_b select 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as in the stage
XSIP select_b select vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as in the stage

XCH compare_p compare_n thp thn strobe hi hi_b vdd 0 comparator
XCL compare_p compare_n thn thp strobe lo lo_b vdd 0 comparator

XW5 compare_p 0 cparasitic c=10f
XW6 compare_n 0 cparasitic c=10f
XW7 select_b  0 cparasitic c=5f

.control
set num_threads=1
save v(hi) v(lo) v(vddd)

* ------------------------------------------------------------------------------
* Bisection of each trip point
* ------------------------------------------------------------------------------
* The window spans 100 mV each side of the nominal threshold, most of
* the stage's redundancy.  Its ends are tried first, and a comparator that
* gives the same decision at both ends stops the run with no figure.
* Ten halvings leave 0.2 mV.
foreach polarity 1 -1
  let nominal = 0.125*($polarity)
  set nominal_v = $&nominal
  let low  = nominal - 0.1
  let high = nominal + 0.1
  set low_v  = $&low
  set high_v = $&high

  foreach end 0 1
    let vin = ($low_v) + $end*(($high_v) - ($low_v))
    let vinp_level = 0.6 + vin/2
    let vinn_level = 0.6 - vin/2
    alter vinp dc = vinp_level
    alter vinn dc = vinn_level
    tran 0.1n 16n
    if $polarity > 0
      let decision = v(hi)[length(time) - 1] gt 0.5*v(vddd)[0]
    else
      let decision = v(lo)[length(time) - 1] gt 0.5*v(vddd)[0]
    end
    if $end eq 0
      set low_decision = $&decision
    else
      set high_decision = $&decision
    end
    destroy $curplot
  end
  if $low_decision eq $high_decision
    echo "comparator at $nominal_v V gives $low_decision at both ends of its window"
    quit 1
  end

  let step = 0
  while step < 10
    set step_v = $&step
    let vin = (($low_v) + ($high_v))/2
    set middle_v = $&vin
    let vinp_level = 0.6 + vin/2
    let vinn_level = 0.6 - vin/2
    alter vinp dc = vinp_level
    alter vinn dc = vinn_level
    tran 0.1n 16n
    if $polarity > 0
      let decision = v(hi)[length(time) - 1] gt 0.5*v(vddd)[0]
    else
      let decision = v(lo)[length(time) - 1] gt 0.5*v(vddd)[0]
    end
    set decision_v = $&decision
    destroy $curplot
    if $decision_v eq $high_decision
      set high_v = $middle_v
    else
      set low_v = $middle_v
    end
    let step = $step_v + 1
  end

  let trip_mv  = 1000*(($low_v) + ($high_v))/2
  let error_mv = trip_mv - 1000*($nominal_v)
  if $polarity > 0
    set trip_hi_mv = $&trip_mv
    set trip_hi_error_mv = $&error_mv
  else
    set trip_lo_mv = $&trip_mv
    set trip_lo_error_mv = $&error_mv
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "trip_hi_mv = $trip_hi_mv"
echo "trip_lo_mv = $trip_lo_mv"
echo "trip_hi_error_mv = $trip_hi_error_mv"
echo "trip_lo_error_mv = $trip_lo_error_mv"

* run counts for the CI table
rusage time totiter
.endc
.end
