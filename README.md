# lubrailkit

lubrailkit is a Magic Tcl package of matched layout primitives for the
1.2 V devices of the IHP SG13G2 PDK. Every primitive draws its layout and
writes its SPICE netlist from the same parameter dict, so LVS compares what
we meant with what was drawn. The regulator `ldo_fbpec` is built from these
primitives. Its schematic holds the bias cell, the two-stage error
amplifier, the pass array, the divider, the compensation and the FBPEC.
The bias cell `ldo_bias` is laid out by `lub::block`, and the FBPEC and the
top level are not laid out yet. `doc/primitives.rst` describes how the cells and blocks are drawn,
`doc/ldo_fbpec.rst` describes the regulator and its benches, and
`doc/design_review.rst` holds the reviews of the regulator's plan.

## Building

Run `make` from the top of the repository. It builds every layout and
netlist from source into `build/gds/NAME.gds` and `build/spice/NAME.spice`.
`make test` builds, runs the unit tests, the ring check, the ties check
and the whole sign-off run, and then prints the pending list. It fails when
a test or either check fails or when `signoff` exits non-zero. The whole
run takes minutes.

| Target | Does |
| --- | --- |
| `make` | builds every GDS and SPICE view |
| `make gds` | builds the GDS views only |
| `make drc`, `make lvs`, `make pex` | builds, then runs that sign-off group alone |
| `make rings` | checks the tap ring of every listed cell in `build/gds` |
| `make ties` | checks that every ptap ring and capacitor shield of `build/gds/ldo_bias.gds` reaches VSS in metal |
| `make bench CORNER=ss_cold` | builds, then runs every bench of the block at that corner (tt by default) |
| `make noise CORNER=ss_cold` | builds, runs the noise bench at that corner (tt by default) and prints its output noise by part, largest first, with `scripts/noise_parts.tcl` |
| `make mc N=500` | builds, then runs the op bench over N mismatch samples at tt (30 by default) |
| `make size` | builds, chooses the FBPEC's R_s, C_cap, C_in and C_B into `tcl/lubrailkit/fbpec_sizes.tcl` (a generated file), rebuilds, holds the predicted node B pole against .ac at every corner and load, and holds the predicted improvement at 100 kHz against the block's loop |
| `make test` | builds, runs `tests/run.tcl`, the ring and ties check tests, `make rings` and `make ties`, prints their combined count, runs sign-off and prints `signoff/pending` |
| `make clean` | removes `build/` |

`PDK_ROOT` defaults to `/opt/pdk` and can be set on the command line
(`make PDK_ROOT=/path/to/pdk`). CI runs `.ci/run`, which installs what is
missing, clones the repository into a fresh folder beside this one (so
that `signoff` finds the same `../shared/lock`) and runs `make test` there
with an empty `HOME`, printing the time each step took. Pinned to two CPUs
with `taskset -c 0,1`, `.ci/run` took 2258 s at commit 587cc25, 2094 s of
them in the sign-off run.

## Using the package

The package loads into batch Magic started with the PDK's magicrc:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % lappend auto_path /path/to/lubrailkit/tcl
    % package require lubrailkit
    % lub::pair p_in -dev sg13_lv_pmos -w 4 -l 1 -pattern ABBA -rows 2 -ring ntap
    % lub::mirror m_tail -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -dummies 1 -ring ptap
    % lub::resarray r_fb -dev rppd -seg 16 -taps {6 10} -dummies 2
    % lub::passarray mp -dev sg13_lv_pmos -fingers 48 -ring ntap
    % lub::caparray c_cap -unit cap_cmim -side 8 -n 12 -shield Metal2
    % lub::block ldo_bias

Each primitive draws a Magic cell of the given name and writes its GDS and
SPICE views under `$::lub::outdir`, which is `build` relative to the current
directory unless it is set. `lub::block NAME` draws the parts of NAME's
parameter table, places them and routes them from the tables
`lub::NAME_placement`, `lub::NAME_routes` and `lub::NAME_pins`, writes
the block's GDS, and prints its size, area and route lengths per metal. A
route is a Metal4 track through its ports (`{NET Y {PART.PORT ...}}`) or a
route between two ports, straight, L or C (`{NET straight {A B}}`,
`{NET L {A B}}`, `{NET C {A B} Y}`), with `-width W` at its end if wanted.
Its hookups start from a Metal3 trunk, a Metal1 ring or shield, or an
array's Metal4 or TopMetal2 strap (see `doc/primitives.rst`, section
Blocks). The block's schematic stays the hand-written netlist
`cells/NAME.spice`.

