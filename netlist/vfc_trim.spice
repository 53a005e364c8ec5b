* vfc_trim

.subckt vfc_trim vdd vss vdd_core trim0 trim1 trim2 trim3 trim4 trim5 trim6 tp0 tp1 tp2 tp3 tp4 tp5 tp6

* bit 0
* input inverter on vdd_core, PMOS twice the NMOS because the hv PMOS is the weaker at 1.08 V
XMPA0 ib0 trim0 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ib drives one gate, so minimum size
XMNA0 ib0 trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pull-downs with only vdd_core on the gate: 4u/0.45u sinks 145 uA at half vdd at sf_cold,
* 3.9 times the most that the PMOS sources
XMN10 qb0 trim0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN20 q0 ib0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cross-coupled PMOS long and narrow, 37 uA at most at sf_cold, so that the pull-down wins
XMP10 qb0 q0 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP20 q0 qb0 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output inverter: the code is static, so 1u is enough for up to 70 fF of switch gates
XMPO0 tp0 qb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO0 tp0 qb0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 1, sizes as bit 0
XMPA1 ib1 trim1 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA1 ib1 trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN11 qb1 trim1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN21 q1 ib1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP11 qb1 q1 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP21 q1 qb1 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPO1 tp1 qb1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO1 tp1 qb1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 2, sizes as bit 0
XMPA2 ib2 trim2 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA2 ib2 trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN12 qb2 trim2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN22 q2 ib2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP12 qb2 q2 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP22 q2 qb2 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPO2 tp2 qb2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO2 tp2 qb2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 3, sizes as bit 0
XMPA3 ib3 trim3 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA3 ib3 trim3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN13 qb3 trim3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN23 q3 ib3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP13 qb3 q3 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP23 q3 qb3 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPO3 tp3 qb3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO3 tp3 qb3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 4, sizes as bit 0
XMPA4 ib4 trim4 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA4 ib4 trim4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN14 qb4 trim4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN24 q4 ib4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP14 qb4 q4 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP24 q4 qb4 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPO4 tp4 qb4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO4 tp4 qb4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 5, sizes as bit 0
XMPA5 ib5 trim5 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA5 ib5 trim5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN15 qb5 trim5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN25 q5 ib5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP15 qb5 q5 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP25 q5 qb5 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPO5 tp5 qb5 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO5 tp5 qb5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 6, output from q so that a low pin gives code 64; sizes as bit 0
XMPA6 ib6 trim6 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA6 ib6 trim6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN16 qb6 trim6 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN26 q6 ib6 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP16 qb6 q6 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP26 q6 qb6 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPO6 tp6 q6 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO6 tp6 q6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends vfc_trim
