* ==============================================================================
* tgate.spice : transmission-gate switch with local gate inverter
* ==============================================================================
* Sized for at most 1 kohm from 0.35 to 0.85 V at ss, 1.08 V and -20 C,
* where both devices sit near threshold at mid-rail.  A channel of 0.3 um
* has a lower threshold than the minimum one (halo implant) and gave the
* smallest gate area that meets the budget (make ron).

.subckt tgate a b enable vdd vss

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
XMN  a enable b  vss sg13_lv_nmos w=14u  l=0.3u  ng=4  as=3.71p ad=2.66p ps=23.1u pd=15.5u  $ mid-rail Ron, low-threshold length
XMP  a disable b vdd sg13_lv_pmos w=28u  l=0.3u  ng=8  as=6.37p ad=5.32p ps=38.6u pd=31u    $ twice NMOS for mobility

* ------------------------------------------------------------------------------
* Gate inverter
* ------------------------------------------------------------------------------
XIN  disable enable vss vss sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 90 fF PMOS gate
XIP  disable enable vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ balanced edges

.ends tgate
