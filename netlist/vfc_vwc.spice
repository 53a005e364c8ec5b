* vfc_vwc

.include vfc_comp_n.spice
.include vfc_comp_p.spice

.subckt vfc_vwc vdd vss vc vh vl rst_n up bn bp

* comparators
* vc goes to the inverting inputs, so that each restoring inverter below gives
* the polarity that the select and the output inverter need
Xcn vdd vss vh vc outn bn bp vfc_comp_n
Xcp vdd vss vl vc outp bn bp vfc_comp_p

* restoring inverters
* They square the slow comparator edge before the select. With the comparator
* output inside the select loop, ngspice stalled on 'timestep too small'.
XMNAP rn outn vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNAN rn outn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPAP rp outp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPAN rp outp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* select
* up high passes the vh path, up low the vl path
XMSN1 rn up sel vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP1 rn upb sel vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN2 rp upb sel vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP2 rp up sel vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverter
XMIP up sel vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN up sel vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* select complement
XMBP upb up vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBN upb up vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reset
* rst_n low pulls sel low, so up is high and C0 charges after release
XMRP rst rst_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN rst rst_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR sel rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* precharge
* 2u/0.45u holds vc within 20 mV of vl against Ic during reset
XMPC vc rst vl vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads, estimated
Cw_outn outn vss 5f
Cw_outp outp vss 5f
Cw_rn rn vss 5f
Cw_rp rp vss 5f
Cw_sel sel vss 5f
Cw_upb upb vss 5f
Cw_rst rst vss 10f

.ends vfc_vwc
