* vfc_comp_p

.subckt vfc_comp_p vdd vss inp inn out bn bp

* tail, two bias units for 20 uA
XMT1 tail bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMT2 tail bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* input pair
* wide and short for gm at 10 uA a side; the n-well sits at vdd
XM1 da inp tail vdd sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM2 db inn tail vdd sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* diode loads
XM3 da da vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 db db vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pull-down, 1.5 times the inp side
* The short NMOS copies run about 30% over their width ratio with their
* drains near 2.3 V, so 1.5 by width gives close to 2 and holds the
* comparator near 60 uA.
XM5 out da vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* pull-up, the same from the inn side
* The output balances at the gate voltage of XM7, and the threshold stage
* in vfc_vwc is a scaled copy of XM7. Resize both together.
XM6 dc db vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM7 dc dc vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM8 out dc vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* wire loads, estimated
Cw_tail tail vss 5f
Cw_da da vss 5f
Cw_db db vss 10f
Cw_dc dc vss 5f

.ends vfc_comp_p
