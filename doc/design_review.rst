=============
Design review
=============

``ldo_fbpec`` regulates 1.1 to 1.32 V down to 0.9 V for a quiet analog rail
that shares its input with digital logic. Its error amplifier has two
stages (an NMOS input pair with a PMOS mirror load, then a PMOS
common-source stage with a cascoded NMOS sink) and drives a pass array of
144 PMOS fingers. C_m with R_m across the second stage and C_c with R_c
from the pass gate to VOUT compensate the loop. The feedback divider is
225 kOhm of rppd and sets a 4 uA floor. The FBPEC is an FVF booster whose
node B reaches the same pass gate through C_B, and its input is
AC-coupled from VSENSE. C_out and the FBPEC's capacitors are cap_cmim on
chip, and a cascoded bias cell starts itself without a start-up pin.

The first table restates the findings of the Design review of the first
plan, which came with the project. By its own account that review was made
before any design work, in one round, by three reviewers who had no part
in the plan and got only the requirements and the plan. They worked
single-device runs of the PDK models and hand loop estimates, and no bench
of the block was run. Every finding was folded into the architecture, and
findings that needed a figure became rows of the specification
(``startup_iq`` and ``startup_bias``), with no limit eased. The second
table takes in the Design review's part "Review of the loop change"
(DR11 to DR16). DR11 to DR13 are the three cases that were first filed
with the project from a reading of the plan, and DR14 to DR16 came from
one reviewer's simulations of the changed loop. The third table takes in
the part on the two-stage error amplifier (DR17 to DR22), which came with
the project too and is covered by the amplifier's benches. The fourth
takes in DR23 and DR24 on the FBPEC's band, the fifth holds our own
review of the FBPEC cell (DR27 to DR32), and the sixth the review of the
route helpers that lay out the bias cell (DR38 to DR41).

First review
------------

