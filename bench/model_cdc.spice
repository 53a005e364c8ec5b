* model: charge and discharge currents at five input currents
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdd_core=1.2
.options method=gear maxord=1 reltol=3e-4

.include ../netlist/vfc_cdc.spice

.param iset=1u

* supply
Vdd vdd 0 {vdd}

* input current
* The 1 kOhm and 50 fF stand in for the drain of the V-to-I output device.
Isink nsink 0 {iset}
Rsink isink nsink 1k
Csink isink 0 50f

* up high for 5 us, then low
Vup up 0 PWL(0 {vdd} 5u {vdd} 5.01u 0)

* capacitor node held at mid-window
Vhold hold 0 1.5
Rhold vc hold 10

Xdut vdd 0 isink up vc 0 0 0 0 0 0 vdd vfc_cdc

.control
set num_threads=1
save vhold#branch
let index = 1
foreach current 0.8 1.6 3.2 6.4 12
  alterparam iset = {$current}u
  reset
  tran 10n 10u

  * average the last 2 us of each phase
  let ic_avg = 0
  let id_avg = 0
  meas tran ic_avg avg vhold#branch from=3u to=5u
  meas tran id_avg avg vhold#branch from=8u to=10u
  let iset_ua = $current
  let ic_ua = 1e6 * ic_avg
  let id_ua = -1e6 * id_avg
  echo "iset_ua_$&index = $&iset_ua"
  echo "ic_ua_$&index = $&ic_ua"
  echo "id_ua_$&index = $&id_ua"
  let index = index + 1
end
.endc

.end
