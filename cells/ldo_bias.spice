* ldo_bias: bias cell of ldo_fbpec, hand-written schematic. Every X line
* names a primitive of the block's parameter table
* (tcl/lubrailkit/ldo_fbpec.tcl).

* Bias cell, after Fig. 8 of "Low quiescent current LDO with FVF-based PSRR
* enhanced circuit for EEG recording wearable devices" (section 4). MP7 has
* eight times the width of MP9 and its source on R_t, so the core runs in
* weak inversion at n Vt ln 8 across R_t. MP6, a long diode with its
* source on R_t too, sets PC so that MP7 keeps about 0.1 V over its Vdsat,
* and MN7's current flows in R_t as well. MP8 and MN9 cascode the two core
* devices whose drains would otherwise follow VIN. MN11, a long diode, sets
* NC for every NMOS cascode. The middle tap of R_t is left open.
.subckt ldo_bias VIN VSS ITAIL ISINK IFVF IREP
* PMOS mirror: MP9 (diode), MP7 (8x, source on R_t), MP10 (feeds NC)
XP pb a1 nc VIN rt VIN VIN ldo_bias_p
XRT rt rt_spare VIN VSS ldo_rt
XMP8 nb pc a1 VIN ldo_mp8
XMP6 pc pc rt VIN ldo_mp6

* NMOS mirror: MN8 (diode), MN10, MN7 (feeds PC), tail, sink, the FBPEC's
* FVF and replica, MD
XN nb n10 pc ITAIL sink_low fvf_low IREP su VSS VSS ldo_bias_n
XMN9 pb nc n10 VSS ldo_mn9
XMN11 nc nc VSS VSS ldo_mn11
XSINK ISINK nc sink_low VSS ldo_sink_cascode
XFBPEC IFVF nc fvf_low VSS ldo_fbpec_cascode

* start-up: MB keeps SU high until MD carries the core's current. MB's gate
* is on NC, which is at VSS in the dead state and cuts MB's current to a
* quarter at tt once the core runs.
XMB su nc VIN VIN ldo_bleed
XMS1 pb su nb VSS ldo_start
.ends
