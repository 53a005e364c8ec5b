napvfc datasheet
================

napvfc is a voltage-to-frequency converter for the telemetry channels of a
power-management chip on IHP SG13G2. It turns a sense voltage of 0.1 to 0.8 V, such as
a divided rail or a current-sense output, into a square wave of about 48 kHz to 386 kHz
at typical conditions, which the companion counter vfc_counter reads on the 1.2 V core
supply. The transfer is linear within 0.18% of full scale at every corner with the
V-to-I converter and the charge cell drawn and extracted.

An amplifier forces the input across a polysilicon resistor R0 of about 101 kOhm, and
the resistor current is mirrored into a 10 pF MIM capacitor C0. A window comparator
reverses the capacitor current each time the capacitor voltage reaches VH (2.0 V) or
VL (1.0 V), so C0 ramps between the two thresholds and fout changes state at each
reversal. fout is high while C0 charges.

.. code-block:: text

    vin ──► vfc_vtoi: vfc_opamp ─► NMOS follower ─► R0 (rppd, 8 segments, dummies)
                                       │ isink = vin / R0
    vfc_cdc:  PMOS mirror (+Ic) ──┐    ▼
              NMOS mirror (−Id) ──┴─ steering switch + dummies ─► vc ─┬─ C0 (10 pF)
                                           ▲ up                        │
    vfc_vwc:  vfc_comp_n (vc vs vh) ─ threshold stage ─┐               │
              vfc_comp_p (vc vs vl) ─ threshold stage ─┴─ select (by up) ─► inverter ─► up
              rst_n: up forced high, vc precharged to vl
    vfc_buf:  up ─► fout (vdd), fout_core (vdd_core) ─► vfc_counter
    vfc_bias: ibias ─► bn, bp for every block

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
     - sense voltage, gate input only
   * - vh, vl
     - analog input
     - 2.0 V, 1.0 V
     - window thresholds; vl also precharges C0 during reset
   * - ibias
     - current input
     - 10 uA into the pin
     - bias reference
   * - rst_n
     - digital input, vdd
     - active low
     - power-up reset
   * - fout
     - digital output, vdd
     - 0 to 500 kHz
     - square wave, high while C0 charges, up to 5 pF load
   * - fout_core
     - digital output, vdd_core
     - same
     - level-shifted copy for the counter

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

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C), ss_cold (slow process, 3.0 V, -40 C, slow
passives) and ff_hot (fast process, 3.6 V, 125 C, fast passives). The minimum and
maximum are taken over the three corners, unless a mismatch run is named. Figures marked
extracted come from ``signoff run signoff/napvfc.toml``, which simulates vfc_vtoi and
vfc_cdc as extracted from their layouts and the other blocks from their netlists.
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
     - vin = 0.8 V
     - 322.5 (ss_cold)
     - 385.1
     - 463.3 (ff_hot)
     - kHz
     - extracted
   * - Output frequency
     - vin = 0.1 V
     - 40.90 (ss_cold)
     - 48.98
     - 59.36 (ff_hot)
     - kHz
     - extracted
   * - f(0.8 V) / f(0.1 V)
     -
     - 7.805 (ff_hot)
     - 7.863
     - 7.887 (ss_cold)
     -
     - extracted
   * - Linearity error
     - best-fit line through 8 inputs, 0.1 to 0.8 V
     - 0.126 (ss_cold)
     - 0.146
     - 0.179 (ff_hot)
     - % FS
     - extracted
   * - Linearity error
     - best-fit line through 701 inputs in 1 mV steps
     - 0.198 (ss_cold)
     - 0.229
     - 0.292 (ff_hot)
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
     - vin = 0.8 V, 30 mismatch samples at tt
     - 49.75
     - 50.10 (mean)
     - 50.49
     - %
     - extracted
   * - V-to-I loop phase margin
     - vin = 0.1 and 0.8 V
     - 63.0 (ff_hot, 0.1 V)
     - 69.9 (0.1 V)
     -
     - deg
     - extracted
   * - First full period after reset release
     - vin = 0.1 V
     - 25.3 (ff_hot)
     - 30.6
     - 36.7 (ss_cold)
     - us
     - extracted
   * - Supply current
     - vin = 0.8 V, fout into 5 pF
     - 206.7 (ss_cold)
     - 215.6
     - 224.1 (ff_hot)
     - uA
     - extracted
   * - Supply sensitivity of f
     - vin = 0.8 V, supply stepped by up to ±0.3 V within 3.0 to 3.6 V
     - 0.090 (ff_hot)
     - 0.104
     - 0.137 (ss_cold)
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
     - 0.114
     - 0.146 (ff_hot)
     - %
     - model
   * - Period jitter, rms
     - vin = 0.1 V
     - 2.72 (ff_hot)
     - 2.89
     - 3.22 (ss_cold)
     - ns
     - model, estimate
   * - Period jitter, rms
     - vin = 0.8 V
     - 0.34 (ff_hot)
     - 0.36
     - 0.41 (ss_cold)
     - ns
     - model, estimate

