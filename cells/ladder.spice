* ==============================================================================
* ladder.spice : reference ladder for common mode and thresholds
* ==============================================================================
* Eight equal 6 kohm segments, so thp - thn is exactly a quarter of
* vrefp - vrefn.  Three segments in series stand for each 3R.

.subckt ladder vrefp vrefn vcm thp thn vss

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
XR1 vrefp  upper1 vss rppd w=0.5u l=11.5u  $ 6 kohm unit, 10 uA
XR2 upper1 upper2 vss rppd w=0.5u l=11.5u  $ unit
XR3 upper2 thp    vss rppd w=0.5u l=11.5u  $ unit
XR4 thp    vcm    vss rppd w=0.5u l=11.5u  $ unit
XR5 vcm    thn    vss rppd w=0.5u l=11.5u  $ unit
XR6 thn    lower2 vss rppd w=0.5u l=11.5u  $ unit
XR7 lower2 lower1 vss rppd w=0.5u l=11.5u  $ unit
XR8 lower1 vrefn  vss rppd w=0.5u l=11.5u  $ unit

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
XCP vrefp vss cap_cmim w=114.5u l=114.5u  $ 20 pF, DAC charge
XCN vrefn vss cap_cmim w=114.5u l=114.5u  $ 20 pF, DAC charge
XCM vcm   vss cap_cmim w=56.8u  l=56.8u   $ 5 pF, top-plate resets
XCH thp   vss cap_cmim w=24.9u  l=24.9u   $ 1 pF, comparator kickback
XCL thn   vss cap_cmim w=24.9u  l=24.9u   $ 1 pF, comparator kickback

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XW1 upper1 vss cparasitic c=2f
XW2 upper2 vss cparasitic c=2f
XW3 lower2 vss cparasitic c=2f
XW4 lower1 vss cparasitic c=2f
.ends ladder
