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

* Switch to C_B
XSWB bp sw b VSS fb_switch
XCB GATE bp VSS fb_cb

* Fast settling. Until the timer runs out, MRA and MRS are bypassed, and
* a copy of the replica's current sets a diode that copies MN3, so that
* node ref stands at node B's DC point. C_B's plate joins ref only once
* the timer's ramp has passed a high threshold (hold), so that ref has
* settled by then. The plate floats while EN is low and leaks towards
* VSS, by about 0.14 V in 1 ms at ff_hot, so it reaches ref through
* MPLM, about 56 kOhm in triode at tt, which spreads the plate's move
* over some 0.4 us.
* MPLM's channel stays on the plate with EN high and loads the gate
* through C_B, so MPLM is short: at 0.3/40 um it added 0.28 pF at 1 MHz.
* Its gate stays on VIN. Switched by hold, its channel's charge reached
* the plate as hold fell, and VOUT moved by 245 mV at ff_hot.
* MPLM sits at the plate and the switch MPLS at ref: the other way round,
* the charge on MPLM's gate and MPLR's joined the plate at once, and
* VOUT dipped by 58 mV at ff_hot with 1 mA when EN rose after 1 ms low.
* The switch is small, so that its gate's edge moves little charge.
XFSA a fs_n ar VIN fb_fast_in
XFSS g3 fs b VSS fb_fast_servo
XPLC leg ar VIN VIN fb_plate_src
XPLL leg fs ref VSS fb_plate_leg
XPLR ref ref VSS VSS fb_plate_ref
XPLM bp VIN mid VSS fb_plate_r
XPLS mid hold ref VSS fb_plate_set

* Timer: C_t is held at VIN while the bias is off, and a copy of the
* replica's current, turned over by MTMD and MTMS, discharges it once the
* bias is on. The Schmitt trigger's output rises at its lower threshold,
* and its inverter gives st, which falls when the timer runs out. The
* timer runs down towards VSS rather than up towards VIN: with EN high, C_t
* ends at VSS, where .op's gmin stepping holds it from the first step on.
* Charged towards VIN, the node crossed the trigger's thresholds during
* the stepping, and .op found no DC point in 20 of 60 mismatch samples.
XTS tm ar VIN VIN fb_timer_src
XTMD tm tm VSS VSS fb_timer_mirror
XTMS t tm VSS VSS fb_timer_sink
XTR t en_bias VIN VIN fb_timer_reset
XTC t VSS VSS fb_timer_cap
XSTP1 stp t VIN VIN fb_st_p1
XSTP2 sto t stp VIN fb_st_p2
XSTP3 VSS sto stp VIN fb_st_p3
XSTN1 stn t VSS VSS fb_st_n1
XSTN2 sto t stn VSS fb_st_n2
XSTN3 VIN sto stn VSS fb_st_n3
XSTIP st sto VIN VIN fb_st_inv_p
XSTIN st sto VSS VSS fb_st_inv_n

* Sequencer logic. The switch closes on EN and the timer (sw), and the
* bias stays on while EN or the switch is on (en_bias), so on EN's
* falling edge the switch opens before the bias is gated. Fast settling
* runs while the bias is on and the timer has not run out (fs).
XENIP en_n EN VIN VIN fb_en_inv_p
XENIN en_n EN VSS VSS fb_en_inv_n
XSWP1 swp en_n VIN VIN fb_sw_p1
XSWP2 sw st swp VIN fb_sw_p2
XSWN1 sw en_n VSS VSS fb_sw_n1
XSWN2 sw st VSS VSS fb_sw_n2
XENBP1 enbp EN VIN VIN fb_enb_p1
XENBP2 enb sw enbp VIN fb_enb_p2
XENBN1 enb EN VSS VSS fb_enb_n1
XENBN2 enb sw VSS VSS fb_enb_n2
XBIASP en_bias enb VIN VIN fb_bias_p
XBIASN en_bias enb VSS VSS fb_bias_n
XFSP1 fs_n en_bias VIN VIN fb_fs_p1
XFSP2 fs_n st VIN VIN fb_fs_p2
XFSN1 fs_n en_bias fsm VSS fb_fs_n1
XFSN2 fsm st VSS VSS fb_fs_n2
XFSBP fs fs_n VIN VIN fb_fsb_p
XFSBN fs fs_n VSS VSS fb_fsb_n
* hold = NOR(fs_n, tl), where tl follows t through an inverter skewed to
* a high threshold (th) and a plain one, so that tl falls once t has run
* down past that threshold
XTLP th t VIN VIN fb_tl_p
XTLN th t VSS VSS fb_tl_n
XTLBP tl th VIN VIN fb_tlb_p
XTLBN tl th VSS VSS fb_tlb_n
XHDP1 hdp fs_n VIN VIN fb_hold_p1
XHDP2 hold tl hdp VIN fb_hold_p2
XHDN1 hold fs_n VSS VSS fb_hold_n1
XHDN2 hold tl VSS VSS fb_hold_n2

* Bias off: en_bias low cuts both bias sinks and pulls the PMOS gates to
* VIN. It also pulls node A, MRA's gate, node C and the replica's node C
* to VIN, since nothing else holds them once the currents stop: at
* ss_cold, .op of the block found no DC point with them floating. MOFFA
* is long for less leakage into node A with EN high, and weak so that
* node A rises over some microseconds when EN falls: node A reaches VOUT
* through C_in, and a fast pull lifted VOUT by 25 to 31 mV at no load.
* For the same reason as MOFFA's length, enb pulls node B to VSS
* and ties C_h and the servo's gate line to node B. Tied to VSS, those
* two leaked enough at ff_hot with EN high to move node B by 84 mV
* through the servo's 44 MOhm. C_B's plate is left floating, because
* held it would hang C_B on the gate with EN low.
XENF d en_bias IFVF VSS fb_en_fvf
XENR vga en_bias IREP VSS fb_en_rep
XOFFF d en_bias VIN VIN fb_off_fvf
XOFFR ar en_bias VIN VIN fb_off_rep
XOFFA a en_bias VIN VIN fb_off_in
XOFFG vga en_bias VIN VIN fb_off_ra
XOFFC c en_bias VIN VIN fb_off_shunt
XOFFCR cr en_bias VIN VIN fb_off_rep_shunt
XOFFB b enb VSS VSS fb_off_node_b
XOFFH g3 enb b VSS fb_off_hold
XOFFS vgs enb b VSS fb_off_servo
.ends
