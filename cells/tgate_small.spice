* ==============================================================================
* tgate_small.spice : transmission gate of about 4 kohm, small load
* ==============================================================================
* A quarter of tgate, for switches beside the summing nodes that only act
* outside the amplify phase (reset tie, hold, equalizer).  Each adds a
* quarter of tgate's junction and overlap capacitance to its node, which
* raises the feedback factor.

.subckt tgate_small a b enable vdd vss

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
XMN  a enable b  vss sg13_lv_nmos w=3.5u l=0.3u  ng=1  as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ a quarter of tgate
XMP  a disable b vdd sg13_lv_pmos w=7u   l=0.3u  ng=2  as=1.59p ad=1.33p ps=10.4u pd=7.76u  $ twice NMOS for mobility

* ------------------------------------------------------------------------------
* Gate inverter
* ------------------------------------------------------------------------------
XIN  disable enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 25 fF PMOS gate
XIP  disable enable vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ balanced edges

XWD  disable vss cparasitic c=2f
.ends tgate_small
