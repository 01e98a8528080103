==========
Primitives
==========

Each primitive is a Tcl command that reads its options into one parameter
dict, checks them, and then draws a Magic cell and writes its SPICE view
from that same dict. The netlist is never read back from the layout, so LVS
compares what we asked for with what was drawn. ``scripts/build.tcl`` holds
the listed cells, and ``make`` writes ``build/gds/NAME.gds`` and
``build/spice/NAME.spice`` for each of them.

Rows of fingers
---------------

Both ``lub::pair`` and ``lub::mirror`` draw rows of gate fingers. Every
finger is one device of the kit's ``sg13_lv_nmos`` or ``sg13_lv_pmos``
with ``ng=1``, and the SPICE view has one instance per finger. Before a row
is drawn, each finger is turned so that it shares a diffusion strip with its
neighbour wherever their nets agree, with the fewest diffusion breaks. In
``ABBA`` the strips run DA, S, DB, S, DA along one active. Two fingers of
different mirror branches can only share the source, so a mirror order such
as ``C C A B C C`` needs one break.

The dimensions below are in nm and follow the kit's rules.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Shape
     - Size
     - Set by
   * - Strip between two gates
     - 380
     - 160 contact with 110 to each gate
   * - Strip at the end of an active
     - 340
     - 70 of diffusion around the contact and 110 to the gate
   * - Space between actives at a break
     - 210
     - Act.b
   * - Poly past the active, bottom
     - 180
     - gate end cap
   * - Gate contact pad above the active
     - 140 to 440
     - poly contact 210 above the active, where 140 is the least
   * - Metal2 bus, width and pitch
     - 240, 450
     - 210 Metal2 spacing
   * - Row pitch over the channel width
     - 3000
     - 310 from one row's gate buses to the next row's lowest bus
   * - Tap ring width and gap
     - 300, 600
     - contact 160 with 70 of tap diffusion on each side
   * - NWell past the ntap ring
     - 240
     - NW.e

Source and drain strips are strapped down in Metal1 to their Metal2 buses
under the row (sources nearest, then the drains), and gate contacts go up
to the gate buses over the row. Every bus runs to the right of the array,
where it drops through Via2 onto a vertical Metal3 trunk of its net. Each
trunk carries the port label. A trunk that takes a single bus is stretched
to 700 nm, because a shorter one is under the Metal3 minimum area.

A closed tap ring is drawn last, 600 nm outside everything else, with
contacts on its centre line at 345 nm or more. A PMOS cell gets an ntap ring
and an NWell over the whole cell. The well is painted after everything
else, because Magic turns n diffusion under NWell into p diffusion. The bulk
port ``B`` is labelled on the ring's Metal1.

Dummy fingers go at both ends of every row. A dummy's gate joins the outer
strip through a Metal1 bar at the gate contact level, so gate, drain and
source are all on that strip's net. LVS drops shorted devices, so the
dummies are left out of the SPICE view.

Pair
----

``lub::pair`` places A and B fingers in the order of ``-pattern`` and swaps
A and B on every second row. A pattern that is centred on one row, or an
even number of rows, then gives both devices the same centroid in x and in
y. A single row of ``AB`` cannot, and neither can an odd number of rows of a
pattern that is not centred itself.

Mirror
------

``lub::mirror`` normally ties every gate to ``D1``, so the first branch
is the diode-connected reference. Its fingers are ordered by trying every
distinct order of the unit fingers (up to 20000 orders) and keeping the one
whose worst branch centroid, as drawn with its breaks, lies nearest the
middle of the row. Ties go to the order with fewer breaks. Past 20000
orders, pairs of fingers are placed from both ends inwards, each pair from
the branch with the most fingers left, and the single fingers go in the
middle.

By default every finger has its source on one net ``S``. With ``-split 1``
each branch gets a source net and port of its own, so the fingers of
branch k have their sources on ``Sk``. The gates stay on ``D1``. We need
this for the beta multiplier of the bias cell. Its 8x PMOS branch has its
source on the resistor R_t, while the 1x diode and the third branch sit on
VIN, and all of them must still be interleaved in one common-centroid row:

    lub::mirror m_split -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 2} -split 1 -dummies 1 -ring ntap

