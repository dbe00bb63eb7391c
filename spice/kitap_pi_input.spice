* ------------------------------------------------------------------------------
* kitap_pi_input.spice : triangle coupling and gate bias
* ------------------------------------------------------------------------------

.subckt kitap_pi_input vss tri0 tri1 tri2 tri3 vgate ga_p ga_n gb_p gb_n

* Each gate line stays on its own triangle, and the channel signs are set at
* the array's drains.

* ==============================================================================
* Coupling and gate bias
* ==============================================================================

* coupling, 1 pF against about 0.2 pF of gate line
XC1    ga_p   tri0   cap_cmim w=25.8u l=25.8u
XC2    ga_n   tri2   cap_cmim w=25.8u l=25.8u
XC3    gb_p   tri1   cap_cmim w=25.8u l=25.8u
XC4    gb_n   tri3   cap_cmim w=25.8u l=25.8u

* Gate bias, 25 kOhm for about 30 ns with the coupling. Every code step
* turns pairs on or off, and their sources' jump puts charge on the gate
* lines that this resistor must clear before the next codes. At 200 kOhm the
* residue outlived 20 ns a code by far. The coupling's high-pass then bends
* the triangles a little, which costs about 0.6 LSB at fast_hot.
XR1    ga_p   vgate  vss    rppd w=0.5u l=48u b=0
XR2    ga_n   vgate  vss    rppd w=0.5u l=48u b=0
XR3    gb_p   vgate  vss    rppd w=0.5u l=48u b=0
XR4    gb_n   vgate  vss    rppd w=0.5u l=48u b=0

.ends kitap_pi_input
