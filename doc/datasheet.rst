napvfc datasheet
================

napvfc is a voltage-to-frequency converter for the telemetry channels of a
power-management chip on IHP SG13G2. It turns a sense voltage of 0.1 to 0.8 V, such as
a divided rail or a current-sense output, into a square wave of about 49 kHz to 388 kHz
at typical conditions untrimmed, which the companion counter vfc_counter reads on the
1.2 V core supply. A seven-bit capacitor trim sets the output at 0.8 V to 400.0 kHz at
test, a full-scale trim: it leaves a part within half a code step of the target (±0.28%
near the typical code, ±0.58% at the widest step), with a gain of 498 to 499 kHz/V and an
intercept of 1.5 to 2.0 kHz after trim. The transfer is linear within 0.18%
of full scale at every corner with the V-to-I converter, the charge cell and the trim
level shifters drawn and extracted.

An amplifier forces the input across a polysilicon resistor R0 of about 101 kOhm, and
the resistor current is mirrored into a MIM capacitor C0 of about 10 pF, a fixed part Cf
and seven binary-weighted groups of units that the trim code switches in. A window comparator
reverses the capacitor current each time the capacitor voltage reaches VH (2.0 V) or
VL (1.0 V), so C0 ramps between the two thresholds and fout changes state at each
reversal. fout is high while C0 charges.

.. code-block:: text

    vin ──► vfc_vtoi: vfc_opamp ─► NMOS follower ─► R0 (rppd, 8 segments, dummies)
                                       │ isink = vin / R0
    vfc_cdc:  PMOS mirror (+Ic) ──┐    ▼
              NMOS mirror (−Id) ──┴─ steering switch + dummies ─► vc ─┬─ Cf + code · Cu
                                           ▲ up                        │
    vfc_vwc:  vfc_comp_n (vc vs vh) ─ threshold stage ─┐               │
              vfc_comp_p (vc vs vl) ─ threshold stage ─┴─ select (by up) ─► inverter ─► up
              rst_nh: up forced high, vc precharged to vl
    vfc_buf:  up ─► fout (vdd), fout_core (vdd_core) ─► vfc_counter
    vfc_bias: ibias ─► bn, bp for every block
    vfc_trim: trim[6:0] (vdd_core) ─► tp[6:0] (vdd) ─► trim switches of vfc_cdc
              rst_n (vdd_core) ─► rst_nh (vdd) ─► reset of vfc_vwc
              vdd_core detector: code 64 and reset while vdd_core is absent

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Range
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vdd_core
     - supply
     - 1.08 to 1.32 V
     - supply of fout_core and of the counter
   * - vin
     - analog input
     - 0.1 to 0.8 V
     - sense voltage, gate input only; drive it from 1 kOhm or less
   * - vh, vl
     - analog input
     - 2.0 V, 1.0 V
     - window thresholds; vl also precharges C0 during reset
   * - ibias
     - current input
     - 10 uA into the pin
     - bias reference
   * - rst_n
     - digital input, vdd_core
     - active low, low for at least 1 us
     - reset from the chip's logic, passed to vdd by vfc_trim; switches at 0.49 to 0.65
       of vdd_core (0.53 to 0.71 V); read as low while vdd_core is absent (see Power-up
       and reset)
   * - fout
     - digital output, vdd
     - 0 to 500 kHz
     - square wave, high while C0 charges, up to 5 pF load
   * - fout_core
     - digital output, vdd_core
     - same
     - level-shifted copy for the counter
   * - trim0 to trim6
     - digital inputs, vdd_core
     - static
     - gain trim from the chip's trim register; the code is the pin word XOR 64, so all
       pins low give the untrimmed code 64

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Core supply vdd_core
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Input vin
     - 0.1 V
     -
     - 0.8 V
   * - Thresholds vh and vl, source resistance up to 1 kOhm
     -
     - 2.0 V and 1.0 V
     -
   * - Source resistance on vin
     -
     -
     - 1 kOhm
   * - Bias current into ibias
     -
     - 10 uA
     -
   * - Load on fout
     -
     -
     - 5 pF
   * - Counter clock clk
     -
     - 50 MHz
     -

