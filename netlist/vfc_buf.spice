* vfc_buf

.subckt vfc_buf vdd vss vdd_core up fout fout_core

* input inverter
* small, so that up sees under 10 fF
XMP1 upn up vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1 upn up vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fout driver
* a taper of three, each about four times the last, edges 5 pF in about 10 ns
XMP2 fmid upn vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN2 fmid upn vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP3 fdrv fmid vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 ad=2.72p as=5.44p pd=16.76u ps=33.36u
XMN3 fdrv fmid vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMP4 fout fdrv vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 ad=6.8p as=10.2p pd=44.72u ps=61.36u
XMN4 fout fdrv vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.4p as=6.8p pd=23.4u ps=47.36u

* core copy
* up again at vdd, then an hv inverter on vdd_core takes the full-swing gate
XMP5 upc upn vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN5 upc upn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level shift down
* the PMOS sees only vdd_core of gate drive, near threshold at ss and -40 C, so it is wide
XMP6 coren upc vdd_core vdd_core sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN6 coren upc vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* core output
XMP7 fout_core coren vdd_core vdd_core sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN7 fout_core coren vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads, estimated
Cw_up up vss 5f
Cw_upn upn vss 10f
Cw_fmid fmid vss 10f
Cw_fdrv fdrv vss 10f
Cw_upc upc vss 5f
Cw_coren coren vss 5f
Cw_fout fout vss 20f
Cw_fout_core fout_core vss 10f

.ends vfc_buf
