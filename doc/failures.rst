Design failures
===============

Each entry gives what failed, its cause and the fix. The runs named are schematic
simulations at typical unless stated.

Inverted fout
-------------
The first vfc_buf drove fout from up through three inverters, so fout was high while
C0 discharged. The cause was a taper stage added to the fout chain without a fourth
inverter. The chain now has four stages (up, upn, fmid, fdrv, fout), and fullscale at
tt shows fout high during the charge phase.

Timestep too small in the converter
-----------------------------------
The first whole-converter runs stopped with 'timestep too small' near a reversal, in 13
of 30 mismatch samples of fullscale and in some inputs of transfer. ngspice names the
first node of the deck (vh), but moving vl ahead of vh moves the message to vl, so the
name tells nothing about the cause. The step falls from about 10 ns to 1e-20 s without
one converged point, which points at a device equation rather than at the step.

The cause was found in scratch copies of the kit's models, which the project does not
use. With impact ionization turned off (swimpact = 0) in the sg13_hv PMOS model, a
sweep of 45 runs (15 inputs from 0.1 to 0.8 V at -40, 27 and 125 C) had no failure,
and with it turned off in the PMOS devices of vfc_comp_n alone the same sweep had
none either. With the kit's models as they are, 2 of the 45 runs failed at a 5 ns
step and 1 of 45 at a 2 ns step. The kit's models are not changed.

The converter benches therefore integrate with backward Euler (method=gear, maxord=1)
at a maximum step of 5 ns. The 45-run sweep then had no failure, and a whole sign-off
run of the final netlists (transfer, fullscale with 30 samples, startup and psens at
every corner, and both planted faults, about 100 converter runs) had none either.
The step check against second-order gear at 1 ns is recorded in the README. Backward
Euler takes about three times the CPU time of second-order gear.

The bench vwc_delay also sets trtol=3, which ran its 18 long runs with second-order
gear without a failure where 6 had failed before. Under signoff the backward-Euler
setting of the configuration applies to it too.

Two changes made on the way are kept, because each removed a weak point:

- The dump nodes of vfc_cdc sat on diode-connected devices that carried no current for
  half of each period. Each copy is now dumped to its far rail through a switch.
- The comparator output, a slow analog edge, was inside the positive-feedback loop of
  the select switch and the output inverter. A threshold stage after each comparator
  now squares the edge before the select (see the next entry).

KLU, a 1 TOhm shunt on every node, trapezoidal integration, a looser reltol and looser
current tolerances were each tried and moved the failures without removing them.

Slow window comparator
----------------------
With each comparator output routed straight to the select and the inverter, the loop
delay at 8 uA was 20 and 32 ns at tt and 23 and 33 ns at ff_hot (top and bottom),
against 16 ns. A symmetrical-OTA comparator rests near the voltage of its own output
mirror diode (about 0.8 V for vfc_comp_n, vdd less 0.9 V for vfc_comp_p), far from the
inverter threshold, so the output had to swing more than a volt on a gain of about 60.
A threshold stage, a scaled copy of that diode with a 5 uA load, now follows each
comparator and trips near its balance point. The delay at ff_hot and 0.8 mV/ns is
9.7 ns at the top and 8.8 ns at the bottom (vwc_delay, schematic).

Two attempts before it failed. Stacked diodes that moved the balance point to
mid-supply did not track over corners (15 ns at the top at ff_hot, and the trough at
tt never reached vl). A 1 um mirror in vfc_comp_p fixed its current, which ran 40% over
ratio at 0.45 um, but added 2 to 3 ns, so the final mirror is 1.5 to 1 by width at
0.45 um.

Gain margin of the V-to-I loop
------------------------------
The first nulling resistor of vfc_opamp, 20 kOhm, put the zero below the crossover.
The phase margin read 80 to 115 degrees but |T| stayed flat out to 150 MHz, which left
7.6 dB of gain margin at ss_cold. The resistor is now 11.4 kOhm (rppd, l = 44 um), which
gives at least 20 dB of gain margin at every corner with 63 degrees or more of phase
margin.

