* vfc_comp_n

.subckt vfc_comp_n vdd vss inp inn out bn bp

* tail, two bias units for 20 uA
XMT1 tail bn vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMT2 tail bn vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair
* wide and short, so that 10 uA a side runs near weak inversion for the most gm
XM1 da inp tail vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM2 db inn tail vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* diode loads
* small, so that da and db settle within a nanosecond
XM3 da da vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 db db vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* pull-up, twice the inp side
XM5 out da vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* pull-down, twice the inn side
* The output balances at the gate voltage of XM7, and the threshold stage
* in vfc_vwc is a scaled copy of XM7. Resize both together.
XM6 dc db vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XM7 dc dc vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM8 out dc vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire loads, estimated
Cw_tail tail vss 5f
Cw_da da vss 5f
Cw_db db vss 10f
Cw_dc dc vss 5f

.ends vfc_comp_n
