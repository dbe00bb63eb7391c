* ------------------------------------------------------------------------------
* kitap_pi_input.spice : triangle coupling and gate bias
* ------------------------------------------------------------------------------

.subckt kitap_pi_input vss tri0 tri1 tri2 tri3 vgate ga_p ga_n gb_p gb_n

* Each gate line stays on its own triangle. The channel signs are set at the
* array's drains, so no code moves charge on a gate line or a triangle.

* ==============================================================================
* Coupling and gate bias
* ==============================================================================

* coupling, 1 pF against about 0.2 pF of gate line
XC1    ga_p   tri0   cap_cmim w=25.8u l=25.8u
XC2    ga_n   tri2   cap_cmim w=25.8u l=25.8u
XC3    gb_p   tri1   cap_cmim w=25.8u l=25.8u
XC4    gb_n   tri3   cap_cmim w=25.8u l=25.8u

* gate bias, 200 kOhm for 230 ns with the coupling
XR1    ga_p   vgate  vss    rppd w=0.5u l=385u b=0
XR2    ga_n   vgate  vss    rppd w=0.5u l=385u b=0
XR3    gb_p   vgate  vss    rppd w=0.5u l=385u b=0
XR4    gb_n   vgate  vss    rppd w=0.5u l=385u b=0

.ends kitap_pi_input
