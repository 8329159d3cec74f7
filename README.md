# gait-cells

A programmable delay cell for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos and sg13_lv_pmos), drawn from a layout library written in Magic Tcl.

## Design

The delay cell is the passives-less programmable delay of the delay-cell paper (sections II.B and II.C). An edge at IN is copied by a grid provider, slowed in two switchable-delay multiplexers whose outputs blend at INT1 and INT2, and restored by an output stage. The control bits C[3:0] choose which transmission gates conduct, and code 0000 blocks the edge. The transistors will be sized from equation system (2) of the paper, section II.C.

The cell is built only from primitives of the library in lib/. Each primitive is a Tcl procedure that takes a dictionary of parameters with defaults, checks it against the kit's rules, and draws one Magic cell named after its parameters. Every transistor sits in a closed guard ring, a p+ ring around nMOS and an n+ ring in n-well around pMOS, and signals leave the rings on Metal2. The rule values are kept in lib/rules.tcl under the rule names of the kit's design rule manual.

The delay cell itself is not drawn yet. The primitive test cells below pass the kit's DRC, LVS and extraction in the sign-off, and `signoff run` prints the area of each in its figures line and in build/signoff/delay_cell/report.json.

| Test cell | Primitive | Sizes (um) |
|---|---|---|
| inv_f2 | inverter, 2 fingers | wn 0.5 and wp 1.0 per finger, l 0.13 |
| tg_fast | fast transmission gate | wn 0.72, wp 1.2, l 0.13 |
| tg_slow | slow transmission gate | wn 0.3, wp 0.5, l 0.13 |
| ring_n | p+ guard ring around one nMOS | w 1.0, l 0.13 |
| tap_strip | p+ and n+ tap strips beside an inverter, strapped to its rings | each strip as tall as the ring beside it |
| frame_array | four frames in R0, MX, MY and R180, an inverter in each | frame height 6.6, rails 0.48 |
| pair_n | nMOS matched pair ABBA, one dummy finger at each end | w 1.0 per finger, 2 fingers per device |
| pair_p | the same pair in pMOS | w 1.0 per finger, 2 fingers per device |
| nand2 | two-input NAND | wn 0.6, wp 0.6, l 0.13 |
| row_pair | an inverter driving a transmission gate in one frame, the two sharing a ring edge | inverter wn 0.6, wp 1.2; gate wn 0.72, wp 1.2; frame height 6.6 |
| lib_sweep | every stacked primitive, pair and ringed transistor over a range of sizes, lengths, finger counts and frame heights | the table in tests/cases/sweep_table.tcl |

lib_sweep holds the library to the kit's decks beyond the sizes of the named test cells. Its schematic is not drawn in xschem but written by tests/sweep_netlist.tcl from the same table, with the devices that each instance must hold.

Every gate of these cells must sit inside a closed ring of the right kind that holds at least one contact. `make check-rings` reads each cell back from its GDS in Magic and checks this, because extraction carries no substrate coupling and no simulation can see a missing ring. Each layout script declares the gate count that the check must find, with `top::expect transistors N`, and the check prints for each cell the gates and rings it found.

## Using the library

A layout script sources lib/library.tcl and calls the primitive procedures inside a `layout` block. Each procedure returns the name of the cell it drew, and a second call with the same sizes returns the same cell. Sizes are in um on the 5 nm grid. Widths are per finger, at least 0.3 um so that a contact fits, and lengths are at least 0.13 um. A size below its limit, an unknown parameter or a value that is not a number is refused with an error that names the parameter, and no cell is drawn.

| Procedure | Parameters and defaults | Ports |
|---|---|---|
| `lib::inverter` | wn 0.6, wp 1.2, l 0.13, fingers 1, height 0 | IN, OUT, VDD, VSS |
| `lib::tgate` | wn 0.6, wp 1.0, l 0.13, height 0 | A, B, EN (nMOS gate), ENB (pMOS gate), VDD, VSS |
| `lib::nand2` | wn 0.6, wp 0.6, l 0.13, height 0 | A (nMOS next to VSS), B, Y, VDD, VSS |
| `lib::matched_pair` | type n, w 1.0, l 0.13, fingers 2 (even, per device), dummies 1 (per end) | DA, DB, GA, GB, S, BODY |
| `lib::guard_ring` | kind p, width 1.0, height 1.0 (inner box), ring 0.3 | VSS (kind p) or VDD (kind n) |
| `lib::tap_strip` | length 1.0, kind p | VSS (kind p) or VDD (kind n) |
| `lib::frame` | width 5.0, height 6.0, rail 0.48 | VSS, VDD |
| `lib::transistor` | type n, w 0.6, l 0.13 | D, G, S, for use inside a guard_ring |