The primitives, the bias cell, the two-stage amplifier with the pass
array, and the op, loop, psrr, psrr_tran and startup benches exist on the
block's schematic. The FBPEC, the step bench, the sizing script and the
layout do not, so the covers that need them are not built yet. The
figures below come from the ``signoff run`` of commit f195268, on the
schematic at tt, ss_cold and ff_hot, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 27 20 8

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
     - Status
   * - DR1
     - ss_cold at 1 mA, EN 0 and 1. With 48 pass fingers, 1 mA needs the
       gate at 0.31 V, but the error amplifier only reaches about 0.36 V,
       where the array carries 0.63 mA. Pushed lower, the amplifier's output
       device leaves saturation, the DC loop gain drops to about 8 and PSRR
       at 1 kHz falls below 20 dB.
     - high
     - The pass array is sized from the gate floor. 144 fingers of
       1/0.13 um carry 1 mA at a Vsg of about 0.67 V.
     - op bench (pass gate voltage and Vds margin of the output device)
       at ss_cold, 1m. ``psrr_1k_on`` and ``psrr_1k_off`` at iload 1m.
       Crossing run at ss 85 C and ff 85 C, 1.1 V.
     - covered on the schematic. The gate sits at 0.427 V at ss_cold
       with 1 mA, and at 0.481 V at ss, 85 C, 1.1 V in the crossing run.
       PSRR at 1 kHz is 55.3 dB at worst with EN 0 and 52.5 dB with EN 1
       (ss_cold, 1 mA, psrr run at commit 754d872).
   * - DR2
     - iload 0 at tt and ff_hot, EN 0 and 1. A 1.6 MOhm divider draws
       0.56 uA, which puts the no-load output pole at 41 to 50 kHz and
       leaves 6 to 24 degrees. The iload 0 PSRR and cross-check rows are
       then taken on a ringing loop, and PSRR at 100 kHz with EN 0 is
       about 1 dB.
     - high
     - The divider is 225 kOhm, which sets a 4 uA floor and moves the
       no-load pole near 0.3 MHz. The Iq budget becomes 8.0 uA at tt and
       9.6 uA at ff_hot, with a target of at most 10 uA.
     - loop bench at iload 0 (stretch row ``phase_margin_noload``).
       psrr_tran at 100 kHz, iload 0 (``xcheck_100k_on``,
       ``xcheck_100k_off``). ``iq_noload``.
     - covered on the schematic. At no load the margin is 63.3 degrees
       at worst (ff_hot, EN 1), the .tran cross-check at 100 kHz differs
       from .ac by 0.063 dB at most, and the no-load current is 9.80 uA
       at ff_hot with EN 1 (loop, op and psrr_tran runs at commit
       754d872).
   * - DR3
     - iload 0 and 1m, EN 1, tt and ss_cold. Above about 1 kHz C_c holds
       the pass gate to VOUT, so PSRR at 100 kHz is close to the magnitude
       of 1 + T. The loop alone gives about 9 dB at 1 mA and 0 dB at no
       load, and an FBPEC adding only 6 dB cannot reach the 20 dB of
       ``psrr_100k_on``.
     - high
     - The FBPEC is budgeted for at least 11 dB at 1 mA and about 21 dB at
       no load, an effective 70 to 80 uS into the gate at 100 kHz. The loop
       bench prints \|T\| at 100 kHz, and the FBPEC's share is traced as the
       ratio of EN 1 to EN 0. DR11 shows that this
       budget conflicts with ``phase_margin``.
     - ``psrr_100k_on`` and ``fbpec_gain_100k`` at iload 0 and 1m, three
       corners. loop bench figure at 100 kHz.
     - covered on the schematic. With EN 0 the loop alone gives 10.3 to
       17.1 dB at 100 kHz, and with EN 1 23.4 to 29.6 dB, an improvement
       of 10.3 to 14.8 dB. \|T\| at 100 kHz rises from 8.9 to 20.5 dB
       with EN 0 to 20.3 to 26.0 dB with EN 1. The FBPEC gives 30.9 to
       33.2 uS into the gate at 100 kHz, not the 70 to 80 uS of this
       budget, because the two-stage amplifier leaves more of \|T\| to
       start from (psrr and loop runs at commit 754d872).
   * - DR4
     - EN 1 at ss_cold and ff_hot, any load. With the FVF input on divider
       tap 6 (0.3375 V DC), node C lies between 0.085 V (ss_cold) and
       0.30 V (ff_hot). No size of MN1 and MN2 keeps both saturated at both
       corners.
     - high
     - Node A is AC-coupled from VSENSE through C_in. Its DC level comes
       from a replica of MN1 and MN2 at the FVF's current density.
     - op bench on the schematic at ss_cold and ff_hot, printing Vds minus
       Vdsat of MN1 and MN2. psrr rows with EN 1 at both corners.
     - built in the FBPEC cell, whose FVF is PMOS (MP1 input, MP2 shunt).
       The fbpec bench at commit c34aca5 gives MP1 147, 256 and 21 mV
       over its Vdsat and MP2 33, 21 and 40 mV at tt, ss_cold and ff_hot
       (rows ``case_fbpec_headroom_in`` and ``case_fbpec_headroom_shunt``).
       In the block the psrr rows with EN 1 hold at both corners (52.5 dB
       at 1 kHz and 23.4 dB at 100 kHz at worst, ss_cold with 1 mA, psrr
       run at commit 754d872).
   * - DR5
     - Sizing script, any iload. In the block, node B sees C_c times the
       gain from the gate to VOUT, about 20 pF (ss_cold, 1 mA) to 116 pF
       (tt, 10 uA). A pole check at one fixed C_load passes whatever the
       block does.
     - medium
     - The script checks the predicted pole at the in-block load of each
       iload. Its result is compared once with the ratio of the block's
       Tian \|T\| at 100 kHz, EN 1 over EN 0.
     - The tests of ``scripts/size_fbpec.tcl``. The ``fbpec_in_block`` check
       against the loop bench.
     - covered. Its check finds the gate's impedance from an .ac of the
       block at each load and puts C_B in series with it. With C_B
       between node B and the gate, C_load is 7.528 pF at every corner
       and load, and the predicted p_B lies within 0.83 to 1.12 of the .ac
       (``make size`` at commit 0ed77be). Its block step predicts the
       FBPEC's improvement at 100 kHz within 0.21 dB of the rise of the
       block's 1 + T from EN 0 to EN 1 at every corner and load. The
       rise of \|T\| is 0.4 to 1.5 dB smaller (``tclsh
       scripts/size_fbpec.tcl block`` at commit 390f94c, in
       ldo_fbpec.rst). At commit 754d872 the point at ff_hot with no
       load came 0.70 dB under, while C_B loaded the gate with EN 0.
   * - DR6
     - ``miller_fifth`` at 10 uA, ff_hot. With R_c unchanged, the zero
       moves up together with the unity-gain frequency. A loop with a wide
       margin keeps more than 45 degrees after the cut, and
       ``phase_margin`` would not fail.
     - medium
     - Unity gain is placed at 0.4 to 0.5 of the 10 uA pole at ff_hot
       (near 300 kHz), with R_c just large enough for the right-half-plane
       zero. The nominal margin (about 65 degrees by the two-pole estimate)
       and the faulted one (about 37) are recorded before layout. If the
       fault is still not caught, it stays a listed miss and the loop is
       not weakened for it.
     - ``miller_fifth`` fault in CI. loop bench at ff_hot and tt, 10 uA,
       EN 0 and 1, with and without the patch.
     - fault planted and not caught, listed. With the FBPEC in the block
       the loop bench at 10 uA gives 84.6, 83.6 and 83.0 degrees with EN 0
       at tt, ss_cold and ff_hot, and 59.1, 55.6 and 60.4 with C_m at a
       fifth. With EN 1 the cut leaves 80.1 degrees or more (loop runs on
       a copy of commit 754d872 with the patch, in ldo_fbpec.rst, Planted
       faults). With ideal 0.5 uA tail and sink currents, as in the
       model, the cut left 43.0 degrees at ff_hot before the FBPEC was in
       the block. The bias cell's larger currents there are what keep the
       row. The loop is not weakened for the fault.
   * - DR7
     - EN_FBPEC rising at 0, 10 uA and 1 mA. If one EN signal releases the
       bias and closes the node B switch at once, node B is at a rail when
       the switch closes. The charge moves VOUT by 30 to 160 mV, and node C
       takes 6 to 10 us to settle.
     - medium
     - EN is sequenced. The bias is released first, and the switch closes
       after about 30 us or once node B is within 20 mV of the gate. A
       long-channel device holds node B at the gate voltage while the
       switch is open. On the falling edge the switch opens first.
     - step bench ``en_glitch_mv`` at 0, 10 uA and 1 mA, three corners
       (stretch row ``fbpec_toggle_glitch``). startup bench probing
       node B.
     - not built yet
   * - DR8
     - A start-up that never fires, at tt 1.1 V and at ff -20 C 1.1 V. The
       pass array then behaves as a diode at the divider current, VOUT can
       land inside the 3 percent band, and ``startup_settled`` alone passes
       a dead block. Iq was taken only from .op, which picks its own state.
     - medium
     - Two binding rows are added. ``startup_iq`` limits the VIN current
       over the last 20 us of the ramp run to 12 uA, and ``startup_bias``
       holds the bias core current after the ramp to 0.8 to 1.25 of its
       .op value. ``startup_removed`` must fail ``startup_bias``. DR13
       shows that the ratio alone is not enough.
     - startup bench at three corners and both ramps. ``startup_removed``
       fault. Crossings and 30 mismatch samples outside CI. On the
       schematic at commit 403189b the bias cell's ``bias_ratio`` was
       1.000 at tt, ss_cold and ff_hot with both ramps, and at the four
       crossings and tt at 85 C (by a script that
       ``signoff/crossings.toml`` has since replaced). Thirty mismatch
       samples at tt gave 0.99998 to 1. With the regulator in the
       netlist, ``startup_iq`` is 7.11 uA at worst (ff_hot) and
       ``startup_settled`` holds at every corner and crossing.
     - covered on the schematic
   * - DR9
     - A whole CI run on 2 cores. The aggressor bench (about 1,200 devices,
       about 25,000 steps at 50 MHz) takes about 10 minutes per corner.
       Together with the other 30 to 40 minutes, the run passes 60 minutes.
     - medium
     - The aggressor bench runs at tt only, from its operating point, for 20 clocks,
       with ripple taken over the last 10. Every bench sets ``minutes``,
       each fault rebuilds only the cell it touches and the block, and CI
       is timed once pinned to two CPUs with 10 minutes to spare.
     - ``.ci/run`` under taskset on two CPUs, printing the time of each
       step (check ``ci_two_cores``).
     - not built yet
   * - DR10
     - Text only. The on-chip C_cap is four orders of magnitude below the
       reference paper's, not five, and the pass transconductance at
       10 uA is 0.20 to 0.24 mS, not 0.3 mS.
     - low
     - Corrected in the architecture, in its opening paragraphs and its section Budgets.
     - none needed
     - corrected

