* comp_delay

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_comp_n.spice
.include ../netlist/vfc_comp_p.spice

* supplies, one meter per comparator
Vdd vdd 0 {vdd}
Vmn vdd vdd_n 0
Vmp vdd vdd_p 0

* bias current
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Xbias vdd 0 ibias bn bp vfc_bias

* thresholds through 1 kOhm
Vvh vh_src 0 2.0
Rvh vh_src vh 1k
Vvl vl_src 0 1.0
Rvl vl_src vl 1k

* inputs through 1 kOhm: at rest 300 mV from the threshold until 0.6 us,
* then a ramp of 0.8 mV/ns that crosses it at 1.125 us
Vrn rn_src 0 PWL(0 1.7 0.6u 1.7 0.61u 1.9 1u 1.9 1.25u 2.1)
Rrn rn_src inp_n 1k
Vrp rp_src 0 PWL(0 1.3 0.6u 1.3 0.61u 1.1 1u 1.1 1.25u 0.9)
Rrp rp_src inp_p 1k

* comparators
Xcn vdd_n 0 inp_n vh outn bn bp vfc_comp_n
Xcp vdd_p 0 inp_p vl outp bn bp vfc_comp_p

* next stages
* Stand-ins for the threshold stages of vfc_vwc (same devices), each loaded
* with 10 fF for the select and inverter.
XMQN xn outn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLN1 ln bp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMLN2 xn bp ln vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Cxn xn 0 10f
XMQP xp outp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP1 lp bn 0 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLP2 xp bn lp 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cxp xp 0 10f

.options method=gear reltol=1e-4 trtol=3

.control
set num_threads=1
save vdd inp_n inp_p xn xp vmn#branch vmp#branch

* run both ramps
tran 0.1n 2u 0 1n
let failures = 0
let half = v(vdd)[0]/2

* measure the delay from the input crossing to mid-supply at the stage output
let tin = -1
let tout = -1
meas tran tin when v(inp_n)=2.0 rise=1
meas tran tout when v(xn)=$&half fall=1
if tin > 0 & tout > tin
  let td = 1e9*(tout - tin)
  echo "td_comp_n_ns = $&td"
else
  echo "error: comp_n edge not found"
  let failures = failures + 1
end
let tin = -1
let tout = -1
meas tran tin when v(inp_p)=1.0 fall=1
meas tran tout when v(xp)=$&half rise=1
if tin > 0 & tout > tin
  let td = 1e9*(tout - tin)
  echo "td_comp_p_ns = $&td"
else
  echo "error: comp_p edge not found"
  let failures = failures + 1
end

* average the supply currents at rest and tripped
foreach name in_rest in_trip ip_rest ip_trip
  let $name = -1
end
meas tran in_rest avg vmn#branch from=0.3u to=0.6u
meas tran in_trip avg vmn#branch from=1.6u to=2u
meas tran ip_rest avg vmp#branch from=0.3u to=0.6u
meas tran ip_trip avg vmp#branch from=1.6u to=2u
if in_rest > 0 & in_trip > 0 & ip_rest > 0 & ip_trip > 0
  let a = 1e6*in_rest
  let b = 1e6*in_trip
  let c = 1e6*ip_rest
  let d = 1e6*ip_trip
  echo "idd_comp_n_ua = $&a"
  echo "idd_comp_n_tripped_ua = $&b"
  echo "idd_comp_p_ua = $&c"
  echo "idd_comp_p_tripped_ua = $&d"
else
  echo "error: supply current not found"
  let failures = failures + 1
end

echo "failures = $&failures"
if failures > 0
  quit 1
end
.endc

.end
