* ldo_fbpec: low-quiescent LDO with an FVF-based PSRR booster, hand-written
* schematic. Every X line names a primitive of the block's parameter table
* (tcl/lubrailkit/ldo_fbpec.tcl), whose subcircuits make writes to build/spice.

* Bias cell: a weak-inversion beta multiplier. MP7 has eight times the
* width of MP9 and its source on R_t, so R_t carries a current that is
* PTAT over R_t. MP8 and MN9 cascode the two devices whose drains would
* follow VIN. The start-up pulls PB towards NB while the core is dead and
* is released by MD, a branch of the NMOS mirror.
.subckt ldo_bias VIN VSS ITAIL ISINK IFBPEC
* PMOS mirror: MP9 (diode), MP7 (8x, source on R_t), MP10 (feeds NC)
XP pb a1 nc VIN rt VIN VIN ldo_bias_p
XRT rt rt_spare VIN VSS ldo_rt
XMP8 nb pc a1 VIN ldo_mp8
XMP6 pc pc rt VIN ldo_mp6

* NMOS mirror: MN8 (diode), MN10, MN7 (feeds PC), tail, sink, FBPEC, MD
XN nb n10 pc ITAIL sink_low fbpec_low su VSS VSS ldo_bias_n
XMN9 pb nc n10 VSS ldo_mn9
XMN11 nc nc VSS VSS ldo_mn11
XSINK ISINK nc sink_low VSS ldo_sink_cascode
XFBPEC IFBPEC nc fbpec_low VSS ldo_fbpec_cascode

* start-up: MB keeps SU high until MD carries the core's current
XMB su VSS VIN VIN ldo_bleed
XMS1 pb su nb VSS ldo_start
.ends

.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
* The bias outputs sink their currents from VIN until the amplifier and
* the FBPEC that they feed are in the netlist.
xbias VIN VSS VIN VIN VIN ldo_bias
.ends
