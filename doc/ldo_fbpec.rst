=========
ldo_fbpec
=========

The regulator's schematic is ``cells/ldo_fbpec.spice``, a hand-written
netlist with the block's pins (VIN, VSS, VOUT, VSENSE, VREF, EN_FBPEC). It
instantiates the bias cell of ``cells/ldo_bias.spice`` and parts of the
block's parameter table, ``tcl/lubrailkit/ldo_fbpec.tcl``. The FBPEC is a
cell of its own, ``cells/fbpec.spice``, with its own list in the same
table. ``make`` builds every
part of that table into ``build/gds`` and ``build/spice`` beside the
library's example cells, so the netlist uses exactly the subcircuits that
the layout will draw. Every part is a listed cell of
``signoff/ldo_fbpec.toml`` and passes DRC, LVS and extraction on its own.
The unit tests check the netlists against the table (``block_table.tcl``).
Each X line must name a part or a subcircuit of the netlists, with as many
nodes as the part has ports and no parameters, and every part must be used
exactly once.

The netlist holds the bias cell, the two-stage error amplifier, the pass
array, the feedback divider, the two Miller networks, C_out and the
FBPEC, whose node B drives the pass gate through C_B. VOUT and VSENSE
may carry at most 20 pF of rail capacitance beside C_out. EN_FBPEC reaches
the FBPEC through its sequencer (see Sequencer), which orders the bias,
the switch to C_B and a fast-settle phase on each edge. The bias cell is
laid out (see Bias cell layout). The block and the FBPEC are listed with
``layout = ""``, so sign-off simulates the block's benches on these
schematics.

Bias cell
---------

The bias cell follows Fig. 8 of "Low quiescent current LDO with FVF-based
PSRR enhanced circuit for EEG recording wearable devices" (section 4),
with the paper's device names. It is a beta multiplier in weak inversion.
MP9 is a PMOS diode, and MP7 has eight times its width with its source on
the resistor R_t. The NMOS side is a plain 1:1 mirror (MN8, MN10), so
MP7 and MP9 carry the same current. Their gate voltages then differ by
n Vt ln 8, about 60 mV at tt, which falls across R_t. The current is PTAT
over R_t. We put R_t on the PMOS side, so that the NMOS cascode line NC
only has to clear one Vdsat above ground. The second stage's sink hangs
under the same line, and at ss_cold with 1 mA it has to pull the pass
gate down to 0.434 V.

MP8 and MN9 cascode the two core devices whose drains would otherwise
follow VIN (MP7 and MN10). MP6 is a long PMOS diode whose source also sits
on R_t. MN7 feeds it from the NMOS mirror, and its gate voltage PC keeps
MP7 at least 0.1 V over its Vdsat. MN7's current flows in R_t as well, which
halves the resistor we need. MN11 is a long NMOS diode fed by MP10, and
its gate voltage NC biases every NMOS cascode. The NMOS mirror also holds
the outputs (the error amplifier's tail, the second stage's sink, the
FBPEC's FVF and replica) and MD, the start-up detector. The sink and the
FVF's output are cascoded from NC, so their currents do not follow VIN.
The replica's output is not, because its drain sits at the gate of MGA in
the FBPEC, about 0.25 V at ss_cold. The
tail is not, because its drain has only 0.27 V at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 16 26 26 32

   * - Device
     - Part
     - Size (W/L in um)
     - Role
   * - MP9, MP7, MP10
     - ``ldo_bias_p``, ratio 1 8 1, split sources
     - 4/2 a finger
     - PMOS diode PB, core device on R_t, feed of NC
   * - MP8
     - ``ldo_mp8``
     - 2 fingers of 2/2
     - cascode of MP7, gate PC
   * - MP6
     - ``ldo_mp6``
     - 2 fingers of 0.3/15
     - diode setting PC, source on R_t
   * - MN8, MN10, MN7, tail, sink, FVF, replica, MD
     - ``ldo_bias_n``, ratio 1 1 1 4 4 2 2 4
     - 2/2 a finger
     - NMOS diode NB, core device, feed of PC, outputs, start-up detector
   * - MN9
     - ``ldo_mn9``
     - 2 fingers of 1/2
     - cascode of MN10, gate NC
   * - MN11
     - ``ldo_mn11``
     - 2 fingers of 0.3/60
     - diode setting NC
   * - sink and FVF cascodes
     - ``ldo_sink_cascode``, ``ldo_fbpec_cascode``
     - 4 fingers of 2/2, 2 fingers of 1/2
     - cascodes of the two outputs, gate NC
   * - MS1
     - ``ldo_start``
     - 2 fingers of 0.3/1
     - start-up device from PB to NB
   * - MB
     - ``ldo_bleed``
     - 2 fingers of 0.3/100
     - start-up pull-up, gate NC
   * - R_t
     - ``ldo_rt``
     - 16 rppd segments of 0.5/27, one dummy at each end
     - 222 kOhm at tt, middle tap left open

Start-up
--------

A beta multiplier also balances with no current anywhere. The paper leaves
that state with an external start-up pin. We use MS1 instead, an NMOS from
PB to NB whose gate SU is pulled up by MB and pulled down by MD. While the
cell is dead, NB and NC sit at VSS. MD is then off and MB is fully on, so
SU follows VIN, and MS1 pulls PB down and NB up together. Both halves of
the cell have to be started, because each cascode line is fed from the
other half. Once the core carries current, MD (four units, about 0.5 uA at
tt) overpowers MB, and SU falls to a few millivolts (5 mV at ff_hot). MS1's gate then sits below
its source NB, so it is off. MB's gate is on NC, which rises to about
0.45 V in the live state. That cuts MB's current to a quarter of what it
would draw with its gate at VSS at tt, and to between a seventh (ss_cold)
and a third (ff_hot) at the other corners. What the start-up still draws after
release is MB's current through MD, 53 nA at tt and 87 nA at ff_hot.

Without MS1 the cell still starts from its own leakage at tt and ff_hot,
but at ss_cold it stays dead after either ramp.

Error amplifier and pass array
------------------------------

The loop follows the section "The regulator" of the architecture. A
first stage with an NMOS input pair and a PMOS mirror load drives node X,
a PMOS common-source stage drives the pass gate from X, and the pass
array of 144 PMOS fingers drives VOUT. The divider samples VSENSE, which
the user ties to VOUT at the load, and its tap 10 of 16 feeds the pair
against VREF (0.5625 V, so VOUT settles at 0.9 V). Because the second
stage inverts, the tap goes to the pair's B side, whose drain is X, and
VREF goes to the A side, whose drain carries the load's diode. When VOUT
rises, X falls, the gate rises and the pass array gives less current.

The second stage is twice the size of one side of the load. At the
sink's current it runs at the density of the load's diode, so X sits at
the diode's voltage and the first stage has no systematic offset. The
tail and the sink are outputs of the bias cell (four units each). The
sink is cascoded from NC, which keeps the gate's resistance high and
makes the C_m fault bite (DR20 of the design review). The tail is not,
because its drain has only about 0.28 V at ss_cold.

Two Miller networks compensate the loop. R_m and C_m run from X to the
gate and set the dominant pole. R_c and C_c run from the gate to VOUT,
split the gate pole from the output pole, and put R_c's zero in the left
half plane. Both top plates (the small T strap) face the gate, so the
bottom plate's capacitance to its shield lands on R_m's node and on
VOUT, not on the gate.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Device
     - Part
     - Size
     - Role
   * - input pair
     - ``ldo_pair``, ABBA in two rows
     - 4 fingers of 2/1 um a side
     - A at VREF, B at the divider tap
   * - load
     - ``ldo_load``, ratio 2 2
     - 2 fingers of 2/2 um a side
     - PMOS mirror, diode on A's drain, output X
   * - second stage
     - ``ldo_cs``
     - 4 fingers of 2/2 um
     - PMOS common source from X to the gate
   * - pass array
     - ``ldo_mp``
     - 144 fingers of 1/0.13 um
     - PMOS from VIN to VOUT, straps for 2 mA
   * - R_m, C_m
     - ``ldo_rm``, ``ldo_cm``
     - 22 rppd segments of 0.5/27 um (305 kOhm), one MIM unit of 72.975 um (8.0 pF)
     - X to the gate, dominant pole
   * - R_c, C_c
     - ``ldo_rc``, ``ldo_cc``
     - 4 rppd segments of 1/33 um (34 kOhm), one MIM unit of 44.67 um (3.0 pF)
     - gate to VOUT, pole splitting
   * - C_out
     - ``ldo_cout``
     - three MIM units of 66.615 um (20 pF)
     - VOUT to VSS
   * - divider
     - ``ldo_fb``
     - 16 rppd segments of 1/54.5 um (225 kOhm), tap 10
     - VSENSE to VSS, 4 uA floor

The resistances are the hand figures of the rppd segment (260 Ohm a
square at res_typ with the width grown by 12 nm, and 35 Ohm um of contact
at each end), and the capacitances are those that ``lub::caparray``
writes into each view's header.

At ff_hot with no load the pass array needs only about 0.14 V of Vsg for
the divider's 4.4 uA, so the second stage's device sits about 4 mV under
its model Vdsat. It is in weak inversion there, where saturation sets in
near 4 Vt, and PSRR at 1 kHz at that point is still the highest of all
corners. The op bench prints this margin (``headroom_cs_mv``).

FBPEC
-----

The FBPEC follows Fig. 2 of the FVF paper (section 2): a flipped voltage
follower that copies VOUT's ripple onto a capacitor, a current mirror that
scales the capacitor's current, and an output node B that drives the pass
gate beside the error amplifier. It is a cell of its own,
``cells/fbpec.spice``, with the pins below, and it is measured alone by
``benches/fbpec.sp``.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Pin
     - Use
   * - VIN, VSS
     - supplies
   * - SENSE
     - VSENSE, the ripple to be cancelled
   * - GATE
     - the pass gate, through C_B
   * - EN
     - EN_FBPEC, a CMOS level in the VIN domain
   * - IFVF, IREP
     - the bias cell's two sinks, 2 units (0.25 uA at tt) each

We turned the FVF over to PMOS. In an NMOS FVF the shunt device's gate
voltage must cover both devices' saturation voltages. In our first NMOS
sizings, exploratory decks of kit devices with ideal resistors and
capacitors, it was 0.19 V at ff_hot against about 0.28 V needed, and
making the shunt device longer only moved it into moderate inversion,
where its own Vdsat grew as fast. A PMOS threshold gives the shunt device
about 0.36 V at ff_hot (the review's run, DR27 to DR32 of the design
review). MP1 (the input, its n-well on its source) and MP2 (the
shunt, gate on node D) carry the 0.25 uA that IFVF pulls out of node D.
R_s and C_cap run in series from node C to VSS. Their current flows
through MP2, and the mirror copies it five times into node B. Above the
corner of R_s and C_cap (about 50 kHz) the transconductance into the gate
is about 5 / R_s. The FVF's loop holds node C there, so MP2's own 1/gm
(261 kOhm at tt) does not add to R_s. The band ends where that loop runs
out of gain, at MP2's gm over node D's capacitance, which is why the
mirror's units are the smallest the library draws at the right density
(0.3/1.2 um).

Node A is AC-coupled from VSENSE through C_in and takes its DC level from
a replica of MP2 and MP1 at the same current density (DR4). With node A at
the replica's gate, MP1 keeps its own Vsg of headroom and MP2 keeps the
difference of the two devices' Vsg, which the 107:1 ratio of their W/L
sets. The coupling's resistor is MRA, a PMOS held in weak inversion by MGA,
a diode that carries the replica's current, so its resistance is about Vt
over a fixed share of that current (47 MOhm at every corner). The replica
is referred to VIN, so VIN's ripple reaches node A under the coupling's
corner, and we put that corner at about 1.7 kHz rather than 10 kHz. At
10 kHz the FBPEC then passes 0.70 to 0.94 uS from VIN into the gate,
under the 2 uS of DR21. With a 10 kHz corner the same path gave 4.8 uS by
hand.

Node B is loaded by MN3, whose gate G3 is held by C_h to VSS and tied to
node B through MRS, a second weak-inversion device biased like MRA. MN3 is
a diode at DC, so node B has its own DC point (about 0.52 V) whatever the
mirror's imbalance (DR14), and a current source in the band. The servo's
time constant must be long. MN3's gm over that time constant looks like an
inductor from node B, and it resonates with C_B. With the 1 kHz corner
first planned (160 us) the resonance sat near 25 kHz with a Q of about 5
by hand, and in an exploratory deck with an ideal 100 MOhm resistor and
2 pF the transconductance rose again under 20 kHz and the transadmittance
from VIN reached 2.5 uS at 10 kHz. MRS has 286 MOhm at tt, 458 MOhm at ss_cold and 44 MOhm at
ff_hot, which with C_h of 5 pF gives 1.4, 2.3 and 0.22 ms.

Node B reaches C_B's bottom plate through an NMOS switch. Before the
switch closes, the plate is joined to a copy of node B's DC point (see
Sequencer), so closing it moves little charge (DR16). EN low opens the
switch first, then opens both bias sinks and pulls node D and the
replica's gate to VIN, so the cell draws no bias current and the gate
sees C_B only through a floating plate.

