* Stand-in for ldo_fbpec in the tests of the step bench. VOUT is 0.9 V
* less a dip that saturates at 10 uA of load, plus a kick on unload and
* the FBPEC's EN glitches. The pass gate is held inside its band.
* The bench's .nodeset names the gate, node X and six nets of the bias
* cell, which resistors load here: with the KLU solver, ngspice finds no
* DC point when a .nodeset names a net that does not exist or that only
* voltage sources touch.
.subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC
VGATE gate VSS dc 0.6
RGATE gate VSS 1k
RX x VSS 1k
xbias VSS step_stub_bias
xfbpec VSS EN_FBPEC scale glitch step_stub_fbpec

* Load seen through VMEAS: share of the dip, and the glitches' scale of
* 0.25, 0.5 and 1 at no load, 10 uA and 1 mA. Both ignore the first 1 uA,
* which holds the sink's leakage and the slow tail of its mirror as the
* reference current falls to zero.
BSHARE share VSS V = max(min((i(VMEAS) - 1u) / 9u, 1), 0)
BSCALE scale VSS V = 0.25 + 0.25 * max(min((i(VMEAS) - 1u) / 4u, 1), 0)
+ + 0.5 * max(min((i(VMEAS) - 0.1m) / 0.4m, 1), 0)

* Kick on unload, from a 10 us high-pass of the share, negative half only
CKICK share kick 1n
RKICK kick VSS 10k

BOUT source VSS V = 0.9 - 50m * V(share) + 40m * max(-V(kick), 0) + V(glitch)
VMEAS source VOUT dc 0
.ends

.subckt step_stub_bias VSS
RNB nb VSS 1k
RPB pb VSS 1k
RPC pc VSS 1k
RNC nc VSS 1k
RSU su VSS 1k
RRT rt VSS 1k
.ends

* The switch gate follows EN 60 us late through a matched line, whose
* breakpoint limits keep the edges sharp. The glitch lasts from an EN
* edge to the switch's edge. Node A follows EN 20 us late, with a second
* step of 0.9 mV 30 us late, and node B follows half of EN 40 us late.
.subckt step_stub_fbpec VSS EN SCALE GLITCH
ECOPY en_copy VSS EN VSS 1
TSWITCH en_copy VSS sw VSS z0=50 td=60u rel=0.01 abs=0.01
RSWITCH sw VSS 50
BGLITCH GLITCH VSS V = (V(en_copy) - V(sw)) / {vdd} * V(SCALE)
+ * (V(en_copy) < V(sw) ? -12m : 21m)
TA en_copy VSS a_first VSS z0=50 td=20u rel=0.01 abs=0.01
RA a_first VSS 50
TA_LATE en_copy VSS a_late VSS z0=50 td=30u rel=0.01 abs=0.01
RA_LATE a_late VSS 50
BA a VSS V = V(a_first) + 0.9m * V(a_late) / {vdd}
EB b_drive VSS en_copy VSS 0.5
TB b_drive VSS b VSS z0=50 td=40u rel=0.01 abs=0.01
RB b VSS 50
.ends