Fingers of different branches then share no strip, so every change of
branch along the row is a diffusion break. The order search scores each
order with these nets, so the breaks are counted as they will be drawn.
For m_split it keeps four M2 fingers at each end, then an M3 on each side
and the single M1 in the middle. That order has four breaks, where the
same order unsplit needs only two. The source buses run nearest the row,
``S1`` first, with the drain buses under them.

With ``-diode 0`` no branch is diode-connected, and every gate goes to a
port ``G`` of its own. The gate contacts go up to a ``G`` bus over the row,
and the bus runs to a ``G`` trunk placed between the drain trunks and the
source trunks, where a diode-connected mirror takes its gate bus to the
``D1`` trunk instead. The order search does not look at the gate, so the
fingers are placed as they would be with ``-diode 1``. The regulator needs
this for a 1:5 PMOS mirror whose input device is driven by a flipped
voltage follower, which holds the gate on a net of its own:

    lub::mirror m_nodiode -dev sg13_lv_pmos -w 0.3 -l 1.2 -ratio {2 10} -diode 0 -dummies 1 -ring ntap

m_nodiode has one common source, so its twelve fingers share one active
with the two M1 fingers at its ends. With ``-split 1`` as well, the ports
run ``D1`` to ``Dn``, ``G``, ``S1`` to ``Sn`` and ``B``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - ``D1`` to ``Dn``
     - drain of each branch, in the order of ``-ratio``, with every gate on ``D1`` by default
   * - ``G``
     - common gate, with ``-diode 0``
   * - ``S``
     - common source, with ``-split 0``
   * - ``S1`` to ``Sn``
     - source of each branch, with ``-split 1``
   * - ``B``
     - body, on the ring

The ports are numbered in the order of this table, and the SPICE view
lists them in the same order.

Resistor array
--------------

``lub::resarray`` draws ``-seg`` equal segments of the kit's ``rppd``
(unsalicided p+ poly) side by side and joins them in series with Metal1 at
alternating ends. Node k is the node after k segments counted from the
bottom end, so the join of node k sits at the top of the row when k is odd
and at the bottom when it is even. For the regulator's divider,

    lub::resarray r_fb -dev rppd -seg 16 -taps {6 10} -dummies 2

gives 0.5625 V at ``T10`` for 0.9 V across the array. The default segment
is 1 um wide and 54.5 um long. In ngspice-45 with the kit's ``res_typ``
corner at 27 C that is 14.07 kOhm a segment and 225.2 kOhm for 16 of them
(the deck ``benches/rppd_segment.sp``, run by the unit tests). We chose
1 um rather than the 0.5 um minimum so that the kit's 10 nm width spread
is half as large a share of each segment.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - ``LO``
     - node 0, the bottom end
   * - ``T6``, ``T10``, ...
     - each tap of ``-taps``, in increasing order
   * - ``HI``
     - node ``-seg``, the top end
   * - ``B``
     - substrate, on the ptap ring

Every segment has a poly head at each end with one row of 160 nm square
contacts placed exactly 200 nm from the body (Rppd.c). We never draw a
contact bar, because the kit's deck refuses them (CntB.h1). Bodies are
480 nm apart. Port nodes go out in Metal1 to Metal2 buses beyond their own
end of the row and on to the Metal3 trunks at the right, as in the other
primitives. Dummy segments at both ends have both heads on ``B``, and they
are left out of the SPICE view because LVS drops them as shorted. The
SPICE view has one ``rppd`` instance per segment, with the drawn w and l
and ``b=0``.

Magic writes rppd without EXTBlock (GDS 111/0), and without it Magic
cannot read the resistors back for LVS. ``lub::build`` therefore runs
``scripts/add_extblock.py`` on the staged GDS before it is moved into
place, so a failure there leaves no file behind. The script puts EXTBlock
180 nm around each resistor's poly, heads included (Rppd.d), and closes
gaps under 310 nm (EXTB.b). The ring keeps 390 nm from it, over the
310 nm of EXTB.c. The script needs the ``klayout`` Python module, from
``$PYTHON_EXE`` or else ``python3``.

Pass array
----------

``lub::passarray`` draws the regulator's pass device, many fingers of one
device in parallel with a common source, drain and gate. The fingers share
diffusion along each row (S D S D ...), and every row holds the same number
of fingers. By default the row count is the one, of those that divide the
fingers evenly, that brings the rows and their trunks nearest to a square,
with ties going to fewer rows. A 144-finger array then has 6 rows of 24 and
a 48-finger array 3 rows of 16. An explicit ``-rows`` must divide
``-fingers``. The SPICE view has one instance per finger.

