* vfc_opamp

.subckt vfc_opamp vdd vss inp inn out bn bp

* bn is not used, because every current here is a copy of the PMOS unit on bp

* tail, one PMOS bias unit, 10 uA
XMP0 tail bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* input pair
* 80 um2 each for 0.71 mV sigma, W/L of 125 keeps 5 uA near weak inversion (gm/Id about 20)
XMP1 da inp tail vdd sg13_hv_pmos w=100u l=0.8u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XMP2 db inn tail vdd sg13_hv_pmos w=100u l=0.8u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* mirror load
* 101 um2 at 0.25 V overdrive, gm_load/gm_pair about 0.35
XMN1 db db vss vss sg13_hv_nmos w=14u l=7.2u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u
XMN2 da db vss vss sg13_hv_nmos w=14u l=7.2u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u

* second stage, 20 uA from two PMOS bias units
* driver sized to sit at the load's gate voltage, short L keeps its gate small
XMN3 out da vss vss sg13_hv_nmos w=14u l=1.5u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u
XMP3 out bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMP4 out bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* Miller compensation
* Rz of 11.4 kOhm puts a left-half-plane zero near 30 MHz. It recovers the phase lost
* to the mirror pole (load gates, about 10 MHz) and to the sense node at 1 uA.
XRZ da cz vss rppd w=1u l=44u b=0
XCC cz out cap_cmim w=25.8u l=25.8u

.ends vfc_opamp
