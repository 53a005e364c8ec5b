* vfc_bias

.subckt vfc_bias vdd vss ibias bn bp

* reference diode
* 4u/2u unit carries 10 uA at 0.25 V overdrive, long L for mirror accuracy
XMN0 ibias bn vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gate filter
* 20 kOhm with about 0.5 pF of mirror gates keeps pin noise above 15 MHz off bn
XR0 ibias bn vss rppd w=1u l=75u b=0

* PMOS reference leg
* NMOS copy of the unit sinks 10 uA from the 16u/2u PMOS unit diode
XMN1 bp bn vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1 bp bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* wire loads, estimated
Cw_ibias ibias vss 10f
Cw_bn bn vss 20f
Cw_bp bp vss 20f

.ends vfc_bias