## Primitives

`lub::pair` draws a matched pair, with the A and B fingers placed in the
order given by `-pattern` on each row. `lub::mirror` draws a current mirror
whose first branch is the diode-connected reference, or with `-diode 0` a
set of branches on a common gate port, with one common source or a source
of its own for each branch. `lub::resarray` draws
equal rppd segments in series with taps brought out, `lub::passarray`
draws many parallel fingers with straps sized for a design current, and
`lub::caparray` draws square cap_cmim units in parallel over a grounded
shield.

| Option | Cell | Value |
| --- | --- | --- |
| `-dev` | pair, mirror, passarray | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `-dev` | resarray | `rppd` |
| `-w` | pair, mirror, passarray | finger width in um, at least 0.3 and on the 5 nm grid (passarray: 1 by default) |
| `-l` | pair, mirror, passarray | gate length in um, at least 0.13 and on the 5 nm grid (passarray: 0.13 by default) |
| `-w`, `-l` | resarray | segment width and length in um, at least 0.5 and on the 5 nm grid, 1 and 54.5 by default |
| `-pattern` | pair | letters A and B, equal in number, at most 16 of each (`ABBA`) |
| `-rows` | pair | 1 to 4, 1 by default |
| `-rows` | passarray | 1 to 40, must divide `-fingers`, nearest to a square array by default |
| `-ratio` | mirror | 2 to 8 positive integers, the unit fingers of each branch, 64 in all at most |
| `-split` | mirror | 0 for one common source `S`, 1 for a source port of each branch, 0 by default |
| `-diode` | mirror | 1 ties every gate to `D1`, 0 puts them on a port `G` of their own, 1 by default |
| `-fingers` | passarray | 2 to 400 |
| `-current` | passarray | design current of the source and drain paths in mA, over 0 and at most 10, 2 by default |
| `-seg` | resarray | 2 to 64 segments |
| `-taps` | resarray | whole numbers from 1 to `-seg` minus 1, no repeats, each the node after that many segments from `LO` |
| `-dummies` | pair, mirror, resarray, passarray | 0 to 4 dummy fingers or segments at each end of a row, 0 by default |
| `-ring` | pair, mirror, resarray, passarray | `ntap` for PMOS or `ptap` for NMOS, the device's own tap by default (resarray: `ptap` only) |
| `-unit` | caparray | `cap_cmim` |
| `-side` | caparray | side of each square unit in um, on the 5 nm grid, from 1.145 to 75 |
| `-n` | caparray | 1 to 256 units |
| `-shield` | caparray | `Metal1`, `Metal2` or `Metal3`, `Metal2` by default |
| `-dummies` | caparray | 1 draws a ring of dummy units around the grid, 0 by default |
| `-ring` | caparray | `ptap` only |

A pair swaps A and B on every second row, so a pattern that is centred
on one row (such as `ABBA`) or two rows of `AB` give both devices the same
centroid. A mirror tries every order of its unit fingers (up to 20000 of
them, past which they are placed symmetrically from the ends) and keeps
the one whose worst branch centroid lies nearest the middle, diffusion
breaks included. The centroid offsets are written at the top of the SPICE
view. Dummy fingers are shorted to the strip beside them and are left out
of the netlist, because LVS drops shorted devices.

| Cell | Port | Net |
| --- | --- | --- |
| pair | `DA`, `DB` | drains of A and B |
| pair | `GA`, `GB` | gates of A and B |
| pair | `S` | common source |
| pair | `B` | body |
| mirror | `D1` to `Dn` | drain of each branch, in the order of `-ratio` |
| mirror | `G` | common gate, with `-diode 0` |
| mirror | `S` | common source, with `-split 0` |
| mirror | `S1` to `Sn` | source of each branch, with `-split 1` |
| mirror | `B` | body |
| resarray | `LO`, `HI` | bottom and top ends |
| resarray | `T6`, `T10`, ... | each tap of `-taps` |
| resarray | `B` | substrate, on the ring |
| passarray | `D`, `G`, `S` | common drain, gate and source |
| passarray | `B` | body |
| caparray | `T` | top plates, on TopMetal2 above the array |
| caparray | `B` | bottom plates, on Metal4 below the array |
| caparray | `SHIELD` | shield, dummy units and the substrate, on the ring |

By default the mirror's gate is tied to `D1` inside the cell and has no
port of its own. With `-diode 0` the ports run `D1` to `Dn`, `G`, then the
sources and `B`. A split mirror's ports run `D1` to `Dn`, `S1` to `Sn`,
then `B`, in its layout and in its SPICE view alike.

