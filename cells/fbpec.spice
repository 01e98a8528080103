* fbpec: FVF-based PSRR booster of ldo_fbpec, hand-written schematic. Every
* X line names a part of the FBPEC's parameter table
* (tcl/lubrailkit/ldo_fbpec.tcl, fbpec_parts).

* After Fig. 2 of "Low quiescent current LDO with FVF-based PSRR enhanced
* circuit for EEG recording wearable devices" (section 2), with the FVF
* turned over to PMOS so that its shunt device has the headroom of a PMOS
* threshold. The FVF copies node A onto node C, and the current of R_s and
* C_cap at node C flows through the shunt device MP2 (D1 of the mirror).
* The mirror's output (D2, five times MP2) drives node B, which reaches
* the pass gate through the switch and C_B. IFVF and IREP are the bias
* cell's sinks for the FVF and the replica.
.subckt fbpec VIN VSS SENSE GATE EN IFVF IREP
* FVF, mirror and series R_s, C_cap
XMIRROR c b d VIN VIN fb_mirror
XMP1 d a c c fb_in
XRS c rs_spare s VSS fb_rs
XCCAP s VSS VSS fb_ccap

* Input coupling. Node A takes its DC level from a replica of MP2 and MP1
* through MRA, a PMOS held in weak inversion by MGA, which carries the
* replica's current. MRA's resistance then follows Vt over that current.
XCIN a SENSE VSS fb_cin
XMP2R cr ar VIN VIN fb_rep_shunt
XMP1R ar ar cr cr fb_rep_in
XMGA vga vga ar ar fb_ra_bias
XMRA a vga ar ar fb_ra

* Load of node B, with a slow servo: MRS, held like MRA, and C_h make
* MN3 a diode at DC and a current source above the servo's corner
XMN3 b g3 VSS VSS fb_load
XCH g3 VSS VSS fb_hold
XMPS vgs ar VIN VIN fb_servo_set
XMGS vgs vgs b VSS fb_servo_bias
XMRS g3 vgs b VSS fb_servo_r

* Switch to C_B, and the hold of C_B's bottom plate while it is open
XSWB bp EN b VSS fb_switch
XMH bp vgs b VSS fb_plate_hold
XCB GATE bp VSS fb_cb

* Enable: EN low cuts both bias sinks and pulls the PMOS gates to VIN.
* It also pulls node A, MRA's gate, node C and the replica's node C to
* VIN, since nothing else holds them once the currents stop: at ss_cold,
* .op of the block found no DC point with them floating. MOFFA is long
* for less leakage into node A with EN high, which still lifts node A by
* 7 mV at ff_hot. For the same reason EN's complement pulls node B to
* VSS and ties C_h and the servo's gate line to node B. Tied to VSS, those
* two leaked enough at ff_hot with EN high to move node B by 84 mV through
* the servo's 44 MOhm. C_B's bottom plate is left floating, because held
* it would hang C_B on the gate with EN low.
XENF d EN IFVF VSS fb_en_fvf
XENR vga EN IREP VSS fb_en_rep
XOFFF d EN VIN VIN fb_off_fvf
XOFFR ar EN VIN VIN fb_off_rep
XOFFA a EN VIN VIN fb_off_in
XOFFG vga EN VIN VIN fb_off_ra
XOFFC c EN VIN VIN fb_off_shunt
XOFFCR cr EN VIN VIN fb_off_rep_shunt
XENBP enb EN VIN VIN fb_enb_p
XENBN enb EN VSS VSS fb_enb_n
XOFFB b enb VSS VSS fb_off_node_b
XOFFH g3 enb b VSS fb_off_hold
XOFFS vgs enb b VSS fb_off_servo
.ends