Each strip is strapped in Metal1 down to its own source or drain bus in
Metal2 under the row, and the gate contacts go up to a gate bus over the
row. The buses run to three Metal3 trunks right of the array (G, S, D),
which carry the port labels, so the gate buses and the G trunk form the
gate comb. The ntap ring with the NWell over the cell is drawn last, and
``B`` is labelled on it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - ``D``
     - common drain
   * - ``G``
     - common gate
   * - ``S``
     - common source
   * - ``B``
     - body, on the ring

The source and drain paths are sized for a design current (``-current``,
2 mA by default, twice the regulator's 1 mA). The limits below are those of
the SG13G2 process specification, section Maximum Current Densities, for
11 years at 105 C. Buses and trunks start at 300 nm and grow in 100 nm steps
until the design current is under the limit, and the trunk also widens
until the Via2 array from one bus is enough. We assume that the fingers
share the current evenly and that a strip between two fingers takes the
current of both. A cell whose fingers cannot carry the design current is
refused. Two fingers of 1 um, for example, put the whole current through
one 160 nm Metal1 strap, which carries 0.36 mA. The worst element of each
layer is written at the top of the SPICE view.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Layer
     - Limit
   * - Contact
     - 0.3 mA each
   * - Metal1
     - 0.36 mA up to 0.36 um wide, then 1 mA/um
   * - Metal2, Metal3
     - 0.6 mA up to 0.3 um wide, then 2 mA/um
   * - Via1, Via2
     - 0.4 mA each

For ``mp_ldo`` (144 fingers of 1/0.13 um in 6 rows) at 2 mA, as written at
the top of its SPICE view by ``make``:

.. list-table::
   :header-rows: 1
   :widths: 22 28 30 20

   * - Layer
     - Element
     - Width and current
     - Share of the limit
   * - Contact
     - strip between two fingers, 3 cuts
     - 9.26 uA each
     - 3 %
   * - Metal1
     - strip strap
     - 160 nm, 27.8 uA
     - 8 %
   * - Via1
     - one per strip
     - 27.8 uA
     - 7 %
   * - Metal2
     - row bus
     - 300 nm, 0.333 mA
     - 56 %
   * - Via2
     - bus to trunk, 2 cuts
     - 0.167 mA each
     - 42 %
   * - Metal3
     - trunk
     - 1.1 um, 2 mA (1.82 mA/um)
     - 91 %

The trunk has the least margin, 91 % at the design current and so 45 % at
the regulator's 1 mA. The unit tests hold its 1.82 mA/um against the hand
figure of 2 mA over 1.1 um.

Capacitor array
---------------

``lub::caparray`` draws ``-n`` square units of the kit's ``cap_cmim``, all
in parallel, over a shield plate. For the capacitor of the specification's
usage line,

    lub::caparray c_cap -unit cap_cmim -side 8 -n 12 -shield Metal2

gives twelve 8 um units in a grid of 4 by 3. Each unit is one MIM
rectangle (GDS 36/0) on its own Metal5 bottom plate, with TopMetal1 over it
as the top plate and Vmim contacts between the two. We draw the units
ourselves and never call the kit's generator, so no ``guard 1`` can turn a
unit into a ``cap_rfcmim``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - ``T``
     - every top plate, on a TopMetal2 strap 2 um wide that ends 2 um above the array
   * - ``B``
     - every bottom plate, on a Metal4 strap that ends 2 um below the array
   * - ``SHIELD``
     - the shield, the dummy units and the ptap ring

The grid takes the fewest columns, at or above the square root of ``-n``,
that divide ``-n`` evenly, as long as there are at most twice the square
root of them. Otherwise it takes the square root rounded up, and the top
row is left part empty at its right end. So 12 units give 4 by 3, 3 give
3 by 1 and 5 give 3 by 2 with one slot empty.

With ``-dummies 1`` the grid is framed by one ring of dummy units of the
same size and pitch, and every empty slot of the top row holds a dummy
too. A grid of c columns and r rows then has (c + 2)(r + 2) minus ``-n``
dummies, so the 5 units of ``c_match`` come with 15. Every active unit
then has a unit on each side at the same distance, as a ratio-matched
array needs. A dummy has both plates on ``SHIELD``. The dummies' plates
are joined into one frame on each layer, and each gap between two dummies
holds a stack of vias from the TopMetal1 frame down through the Metal5
frame to the shield.

.. list-table:: Spacing between units (nm)
   :header-rows: 1
   :widths: 40 20 40

   * - Case
     - Gap between MIMs
     - Reason
   * - no dummies
     - 600
     - MIM.b. Plates of the same kind are joined across the gap.
   * - dummies, side 1.9 um or more
     - 1800
     - Metal5 600 around each MIM (MIM.c) and 600 between the plates (Mn.f)
   * - dummies, side under 1.9 um
     - 1640 plus twice the margin
     - TopMetal1 spacing (TM1.b) between a unit's plate and a dummy's

Every unit has at least 1.9 um of TopMetal1, which holds a TopVia2 with
its enclosure (TV2.a, TV2.c). A smaller MIM gets a TopMetal1 margin
around it to reach that, 380 nm at the least side of 1.145 um. T leaves
through a TopVia2 at the top edge of the middle unit of the top row, and
B through a row of Via4 250 nm under the bottom edge of the middle unit of
the bottom row. The straps cross the dummy frame above and below it, so
the frame stays closed.

The shield is cut into stripes at most 20 um tall with 600 nm between
them, because a plate more than 30 um wide would need slits (Slt.c). The
stripes run under everything inside the ring and over the ring's left and
right sides, where a column of vias ties each one to the ring's Metal1.
The ring and the shield therefore form one net, ``SHIELD``, which is the
substrate tie of the cell as well. A shield on Metal5 or TopMetal1 is
refused, because those are the plates of the MIM. Metal4 is refused too,
because ``B`` leaves on it.

The side is checked before anything is drawn. It must be on the 5 nm grid,
at least 1.14 um wide (MIM.a) and at least 1.3 um2 in area (MIM.f), and at
most 5625 um2 (MIM.g). A square of 1.14 um is 1.2996 um2, so 1.145 um is
the least side that can be drawn, and 75 um is the greatest. The gap
(MIM.b), the Metal5 enclosure (MIM.c) and the room for one Vmim with
360 nm of MIM around it (MIM.d, MIM.h) follow from the side, and they are
checked against the kit's figures too before drawing.

The SPICE view has one ``cap_cmim`` instance per unit, top plate first,
with the drawn w and l, and one per dummy with both ends on ``SHIELD``.
LVS drops the dummies as shorted. The view also states the total
capacitance at tt and 27 C from the kit's model, 1.5 fF/um2 of area and
0.04 fF/um of perimeter, so 97.28 fF for an 8 um unit. The unit tests run
``benches/caparray_total.sp``, an ngspice .ac of the c_cap view with the
kit's models at 1 kHz, and hold its 1167.36 fF against the stated total
within 0.05 %. The perimeter is 1.3 % of an 8 um unit, so a total without
it would fail.

Magic's own interactive DRC, which the sign-off does not run, reports
each via stack between two dummies. It keeps a TopVia1 1.17 um from any
MIM contact, a rule of its own that the kit's KLayout deck does not have.
Read back from GDS it also reports the Via4 row of ``B`` under MIM.i,
which the layout rules no longer list, and MIM.e on the top plates, which
the KLayout deck passes.

Ring check
----------

``checks/ring_check.py`` reads a primitive's GDS with KLayout and proves
that its tap ring is closed around every device. ``make rings`` runs it on
every cell of the sign-off configuration, and ``make test`` runs it and its
own tests before sign-off. It works on the flattened cell. GatPoly, PolyRes
(the body of a poly resistor), Activ under GatPoly and MIM count as
devices, and Activ that no GatPoly crosses is tap diffusion.

A ring is closed when its tap diffusion is one loop, the Metal1 over it is
a loop around the same hole, and every point of that Metal1 lies within
0.5 um of a contact in the ring, so no stretch of the ring longer than 1 um
is left without a contact. ``lub::ring`` places contacts 690 nm apart at
most. Every device must lie inside the hole of a closed ring. An open ring
is named with its corners in um. A cell without a ring or without devices
fails, and so does a file that cannot be read. Note that any tap diffusion
that is not a closed loop fails as an open ring, so a primitive must draw
its substrate ties with ``lub::ring``.

The check prints one line per ring with its contacts and enclosed area, and
a verdict line for the cell. For m_tail the hole runs from (-0.700, -2.520)
to (22.670, 3.430) um, 139.0515 um2, which the tests work out by hand from
the row geometry.

Blocks
------

``lub::block NAME`` lays out a block from the parts of its parameter
table. It draws every part as the primitive command would, places the
parts as subcells from ``lub::NAME_placement``, routes them from
``lub::NAME_routes``, labels the pins of ``lub::NAME_pins`` and writes
``build/gds/NAME.gds``. It writes no SPICE view, because the block's
schematic is its hand-written netlist ``cells/NAME.spice``, so LVS
compares the routed cell with what we meant. The bias cell is laid out
this way:

    lub::block ldo_bias

A placement entry gives the part, the lower left corner of its drawn
extent in um and its orientation, of which only ``N`` is drawn so far.
Parts must keep 1 um between their extents, which keeps their rings and
wells apart.

Every route is a Metal4 track with a hookup from each of its ports. A
route entry names its net and its ports, each as ``PART.PORT``, in one of
four forms:

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Form
     - Track
   * - ``{NET Y {PORT ...}}``
     - at Y um, through any number of ports; the form the bias cell uses
   * - ``{NET straight {A B}}``
     - at the middle of the heights that both ports reach with no drop;
       refused where they share none
   * - ``{NET L {A B}}``
     - leaves A at the height nearest B and turns at B's x, so the corner
       lies at (B's x, A's height); ``{B A}`` turns it the other way
   * - ``{NET C {A B} Y}``
     - at Y um, which must lie above both ports or below both

Any form may end in ``-width W``, the track's width in um, from 0.3 (the
default) to 5. A route names no layer pair: every route runs across on
Metal4 and up and down on Metal5, because the primitives own Metal1 to
Metal3 and an array's plates own Metal5 and TopMetal1. For example::

    {nc 12.0 {ldo_mn11.D ldo_mn11.G ldo_mn9.G ldo_fbpec_cascode.G ldo_sink_cascode.G ldo_bias_p.D3 ldo_bleed.G}}
    {top L {tb_ac.T tb_an.D}}

