=========
ldo_fbpec
=========

The regulator's schematic is ``cells/ldo_fbpec.spice``, a hand-written
netlist with the block's pins (VIN, VSS, VOUT, VSENSE, VREF, EN_FBPEC). It
instantiates only subcircuits of its own file and parts of the block's
parameter table, ``tcl/lubrailkit/ldo_fbpec.tcl``. ``make`` builds every
part of that table into ``build/gds`` and ``build/spice`` beside the
library's example cells, so the netlist uses exactly the subcircuits that
the layout will draw. Every part is a listed cell of
``signoff/ldo_fbpec.toml`` and passes DRC, LVS and extraction on its own.
The unit tests check the netlist against the table (``block_table.tcl``).
Each X line must name a part or a local subcircuit, with as many nodes as
the part has ports and no parameters, and every part must be used exactly
once.

So far the netlist holds the bias cell. Its three outputs are tied to VIN
until the amplifier and the FBPEC that they feed are in the netlist, and
VOUT, VSENSE, VREF and EN_FBPEC are not connected yet. The block is listed
with ``layout = ""``, so sign-off simulates its benches on this schematic.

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
FBPEC's bias) and MD, the start-up detector. The sink and the FBPEC's
output are cascoded from NC, so their currents do not follow VIN. The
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
   * - MN8, MN10, MN7, tail, sink, FBPEC, MD
     - ``ldo_bias_n``, ratio 1 1 1 4 4 1 4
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
   * - sink and FBPEC cascodes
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

Benches
-------

Both benches instantiate the block and read the bias cell through its
inner nets. They turn the drop across R_t into a current with a replica
of ``ldo_rt`` in the bench, so that figure also holds after extraction.
The op bench reads branch currents and Vds minus Vdsat from the device
instances, which only the schematic names.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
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
     - the bias cell's own current from VIN, outputs taken off
   * - ``op.headroom_*_mv``
     - Vds minus Vdsat of MP8, MN9 and the sink's cascode, and of MP7,
       MN10 and the sink under them
   * - ``op.bias_headroom_mv``
     - one line for each device that carries a bias current (MD and MS1
       are left out)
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
because that depends on the solver.

Two rows of our own sit in ``signoff/ldo_fbpec.toml``. ``case_dead_bias``
holds ``startup.bias_ua`` to the same 0.1 to 0.6 uA, so a cell that ends
the ramp dead fails even against a dead reference. ``case_bias_headroom``
holds every ``op.bias_headroom_mv`` line to at least 0 at ss_cold. At
ff_hot MN8 sits 15 mV under the model's Vdsat. MN8 is a diode, so its Vds
is its Vgs, which is only about 0.12 V in weak inversion at 85 C.

Results
-------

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
   * - tail, drain on VIN for now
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
start-up. The tail reads high only because its drain is on VIN for now.
The 2/2 NMOS at 125 nA passes about 78 percent more current at a drain
voltage of 1.2 V than at 0.2 V, and 10 percent more at 0.3 V, which is
where the tail's drain will sit in the amplifier (single-device runs of
the kit's tt model). The sink and the FBPEC's output follow the core within their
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

The crossings were run once with ``tclsh scripts/crossings.tcl`` at
403189b, outside CI. It composes the same decks with the corner lines that
signoff would write and runs them in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Crossing
     - current in R_t
     - start-up after release
     - least Vds minus Vdsat (mV)
     - ``bias_ratio`` at both ramps
   * - ss, 85 C, 1.1 V, res and cap wcs
     - 0.307
     - 0.011
     - 61.6
     - 1, 1
   * - ff, -20 C, 1.1 V, res and cap bcs
     - 0.256
     - 0.065
     - 84.0
     - 1, 1
   * - ss, -20 C, 1.1 V, res and cap bcs
     - 0.243
     - 0.018
     - 77.4
     - 1, 1
   * - ff, 85 C, 1.32 V, res and cap wcs
     - 0.318
     - 0.100
     - -24.3 (MN8)
     - 1, 1
   * - tt, 85 C, 1.2 V
     - 0.347
     - 0.038
     - 21.4
     - 1, 1

No crossing failed. The only device under its Vdsat is MN8 at 85 C with
fast transistors, for the reason given above.