The first review also recomputed budgets that closed. These were the Iq at
ff_hot before the floor (4.6 uA), the offset at 3 sigma (about 12 mV
against 27 mV), the noise (about 30 uVrms with the 225 kOhm divider, before
the FBPEC), the MIM area (about 43,000 um2), the loop gain at 1 kHz (44 to
48 dB once DR1 is fixed), the cascoded bias stack at ss_cold (0.96 V) and
the EN switch resistance (at most 85 kOhm from 0.3 to 1.0 V at ss_cold). It
did not examine the accuracy of the transient cross-check or the layout of
the MIM arrays.

Two of those figures have since been simulated on the schematic, at
commit 2af5d2f (``signoff sim`` of the noise and psrr_tran benches at the
three corners). The noise from 100 Hz to 100 kHz at 1 mA is 65.6 uVrms at
tt with EN 0 and 85.8 to 86.7 uVrms with EN 1, against the budget's 30
uVrms before the FBPEC. The budget counted the divider, which agrees at
13 uVrms, and the input pair's thermal noise. The amplifier's load, the
pair's flicker noise and the bias cell make up the rest (the block's
design note, ldo_fbpec, section Noise). The transient cross-check differs from .ac by at most
0.041 dB once the bench waits for the FBPEC's slow nodes.

