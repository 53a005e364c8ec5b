* vwc_delay

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2

.include ../netlist/vfc_bias.spice
.include ../netlist/vfc_cdc.spice
.include ../netlist/vfc_vwc.spice
.include ../netlist/vfc_buf.spice

.param iset=1u

* supplies
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}
Vmeas vdd vdd_vwc 0

* thresholds through 1 kOhm
Vvh vh_src 0 2.0
Rvh vh_src vh 1k
Vvl vl_src 0 1.0
Rvl vl_src vl 1k

* bias current
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg

* capacitor current
* The 10 MOhm adds about 0.25 uA, so the ramps run a little above
* I / 10 pF. The bench prints the ramp it measured.
Isink isink 0 {iset}
Rsink isink 0 10Meg

* reset, released at 300 ns
Vrst rst_n 0 PWL(0 0 300n 0 310n {vdd})

* loop
Xbias vdd 0 ibias bn bp vfc_bias
Xcdc vdd 0 isink up vc 0 0 0 0 0 0 vdd vfc_cdc
Xvwc vdd_vwc 0 vc vh vl rst_n up bn bp vfc_vwc
Xbuf vdd 0 vdd_core up fout fout_core vfc_buf

* output loads
* 10 fF stands in for the counter input on fout_core
Cfout fout 0 5p
Cfcore fout_core 0 10f

* A tighter truncation tolerance keeps the select edges from driving the
* Newton iterates of the PSP models out of range.
.options method=gear reltol=1e-4 trtol=3

.control
set num_threads=1
let failures = 0
save vc vmeas#branch

* step the capacitor current
foreach k 1 2 4 8
  alterparam iset = {$k}u
  reset
  let tstop = 0.5e-6 + 85e-6/$k
  tran 1n $&tstop 0 10n

  * find the first top, to count the bottoms from
  let t1 = -1
  meas tran t1 when v(vc)=1.95 rise=1
  if t1 < 0
    echo "error: no first top at {$k}u"
    let failures = failures + 1
  end

  * average the delay over tops 2 to 4
  * The threshold crossing is taken on the straight ramp through 1.90 and
  * 1.95 V, because a comparator that trips early never lets vc reach vh.
  let sum_top = 0
  let n_top = 0
  foreach j 2 3 4
    let ta = -1
    let tb = -1
    let tf = -1
    let tp = -1
    meas tran ta when v(vc)=1.90 rise=$j
    meas tran tb when v(vc)=1.95 rise=$j
    meas tran tf when v(vc)=1.95 fall=$j
    if ta > 0 & tb > ta & tf > tb
      meas tran tp max_at v(vc) from=$&tb to=$&tf
    end
    if tp > tb & tb > ta & ta > 0
      let sum_top = sum_top + tp - (2*tb - ta)
      let n_top = n_top + 1
      let slope = 5e-8/(tb - ta)
    else
      echo "error: top $j at {$k}u not found"
      let failures = failures + 1
    end
  end

  * average bottoms 1 to 3 the same way under vl
  let sum_bot = 0
  let n_bot = 0
  foreach j 1 2 3
    let ta = -1
    let tb = -1
    let tf = -1
    let tp = -1
    meas tran ta when v(vc)=1.10 fall=$j td=$&t1
    meas tran tb when v(vc)=1.05 fall=$j td=$&t1
    meas tran tf when v(vc)=1.05 rise=$j td=$&t1
    if ta > 0 & tb > ta & tf > tb
      meas tran tp min_at v(vc) from=$&tb to=$&tf
    end
    if tp > tb & tb > ta & ta > 0
      let sum_bot = sum_bot + tp - (2*tb - ta)
      let n_bot = n_bot + 1
    else
      echo "error: bottom $j at {$k}u not found"
      let failures = failures + 1
    end
  end

  * average the supply current of the window comparator
  let idd = -1
  meas tran idd avg vmeas#branch from=$&t1 to=$&tstop
  if idd < 0
    echo "error: supply current at {$k}u not found"
    let failures = failures + 1
  end

  * print the figures
  if n_top = 3 & n_bot = 3 & idd > 0
    let td_top = 1e9*sum_top/n_top
    let td_bot = 1e9*sum_bot/n_bot
    let idd_ua = 1e6*idd
    echo "td_top_ns_{$k}u = $&td_top"
    echo "td_bot_ns_{$k}u = $&td_bot"
    echo "slope_mv_per_ns_{$k}u = $&slope"
    echo "idd_vwc_ua_{$k}u = $&idd_ua"
  end
end

echo "failures = $&failures"
if failures > 0
  quit 1
end
.endc

.end
