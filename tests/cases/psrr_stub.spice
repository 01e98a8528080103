* Stand-in for ldo_fbpec in the tests of the PSRR benches. VOUT follows VIN
* through a gain that EN_FBPEC selects, then one RC pole at 100 kHz. The
* cubic term is flat at the operating point, so only the transient sees it.
* The bias cell's nets, the pass gate and x only carry the nodesets.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
xbias VIN VSS psrr_stub_bias
BGAIN gain VSS V = V(EN_FBPEC, VSS) > {vdd / 2} ? {stub_on} : {stub_off}
BRIPPLE ripple VSS V = V(VIN, VSS) - {vdd}
BFOLLOW follow VSS V = V(gain, VSS) * (V(VIN, VSS) + {stub_cubic} * V(ripple, VSS) * V(ripple, VSS) * V(ripple, VSS))
RPOLE follow VOUT 1k
CPOLE VOUT VSS 1.591549n
Rgate gate VSS 1meg
Rx x VSS 1meg
.ends

.subckt psrr_stub_bias VIN VSS
Rnb nb VSS 1meg
Rpb pb VSS 1meg
Rpc pc VSS 1meg
Rnc nc VSS 1meg
Rsu su VSS 1meg
Rrt rt VSS 1meg
.ends
