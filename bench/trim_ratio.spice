* vfc_trim latch ratio
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vdd_core=1.2
.options method=gear reltol=1e-4

.include ../netlist/vfc_trim.spice

* supplies
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd_core}

* every input pin at 0 or at vdd_core, as sel is 0 or 1
Vsel sel 0 0
Btrim trim 0 v = v(sel) * v(vdd_core)

Xdut vdd 0 vdd_core trim trim trim trim trim trim trim trim
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 rst_nh vfc_trim

* Hold each latch against its flip. With side 0 the qb half is measured: q at 0
* turns its PMOS fully on, and qb sits at level * vdd. With side 1 the q half.
Vside side 0 0
Vlevel level 0 0
Bq qset 0 v = v(side) * v(level) * v(vdd)
Bqb qbset 0 v = (1 - v(side)) * v(level) * v(vdd)
Vq0 xdut.q0 qset 0
Vq1 xdut.q1 qset 0
Vq2 xdut.q2 qset 0
Vq3 xdut.q3 qset 0
Vq4 xdut.q4 qset 0
Vq5 xdut.q5 qset 0
Vq6 xdut.q6 qset 0
Vq7 xdut.q7 qset 0
Vqb0 xdut.qb0 qbset 0
Vqb1 xdut.qb1 qbset 0
Vqb2 xdut.qb2 qbset 0
Vqb3 xdut.qb3 qbset 0
Vqb4 xdut.qb4 qbset 0
Vqb5 xdut.qb5 qbset 0
Vqb6 xdut.qb6 qbset 0
Vqb7 xdut.qb7 qbset 0

* Hold the detector's output at held * vdd; at 0 the presets are off
Vheld held 0 0
Bhold holdset 0 v = v(held) * v(vdd)
Vhold xdut.hold holdset 0

.control
set num_threads=1
set worst = 1e9

* Sweep the held node over 0 and vdd / 2 with the pins low and at vdd_core.
* The ratio is the pull-down at vdd / 2 over the most that the PMOS sources,
* which it does at 0. The qb half pulls down with the pins at vdd_core, the q
* half with the pins low, where ib is at vdd_core. Points: 0 low pins at 0,
* 1 low pins at vdd / 2, 2 high pins at 0, 3 high pins at vdd / 2.
foreach side 0 1
  alter vside dc = $side
  if $side = 0
    set half = qb
    set most = 0
    set off = 1
    set on = 3
  else
    set half = q
    set most = 2
    set off = 3
    set on = 1
  end
  dc vlevel 0 0.5 0.5 vsel 0 1 1
  if length(i(vqb0)) <> 4
    echo "trim_ratio: the sweep gave no four points"
    quit 1
  end
  foreach bit 0 1 2 3 4 5 6 7
    let current = i(v{$half}{$bit})
    let ratio = (current[$off] - current[$on]) / current[$most]
    echo "ratio_{$half}{$bit} = $&ratio"
    if ratio < $worst
      set worst = "$&ratio"
    end
  end
end

* Detector: sweep hold over 0 and vdd / 2 with vdd_core off and at its corner
* value. The pull-down of XMDN is what vdd_core adds at vdd / 2, and the load
* sources most at 0. Points: 0 off at 0, 1 off at vdd / 2, 2 on at 0, 3 on at vdd / 2.
op
let core = v(vdd_core)
dc vheld 0 0.5 0.5 vcore 0 $&core $&core
if length(i(vhold)) <> 4
  echo "trim_ratio: the detector sweep gave no four points"
  quit 1
end
let current = i(vhold)
let load_ua = current[0] * 1e6
let pulldown_ua = (current[1] - current[3]) * 1e6
let ratio_detector = pulldown_ua / load_ua
print load_ua pulldown_ua ratio_detector
if ratio_detector < $worst
  set worst = "$&ratio_detector"
end

let ratio_min = $worst
print ratio_min
.endc

.end
