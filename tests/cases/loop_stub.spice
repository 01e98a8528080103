* Stand-in for ldo_fbpec in the tests of the loop benches. Three 1 mS
* stages into 1 kOhm, then an ideal buffer behind stub_rout, so the loop
* gain is stub_gain / ((1 + jf/stub_f1) (1 + jf/stub_f2) (1 + jf/stub_f3))
* with 1 GOhm on VSENSE and whatever the bench hangs on VSENSE and VOUT.
* The tap node fb follows VSENSE, so the gain from fb to x is stub_gain
* and from x to gate is 1 at low frequency. The bias cell's nets only
* carry the bench's .nodeset lines.
*
* The FBPEC stand-in drives stub_fbgm times VSENSE into node b, which has
* stub_rb to VSS and reaches the gate through C_B, two units of stub_cb / 2
* each behind 55 mOhm as in the kit's cap_cmim. With the gate held, the
* current into it is stub_fbgm stub_rb / (stub_rb + 1 / (j w stub_cb)).
* Next to the 1 kOhm at the gate, b's branch of 100 kOhm and more moves
* the loop by less than 1 percent.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
Rsense VSENSE VSS 1g
Efb fb VSS VSENSE VSS 1

* stages, one pole each. stub_gout feeds VOUT back into the gate, a
* second path to the gate besides VSENSE's, as C_c gives in the block.
G1 VSS x VREF VSENSE {stub_gain * 1m}
R1 x VSS 1k
C1 x VSS {1 / (6.283185307179586 * 1000 * stub_f1)}
G2 VSS gate x VSS 1m
Gout gate VSS VOUT VSS {stub_gout}
R2 gate VSS 1k
C2 gate VSS {1 / (6.283185307179586 * 1000 * stub_f2)}
G3 VSS third gate VSS 1m
R3 third VSS 1k
C3 third VSS {1 / (6.283185307179586 * 1000 * stub_f3)}

* output
E1 drive VSS third VSS 1
Rout drive VOUT {stub_rout}

xbias VSS loop_stub_bias
xfbpec VSENSE gate VSS loop_stub_fbpec
.ends

.subckt loop_stub_fbpec SENSE GATE VSS
Gfb VSS b SENSE VSS {stub_fbgm}
Rb b VSS {stub_rb}
xcb GATE b loop_stub_cb
.ends

.subckt loop_stub_cb T B
xc1 T B loop_stub_unit
xc2 T B loop_stub_unit
.ends

.subckt loop_stub_unit PLUS MINUS
R1 PLUS 1 55m
C1 1 MINUS {stub_cb / 2}
.ends

.subckt loop_stub_bias VSS
Rnb nb VSS 1meg
Rpb pb VSS 1meg
Rpc pc VSS 1meg
Rnc nc VSS 1meg
Rsu su VSS 1meg
Rrt rt VSS 1meg
.ends