Power-up and reset
------------------

rst_n and the trim pins come from the chip's logic on vdd_core, and vfc_trim shifts them
to vdd. While vdd_core is absent, a detector in vfc_trim holds every trim latch at code 64
and holds the converter in reset, so vdd and vdd_core may come up in either order. Once
vdd_core is up, the latches take the code on the pins within a few nanoseconds. Release
rst_n after both supplies are up.

.. list-table::
   :header-rows: 1

   * - rst_n
     - Value
     - Source
   * - Polarity
     - low holds the converter in reset: up high, fout high, C0 precharged to vl
     -
   * - Level that releases reset (rising)
     - 0.61 V at tt, 0.65 V at ff_hot, 0.71 V at ss_cold (0.65 of vdd_core), 0.66 V at
       sf_cold
     - bench trim_threshold, extracted vfc_trim
   * - Level that asserts reset (falling)
     - 0.59 V at tt, 0.65 V at ff_hot, 0.53 V at ss_cold, 0.56 V at sf_cold (0.49 of
       vdd_core at the lowest)
     - bench trim_threshold, extracted vfc_trim
   * - Minimum low time
     - 1 us
     - see below

A 200 ns low pulse on rst_n in the middle of a ramp brought vc back to its reset level
at tt, ss_cold and ff_hot (scratch runs of the schematic, 0.8 V input, reset from vc at
1.23 to 1.97 V), so 1 us leaves a margin of five. After release the converter starts
with a charge ramp from vl.

The bench sequencing ramps one supply, holds the other at 0 for 100 us, then ramps it,
with the trim pins at code 63 (every bit differs from the preset code 64), vin at
0.8 V, and rst_n released 10 us after both supplies are up. It runs both orders:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Supply current, vdd up and vdd_core absent (uA)
     - 217.2
     - 209.5
     - 223.7
   * - fout edges, vdd up and vdd_core absent
     - 0
     - 0
     - 0
   * - Current from vdd_core, vdd_core up and vdd absent (nA)
     - 0.13
     - 0.01
     - 29
   * - Highest fout_core level, vdd_core up and vdd absent (uV)
     - 0.46
     - 0.44
     - 21
   * - Trim outputs at the wrong level once both supplies are up, both orders
     - 0
     - 0
     - 0
   * - First full period after release, vdd first / vdd_core first (us)
     - 3.82 / 3.82
     - 4.55 / 4.55
     - 3.18 / 3.18