The hookup reads the layer of the port's label and builds its stack from
it. Parts stand in orientation N, so an array's T strap always leaves
northwards and its B strap southwards.

- A Metal3 trunk takes a Via3 where it comes nearest the track, 150 nm
  inside its end, or right under the track where the track crosses it.
  From the Via3 the hookup reaches the track in Metal4 alone when the
  track is within 1 um. Farther away, a Via4 450 nm towards the track
  lifts it to a Metal5 drop, as wide as a trunk, which ends in a Via4 on
  the track. Drops over neighbouring trunks then keep the 210 nm of M5.b.
- A ring's ``B``, and an array's ``SHIELD``, on Metal1 step up through
  Via1 and Via2 along the ring, 500 nm from its end, to a Via3, and go on
  as a trunk does.
- An array's ``B`` on its Metal4 strap runs on in Metal4 to a track within
  1 um, or takes a Via4 on the strap, 150 nm inside its end, and a Metal5
  drop.
- An array's ``T`` on its TopMetal2 strap: the strap is carried on past
  its end to a TopMetal1 pad 1.9 um square, whose near edge keeps the
  1.64 um of TM1.b from the port's inner end, which no top plate passes.
  The pad holds the TopVia2 and, at its middle, a TopVia1 in Magic's
  0.62 um contact, from which a Metal5 drop reaches the track. The strap
  grows by 1.54 um.