Review of the loop change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 27 20 8

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
     - Status
   * - DR11
     - EN 1 at 10 uA, with C_out of 50 pF and C_c of 8 pF. The FBPEC adds
       70 to 80 uS to the gate beside the amplifier's own, the crossover
       moves to 1.1 to 1.7 MHz against an output pole under 1 MHz, and a
       loop model gives 26 to 36 degrees at the three corners. Row 5 by
       itself needs a crossover near 1 MHz, so the two binding rows fight.
     - high
     - C_out goes down to 20 pF and C_c to 4 pF with R_c of 35 kOhm, whose
       zero sits in the left half plane near 1.1 MHz, and the FBPEC is
       budgeted at about 29 uS. The model's worst margin is then 80 degrees
       at 10 uA with EN 1 and 20 pF of rail. The two-stage plan keeps
       C_out at 20 pF and moves C_c to 3 pF.
     - loop bench with EN 1 at three corners
     - covered on the schematic. With the FBPEC in the block the margin
       at 10 uA with EN 1 is 83.8, 84.0 and 81.2 degrees at tt, ss_cold
       and ff_hot, and 78.9, 80.9 and 74.7 with 20 pF of rail. The
       crossover moves to 3.0 to 3.4 MHz, above the model's, and the
       margins hold (loop run at commit 754d872). The listed case
       ``review_pm_fbpec_on`` is dropped.
   * - DR12
     - Rail capacitance at VOUT. With 100 pF of rail beside 50 pF of C_out,
       the 10 uA pole falls to 0.21 MHz and the margin with EN 1 is about
       26 degrees, while every row passes because the benches load VOUT
       with a bare current.
     - high
     - The first section of the design note ldo_fbpec and the README's
       Regulator section state a maximum of 20 pF (the datasheet is not
       written yet), and the loop bench also runs at 20 pF (rows
       ``case_rail_20p``). In the model
       the binding rows hold up to 60 pF and the no-load stretch row up to
       20 pF.
     - loop bench at 0 and 20 pF of rail, row ``case_rail_20p``
     - covered on the schematic. At 20 pF the margin is 74.7 degrees at
       worst from 10 uA to 1 mA (ff_hot, 10 uA, EN 1) and 58.5 degrees at
       no load (tt, EN 0), in the loop run at commit 754d872.
   * - DR13
     - The ``startup_removed`` fault. Without its start-up the bias cell
       can sit at zero current both in .op and after the ramp, so
       ``bias_ratio`` is near 1 and the row passes a dead cell.
     - high
     - The startup bench solves its reference point seeded with .nodeset
       on the live state, and it prints no ``bias_ratio`` unless the
       reference current in R_t lies in 0.1 to 0.6 uA. The row
       ``case_dead_bias`` holds the current after the ramp to the same
       range.
     - startup bench with and without the start-up device MS1. With MS1
       removed at commit 403189b, the cell started from its own leakage at
       tt and ff_hot. At ss_cold it stayed dead after both ramps, 55 and
       58 pA in R_t against a live reference of 0.193 uA, so
       ``bias_ratio`` was 0.00029 and 0.00030 and both ``startup_bias``
       and ``case_dead_bias`` failed. The ``startup_removed`` fault fails
       ``startup_bias`` in every ``signoff run``. The range check itself is
       tested on a stand-in block in the unit tests, because ngspice's
       .op reached the live state here even when seeded dead.
     - covered on the schematic
   * - DR14
     - EN 1 at ff_hot with no load, and at tt with 1 mA. With node B tied
       to the pass gate, the common-source stage's DC imbalance flows into
       the gate: 1.42 uA at ff_hot, more than the amplifier's 1.3 uA tail,
       and 0.37 uA at tt with 1 mA, which moves VOUT by about 41 mV against
       a band of 27 mV.
     - high
     - Node B reaches the gate through C_B of about 10 pF and gets its own
       DC point from a slow servo on MP3. The op bench prints the FBPEC's
       DC current into the gate.
     - op bench at three corners, iload 0 and 1m, EN 1, and the ``vout``
       row with EN 1
     - covered on the schematic, with an NMOS load MN3 on node B that a
       slow servo makes a diode at DC. The fbpec bench puts node B at 0.51
       to 0.57 V and 0 nA into the held gate at every corner and load
       (``case_fbpec_gate_dc``). In the block the op bench's
       ``gate_dc_na`` is -0.038 to 0.303 nA, the same with EN 0 and EN 1
       to within 0.03 pA, and VOUT with EN 1 lies within 0.1 mV of EN 0
       (op run at commit 754d872).
   * - DR15
     - EN 1 at 1 kHz and 1 mA, every corner. The single-stage amplifier of
       that plan reached a gain of only 14 to 29, so PSRR at 1 kHz was
       41.3 dB at ss_cold with EN 0, and the FBPEC stage's output
       conductance on the gate took it to 34.6 to 38.4 dB with EN 1.
     - high
     - The FBPEC is kept off the gate at DC (the fix of DR14), and the
       gate's net resistance is to stay at 4 MOhm or more, with the output
       device keeping its headroom at ff_hot with no load. That was not
       reachable with one stage (DR17), so the amplifier now has two.
     - ``psrr_1k_on`` and ``psrr_1k_off`` at ss_cold, 1 mA. op bench
       printing the amplifier's output headroom at ff_hot, iload 0
     - covered on the schematic. With EN 1 PSRR at 1 kHz is 52.5 dB at
       ss_cold with 1 mA, 2.8 dB under EN 0, and 59.8 dB at ss_cold with
       no load, 7.2 dB under EN 0 (psrr run at commit 754d872).
   * - DR16
     - EN_FBPEC rising at tt and ff_hot. A hold device that carries the
       imbalance of DR14 sits 35 to 155 mV away from the gate, so a
       comparator that waits for 20 mV never closes the switch, and a timer
       closes it with a step of 40 to 150 mV.
     - medium
     - The fix of DR14 removes the imbalance. Node B is held at its own DC
       point while the switch is open, and the sequencer has a time-out
       that the step bench shows.
     - step bench (``fbpec_toggle_glitch``) at three corners, with a
       time-out figure
     - covered on the schematic. The sequencer holds C_B's plate at a copy
       of node B's DC point and closes the switch on a timer, and the step
       bench gives the delay against a 400 us time-out (``case_en_delay``).
       At 1 mA the glitch on EN's rising edge after 1 ms low is 7.1, 7.8
       and 12.4 mV at tt, ss_cold and ff_hot, under the 27 mV of
       ``fbpec_toggle_glitch``, and the delay 99.5, 181.3 and 48.1 us
       (``signoff sim`` of the step bench on the schematic at commit
       390f94c, design note ldo_fbpec, Load step and EN_FBPEC). That holds
       for the bench's sequence only. After a long time low, or a load
       move while EN is low, the plate stands further from ref and the
       rise misses the row.

The figures of DR11 to DR13, as first filed, were rechecked analytically,
and no simulation was run. The loop is taken as two poles, T(f) = (GBW / jf) / (1 + jf / p2),
with GBW = gm / (2 pi C_c) and p2 = gm_pass / (2 pi C). The crossover f_c
is where \|T\| = 1, and PM = 90 - atan(f_c / p2). Setting f_c = GBW instead
gives a lower margin, quoted below where it differs.