These come from bench sequencing in ``signoff run signoff/napvfc.toml``, in the
clean-clone CI run of commit 88d6961, with vfc_vtoi, vfc_cdc and vfc_trim extracted and
the other blocks from their netlists. The
current while vdd_core is absent is the converter held in reset, which still biases its
blocks; the detector's own load draws 0.25 uA of it at tt. Before the detector, the same
bench on the schematic of commit e2d7b5f drew 478 uA at tt with vdd_core absent, with
every trim output near 0.1 V, and the converter never left reset once rst_n rose to
1.2 V.

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C), ss_cold (slow process, 3.0 V, -40 C, slow
passives) and ff_hot (fast process, 3.6 V, 125 C, fast passives). The minimum and
maximum are taken over the three corners, unless a mismatch run is named. Figures marked
extracted come from ``signoff run signoff/napvfc.toml`` in the clean-clone CI run of
commit 88d6961, which simulates vfc_vtoi, vfc_cdc and vfc_trim as extracted from their
layouts and the other blocks from their netlists, with the trim pins low (code 64).
Figures marked model come from the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output frequency
     - vin = 0.8 V, code 64
     - 325.6 (ss_cold)
     - 387.7
     - 465.0 (ff_hot)
     - kHz
     - extracted
   * - Output frequency
     - vin = 0.1 V, code 64
     - 41.28 (ss_cold)
     - 49.31
     - 59.57 (ff_hot)
     - kHz
     - extracted
   * - Output frequency after trim
     - vin = 0.8 V, code found by bench trim
     - 399.54 (tt)
     -
     - 400.19 (ss_cold)
     - kHz
     - extracted
   * - f(0.8 V) / f(0.1 V)
     -
     - 7.806 (ff_hot)
     - 7.863
     - 7.887 (ss_cold)
     -
     - extracted
   * - Linearity error
     - best-fit line through 8 inputs, 0.1 to 0.8 V
     - 0.125 (ss_cold)
     - 0.146
     - 0.177 (ff_hot)
     - % FS
     - extracted
   * - Linearity error
     - best-fit line through 701 inputs in 1 mV steps
     - 0.151 (ss_cold)
     - 0.179
     - 0.233 (ff_hot)
     - % FS
     - model
   * - V-to-I input offset
     - 30 mismatch samples at tt, vin = 0.1 and 0.8 V, σ 0.77 mV
     - −2.27
     - −0.07 (mean)
     - 1.35
     - mV
     - extracted
   * - Duty cycle
     - vin = 0.8 V, 30 mismatch samples at tt, σ 0.13%
     - 49.80
     - 50.05 (mean)
     - 50.33
     - %
     - extracted
   * - V-to-I loop phase margin
     - vin = 0.1 and 0.8 V from 1 kOhm
     - 63.0 (ff_hot, 0.1 V)
     - 69.9 (0.1 V)
     -
     - deg
     - extracted
   * - First full period after reset release
     - vin = 0.1 V
     - 25.2 (ff_hot)
     - 30.4
     - 36.3 (ss_cold)
     - us
     - extracted
   * - Supply current
     - vin = 0.8 V, fout into 5 pF
     - 207.1 (ss_cold)
     - 216.0
     - 224.5 (ff_hot)
     - uA
     - extracted
   * - Supply sensitivity of f
     - vin = 0.8 V, supply stepped by up to ±0.3 V within 3.0 to 3.6 V
     - 0.109 (ff_hot)
     - 0.124
     - 0.148 (ss_cold)
     - %/V
     - extracted
   * - fout_core high level
     - vin = 0.8 V
     - 1.08 (ss_cold)
     - 1.20
     - 1.32 (ff_hot)
     - V
     - extracted
   * - Model against transistors
     - worst of 8 inputs
     -
     - 0.016
     - 0.058 (ff_hot)
     - %
     - model
   * - Period jitter from the comparators' noise, rms, rising to rising
     - vin = 0.1 V; mirror and R0 noise not included
     - 4.31 (ff_hot)
     - 4.53
     - 4.98 (ss_cold)
     - ns
     - model, estimate
   * - Period jitter from the comparators' noise, rms, falling to falling
     - vin = 0.1 V; mirror and R0 noise not included
     - 5.04 (ff_hot)
     - 5.40
     - 6.04 (ss_cold)
     - ns
     - model, estimate
   * - Period jitter from the comparators' noise, rms, rising / falling
     - vin = 0.8 V; mirror and R0 noise not included
     - 0.54 / 0.64 (ff_hot)
     - 0.57 / 0.68
     - 0.63 / 0.76 (ss_cold)
     - ns
     - model, estimate

The supply current at ss_cold and ff_hot is printed by the fullscale bench of the same
run; the specification bounds it at typical only. The fout_core level is the lowest
mid-pulse level of the high phases, which equals vdd_core at every corner. Of the supply
current, vfc_trim draws 0.25 uA from vdd at tt (0.40 uA at sf_cold), the load of its
vdd_core detector, and 1.5 nA from vdd_core at ff_hot once its latches have flipped
(``signoff run signoff/vfc_trim.toml`` in the same CI run).

Transfer function
-----------------

The period is the sum of a charge and a discharge ramp across the window, each
lengthened by the time that the loop adds at its reversal:

.. math::

   T = C_{eff}\,\Delta V \left(\frac{1}{I_c} + \frac{1}{I_d}\right) + a_{up} + a_{down},
   \qquad I_c = K_c\,I, \quad I_d = K_d\,I, \quad I = \frac{G\,(v_{in} - V_{os})}{R_0}