The track spans the hookups, and a pin's track runs on to the block's left
or right edge as the pin table says. Each pin is labelled on its whole
track, in the order of the pin table, which follows the schematic's ports.

Before anything is drawn, the routes are refused when two shapes of
different nets on Metal2 to Metal5 come within 210 nm (240 nm where
either is wider than 0.39 um, Mn.e), when two shapes of one net neither
touch nor keep that space (a notch to the deck), and when a route's Metal4
to TopMetal2 or their vias cross the plates of a capacitor array that is a
part of the block. The parts' own ports on those metals, such as an
array's B strap, count as shapes of the net routed to them. The message
names the nets and the place. A port that does not exist, a port on two
routes, a net with one port and no pin, a pin without a route and a route
in none of the forms are refused as well, and a refused block writes
nothing.

When the block is written, ``lub::block`` prints its size, its area and
its routes' length on each metal, counting the longer side of every
shape::

    lub::block ldo_bias: 107.1 by 49.4 um, 5294 um2; routes m2 8.2 um, m3 8.2 um, m4 629.2 um, m5 487.3 um

The size is the union of the parts' extents and the routes. The GDS's
bounding box is 30 nm larger on each side where a ring's implant reaches
past its extent (107.13 by 49.46 um, 5,299 um2 for the bias cell).

