* PNP array
.subckt bgr_pnp vss e1 e2 e3 e4

* Q1 alone in the centre, Q2 as the eight units around it for the 1:8 ratio
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, the level shift of the core, at the density of Q1
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q4 ends the output string, one unit so its VEB tracks Q1's
XQ4 vss vss e4 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bgr_pnp
