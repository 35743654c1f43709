* ==============================================================================
* bias.spice : mirror tree and replica references for the amplifier
* ==============================================================================
* iref enters the reference diode, whose gate line vbn feeds the tail and
* the mirrors below.  vbn_sink is a diode of the output sinks' own length,
* the preset and CMFB reference of their gate line.  Each cascode gate line is a
* diode at its cascode's current density plus 10 uA across an rppd resistor,
* so the device under the cascode keeps one IR drop of Vds at every corner.
* The NMOS line starts from a replica of the input pair's source, since the
* pair's Vgs falls by 0.1 V from cold to hot.
*
* A switched-capacitor CMFB carries any difference between its bias line
* and the gate voltage that the stage needs into the common mode one to
* one.  So the load reference is drawn by a tail unit held at the tail's
* own Vds under a pair replica, and the sink diode is fed by a replica of
* the output PMOS through a follower that holds its drain near the output
* common mode, so that both CMFB biases see the stage's own currents.
* The follower's Vgs still varies over the corners, and the sink replica is
* made 2.5 % narrow, which centres the output common mode between slow_cold
* at -20 C and fast_hot at 105 C.

.subckt bias vbn vbn_sink vbn_casc vbp_casc vbp_load vw_ref vcm vdd vss

* ------------------------------------------------------------------------------
* Reference diode and NMOS mirrors, 10 uA each
* ------------------------------------------------------------------------------
XMREF vbn         vbn vss vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit of tail and sinks
XMS1  vbp_casc    vbn vss vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit
XMS2  load_tail   vbn vss vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit, at the tail's Vds
XMS3  vw_ref      vbn vss vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit

* ------------------------------------------------------------------------------
* PMOS cascode gate line
* ------------------------------------------------------------------------------
XMPC  pcasc_diode pcasc_diode vdd vdd sg13_lv_pmos w=6u  l=0.3u  ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u  $ cascode current density
XRPC  pcasc_diode vbp_casc    vss     rppd         w=0.5u l=49u                                             $ 25 kohm, load Vds

* ------------------------------------------------------------------------------
* Load reference and NMOS cascode gate line
* ------------------------------------------------------------------------------
XMPL  vbp_load    vbp_load vdd vdd sg13_lv_pmos w=10u l=1u    ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u  $ load at one third
XMLC  vbp_load    vcm      load_tail vss sg13_lv_nmos w=6.6u l=0.5u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u  $ input pair density
XMPM  vbn_casc    vbp_load vdd vdd sg13_lv_pmos w=10u l=1u    ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u  $ mirror, 10 uA
XRNC  ncasc_diode replica_tail vss rppd       w=0.5u l=27.3u                                           $ 14 kohm, pair Vds
XMNC  vbn_casc    vbn_casc ncasc_diode vss sg13_lv_nmos w=5u l=1u   ng=1 as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  $ one cascode finger
XMRT  vdd         vcm      replica_tail vss sg13_lv_nmos w=6.6u l=0.5u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u  $ input pair density
XMRS  replica_tail vbn     vss vss sg13_lv_nmos w=8u   l=1u    ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  $ two units, 20 uA

* ------------------------------------------------------------------------------
* Output sink reference
* ------------------------------------------------------------------------------
XMPS  sink_drain  vw_ref     vdd        vdd sg13_lv_pmos w=9u l=0.25u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u  $ second-stage replica current
XMSK  sink_drain  vbn_sink   vss        vss sg13_lv_nmos w=7.8u l=2u  ng=2 as=2.65p ad=1.48p ps=17.0u pd=8.56u  $ sink over ten, 2.5 % narrow
XMSF  vdd         sink_drain vbn_sink   vss sg13_lv_nmos w=80u l=4u   ng=8 as=16.4p ad=15.2p ps=96.2u pd=87.6u  $ long, low Vgs, drain near 0.6 V
XMS4  vbn_sink    vbn        vss        vss sg13_lv_nmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit, follower bias

* ------------------------------------------------------------------------------
* Second-stage replica
* ------------------------------------------------------------------------------
XMRP  vw_ref      vw_ref   vdd vdd sg13_lv_pmos w=9u  l=0.25u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u  $ output PMOS over ten

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XW1   vbn         vss cparasitic c=20f
XW2   vbn_casc    vss cparasitic c=10f
XW3   vbp_casc    vss cparasitic c=10f
XW4   vbp_load    vss cparasitic c=10f
XW5   vw_ref      vss cparasitic c=10f
XW6   pcasc_diode vss cparasitic c=3f
XW7   ncasc_diode vss cparasitic c=3f
XW8   replica_tail vss cparasitic c=3f
XW9   vbn_sink    vss cparasitic c=10f
XW10  load_tail   vss cparasitic c=3f
XW11  sink_drain  vss cparasitic c=3f
.ends bias