Metal5 slit rule in vfc_cdc
---------------------------
The first vss tie of C0's bottom plates was one Metal5 sheet from the capacitor array
to the block ring. When a netlist slip widened the block, the sheet grew past 30 um and
the kit's deck flagged Slt.c.M5 (a Metal5 area wider than 30 um needs a slit). The tie
is now a row of 2 um Metal5 straps every 6 um, which no netlist size can widen.

Tap ring cleared the inner implant
----------------------------------
The first tap-ring primitive of the layout script filled its outline with pSD and then
cut out the inside, which also removed the pSD of any ring drawn earlier within it, so
a nested substrate ring lost its implant. Both blocks first worked round it by their
drawing order. The primitive now draws pSD over the four sides of the ring only, and
the work-arounds were removed. DRC and LVS of both blocks pass after the change.

Layout build passed on a wrong block name
-----------------------------------------
KLayout's batch mode (klayout -zz -r) exits with status 0 when the script raises
SystemExit, so `make layout` with an unknown block name printed nothing and passed.
An exception of any other type gives status 1. The build and snapshot scripts now
raise ValueError and FileNotFoundError.

Fault builds raced in the kit's PCell library
---------------------------------------------
In the first CI run with the drawn core, the charge_mirror_half fault's ``make layout``
stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'" and then "the
kit has no PCell pmosHV", so the fault counted as not caught; the same fault had been
caught in the sign-off run before. The kit's PCell library writes each preprocessed
module to a fixed name in the temporary folder, imports it and deletes it, and the two
fault builds, each in its own copy of the project, ran KLayout at the same time. Six
KLayout runs of the layout script started together reproduced it once. The Makefile now
gives each KLayout run a temporary folder of its own (TMPDIR), and four ``make layout``
runs started together all passed.

Model bench stopped under the charge-mirror fault
-------------------------------------------------
The first sign-off run with the model bench did not catch the fault
charge_mirror_half_model. With two of the four PMOS units of the charge copy
removed, the converter's period
is about 1.5 times the nominal one, while the model bench ran each input of the
converter for 1.3 times 2.5 nominal periods. At tt the run ended with two falling edges
of fout after release where period 2 needs three, so the bench exited with an error and
printed no figure, which counts as no catch. The bench now fits the model from its
block runs first and runs the converter for 1.3 times the time to falling edge 3 that
the model predicts, so a slow circuit gets a longer run.

Trim array coupled the bits
---------------------------
The first drawing of the trim array placed the units as a checkerboard by bit, with
Metal4 tracks under the plates of other bits. ``signoff extract signoff/vfc_cdc.toml
vfc_cdc`` showed 147 fF between b5 and b6, which bends the code line by about seven
codes at mid-scale, because a unit's coupling to another bit is switched with that bit.
Bits 5 and 6 now fill whole rows, bits 0 to 4 share the two centre rows in
point-symmetric pairs, the Metal4 tracks are spread over each plate and the units stand
2.0 um apart. b6 now couples 22 fF to the other bits. Metal5 shields on vss between
the bits were tried as well and cut the coupling to 12 fF, but they raised the bottom
plates' capacitance at code 0 from 180 to 570 fF, which would take most of the trim
range, so they were removed.

Bit lanes of the trim array on the wrong metal
----------------------------------------------
The array's Metal4 tracks were joined through Via3 to lanes drawn by the shared lane
helper, which draws on Metal2. LVS of vfc_cdc then found 22 capacitor groups against 8
and 29 unmatched nets. The capacitor lanes are drawn on Metal3.

Metal2 notches between via pads
-------------------------------
In vfc_trim and in the trim transistors of vfc_cdc, Metal2 tracks 0.3 um wide ran
between via pads 0.4 um wide that stood 0.18 to 0.195 um apart, which left notches
under the Metal2 space rule (M2.b: 42 errors in vfc_trim, 50 in vfc_cdc). Those tracks
are drawn as wide as the pads, 0.4 um.

