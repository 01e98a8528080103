* Stand-in for ldo_fbpec in the tests of the start-up bench: a fixed
* current of stub_ua flows in a real R_t, so the bench reads back exactly
* that current. The bias cell's other nets only carry the bench's probes.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
xbias VIN VSS stub_bias
.ends

.subckt stub_bias VIN VSS
XRT rt rt_spare VIN VSS ldo_rt
IRT rt VSS dc {stub_ua * 1e-6}
XMB su VSS VIN VIN ldo_bleed
Rsu su VSS 1meg
Rnb nb VSS 1meg
Rpb pb VSS 1meg
Rpc pc VSS 1meg
Rnc nc VSS 1meg
.ends
