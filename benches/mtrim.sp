Abecurve vrefb at every magnitude code

* Each code is held for 50 us, counted up by pulse sources on the pins as a binary
* counter, from 200 us after the supply ramp.
.param hold=50u start=200u

* supply and trim pins through their source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vtrim3 drive3 0 pwl(0 0 10u {vdd})
Rtrim3 drive3 trim3 1k
Vtrim2 drive2 0 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 0
Rtrim0 drive0 trim0 1k

* magnitude pins counting from code 0 through their source resistance
Vmtrim0 mdrive0 0 pulse(0 {vdd} {start + hold} 2u 2u {hold - 2u} {2*hold})
Rmtrim0 mdrive0 mtrim0 1k
Vmtrim1 mdrive1 0 pulse(0 {vdd} {start + 2*hold} 2u 2u {2*hold - 2u} {4*hold})
Rmtrim1 mdrive1 mtrim1 1k
Vmtrim2 mdrive2 0 pulse(0 {vdd} {start + 4*hold} 2u 2u {4*hold - 2u} {8*hold})
Rmtrim2 mdrive2 mtrim2 1k
Vmtrim3 mdrive3 0 pulse(0 {vdd} {start + 8*hold} 2u 2u {8*hold - 2u} {16*hold})
Rmtrim3 mdrive3 mtrim3 1k
Vmtrim4 mdrive4 0 pulse(0 {vdd} {start + 16*hold} 2u 2u {16*hold - 2u} {32*hold})
Rmtrim4 mdrive4 mtrim4 1k
Vmtrim5 mdrive5 0 pulse(0 {vdd} {start + 32*hold} 2u 2u {32*hold - 2u} {64*hold})
Rmtrim5 mdrive5 mtrim5 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vrefb)

* count through the 64 codes and write the record for the post script
tran 0.5u 3400u 0 0.5u
wrdata mtrim.dat v(vrefb)
.endc
.end
