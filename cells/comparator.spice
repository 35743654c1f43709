* ==============================================================================
* comparator.spice : StrongARM comparator with threshold pair and SR latch
* ==============================================================================
* q = 1 when v(inp) - v(inn) > v(thp) - v(thn), qb is its complement.
* clk high evaluates; clk low precharges while the SR latch holds the decision.
* The threshold pair (thn beside inp, thp beside inn) matches the signal pair,
* so the trip point is thp - thn whatever the transconductance.
* Offset: A_VT = 5 mV um assumed for a matched sg13_lv_nmos pair. Each 1 um x 1 um
* pair then has 5 mV rms; the signal and threshold pairs add to 7.1 mV rms.
* The input devices draw their channel charge through the source when the strobe
* starts. The 1 kohm in each threshold gate matches the selector switch of the
* signal path, so that charge moves both pairs alike and leaves the trip point.

.subckt comparator inp inn thp thn clk q qb vdd vss

* ------------------------------------------------------------------------------
* Input and threshold pairs
* ------------------------------------------------------------------------------
XMINP    drain_p   inp       tail      vss  sg13_lv_nmos  w=1u    l=1u     ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ long channel, low offset
XMTHN    drain_p   thn_gate  tail      vss  sg13_lv_nmos  w=1u    l=1u     ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ matches signal pair
XMINN    drain_n   inn       tail      vss  sg13_lv_nmos  w=1u    l=1u     ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ long channel, low offset
XMTHP    drain_n   thp_gate  tail      vss  sg13_lv_nmos  w=1u    l=1u     ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ matches signal pair
XRTHN    thn       thn_gate  vss            rppd          w=0.5u  l=1.7u                                                            $ 1 kohm, as selector switch
XRTHP    thp       thp_gate  vss            rppd          w=0.5u  l=1.7u                                                            $ 1 kohm, as selector switch
XMTAIL   tail      clk       vss       vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=6.8e-13   ad=6.8e-13   ps=4.68e-6  pd=4.68e-6  $ clocked tail, low resistance

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------
* L = 0.25 um lowers the threshold below the halo-raised short-channel value,
* which speeds regeneration at 1.08 V.
XMLATNN  latch_n   latch_p   drain_p   vss  sg13_lv_nmos  w=1u    l=0.25u  ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ cross-coupled, lower threshold
XMLATNP  latch_p   latch_n   drain_n   vss  sg13_lv_nmos  w=1u    l=0.25u  ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ cross-coupled, lower threshold
XMLATPN  latch_n   latch_p   vdd       vdd  sg13_lv_pmos  w=1u    l=0.25u  ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ cross-coupled, lower threshold
XMLATPP  latch_p   latch_n   vdd       vdd  sg13_lv_pmos  w=1u    l=0.25u  ng=1  as=3.4e-13   ad=3.4e-13   ps=2.68e-6  pd=2.68e-6  $ cross-coupled, lower threshold

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
XMPREDP  drain_p   clk       vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=1.02e-13  ad=1.02e-13  ps=1.28e-6  pd=1.28e-6  $ small, light clk load
XMPREDN  drain_n   clk       vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=1.02e-13  ad=1.02e-13  ps=1.28e-6  pd=1.28e-6  $ small, light clk load
XMPRELN  latch_n   clk       vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=1.02e-13  ad=1.02e-13  ps=1.28e-6  pd=1.28e-6  $ small, light clk load
XMPRELP  latch_p   clk       vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=1.02e-13  ad=1.02e-13  ps=1.28e-6  pd=1.28e-6  $ small, light clk load

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* The inverters give both latch nodes the same load whatever the stored state;
* a gate of the SR latch on a latch node would make the trip point depend on
* the previous decision. They switch low, below the latch common-mode dip.
XMSETN   set       latch_n   vss       vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=1.7e-13   ad=1.7e-13   ps=1.68e-6  pd=1.68e-6  $ strong pull-down, low trip
XMSETP   set       latch_n   vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=1.02e-13  ad=1.02e-13  ps=1.28e-6  pd=1.28e-6  $ weak pull-up, low trip
XMRESETN reset     latch_p   vss       vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=1.7e-13   ad=1.7e-13   ps=1.68e-6  pd=1.68e-6  $ strong pull-down, low trip
XMRESETP reset     latch_p   vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=1.02e-13  ad=1.02e-13  ps=1.28e-6  pd=1.28e-6  $ weak pull-up, low trip
XNORQ    q         reset     qb        vdd  vss  sg13g2_nor2_1                                                                        $ q side, drives logic
XNORQB   qb        set       q         vdd  vss  sg13g2_nor2_1                                                                        $ qb side, drives logic

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XCWTAIL  tail      vss  cparasitic  c=2f
XCWDP    drain_p   vss  cparasitic  c=2f
XCWDN    drain_n   vss  cparasitic  c=2f
XCWLN    latch_n   vss  cparasitic  c=2f
XCWLP    latch_p   vss  cparasitic  c=2f
XCWSET   set       vss  cparasitic  c=2f
XCWRESET reset     vss  cparasitic  c=2f
XCWQ     q         vss  cparasitic  c=3f
XCWQB    qb        vss  cparasitic  c=3f

.ends comparator