With height 0 the stacked primitives (inverter, tgate, nand2) are as small as their devices allow. With a height they fill a frame of that height: the n-well boundary lies on the frame's middle, the rings keep the frame's margins, and the VSS and VDD rails of the frame overlap the ring edges. Primitives of one height placed side by side can share a ring edge, as in row_pair.

```tcl
source [file join [file dirname [info script]] .. lib library.tcl]

layout my_cell {
    top::expect transistors 2
    set cell [lib::inverter {wn 0.6 wp 1.2 l 0.13 fingers 1}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
```

`top::place` takes positions in nm and an orientation (R0, MX, MY or R180), and `top::ports` labels the cell's ports on metal in the top cell, renamed where you give a map. A script that fails exits Magic with status 1 and writes no GDS.

## Building

You run every command from the repository root. The kit must be in $PDK_ROOT/ihp-sg13g2, and PDK_ROOT defaults to /opt/pdk. The Makefile sets PDK to ihp-sg13g2 for the tools it calls, because an environment that carries another kit's name (such as sky130A) makes the kit's xschem setup fail.

| Command | What it does |
|---|---|
| `make` | draws every layout of layout/ into build/gds/, netlists every schematic of xschem/ into build/xschem/, and runs the sign-off |
| `make check` | builds the same views, runs the project's own tests and the ring check, then runs `signoff run signoff/delay_cell.toml` whole and prints its wall time |
| `make check-rings` | the closed guard ring check on every built cell |
| `make clean` | removes build/ |

A layout script that fails exits Magic with status 1, so `make` stops at the first broken cell. Nothing in build/ is committed.

CI runs `bash .ci/run`. It installs make, Tcl, tcllib, patch, rsync and git from Debian, stops at once if a tool of the table below is missing from PATH, runs `make check` with an empty home folder of its own, and prints signoff/pending.

## Sign-off

The sign-off is the `signoff` command of the design machine. It is not part of this repository and the project does not install it. Read `signoff help` for what it checks. It runs the kit's KLayout DRC, Magic and netgen LVS, parasitic extraction and the specification benches, compares signoff/delay_cell.limits.toml with the locked copy of the specification, and plants the faults listed in signoff/delay_cell.toml. Its last line is the verdict:

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | every check passed, and only this is signed off |
| SIGNOFF OPEN | every check that failed is listed in signoff/pending (exit status 0) |
| SIGNOFF PARTIAL | a run with `--only` left checks out (exit status 0) |
| SIGNOFF FAIL | a check failed that is not listed in signoff/pending (exit status 1) |
| SIGNOFF ERROR | the configuration could not be read (exit status 2) |

signoff/pending lists, one row each with its reason, what is not built or not met yet. Its rows are still run and printed, so a SIGNOFF OPEN run shows how far each open item is. The limits are those of the specification and are never revised.

## Folders

| Folder | Contents |
|---|---|
| lib/ | primitive procedures and the SG13G2 rule values |
| layout/ | one Magic Tcl script for each cell |
| xschem/ | schematics, symbols and the netlist script |
| bench/ | ngspice testbenches |
| model/ | Tcl model of equation system (2) and its ideal ngspice netlist |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table and reports |
| tests/ | own tests, with inputs written here in tests/cases/, files from elsewhere in tests/fixtures/, and deliberate-bug patches in tests/faults/ |

## Tools

| Tool | Used for |
|---|---|
| magic | drawing layouts from the Tcl scripts, and LVS extraction in the sign-off |
| netgen | LVS in the sign-off |
| klayout | the kit's DRC in the sign-off; its Python module (in $PYTHON_EXE, or else python3) flattens layouts for the ring check |
| xschem | schematics and their netlists |
| ngspice | testbenches |
| signoff | the sign-off command of the design machine |
| tclsh with tcllib | Tcl scripts and tests |
| make, bash | the build |
| patch, rsync | the sign-off fault check, which applies patches with `patch -p1` |

xschem needs a .xschem folder in your HOME. Create it with `mkdir -p ~/.xschem` before you run xschem yourself.
