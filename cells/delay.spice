* ==============================================================================
* delay.spice : drawn delay, slow falling edge, short rising edge
* ==============================================================================
* A long-channel PMOS charges the slow node through a MIM capacitor and the
* restoring inverter's gate, so the output falls well after the input: the
* main phase that it times falls 2.75 ns after its clock at typ and 1.9 to
* 4.4 ns over the corners and temperature ends (make phases).  The NMOS
* discharges the same node quickly, so the rising edge is short.  Half the
* slow node's load is the MIM capacitor and half the long restoring gates:
* the MIM alone tracked the kit's delay cells too slow at ss and wcs, the
* gates alone too fast.

.subckt delay out in vdd vss

* ------------------------------------------------------------------------------
* Slow stage
* ------------------------------------------------------------------------------
XMP1 slow in vdd vdd sg13_lv_pmos w=0.3u l=2.1u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, sets the falling delay
XMN1 slow in vss vss sg13_lv_nmos w=0.5u l=0.55u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ sets the rising delay
XC1  slow vss cap_cmim w=1.5u l=1.5u                                                          $ 18 fF

* ------------------------------------------------------------------------------
* Restoring inverter
* ------------------------------------------------------------------------------
XMP2 out slow vdd vdd sg13_lv_pmos w=0.8u l=0.5u  ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ long gate, about 20 fF of load
XMN2 out slow vss vss sg13_lv_nmos w=3.5u l=0.5u  ng=1 as=1.19p  ad=1.19p  ps=7.68u pd=7.68u  $ with the PMOS
.ends delay