A stand-in block in the unit tests routes each kind of port: a
capacitor array's T on an L to a transistor's drain, and its B and SHIELD
with the transistor's ring to VSS. Its GDS was clean in the kit's DRC deck
(``signoff run --only drc`` of a throwaway configuration, at commit
b94a32e), and so was a copy with three units in a ring of dummies in
place of the single unit (at commit e0a9341). The ties check finds the
stand-in's three ptap items tied.

Magic loses the pSD over rppd when it writes a cell a second time, so a
block whose parts were drawn in the same session would come out with
resistors that the deck cannot see. The block therefore reads every part
back from its own GDS with ``gds readonly true`` and places it from there.
Magic writes such a cell unchanged, so each part in the block is exactly
the GDS that its own DRC and LVS passed, EXTBlock included.

Ties check
----------

Magic extracts every ptap diffusion onto one substrate node, so a ptap
ring or a capacitor array's shield that no route ties to VSS still
matches in LVS and passes DRC. ``checks/ties_check.py`` reads the block's
GDS with KLayout and traces the net from its pin text in the top cell
through Metal1 to TopMetal2 and their vias, and from Metal1 through
contacts to ptap diffusion (Activ under pSD, outside NWell and GatPoly).
The substrate joins nothing. Every ptap piece and every Metal1 to Metal3
piece under MIM must be reached, and each one that is not is named with
the subcell that holds it::

    ldo_bias: not tied to VSS: ptap at (98.000, 0.000) to (104.620, 7.950) um, in ldo_mn9

``make ties`` runs it on ``build/gds/ldo_bias.gds``, where it finds 7 of 7
rings tied. An ntap ring needs no such check, because a well left unwired
is a net of its own in LVS. A file that cannot be read, a pin text that is
missing or lies on no metal, and a cell with nothing to judge all fail.

Planted faults
--------------

Three faults guard the primitives and the ties of a block. Each is a
patch under ``tests/faults/`` that ``signoff run`` applies to a copy of
the repository, rebuilds with ``make gds`` and then checks.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Fault
     - Patch
     - Must fail
   * - ``ring_gap``
     - ``lub::ring`` leaves out the top side of every ring, with its tap
       diffusion, Metal1 and contacts
     - ``make rings``, which prints "tap diffusion is not a closed loop"
   * - ``well_spacing``
     - the NWell margin past the ntap ring is cut from 240 nm to 200 nm,
       under the kit's NW.e
     - ``drc`` on every PMOS cell
   * - ``ring_unwired``
     - the hookup of ``ldo_mn9.B`` is left out of the bias cell's VSS route
     - ``make ties``, which prints "not tied to VSS"

A primitive draws only one kind of well, so there is no NWell to NWell
space inside a cell. The margin past the ntap ring is the well spacing
constant that a primitive has, and it is the one that the fault cuts.

Listed cells
------------