* DR11 holds, because 15 uS at 300 kHz gives C_c = 8.0 pF, 85 to 95 uS
  over that C_c gives a gain-bandwidth of 1.70 to 1.90 MHz, and the margin
  comes out at 34.0 to 40.4 degrees at 1.70 MHz (32.3 to 38.5 at 1.90 MHz,
  and 21 to 29 with f_c = GBW), while \|T\| = 10 at 100 kHz (1 MHz
  gain-bandwidth) gives 43.1 degrees at the 0.64 MHz pole.
* DR12 holds, because 0.20 mS over 150 pF puts the pole at 0.212 MHz
  (0.637 MHz over 50 pF), which gives 45.0 degrees at a 300 kHz
  gain-bandwidth and 25.9 degrees at 1 MHz.
* DR13 holds as far as an estimate can go, because a dead block draws
  only the divider current of 4.0 to 4.4 uA plus about 0.3 uA of pass
  leakage, well under the 12 uA of ``startup_iq``, and two leakage currents
  in the same state give a ratio near 1, but whether .op lands in the
  zero-current state depends on the solver and needs the bench.

As an example for DR11 and DR12 together, a C_out of about 20 pF moves the
10 uA pole to about 1.6 MHz and gives about 61 degrees at a 1 MHz
gain-bandwidth by the same estimate. Adding 100 pF of rail to it brings the
margin down to about 29 degrees, so the rail limit has to be set with the
new C_out.

The two-stage error amplifier
-----------------------------

The amplifier part of the Design review came with the project. By its own
account, a loop model with the kit's transistors showed that one stage
cannot meet ``psrr_1k_on`` and ``psrr_1k_off`` (DR17), and one reviewer
who had no part in the change then rebuilt that model with real tail and
sink devices and reported DR19 to DR22. The amplifier was built as that
part fixed it, so this section records no new review.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 27 20 8

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
     - Status
   * - DR17
     - ss_cold with 1 mA, and ff_hot with no load, EN 0 and 1. With one
       stage the amplifier's gain collapses where the pass gate nears
       either end of its range. Over 486 sizings PSRR at 1 kHz stayed at
       39.6 dB or less at the worst corner.
     - high
     - Two stages: the NMOS pair with a PMOS mirror load, then a PMOS
       common-source stage into a cascoded 0.5 uA sink. C_m of 8 pF with
       R_m of 300 kOhm across the second stage, C_c of 3 pF with R_c of
       35 kOhm from the gate to VOUT.
     - ``psrr_1k_on`` and ``psrr_1k_off`` at ss_cold, 1 mA and at ff_hot
       with no load. op bench printing both stages' headroom.
     - covered on the schematic with EN 0. PSRR at 1 kHz is 55.3 dB at
       ss_cold with 1 mA and 73.9 dB at ff_hot with no load. The second
       stage's device sits 3.9 mV under its model Vdsat at ff_hot with no
       load, in weak inversion.
   * - DR18
     - The Miller faults. C_m at a fifth fails ``phase_margin`` only with
       EN 0, and C_c at a fifth only with EN 1, so a check at one EN value
       misses one of them.
     - medium
     - Two fault entries, ``miller_fifth`` (C_m) and
       ``pass_miller_fifth`` (C_c), each failing ``spec:phase_margin``,
       which is judged at EN 0 and EN 1.
     - the two faults. loop bench with and without each patch.
     - ``pass_miller_fifth`` planted and caught. C_c at a fifth leaves
       28.6, 26.9 and 28.4 degrees at 10 uA with EN 1 at tt, ss_cold and
       ff_hot, and 61.0, 68.5 and 54.5 with EN 0. ``miller_fifth`` is
       planted and not caught (55.6 degrees at worst, ss_cold, 10 uA,
       EN 0). Both from loop runs on copies of commit 754d872 with each
       patch, in ldo_fbpec.rst, Planted faults.
   * - DR19
     - 0 to 1 mA in 1 us from no load, EN 0. The first stage slews X at
       about 62.5 mV/us, and VOUT falls to 0.12 V at tt in the model.
     - medium
     - None in this release. The undershoot row is a stretch row, the
       datasheet will state the collapse, and the load-transient booster
       of the next release is aimed at it.
     - step bench at EN 0 and 1, three corners
     - measured, and unmet as foreseen. The undershoot is 279, 384 and
       220 mV with EN 1 and 626, 746 and 477 mV with EN 0 at tt, ss_cold
       and ff_hot, and VOUT is out of its band for 38.3, 56.8 and 22.3 us
       with EN 1 and 23.0, 41.4 and 12.3 us with EN 0 (``signoff sim`` of
       the step bench on the schematic at commit 390f94c).
   * - DR20
     - The Miller faults with a plain NMOS sink. C_m at a fifth leaves 48.2
       degrees at ff_hot with EN 0, so ``phase_margin`` does not fail.
     - medium
     - The sink is cascoded from NC.
     - the two faults. op bench printing the sink's headroom.
     - built. The sink's cascode keeps 179 mV over its Vdsat at ss_cold
       with 1 mA, and the op bench gives the sink 70 to 146 MOhm of
       output resistance over the corners (op run of commit f342e0b). The
       C_m fault is still not caught (DR6).
   * - DR21
     - EN 1. VIN's ripple through MP3 reaches the gate through C_B when
       MP3's bias lines return to VSS.
     - medium
     - The servo's hold and every bias line into MP3 return to VIN, and
       the FBPEC has at most 2 uS from VIN to node B.
     - FBPEC bench. ``psrr_1k_on`` and ``psrr_100k_on`` at ff_hot with no
       load.
     - built in the FBPEC cell. Its signal device MP4 is PMOS with its gate
       on node D, which follows VIN, and its load MN3 holds against VSS,
       so no bias line crosses from one rail to the other's device. The
       replica that biases node A follows VIN, so the input coupling's
       corner was lowered to about 1.7 kHz. The fbpec bench at commit
       0ed77be gives at most 0.055, 0.92 and 0.50 uS from VIN at 1, 10
       and 100 kHz (``case_fbpec_vin_*``). In the block at ff_hot with no
       load PSRR with EN 1 is 68.2 dB at 1 kHz and 29.6 dB at 100 kHz
       (psrr run at commit 754d872).
   * - DR22
     - ss_cold with 1 mA. With an ideal 1 mA source as the load, .op found
       VOUT at -8.4 V with the pass array off.
     - low
     - Benches load VOUT through an NMOS mirror from a bench supply, seed
       .op on the gate and X, and the op bench prints no regulator figure
       while the gate lies outside 0.2 V to 50 mV under VIN.
     - op bench range check, and its test in ``tests/unit/op_bench.tcl``
       with the gate held just inside and just outside each edge
     - covered on the schematic

