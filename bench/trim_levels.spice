* vfc_trim output levels
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vdd_core=1.2
.options method=gear reltol=1e-4

.include ../netlist/vfc_trim.spice

* vdd ramps up over 1 us, vdd_core over 1 us from 3 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcore vdd_core 0 pwl(0 0 3u 0 4u {vdd_core})

* Input pins at vdd_core levels with 10 ns edges, in four states: code 63 with
* rst_n high through power-up, code 64 with rst_n low from 8 us, code 127 with
* rst_n high from 13 us and code 0 with rst_n low from 18 us. trim0 to trim5
* and rst_n follow low, trim6 follows six (pin 6 is the inverse of bit 6).
Vlow low 0 pwl(0 1 8u 1 8.01u 0 13u 0 13.01u 1 18u 1 18.01u 0)
Vsix six 0 pwl(0 1 8u 1 8.01u 0 18u 0 18.01u 1)
Btrim0 trim0 0 v = v(low) * v(vdd_core)
Btrim1 trim1 0 v = v(low) * v(vdd_core)
Btrim2 trim2 0 v = v(low) * v(vdd_core)
Btrim3 trim3 0 v = v(low) * v(vdd_core)
Btrim4 trim4 0 v = v(low) * v(vdd_core)
Btrim5 trim5 0 v = v(low) * v(vdd_core)
Btrim6 trim6 0 v = v(six) * v(vdd_core)
Brst rst_n 0 v = v(low) * v(vdd_core)

Xdut vdd 0 vdd_core trim0 trim1 trim2 trim3 trim4 trim5 trim6 rst_n
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 rst_nh vfc_trim

* Load each output with the gates that it drives in vfc_cdc: 3 um of inverter and
* tie gates plus the on switch (1 to 32 um), about 1.9 fF/um at l = 0.45 um.
C0 tp0 0 8f
C1 tp1 0 8f
C2 tp2 0 10f
C3 tp3 0 13f
C4 tp4 0 21f
C5 tp5 0 36f
C6 tp6 0 66f

* rst_nh drives the 1.5 um reset inverter of vfc_vwc across the macro, taken as
* 3 fF of gate and 300 um of wire at 0.15 fF/um
C7 rst_nh 0 48f

.control
set num_threads=1
save v(vdd) v(low) v(six) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(rst_nh) v(xdut.hold) i(vdd) i(vcore)
tran 1n 23u 0 5n

* Preset, 0.5 us before vdd_core comes up: code 64 (tp6 alone high) and rst_nh low
let found = 0
let errors = vector(8)
unlet rail out0 out1 out2 out3 out4 out5 out6 reset
meas tran rail find v(vdd) at=2.5u
meas tran out0 find v(tp0) at=2.5u
meas tran out1 find v(tp1) at=2.5u
meas tran out2 find v(tp2) at=2.5u
meas tran out3 find v(tp3) at=2.5u
meas tran out4 find v(tp4) at=2.5u
meas tran out5 find v(tp5) at=2.5u
meas tran out6 find v(tp6) at=2.5u
meas tran reset find v(rst_nh) at=2.5u
if length(rail) + length(out0) + length(out1) + length(out2) + length(out3) + length(out4) + length(out5) + length(out6) + length(reset) = 9
  let found = found + 1
  let errors[0] = abs(out0)
  let errors[1] = abs(out1)
  let errors[2] = abs(out2)
  let errors[3] = abs(out3)
  let errors[4] = abs(out4)
  let errors[5] = abs(out5)
  let errors[6] = abs(rail - out6)
  let errors[7] = abs(reset)
end
let level_error = vecmax(errors)

* Each code 0.5 us before the pins change again, with the idle currents over the
* 0.5 us before that: tp0 to tp5 and rst_nh follow low, tp6 is the inverse of
* pin 6, and hold sits at vss.
let hold_worst = 0
let idle_vdd = 0
let idle_core = 0
let errors = vector(9)
foreach state 1 2 3 4
  let at = 2.5u + 5u * $state
  let start = at - 0.5u
  unlet rail pins pin6 out0 out1 out2 out3 out4 out5 out6 reset held supply core
  meas tran rail find v(vdd) at=$&at
  meas tran pins find v(low) at=$&at
  meas tran pin6 find v(six) at=$&at
  meas tran out0 find v(tp0) at=$&at
  meas tran out1 find v(tp1) at=$&at
  meas tran out2 find v(tp2) at=$&at
  meas tran out3 find v(tp3) at=$&at
  meas tran out4 find v(tp4) at=$&at
  meas tran out5 find v(tp5) at=$&at
  meas tran out6 find v(tp6) at=$&at
  meas tran reset find v(rst_nh) at=$&at
  meas tran held find v(xdut.hold) at=$&at
  meas tran supply avg i(vdd) from=$&start to=$&at
  meas tran core avg i(vcore) from=$&start to=$&at
  if length(rail) + length(pins) + length(pin6) + length(out0) + length(out1) + length(out2) + length(out3) + length(out4) + length(out5) + length(out6) + length(reset) + length(held) + length(supply) + length(core) = 14
    let found = found + 1
    let errors[0] = abs(out0 - pins * rail)
    let errors[1] = abs(out1 - pins * rail)
    let errors[2] = abs(out2 - pins * rail)
    let errors[3] = abs(out3 - pins * rail)
    let errors[4] = abs(out4 - pins * rail)
    let errors[5] = abs(out5 - pins * rail)
    let errors[6] = abs(out6 - (1 - pin6) * rail)
    let errors[7] = abs(reset - pins * rail)
    let errors[8] = abs(held)
    let level_error = max(level_error, vecmax(errors))
    let hold_worst = max(hold_worst, abs(held))
    let idle_vdd = max(idle_vdd, -supply)
    let idle_core = max(idle_core, -core)
  end
end
if found < 5
  echo "trim_levels: a measure found no value"
  quit 1
end

let level_error_mv = level_error * 1000
let hold_mv = hold_worst * 1000
let idle_vdd_na = idle_vdd * 1e9
let idle_core_na = idle_core * 1e9
print level_error_mv hold_mv idle_vdd_na idle_core_na
.endc

.end