## Regulator

`cells/ldo_fbpec.spice` is the regulator's hand-written schematic, with
its bias cell in `cells/ldo_bias.spice` and the FBPEC in
`cells/fbpec.spice`. VOUT and VSENSE may carry at most 20 pF of rail
capacitance beside C_out. Every primitive they instantiate is one
call in a parameter table of `tcl/lubrailkit/ldo_fbpec.tcl` (one table for
each of the three cells), and `make` builds those parts with the example
cells and lays out the bias cell from its placement and route tables. The benches are plain ngspice decks in `benches/`, which
`signoff` runs at its three corners:

| Bench | Prints |
| --- | --- |
| `benches/op.sp` | VOUT at both ends of VIN, the VIN current, line regulation, the pass gate and node X, every branch's current, the FBPEC's current, its sequencer's current and the gate's DC current, the amplifier's DC gain, the sink's output resistance, and the Vds minus Vdsat of the bias cell's devices and of the amplifier |
| `benches/loop.sp` | phase margin, unity-gain frequency, gain margin, loop gain and 1 + T at 1 and 100 kHz, by a Tian probe between VOUT and VSENSE, at 0 and 20 pF of rail capacitance, and the FBPEC's transconductance into the gate in the closed loop at 10 kHz, 100 kHz, 1 MHz and 10 MHz |
| `benches/fbpec.sp` | the FBPEC alone with its bias cell: its transconductance into a held pass gate at 10 kHz, 100 kHz, 1 MHz and 10 MHz, its band's edges, its transadmittance from VIN, its load on the gate, its current, and the headroom of its FVF |
| `benches/leak.sp` | the pass array's off-leakage with its gate on its source, at VIN less 0.9 V of Vsd |
| `benches/bias.sp` | the bias cell alone, on its extracted layout: its VIN current, the current in R_t and each output's current with the output held at its block voltage |
| `benches/psrr.sp` | PSRR at 1 kHz, 100 kHz and 1 MHz with EN_FBPEC low and high, by .ac |
| `benches/psrr_tran.sp` | the same PSRR figures by a 10 mV sine on VIN in .tran, and their difference from .ac |
| `benches/noise.sp` | output noise from 100 Hz to 100 kHz by .noise at 1 mA with EN_FBPEC high, and its density at 100 Hz, 1 kHz, 10 kHz and 100 kHz; it writes every generator's density to `noise_spectra.raw` in its run folder |
| `benches/step.sp` | a 0 to 1 mA load step in 1 us and back at EN_FBPEC high and low (undershoot, overshoot, time outside the 3 percent band), and EN_FBPEC toggled at 1 mA, 10 uA and no load: the glitch at each edge, the delay from EN rising to the FBPEC's switch closing against a 400 us time-out, and the settling of nodes A and B |
| `benches/startup.sp` | VOUT, the VIN current and the current in R_t after VIN rises from 0 in 1 us or 1 ms, the current in R_t over its value at a live operating point (`bias_ratio`), and the start-up time |

The op bench prints no regulator figure when the pass gate lies outside
0.2 V to 50 mV under VIN, because the loop has then lost control. Every
bench ends with an error when .op finds no DC point, instead of taking
the end of ngspice's fallback transient run.
`benches/loop_lc.sp` breaks the loop with a large inductor and capacitor
instead, and also prints the amplifier's gain with the loop open at
10 mHz. The unit tests hold its phase margin against the Tian probe's,
and its gain against the op bench's, on the block at tt.

`signoff sim signoff/ldo_fbpec.toml loop --corner ss_cold` runs one bench
at one corner while designing. `signoff/crossings.toml` adds the corner
crossings that the specification does not name, and
`signoff sim signoff/crossings.toml op --schematic --corner ss_hot` runs a
bench at one of them.

## Tools

The following must be installed on the machine:

- Magic, Netgen, KLayout and ngspice
- a Python with the `klayout` module, `$PYTHON_EXE` or else `python3`
  (the resistor array's GDS post-processing and the ring and ties checks
  use it)
- the IHP SG13G2 PDK under `PDK_ROOT`
- `signoff`, the sign-off command of this machine

`signoff run signoff/ldo_fbpec.toml` judges what was built, and its last
line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything still failing is on the pending list `signoff/pending`, and
the run then exits 0. `signoff/ldo_fbpec.limits.toml` is the locked
specification of the regulator, copied here unchanged, and it must not be
edited in this repository.
