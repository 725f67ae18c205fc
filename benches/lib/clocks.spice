* Two-phase bench clock

* Drive PHI1 and PHI2 through 50 Ohm with 200 ps edges and 2 ns non-overlap
.subckt clocks PHI1 PHI2 VSS
.param tgap=2n tedge=0.2n
vphi1 phi1s VSS pulse(0 {vdd} {tgap/2} {tedge} {tedge} {0.5/fclk-tgap-tedge} {1/fclk})
vphi2 phi2s VSS pulse(0 {vdd} {0.5/fclk+tgap/2} {tedge} {tedge} {0.5/fclk-tgap-tedge} {1/fclk})
rphi1 phi1s PHI1 50
rphi2 phi2s PHI2 50
.ends clocks
