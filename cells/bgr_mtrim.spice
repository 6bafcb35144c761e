* Magnitude selector, switch tree written by tools/gen_mtrim.py

.subckt bgr_mtrim vdd vss pup mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 fb

* Power-up level from the start-up gate
* The same stage as in bgr_trim: powerup is high only while pup sits near 1.2 V during
* start-up, and the stage draws nothing once pup falls under 20 mV.
XMB powerup_n pup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 1.1 to 2.3 uA at pup 1.1 to 1.3 V, about one bleeder (gm/ID tables, nfet L 1)
XBLa powerup_n vss load vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.3 to 0.7 uA load with its pair, under MB at every corner (gm/ID tables, pfet L 20)
XBLb load vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 0.3 to 0.7 uA load with its pair, under MB at every corner (gm/ID tables, pfet L 20)
XBP powerup powerup_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 6 pull gates only
XBN powerup powerup_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 6 pull gates only

* Pulls to code 32 while powerup is high
* mtrim5 has an NMOS follower, which reaches vdd less a threshold with no p+ on the pin.
XR5 vdd powerup mtrim5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA into a low pin at 3.3 V, charges an open pin in well under a microsecond (gm/ID tables, nfet L 20)
XR4 mtrim4 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)
XR3 mtrim3 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)
XR2 mtrim2 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)
XR1 mtrim1 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)
XR0 mtrim0 powerup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA from a high pin at 3.3 V, only during start-up (gm/ID tables, nfet L 20)

* Keepers that hold an open pin at its decoded level
* Each keeper is off when its pin is driven to either rail. mtrim5's follower conducts into
* a 1.8 V high, so it is a stack of three L = 20 devices to stay inside the pin's 0.1 uA.
XH5a vdd select5 keep5a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 11 nA into a 1.8 V high at 3.3 V (gm/ID tables, nfet L 20)
XH5b keep5a select5 keep5b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 11 nA into a 1.8 V high at 3.3 V (gm/ID tables, nfet L 20)
XH5c keep5b select5 mtrim5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 11 nA into a 1.8 V high at 3.3 V (gm/ID tables, nfet L 20)
XH4 mtrim4 select4_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)
XH3 mtrim3 select3_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)
XH2 mtrim2 select2_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)
XH1 mtrim1 select1_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)
XH0 mtrim0 select0_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 2.4 uA, holds an open low pin against coupling (gm/ID tables, nfet L 20)

* Input stages with a low threshold
* The weak PMOS is a stack of three L = 20 devices gated by the pin, longer than bgr_trim's
* single device, so a 1.8 V high costs 36 nA at 3.3 V and a pin at either rail nothing.
XIP0a vdd mtrim0 weak0a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP0b weak0a mtrim0 weak0b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP0c weak0b mtrim0 select0_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIN0 select0_n mtrim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak stack puts the threshold at 0.67 to 0.92 V
XIP1a vdd mtrim1 weak1a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP1b weak1a mtrim1 weak1b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP1c weak1b mtrim1 select1_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIN1 select1_n mtrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak stack puts the threshold at 0.67 to 0.92 V
XIP2a vdd mtrim2 weak2a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP2b weak2a mtrim2 weak2b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP2c weak2b mtrim2 select2_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIN2 select2_n mtrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak stack puts the threshold at 0.67 to 0.92 V
XIP3a vdd mtrim3 weak3a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP3b weak3a mtrim3 weak3b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP3c weak3b mtrim3 select3_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIN3 select3_n mtrim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak stack puts the threshold at 0.67 to 0.92 V
XIP4a vdd mtrim4 weak4a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP4b weak4a mtrim4 weak4b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP4c weak4b mtrim4 select4_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIN4 select4_n mtrim4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak stack puts the threshold at 0.67 to 0.92 V
XIP5a vdd mtrim5 weak5a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP5b weak5a mtrim5 weak5b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIP5c weak5b mtrim5 select5_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; stack of three, L 60 in all, 36 nA at a 1.8 V high from 3.3 V (gm/ID tables, pfet L 20)
XIN5 select5_n mtrim5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; 47 uA/um at 1.8 V against the weak stack puts the threshold at 0.67 to 0.92 V