The supply current at ss_cold and ff_hot is printed by the fullscale bench of the same
run; the specification bounds it at typical only. The fout_core level is the lowest
mid-pulse level of the high phases, which equals vdd_core at every corner.

Transfer function
-----------------

The period is the sum of a charge and a discharge ramp across the window, each
lengthened by the time that the loop adds at its reversal:

.. math::

   T = C_{eff}\,\Delta V \left(\frac{1}{I_c} + \frac{1}{I_d}\right) + a_{up} + a_{down},
   \qquad I_c = K_c\,I, \quad I_d = K_d\,I, \quad I = \frac{G\,(v_{in} - V_{os})}{R_0}

with :math:`\Delta V = V_H - V_L`. The error budget explains each term. The model
bench (``python3 -m napvfc.model_bench``, run by the sign-off tool as bench model)
fits the parameters from block simulations at each corner, with the extracted
vfc_vtoi and vfc_cdc, and compares the model with the whole converter at the eight
inputs:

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
     - 1.0009 / 1.0048
     - 1.0002 / 1.0036
     - 1.0016 / 1.0057
     - vfc_cdc at 1, 3 and 9 uA, vc held at 1.5 V
   * - :math:`C_{eff}` (pF)
     - 10.155
     - 11.149
     - 9.162
     - vfc_cdc driving vfc_vwc, isink forced at 1, 3 and 9 uA
   * - :math:`a_{up}` / :math:`a_{down}` (ns)
     - 13.7 / 21.8
     - 15.0 / 19.1
     - 13.5 / 25.3
     - same

The intercepts hold the loop delay twice over, once for the delay itself and once for
the ramp back over the overshoot. With the loop delays of bench vwc_delay at tt (9.0 ns
at the top and 8.5 ns at the bottom, at 8 uA) the two intercepts come to 35 ns in all,
as fitted. Do not add a separate delay term when you use these figures. The comparator
for vl trips 1.4 to 2.4 mV early, which narrows the window slightly. This is part of
:math:`C_{eff}\Delta V` and appears as a gain change, not as a bend.

The model reproduces the transistors within 0.15% at every input and corner. Its
error bows by about ±0.1% over the range (−0.02% at 0.1 V, +0.08% at 0.2 V, −0.11% at
0.8 V at tt), so the model reads a little more bend than the transistors: 0.19% of
full scale at the eight inputs against 0.15% at tt. Its 1 mV-step sweep reads 0.23%,
because a line fitted through 701 points leaves the ends further below it, as the
15-point transistor transfer does (0.161% at tt, recorded in the transistor sweeps).
Every figure lies well inside the 1% limit.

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
low-frequency gain, this gives 139 uV rms at the input of comp_n and 248 uV rms at the
input of comp_p at tt. Each crossing moves by that noise over the ramp slope
(:math:`I_c/C_{eff}` at the top and :math:`I_d/C_{eff}` at the bottom), and the two
crossings of a period are taken as independent. The same run checks that the kit's
rppd resistor makes its thermal noise (kT/C on 1 pF within 10%). Noise of the V-to-I
converter and of R0 is not included. At 0.1 V, 2.9 ns rms on a period of 20.4 us is
1.4e-4, far below the resolution of any gate of the counter.

Layout
------

vfc_vtoi and vfc_cdc are drawn by a KLayout script from the kit's PCells and pass the
kit's DRC and an LVS match (``signoff run signoff/vfc_vtoi.toml`` and
``signoff run signoff/vfc_cdc.toml``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Devices
     - Wiring capacitance
   * - vfc_vtoi
     - 111.2 x 103.5 um
     - 21
     - 514.5 fF
   * - vfc_cdc
     - 95.5 x 129.6 um
     - 32
     - 181.5 fF

.. image:: layout_vfc_vtoi.png
   :width: 300

.. image:: layout_vfc_cdc.png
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
