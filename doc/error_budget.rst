Error budget
============

The converter's period is the sum of a charge and a discharge ramp across the window,
each lengthened by the time that the loop adds at its reversal:

.. math::

   T = C_{eff}\,\Delta V \left(\frac{1}{I_c} + \frac{1}{I_d}\right) + a_{up} + a_{down},
   \qquad f = \frac{1}{T}

.. math::

   I_c = K_c\,I, \qquad I_d = K_d\,I, \qquad I = \frac{G\,(v_{in} - V_{os})}{R_0}

with :math:`\Delta V = V_H - V_L = 1.0` V, :math:`C_{eff}` the capacitance on vc
(C0 of 10 pF plus about 1%), :math:`K_c` and :math:`K_d` the ratios of the charge and
discharge currents to the resistor current :math:`I`, :math:`G` and :math:`V_{os}`
the gain and offset of the V-to-I converter, and :math:`R_0` the resistor at its
own voltage. :math:`a_{up}` is the time added at the top reversal and
:math:`a_{down}` at the bottom one. Each holds about :math:`2\,t_d`, where
:math:`t_d` is the loop delay from a threshold crossing to the current reversal,
because the ramp runs on for :math:`t_d` past the threshold and needs as long again
to come back. With :math:`K_c = K_d = K`, the two intercepts together are the
:math:`4\,t_d` of the budget below. The model in ``napvfc/model.py`` uses these names.

Only terms that change with :math:`I` bend the line. A constant offset moves the
zero, and a constant charge per reversal or a constant ratio changes the gain. The
budget below shares the 1.0% of full scale among the terms that bend it, and sizes
the blocks from that share.

Linearity
---------

The allocations were sized with the equation above at the eight inputs of the transfer
bench, with a least-squares line and full scale taken as the largest frequency. The
column at ff_hot, the corner with the largest bend, gives what each term contributes
now. It comes from one run of the model bench at ff_hot on the schematic
(``signoff sim signoff/napvfc.toml model --corner ff_hot --samples 0 --schematic``, on the
netlists of commit eab2a28). Its fitted parameters were
evaluated with ``napvfc/model.py`` one term at a time, with the other terms held flat
(R0 at its value at 0.45 V, Kc and Kd at their values at 8 uA, no intercepts). Each cell
gives the term's own linearity error and its residual at 0.1 V, where the whole error
peaks.

.. list-table::
   :header-rows: 1

   * - Source
     - Mechanism
     - Allocation (% FS)
     - Design figure
     - At ff_hot (% FS)
   * - Loop delay
     - adds the two reversal intercepts, about :math:`4 t_d`, to each period, so the
       top of the curve is lowered by about :math:`4 t_d f`
     - 0.34
     - sized for 16 ns at ff_hot (474 kHz), which gives 0.33%
     - 0.155, −0.155 at 0.1 V (model, schematic). The intercepts add up to 40.7 ns at
       the 0.8 V current and 82.6 ns at 0.1 V. The clean-clone CI run of commit b69f188
       fits 41.2 ns at 0.8 V (model, extracted), four times about 10 ns, and bench
       vwc_delay measures 9.7 ns at the top and 8.7 ns at the bottom at 8 uA (vfc_cdc
       extracted).
   * - Mirror ratio against current
     - :math:`\lambda` and the diode's :math:`V_{GS}` moving with :math:`I`
     - 0.20
     - Id/I drifts from 1.5% to 0.6% over 1 to 8 uA in vfc_cdc, which bends the
       line by 0.04%
     - 0.033, −0.034 at 0.1 V (model, schematic). Kd falls from 1.0178 at 0.1 V to
       1.0065 at 0.8 V, and Kc stays between 1.0005 and 1.0016.
   * - V-to-I gain, rppd voltage coefficient
     - finite loop gain and a resistor that changes with its voltage
     - 0.10
     - 80 dB of amplifier gain leaves 0.01% of gain error
     - 0.045, −0.002 at 0.1 V and +0.046 at 0.8 V (model, schematic). R0 rises from
       92.63 kOhm at 0.1 V to 93.00 kOhm at 0.8 V, and G is 0.99996.
   * - Charge injection, leakage at 125 C
     - a fixed charge per reversal changes the gain, leakage of a few pA adds a
       zero error
     - 0.05
     - half-size dummies on the steering switches
     - No measured or model figure of its own. The fit takes a fixed charge per
       reversal into Ceff and the leakage of vfc_cdc on vc into Kc and Kd, so any
       bend from them is counted in the rows above.
   * - Reserve
     -
     - 0.31
     -
     -

The residuals of the three terms add up at each input, to within 0.002% FS of the whole
model. Their own errors sum to 0.23% FS, more than the whole, because the V-to-I term
peaks at 0.8 V with the opposite sign. Held at its 0.8 V value, the intercept would
bend the line by 0.216% FS. The intercepts shrink as the current grows, so the
frequency lost to them rises more slowly than :math:`f^2`, and the bend is smaller.

At 0.1 V the three terms sum to −0.191% FS against the whole model's −0.189. The model
reads 0.189% FS against 0.181 for the schematic transistors of the same run, and 0.186
against the 0.177 measured on the extracted core in the clean-clone CI run of commit
b69f188, well inside the 0.69% allocated to the four terms.

