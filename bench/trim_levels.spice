* vfc_trim output levels
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vdd_core=1.2
.options method=gear reltol=1e-4

.include ../netlist/vfc_trim.spice

* supplies ramp up together over 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcore vdd_core 0 pwl(0 0 1u {vdd_core})

* Trim pins in pattern 1010101 (bit 0 first) through power-up, the complement
* from 5 us, the pattern again from 10 us, with 10 ns edges at vdd_core levels.
Vodd odd 0 pwl(0 1 5u 1 5.01u 0 10u 0 10.01u 1)
Veven even 0 pwl(0 0 5u 0 5.01u 1 10u 1 10.01u 0)
Btrim0 trim0 0 v = v(odd) * v(vdd_core)
Btrim1 trim1 0 v = v(even) * v(vdd_core)
Btrim2 trim2 0 v = v(odd) * v(vdd_core)
Btrim3 trim3 0 v = v(even) * v(vdd_core)
Btrim4 trim4 0 v = v(odd) * v(vdd_core)
Btrim5 trim5 0 v = v(even) * v(vdd_core)
Btrim6 trim6 0 v = v(odd) * v(vdd_core)

Xdut vdd 0 vdd_core trim0 trim1 trim2 trim3 trim4 trim5 trim6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vfc_trim

* Load each output with the gates that it drives in vfc_cdc: 3 um of inverter and
* tie gates plus the on switch (1 to 32 um), about 1.9 fF/um at l = 0.45 um.
C0 tp0 0 8f
C1 tp1 0 8f
C2 tp2 0 10f
C3 tp3 0 13f
C4 tp4 0 21f
C5 tp5 0 36f
C6 tp6 0 66f

.control
set num_threads=1
save v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(odd) v(vdd) i(vdd) i(vcore)
tran 1n 15u 0 5n

* settled levels at the end of each state
meas tran vdd_a find v(vdd) at=4.5u
meas tran vdd_b find v(vdd) at=9.5u
meas tran vdd_c find v(vdd) at=14.5u
meas tran odd_a find v(odd) at=4.5u
meas tran odd_b find v(odd) at=9.5u
meas tran odd_c find v(odd) at=14.5u
meas tran tp0_a find v(tp0) at=4.5u
meas tran tp1_a find v(tp1) at=4.5u
meas tran tp2_a find v(tp2) at=4.5u
meas tran tp3_a find v(tp3) at=4.5u
meas tran tp4_a find v(tp4) at=4.5u
meas tran tp5_a find v(tp5) at=4.5u
meas tran tp6_a find v(tp6) at=4.5u
meas tran tp0_b find v(tp0) at=9.5u
meas tran tp1_b find v(tp1) at=9.5u
meas tran tp2_b find v(tp2) at=9.5u
meas tran tp3_b find v(tp3) at=9.5u
meas tran tp4_b find v(tp4) at=9.5u
meas tran tp5_b find v(tp5) at=9.5u
meas tran tp6_b find v(tp6) at=9.5u
meas tran tp0_c find v(tp0) at=14.5u
meas tran tp1_c find v(tp1) at=14.5u
meas tran tp2_c find v(tp2) at=14.5u
meas tran tp3_c find v(tp3) at=14.5u
meas tran tp4_c find v(tp4) at=14.5u
meas tran tp5_c find v(tp5) at=14.5u
meas tran tp6_c find v(tp6) at=14.5u

* idle supply currents over the last 0.5 us of each state
meas tran idd_a avg i(vdd) from=4u to=4.5u
meas tran idd_b avg i(vdd) from=9u to=9.5u
meas tran idd_c avg i(vdd) from=14u to=14.5u
meas tran icore_a avg i(vcore) from=4u to=4.5u
meas tran icore_b avg i(vcore) from=9u to=9.5u
meas tran icore_c avg i(vcore) from=14u to=14.5u

* Check that every measure found its value: a failed one leaves no vector.
let found = 0
if length(tp0_a) + length(tp1_a) + length(tp2_a) + length(tp3_a) + length(tp4_a) + length(tp5_a) + length(tp6_a) = 7
  let found = found + 1
end
if length(tp0_b) + length(tp1_b) + length(tp2_b) + length(tp3_b) + length(tp4_b) + length(tp5_b) + length(tp6_b) = 7
  let found = found + 1
end
if length(tp0_c) + length(tp1_c) + length(tp2_c) + length(tp3_c) + length(tp4_c) + length(tp5_c) + length(tp6_c) = 7
  let found = found + 1
end
if length(idd_a) + length(idd_b) + length(idd_c) + length(icore_a) + length(icore_b) + length(icore_c) = 6
  let found = found + 1
end
if found < 4
  echo "trim_levels: a measure found no value"
  quit 1
end

* Each output against its rail: tp0 to tp5 follow their pin, tp6 is inverted.
* Pattern 1010101 puts odd on bits 0, 2, 4 and 6 and its complement on 1, 3 and 5.
let errors = vector(21)
let errors[0] = abs(tp0_a - odd_a * vdd_a)
let errors[1] = abs(tp1_a - (1 - odd_a) * vdd_a)
let errors[2] = abs(tp2_a - odd_a * vdd_a)
let errors[3] = abs(tp3_a - (1 - odd_a) * vdd_a)
let errors[4] = abs(tp4_a - odd_a * vdd_a)
let errors[5] = abs(tp5_a - (1 - odd_a) * vdd_a)
let errors[6] = abs(tp6_a - (1 - odd_a) * vdd_a)
let errors[7] = abs(tp0_b - odd_b * vdd_b)
let errors[8] = abs(tp1_b - (1 - odd_b) * vdd_b)
let errors[9] = abs(tp2_b - odd_b * vdd_b)
let errors[10] = abs(tp3_b - (1 - odd_b) * vdd_b)
let errors[11] = abs(tp4_b - odd_b * vdd_b)
let errors[12] = abs(tp5_b - (1 - odd_b) * vdd_b)
let errors[13] = abs(tp6_b - (1 - odd_b) * vdd_b)
let errors[14] = abs(tp0_c - odd_c * vdd_c)
let errors[15] = abs(tp1_c - (1 - odd_c) * vdd_c)
let errors[16] = abs(tp2_c - odd_c * vdd_c)
let errors[17] = abs(tp3_c - (1 - odd_c) * vdd_c)
let errors[18] = abs(tp4_c - odd_c * vdd_c)
let errors[19] = abs(tp5_c - (1 - odd_c) * vdd_c)
let errors[20] = abs(tp6_c - (1 - odd_c) * vdd_c)
let level_error_mv = vecmax(errors) * 1000

* idle currents drawn from each supply, worst state
let idle = vector(3)
let idle[0] = -idd_a
let idle[1] = -idd_b
let idle[2] = -idd_c
let idle_vdd_na = vecmax(idle) * 1e9
let idle[0] = -icore_a
let idle[1] = -icore_b
let idle[2] = -icore_c
let idle_core_na = vecmax(idle) * 1e9

print tp0_a tp6_a tp0_b tp6_b
print level_error_mv idle_vdd_na idle_core_na
.endc

.end