The FBPEC's band
----------------

A fourth check, which came with the project, ran the loop model with the
bias cell's currents and simulated an FVF with C_cap in the kit's models
(DR23). Its reviewer then read the flat band and the layout plan by hand
(DR24 to DR26). We take in DR23 and DR24 here, because they bear on the
FBPEC cell. DR25 and DR26 concern the block's layout and wait for it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 27 20 8

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
     - Status
   * - DR23
     - EN 1, every corner and load. The FVF senses VOUT's ripple as the
       current of C_cap, a derivative, so with C_cap alone the FBPEC gave
       4, 36 and 103 uS at 10 kHz, 100 kHz and 1 MHz. In the loop model
       that moved the crossover to 30 to 60 MHz and left no margin, and a
       flat band that ends near the crossover failed too.
     - high
     - R_s in series with C_cap makes the band flat above its corner. The
       FBPEC keeps 20 to 45 uS at 100 kHz, at most 45 uS from 100 kHz to
       10 MHz, its corner at 70 kHz or lower and its first pole at 5 MHz
       or higher.
     - FBPEC bench, and the loop bench with EN 1
     - built in the FBPEC cell. The fbpec bench gives
       30.9 to 32.9 uS at 100 kHz, at most 37.5 uS from 100 kHz to 10 MHz,
       corners of 35 to 40 kHz and first poles of 7.9 to 16 MHz, at commit
       0ed77be after the sizing script
       (``case_fbpec_*``). In the block the loop bench reads the same
       band within 1 percent (30.9 to 33.2 uS at 100 kHz, 18.9 to 29.8 uS
       at 10 MHz), and the margin with EN 1 is 81.2 degrees at worst from
       10 uA to 1 mA (loop run at commit 754d872, in ldo_fbpec.rst, The
       FBPEC in the loop).
   * - DR24
     - EN_FBPEC rising after a long off time, ss_cold. The off state draws
       no bias, so node A and node B restart far from their DC points,
       and a 30 us delay would close the switch while C_cap still carries
       about 0.5 uA after the mirror, and VOUT would droop by about 0.2 V.
     - medium
     - The delay is at least five of the slower settling time constants,
       or a fast-settle phase runs first.
     - step bench
     - covered on the schematic. A fast-settle phase ties node A to the
       replica's gate and C_h to node B until the timer runs out, so after
       1 ms low node A and node B settle within 1 mV in 43.0 and 47.7 us at
       tt, 113.2 and 119.5 us at ss_cold and 9.4 and 25.1 us at ff_hot,
       against delays of 99.5, 181.3 and 48.1 us at 1 mA. VOUT moves by
       2.9 to 12.4 mV on that edge at the three loads (``signoff sim`` of
       the step bench on the schematic at commit 390f94c, in
       ldo_fbpec.rst, Load step and EN_FBPEC).

Review of the FBPEC cell
------------------------

The FBPEC was then designed as a cell of its own, and three things of the
plan changed: the FVF became PMOS, the input coupling's corner moved from
10 kHz to about 1.7 kHz, and the servo's time constant grew from 160 us to
a few hundred microseconds and more. The changed paragraph went to one
fresh reviewer with the requirements and nothing else. The reviewer built
the FBPEC core from kit devices at the plan's sizes, with ideal sinks,
linear resistors in place of the weak-inversion devices and an ideal
replica, and reported six faults. It did not run the amplifier, the pass
array or the bias cell, the sequencer, noise or extraction. Its decks are
its own and are not kept in the repository.