.. list-table::
   :header-rows: 1
   :widths: 14 22 30 34

   * - Device
     - Part
     - Size
     - Role
   * - MP2, MP4
     - ``fb_mirror``, ratio 2 10, no diode
     - 0.3/1.2 um a finger
     - FVF shunt device and node B's driver, gate on node D
   * - MP1
     - ``fb_in``
     - 2 fingers of 8/0.3 um
     - FVF input, n-well on node C
   * - R_s
     - ``fb_rs``
     - 10 rppd segments of 1/54.5 um (141 kOhm)
     - in series with C_cap
   * - C_cap
     - ``fb_ccap``
     - 3 MIM units of 70.85 um (22.6 pF)
     - node C's ripple current
   * - C_in
     - ``fb_cin``
     - 1 MIM unit of 36.57 um (2.0 pF), top plate on node A
     - input coupling
   * - MP2R, MP1R
     - ``fb_rep_shunt``, ``fb_rep_in``
     - as MP2 and MP1
     - replica setting node A's DC level
   * - MGA, MRA
     - ``fb_ra_bias``, ``fb_ra``
     - 40 fingers of 0.3/0.3 um, 2 fingers of 0.3/24 um
     - node A's bias resistor and its gate bias
   * - MN3
     - ``fb_load``
     - 2 fingers of 0.3/8 um
     - node B's load
   * - C_h
     - ``fb_hold``
     - 1 MIM unit of 57.68 um (5.0 pF)
     - servo hold
   * - MPS, MGS, MRS
     - ``fb_servo_set``, ``fb_servo_bias``, ``fb_servo_r``
     - 2 fingers of 0.3/60 um, 160 and 2 fingers of 0.3/2 um
     - servo resistor and its gate bias (about 6 nA)
   * - switch
     - ``fb_switch``
     - 2 fingers of 0.5/0.13 um
     - node B to C_B
   * - C_B
     - ``fb_cb``
     - 2 MIM units of 50.04 um (7.5 pF), bottom plate toward node B
     - coupling to the pass gate
   * - enable
     - ``fb_en_fvf``, ``fb_en_rep``, ``fb_off_fvf``, ``fb_off_rep``,
       ``fb_off_in``, ``fb_off_ra``, ``fb_off_shunt``, ``fb_off_rep_shunt``
     - 2 fingers of 0.5/0.13 um, 2 fingers of 0.3/0.13 um, 2 fingers of
       0.3/16 um for node A
     - bias sinks' switches, pull-ups of node D, the replica's gate,
       node A, MRA's gate, node C and the replica's node C
   * - EN low
     - ``fb_off_node_b``, ``fb_off_hold``, ``fb_off_servo``
     - 2 fingers of 0.3/0.13 um, 0.3/1 um for the last two
     - node B's pull-down, and the ties of C_h and the servo's gate line
       to node B
   * - fast settling
     - ``fb_fast_in``, ``fb_fast_servo``
     - 2 fingers of 0.3/12 um, 2 fingers of 0.3/0.13 um
     - node A to the replica's gate, C_h to node B
   * - plate hold
     - ``fb_plate_src``, ``fb_plate_leg``, ``fb_plate_ref``,
       ``fb_plate_set``, ``fb_plate_r``
     - 2 fingers each of 0.3/2, 0.3/0.13, 0.3/56, 0.3/0.13 and 0.3/5 um
     - copy of the replica's current, its switch, the diode that copies
       MN3, the plate's switch and its series device
   * - timer
     - ``fb_timer_src``, ``fb_timer_mirror``, ``fb_timer_sink``,
       ``fb_timer_reset``, ``fb_timer_cap``
     - 2 fingers of 0.3/60 um, 2 fingers each of 0.3/4 um (NMOS),
       2 fingers of 0.3/0.13 um (PMOS), 1 MIM unit of 25.8 um (1.0 pF)
     - copy of the replica's current, the NMOS mirror that turns it into
       C_t's sink, C_t's reset to VIN, C_t
   * - Schmitt trigger
     - ``fb_st_p1`` to ``fb_st_p3``, ``fb_st_n1`` to ``fb_st_n3``,
       ``fb_st_inv_p``, ``fb_st_inv_n``
     - 2 fingers of 0.3/1 um, 0.3/0.5 um for the feedback pair,
       0.3/0.13 um for the inverter
     - ends the fast-settle phase at C_t's lower threshold; its inverter
       gives st
   * - logic
     - ``fb_en_inv_*``, ``fb_sw_*``, ``fb_enb_*``, ``fb_bias_*``,
       ``fb_fs_*``, ``fb_fsb_*``, ``fb_tl_*``, ``fb_tlb_*``, ``fb_hold_*``
     - 2 fingers of 0.3/0.13 um; the high-threshold inverter 2 fingers of
       1/0.13 um (PMOS) and 0.3/20 um (NMOS)
     - EN's inverter, the NOR gates of sw, enb and hold, the inverter of
       en_bias, the NAND and inverter of fs, and C_t's high threshold
       with its inverter

R_s, C_cap, C_in and C_B are chosen by the sizing script (see FBPEC
sizing). Before it, with C_cap of 22.1 pF and C_B of 10 pF, the parts took
about 33,900 um2 as drawn, C_cap 16,500 and C_B 7,700 of it, in a DRC,
LVS and extraction run of all 22 parts on a scratch configuration at
commit c34aca5.

Sequencer
~~~~~~~~~

EN_FBPEC is a CMOS input in the VIN domain. With EN high, PSRR reaches
the figures of rows 5 and 6 (``psrr_100k_on`` and ``fbpec_gain_100k``)
once node B has returned to its point, which after a long time low takes
up to milliseconds. At ff, 1.32 V and -20 C,
PSRR at 100 kHz is under 20 dB for a while after the switch has closed.
The sequencer is built from the library's primitives (table above), with
no kit standard cell, and its logic is

- sw = NOR(NOT EN, st): the switch closes on EN and the timer;
- enb = NOR(EN, sw), en_bias = NOT enb: the bias stays on while EN or
  the switch is on, so on EN's falling edge the switch opens before the
  bias is gated, and enb resets the timer;
- fs = en_bias AND st: the fast-settle phase runs from the bias's release
  until the timer runs out;
- hold = fs AND NOT tl: the plate joins its reference once C_t has run
  down past a high threshold.

On EN's rising edge the bias is released and fs rises. MFSA (0.3/12 um)
ties node A to the replica's gate, so node A settles through the
replica rather than through MRA's 47 MOhm and C_in (94 us), slowly enough
that C_in moves VOUT little. MFSS ties C_h to node B, so MN3 is a diode
and node B settles at once after a short time low. After a long time low
it can be left short of its point, and it then returns through the servo
(0.22 to 2.3 ms). A copy of the replica's current runs a diode that copies MN3
(node ref), which reaches node B's DC point within a few microseconds.
C_t (1.0 pF) is held at VIN while the bias is off. Once the bias is on, a
copy of the replica's current, turned over by an NMOS mirror, runs it
down. When C_t has fallen past the high-threshold inverter, a small
switch joins ref to MPLM, a 0.3/5 um device in triode (56 kOhm at tt)
whose other end is on the plate. The inverter's NMOS has 1/500 of its PMOS's W/L, which
puts its threshold well above the trigger's lower one, so ref has most of
the timer's run to settle before the plate joins it. The plate floats
while EN is low and leaks towards VSS, by about 0.14 V in 1 ms at ff_hot
(the step bench's 1 mA toggle alone at ff_hot, run by hand on the
netlist of commit 8d29ed5 with MPLM and MPLS in their earlier places), so
MPLM spreads its move over about 0.4 us with C_B, which the loop follows.
MPLM's gate is on VIN, so its channel stays on the plate with EN high and
loads the gate through C_B. That is why it is short (see Load on the pass
gate). At
C_t's lower threshold the Schmitt trigger ends fs and closes the switch.
The timer cannot hang: it does not compare two voltages, and the step
bench gives its delay against a 400 us time-out (``case_en_delay``).

C_t runs down, not up, for the sake of the DC point. Charged from VSS
towards VIN, it ended at VIN with EN high, held there by a current of a
few nA only, and .op's gmin stepping, which starts with every node pulled
towards VSS, crossed the Schmitt trigger's thresholds on its way. The op
bench then found no DC point in 20 of 60 mismatch samples at tt with EN
high (``signoff sim`` of the op bench at commit 7136c9b). Run down, C_t
ends at VSS, where gmin stepping holds it from the first step, and the
op bench found every DC point at the three corners, 30 mismatch samples
each included (``signoff sim`` of the op bench at commit b99dd5b).

Four earlier versions failed in the step bench or in exploratory decks
and were changed. A plate held by a hard switch from the start kicked the
gate through the charge that ref took, and VOUT rose by 190 mV for 20 ns
at tt. A diode on the plate with a switched source did the same through
its gate's capacitance (VOUT to 1.03 V), and a long switch at the plate
kicked it through its gate's edge (VOUT to 0.72 V at ff_hot). With MPLM
on ref's side and the switch at the plate, the charge on the gates of
MPLM and the ref diode joined the plate at once, and VOUT dipped by
58 mV within 10 ns at ff_hot with 1 mA when EN rose after 1 ms low (the
same hand run); with the switch on ref's side the largest move on that
edge is 15.4 mV (``signoff sim`` of the step bench at commit 8d29ed5),
and 12.4 mV with MPLM at 0.3/5 um (commit 390f94c).
MOFFA, first 0.3/1 um, lifted VOUT by 25 to 31 mV at no load on EN's
falling edge through C_in, and is now 0.3/16 um.

