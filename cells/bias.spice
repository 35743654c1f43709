* ==============================================================================
* bias.spice : mirror tree and replica references for the amplifier
* ==============================================================================
* iref enters the reference diode, whose gate line vbn feeds the tail and
* the mirrors below.  vbn_sink drives a replica of the output sinks and is
* the preset and CMFB reference of their gate line.
*
* Each cascode gate line splits a span between two devices.  The input pair
* and NMOS cascode share the span from the tail up to the first-stage output,
* which the first-stage CMFB holds at vw_ref; the PMOS load and cascode share
* the span from vdd down to it.  The spans are flat in temperature and move
* with supply and process, while the saturation voltages of both devices in
* a span rise alike, about 50 mV from -20 to 105 C.  So each line puts its
* replica node on the tap of an rppd divider across a replica of its span,
* and a diode at the cascode's density joins the tap to the gate line: the
* split follows the span, and the sheet cancels in the ratio.  At 1.08 V and 105 C the NMOS
* span is only 25 to 35 mV above the two saturation voltages, and the tap
* holds the pair's and the cascode's margins within a few millivolts of each
* other there.  stack_top is a copy of vw_ref, so the divider currents, which
* nearly cancel there, leave vw_ref and the second stage's current alone.
* The NMOS span starts from a replica of the input pair's source, since the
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
XMS1  vbp_casc    vbn vss vss sg13_lv_nmos w=2u  l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half unit, PMOS cascode line
XMS2  load_tail   vbn vss vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit, at the tail's Vds
XMS3  vw_ref      vbn vss vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit

* ------------------------------------------------------------------------------
* PMOS cascode gate line
* ------------------------------------------------------------------------------
XRPT  vdd          pcasc_source vss          rppd                      w=0.5u l=40.6u                                           $ 21 kohm, 0.4 of the load span
XRPB  pcasc_source stack_top    vss          rppd                      w=0.5u l=62u                                             $ 32 kohm
XMPC  vbp_casc     vbp_casc     pcasc_source vdd          sg13_lv_pmos w=3u   l=0.3u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ one cascode finger, 5 uA

* ------------------------------------------------------------------------------
* Load reference and NMOS cascode gate line
* ------------------------------------------------------------------------------
XMPL  vbp_load     vbp_load     vdd          vdd          sg13_lv_pmos w=10u  l=1u    ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u  $ load at one third
XMLC  vbp_load     vcm          load_tail    vss          sg13_lv_nmos w=6.6u l=0.5u  ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u  $ input pair density
XMPM  vbn_casc     vbp_load     vdd          vdd          sg13_lv_pmos w=10u  l=1u    ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u  $ mirror, 10 uA
XMNC  vbn_casc     vbn_casc     ncasc_diode  vss          sg13_lv_nmos w=5u   l=1u    ng=1 as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  $ one cascode finger
XMS7  ncasc_diode  vbn          vss          vss          sg13_lv_nmos w=3u   l=1u    ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ three quarter unit, 2.5 uA on the tap
XRNT  stack_top    ncasc_diode  vss          rppd                      w=0.5u l=93.2u                                           $ 48 kohm
XRNC  ncasc_diode  replica_tail vss          rppd                      w=0.5u l=49.4u                                           $ 25.5 kohm, 0.35 of the pair span
XMRT  vdd          vcm          replica_tail vss          sg13_lv_nmos w=6.6u l=0.5u  ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u  $ input pair density
XMRS  replica_tail vbn          vss          vss          sg13_lv_nmos w=7u   l=1u    ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u  $ 17.5 uA: replica, tap and divider

* ------------------------------------------------------------------------------
* First-stage output level
* ------------------------------------------------------------------------------
XMST  stack_top    stack_top    vdd          vdd          sg13_lv_pmos w=10u  l=0.35u ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u  $ copy of XMRP, divider currents cancel
XMS5  stack_top    vbn          vss          vss          sg13_lv_nmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit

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
XW1   vbn           vss cparasitic c=20f
XW2   vbn_casc      vss cparasitic c=10f
XW3   vbp_casc      vss cparasitic c=10f
XW4   vbp_load      vss cparasitic c=10f
XW5   vw_ref        vss cparasitic c=10f
XW6   pcasc_source  vss cparasitic c=3f
XW7   ncasc_diode   vss cparasitic c=3f
XW8   replica_tail  vss cparasitic c=3f
XW9   vbn_sink      vss cparasitic c=10f
XW10  load_tail     vss cparasitic c=3f
XW11  sink_drain    vss cparasitic c=3f
XW12  follower_gate vss cparasitic c=3f
XW13  error_diode   vss cparasitic c=3f
XW14  error_tail    vss cparasitic c=3f
XW15  miller_mid    vss cparasitic c=3f
XW16  stack_top     vss cparasitic c=3f
.ends bias