The offsets are those printed by ``make`` and written at the top of each
SPICE view. They are the distance of each device's centroid from the middle
of the real fingers, in um, as x for a mirror and as x and y for a pair.
Every listed cell passes drc, lvs, pex and ``make rings`` in ``make test``.
The nineteen other than m_split and m_nodiode did so too in the run of
``.ci/run`` that closed the issue of the capacitor array.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Cell
     - Command
     - Centroid offsets (um)
   * - p_in
     - ``lub::pair p_in -dev sg13_lv_pmos -w 4 -l 1 -pattern ABBA -rows 2 -ring ntap``
     - A (0, 0), B (0, 0)
   * - m_tail
     - ``lub::mirror m_tail -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -dummies 1 -ring ptap``
     - M1 -1.445, M2 1.445, M3 0
   * - p_ab
     - ``lub::pair p_ab -dev sg13_lv_nmos -w 2 -l 0.5 -pattern AB -rows 1 -ring ptap``
     - A (-0.440, 0), B (0.440, 0)
   * - m_load
     - ``lub::mirror m_load -dev sg13_lv_pmos -w 3 -l 1 -ratio {1 2} -ring ntap``
     - M1 -0.255, M2 0
   * - p_abab4
     - ``lub::pair p_abab4 -dev sg13_lv_nmos -w 0.3 -l 0.13 -pattern ABAB -rows 4 -dummies 2 -ring ptap``
     - A (0, 0), B (0, 0)
   * - p_odd
     - ``lub::pair p_odd -dev sg13_lv_pmos -w 1.005 -l 0.135 -pattern AABB -rows 3 -dummies 1``
     - A (-0.172, 0), B (0.172, 0)
   * - m_min
     - ``lub::mirror m_min -dev sg13_lv_nmos -w 0.3 -l 0.13 -ratio {1 3 2} -dummies 2``
     - M1 0, M2 0.170, M3 0
   * - m_wide
     - ``lub::mirror m_wide -dev sg13_lv_pmos -w 10 -l 0.5 -ratio {2 2 4 1} -dummies 4 -ring ntap``
     - M1 0, M2 0, M3 0, M4 0
   * - m_split
     - ``lub::mirror m_split -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 2} -split 1 -dummies 1 -ring ntap``
     - M1 0, M2 0, M3 0
   * - m_nodiode
     - ``lub::mirror m_nodiode -dev sg13_lv_pmos -w 0.3 -l 1.2 -ratio {2 10} -diode 0 -dummies 1 -ring ntap``
     - M1 0, M2 0
   * - r_fb
     - ``lub::resarray r_fb -dev rppd -seg 16 -taps {6 10} -dummies 2``
     - none
   * - r_min
     - ``lub::resarray r_min -dev rppd -seg 5 -taps {1 2 4} -w 0.5 -l 5 -ring ptap``
     - none
   * - mp
     - ``lub::passarray mp -dev sg13_lv_pmos -fingers 48 -ring ntap``
     - none (3 rows of 16, 14.48 by 12.21 um)
   * - mp_ldo
     - ``lub::passarray mp_ldo -dev sg13_lv_pmos -fingers 144 -w 1 -l 0.13 -dummies 1 -ring ntap``
     - none (6 rows of 24, 19.58 by 21.15 um)

In m_tail the order is ``C C A B C C``. The reference A and branch B sit
one finger either side of the middle, and the break between them adds
510 nm, so each is 1.445 um off. The unit tests work this figure out by
hand from the gate positions. Note that the trunks all sit on the right of
the array, so the wiring is not matched between the devices even where the
centroids are.

The capacitor arrays are listed at the sizes that the regulator will use,
together with the usage line's ``c_cap`` and two arrays with dummies. The
capacitance is the total stated in each SPICE view (tt, 27 C). The area
is the cell's area as the sign-off run reports it, ring included, in the
run of ``.ci/run`` that closed the issue of the capacitor array.

.. list-table::
   :header-rows: 1
   :widths: 10 48 12 10 10 10

   * - Cell
     - Command
     - Use
     - C (pF)
     - Area (um2)
     - fF/um2
   * - c_cap
     - ``lub::caparray c_cap -unit cap_cmim -side 8 -n 12 -shield Metal2``
     - usage line
     - 1.167
     - 1189
     - 0.98
   * - c_out
     - ``lub::caparray c_out -unit cap_cmim -side 66.615 -n 3 -shield Metal2``
     - C_out
     - 20.001
     - 15037
     - 1.33
   * - c_m
     - ``lub::caparray c_m -unit cap_cmim -side 72.975 -n 1 -shield Metal2``
     - C_m
     - 8.000
     - 6086
     - 1.31
   * - c_c
     - ``lub::caparray c_c -unit cap_cmim -side 44.67 -n 1 -shield Metal2``
     - C_c
     - 3.000
     - 2469
     - 1.22
   * - c_b
     - ``lub::caparray c_b -unit cap_cmim -side 57.68 -n 2 -shield Metal2``
     - C_B
     - 9.999
     - 7705
     - 1.30
   * - c_match
     - ``lub::caparray c_match -unit cap_cmim -side 10 -n 5 -shield Metal3 -dummies 1``
     - dummies
     - 0.758
     - 3161
     - 0.24
   * - c_least
     - ``lub::caparray c_least -unit cap_cmim -side 1.145 -n 3 -shield Metal1 -dummies 1``
     - least side
     - 0.006
     - 281
     - 0.02

C_out, C_m and C_c together take 23,590 um2, against the 21,000 um2 that
the plan estimates at 1.5 fF/um2. The difference is the ring, the port
straps and the Metal5 around each MIM, which the plan's figure leaves out.
