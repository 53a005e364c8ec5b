* vfc_cdc

.include vfc_cdc_array.spice

.subckt vfc_cdc vdd vss isink up vc tp0 tp1 tp2 tp3 tp4 tp5 tp6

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

* timing capacitor: fixed part Cf and seven binary-weighted trim units
Xarray vc vss b0 b1 b2 b3 b4 b5 b6 vfc_cdc_array

* trim complements, one small inverter a bit
* static, so minimum size
XMPI0 tb0 tp0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI0 tb0 tp0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI1 tb1 tp1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI1 tb1 tp1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI2 tb2 tp2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI2 tb2 tp2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI3 tb3 tp3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI3 tb3 tp3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI4 tb4 tp4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI4 tb4 tp4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI5 tb5 tp5 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI5 tb5 tp5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI6 tb6 tp6 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI6 tb6 tp6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* trim on switches, bottom plate to vss
* Width follows the bit, so Ron·C is the same for every unit. 32 um gives
* about 40 ohm at ss_cold, so the MSB's 2.2 uA share of 8 uA drops under 0.1 mV.
XMNO0 b0 tp0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO1 b1 tp1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO2 b2 tp2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNO3 b3 tp3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNO4 b4 tp4 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMNO5 b5 tp5 vss vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMNO6 b6 tp6 vss vss sg13_hv_nmos w=32u l=0.45u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* trim off ties, bottom plate to vc
* An off unit is shorted, never left floating: a floating plate leaks to vss
* at 125 C and then forward-biases the switch junction as vc ramps down.
* The gate swing passes 1 to 2 V through one side or the other. Minimum width,
* because each off bit adds the ties' channel and junctions to vc, and the five
* extra off bits of code 64 against code 63 would widen the major carry.
XMNT0 b0 tb0 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT0 b0 tp0 vc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNT1 b1 tb1 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT1 b1 tp1 vc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNT2 b2 tb2 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT2 b2 tp2 vc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNT3 b3 tb3 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT3 b3 tp3 vc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNT4 b4 tb4 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT4 b4 tp4 vc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNT5 b5 tb5 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT5 b5 tp5 vc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNT6 b6 tb6 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT6 b6 tp6 vc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends vfc_cdc
