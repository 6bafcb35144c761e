Abecurve vrefb at one TC and magnitude code

.param tccode=8 mcode=32

* pin levels of the two codes
.param tbit0={tccode - 2*floor(tccode/2)} tbit1={floor(tccode/2) - 2*floor(tccode/4)}
.param tbit2={floor(tccode/4) - 2*floor(tccode/8)} tbit3={floor(tccode/8)}
.param mbit0={mcode - 2*floor(mcode/2)} mbit1={floor(mcode/2) - 2*floor(mcode/4)}
.param mbit2={floor(mcode/4) - 2*floor(mcode/8)} mbit3={floor(mcode/8) - 2*floor(mcode/16)}
.param mbit4={floor(mcode/16) - 2*floor(mcode/32)} mbit5={floor(mcode/32)}

* supply and pins through their source resistance, ramped together
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vtrim0 tdrive0 0 pwl(0 0 10u {vdd*tbit0})
Rtrim0 tdrive0 trim0 1k
Vtrim1 tdrive1 0 pwl(0 0 10u {vdd*tbit1})
Rtrim1 tdrive1 trim1 1k
Vtrim2 tdrive2 0 pwl(0 0 10u {vdd*tbit2})
Rtrim2 tdrive2 trim2 1k
Vtrim3 tdrive3 0 pwl(0 0 10u {vdd*tbit3})
Rtrim3 tdrive3 trim3 1k
Vmtrim0 mdrive0 0 pwl(0 0 10u {vdd*mbit0})
Rmtrim0 mdrive0 mtrim0 1k
Vmtrim1 mdrive1 0 pwl(0 0 10u {vdd*mbit1})
Rmtrim1 mdrive1 mtrim1 1k
Vmtrim2 mdrive2 0 pwl(0 0 10u {vdd*mbit2})
Rmtrim2 mdrive2 mtrim2 1k
Vmtrim3 mdrive3 0 pwl(0 0 10u {vdd*mbit3})
Rmtrim3 mdrive3 mtrim3 1k
Vmtrim4 mdrive4 0 pwl(0 0 10u {vdd*mbit4})
Rmtrim4 mdrive4 mtrim4 1k
Vmtrim5 mdrive5 0 pwl(0 0 10u {vdd*mbit5})
Rmtrim5 mdrive5 mtrim5 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

.control
set num_threads=1
save v(vref) v(vrefb)

* power up from zero and read both outputs at the end, as a tester would after settling
tran 0.5u 150u
let last = length(time) - 1
let vrefb_v = v(vrefb)[last]
let vref_v = v(vref)[last]
echo "vrefb_v = $&vrefb_v"
echo "vref_v = $&vref_v"
.endc
.end
