* Stand-in for ldo_fbpec in the tests of the noise bench. VOUT is the tap
* of two resistors from VIN, each in an instance of its own, so the output
* noise is their thermal noise alone. The bias cell's nets, the pass gate
* and x only carry the nodesets and reach VOUT from nowhere.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
xtop VIN VOUT noise_stub_r r={stub_top}
xbottom VOUT VSS noise_stub_r r={stub_bottom}
xbias VSS noise_stub_bias
Rgate gate VSS 1meg
Rx x VSS 1meg
.ends

.subckt noise_stub_r a b r=10k
R1 a b {r}
.ends

.subckt noise_stub_bias VSS
Rnb nb VSS 1meg
Rpb pb VSS 1meg
Rpc pc VSS 1meg
Rnc nc VSS 1meg
Rsu su VSS 1meg
Rrt rt VSS 1meg
.ends