* Full-swing select of each pin
XP0 select0 select0_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 32 switch gates only
XN0 select0 select0_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 32 switch gates only
XP1 select1 select1_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 16 switch gates only
XN1 select1 select1_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 16 switch gates only
XP2 select2 select2_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 8 switch gates only
XN2 select2 select2_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 8 switch gates only
XP3 select3 select3_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 4 switch gates only
XN3 select3 select3_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 4 switch gates only
XP4 select4 select4_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 2 switch gates only
XN4 select4 select4_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 2 switch gates only
XP5 select5 select5_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 1 switch gates only
XN5 select5 select5_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; static input, drives 1 switch gates only

* Estimated wire loads
Cwfb fb vss 10f ; estimated route to the amplifier's gate
Cwselect0 select0 vss 20f ; estimated select line along 64 switches
Cwselect0_n select0_n vss 20f ; estimated select line along 64 switches
Cwselect1 select1 vss 10f ; estimated select line along 32 switches
Cwselect1_n select1_n vss 10f ; estimated select line along 32 switches
Cwselect2 select2 vss 5f ; estimated select line along 16 switches
Cwselect2_n select2_n vss 5f ; estimated select line along 16 switches
Cwselect3 select3 vss 3f ; estimated select line along 8 switches
Cwselect3_n select3_n vss 3f ; estimated select line along 8 switches
Cwselect4 select4 vss 3f ; estimated select line along 4 switches
Cwselect4_n select4_n vss 3f ; estimated select line along 4 switches
Cwselect5 select5 vss 3f ; estimated select line along 2 switches
Cwselect5_n select5_n vss 3f ; estimated select line along 2 switches
Cwmtrim0 mtrim0 vss 10f ; estimated route to the pin
Cwmtrim1 mtrim1 vss 10f ; estimated route to the pin
Cwmtrim2 mtrim2 vss 10f ; estimated route to the pin
Cwmtrim3 mtrim3 vss 10f ; estimated route to the pin
Cwmtrim4 mtrim4 vss 10f ; estimated route to the pin
Cwmtrim5 mtrim5 vss 10f ; estimated route to the pin

* Switch tree, written by tools/gen_mtrim.py
* Each pair shares its output diffusion and carries half of it here (ad, pd), so the
* layout must draw every pair with one common drain.

* Neighbouring taps by mtrim0
XS0_0 mtap0 select0_n level1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_1 mtap1 select0 level1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_2 mtap2 select0_n level1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_3 mtap3 select0 level1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_4 mtap4 select0_n level1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_5 mtap5 select0 level1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_6 mtap6 select0_n level1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_7 mtap7 select0 level1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_8 mtap8 select0_n level1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_9 mtap9 select0 level1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_10 mtap10 select0_n level1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_11 mtap11 select0 level1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_12 mtap12 select0_n level1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_13 mtap13 select0 level1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_14 mtap14 select0_n level1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_15 mtap15 select0 level1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_16 mtap16 select0_n level1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_17 mtap17 select0 level1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_18 mtap18 select0_n level1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_19 mtap19 select0 level1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_20 mtap20 select0_n level1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_21 mtap21 select0 level1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_22 mtap22 select0_n level1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_23 mtap23 select0 level1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_24 mtap24 select0_n level1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_25 mtap25 select0 level1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_26 mtap26 select0_n level1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_27 mtap27 select0 level1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_28 mtap28 select0_n level1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_29 mtap29 select0 level1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_30 mtap30 select0_n level1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_31 mtap31 select0 level1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_32 mtap32 select0_n level1_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_33 mtap33 select0 level1_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_34 mtap34 select0_n level1_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_35 mtap35 select0 level1_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_36 mtap36 select0_n level1_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_37 mtap37 select0 level1_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_38 mtap38 select0_n level1_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_39 mtap39 select0 level1_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_40 mtap40 select0_n level1_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_41 mtap41 select0 level1_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_42 mtap42 select0_n level1_21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_43 mtap43 select0 level1_21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_44 mtap44 select0_n level1_22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_45 mtap45 select0 level1_22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_46 mtap46 select0_n level1_23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_47 mtap47 select0 level1_23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_48 mtap48 select0_n level1_24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_49 mtap49 select0 level1_24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_50 mtap50 select0_n level1_25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_51 mtap51 select0 level1_25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_52 mtap52 select0_n level1_26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_53 mtap53 select0 level1_26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_54 mtap54 select0_n level1_27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_55 mtap55 select0 level1_27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_56 mtap56 select0_n level1_28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_57 mtap57 select0 level1_28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_58 mtap58 select0_n level1_29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_59 mtap59 select0 level1_29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_60 mtap60 select0_n level1_30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_61 mtap61 select0 level1_30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_62 mtap62 select0_n level1_31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS0_63 mtap63 select0 level1_31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold

* Pairs by mtrim1
XS1_0 level1_0 select1_n level2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_1 level1_1 select1 level2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_2 level1_2 select1_n level2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_3 level1_3 select1 level2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_4 level1_4 select1_n level2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_5 level1_5 select1 level2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_6 level1_6 select1_n level2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_7 level1_7 select1 level2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_8 level1_8 select1_n level2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_9 level1_9 select1 level2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_10 level1_10 select1_n level2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_11 level1_11 select1 level2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_12 level1_12 select1_n level2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_13 level1_13 select1 level2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_14 level1_14 select1_n level2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_15 level1_15 select1 level2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_16 level1_16 select1_n level2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_17 level1_17 select1 level2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_18 level1_18 select1_n level2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_19 level1_19 select1 level2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_20 level1_20 select1_n level2_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_21 level1_21 select1 level2_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_22 level1_22 select1_n level2_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_23 level1_23 select1 level2_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_24 level1_24 select1_n level2_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_25 level1_25 select1 level2_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_26 level1_26 select1_n level2_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_27 level1_27 select1 level2_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_28 level1_28 select1_n level2_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_29 level1_29 select1 level2_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_30 level1_30 select1_n level2_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS1_31 level1_31 select1 level2_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold

* Quads by mtrim2
XS2_0 level2_0 select2_n level3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_1 level2_1 select2 level3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_2 level2_2 select2_n level3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_3 level2_3 select2 level3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_4 level2_4 select2_n level3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_5 level2_5 select2 level3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_6 level2_6 select2_n level3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_7 level2_7 select2 level3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_8 level2_8 select2_n level3_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_9 level2_9 select2 level3_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_10 level2_10 select2_n level3_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_11 level2_11 select2 level3_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_12 level2_12 select2_n level3_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_13 level2_13 select2 level3_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_14 level2_14 select2_n level3_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS2_15 level2_15 select2 level3_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold

* Groups of eight by mtrim3
XS3_0 level3_0 select3_n level4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS3_1 level3_1 select3 level4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS3_2 level3_2 select3_n level4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS3_3 level3_3 select3 level4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS3_4 level3_4 select3_n level4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS3_5 level3_5 select3 level4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS3_6 level3_6 select3_n level4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS3_7 level3_7 select3 level4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold

* Groups of sixteen by mtrim4
XS4_0 level4_0 select4_n level5_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS4_1 level4_1 select4 level5_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS4_2 level4_2 select4_n level5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS4_3 level4_3 select4 level5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold

* Root by mtrim5
XS5_0 level5_0 select5_n fb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold
XS5_1 level5_1 select5 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2 ; small junction leakage at 125 C, 0.45 V overdrive at ss_cold

.ends bgr_mtrim