The delay term is the one that sets the comparator current. With 60 uA per comparator
and inner nodes held low by diode loads, the loop delay at 0.8 mV/ns must stay within
16 ns at 125 C, because a comparator on a fixed bias is slowest when hot while the frequency is
then highest. The 9.7 ns measured at the top at ff_hot leaves that with 6 ns to spare.

Offset
------

The specification's V-to-I offset is measured before trim and must lie within ±6 mV
in each of 30 mismatch samples. The kit draws threshold mismatch with 4.5 mV·um for an
sg13_hv PMOS and 7.0 mV·um for an NMOS. For a pair the difference is :math:`\sqrt{2}`
larger.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - :math:`\sigma(\Delta V_T)` of the pair
     - Input-referred
   * - PMOS input pair, weak inversion
     - 60 um² each or more
     - 0.82 mV
     - 0.82 mV
   * - NMOS mirror load, strong inversion
     - 100 um² each or more
     - 0.99 mV
     - 0.40 mV at :math:`g_{m,load}/g_{m,pair} \le 0.4`
   * - Total
     -
     -
     - 0.91 mV, within the 1.1 mV allocation

With σ of 1.1 mV, ±6 mV is 5.5σ, so a miss in 30 samples has a probability of about
1e-6. The offset moves the zero of the transfer and not its linearity.

Duty cycle and mirror ratio
---------------------------

The duty cycle is :math:`I_d / (I_c + I_d)`, so 45 to 55% needs :math:`I_c/I_d`
within ±18%. The design holds the systematic part under 1% and σ under 1.5%.

.. list-table::
   :header-rows: 1

   * - Pair
     - Area a side
     - σ of the current ratio
   * - PMOS input diode against charge copy (4 units of 4u/8u)
     - 128 um²
     - 0.37%
   * - PMOS input diode against discharge copy
     - 128 um²
     - 0.37%
   * - NMOS diode against discharge copy (4 units of 2u/8u)
     - 64 um²
     - 0.83%
   * - Total
     -
     - 1.0%

Each ratio is :math:`g_m/I \cdot \sigma(\Delta V_T)` with :math:`g_m/I` of about
6.7 /V at 0.3 V of overdrive.

Charge injection
----------------

A steering switch of 2u/0.45u holds about 4 fC of channel charge. Half of it lands on
vc at each edge, and the half-size dummy driven by the opposite phase takes it back.
What is left is a fixed charge per reversal, which changes the gain by well under 0.1%
and does not bend the line.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the
period jitter is an estimate from the comparators' input noise. The model bench runs a
.noise analysis of each comparator at its threshold, loaded by its threshold stage, and
refers the output noise from 1 kHz to 10 GHz to the input. At tt this gives
:math:`\sigma_t` = 139 uV rms for comp_n at the top threshold and :math:`\sigma_b` =
248 uV rms for comp_p at the bottom one. A crossing moves by :math:`\sigma / s`, where
:math:`s` is the ramp slope. C0 is not reset at a reversal, so the error of one
crossing also moves the start of the next ramp. A period from one rising edge of fout to
the next holds one top crossing, which lengthens both of its ramps, and begins and ends
on a bottom crossing:

.. math::

   \sigma_T^2 = \sigma_t^2 \left(\frac{1}{s_u} + \frac{1}{s_d}\right)^2
               + \sigma_b^2 \left(\frac{1}{s_u^2} + \frac{1}{s_d^2}\right),
   \qquad s_u = \frac{I_c}{C_{eff}}, \quad s_d = \frac{I_d}{C_{eff}}

The falling-to-falling period swaps :math:`\sigma_t` and :math:`\sigma_b`. At 0.1 V and
tt the slope is about 0.098 mV/ns, so a top crossing moves by 1.4 ns rms and a bottom
crossing by 2.5 ns. The model bench of ``signoff run signoff/napvfc.toml`` in the
clean-clone CI run of commit b69f188 (vfc_vtoi, vfc_cdc and vfc_trim extracted, the
comparators from their netlists) gives the comparators' share of the period jitter:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising to rising, 0.1 V (ns rms)
     - Falling to falling, 0.1 V (ns rms)
     - Period at 0.1 V (us)
     - Relative, rising / falling
     - Rising / falling, 0.8 V (ns rms)
   * - tt
     - 4.53
     - 5.40
     - 20.28
     - 2.2e-4 / 2.7e-4
     - 0.57 / 0.68
   * - ss_cold
     - 4.98
     - 6.04
     - 24.22
     - 2.1e-4 / 2.5e-4
     - 0.63 / 0.76
   * - ff_hot
     - 4.31
     - 5.04
     - 16.79
     - 2.6e-4 / 3.0e-4
     - 0.54 / 0.64

Both the jitter and the period scale with :math:`1/I`, so the relative jitter at 0.8 V
is the same within 3%. Noise of the mirrors and of R0, integrated over each ramp, is not
included. The period errors add as a random walk over a gate window of the counter, to
about 0.1 us rms over the 258 periods of a gate_sel 2 window at 0.1 V and tt, 2e-5 of the
window against a count resolution of one edge in 258. Noise is therefore not a term of
the linearity budget.
