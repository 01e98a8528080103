* ldo_fbpec: low-quiescent LDO with an FVF-based PSRR booster, hand-written
* schematic. Every X line names a primitive of the block's parameter table
* (tcl/lubrailkit/ldo_fbpec.tcl), whose subcircuits make writes to build/spice.

* Bias cell, after Fig. 8 of "Low quiescent current LDO with FVF-based PSRR
* enhanced circuit for EEG recording wearable devices" (section 4). MP7 has
* eight times the width of MP9 and its source on R_t, so the core runs in
* weak inversion at n Vt ln 8 across R_t. MP6, a long diode with its
* source on R_t too, sets PC so that MP7 keeps about 0.1 V over its Vdsat,
* and MN7's current flows in R_t as well. MP8 and MN9 cascode the two core
* devices whose drains would otherwise follow VIN. MN11, a long diode, sets
* NC for every NMOS cascode. The middle tap of R_t is left open.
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

* start-up: MB keeps SU high until MD carries the core's current. MB's gate
* is on NC, which is at VSS in the dead state and cuts MB's current to a
* quarter at tt once the core runs.
XMB su nc VIN VIN ldo_bleed
XMS1 pb su nb VSS ldo_start
.ends

.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
* The FBPEC's bias output sinks its current from VIN until the FBPEC is in
* the netlist. EN_FBPEC is not connected yet.
xbias VIN VSS tail gate VIN ldo_bias

* First stage: VREF on the load's diode side, the divider tap on the
* output side, because the second stage inverts
XPAIR d1 x VREF fb tail VSS ldo_pair
XLOAD d1 x VIN VIN ldo_load

* Second stage, loaded by the bias cell's cascoded sink on the gate
XCS gate x VIN VIN ldo_cs

* Pass array and output capacitor
XMP VOUT gate VIN VIN ldo_mp
XCOUT VOUT VSS VSS ldo_cout

* Miller networks. Both top plates face the gate, so the bottom plate's
* capacitance to the shield lands on R_m's node and on VOUT.
XRM x rm_spare rm VSS ldo_rm
XCM gate rm VSS ldo_cm
XRC gate rc_spare rc VSS ldo_rc
XCC rc VOUT VSS ldo_cc

* Feedback divider from the Kelvin sense, tap 10 of 16
XFB VSS fb VSENSE VSS ldo_fb
.ends
