* model: comparator noise at the thresholds
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_comp_n.spice
.include ../netlist/vfc_comp_p.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Xbias vdd 0 ibias bn bp vfc_bias

* thresholds through 1 kOhm
Vvh vh_src 0 2.0
Rvh vh_src vh 1k
Vvl vl_src 0 1.0
Rvl vl_src vl 1k

* each comparator with vc held at its threshold
Vvcn vcn 0 dc 2.0 ac 1
Vvcp vcp 0 dc 1.0 ac 1
Xcn vdd 0 vcn vh outn bn bp vfc_comp_n
Xcp vdd 0 vcp vl outp bn bp vfc_comp_p

* threshold stages of vfc_vwc as the loads
XMQN xn outn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLN1 ln bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMLN2 xn bp ln vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMQP xp outp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP1 lp bn 0 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLP2 xp bn lp 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_outn outn 0 5f
Cw_outp outp 0 5f

* rppd resistor of 20 kOhm into 1 pF, whose noise must total kT/C
Iref 0 rnode dc 0 ac 1
XRcheck rnode 0 0 rppd w=1u l=75u b=0
Ccheck rnode 0 1p

.control
set num_threads=1

* comparator for vh
noise v(outn) vvcn dec 20 1k 10G
setplot noise1
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
setplot noise2
let vn_uv = 1e6 * onoise_total / noise1.gain
echo "comp_n_gain = $&noise1.gain"
echo "comp_n_noise_uv = $&vn_uv"

* comparator for vl
noise v(outp) vvcp dec 20 1k 10G
setplot noise3
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
setplot noise4
let vn_uv = 1e6 * onoise_total / noise3.gain
echo "comp_p_gain = $&noise3.gain"
echo "comp_p_noise_uv = $&vn_uv"

* poly resistor noise against kT/C
noise v(rnode) iref dec 20 1k 10G
setplot noise6
let total_uv = 1e6 * onoise_total
echo "rppd_noise_uv = $&total_uv"
.endc

.end