Fault build stopped on another block's script
---------------------------------------------
The planted fault of vfc_trim was first built with ``make layout``, which draws every
block, and its build stopped in a half-edited script of another block, so the fault
counted as not caught. ``make layout CELLS=NAME`` draws the named blocks alone, and
each fault builds only the block it touches.

Values lost between ngspice analyses
------------------------------------
The first latch-ratio deck of vfc_trim kept a figure of one dc analysis in a vector
and used it after the next analysis, where it no longer existed ("RHS invalid"). Each
half of a bit is now one dc sweep of two sources, with the worst value carried in a
control variable.

Major carry widened by fixed routing on every bit net
-----------------------------------------------------
With the trim transistors below the mirrors, the trim search on the extracted core
(``signoff sim signoff/napvfc.toml trim``) read a step of 1.02% at tt and 1.08% at
ff_hot from code 63 to code 64, over the 1% of row carry_step, where one code is about
0.43%. A bit net adds its capacitance to vss, tb and tp only while the bit is off, and
each bit net carried about 14 fF of it whatever its weight (70 to 100 um of lane and a
connector across both trim rows beside tb and tp), so code 64, with bits 0 to 5 off,
held about 41 fF more than code 63 beyond the one unit. The ties, at first 1 um wide,
added about 4 fF of channel and junction to each off bit as well. The ties were cut to
the kit's least width (0.3 um), which brought the step to 0.89 and 0.94%, and the trim
transistors were then drawn beside the array with short lanes, each bit's connector
kept away from its own tb and tp, which cut the excess to 12 fF and the step to 0.61
to 0.65% at the three corners.

Cf plates cut off from vc
-------------------------
Shrinking the four Cf plates from 34.4 to 33.7 um, to bring the code-64 frequency
back to its centre, left them off vc in LVS ("port vc lacks 7 cap_cmim top plate"),
because the TopMetal2 spines that join the plates stood at fixed columns of the unit
grid, which no longer landed inside the smaller plates. The spine columns are now taken
from the plate centres.

Trim tap ring open
------------------
After the trim rows were turned beside the array, LVS of vfc_cdc reported a device that
reached its net only through the substrate, because the straps from the trim ring to
the block ring were placed with the coordinates of the unturned cell. The strap points
are now transformed with the rows.

Reversal fit missed on the extracted core
-----------------------------------------
With the intercepts taken as a0 + a1/√I, the model bench passed on the schematic (0.28 to
0.60 ns) but stopped on the extracted core at tt and ff_hot, where the half-period fit
missed by 1.20 and 1.07 ns against its 1 ns bound (``signoff run signoff/napvfc.toml`` on
commit b96fc0b). The half periods repeat to 10 ps from one period to the next, so the
miss was the form of the fit and not noise. A third term, a2 ln(I / 1 uA), brings the
largest residual to 0.46, 0.25 and 0.19 ns at tt, ss_cold and ff_hot, and the model then
agrees with the transistors within 0.06%. The model also takes Ceff at other codes as
piecewise linear through codes 0, 64 and 127, because code 64 lay 20 fF off the
straight line and a line fitted through all three moved the model's code-64 frequency
by 0.2%.

Trim fault build shorted vc to the dummy ring
---------------------------------------------
The same run did not catch trim_msb_unit: with the MSB's 64 units gone, the layout
script drew the remaining units as a plain grid, padded with dummies at the right end of
the last row, and the TopMetal2 wire that takes a padding dummy's top plate to the ring
crossed the TopMetal2 bridge from vc to the trim ties, so the cell could not be
extracted (ports vss and vc shorted). The padding now sits at the left end, away from
the bridge, and the fault's build extracts and fails trim_range_code127 at 474.1 kHz
at ff_hot.

Model bench short of edges under the charge-mirror fault
--------------------------------------------------------
The first clean-clone CI run with the trim (commit f096d79) did not catch
charge_mirror_half_model: the model bench's forced-current runs had been cut to the
third fall of up with 30% to spare on the nominal ramps, and with half the charge current
the period is 1.5 times longer, so the run at 0.8 uA ended with two falls where three
were needed and the bench stopped without a figure. The bench now checks each record of
those runs and, where one is short of edges, runs that deck once more at 2.6 times the
nominal length instead of 1.3.