with :math:`\Delta V = V_H - V_L`. Each intercept grows as the ramp slows and is taken
as :math:`a = a_0 + a_1/\sqrt{I} + a_2 \ln(I / 1\,\mu A)`, fitted over forced currents
of 0.8 to 12 uA. At another trim code the intercepts are taken at the current that gives
the same ramp slope. The error budget explains each term. The model bench
(``python3 -m napvfc.model_bench``, run by the sign-off tool as bench model) fits the
parameters from block simulations at each corner and compares the model with the whole
converter at the eight inputs. With ``--fit-only`` (bench model_fit) it runs the block
simulations and the fit alone, and prints the model's own frequency and linearity:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Block run
   * - G
     - 0.99997
     - 0.99998
     - 0.99996
     - vfc_vtoi loaded by vfc_cdc, 8 inputs
   * - :math:`V_{os}` (mV)
     - 0.011
     - 0.032
     - −0.018
     - same
   * - :math:`R_0` at 0.8 V (kOhm)
     - 101.28
     - 110.34
     - 93.00
     - same
   * - :math:`K_c` / :math:`K_d` at 8 uA
     - 1.0009 / 1.0056
     - 1.0002 / 1.0045
     - 1.0014 / 1.0068
     - vfc_cdc at 0.8 to 12 uA, vc held at 1.5 V
   * - :math:`C_{eff}` at code 64 (pF)
     - 10.062
     - 11.016
     - 9.106
     - vfc_cdc driving vfc_vwc, isink forced at 0.8 to 12 uA
   * - :math:`a_{up}` / :math:`a_{down}` at the 0.8 V current (ns)
     - 19.0 / 20.6
     - 19.7 / 20.5
     - 19.4 / 21.8
     - same
   * - Largest residual of the half-period fit (ns)
     - 0.46
     - 0.24
     - 0.19
     - same
   * - :math:`C_{eff}` line: fixed part (pF) / unit (fF)
     - 7.244 / 43.71
     - 7.919 / 48.07
     - 6.567 / 39.34
     - vfc_cdc driving vfc_vwc at codes 0, 64 and 127

The model takes :math:`C_{eff}` at other codes as piecewise linear through codes 0, 64
and 127. Code 64 lies about 20 fF off the straight line through all three, because each
bit that is off hangs its lane and switch on vc. The intercepts hold the loop delay twice
over, once for the delay itself and once for the ramp back over the overshoot, so do not
add a separate delay term when you use these figures. The comparator for vl trips 1.4 to
2.4 mV early, which narrows the window slightly. This is part of
:math:`C_{eff}\Delta V` and appears as a gain change, not as a bend.

The model reproduces the transistors within 0.06% at every input and corner, and its
eight-point linearity lies within 0.008% of full scale of the transistors'. Its 1 mV-step
sweep reads 0.18% at tt, because a line fitted through 701 points leaves the ends further
below it than a line through eight. Every figure lies well inside the 1% limit.

.. image:: transfer.png
   :width: 600

Frequency against temperature and supply
----------------------------------------

.. image:: f_temperature.png
   :width: 600

.. image:: f_supply.png
   :width: 600

Matching
--------

.. image:: offset_histogram.png
   :width: 600

.. image:: duty_histogram.png
   :width: 600

The offset moves the zero of the transfer and does not change its linearity. If you
need an absolute reading below about 1% of full scale, trim the gain and zero of each
channel with two known inputs.

Jitter
------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter above is an estimate and not a simulation of the running converter. The model
bench runs a .noise analysis of each comparator at its threshold, loaded by its
threshold stage, and integrates the output noise from 1 kHz to 10 GHz. Divided by the
low-frequency gain, this gives :math:`\sigma_t` = 139 uV rms at the input of comp_n and
:math:`\sigma_b` = 248 uV rms at the input of comp_p at tt (schematic copies of the
comparators). fout rises at a bottom crossing and falls at a top crossing, and C0 is not
reset at a reversal, so the noise of one crossing also sets where the next ramp starts.
A period from one rising edge of fout to the next holds one top crossing, which moves
both of its ramps, and begins and ends on a bottom crossing:

.. math::

   \sigma_T^2 = \sigma_t^2 \left(\frac{1}{s_u} + \frac{1}{s_d}\right)^2
               + \sigma_b^2 \left(\frac{1}{s_u^2} + \frac{1}{s_d^2}\right),
   \qquad s_u = \frac{I_c}{C_{eff}}, \quad s_d = \frac{I_d}{C_{eff}}

and the falling-to-falling period swaps :math:`\sigma_t` and :math:`\sigma_b`. A
seeded Monte Carlo of the ideal ramp oscillator agrees with the formula within 1.5%
(tests/test_model.py). Noise of the mirrors and of R0, integrated over each ramp, is not
included, so the rows above are the comparators' share of the period jitter and not
the whole of it. The same run checks that the kit's rppd resistor makes its thermal
noise (kT/C on 1 pF within 10%). At 0.1 V, the comparators' 5.4 ns rms on a period of
20.3 us is 2.7e-4 of the period, far below the resolution of any gate of the counter.

Trim
----

Cf of about 6.8 pF and seven groups of 2\ :sup:`k` MIM units of 44.6 fF form one array,
common-centroid by bit, inside a ring of dummy units. A unit that is on has its bottom
plate pulled to vss; a unit that is off has its bottom plate tied to vc, so it carries no
charge and never floats. vfc_trim shifts the pins from vdd_core to vdd, and inverts
trim6, so that the pins all low give code 64, at which every figure above is taken.

The trim is a full-scale trim. At test, with 0.8 V on vin, a code is chosen so that fout
runs at 400.0 kHz. The code scales C0 and so the whole transfer, intercept included; it
does not null the intercept, so the gain after trim is a little under 500 kHz/V and the
transfer does not pass through the origin. The trim holds at the temperature and supply
at which it was made; the drift away from them is given below.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 55
     - 56
     - 57
     - 58
     - 63
     - 64
     - 127
   * - f at 0.8 V, tt (kHz)
     - 537.26
     - 401.73
     - 399.54
     - 398.08
     - 396.28
     - 390.14
     - 387.70
     - 305.80

These codes are those that bench trim ran at tt (``signoff run signoff/napvfc.toml`` in
the clean-clone CI run of commit 88d6961, extracted). One code moves f by 0.36 to 0.55% near the code found at tt. The steps are
not equal: each bit that is off adds its own lane and switch to vc, so a step at a carry
differs from a step within a bit. The carries run at tt (bench trimmed, ``signoff sim
signoff/napvfc.toml trimmed --corner tt --at code=N``, vfc_vtoi, vfc_cdc and vfc_trim
extracted, netlists and layouts of commit fc7a1e6) give:

.. list-table::
   :header-rows: 1

   * - Codes
     - 15 / 16
     - 23 / 24
     - 31 / 32
     - 39 / 40
     - 47 / 48
     - 63 / 64
     - 79 / 80
     - 87 / 88
     - 95 / 96
   * - f at 0.8 V, tt (kHz)
     - 490.54 / 486.35
     - 469.77 / 466.81
     - 453.57 / 448.34
     - 432.26 / 429.11
     - 416.08 / 413.41
     - 390.14 / 387.70
     - 362.82 / 360.50
     - 351.33 / 349.67
     - 342.20 / 340.38
   * - Step (%)
     - 0.86
     - 0.63
     - 1.17
     - 0.73
     - 0.65
     - 0.63
     - 0.64
     - 0.47
     - 0.53

A step is a ratio of capacitances, so it is the same fraction of f at any corner. The
trim leaves a part within half the largest step near its target code. Near the code
found at tt that is ±0.28% (the step from 55 to 56). Over codes 15 to 96, which hold the
codes found at every corner, the largest step is 1.17%, from 31 to 32, so the bound is
±0.58%: a part whose target falls in that step reads up to 0.58% from 400 kHz at the
better of the two codes, more than the ±0.5% of the search's row, which judges the
codes found at the three corners. The corners carry no capacitor mismatch. With the kit's
MIM matching (1% over the square root of the area in um², so 0.19% σ for a unit), the
127 units around the 63 to 64 carry give it a spread of about 0.9 fF σ, 0.02 of a code.

