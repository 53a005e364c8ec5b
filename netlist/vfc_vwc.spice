* vfc_vwc

.include vfc_comp_n.spice
.include vfc_comp_p.spice

.subckt vfc_vwc vdd vss vc vh vl rst_n up bn bp

* comparators
Xcn vdd vss vc vh outn bn bp vfc_comp_n
Xcp vdd vss vc vl outp bn bp vfc_comp_p

* threshold stage of comp_n
* XMQN runs at the current density of XM7 in vfc_comp_n, so xn trips within
* 0.7 mV (input-referred) of the point where outn balances, at ss_cold and ff_hot.
* The load is two PMOS bias units in series for 5 uA.
XMQN xn outn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLN1 ln bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMLN2 xn bp ln vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* threshold stage of comp_p
* XMQP runs at about 70% of the current density of XM7 in vfc_comp_p, which
* moves the trip 1.4 to 2.4 mV early at the input (ss_cold to ff_hot). That only
* narrows the window, a gain change. The load is two NMOS bias units in series.
XMQP xp outp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP1 lp bn vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLP2 xp bn lp vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* select
* up high passes xn, up low passes xp
XMSN1 xn up sel vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP1 xn upb sel vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN2 xp upb sel vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP2 xp up sel vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* select complement
XMIP1 upb sel vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN1 upb sel vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverter
* sized for the steering switch, the buffer and the select, about 60 fF
XMIP2 up upb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMIN2 up upb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset
* rst pulls the output inverter input low, so up is high and comp_n is selected
XMRP rst rst_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN rst rst_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR upb rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* precharge
* carries the charge current to vl during reset with under 20 mV of drop
XMPC vc rst vl vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads, estimated
Cw_outn outn vss 5f
Cw_outp outp vss 5f
Cw_xn xn vss 5f
Cw_xp xp vss 5f
Cw_ln ln vss 2f
Cw_lp lp vss 2f
Cw_sel sel vss 5f
Cw_upb upb vss 5f
Cw_rst rst vss 10f

.ends vfc_vwc
