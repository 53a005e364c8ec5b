* vfc_trim

.subckt vfc_trim vdd vss vdd_core trim0 trim1 trim2 trim3 trim4 trim5 trim6 rst_n
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 rst_nh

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
* preset: hold pulls q low while vdd_core is absent, the state of a low pin; 1 um with hold at
* vdd sinks far more than the 37 uA that the cross-coupled PMOS can source, and it is off
* once hold falls, so the pull-downs then only meet its leakage
XMS0 q0 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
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
XMS1 q1 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPO1 tp1 qb1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO1 tp1 qb1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 2, sizes as bit 0
XMPA2 ib2 trim2 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA2 ib2 trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN12 qb2 trim2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN22 q2 ib2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP12 qb2 q2 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP22 q2 qb2 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2 q2 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPO2 tp2 qb2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO2 tp2 qb2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 3, sizes as bit 0
XMPA3 ib3 trim3 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA3 ib3 trim3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN13 qb3 trim3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN23 q3 ib3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP13 qb3 q3 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP23 q3 qb3 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS3 q3 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPO3 tp3 qb3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO3 tp3 qb3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 4, sizes as bit 0
XMPA4 ib4 trim4 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA4 ib4 trim4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN14 qb4 trim4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN24 q4 ib4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP14 qb4 q4 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP24 q4 qb4 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS4 q4 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPO4 tp4 qb4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO4 tp4 qb4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 5, sizes as bit 0
XMPA5 ib5 trim5 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA5 ib5 trim5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN15 qb5 trim5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN25 q5 ib5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP15 qb5 q5 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP25 q5 qb5 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS5 q5 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPO5 tp5 qb5 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO5 tp5 qb5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 6, output from q so that a low pin gives code 64; sizes as bit 0
XMPA6 ib6 trim6 vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA6 ib6 trim6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN16 qb6 trim6 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN26 q6 ib6 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP16 qb6 q6 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP26 q6 qb6 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS6 q6 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPO6 tp6 q6 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO6 tp6 q6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset, sizes as bit 0; rst_nh follows rst_n at vdd levels and reads low while vdd_core is absent
XMPA7 ib7 rst_n vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA7 ib7 rst_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN17 qb7 rst_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN27 q7 ib7 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP17 qb7 q7 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP27 q7 qb7 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS7 q7 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPO7 rst_nh qb7 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO7 rst_nh qb7 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vdd_core detector
* hold is high while vdd_core is absent, and presets every latch to code 64
* and reset. The load is four long PMOS in series, 0.25 uA at tt and 0.40 uA
* at sf_cold, so that it stays within 0.5 uA. The NMOS sinks at least 60
* times that from vdd_core = 1.08 V at sf_cold.
XMDN hold vdd_core vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP1 hold vss load1 vdd sg13_hv_pmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDP2 load1 vss load2 vdd sg13_hv_pmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDP3 load2 vss load3 vdd sg13_hv_pmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDP4 load3 vss vdd vdd sg13_hv_pmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends vfc_trim