After trim the converter is linear as before, and its gain and intercept are those of a
best-fit line through the eight inputs (``make transfer-trimmed``: bench transfer at each
corner's code, vfc_vtoi, vfc_cdc and vfc_trim extracted, netlists and layouts of commit
fc7a1e6). The code found and the untrimmed figures are those of bench trim and bench
transfer in the same sign-off run as the code table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f at code 0 / code 127, 0.8 V (kHz)
     - 537.3 / 305.8
     - 452.1 / 256.4
     - 642.7 / 367.5
   * - Code found
     - 56
     - 20
     - 101
   * - f at that code (kHz), error against 400 kHz
     - 399.54, −0.12%
     - 400.19, +0.05%
     - 399.90, −0.03%
   * - Gain after trim, best-fit line (kHz/V)
     - 498.07
     - 499.03
     - 498.05
   * - Intercept after trim (kHz)
     - 1.61
     - 1.47
     - 2.01
   * - Linearity after trim (% FS)
     - 0.148
     - 0.140
     - 0.163
   * - Gain untrimmed, best-fit line (kHz/V)
     - 483.3
     - 406.1
     - 579.0
   * - Intercept untrimmed (kHz)
     - 1.54
     - 1.08
     - 2.49

With a gated count of the counter, the input is

.. math::

   v_{in} = \frac{1}{K}\left(\frac{count \cdot f_{clk}}{2^{14 + 2\,gate\_sel}} - f_0\right)

with K the gain after trim and :math:`f_0` the intercept. Taking K as 500 kHz/V and
:math:`f_0` as 0 reads 0.8 V within the trim's bound and 0.1 V 1.6% high at tt (50.82 kHz against
50.0). Where that matters, measure the part at two known inputs at test and
keep K and :math:`f_0`.

A part trimmed at 27 C and 3.3 V drifts with temperature by the tempco of rppd, and
hardly with supply (``make sweep-trimmed TRIM_CODE=56``: bench trimmed at tt, code 56,
0.8 V, vfc_vtoi, vfc_cdc and vfc_trim extracted, netlists and layouts of commit
fc7a1e6):

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - -40
     - 0
     - 27
     - 85
     - 125
   * - f (kHz)
     - 404.09
     - 401.53
     - 399.54
     - 394.58
     - 390.66
   * - Change from 27 C (%)
     - +1.14
     - +0.50
     - 0
     - −1.24
     - −2.22

That is −204 ppm/C on average over the range. Over 3.0 to 3.6 V at 27 C the trimmed
frequency moves from 399.39 to 399.67 kHz, 0.12%/V. A reading taken away from 27 C
carries this drift on top of the trim's bound: vfc_vtoi's R0 is not yet
temperature-compensated.

To trim a part:

1. Hold the die at 27 C within 2 C (0.04% at −204 ppm/C) and vdd at 3.3 V within 0.1 V
   (0.012%); bring up both supplies and release rst_n as section Power-up and reset
   describes.
2. Apply 0.8 V to vin from a reference good to 0.4 mV (0.05%).
3. Read fout_core with the counter at gate_sel 2 or more: 2097 counts at 400 kHz and
   50 MHz, 0.05% a count. The shortest gate holds only 131 counts, 0.76% a count, which is
   wider than a code.
4. Read codes 0 and 127, interpolate the period linearly in the code, set the code found,
   and step one code at a time until two neighbouring codes bracket 400.0 kHz. Keep the
   one nearer the target. Discard the first gate after each change of the code: the
   change disturbs the period in which it lands, as the units that switch take or give
   their charge.
5. Store the code in the chip's trim register, which drives trim[6:0] with bit 6
   inverted (pins = code XOR 64).

Layout
------

