* Stand-in for ldo_fbpec with no DC point: the PSRR stand-in, and a node
* that a 1 nA source charges into a capacitor and nothing else holds. .op
* cannot solve it, and a transient run from zero would end at some 10 mV.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
xbias VIN VSS psrr_no_dc_bias
BGAIN gain VSS V = V(EN_FBPEC, VSS) > {vdd / 2} ? {stub_on} : {stub_off}
BRIPPLE ripple VSS V = V(VIN, VSS) - {vdd}
BFOLLOW follow VSS V = V(gain, VSS) * (V(VIN, VSS) + {stub_cubic} * V(ripple, VSS) * V(ripple, VSS) * V(ripple, VSS))
RPOLE follow VOUT 1k
CPOLE VOUT VSS 1.591549n
Rgate gate VSS 1meg
Rx x VSS 1meg
ISTUCK VSS stuck dc 1n
CSTUCK stuck VSS 1p
.ends

.subckt psrr_no_dc_bias VIN VSS
Rnb nb VSS 1meg
Rpb pb VSS 1meg
Rpc pc VSS 1meg
Rnc nc VSS 1meg
Rsu su VSS 1meg
Rrt rt VSS 1meg
.ends
