* Stand-in for ldo_fbpec in the tests of the loop benches. Three 1 mS
* stages into 1 kOhm, then an ideal buffer behind stub_rout, so the loop
* gain is stub_gain / ((1 + jf/stub_f1) (1 + jf/stub_f2) (1 + jf/stub_f3))
* with 1 GOhm on VSENSE and whatever the bench hangs on VSENSE and VOUT.
* The tap node fb follows VSENSE, so the gain from fb to x is stub_gain
* and from x to gate is 1 at low frequency. The bias cell's nets only
* carry the bench's .nodeset lines.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
Rsense VSENSE VSS 1g
Efb fb VSS VSENSE VSS 1

* stages, one pole each
G1 VSS x VREF VSENSE {stub_gain * 1m}
R1 x VSS 1k
C1 x VSS {1 / (6.283185307179586 * 1000 * stub_f1)}
G2 VSS gate x VSS 1m
R2 gate VSS 1k
C2 gate VSS {1 / (6.283185307179586 * 1000 * stub_f2)}
G3 VSS third gate VSS 1m
R3 third VSS 1k
C3 third VSS {1 / (6.283185307179586 * 1000 * stub_f3)}

* output
E1 drive VSS third VSS 1
Rout drive VOUT {stub_rout}

xbias VSS loop_stub_bias
.ends

.subckt loop_stub_bias VSS
Rnb nb VSS 1meg
Rpb pb VSS 1meg
Rpc pc VSS 1meg
Rnc nc VSS 1meg
Rsu su VSS 1meg
Rrt rt VSS 1meg
.ends
