* ldo_fbpec: low-quiescent LDO with an FVF-based PSRR booster, hand-written
* schematic. Every X line names a primitive of the block's parameter table
* (tcl/lubrailkit/ldo_fbpec.tcl), whose subcircuits make writes to build/spice.

.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
* Bias cell: the tail, the gate's sink and the FBPEC's two bias sinks
xbias VIN VSS tail gate ifvf irep ldo_bias

* FBPEC: its FVF senses VSENSE, node B drives the pass gate through C_B
xfbpec VIN VSS VSENSE gate EN_FBPEC ifvf irep fbpec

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