vfc_vtoi, vfc_cdc and vfc_trim are drawn by KLayout scripts from the kit's PCells and
pass the kit's DRC and an LVS match (``signoff run`` on signoff/vfc_vtoi.toml,
signoff/vfc_cdc.toml and signoff/vfc_trim.toml). The wiring capacitance is Magic's,
without the floating nodes that it leaves on the rppd bodies of vfc_vtoi (257.4 fF).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Devices
     - Wiring capacitance
   * - vfc_vtoi
     - 111.2 x 103.5 um
     - 21
     - 257.1 fF
   * - vfc_cdc
     - 176.8 x 192.2 um
     - 63 MOS, 131 MIM units and 53 dummy units
     - 708.9 fF, 194.5 fF of it on vc
   * - vfc_trim
     - 80.0 x 64.0 um, its floorplan outline
     - 77
     - 317.6 fF

The three cells take 0.051 mm² together (11506, 33983 and 5120 um²).

.. image:: layout_vfc_vtoi.png
   :width: 300

.. image:: layout_vfc_cdc.png
   :width: 300

.. image:: layout_vfc_trim.png
   :width: 300

vfc_bias, vfc_comp_n, vfc_comp_p and vfc_buf are not drawn. Their rows are judged on
their netlists, with estimated wire loads.

Counter
-------

vfc_counter counts the rising edges of fout_core during a gate window of
:math:`2^{14 + 2\,gate\_sel}` cycles of clk and loads the count into its result
register at the end of each window. The input frequency is

.. math::

   f = \frac{count \cdot f_{clk}}{2^{14 + 2\,gate\_sel}}

.. list-table::
   :header-rows: 1

   * - gate_sel
     - Window at 50 MHz
     - Count at 385.1 kHz, about
     - Resolution at 385 kHz
   * - 0
     - 327.7 us
     - 126
     - 0.79%
   * - 1
     - 1.311 ms
     - 505
     - 0.20%
   * - 2
     - 5.243 ms
     - 2019
     - 0.050%
   * - 3
     - 20.97 ms
     - 8076
     - 0.012%

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - counter clock, 50 MHz
   * - rst_n
     - input
     - active-low reset, asserted asynchronously and released on clk
   * - fin
     - input
     - fout_core of the converter
   * - gate_sel[1:0]
     - input
     - gate length, synchronous to clk
   * - count[15:0]
     - output
     - rising edges of fin in the last complete window
   * - valid
     - output
     - high while count holds a complete window

fin passes a two-flop synchroniser, and an edge belongs to the window in which its
second sampling clk edge lies. Edge detection is armed only after two samples have been
taken since reset, because fout is high throughout the converter's reset and would
otherwise count as an edge. The first window after reset is never valid. A change of
gate_sel restarts the window and clears valid, so the next valid count always spans one
full window at the new setting. The count saturates at 65535, which the converter
cannot reach (500 kHz for 20.97 ms is about 10,500 edges). The count has a quantisation
of one edge, so use a longer gate where you need a finer reading.

The counter passes its self-checking Icarus testbench (bench counter: 0 failures, 0
unknown outputs after reset). The kit's stock OpenROAD flow (``make counter-flow``) at
50 MHz, with slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners and a 5% derate,
gives a worst setup slack of 13.386 ns and a worst hold slack of 0.110 ns, with no
routing or antenna violation. The routed block holds 322 cells without fill, 6144 um²
of cell area on a die of 21987 um².

Caveats
-------

The process specification rates sg13_hv gates at 3.3 V at 27 C, while the converter
runs up to 3.6 V with full-rail logic gates. No design change avoids this within the
supply range, and no lifetime figure is claimed.

VH, VL, the 10 uA bias current and the power-up reset come from outside the IP. The
frequency is inversely proportional to VH − VL, so the thresholds must be as stable as
the reading that you need, and noise on vh and vl enters the crossings directly. Keep
their source resistance at 1 kOhm or less.

An unbypassed source of 100 to 500 kOhm, such as a high-value divider, takes the loop's
phase margin at ff_hot and 0.1 V below the specification's 55 degrees or to within a
fraction of a degree of it, so buffer such a source or bypass vin to vss.