Converter runs shared their cores
---------------------------------
The converter decks fullscale, transfer, startup and psens did not set ngspice's thread
count, and each run took two threads (255 s of CPU in 130 s of wall time for one
fullscale run at tt). With eight runs started side by side on eight cores, every run
then shared its core. Every converter deck now sets one thread, as the block decks did.

Model bench stopped on the reversal residual under the charge-mirror fault
--------------------------------------------------------------------------
The second clean-clone CI run with the trim (commit da7c367, 4264 s) still did not catch
charge_mirror_half_model. With the reruns at 2.6 times the length the records held their
edges, but with half the charge current the reversal fit missed a half period by
1.01 ns at tt, and the bench exited with an error after printing its figures, so
signoff took no figure from it and judged the fault not caught. The residual is a figure
with a row of its own (model_reversal_fit, at most 1 ns), so the bench now prints every
figure, writes a line to its log when the residual is over the bound, and exits 0; the
row fails on the figure as every other row does.

Sign-off run three times over its time
--------------------------------------
The same run took 4264 s against 30 minutes: 1771 s of rows and 2426 s of faults. The
trim added 91 transistors to the converter, all static, and each converter run took
about 2.3 times as long as before. A profile of fullscale at tt (10 us, extracted blocks,
one thread, ngspice's rusage) put 85% of the time in device evaluation and showed
why the steps were many: each output edge took about 800 steps within 40 ns, many under
1 ps, as the edge ran through the comparator's threshold stage, vfc_cdc's switch drivers
and vfc_buf's chain; 40% of the time points were rejected. The ramps between edges ran at
the 5 ns maximum step. The series resistor of the kit's MIM model was ruled out: a copy
without it took 14326 accepted points against 14310.

Measured on scratch copies of the extracted decks at tt (transfer at 0.1 and 0.8 V,
fullscale over 20 us), relative tolerance and maximum step compare as follows:

=====================  ==========  ==========  ==============  ===================
reltol, maximum step   fullscale   transfer    f at 0.8 V      f at 0.1 V
=====================  ==========  ==========  ==============  ===================
1e-4, 5 ns             96.0 s      177.9 s     387.6736 kHz    49.3041 kHz
1e-4, 20 ns            94.2 s      135.9 s     387.6665 kHz    49.3039 kHz
3e-4, 20 ns            43.2 s      92.5 s      387.6994 kHz    49.3054 kHz
1e-3, 5 ns             39.8 s      94.4 s      387.7722 kHz    49.3083 kHz
1e-3, 20 ns            27.8 s      54.4 s      387.7710 kHz    49.3082 kHz
=====================  ==========  ==========  ==============  ===================

(The copies ran side by side: the transfer ones six at once, the fullscale ones five at
once for the first, second and fourth lines and two at once for the other two, so the
times compare only roughly, and the transfer column not with the fullscale one.) At 1e-3 the periods wander by 0.1 ns from
one period to the next; at 3e-4 they repeat to 0.01 ns and the frequency moves by
0.007%. The converter benches now run at reltol 3e-4 and a 20 ns maximum step, still
with backward Euler, and the model bench runs its forced currents in two groups and its
eight inputs in four groups side by side, one ngspice thread each. fullscale and psens
end at 25 us, which holds falling edge 5 down to 200 kHz (the charge-mirror fault runs
at 217 kHz at ss_cold). `signoff sim signoff/napvfc.toml model --corner tt` took 3.6
minutes alone, with its intercepts within 0.05 ns and its frequencies within 0.01% of
the CI run's and a residual of 0.456 ns as before, and transfer at tt gave a linearity
of 0.1456% FS against 0.1460%. The clean-clone CI run of commit b69f188 then took
1215 s (771 s of rows, 396 s of faults) and caught all five faults of the converter.
Against the run of commit da7c367 it moved the frequencies by at most 0.02%, the supply
currents by 0.06%, the linearity errors by 0.001% FS and the supply sensitivity by
0.002 %/V; the figures that are small differences moved more in proportion, the trim
error by up to 0.011 points, the model's agreement by 0.0008 points and its reversal
residual by 0.007 ns.

Trim latches undefined without vdd_core
---------------------------------------
With vdd up and vdd_core at 0, which is the usual order when vdd_core comes from the
chip's own regulator, both pull-downs of every vfc_trim latch were off. qb floated
near 1.7 V, each output inverter conducted about 40 uA and the code read 0. Bench
sequencing on the schematic of commit e2d7b5f at tt (vdd first, vdd_core held at 0 for
100 us, 0.8 V input) drew 478 uA with every trim output near 0.1 V, against 300 uA. No
row ran that order, because every bench ramped both supplies together.

The cause was a latch whose only defined states come from the vdd_core side. vfc_trim
now has a detector of vdd_core on vdd: an NMOS gated by vdd_core against a load of four
long PMOS in series (0.25 uA at tt), whose output hold stays high while vdd_core is
absent and drives a preset NMOS on every latch. The presets put the latches at code 64
and the reset latch at reset, and turn off once vdd_core is up. Keepers on each latch
were not used, because a keeper conducts whenever its latch holds the other state and
would break the 1000 nA idle row. The sequencing bench now runs both orders at every
corner, and the fault trim_no_detector removes the detector.

Reset input at the wrong supply
-------------------------------
rst_n drove vfc_vwc's reset inverter directly, so it was a vdd-level input, while the
reset comes from the chip's logic on vdd_core. The same sequencing run on commit
e2d7b5f, with rst_n driven at vdd_core levels, never released the converter: no fout
edge in either order after rst_n rose to 1.2 V, and 248 uA of supply current at tt. rst_n
now passes an eighth level shifter in vfc_trim, whose output rst_nh drives vfc_vwc and
reads as reset while vdd_core is absent. Every bench that instantiates napvfc drives
rst_n at vdd_core levels; benches of vfc_vwc alone still drive its vdd-level reset.

Metal no-fill layers hid the wiring from extraction
---------------------------------------------------
vfc_trim was first drawn with the kit's no-fill layers (datatype 23) of every layer over
its whole outline. LVS then failed, because Magic reads the Activ and GatPoly no-fill
shapes as obstructions and erased the gates under them. With those two pulled back,
Magic still read the metal no-fill shapes of Metal1 to Metal4 as obstructions and
extracted 42.1 fF of wiring instead of 318.2 fF (Metal1 alone gave 228 fF, Metal3 alone
171 fF, Metal4 alone 272 fF), a silent loss that no check would have flagged. The cell
now keeps metal fill out with NoMetFiller (160/0), which both of the kit's metal filler
macros honour and which leaves the extraction unchanged, carries datatype 23 only on
Metal5, TopMetal1 and TopMetal2, where it has no wiring, and keeps Activ and GatPoly
no-fill 1.1 um away from active, poly and contacts, where no filler places a tile
anyway. It extracts 317.6 fF. The other cells take the same scheme when they are drawn.

The serial model bench made CI miss its time
--------------------------------------------
With the model bench running its decks one at a time, the clean-clone CI run of commit
fc7a1e6 took 2270 s of wall time (148.7 CPU minutes), against 1215 s before. The rows
took 981 s; the faults took 1236 s, of which the charge-mirror fault on the model's row
took about 1230 s alone. The sign-off tool gives each fault its share of the cores, one
core for six faults on 8, so that fault ran the full model bench, with its eight runs
of the whole converter, at three corners one after another, each corner 7 minutes
under the halved charge current (its block decks also ran a second time at the longer
spare). Before, the bench's own workers had hidden this. The model's full-scale frequency
needs the block decks alone, so bench model_fit now runs them and fits the model
without the whole converter, and row model_fullscale is judged on it; bench model still
prints the same figure beside its comparison with the transistors. The fault now runs
the block decks alone at each corner.
