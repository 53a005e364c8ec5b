* model: half periods of the charge cell and window comparator
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_cdc.spice
.include ../netlist/vfc_vwc.spice
.include ../netlist/vfc_buf.spice

.param iset=1u

* forced currents first_point to last_point of the five
.param first_point=1
.param last_point=5
.csparam first = {first_point}
.csparam last = {last_point}

* run length over the nominal, which the model bench raises for slow ramps
.param run_spare=1.3
.csparam spare = {run_spare}

* supplies
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}

* thresholds through 1 kOhm
Vvh vh_src 0 2.0
Rvh vh_src vh 1k
Vvl vl_src 0 1.0
Rvl vl_src vl 1k

* bias current
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg

* forced input current
* The 1 kOhm and 50 fF stand in for the drain of the V-to-I output device.
Isink nsink 0 {iset}
Rsink isink nsink 1k
Csink isink 0 50f

* reset, released at 300 ns
Vrst rst_n 0 PWL(0 0 300n 0 310n {vdd})

* loop with the real vc net, trim at code 64
Xbias vdd 0 ibias bn bp vfc_bias
Xcdc vdd 0 isink up vc 0 0 0 0 0 0 vdd vfc_cdc
Xvwc vdd 0 vc vh vl rst_n up bn bp vfc_vwc
Xbuf vdd 0 vdd_core up fout fout_core vfc_buf

* output loads, as in the converter
Cfout fout 0 5p
Cfcore fout_core 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(up) v(rst_n)
compose currents values 0.8 1.6 3.2 6.4 12
let index = first
while index <= last
  * run to the third fall of up after release (2.5 periods), with 30% of
  * margin on 11 pF
  let current = currents[index - 1]
  let forced = current * 1e-6
  alterparam iset = $&forced
  reset
  let stop = 0.3e-6 + spare * 2.5 * 2 * 11e-12 / forced
  tran 2n $&stop 0 20n
  set file = vwc_{$&index}.txt
  wrdata $file v(up) v(rst_n)
  let iset_ua = current
  echo "iset_ua_$&index = $&iset_ua"
  let index = index + 1
end
.endc

.end
