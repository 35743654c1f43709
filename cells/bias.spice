* ==============================================================================
* bias.spice : mirror tree and replica references for the amplifier
* ==============================================================================
* iref enters the reference diode, whose gate line vbn feeds the tail and
* the mirrors below.  vbn_sink drives a replica of the output sinks and is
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
* the output PMOS.  A small amplifier holds that replica's drain at vcm
* through a follower, so both CMFB biases see the stage's own currents at
* every corner.  The sink replica is made 3.5 % wide, which centres the
* output common mode of the extracted amplifier over the corners.  Its
* switched-capacitor loops take up charge from the layout's clock coupling
* and settled 4 to 17 mV low with a replica 5 % narrow, the width that
* centred the schematic.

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
XMPS  sink_drain    vw_ref        vdd          vdd sg13_lv_pmos w=10u l=0.35u ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  $ output PMOS over ten
XMSK  sink_drain    vbn_sink      vss          vss sg13_lv_nmos w=8.28u l=2u  ng=2 as=2.82p ad=1.57p ps=17.92u pd=9.04u   $ sink over ten, 3.5 % wide
XMSF  vdd           follower_gate vbn_sink     vss sg13_lv_nmos w=80u l=4u    ng=8 as=16.4p ad=15.2p ps=96.2u  pd=87.6u   $ long, low Vgs
XMS4  vbn_sink      vbn           vss          vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ unit, follower bias

* ------------------------------------------------------------------------------
* Replica drain amplifier
* ------------------------------------------------------------------------------
XMET  error_tail    vbn           vss          vss sg13_lv_nmos w=1u  l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ quarter unit, slow loop
XMEP  error_diode   sink_drain    error_tail   vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ replica drain side
XMEN  follower_gate vcm           error_tail   vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ matched
XMEL  error_diode   error_diode   vdd          vdd sg13_lv_pmos w=2u  l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ mirror load
XMEM  follower_gate error_diode   vdd          vdd sg13_lv_pmos w=2u  l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ matched
XRZ   follower_gate miller_mid    vss          rppd         w=0.5u l=19.6u                                           $ 10 kohm, near 1/gm of the sink
XCM   miller_mid    sink_drain    cap_cmim     w=25.8u l=25.8u                                                         $ 1 pF, loop crossover near 7 MHz

* ------------------------------------------------------------------------------
* Second-stage replica
* ------------------------------------------------------------------------------
XMRP  vw_ref      vw_ref   vdd vdd sg13_lv_pmos w=10u l=0.35u ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u $ output PMOS over ten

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
XW12  follower_gate vss cparasitic c=3f
XW13  error_diode vss cparasitic c=3f
XW14  error_tail  vss cparasitic c=3f
XW15  miller_mid  vss cparasitic c=3f
.ends bias
