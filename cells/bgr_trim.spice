* Trim selector

.subckt bgr_trim vdd vss pup trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref

* Power-up level from the start-up gate
* pup sits near 1.2 V while the core starts and under 20 mV once it runs, so MB mirrors
* one to two bleeders against a PMOS load of a third of that, and powerup is high only
* during start-up.
XMB powerup_n pup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 1.1 to 2.3 uA at pup 1.1 to 1.3 V, about one bleeder (gm/ID tables, nfet L 1)
XBLa powerup_n vss load vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.3 to 0.7 uA load with its pair, under MB at every corner (gm/ID tables, pfet L 20)
XBLb load vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.3 to 0.7 uA load with its pair, under MB at every corner (gm/ID tables, pfet L 20)
XBP powerup powerup_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 4 pull gates only
XBN powerup powerup_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 4 pull gates only

* Pulls to code 8 while powerup is high
* trim3 has an NMOS follower, which reaches vdd less a threshold with no p+ on the pin.
XR3 vdd powerup trim3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA into a low pin at 3.3 V, charges an open pin in well under a microsecond (gm/ID tables, nfet L 20)
XR2 trim2 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)
XR1 trim1 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)
XR0 trim0 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)

* Keepers that hold an open pin at its decoded level
* Each keeper is off when its pin is driven to either rail, so a strapped pin draws nothing.
XH3 vdd select3 trim3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; weak follower, under 0.5 uA into a 1.8 V high at 3.6 V (gm/ID tables, nfet L 20)
XH2 trim2 select2_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)
XH1 trim1 select1_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)
XH0 trim0 select0_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)

* Input stages with a low threshold
* The weak PMOS is gated by the pin, so a stage draws current only while a high sits more than a threshold below vdd.
XIP0 select0_n trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.26 to 0.33 uA at a 1.8 V high from 3.6 V (gm/ID tables, pfet L 20)
XIN0 select0_n trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak PMOS puts the threshold at 0.72 to 1.02 V
XIP1 select1_n trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.26 to 0.33 uA at a 1.8 V high from 3.6 V (gm/ID tables, pfet L 20)
XIN1 select1_n trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak PMOS puts the threshold at 0.72 to 1.02 V
XIP2 select2_n trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.26 to 0.33 uA at a 1.8 V high from 3.6 V (gm/ID tables, pfet L 20)
XIN2 select2_n trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak PMOS puts the threshold at 0.72 to 1.02 V
XIP3 select3_n trim3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.26 to 0.33 uA at a 1.8 V high from 3.6 V (gm/ID tables, pfet L 20)
XIN3 select3_n trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak PMOS puts the threshold at 0.72 to 1.02 V

* Full-swing select of each pin
XP0 select0 select0_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 8 switch gates only
XN0 select0 select0_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 8 switch gates only
XP1 select1 select1_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 4 switch gates only
XN1 select1 select1_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 4 switch gates only
XP2 select2 select2_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 2 switch gates only
XN2 select2 select2_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 2 switch gates only
XP3 select3 select3_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 1 switch gate only
XN3 select3 select3_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 1 switch gate only

* Neighbouring taps by trim0
XS0_0 tap0 select0_n level1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_1 tap1 select0 level1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_2 tap2 select0_n level1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_3 tap3 select0 level1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_4 tap4 select0_n level1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_5 tap5 select0 level1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_6 tap6 select0_n level1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_7 tap7 select0 level1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_8 tap8 select0_n level1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_9 tap9 select0 level1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_10 tap10 select0_n level1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_11 tap11 select0 level1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_12 tap12 select0_n level1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_13 tap13 select0 level1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_14 tap14 select0_n level1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS0_15 tap15 select0 level1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold

* Pairs by trim1
XS1_0 level1_0 select1_n level2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS1_1 level1_1 select1 level2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS1_2 level1_2 select1_n level2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS1_3 level1_3 select1 level2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS1_4 level1_4 select1_n level2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS1_5 level1_5 select1 level2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS1_6 level1_6 select1_n level2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS1_7 level1_7 select1 level2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold

* Quads by trim2
XS2_0 level2_0 select2_n level3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS2_1 level2_1 select2 level3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS2_2 level2_2 select2_n level3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS2_3 level2_3 select2 level3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold

* Root by trim3
XS3_0 level3_0 select3_n vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold
XS3_1 level3_1 select3 vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small junction leakage, 0.4 V overdrive at ss_cold


.ends bgr_trim
