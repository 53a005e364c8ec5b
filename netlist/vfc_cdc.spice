* vfc_cdc

.subckt vfc_cdc vdd vss isink up vc

* input diode, four PMOS units
* 4u/8u units put 8 uA at about 0.35 V overdrive; 128 um2 a side keeps the
* charge copy within 0.4% sigma of the input
XMP0A isink isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP0B isink isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP0C isink isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP0D isink isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* charge copy Ic, four units
XMP1A pa isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1B pa isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1C pa isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1D pa isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* copy into the discharge mirror, four units
XMP2A nd isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2B nd isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2C nd isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2D nd isink vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* discharge mirror Id, four NMOS units a side
* 2u/8u units: 64 um2 a side holds the NMOS share of Ic/Id to 0.8% sigma
XMN0A nd nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN0B nd nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN0C nd nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN0D nd nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1A na nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1B na nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1C na nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1D na nd vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* switch drive
* up_n must follow up within a nanosecond, so the inverter is sized for 30 fF
XMPI upn up vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNI upn up vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* charge steering
* 2u/0.45u switches, the PMOS one running as a cascode with about 0.5 V of drop.
* Each copy is dumped to its far rail while the other is in use, so no node is
* left on a diode that carries no current.
XMPS pa upn vc vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNX pa upn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* discharge steering
XMNS na upn vc vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPX na upn vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* half-size dummies on vc
* each takes back the channel charge that its switch drops on vc
XMPY vc up vc vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNY vc up vc vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* timing capacitor C0, four 2.5 pF units
* the bottom plate sits on vss so that its substrate capacitance is shorted
XC0A vc vss cap_cmim w=40.8u l=40.8u
XC0B vc vss cap_cmim w=40.8u l=40.8u
XC0C vc vss cap_cmim w=40.8u l=40.8u
XC0D vc vss cap_cmim w=40.8u l=40.8u

.ends vfc_cdc
