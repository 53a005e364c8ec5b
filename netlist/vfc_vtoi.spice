* vfc_vtoi

.include vfc_opamp.spice

.subckt vfc_vtoi vdd vss vin isink bn bp

* amplifier
XAMP vdd vss vin sense gate bn bp vfc_opamp

* follower
* stays in weak inversion at 1 uA for the most gm at the bottom of the range
XMF isink gate sense vss sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* R0, eight 12.7 kOhm segments
* The segment length sets full scale. Retune all eight and both dummies together.
XR0 sense r1 vss rppd w=2u l=97.71u b=0
XR1 r1 r2 vss rppd w=2u l=97.71u b=0
XR2 r2 r3 vss rppd w=2u l=97.71u b=0
XR3 r3 r4 vss rppd w=2u l=97.71u b=0
XR4 r4 r5 vss rppd w=2u l=97.71u b=0
XR5 r5 r6 vss rppd w=2u l=97.71u b=0
XR6 r6 r7 vss rppd w=2u l=97.71u b=0
XR7 r7 vss vss rppd w=2u l=97.71u b=0

* R0 end dummies, shorted to vss
XRD0 vss vss vss rppd w=2u l=97.71u b=0
XRD1 vss vss vss rppd w=2u l=97.71u b=0

.ends vfc_vtoi
