* Stand-in for ldo_fbpec with VOUT left undriven: the pole network hangs on
* a net of its own, so nothing reaches VOUT from VIN.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
xbias VIN VSS psrr_undriven_bias
BFOLLOW follow VSS V = 0.1 * V(VIN, VSS)
RPOLE follow pole 1k
CPOLE pole VSS 1.591549n
Rgate gate VSS 1meg
Rx x VSS 1meg
.ends

.subckt psrr_undriven_bias VIN VSS
Rnb nb VSS 1meg
Rpb pb VSS 1meg
Rpc pc VSS 1meg
Rnc nc VSS 1meg
Rsu su VSS 1meg
Rrt rt VSS 1meg
.ends
