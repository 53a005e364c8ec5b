* model: half periods of the charge cell and window comparator at trim codes 0 and 127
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

.param iset=8u

* run length over the nominal, which the model bench raises for slow ramps
.param run_spare=1.3
.csparam spare = {run_spare}
.param level=0
.csparam forced = {iset}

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

* forced input current, the full-scale current at typical
* The 1 kOhm and 50 fF stand in for the drain of the V-to-I output device.
Isink nsink 0 {iset}
Rsink isink nsink 1k
Csink isink 0 50f

* trim bits, all low for code 0 and all high for code 127
Vtp0 tp0 0 {level * vdd}
Vtp1 tp1 0 {level * vdd}
Vtp2 tp2 0 {level * vdd}
Vtp3 tp3 0 {level * vdd}
Vtp4 tp4 0 {level * vdd}
Vtp5 tp5 0 {level * vdd}
Vtp6 tp6 0 {level * vdd}

* reset, released at 300 ns
Vrst rst_n 0 PWL(0 0 300n 0 310n {vdd})

* loop with the real vc net
Xbias vdd 0 ibias bn bp vfc_bias
Xcdc vdd 0 isink up vc tp0 tp1 tp2 tp3 tp4 tp5 tp6 vfc_cdc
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
let index = 1
foreach level 0 1

  * run to the third fall of up after release (2.5 periods), with 30% of
  * margin on 10% above the planned 7.4 pF and 44 fF a code
  alterparam level = $level
  reset
  let code = 127 * $level
  let stop = 0.3e-6 + spare * 2.5 * 2 * 1.1 * (7.4e-12 + code * 44e-15) / 8e-6
  tran 2n $&stop 0 20n
  set file = trim_{$&index}.txt
  wrdata $file v(up) v(rst_n)
  let iset_ua = 1e6 * forced
  echo "code_$&index = $&code"
  echo "iset_ua_$&index = $&iset_ua"
  let index = index + 1
end
.endc

.end
