ron : switch resistance against signal level
* ==============================================================================
* ron.sp : transmission-gate resistance, slow process, 1.08 V, -20 C
* ==============================================================================
* Run by make ron outside sign-off.  The switch budget of 1 kohm applies
* from 0.35 to 0.85 V at this corner.

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include ../cells/tgate.spice
.temp -20

Vdd    vdd   0 1.08
Vlevel a     0 0.6
Vprobe b     a 10m
XSW    a b vdd vdd 0 tgate

.control
set num_threads=1
dc vlevel 0.3 0.9 0.01
let ron = 0.01/(-i(vprobe))
let level = v(a)
meas dc ron_max max ron from=0.35 to=0.85
print ron_max
wrdata ron.txt ron
.endc
.end