The reviewer found the PMOS FVF's headroom, the switch, the band (30.4 to
33.4 uS at 100 kHz, 38.9 uS at most up to 10 MHz, 42.3 uS at 3 sigma over
40 mismatch samples at ff_hot), the current (1.79 uA at tt) and DR21 sound.
It also found that the ``ccap_open`` fault leaves 0.7 to 0.9 uS at
100 kHz, so that fault will fail ``fbpec_gain_100k``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 27 20 8

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
     - Status
   * - DR27
     - Start-up with EN tied high. Over the startup bench's window for
       ``startup_iq`` (190 to 210 us after the ramp) MN3's gate is still
       charging, so the FBPEC draws 0.8 to 2.0 uA less than at its
       operating point with a servo of 2.5 ms. A tolerance loose enough for
       that also hides a dead bias core (1.0 to 1.3 uA).
     - medium
     - The sequencer precharges G3 and C_B's plate, or ``startup_iq`` is
       read once the sequencer reports done.
     - startup bench with the FBPEC in the block
     - does not occur in the block. With EN tied to VIN the VIN current
       over the row's window is 7.44, 5.90 and 9.83 uA after the 1 us
       ramp and 7.45, 5.91 and 9.78 uA after the 1 ms ramp at tt, ss_cold
       and ff_hot, within 0.03 uA of the op bench (startup run at commit
       754d872). The FBPEC's current is set by the bias cell's two sinks
       and the mirror, not by MN3. The listed case
       ``review_startup_iq_servo`` is dropped.
   * - DR28
     - The sizing script. With C_B on node B, node B's output resistance
       (4.2 to 6.4 MOhm) puts p_B at 5 to 8 kHz, on the servo's resonance,
       and the band's real edges are R_s with C_cap and the FVF's pole,
       so a check of p_B within a factor of 1.5 of the .ac holds nothing.
     - medium
     - The script predicts and checks the band's corner, its flat value and
       the first pole, and node B's pole with the servo frozen.
     - the sizing script's tests
     - built. The script predicts p_B with the servo frozen, at the
       in-block load, and holds it against node B's impedance in .ac
       (ratios 0.83 to 1.12, ``make size`` at commit 0ed77be). Beside it,
       it prints the band's corner and flat value against R_s with C_cap
       and 5 over R_s, and fails if the bench's band leaves the cell's
       limits.
   * - DR29
     - EN_FBPEC rising with a delay of 0.8 ms. The plan's settling times
       were 16 and 160 us, but node A now takes about 0.1 ms and the servo
       up to 2.5 ms, and C_B's plate hold was not counted. Closing at
       0.8 ms pulls 5.8 to 6.6 pC from the gate (the reviewer's
       estimate: small beside the sink).
     - medium
     - The sequencer's delay is sized from the cell's measured time
       constants, with a precharge of G3 and the plate, and the step bench
       runs long enough for it.
     - step bench
     - not built yet (the sequencer's issue)
   * - DR30
     - Floorplan. C_cap grew from about 9 to 22 pF and C_h (5 pF) has no
       place. The north row becomes about 425 um in a 340 um box, 0.112 mm2
       against the stretch row's 0.1 mm2, though the content is about
       0.063 mm2.
     - medium
     - The floorplan is redone before layout.
     - the block's area figure
     - not built yet (the block's layout)
   * - DR31
     - The servo's resonance with C_B at a short servo time constant. At
       0.4 ms the transfer peaks 2 to 2.4 times at 6 to 9 kHz and 2.03 uS
       reach the gate from VIN at ss_cold.
     - low
     - The servo's time constant stays near 1 ms or more.
     - ``case_fbpec_vin_10k``
     - holds on the cell. MRS gives 0.22 ms at ff_hot and 1.4 and 2.3 ms
       at tt and ss_cold, and the bench reads at most 0.92 uS from VIN at
       10 kHz. The spread of MRS over the corners (44 to 458 MOhm) is
       wider than the reviewer's range.
   * - DR32
     - Quiescent current at ff_hot. The FBPEC draws 2.84 uA there against
       its 2.6 uA budget line, and the block comes to about 10.7 uA, so the
       margin to row 1 is about 1.3 uA.
     - low
     - None in the cell. The budget is restated with the as-built spread.
     - ``iq_noload`` with the FBPEC in the block
     - covered on the schematic. The block draws 9.80 uA at ff_hot with
       EN 1, of which the FBPEC takes 2.88 uA, so the margin to row 1 is
       2.2 uA (op run at commit 754d872).

Review of the route helpers
---------------------------

The bias cell is the first level drawn by ``lub::block``. Its routes are
drawn per net, as a Metal4 track with a hookup from each port and Metal5
drops where the track is far, where the plan asked for routes between two
ports in one of three shapes. That change to the plan's Layout section,
with the bias cell's floorplan, went to one fresh reviewer with the
requirements and the changed plan only. The reviewer worked by hand from
the metal rules quoted in the plan, ran no simulation, and reported four
faults, numbered on from the plan's DR37. Found sound: drops and tracks
on their pitches keep the metal space, the gap taken along both axes errs
towards refusal, a signal net left out of the table still fails LVS,
VSENSE stays a net of its own, the bias cell's currents are trivial for its
tracks, and the pass gate's wiring stays under 0.3 pF up to about 1 fF/um
(an estimate). Not examined: the kit's via, enclosure and minimum-area
values, how Magic reads labels back from GDS, coupling between levels in
extraction, and the plan outside its Layout section.

The plan's three shapes were added afterwards as forms of the route table:
a straight, an L and a C route between two ports each choose the height of
a track and use the same hookups, so they add no geometry that the review
did not see. The hookups of an array's Metal4 and TopMetal2 straps, which
the review did not see, follow DR34 of the plan. Each has a unit test
against coordinates worked out by hand, and the stand-in block that routes
all three kinds of array port was clean in the kit's DRC deck (see
DR34 below). These additions were not sent to a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 27 20 8

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
     - Status
   * - DR38
     - VIN and VOUT on per-net tracks at the top level. The pass array's
       1 mA would pass one Via3 and a 0.3 um Metal4 track, against the
       2 by 3 cuts of DR35. The VIN and VSS pins belong on the south edge
       on TopMetal2 and VOUT on C_out's TopMetal2 strap, which no hookup
       reaches. Neither DRC nor LVS would see the first.
     - high
     - None in the bias cell, whose nets carry under 1 uA. Before VIN, VSS
       and VOUT are routed, the top level gets a supply route of its own
       (TopMetal1 and TopMetal2 straps, via arrays with stated cut counts,
       pins on their own edge), and the helpers refuse a supply net that
       ends in a single cut.
     - the block's current-density table (DR35)
     - not built yet (the top level)
   * - DR39
     - Pins of a routed level. The bias cell's pins are whole Metal4
       tracks run out to its east edge, 0.6 um apart, and the helpers
       refuse a Metal4 port. A hookup that took each track's end would put
       the drops of two pins that leave the same way at one x.
     - high
     - The next level gets a hookup for a pin track, a Via4 at an x of
       its own, stepped at least 0.45 um apart from pin to pin, with a
       unit test of two pins 0.6 um apart that leave the same way.
     - route helper unit tests on a routed stand-in child
     - not built yet (the FBPEC and the top level)
   * - DR40
     - The clash check sees only the level's own routes. At the top level a
       track at the height of one of the bias cell's tracks would short
       across it, and a track over the fbpec cell could cross C_B's Metal4
       strap, because arrays are refused only as parts of the level
       itself.
     - medium
     - A routed child's Metal2 to Metal5 and its arrays enter the check as
       shapes of no net. In the bias cell every part is a primitive that
       owns Metal1 to Metal3 only, and a ring keeps 0.6 um from the shapes
       inside it, so the pads of a ring hookup clear them.
     - DRC and LVS of each level; a unit test with a routed stand-in child
     - holds in the bias cell (DRC clean, LVS with 63 devices). A part's
       own ports on Metal2 to Metal5, such as an array's B strap, now enter
       the check as shapes of their nets (unit test
       ``block_across_strap``), and routes keep off an array's plates
       rather than its whole extent (``block_top_over_plates``). A routed
       child's shapes are not in the check yet.
   * - DR41
     - Shapes of one net. Two drops of one net closer than 0.21 um, and a
       Via4 pad that stops 0.19 um short of its own track when the track is
       0.91 um from the Via3, passed the check and fail the deck.
     - low
     - Done. The check refuses shapes of one net that neither touch nor
       keep 0.21 um, and a hookup stays in Metal4 alone up to 1.0 um from
       its track, past which the Via4 pad keeps at least 0.255 um from it.
       Vias are not checked, because each lies inside a pad drawn with it.
     - unit tests ``clash_same_net_notch`` and ``stack_just_far_clean``
     - fixed

Runs that cover the plan's layout findings for the bias cell
-------------------------------------------------------------

DR25, DR33 and DR34 of the plan's review of the block's layout, and our
own DR30, are covered for the first level, the bias cell, by these runs.
DR35 to DR37 concern the top level, and the other levels are not laid out
yet.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Id
     - What holds for the bias cell
     - Run
   * - DR25, DR30
     - The cell fits its region of the floorplan: 107.1 by 49.4 um,
       5,294 um2, against the plan's 110 by 50 um at the west end of the
       south strip. It is clean in the kit's full DRC deck and matches
       ``cells/ldo_bias.spice`` in LVS with 63 devices and 6 ports.
     - the size line of ``make gds`` at commit b94a32e; ``signoff run
       signoff/ldo_fbpec.toml --only drc,lvs -v`` at commit 4e5d8d0 and
       the sign-off run of ``.ci/run`` at commit 51794ed. The block's
       area figure waits for the top level.
   * - DR33
     - ``checks/ties_check.py`` finds all 7 ptap rings of the cell tied
       to VSS in metal, and the ``ring_unwired`` fault, which leaves
       ``ldo_mn9``'s ring off the VSS route, makes ``make ties`` fail
       while LVS still matches. The check has its own tests.
     - ``make ties`` and the faults group of the sign-off run of
       ``.ci/run`` at commit 51794ed, where the fault was named
       ``tie_dropped``, and again under its new name at commit f327d6f
   * - DR34
     - The hookups read each port's layer and build the stack from it:
       Metal3 trunks and Metal1 rings in the bias cell, and an array's
       Metal4 B strap, TopMetal2 T strap (carried on 1.54 um to its
       TopMetal1 pad) and Metal1 SHIELD on a stand-in. The bias cell has
       no array, so its DRC covers the first two kinds only.
     - unit tests ``hookup_*``, ``route_*`` and ``block_array*``; the
       stand-in's GDS from the unit tests, clean in ``signoff run --only
       drc`` on a throwaway configuration at commit b94a32e

Listed cases
------------

DR11 was dropped from the pending list once the loop bench ran with the
FBPEC in the block, and DR27 once the startup bench did. DR12 was dropped
once the loop bench ran at 20 pF of rail and the row ``case_rail_20p``
held it. DR13 was dropped once the startup bench and ``case_dead_bias``
existed and the ``startup_removed`` fault was caught. The
``miller_fifth`` fault of DR6 and DR18 stands as a pending fault::

   ldo_fbpec:faults:miller_fifth                     C_m at a fifth leaves 55.6 deg at worst (ss_cold, 10 uA, EN 0) on the schematic with the FBPEC in, so phase_margin holds
