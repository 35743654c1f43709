* ==============================================================================
* bank.spice : capacitor bank with bottom-plate sampling and DAC
* ==============================================================================
* Cs and Cf per side.  The p-side top plate node (sum_p) meets the amplifier's
* inverting input at the level above, so Cf_p closes the loop from outp.
* Top plates open on the early phase, ahead of the bottom plates.

.subckt bank inp inn outp outn sum_p sum_n vrefp vrefn vcm
+ track topvcm sample feedback amplify dacp dacn dacz vddd vss

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* Each capacitor is four units of 218.75 fF, repeated so that every unit
* takes its own mismatch draw.  12.02 um a side gives 218.7 fF on the kit's
* 1.5 fF/um2 and 40 aF/um of edge.
XCSP1 top_p cs_p cap_cmim w=12.02u l=12.02u  $ Cs p, 0.875 pF, kT/C and matching
XCSP2 top_p cs_p cap_cmim w=12.02u l=12.02u
XCSP3 top_p cs_p cap_cmim w=12.02u l=12.02u
XCSP4 top_p cs_p cap_cmim w=12.02u l=12.02u
XCFP1 top_p cf_p cap_cmim w=12.02u l=12.02u  $ Cf p, equal to Cs, gain of two
XCFP2 top_p cf_p cap_cmim w=12.02u l=12.02u
XCFP3 top_p cf_p cap_cmim w=12.02u l=12.02u
XCFP4 top_p cf_p cap_cmim w=12.02u l=12.02u
XCSN1 top_n cs_n cap_cmim w=12.02u l=12.02u  $ Cs n
XCSN2 top_n cs_n cap_cmim w=12.02u l=12.02u
XCSN3 top_n cs_n cap_cmim w=12.02u l=12.02u
XCSN4 top_n cs_n cap_cmim w=12.02u l=12.02u
XCFN1 top_n cf_n cap_cmim w=12.02u l=12.02u  $ Cf n
XCFN2 top_n cf_n cap_cmim w=12.02u l=12.02u
XCFN3 top_n cf_n cap_cmim w=12.02u l=12.02u
XCFN4 top_n cf_n cap_cmim w=12.02u l=12.02u

* ------------------------------------------------------------------------------
* Top-plate switches
* ------------------------------------------------------------------------------
XT1 top_p vcm   topvcm  vddd vss tgate
XT2 top_n vcm   topvcm  vddd vss tgate
XT3 top_p sum_p amplify vddd vss tgate
XT4 top_n sum_n amplify vddd vss tgate

* ------------------------------------------------------------------------------
* Input and output switches
* ------------------------------------------------------------------------------
XB01 cs_p inp  track    vddd vss tgate
XB02 cf_p inp  track    vddd vss tgate
XB03 cs_n inn  track    vddd vss tgate
XB04 cf_n inn  track    vddd vss tgate
XB05 cs_p outp sample   vddd vss tgate
XB06 cs_n outn sample   vddd vss tgate
XB07 cf_p outp feedback vddd vss tgate
XB08 cf_n outn feedback vddd vss tgate

* ------------------------------------------------------------------------------
* DAC switches
* ------------------------------------------------------------------------------
XD1 cs_p vrefp dacp vddd vss tgate
XD2 cs_n vrefn dacp vddd vss tgate
XD3 cs_p vrefn dacn vddd vss tgate
XD4 cs_n vrefp dacn vddd vss tgate
XD5 cs_p vcm   dacz vddd vss tgate
XD6 cs_n vcm   dacz vddd vss tgate

.ends bank
