* vfc_comp_p

.subckt vfc_comp_p vdd vss inp inn out bn bp

* tail, two bias units for 20 uA
XMT1 tail bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMT2 tail bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* input pair
XM1 da inp tail vdd sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM2 db inn tail vdd sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* diode loads
XM3 da da vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 db db vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pull-down, twice the inp side
XM5 out da vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* pull-up path, twice the inn side
XM6 dc db vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM7 dc dc vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM8 out dc vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* wire loads, estimated
Cw_tail tail vss 5f
Cw_da da vss 5f
Cw_db db vss 10f
Cw_dc dc vss 5f

.ends vfc_comp_p