The step bench's integration is set for each part. The trapezoidal rule
rings on node B while MFSS ties it to C_h, and then stops at the timer's
edge, so the EN toggles use Gear. Gear stopped at tt where node B rails
after the load step, so the load steps use the trapezoidal rule. Both use
trtol = 1 and gmin = 1e-13, a stricter truncation error and less added
conductance than ngspice's defaults, with which ngspice stopped at some
corners with a time step too small. The toggles also take at most 0.5 us
a step. The Schmitt trigger's flip and the edges after it take about
1 ns; when a step of up to 5 us ran across them and failed, ngspice cut
the step down to 1e-17 s without converging again (trouble at the bias
cell's node PB), at each corner in some toggle, and which toggle changed
with every small change to the options. Hand runs of the whole deck at
the three corners with at most 1 us and 0.5 us a step ran through.
Since MPLM was shortened the load steps take at most 0.5 us a step too.
With 2 us the load step at ss_cold stopped at 27 us with a time step too
small (trouble at PB), where MPLM only hangs on the plate, and 0.5 us,
Gear or a 1 TOhm shunt on every node each carried it through (hand runs
of that part of the deck at commit fb10708 with MPLM at 0.3/10 um).

FBPEC bench
~~~~~~~~~~~

``benches/fbpec.sp`` runs the FBPEC with the bias cell on a supply of its
own, so that the FBPEC's current is its VIN pin's. VSENSE sits at 0.9 V
and the gate side is held by a source at the pass gate's DC voltage for
the corner and load. The bench finds that voltage on a replica of the
pass array with its drain at 0.9 V, by a DC sweep of the replica's gate to
where it carries the load and the divider's 4 uA. The FBPEC's output is
AC-coupled, so that voltage only biases C_B's top plate.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``gm_10k_us`` to ``gm_10meg_us``
     - current into the gate side over VSENSE's ripple, at 10 kHz, 100 kHz,
       1 MHz and 10 MHz
   * - ``gm_100k_deg``
     - its phase at 100 kHz, positive when a rise at VSENSE pushes current
       into the gate
   * - ``gm_peak_us``
     - the largest of it from 100 kHz to 10 MHz
   * - ``corner_khz``, ``pole_mhz``
     - where it falls 3 dB under its 100 kHz value, below and above
   * - ``vin_1k_us`` and so on
     - current into the gate side over VIN's ripple
   * - ``cgate_pf``
     - the gate side's admittance at 1 MHz over 2 pi f, all of it counted as
       capacitance
   * - ``fbpec_ua``, ``gate_dc_na``
     - the FBPEC's current from VIN, and its DC current into the gate side
   * - ``headroom_fvf_in_mv``, ``headroom_fvf_shunt_mv``
     - Vds minus Vdsat of MP1 and MP2
   * - ``gm_diode_us``, ``coupling_100k``
     - MP2's gm, and node A's share of VSENSE's ripple at 100 kHz
   * - ``input_r_mohm``, ``servo_r_mohm``, ``load_gm_us``
     - MRA's and MRS's resistance, and MN3's gm

The sweep has 20 points a decade, with the four frequencies on grid
points, and the edges are interpolated in log f. The unit tests
(``tests/unit/fbpec_bench.tcl``) run the bench on a stand-in FBPEC
(``tests/cases/fbpec_stub.spice``) whose band is a first-order high pass
and low pass, with two tanks for humps. By hand its corner lies at 70.5
and 69.5 kHz and its pole at 4.95 MHz, and the bench must read each within
0.2 percent. Two humps of equal height and of 46 and 40 uS in both orders
must give the largest grid value computed by hand. A stand-in whose output
reaches no pin gets no edges, and one that shorts the gate side gets no
band figures at all. On the cell at tt and no load, ``gm_100k_us`` is
held within 10 percent of 5 over the impedance of R_s and C_cap at
100 kHz (segments of 14072 Ohm, and the total in C_cap's view) times
``coupling_100k``, and its phase within 10 degrees of that impedance's.
At commit 0ed77be that gave 32.24 uS and 28.7 degrees against 31.31 uS
and 26.6 degrees by hand, with a coupling of 0.985. MP4 sits about 0.5 V
deeper than MP2, so the mirror passes a little more than 5. Adding MP2's
1/gm (3.83 uS) to R_s would give about 12 uS, far from the bench.

The bench's own rows are case rows of ``signoff/ldo_fbpec.toml``, named
``case_fbpec_*``, at the four loads of the specification. They hold the
architecture's limits for this cell: 20 to 45 uS at 100 kHz, at most
45 uS at 1 and 10 MHz and anywhere between 100 kHz and 10 MHz, a corner
at 70 kHz or lower and a first pole at 5 MHz or higher, at most 2.0 uA at
tt, at most 10 nA into the gate at DC, at most 2 uS from VIN at 1, 10 and
100 kHz, at most 0.3 pF on the gate at EN 0 and 1, and positive headroom
of MP1 and MP2.

FBPEC results
~~~~~~~~~~~~~

Figures from ``signoff sim signoff/ldo_fbpec.toml fbpec --schematic`` at
commit 390f94c, EN 1, over the four loads (they differ by under 0.1
percent, because the load only moves C_B's top plate).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transconductance at 10 kHz, 100 kHz, 1 MHz, 10 MHz (uS)
     - 8.0, 32.1, 35.9, 24.5
     - 8.1, 30.8, 33.0, 18.7
     - 5.5, 32.8, 37.4, 29.3
   * - largest from 100 kHz to 10 MHz (uS)
     - 36.0
     - 33.2
     - 37.4
   * - phase at 100 kHz (deg)
     - 28.6
     - 23.7
     - 34.1
   * - corner (kHz), first pole (MHz)
     - 40.0, 11.4
     - 35.4, 7.9
     - 39.3, 15.9
   * - from VIN at 1, 10, 100 kHz (uS)
     - 0.021, 0.94, 0.38
     - 0.057, 0.87, 0.26
     - 0.003, 0.70, 0.81
   * - load on the gate, EN 1 and 0 (pF)
     - 0.127, 0.037
     - 0.116, 0.005
     - 0.209, 0.044
   * - FBPEC current, EN 1 and 0 (uA)
     - 1.82, 0.010
     - 1.16, 0.001
     - 2.94, 0.131
   * - DC current into the gate (nA)
     - 0
     - 0
     - 0
   * - headroom of MP1 and MP2 (mV)
     - 147, 33
     - 256, 21
     - 22, 39
   * - MRA, MRS (MOhm), MN3's gm (uS)
     - 47, 286, 7.8
     - 47, 458, 6.9
     - 47, 44, 8.5
   * - node A, node B (V)
     - 0.760, 0.522
     - 0.616, 0.513
     - 0.935, 0.570

Every case row is met. The FBPEC draws 1.82 uA at tt, under its 2.0 uA,
and 2.94 uA at ff_hot, which the block's iq_noload row has to carry. With
EN 0 what is left is the sequencer's leakage. The thinnest figures are
MP2's headroom at ss_cold (21 mV), MP1's at ff_hot (22 mV) and the first
pole at ss_cold (7.9 MHz). The schematic has no wiring on node B or node
D, and C_B's bottom plate, which faces node B, has no capacitance to its
shield, so the layout's parasitics will move the pole down and the gate's
load up. Against commit 0ed77be, before the sequencer, the band moved by
under 1 uS and the load on the gate with EN 1 by under 0.03 pF.

Load on the pass gate
~~~~~~~~~~~~~~~~~~~~~

With EN 1 the gate side sees C_B (7.5 pF) in series with whatever hangs
on the plate and on node B, so ``cgate_pf`` comes close to that
capacitance. The sequencer raised it from 0.100 pF at tt (commit
5a86c50) to 0.377, 0.351 and 0.461 pF at tt, ss_cold and ff_hot (commit
fb10708), over the 0.3 pF of ``case_fbpec_cgate``. To find the part, we
ran the cell bench at no load on copies of the netlist of commit
fb10708, each with one suspect taken out or changed:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change (pF at tt, ss_cold, ff_hot)
     - EN 1
     - EN 0
   * - none
     - 0.377, 0.351, 0.461
     - 0.125, 0.004, 0.279
   * - MPLM taken out
     - 0.094, 0.083, 0.174
     - 0.001, 0.001, 0.002
   * - MPLS taken out
     - 0.377, 0.350, 0.461
     - 0.102, 0.003, 0.271
   * - MFSS taken out
     - 0.377, 0.350, 0.461
     - 0.125, 0.004, 0.279
   * - MOFFB, MOFFH and MOFFS taken out
     - 0.376, 0.349, 0.459
     - 0.112, 0.004, 0.270
   * - MPLM's gate on hold instead of VIN
     - 0.095, 0.084, 0.174
     - 0.002, 0.002, 0.016

MPLM alone adds the load. Its gate is on VIN, so its channel is on with
EN high and hangs on the plate, with the far end open once MPLS is off.
At the bench's DC point at tt the model gives MPLM's two fingers 296 fF
of gate capacitance and 406 kOhm. As an open RC line at 1 MHz (omega RC =
0.75) that is 0.284 pF, and 0.274 pF in series with C_B, against the
0.283 pF between the first two rows.

We tried two ways out, and kept the second:

- MPLM's gate on hold. The load goes, but MPLM's channel charge now
  reaches the plate when hold falls, which is when the switch closes. In
  the step bench the toggle glitch grew to 245 mV at ff_hot with 1 mA
  (82 mV at 10 uA) and 68 mV at ss_cold, and .op found no DC point at
  tt.
- A shorter MPLM, its gate still on VIN. At 0.3/15, 0.3/12, 0.3/10 and
  0.3/5 um the load with EN 1 at ff_hot was 0.282, 0.260, 0.245 and
  0.209 pF, and ``fbpec_toggle_glitch`` at ff_hot 9.9, 10.2, 9.2 and
  12.4 mV, against 15.4 mV with 0.3/40 um. With 0.3/15 um the step
  bench did not finish at tt (see below).

We took 0.3/5 um, which leaves the most room for node B's wiring and C_B's
bottom plate after extraction. MPLM then has 56 kOhm at tt (81 kOhm at
ss_cold), so the plate's move of up to 0.14 V is spread over about
0.4 us rather than 3 us. The step bench at commit 390f94c gives the
glitches of the table in Load step and EN_FBPEC, at most 12.4 mV, and the
delay is unchanged. The op bench found every DC point at the three
corners, 30 mismatch samples at no load and at 1 mA each included
(``signoff sim signoff/ldo_fbpec.toml op --schematic --samples 30`` at
commit 390f94c).

The step bench is close to ngspice's limits. With 0.3/15 um a toggle at
tt stopped with a time step too small at PB, although the toggles
already take at most 0.5 us a step, and with 0.3/10 um the load step at
ss_cold did (see Sequencer for the step limits). The extracted netlist
may stop the toggles again.

PSRR at 100 kHz with EN 0 and EN 1, and the FBPEC's improvement, at
ff_hot, from the psrr bench (no load and 1 mA, in dB):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - EN 0
     - EN 1
     - improvement
   * - commit 5a86c50, before the sequencer
     - 16.3, 17.1
     - 29.6, 29.5
     - 13.3, 12.5
   * - commit fb10708
     - 19.3, 20.7
     - 29.6, 29.5
     - 10.3, 8.8
   * - commit 390f94c, MPLM at 0.3/5 um
     - 19.4, 20.8
     - 30.2, 30.1
     - 10.8, 9.3
   * - the same with the earlier plate hold MH put back
     - 17.4, 18.3
     - 30.1, 30.0
     - 12.8, 11.7

The improvement fell because PSRR with EN 0 rose, not because the FBPEC
weakened. Before the sequencer the plate was held by MH, 20 fingers of
0.3/2 um from the plate to node B, off with EN 0. At ff_hot its leakage
still tied the plate to node B, which is at VSS with EN 0, so C_B loaded
the gate and cost PSRR with EN 0 3.0 and 3.6 dB. The sequencer took MH out.
With EN 1, MPLM's load cost 0.3 to 0.6 dB, which the shorter MPLM gives
back. At tt and ss_cold the improvement at 1 mA is 10.3 and 12.5 dB, as
at commit 5a86c50. Every figure here is from ``signoff sim
signoff/ldo_fbpec.toml psrr --schematic`` on the netlist named, the
last row on a copy of commit 390f94c with MH added back between the
plate and node B, its gate on the servo's gate line as before.

FBPEC sizing
~~~~~~~~~~~~

``scripts/size_fbpec.tcl`` follows section 3 of the FVF paper, where the
common-source stage sets the FBPEC's dominant pole, p_B of about
2 / (ro C_load) at node B, with p_E of about gm / C_p far above it. It
runs in two steps, which ``make size`` calls with a rebuild between them.

``choose`` runs an .op of the FBPEC with its bias cell at each corner and
reads node B's output conductance (MP4 and MN3), MP2's gm, the gate
capacitance on node D and node A, and MRA's resistance. It then chooses:

* R_s as the whole number of rppd segments (14072 Ohm at tt) nearest to
  the mirror's 5 over the target of 35 uS, which gives 10;
* C_cap in three units so that R_s and C_cap put the band's corner at
  50 kHz, which gives 22.6 pF;
* C_in so that MRA and C_in put node A's corner at 1.7 kHz at the corner
  with the least MRA, and node A keeps 98 percent of VSENSE against its own
  gate capacitance, which gives 2.0 pF;
* C_B in two units so that node B's own pole with C_B, with the servo
  frozen, lies a decade under the band's corner at the corner with the
  most output conductance, which gives 7.5 pF.

It writes them to ``tcl/lubrailkit/fbpec_sizes.tcl``, a generated file
that the parameter table reads.

``check`` predicts p_B at each corner and load and holds it against .ac.
In the block node B sees C_B in series with the pass gate, and the gate
is held by the second stage through C_m and tied to VOUT through C_c, so
its impedance changes with the load (DR5). The script finds it from an
.ac of the block with EN 0, with a 1 A AC current into the pass
gate of a copy of the block's netlist, at each load of the
specification. C_load is the capacitance of C_B in series with that
impedance, taken at the pole that C_B alone would give, and p_B is
2 / (2 pi ro C_load) with ro taken as twice node B's resistance (the
paper's two equal devices). p_E is MP2's gm over node D's gate
capacitance, so the dominant pole is p_B. The simulated pole is where
node B's impedance falls 3 dB under its low-frequency value, in an .ac of
a copy of the FBPEC whose C_h is made 1 F (the servo frozen) and whose
gate side is the block's gate impedance at that frequency, a resistor and
a capacitor in series. The script also runs the FBPEC's bench at each
corner, prints its corner and flat value beside the hand ones, and fails
if the band leaves the cell's limits, if a ratio lies outside 1/1.5 to
1.5, or if a run fails. The unit tests (``tests/unit/size_fbpec.tcl``)
hold its procedures to ratios just inside and just past 1.5 both ways,
dominant poles in both orders, a first-order pole at 4 kHz, the hand value
of p_B from the printed ro and C_load at tt, and missing or garbled .op
and .ac outputs, which must fail with the file's name.

Figures from ``make size`` at commit 0ed77be (poles in kHz):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - ro (MOhm)
     - C_load (pF)
     - p_E
     - p_B, predicted
     - p_B, .ac
     - ratio
   * - tt
     - 10.78
     - 7.528
     - 23,800
     - 3.92
     - 3.90
     - 1.006
   * - ss_cold
     - 13.21
     - 7.528
     - 21,200
     - 3.20
     - 2.86
     - 1.119
   * - ff_hot
     - 8.46
     - 7.528
     - 26,900
     - 5.00
     - 6.01
     - 0.832

The four loads give the same figures within 0.1 percent, because the
gate's impedance in closed loop is small beside C_B's (5 MOhm at 4 kHz),
so C_load is C_B. That is the answer to DR5 in this topology. The load
would matter with node B tied straight to the gate, which C_B avoids
(DR14). The band in the same run had its corner at 40.0, 35.5 and
39.2 kHz against 50.0 kHz from R_s and C_cap alone (the corner is taken
3 dB under the 100 kHz value, which still lies on the slope), and a flat
value at 1 MHz of 36.1, 33.2 and 37.5 uS against 35.0 uS from 5 over R_s.
Note that p_B is not the band's edge here: C_B makes node B a high pass,
and the band's edges are R_s with C_cap and the FVF's loop (DR28).

Benches
-------

Every bench instantiates the block, ties VREF to a 0.5625 V source and
loads VOUT through an NMOS mirror fed from a bench supply, so that .op
cannot find VOUT below ground (DR22 of the design review). The mirror's
output runs about 9 percent over the bench's ``iload`` (1.09 mA at tt),
because its drain sits higher than its reference's. Every bench seeds .op
with .nodeset on the bias cell, the gate and X. EN_FBPEC is driven to 0
or to VIN's level, as a logic driver in the VIN domain would drive it.

The op bench prints the regulator's figures only while the pass gate lies
between 0.2 V and 50 mV under VIN, and at each of its line regulation
points it checks the same band. Outside it the loop has lost control, and
the bench prints an error line that voids the run. The unit tests
(``tests/unit/op_bench.tcl``) hold the gate with a source just inside and
just outside both edges on a copy of the schematic. They also check
``iq_ua`` against 1 uA more drawn from VIN, ``line_pct`` against a copy
whose VREF moves by 1 percent of VIN (0.391 percent by hand), and
``divider_ua`` against VOUT over the hand resistance of the divider.

The op bench takes the amplifier's gain from the small-signal
parameters of its devices. The first stage's gain is the B side's gm over
the conductance at X (the B side's and the load's output gds). The
second's is its gm over its own gds and the sink's output conductance, a
cascode's gds_c gds_s / (gm + gmb + gds_c + gds_s). The unit tests hold
both stages against ``benches/loop_lc.sp``, which prints the same gains
from an .ac at 10 mHz with the loop open. At tt and 10 uA that gave
29.08 and 48.46 dB from the devices and 29.04 and 48.23 dB from the .ac,
and the test allows 0.5 dB. The sink takes 22 percent of the gate's
conductance there, so its output resistance off by a factor of 2 would
move the second stage's gain by 1.7 dB. The same tests check that the
pass array's current equals the bench sink's and the divider's together
within 1 nA.

The loop bench breaks the loop between the VOUT and VSENSE pins with a
Tian probe ("Striving for small-signal stability", IEEE Circuits and
Devices Magazine, 2001), so it sees every loop that closes through
VSENSE. It runs once with no rail capacitance and once with 20 pF at
VSENSE, the limit given in the first section. The unit tests
(``tests/unit/loop_bench.tcl``) run it on stand-in blocks with two and
three known poles and an output resistance, where the margins by hand
are 51.900, 83.805 and 46.375 degrees, and they hold its phase margin on
the block at tt and 10 uA against ``benches/loop_lc.sp``, which breaks
the loop with a 1 GH inductor and a 1 F capacitor. That run gave 85.24
degrees by the Tian probe and 84.89 by the LC break. The LC break leaves
the divider's load off VOUT, which at the crossing is worth at most 7
percent of the loop gain and 4 degrees of phase. The test holds the two
within 3 degrees, the limit of the check ``pm_second_method``.

The PSRR bench takes .ac from VIN to VOUT with EN_FBPEC low and high.
The psrr_tran bench applies a 10 mV sine to VIN at the same frequencies
from the operating point, and projects VOUT on sine and cosine over whole
periods. The sine's first half period kicks the FBPEC's slowest nodes,
the input coupling (about 90 us) and node B's servo (up to 2.3 ms at
ss_cold). A kick that is still decaying in the window leaks into the
projection, most at 1 kHz, where 30 us of settling left the figure with
EN 1 at tt 0.45 dB from .ac. The bench therefore waits 2 ms at 1 kHz,
100 us at 100 kHz and 30 us at 1 MHz, and then takes at least 10 us of
whole periods. The deck gives the runs behind that choice. The bench
refuses a window that is not whole periods, a probe node that does not
exist and a run with no .ac figure, and ends with an error. Its gap to
.ac grows with the square of the amplitude, 0.02 dB at 10 mV at ss_cold
with 1 mA. The unit tests (``tests/unit/psrr_bench.tcl``) run both decks
on stand-in blocks with one pole at 100 kHz and a gain that EN selects,
better with EN high in one and worse in the other, where every figure
holds to 0.05 dB of the hand value, and on stand-ins with a cubic term
that the .ac cannot see, where the cross-check reads 3.52 and 6.02 dB by
hand. Copies of the deck with a window of a hundredth of a period and
with VOUT's probe on a missing node must end with an error.

The noise bench runs .noise at VOUT over 100 Hz to 100 kHz at
20 points a decade and prints ngspice's integral of the output density.
ngspice's per-generator totals are not used, because for one PMOS of the
amplifier's load they gave 2.38 mV where the integral of its own density
is 22.8 uV. The bench writes every generator's density instead, and
``scripts/noise_parts.tcl`` (``make noise``) integrates each as a power
of frequency between points, which is exact for white and 1/f noise,
and sums them by part of the parameter table. It refuses a file whose
parts do not add up to the output density within 0.5 percent. The unit
tests (``tests/unit/noise_bench.tcl``) run the bench on a stand-in of two
resistors, where the total, the density and each resistor's part hold to
0.1 percent of 4kTR by hand in both orders of size, and hold the script
to 0.01 percent on 1/f and white densities written by the test.

The op and startup benches read the bias cell through its inner nets.
They turn the drop across R_t into a current with a replica of
``ldo_rt`` in the bench, so that figure also holds after extraction. The
op bench reads branch currents and Vds minus Vdsat from the device
instances, which only the schematic names.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``op.vout_v``, ``op.iq_ua``
     - VOUT, and VIN's current less the bench sink's
   * - ``op.load_ua``, ``op.divider_ua``
     - the bench sink's current, and the divider's from VSENSE
   * - ``op.line_pct``
     - VOUT at VIN 1.32 V less VOUT at 1.1 V, over 0.9 V, in percent
   * - ``op.gate_v``, ``op.x_v``, ``op.tail_v``
     - the pass gate, node X and the pair's tail node
   * - ``op.headroom_pair_mv``, ``op.headroom_load_mv``, ``op.headroom_cs_mv``, ``op.headroom_tail_mv``
     - Vds minus Vdsat of the pair's B side, the load's output side, the
       second stage and the tail
   * - ``op.bias_ua``
     - current in R_t (MP7 and MP6 together)
   * - ``op.core_ua``
     - MN8, the core's own branch
   * - ``op.pc_branch_ua``, ``op.nc_branch_ua``
     - MN7 and MP10, which feed the two cascode lines
   * - ``op.tail_ua``, ``op.sink_ua``, ``op.fbpec_bias_ua``
     - the three outputs
   * - ``op.startup_ua``, ``op.inject_ua``
     - MB's current, and what MS1 still passes after release
   * - ``op.bias_cell_ua``
     - the bias cell's own current from VIN (MP9, R_t, MP10 and MB)
   * - ``op.headroom_*_mv`` (others)
     - Vds minus Vdsat of MP8, MN9 and the sink's cascode, and of MP7,
       MN10 and the sink under them
   * - ``op.bias_headroom_mv``
     - one line for each device that carries a bias current (MD and MS1
       are left out)
   * - ``op.pass_ua``, ``op.cs_ua``
     - the pass array's and the second stage's currents, summed over
       their fingers
   * - ``op.amp1_gain_db``, ``op.amp2_gain_db``, ``op.amp_gain_db``
     - the amplifier's DC gain, stage by stage and whole, from the
       devices' gm and gds at the operating point
   * - ``op.sink_rout_mohm``, ``op.sink_share``
     - the cascoded sink's output resistance, and its share of the
       conductance at the gate
   * - ``leak.pass_leak_ua``
     - the off-leakage of the pass array alone (``benches/leak.sp``), its
       gate on its source at VIN and its drain at 0.9 V
   * - ``op.vout_low_v``, ``op.vout_high_v``
     - VOUT at VIN 1.1 V and 1.32 V, the two points of ``line_pct``
   * - ``loop.pm_deg``, ``loop.ugf_hz``, ``loop.gm_db``
     - phase margin, unity-gain frequency and gain margin with no rail
       capacitance
   * - ``loop.t1k_db``, ``loop.t100k_db``
     - loop gain at 1 and 100 kHz
   * - ``loop.pm_20p_deg``, ``loop.ugf_20p_hz``
     - the same with 20 pF at VSENSE
   * - ``psrr.psrr_1k_off_db`` and so on
     - PSRR at 1 kHz, 100 kHz and 1 MHz with EN_FBPEC low (``off``) and
       high (``on``)
   * - ``psrr.gain_100k_db``
     - PSRR at 100 kHz with EN_FBPEC high less that with it low
   * - ``psrr_tran.psrr_tran_*_db``, ``psrr_tran.xcheck_*_db``
     - PSRR by the sine, and its difference from .ac in magnitude
   * - ``psrr_tran.psrr_ac_*_db``
     - PSRR by .ac at the same operating point
   * - ``noise.vnoise_uvrms``
     - output noise from 100 Hz to 100 kHz
   * - ``noise.density_nv_*``
     - output noise density at 100 Hz, 1 kHz, 10 kHz and 100 kHz, in nV
       per root hertz
   * - ``startup.vout_v``, ``startup.iq_ua``
     - VOUT 200 us after the ramp, and VIN's mean current over the last
       20 us
   * - ``startup.tstart_us``
     - the last sample, from the start of the ramp, at which VOUT lies
       outside 0.873 to 0.927 V (good to 0.1 us after the 1 us ramp)
   * - ``startup.bias_op_ua``
     - current in R_t at the reference operating point
   * - ``startup.bias_ua``
     - current in R_t 200 us after the ramp
   * - ``startup.bias_ratio``
     - the second over the first
   * - ``startup.release_ua``
     - MB's current at the end of the run

The startup bench solves the reference operating point at the full
supply, seeded with .nodeset on the live state, before the transient from
VIN = 0. If the reference current lies outside 0.1 to 0.6 uA, the bench
moves its final measure past the end of the run. That measure then fails,
``bias_ratio`` is never printed and the row fails, so a dead reference
cannot score a ratio of 1. The unit tests run the bench on a stand-in
block (``tests/cases/bias_stub.spice``) with a set current in a real R_t,
at 0.0995, 0.1005, 0.5995 and 0.6005 uA. In ngspice the seed is not
needed today, because .op reached the live state at every corner even
when seeded with the dead state and with MS1 removed. The check is kept
because that depends on the solver. The same tests drive the stand-in's
VOUT with set waveforms for the regulator's figures: an exponential of
2 us that enters the band for good at 7.013 us by hand, an overshoot to
0.95 V that falls back through 0.927 V at 10.92 us, a VOUT that ends
outside the band (no ``tstart_us`` is printed), and 120 kOhm more on VIN
(10 uA more in ``iq_ua``).

Two rows of our own sit in ``signoff/ldo_fbpec.toml``. ``case_dead_bias``
holds ``startup.bias_ua`` to the same 0.1 to 0.6 uA, so a cell that ends
the ramp dead fails even against a dead reference. ``case_bias_headroom``
holds every ``op.bias_headroom_mv`` line to at least 0 at ss_cold. At
ff_hot MN8 sits 15 mV under the model's Vdsat. MN8 is a diode, so its Vds
is its Vgs, which is only about 0.12 V in weak inversion at 85 C.

Bias cell results
-----------------

Figures from ``signoff sim signoff/ldo_fbpec.toml op --samples 0 --at
iload=0 --at en=1`` and ``signoff sim signoff/ldo_fbpec.toml startup`` at
each corner, on the schematic at commit 403189b, in uA unless marked.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - current in R_t
     - 0.275
     - 0.193
     - 0.397
   * - MN8 (core branch)
     - 0.119
     - 0.090
     - 0.163
   * - MN7 and MP10 (cascode feeds)
     - 0.156, 0.125
     - 0.104, 0.080
     - 0.234, 0.202
   * - sink, cascoded
     - 0.497
     - 0.322
     - 0.791
   * - FBPEC bias, cascoded
     - 0.124
     - 0.080
     - 0.198
   * - tail, drain on VIN at that commit
     - 0.855
     - 0.609
     - 1.218
   * - start-up after release
     - 0.053
     - 0.023
     - 0.087
   * - bias cell from VIN
     - 0.577
     - 0.376
     - 0.884
   * - least Vds minus Vdsat (mV)
     - 82.8
     - 60.2
     - -15.3 (MN8)
   * - ``bias_ratio``, 1 us and 1 ms ramps
     - 1.000, 1.000
     - 1.000, 1.000
     - 1.000, 1.000

The bias cell draws 0.58 uA at tt and 0.88 uA at ff_hot, under the
budget's 1.0 and 1.3 uA for the core, the cascode branches and the
start-up. The tail read high at that commit only because its drain was
on VIN. The 2/2 NMOS at 125 nA passes about 78 percent more current at a
drain voltage of 1.2 V than at 0.2 V, and 10 percent more at 0.3 V
(single-device runs of the kit's tt model). In the amplifier its drain
sits at 0.36 V at tt, and the tail carries 0.552 uA (0.364 uA at ss_cold,
0.846 uA at ff_hot, in the sign-off run of commit f195268). The sink and the FBPEC's output follow the core within their
cascodes, but their bottom devices sit at the Vds that NC sets rather than
at MN8's Vgs. That moves them from 0.90 times (ss_cold) to 1.21 times
(ff_hot) four and one units of the core branch.

With MS1 removed (the ``startup_removed`` patch applied to a copy at
403189b, the same two commands), the cell started by itself at tt and
ff_hot, and at ss_cold the current in R_t after the ramp was 55 pA
(1 us) and 58 pA (1 ms) against a live reference of 0.193 uA. That gives
``bias_ratio`` of 0.00029 and 0.00030, so both ``startup_bias`` and
``case_dead_bias`` fail there.

Thirty mismatch samples at tt (``signoff sim signoff/ldo_fbpec.toml
startup --corner tt --samples 30 --at ramp=1u,1m --at en=1``) gave a current
in R_t of 0.249 to 0.299 uA (sigma 0.012 uA) and ``bias_ratio`` of 0.99998
to 1 at both ramps.

Bias cell layout
----------------

``lub::block ldo_bias`` lays out the bias cell from the tables
``ldo_bias_parts``, ``ldo_bias_placement``, ``ldo_bias_routes`` and
``ldo_bias_pins`` in ``tcl/lubrailkit/ldo_fbpec.tcl`` (see Blocks in
``doc/primitives.rst``). It is 107.1 by 49.4 um. The parts sit in four
rows, NMOS below and PMOS above, so that the PMOS wells share one half of
the cell:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row (y in um)
     - Parts, west to east
   * - 0
     - R_t standing over the lower three rows, MN11, MS1, MN9
   * - 16.8
     - the NMOS mirror (MN8, MN10, MN7, tail, sink, FBPEC and replica
       feeds, MD), the FBPEC's cascode, the sink's cascode
   * - 30.2
     - the PMOS mirror (MP9, MP7, MP10), MP8, MP6
   * - 42.4
     - MB, the 100 um bleeder

Sixteen tracks run in three channels. The twelve nets between the two NMOS
rows (VSS, the start-up's and the core's nets, the cascode nodes and the
four outputs) sit between y = 9.0 and 15.6 um, the three nets between
the NMOS mirror and the PMOS row (PC, A1 and RT) at 27.8 to 29.0 um, and
VIN alone above the PMOS row at 41.2 um. Every ring is tied to its supply
in metal through its ``B`` port. The six pins (VIN, VSS, ITAIL, ISINK,
IFVF, IREP) run out to the cell's east edge, towards the amplifier.

``make gds`` at commit b94a32e printed the cell's size and its routes'
length on each metal, counting the longer side of every shape:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - size (the parts' extents and the routes)
     - 107.1 by 49.4 um, 5,294 um2 (the GDS's bounding box, with the
       rings' implants, is 107.13 by 49.46 um, 5,299 um2)
   * - Metal2 and Metal3 (the rings' stacks)
     - 8.2 um each
   * - Metal4 (tracks and pads)
     - 629.2 um
   * - Metal5 (drops)
     - 487.3 um

In the sign-off run of commit f152a7e (``.ci/run``) the cell was clean
in DRC and LVS against the plan's 110 by 50 um, and ``make ties`` found
every one of its 7 ptap rings tied to VSS. LVS matched 63 devices and 6
ports (``signoff run signoff/ldo_fbpec.toml --only drc,lvs -v`` at commit
4e5d8d0).

The block's own benches (op, loop, psrr, psrr_tran, startup, step, noise
and the FBPEC's) still run on the schematic, because ``ldo_fbpec`` has no
layout: the schematic of the block takes the bias cell's schematic,
``cells/ldo_bias.spice``, and not its extracted view. So ``startup_bias``,
``case_dead_bias``, ``case_bias_headroom`` and the op bench's bias
currents have no figure with the extracted bias cell yet; they are the
schematic's in Bias cell results. The extracted bias cell is run by the
bias bench alone, below, whose figures stand beside the schematic's.

The bias bench (``benches/bias.sp``) runs the cell alone with each output
held at the voltage that its load gives it in the block at tt with no
load (ITAIL 0.356 V, ISINK 0.917 V, IFVF 0.712 V, IREP 0.475 V). Sign-off
runs it on the extracted cell for ``case_bias_cell_current``, its VIN
current within 0.1 and 1.3 uA (the budget of the core, its cascode
branches and the start-up), and ``case_bias_cell_rt``, the current in R_t
within the bounds of ``case_dead_bias``. Figures from ``signoff sim
signoff/ldo_fbpec.toml bias`` at commit f152a7e, on the schematic and on
the extracted layout, in uA:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt
     - tt extracted
     - ss_cold
     - ss_cold extracted
     - ff_hot
     - ff_hot extracted
   * - VIN current
     - 0.5772
     - 0.5762
     - 0.3761
     - 0.3755
     - 0.8846
     - 0.8830
   * - current in R_t
     - 0.2753
     - 0.2749
     - 0.1936
     - 0.1934
     - 0.3976
     - 0.3970
   * - tail
     - 0.5530
     - 0.5520
     - 0.3912
     - 0.3905
     - 0.8023
     - 0.8006
   * - sink
     - 0.4953
     - 0.4942
     - 0.3220
     - 0.3214
     - 0.7880
     - 0.7861
   * - FBPEC's FVF
     - 0.2407
     - 0.2402
     - 0.1561
     - 0.1558
     - 0.3844
     - 0.3834
   * - replica
     - 0.3023
     - 0.3017
     - 0.2160
     - 0.2156
     - 0.4335
     - 0.4325

Extraction moves every figure by 0.2 percent or less. The schematic
figures at tt agree with the op bench of the whole block (0.577 uA from
VIN, 0.275 uA in R_t, 0.553 uA of tail), which reads them from device
currents rather than from the outputs. The replica output reads twice the
op bench's ``replica_bias_ua``, which takes one of its two fingers. The
tail and the replica at ss_cold and ff_hot differ from the block's
because the bench holds their drains at the tt voltages.

At the six crossings of ``signoff/crossings.toml`` (``signoff sim
signoff/crossings.toml bias --corner NAME`` on the extracted cell, at
commit 5169473) the VIN current ran from 0.467 uA (ss_cold_bcs) to
0.862 uA (ff_hot_low) and the current in R_t from 0.243 to 0.399 uA, so
both case rows hold there as well.

Regulator results
-----------------

Figures on the schematic with the FBPEC in the block, from ``signoff sim
signoff/ldo_fbpec.toml B --schematic`` with B each of op, loop, psrr,
psrr_tran and startup at commit 754d872. Every binding row is met on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VOUT, EN 1, no load and 1 mA (V)
     - 0.89974, 0.89968
     - 0.89975, 0.89972
     - 0.89987, 0.89973
   * - VIN current at no load, EN 0 and EN 1 (uA)
     - 5.62, 7.43
     - 4.72, 5.88
     - 6.93, 9.80
   * - the FBPEC's VIN current, EN 1 (uA)
     - 1.81
     - 1.16
     - 2.88
   * - DC current into the gate other than the two stages', no load and
       1 mA (nA)
     - 0.016, 0.109
     - 0.008, 0.046
     - -0.038, 0.303
   * - \|T\| at 100 kHz, EN 0 and EN 1, no load (dB)
     - 12.3, 20.7
     - 8.9, 20.3
     - 15.6, 21.7
   * - \|T\| at 100 kHz, EN 0 and EN 1, 1 mA (dB)
     - 16.0, 24.2
     - 10.8, 21.9
     - 20.5, 26.0
   * - PSRR at 1 kHz, EN 0 and EN 1, no load (dB)
     - 66.3, 64.2
     - 67.0, 59.8
     - 68.5, 68.2
   * - PSRR at 1 kHz, EN 0 and EN 1, 1 mA (dB)
     - 60.8, 59.4
     - 55.3, 52.5
     - 64.8, 64.6
   * - PSRR at 100 kHz, EN 0 and EN 1, no load (dB)
     - 14.7, 26.8
     - 10.3, 25.1
     - 16.3, 29.6
   * - PSRR at 100 kHz, EN 0 and EN 1, 1 mA (dB)
     - 15.8, 26.1
     - 10.9, 23.4
     - 17.1, 29.5
   * - improvement at 100 kHz, no load and 1 mA (dB)
     - 12.1, 10.3
     - 14.8, 12.5
     - 13.3, 12.5
   * - PSRR at 1 MHz, EN 1, no load and 1 mA (dB)
     - 8.3, 10.8
     - 7.4, 9.3
     - 9.3, 12.0
   * - phase margin, EN 1, no load, 10 uA, 0.5 mA, 1 mA (deg)
     - 64.3, 83.8, 97.6, 101.2
     - 66.7, 84.0, 100.2, 105.1
     - 63.3, 81.2, 94.4, 98.2
   * - the same with 20 pF of rail (deg)
     - 60.3, 78.9, 90.7, 96.1
     - 61.2, 80.9, 95.7, 102.0
     - 60.1, 74.7, 85.8, 91.3
   * - phase margin, EN 0, 10 uA, 0.5 mA, 1 mA (deg)
     - 84.6, 95.2, 95.8
     - 83.6, 92.1, 93.5
     - 83.0, 97.7, 98.4
   * - the same with 20 pF of rail (deg)
     - 78.6, 94.4, 95.3
     - 79.3, 91.7, 93.3
     - 75.4, 96.4, 97.5
   * - unity gain, EN 1, 10 uA and 1 mA (MHz)
     - 3.25, 7.39
     - 2.97, 5.00
     - 3.40, 9.34
   * - gain margin, EN 1, 10 uA, 0.5 mA, 1 mA (dB)
     - 13.2, 8.3, 9.3
     - 11.6, 9.1, 10.4
     - 14.4, 7.6, 8.4
   * - start-up time after the 1 us ramp (us)
     - 7.6
     - 61.8
     - 13.5

The tightest cases of row 4 are at ss_cold with 1 mA, 52.5 dB with EN 1
and 55.3 dB with EN 0, and at ff_hot with no load, 68.2 and 68.5 dB.
With EN 1 PSRR at 1 kHz is 0.2 to 7.2 dB lower than with EN 0, most at
ss_cold with no load. At 1 kHz the FBPEC's band has fallen to under
1 uS. We have not traced the loss. Two candidates are VIN's own ripple
through the FBPEC's bias (the cell bench reads 0.055 uS from VIN at
1 kHz at ss_cold) and the load that node B and C_B put on the gate. The
FBPEC's DC current into the gate is nil. The
figure in the table is the same with EN 0 to within 0.03 pA, so it is the
pass array's gate current and the drain junctions on the gate.

The worst phase margin lies at 10 uA in every corner, and with EN 1 at
ff_hot. The quiescent current with EN 1 is 9.80 uA at ff_hot, 2.2 uA
under row 1. The start-up to within 3 percent took 30.1 us at ss_cold
before the FBPEC was in the block and 61.8 us now. With EN tied to VIN the
FBPEC starts together with the loop, and its nodes settle through their
own slow paths, since EN is already high when the sequencer's bias comes
up.
PSRR at 1 MHz rests on C_out against the pass array's capacitance and
stays under the stretch row's 20 dB.

The op bench's further figures come from ``signoff sim
signoff/ldo_fbpec.toml op --schematic --samples 0 --at iload=0,1m --at
en=0`` at commit f342e0b, before the bias cell had its FBPEC outputs.
Currents are in uA, at no load unless two figures are given (no load,
then 1 mA).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VOUT at VIN 1.1 and 1.32 V, no load (V)
     - 0.89971, 0.89977
     - 0.89975, 0.89981
     - 0.89985, 0.89987
   * - VOUT at VIN 1.1 and 1.32 V, 1 mA (V)
     - 0.89964, 0.89972
     - 0.89972, 0.89978
     - 0.89967, 0.89973
   * - line regulation, no load and 1 mA (percent)
     - 0.0062, 0.0086
     - 0.0059, 0.0073
     - 0.0022, 0.0068
   * - divider
     - 3.996
     - 3.660
     - 4.391
   * - pass array
     - 4.019
     - 3.660
     - 5.238
   * - tail, second stage
     - 0.553, 0.495
     - 0.364, 0.321
     - 0.847, 0.791
   * - bias cell from VIN
     - 0.577
     - 0.376
     - 0.884
   * - tail node (V)
     - 0.356
     - 0.281
     - 0.437
   * - first stage's gain (dB)
     - 29.1
     - 29.3
     - 28.9
   * - amplifier's DC gain, no load and 1 mA (dB)
     - 76.0, 80.1
     - 80.2, 82.1
     - 57.5, 77.7
   * - sink's output resistance, no load and 1 mA (MOhm)
     - 117.6, 84.5
     - 146.1, 107.1
     - 96.7, 70.0
   * - Vds minus Vdsat of the pair, the load and the tail (mV)
     - 378, 242, 245
     - 311, 321, 187
     - 462, 151, 304
   * - Vds minus Vdsat of the sink and its cascode, 1 mA (mV)
     - 113, 297
     - 61, 179
     - 197, 406

At ff_hot with no load the pass array carries 0.85 uA more than the
divider, which is the leakage of the bench's load sink. The leak bench
(``signoff sim signoff/ldo_fbpec.toml leak`` at commit 5f5a9fc, on the
extracted netlist of ``ldo_mp``) puts the pass array's own off-leakage
at 0.0028, 0.0000064 and 0.308 uA at tt, ss_cold and ff_hot, with its gate
and source at VIN and its drain at 0.9 V. At ff_hot (Vsd 0.42 V) that
stays far under the divider's floor of 4.4 uA, as the architecture
expected (about 0.3 uA). The amplifier's gain falls to 57.5 dB at ff_hot
with no load, because the second stage sits at the edge of saturation
there, and PSRR at 1 kHz at that point is still 73.9 dB. The sink's
cascode keeps 179 mV over its Vdsat at ss_cold with 1 mA, where the gate
is lowest (DR1).

Transient cross-check
~~~~~~~~~~~~~~~~~~~~~

The sine on VIN and the .ac agree at every point of the xcheck rows to
0.041 dB or better, against the 2 dB of the rows, so the small-signal
model around the operating point holds for 10 mV of ripple. Figures from
``signoff sim signoff/ldo_fbpec.toml psrr_tran --schematic --corner C``
at commit 2af5d2f, as .ac / .tran / their difference in dB.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Point
     - tt, no load
     - tt, 1 mA
     - ss_cold, no load
     - ss_cold, 1 mA
     - ff_hot, no load
     - ff_hot, 1 mA
   * - 1 kHz, EN 1
     - 64.177 / 64.175 / 0.002
     - 59.377 / 59.372 / 0.005
     - 59.773 / 59.741 / 0.032
     - 52.493 / 52.465 / 0.028
     - 68.211 / 68.208 / 0.003
     - 64.605 / 64.603 / 0.003
   * - 1 kHz, EN 0
     - 69.326 / 69.324 / 0.002
     - 62.318 / 62.312 / 0.006
     - 67.036 / 67.032 / 0.004
     - 55.276 / 55.255 / 0.021
     - 73.578 / 73.577 / 0.001
     - 67.357 / 67.355 / 0.003
   * - 100 kHz, EN 1
     - 26.409 / 26.407 / 0.002
     - 25.760 / 25.757 / 0.004
     - 24.786 / 24.789 / 0.003
     - 23.121 / 23.118 / 0.003
     - 29.625 / 29.645 / 0.019
     - 29.529 / 29.552 / 0.024
   * - 100 kHz, EN 0
     - 14.651 / 14.636 / 0.015
     - 15.754 / 15.740 / 0.015
     - 10.375 / 10.334 / 0.041
     - 10.913 / 10.874 / 0.040
     - 19.332 / 19.325 / 0.007
     - 20.729 / 20.722 / 0.007
   * - 1 MHz, EN 1
     - 7.798 / 7.796 / 0.001
     - 10.501 / 10.496 / 0.005
     - 7.010 / 7.016 / 0.007
     - 8.995 / 8.994 / 0.001
     - 8.763 / 8.758 / 0.005
     - 11.658 / 11.652 / 0.006

Before the bench waited for the FBPEC's slow nodes, with 30 us of
settling at every frequency (commit 05fa228), the largest gap was 0.447
dB at 1 kHz with EN 1 at tt and no load. That was the kick of the sine's
start still decaying in node A and node B, and not a gap between the
models. Copies of the decks of the run above with the waits raised to
4 ms, 200 us and 200 us and a 20 us window, run by hand, moved no .tran
figure by more than 0.027 dB. The largest move is at 1 MHz at ss_cold,
where the figure drifts by about 0.013 dB for every further 100 us of
settling, which we have not traced.

Each corner took 67 to 83 s of wall time for its two loads in parallel,
against 59 to 73 s with 30 us of settling.

Noise
~~~~~

The output noise from 100 Hz to 100 kHz at 1 mA with EN 1 is 85.8, 86.7
and 86.2 uVrms at tt, ss_cold and ff_hot, under the 100 uVrms of the
stretch row (``signoff sim signoff/ldo_fbpec.toml noise --schematic
--corner C`` at commit 2af5d2f). With EN 0 it is 65.6 uVrms at tt (the
same with ``--at en=0``). The density at tt is 1.60 uV per root hertz at
100 Hz, 520 nV at 1 kHz, 250 nV at 10 kHz and 195 nV at 100 kHz.
With MPLM at 0.3/5 um (commit 390f94c) the figures are 87.2, 87.8 and
88.3 uVrms. By ``scripts/noise_parts.tcl`` on the runs at tt of commits
fb10708 and 390f94c, the FBPEC's parts and the bias cell's, whose noise
reaches the gate through the FBPEC's bias, each rose by 2 to 3 percent,
about the share of node B's current that the long MPLM's channel had
taken from C_B.

By part, from ``make noise`` on the runs at commit 2af5d2f (uVrms):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part
     - tt
     - ss_cold
     - ff_hot
     - tt, EN 0
   * - amplifier's load (``ldo_load``)
     - 44.2
     - 42.5
     - 46.4
     - 46.6
   * - bias cell, all parts
     - 53.1
     - 55.6
     - 50.1
     - 24.7
   * - of which its NMOS devices (``ldo_bias_n``)
     - 40.1
     - 41.9
     - 38.2
     - 17.7
   * - input pair (``ldo_pair``)
     - 31.3
     - 29.6
     - 33.5
     - 33.5
   * - FBPEC, all parts
     - 37.0
     - 39.3
     - 36.5
     - 0.2
   * - of which its mirror (``fb_mirror``)
     - 30.6
     - 31.7
     - 31.6
     - 0.0
   * - divider (``ldo_fb``)
     - 13.1
     - 11.2
     - 15.4
     - 15.2

The two largest parts are the amplifier's load and the bias cell's NMOS
devices at every corner. The architecture's estimate counted the divider
(about 13 uVrms) and the input pair (about 21 uVrms at the output). The
divider agrees. The pair gives 31.3 uVrms at tt, of which 17.7 is its
thermal noise, close to the estimate, and 23.0 its flicker noise, which
the estimate left out. The estimate had no term for the load, whose
noise current at node X counts like the pair's own, and which gives
44.2 uVrms, 35.6 of it flicker noise. Nor did it count the bias cell.
Its core (MP9, MP7, MN8, MN10 and MN7) sets every output current, so its
noise is shared by all of them. With EN 1 the FBPEC's two bias currents carry it
into node B as well, and the core's devices give about twice as much as
with EN 0 (25.5 against 12.5 uVrms for each of MP9 and MN8 at tt). The FVF's own
bias sink adds 20.2 uVrms, so the bias cell goes from 24.7 to 53.1 uVrms
when the FBPEC is on. The FBPEC's own devices add 37.0 uVrms, mostly the
flicker noise of its mirror, which drives node B and so the gate through
C_B.

Against the loop model
~~~~~~~~~~~~~~~~~~~~~~

The architecture's margin table (section Budgets, the paragraph Loop)
came from a model with ideal tail and sink currents of 0.5 uA and an
ideal divider. With the FBPEC off its worst margins over the three
corners were 59, 71, 84 and 84 degrees at the 4 uA floor, 10 uA, 0.5 mA
and 1 mA, and 49, 64, 82 and 83 degrees with 20 pF of rail. The loop
bench (``signoff sim signoff/ldo_fbpec.toml loop --schematic`` at commit
1eaa517, before the FBPEC was in the block) gave 65.6, 83.7, 92.1 and
93.6 degrees, and 58.9, 75.6, 91.7 and 93.3 degrees with 20 pF. The
block has 6 to 13 degrees more. With the FBPEC in the block and EN 0 the
same figures moved by 0.7 degrees or less (loop run at commit 754d872).

The difference is the bias cell's currents. At ff_hot, where the model
had every FBPEC-off worst case, the cell gives 0.85 uA of tail and
0.79 uA of sink, not 0.5 uA. A copy of the block at ff_hot with the tail
and the sink replaced by ideal 0.5 uA sources and the divider by two
ideal resistors (the loop bench run by a script outside CI on commit
f342e0b) gave 59.1 and 74.6 degrees at no load and 10 uA, and 50.0 and
69.1 degrees with 20 pF, within 4 and 5 degrees of the model. The
crossover at no load fell from 0.47 to 0.23 MHz with them. The ideal
divider alone moved the margins by less than 1 degree, and an ideal sink
at the cell's own 0.79 uA by less than 0.2 degrees. Setting only the sink
to 0.5 uA gave 61.4 and 80.0 degrees, and only the tail, 65.8 and
81.9 degrees, so the sink's current (the second stage's gm, and with it
the gate pole) does most of it at no load and both share it at 10 uA.
These runs did not separate what is left at 10 uA, 3.6 degrees against
the model. The copy still differs from the model in the devices' sizes
(the pair of 8/1 um and the second stage of 8/2 um), in R_m of 305 rather
than 300 kOhm, and in the plates' capacitance to their shields.

The model's loop gain at 1 kHz was 56.5 dB at worst (ss_cold, 1 mA), and
the block gives 52.9 dB there. The gain at 100 kHz with the FBPEC off was
4.6 dB at worst in the model (ff_hot, no load, 20 pF), and the block
gives 9.1 dB at worst without rail capacitance (ss_cold, no load). PSRR
at 1 kHz was 54.8 to 59.1 dB in the model and is 55.3 to 73.9 dB in the
block, and PSRR at 100 kHz from the loop alone was 9.4 to 16.9 dB in the
model and is 10.7 to 20.8 dB in the block.

Before the FBPEC was in the block, VOUT took 30 us after the 1 us ramp at
ss_cold to enter its band for good, which misses the stretch row ``startup_time`` (20 us). A copy of the
startup bench with probes on X and the gate (ss_cold, 1 us ramp, commit
f195268) showed VOUT at 0.51 V at the end of the ramp and between 0.49
and 0.57 V until 15 us, while X rose from 0.65 V to 1.08 V and the gate
stayed between 0.69 and 0.72 V. VOUT then overshot to 1.10 V at 25 us and
settled. The binding start-up rows hold at every corner.

The 500 mismatch samples of ``make mc N=500`` at tt (op bench, commit
f195268 with that target added) gave VOUT from 0.8886 to 0.9100 V over
all samples, with a sigma of 3.36 mV, so 0.8896 to 0.9099 V at 3 sigma
against the band of 0.873 to 0.927 V. The VIN current over the same
samples lay between 5.35 and 6.20 uA. The 30 samples of the sign-off run
give 0.8907 to 0.9099 V at 3 sigma.

The second stage's device at ff_hot with no load sits 3.9 mV under its
model Vdsat, and 8.2 mV under it at ff, 85 C with res and cap at wcs (see
the crossings below). The pass array needs only about 0.14 V of Vsg there
for the divider's current. That device is in weak inversion, where the
drain current saturates at about 4 Vt, and PSRR at 1 kHz at that point is
73.9 dB.

The FBPEC in the loop
~~~~~~~~~~~~~~~~~~~~~

The loop bench reads the FBPEC's current into the gate across the 55 mOhm
series resistor of each of C_B's two cap_cmim units. Over VSENSE's ripple
that is ``fbpec_icb``. Part of it is the gate's own ripple driven back
through C_B and node B, so the bench also solves the Tian probe's two runs
for I = Y_f v(VSENSE) + Y_g v(gate). Y_f (``fbpec_gm``) is then the
FBPEC's transconductance with the gate held, which the cell bench
measures directly. Both methods are held against a stand-in of known band
in the unit tests.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - FBPEC at 10 kHz, 100 kHz, 1 MHz, 10 MHz (uS)
     - tt
     - ss_cold
     - ff_hot
   * - cell bench
     - 8.0, 32.2, 36.1, 24.6
     - 8.1, 30.9, 33.2, 18.7
     - 5.5, 33.2, 37.9, 29.6
   * - in the block, gate's share taken out, 1 mA
     - 8.0, 32.2, 36.2, 24.8
     - 8.1, 30.9, 33.2, 18.9
     - 5.5, 33.2, 37.9, 29.8
   * - current through C_B over VSENSE's ripple, 1 mA
     - 9.8, 32.0, 36.0, 24.8
     - 9.1, 30.6, 33.1, 18.8
     - 11.7, 33.1, 37.6, 29.8

The cell bench figures are from ``signoff sim signoff/ldo_fbpec.toml
fbpec --schematic`` at commit 754d872, and the block's from the loop run
of Regulator results. The block's Y_f agrees with the cell within 1
percent at every point and does not move with the load, so the FBPEC in
the block is the cell that was measured. The plain current ratio differs
at 10 kHz, by up to a factor of 2 at ff_hot, where the gate's ripple is
large against VSENSE's and the FBPEC's own band is low. From 100 kHz up
the two agree within 1 percent. The band stays at or under 37.9 uS from
100 kHz to 10 MHz, and its first pole lies at 7.9 to 15.8 MHz in the
cell bench, inside the limits that the model set (at most 45 uS above
100 kHz, first pole at 5 MHz or higher).

The sizing script's block step (``tclsh scripts/size_fbpec.tcl block``,
the last step of ``make size``) predicts the FBPEC's improvement at
100 kHz as its own return difference, 1 - Y_f Z, from the cell's Y_f and
the block's transimpedance Z from a current into the gate to VOUT with
EN 0. It holds that against the rise of 1 + T in the loop bench from EN 0
to EN 1, within 0.5 dB. It ran at commit 390f94c:

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Load
     - \|Z\| (kOhm)
     - predicted (dB)
     - 1 + T rise (dB)
     - \|T\| rise (dB)
   * - tt
     - 0
     - 71.6
     - 9.46
     - 9.65
     - 8.44
   * - tt
     - 1 mA
     - 65.4
     - 8.73
     - 8.68
     - 8.16
   * - ss_cold
     - 0
     - 114.0
     - 12.69
     - 12.84
     - 11.38
   * - ss_cold
     - 1 mA
     - 98.7
     - 11.61
     - 11.54
     - 11.12
   * - ff_hot
     - 0
     - 44.1
     - 6.10
     - 6.31
     - 5.46
   * - ff_hot
     - 1 mA
     - 40.8
     - 5.52
     - 5.48
     - 5.09

The prediction comes within 0.21 dB of the block's 1 + T at every point.
It takes Z with EN 0 and lets EN 1 add only Y_f, so a load that C_B puts
on the gate with EN 0 and that goes away with EN 1 is a share of the
block's rise that it leaves out. That share grows with the load, which
is largest at ff_hot. At commit 754d872 the plate hold MH leaked enough
there to hang C_B on the gate with EN 0 (0.149 pF at 1 MHz in the cell
bench at commit 0ed77be), and the point at ff_hot with no load came 0.70
dB under the block (6.21 against 6.91 dB), which failed the step. At
commit fb10708 MPLM's channel did the same (0.279 pF). With MPLM at
0.3/5 um the load is 0.044 pF and the step holds. The rise of \|T\|
itself is 0.4 to 1.5 dB smaller than that of 1 + T, because \|T\| at
100 kHz is only 3 to 11 with EN 0, so 1 + T and T differ there. PSRR at
100 kHz rose by 1.0 to 4.5 dB more than 1 + T did (9.3 to 14.8 dB in the
psrr run at commit 390f94c), most at ff_hot. We have not traced that
share. The FBPEC's own path from VIN (0.26 to 0.81 uS at 100 kHz in the
cell bench) is one candidate, since it adds a term that 1 + T does not
hold.

Against the model of the architecture, the FBPEC moves the loop in two
ways. Its band, flat to 10 MHz and beyond, carries the unity-gain
frequency from 0.3 to 1 MHz with EN 0 up to 3.0 to 3.4 MHz at 10 uA and
5.0 to 9.3 MHz at 1 mA with EN 1. The margins at 10 uA match the model
(81.2 against 84 degrees at worst), and at 0.5 and 1 mA they are 94 to 98
degrees against its 111 and 116, with a gain margin of 7.6 to 10.4 dB
there. Every row holds with 18 degrees or more to spare, so we change
neither the Miller networks nor the FBPEC. The gain margin at 0.5 mA,
ff_hot, is the figure to watch after extraction, when the gate and
node B gain their wiring.

With EN 0 the FBPEC's bias is cut, and four pull-ups to VIN hold node A,
MRA's gate, node C and the replica's node C, beside the two of the
earlier cell. An inverter gives EN's complement, which pulls node B to
VSS and ties C_h and the servo's gate line to node B. Without them those
nodes floated, and at ss_cold the op and psrr benches found no DC point
with EN 0 (VOUT 0.48 V at the end of ngspice's fallback transient run,
which the benches now refuse). Tied to VSS instead of node B, the two on
C_h and the servo's line leaked enough at ff_hot with EN 1 to lift node B
by 84 mV and cut the FBPEC at 10 kHz from 5.5 to 0.5 uS. C_B's bottom
plate stays floating with EN 0, because a pull-down there would hang C_B
on the gate (PSRR at 1 MHz with EN 0 fell from 1.5 to -8.4 dB at
ss_cold with 1 mA when we tried it). Even so, the open switch's leakage
now holds the plate to a quiet node B, so C_B draws a little of the
gate's ripple with EN 0. Against commit 8ed63c3, which left node B
floating, PSRR with EN 0 fell from 68.8 to 66.3 dB at 1 kHz (tt, no
load) and from 18.8 and 20.1 to 16.3 and 17.1 dB at 100 kHz (ff_hot),
and the improvement at ff_hot rose by the same amount. The rows with
EN 0 keep 15 dB or more.

In the cell bench (``signoff sim signoff/ldo_fbpec.toml fbpec --schematic`` at
commits 644badb and 754d872) the pull-ups left every figure within 0.1
percent at tt and ss_cold. At ff_hot their leakage with EN high raised
node A by 7 mV and moved the FVF's headroom from 21 to 28 mV for MP1 and
from 40 to 33 mV for MP2, and the band by under 1 percent.

Load step and EN_FBPEC
----------------------

The step bench (``benches/step.sp``) takes a 0 to 1 mA load step in 1 us
and back, 200 us apart, first at the run's ``en`` and then at EN 0. It
then holds each of 1 mA, 10 uA and no load and toggles EN_FBPEC with
10 ns edges: low for 100 us from 10 us, high for the 400 us time-out
window, low for 1 ms so that node A and node B discharge (DR24), and high
for the window again. It prints the glitch of each edge (VOUT's largest
move either way from its value at the edge's start, up to the next
edge), the delay from EN's rising edge to the switch gate's crossing of
VIN/2, the time-out, and the settling of nodes A and B after the 1 ms
off time: the last instant at which each is more than 1 mV from its value
1 us before the switch's edge. A delay that does not come inside the
window prints an error and no delay, so ``case_en_delay`` fails instead
of waiting. The unit tests hold these measurements on a stand-in
(``tests/cases/step_stub.spice``) with a known dip, glitches of 12 and
21 mV, a switch 60 us late and nodes that step 20 and 40 us late, in both
orders and both directions, just inside and outside the band, past the
time-out and without the switch gate or node A.

The figures below are those that the step bench's decks printed, as
``signoff sim signoff/ldo_fbpec.toml step --schematic`` wrote them at
commit 390f94c. Every part of the deck finished at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - undershoot, EN 1 and EN 0 (mV)
     - 279, 626
     - 384, 746
     - 220, 477
   * - time outside 0.873 to 0.927 V, EN 1 and EN 0 (us)
     - 38.3, 23.0
     - 56.8, 41.4
     - 22.3, 12.3
   * - overshoot on unload, EN 1 and EN 0 (mV)
     - 139, 288
     - 188, 198
     - 114, 293
   * - glitch at 1 mA: fall, rise after 100 us, rise after 1 ms (mV)
     - 2.8, 4.5, 7.1
     - 2.3, 7.8, 7.8
     - 3.2, 8.9, 12.4
   * - glitch at 10 uA: fall, rise after 100 us, rise after 1 ms (mV)
     - 0.7, 4.9, 4.8
     - 0.8, 2.7, 2.9
     - 1.4, 9.0, 9.0
   * - glitch at no load: fall, rise after 100 us, rise after 1 ms (mV)
     - 6.2, 5.3, 5.3
     - 6.5, 2.7, 3.0
     - 4.2, 10.0, 9.9
   * - delay, EN rising to the switch (us)
     - 99.4 to 99.5
     - 180.8 to 181.3
     - 47.9 to 48.4
   * - time-out (us)
     - 400
     - 400
     - 400
   * - settling of node A and node B after 1 ms low, at 1 mA (us)
     - 43.0, 47.7
     - 113.2, 119.5
     - 9.4, 25.1

The delay is thus 1.5 to 2 times the slower settling time at each
corner, with the fast-settle phase running. The sequencer's own current
with EN steady is in the op bench's ``sequencer_na``: with EN high, the
timer's copy of the replica's current, which flows on through MTMD once
C_t has run down (``timer_copy_na``, 7.3 nA of the 7.9 at tt in the unit
test's op run), and the logic's leakage, 7.9, 4.5 and 53 nA at tt,
ss_cold and ff_hot; with EN low, the bias is off and only leakage is
left, 9.6, 1.0 and 122 nA, most of it through the reset device, which
holds C_t at VIN against the leakage of the devices on it (``signoff
sim`` of the op bench at commit 8d29ed5, no load).

The undershoot misses the stretch row's 100 mV at every corner, as the
plan's loop model foresaw (DR19): with EN 1 VOUT falls to 0.62 V at tt,
and node B rails while the loop recovers. With EN 0 it falls by 477 to
746 mV. The toggle glitches of the table are for EN rising 100 us or
1 ms after an EN-high period, when C_B's plate is still near node B's
point. After a long time low, or when the load has moved while EN was
low, the plate stands further from it and the rise moves VOUT more. The
rise then misses the 27 mV of ``fbpec_toggle_glitch`` and takes VOUT out
of the 3 percent band at tt and ff_hot with 1 mA.

Planted faults
--------------

Four faults of ``signoff/ldo_fbpec.toml`` touch the block. Each is a
patch under ``tests/faults/`` that ``signoff run`` applies to a copy of
the repository.

.. list-table::
   :header-rows: 1
   :widths: 18 44 18 20

   * - Fault
     - Patch
     - Must fail
     - Result
   * - ``startup_removed``
     - the start-up device MS1 left out of the bias cell's schematic and
       of its layout's tables, so that both views still match
     - ``startup_bias``
     - caught (ss_cold)
   * - ``divider_tap``
     - the divider's tap moved from 10 to 9 in the parameter table, so
       VOUT settles near 1.0 V
     - ``vout``
     - caught
   * - ``miller_fifth``
     - C_m cut to a fifth of its area (8.0 to 1.6 pF) in the parameter
       table
     - ``phase_margin``
     - not caught, pending
   * - ``pass_miller_fifth``
     - C_c cut to a fifth of its area (3.0 to 0.6 pF, side 44.67 to
       19.95 um) in the parameter table
     - ``phase_margin``
     - caught with EN 1

The margins below came from the loop bench on two copies of commit
754d872, one with each patch, built with ``make`` and run at every corner
and load of row 3 with EN 0 and EN 1. The nominal figures are from
``signoff sim signoff/ldo_fbpec.toml loop --schematic`` at that commit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Margin at 10 uA, EN 0 and EN 1 (deg)
     - tt
     - ss_cold
     - ff_hot
   * - nominal
     - 84.6, 83.8
     - 83.6, 84.0
     - 83.0, 81.2
   * - C_m at a fifth
     - 59.1, 83.0
     - 55.6, 83.3
     - 60.4, 80.1
   * - C_c at a fifth
     - 61.0, 28.6
     - 68.5, 26.9
     - 54.5, 28.4

With C_c at a fifth and EN 1 the loop keeps only 26.9 to 28.6 degrees at
10 uA, and 54.5 to 61.3 degrees at 0.5 and 1 mA, so ``phase_margin``
fails and the fault is caught. The model of the architecture gave 41.8 to
43.7 degrees for this cut. The block loses more, because its FBPEC keeps
19 to 30 uS up to 10 MHz and carries the crossover to about 3 MHz at
10 uA (see The FBPEC in the loop), where 0.6 pF of C_c no longer splits
the gate pole from the output pole.

With C_m at a fifth the loop keeps 55.6 degrees at worst from 10 uA to
1 mA (ss_cold, 10 uA, EN 0), so ``phase_margin`` holds. The fault shows
at no load, where the margin fell to 32.0 to 33.4 degrees before the
FBPEC was in the block, but that is the stretch row
``phase_margin_noload``. With EN 1 the FBPEC carries the loop past the
amplifier's cut, and the margin stays at 80 degrees or more. We keep the
loop's margin and list the fault as pending, as DR6 of the design review
asks.

The model left 41.3 degrees at ff_hot with C_m at a fifth. The block
keeps more for the same reason that it keeps more margin when whole (see
Against the loop model): the bias cell gives 0.85 and 0.79 uA of tail and
sink at ff_hot, not 0.5 uA. A copy at ff_hot with both replaced by ideal
0.5 uA sources and the divider by ideal resistors (the script run outside
CI named there) gave 43.0 degrees at 10 uA before the FBPEC was in the
block, which would fail the row.

Crossings
---------

``signoff/crossings.toml`` includes ``signoff/ldo_fbpec.toml`` and adds
six corners that the specification does not name. The op, loop, psrr and
startup benches were run once at each of them with
``signoff sim signoff/crossings.toml BENCH --schematic --samples 0
--corner NAME`` at commit aea71f3, outside CI. The psrr_tran bench was not
run there, because its figures track the psrr bench's within 0.041 dB at
the three corners.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ss, 85 C, 1.1 V, wcs
     - ff, -20 C, 1.1 V, bcs
     - ss, -20 C, 1.1 V, bcs
     - ff, 85 C, 1.32 V, wcs
     - tt, 85 C, 1.2 V
     - ff, 85 C, 1.1 V, bcs
   * - VIN current at no load (uA)
     - 5.69
     - 6.08
     - 5.91
     - 5.77
     - 6.31
     - 7.23
   * - pass gate, no load and 1 mA (V)
     - 0.801, 0.481
     - 0.832, 0.564
     - 0.674, 0.426
     - 1.192, 0.868
     - 0.988, 0.668
     - 0.954, 0.629
   * - second stage Vds minus Vdsat, no load (mV)
     - 161.1
     - 170.6
     - 329.6
     - -8.2
     - 73.7
     - 4.0
   * - least phase margin, 10 uA to 1 mA, 0 and 20 pF (deg)
     - 89.3, 82.5
     - 82.8, 76.5
     - 81.5, 76.0
     - 88.3, 81.3
     - 86.6, 79.2
     - 84.9, 76.5
   * - phase margin at no load (deg)
     - 67.4
     - 65.6
     - 66.4
     - 67.6
     - 66.0
     - 66.3
   * - PSRR at 1 kHz, no load and 1 mA (dB)
     - 69.7, 55.9
     - 67.3, 59.6
     - 70.6, 59.0
     - 68.6, 63.7
     - 72.9, 63.6
     - 72.0, 60.3
   * - PSRR at 100 kHz, no load and 1 mA (dB)
     - 14.7, 14.4
     - 17.3, 16.7
     - 16.0, 15.2
     - 15.2, 16.5
     - 17.1, 17.7
     - 20.5, 19.2
   * - start-up time after the 1 us ramp (us)
     - 14.2
     - 9.4
     - 21.9
     - 3.7
     - 5.4
     - 3.6
   * - current in R_t (uA)
     - 0.307
     - 0.255
     - 0.243
     - 0.318
     - 0.347
     - 0.400
   * - least bias cell Vds minus Vdsat (mV)
     - 61.6
     - 83.9
     - 77.4
     - -24.3 (MN8)
     - 21.4
     - -12.3 (MN8)

VOUT stayed between 0.89964 and 0.89985 V, ``bias_ratio`` was 1 after both
ramps, and line regulation was at most 0.0105 percent at every crossing.
No binding row failed at any crossing. The stretch row ``startup_time``
is missed at ss, -20 C with res and cap at bcs (21.9 us), as at ss_cold.
The devices under their model Vdsat are MN8 at 85 C with fast
transistors, a diode whose Vds is its own Vgs (see the bias cell), and
the second stage's device with no load at 85 C and 1.32 V, as at ff_hot.
