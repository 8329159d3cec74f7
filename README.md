# gait-cells

A programmable delay cell for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos and sg13_lv_pmos), drawn from a layout library written in Magic Tcl.

## Design

The delay cell is the passives-less programmable delay of the delay-cell paper (sections II.B and II.C). An edge at IN is copied by a grid provider, slowed in two switchable-delay multiplexers whose outputs blend at INT1 and INT2, and restored by an output stage. The control bits C[3:0] choose which transmission gates conduct, and code 0000 blocks the edge. The transistors are sized from equation system (2) of the paper, section II.C, as the report Delay cell sizing describes.

The cell is built only from primitives of the library in lib/. Each primitive is a Tcl procedure that takes a dictionary of parameters with defaults, checks it against the kit's rules, and draws one Magic cell named after its parameters. Every transistor sits in a closed guard ring, a p+ ring around nMOS and an n+ ring in n-well around pMOS, and signals leave the rings on Metal2. The rule values are kept in lib/rules.tcl under the rule names of the kit's design rule manual.

## Delay cell

The schematic is xschem/delay_cell.sch and its symbol xschem/delay_cell.sym. Every part is an instance of a library primitive (inverter, transmission gate, nand2 or pull-down) whose symbol in xschem/prim/ writes the kit's devices with their real sizes, so the netlist that LVS compares carries every size. The layout is layout/delay_cell.tcl, and the sign-off holds the netlist that Magic extracts from it, with wiring resistance and capacitance, to each row of the specification.

| Port | Direction | Description |
|---|---|---|
| IN | input | rail-to-rail clock or LO edge |
| OUT | output | delayed copy of IN, not inverted |
| C3, C2, C1, C0 | input | delay code C[3:0], C3 first; static while the cell runs |
| VDD | supply | 1.2 V nominal, 1.08 V at the low end of the specification |
| VSS | supply | ground and substrate tie |

IN drives three branches: V0 (one inverter), V1 (three inverters) and V2 (one inverter). Multiplexer 1 joins V0 through its fast gate and V1 through its slow gate at INT1. V3 inverts INT1 and V4 inverts V2. Multiplexer 2 joins V4 through its fast gate, two gates in parallel, and V3 through its slow gate at INT2, and two inverters restore INT2 to OUT. The slow gates have a 0.18 um channel against 0.13 um for the fast gates, and about 3.3 times their resistance (`make gate-ron`). The nets INT1, INT2 and V0 to V4 keep these names, so a bench reaches them as v(xdut.int2).

The decode turns C[3:0] into the gate enables e3 to e0 and their complements, with nand2 gates and inverters:

    e3 = C3 or (C0 and not C2)        e2 = C2
    e0 = C0 or (not C1 and (C3 or C2)) e1 = C1
    hold1 = not e3 and not e2         hold2 = not e1 and not e0

Every non-zero code therefore drives INT1 or INT2 from a branch, and a minimum nMOS on each node holds it low when neither of its gates conducts. Every enable and complement that reaches a transmission gate is the output of an inverter of 1.6/3.2 um in two fingers (C2B, E2, C1B, E1, E3B, E3, E0B and E0), never of a nand2, because the pull-up of a nand2 is one or two devices depending on the code. The channel of a conducting gate couples each edge onto its enables, and with a drive that depends on the code, aliased codes would differ by up to 1.6 ps. Code 0000 holds both nodes low, so OUT stays low. hold2 is true only at 0000, so it is built as not (C3 or C2) and not (C1 or C0), five gate levels from the pins, and after a switch to 0000 it rises within 500 ps at every corner. The decode table bench/decode.csv gives, for each of the sixteen codes, the enables, the two holds and the class (blocked, coarse or fine). It is the only copy of the decode in the project: the model, the bench measurement and the benches' decode check all read it through bench/decode.tcl. Aliased codes decode to the same enables and drive the same devices, so the fifteen non-zero codes form ten distinct paths, each named by its enables (0010, 0101, 0110, 0111, 1001, 1010, 1011, 1101, 1110 and 1111).

The measured code book bench/codebook.csv lists, for each of the sixteen codes, the enables, the class, the rise and fall delay at tt, 1.2 V, 27 C and 1 GHz, and the rank. It is measured on the extracted cell. The coarse codes are 0111, 1001, 1101 and 0101, in that order, and the fine codes, fastest first, are 1010, 1110, 1011, 0110, 0010 and 1111, within 5.5 ps of each other on each edge at tt. In the code book every aliased code equals its path to 0.01 ps, and `make codebook` refuses to write a book in which an alias differs from its path by more than 0.1 ps.

### Layout

The cell is two rows of library primitives, each in a frame 9.0 um high, so the cell is 18.0 um high. The lower row stands upright and the upper row is mirrored onto it, so the two rows share the VDD rail in the middle and their n-wells merge across it, and VSS runs along the bottom and the top edges. The upper row holds the decode of multiplexer 1, then V0 beside the first V1 inverter, the rest of V1, the slow gate of multiplexer 1, V3, the hold device of INT1 and the fast gate. The lower row holds the decode of multiplexer 2, then V2 under V0, V4, multiplexer 2 with its hold device, and the output stage. IN and V3 cross the shared rail, and INT2, OB and OUT stay in the lower row between neighbouring cells. Neighbouring primitives share their ring edges, and the frames' rails run over the rings. The two VSS rails are joined on Metal2 at the left edge.

Each net between primitives runs on one horizontal Metal3 track in each row it reaches, with a Via2 onto the Metal2 line of each pin. The primitives draw their own vertical lines on Metal2, so a horizontal run on Metal2 would cross them. The router in lib/route.tcl gives each net, in the order the script lists them, the free track nearest the middle of its frame, where the pins are. The fast-path nets come first and take the middle track with no Metal2 stub. They and the other nets of the delay path also keep the tracks beside them free along their length (V0 keeps two on each side), because the sidewall coupling of the kit's thick metals at minimum space is about as large as a net's capacitance to ground. A net with pins in both rows is joined across the rail. Where a pin of each row lies on one x, as the inputs of V2 and V0 do, their Metal2 lines are simply run together across the rail. Otherwise the net's two tracks are joined by a Metal4 line with a Via3 at each end, at the x of its first pin in the lower row.

| Port | Layer | Place |
|---|---|---|
| IN | Metal2 | input line of V1's first inverter, upper row |
| OUT | Metal3 | middle track of the lower row, carried to the right edge |
| C3, C2, C0 | Metal2 | input lines of the decode inverters at the left of the upper row |
| C1 | Metal2 | input line of the decode inverter at the left of the lower row |
| VDD | Metal1 | shared rail in the middle, the full width of the cell |
| VSS | Metal1 | rails at the bottom and the top edges, the full width of the cell |

INT1 and INT2 are labelled on Metal2 at the output lines of the fast gates, without being ports, so a bench under a layout fault can still reach them. The test cell delay_pair places two delay cells side by side, the second mirrored about the shared edge, as the chained line of the next release will, and delay_stack places two delay cells one above the other, the upper one mirrored onto the shared VSS rail, with their VDD rails joined on Metal2 at the right edge. Both pass DRC and LVS with one VDD and one VSS net. `make wiring` extracts the cell and checks the wiring capacitance of every delay-path net against the layout budget. You find the budget in the Makefile, where NODE_LIMITS sets the limit of single nodes and FAST_PATH_LIMIT that of the fast path together, in which a capacitor between two fast-path nets counts once. The report prints one line per net and one for the fast path, each marked within or over where it has a limit, and a closing line that names every net over and the worst. It exits with status 1 when a budget is over and 2 when the netlist or the budget cannot be read.

### Benches

The three bench decks are drawn in xschem (bench/delay.sch, bench/swing.sch and bench/swing_chain.sch) and netlisted by make into build/bench/, each a deck with a title line that `signoff` runs with the kit's models at every corner, with ngspice's KLU solver set in signoff/delay_cell.toml. In the delay and swing decks IN is driven through two inverters sized like the cell's output stage, OUT is loaded by one copy of the cell's input stage (V0, the first V1 inverter and V2), and the cell has its own supply source (vdut) so that its power is measured alone. The chained swing deck drives IN from a second delay cell at code 0010, which is fed through the same two inverters from a pulse with 40 ps edges, and loads OUT with a whole delay cell at code 0010 with 5 fF on its own OUT. Each of the three cells has its own supply there. Each path is its own transient in one deck, and the delay deck runs the alias 0100 as an eleventh. In CI every transient takes a 10 ps step, which halves its time. `make full-forms` runs both benches with a 5 ps step at tt and ss_cold and compares every figure with those of the last sign-off run, within 1 ps for a delay and 2% for any other figure. A deck writes IN, OUT and the supply current of each run into its run folder, and bench/measure.tcl computes the figures from those files. It is the post script of the delay bench. The swing bench is a sign-off command, bench/run_decks.tcl, because it runs two decks. For each deck it writes a run deck with the corner's header and the extracted cell that `signoff` gives in place of the deck's own copy of the cell, runs ngspice on it, fails on a non-zero exit or an error line in the log, and then calls bench/measure.tcl. The chained deck runs at 1.08 V only (`--chained-at 1.08` in signoff/delay_cell.toml), the supply of the row rail_to_rail, because at 1.0 V it would add about six minutes to two-core CI. At 1.0 V the measure script is told so and prints no chain figure.

The delay and swing decks first include bench/decode_points.spice, which finds the operating point of each of the fifteen non-zero codes and writes the enables, their complements and the two holds. The measure script compares each code with the decode table, a level above 90% of VDD reading 1 and one below 10% reading 0, and exits with an error that names the code when any net is between the two or differs from the table. A wrong decode therefore voids the run and fails every row that the bench feeds, because the ten paths stand for the fifteen codes only while the decode is right.

| Bench | Conditions | Transient per path | Figures |
|---|---|---|---|
| delay | every corner, at 1.2 V and 1.08 V | 3 cycles at 1 GHz from 100 ps, then 2 GHz from 3.1 ns to 6 ns | rise_1g_PPPP and the other per-path delays; fastest_ps, span_ps, coarse_swaps, fine_swaps and stuck_codes for each edge and frequency; power_1g_PPPP and power_max_uw at 1 GHz; duty_distortion_pct; alias_rise_1g_0100 and the other delays of the alias 0100, and alias_spread_ps |
| swing | every corner, 2 GHz, at 1.08 V and 1.0 V, then 1011 and 0101 each switched to 0000; at 1.08 V also the four coarse paths in the chained deck | 2 GHz from 100 ps to 3.2 ns; chained, 3 cycles at 1 GHz from 100 ps, then 2 GHz from 3.1 ns to 6.6 ns | failing_codes, swing_min_pct, zero_pass, and zero_pass_OOOO, zero_int2_at_switch_pct_OOOO and zero_out_max_pct_OOOO for each origin code; at 1.08 V chain_failing_codes, chain_swing_min_pct and chain_peak_pct_PPPP for each coarse path |

At 1 GHz a delay pairs the k-th IN crossing of VDD/2 with the k-th OUT crossing of the same direction, counted from the reset state. The first cycle is left out, every delay must be shorter than one period, and the delay is the mean over the later cycles. At 2 GHz the first three periods settle, and each later IN edge is paired with the one OUT edge of the same direction that lies within half a period of the path's 1 GHz delay after it. The whole periods between an IN edge and its OUT edge therefore come from the 1 GHz delay, so a delay longer than the 500 ps period is read correctly even when the first output pulse after the change of frequency is short or lost. An edge whose window the run cuts off is left out. An output that loses a pulse after settling, or has two edges in one window, gives no delay for that path, counts in stuck_codes once for each code that decodes onto it, sets span_ps to 0 and counts as a swap in every coarse or fine pair it belongs to, so the run fails its rows rather than giving no figure. coarse_swaps and fine_swaps count adjacent pairs whose delays are not in the code book's order. power_1g_PPPP is the mean supply power over the whole 1 GHz periods from the second rising IN crossing, and duty_distortion_pct is the greatest distance of OUT's duty cycle from 50% over the settled cycles of both frequencies. The delay deck also runs the alias 0100 beside its path 0101, and alias_spread_ps is the greatest difference between their delays over both edges and frequencies. The post script fails the run when this exceeds 0.1 ps or when only one of the two is stuck on an edge, and `make codebook` likewise fails and writes nothing when any alias differs from its path by more than 0.1 ps at 1 GHz.

A path passes the swing test when OUT, after three periods of settling, swings on its own cycles. Each cycle runs from one rising OUT crossing to the next, must last the period within 20%, must rise above 90% of VDD, fall below 10% of VDD and cross VDD/2 falling exactly once, and at least two whole cycles must lie in the settled span, with no more than 1.2 periods before the first and after the last. A cycle is thus never split by a delay near a whole number of periods. The chained deck is judged by the same test on its 2 GHz cycles, whose settling starts at the first rising IN crossing after 3.1 ns, so after the driving cell's delay. A run whose delays leave fewer than two settled cycles before 6.6 ns fails the test. The two inverters of the swing deck hold IN high for about 253 ps of each 2 GHz period whatever the cell, while a driving delay cell gives a high phase that depends on its own edges. A path of a slow corner that only just settles can therefore fail in a chain and pass on the bench's drive. A path that fails under either drive counts in failing_codes once for each code that decodes onto it, and chain_failing_codes counts the chained failures alone. chain_peak_pct_PPPP is OUT's lowest peak over the settled cycles of a coarse path in the chain, in % of VDD. The last two runs of the swing deck are the zero test. Each holds an origin code, first 1011 and then 0101, finds the middle of a high phase of INT2 after 700 ps, switches the code to 0000 there while IN keeps toggling, and then requires OUT to stay below 10% of VDD from two periods after the switch to the end. Both origins are needed because hold2 depends on all four bits while C1 alone enables the fast gate of multiplexer 2, so INT2 floats differently after a switch from 1011 (C1 set) and from 0101 (C1 clear). A test also fails when INT2 was not above 90% of VDD at its switch, and the measure script exits with an error when a zero file is missing, garbled or starts at another code. zero_pass is 1 only when both tests pass. Code 0000 counts once in failing_codes when either test fails, because no other bench drives the hold device on INT2.

The report Delay cell sizing gives the measured figures at each corner, each with the run that made it, and the report Sign-off run time gives the time of each bench in CI and the runs that showed the short forms and the KLU solver to give the figures of the long forms and of ngspice's default solver. `make codebook` runs the delay deck at tt with the 5 ps step on the extracted cell with every non-zero code in place of the ten paths, and rewrites bench/codebook.csv from its waveforms. The delay bench reads the coarse and fine order from the committed file. The code book is not measured in CI.

### Hand-over views still to be written

The behavioural Verilog model will be generated from the code book. It must use transport delay (a nonblocking assignment with an intra-assignment delay), because the slowest code is longer than the 250 ps half period at 2 GHz and an inertial continuous assignment would drop those pulses. Its Icarus test must drive every non-zero code at 2 GHz and check the edge count and both edge delays against the code book. The LEF and the datasheet follow the layout.

## Model

model/delay_model.tcl solves equation system (2) of the delay-cell paper (section II.C) for any code, raw or decoded, and gives the unit-step response of OUT and its half crossing. `make check-model` holds it against the ideal ngspice deck model/ideal.sp and the closed forms of the paper's Table I, and runs the model's tests. `make refit` fits the model to the committed code book, with the capacitance of INT1 and INT2 taken from the extracted cell, and prints the fitted values, the residual of each code, a comparison with the gates' on-resistance from `make gate-ron`, and the gap between codes 1001 and 0111 against R1/R0. The report Delay model gives the figures.

## Primitive test cells

The primitive test cells below pass the kit's DRC, LVS and extraction in the sign-off, and `signoff run` prints the area of each in its figures line and in build/signoff/delay_cell/report.json.

| Test cell | Primitive | Sizes (um) |
|---|---|---|
| inv_f2 | inverter, 2 fingers | wn 0.5 and wp 1.0 per finger, l 0.13 |
| tg_fast | fast transmission gate | wn 0.72, wp 1.2, l 0.13 |
| tg_slow | slow transmission gate | wn 0.5, wp 0.9, l 0.18 |
| ring_n | p+ guard ring around one nMOS | w 1.0, l 0.13 |
| tap_strip | p+ and n+ tap strips beside an inverter, strapped to its rings | each strip as tall as the ring beside it |
| frame_array | four frames in R0, MX, MY and R180, an inverter in each | frame height 6.6, rails 0.48 |
| pair_n | nMOS matched pair ABBA, one dummy finger at each end | w 1.0 per finger, 2 fingers per device |
| pair_p | the same pair in pMOS | w 1.0 per finger, 2 fingers per device |
| nand2 | two-input NAND | wn 0.6, wp 0.6, l 0.13 |
| row_pair | an inverter driving a transmission gate in one frame, the two sharing a ring edge | inverter wn 0.6, wp 1.2; gate wn 0.72, wp 1.2; frame height 6.6 |
| pulldown | an inverter driving a pull-down, routed on Metal3 | inverter wn 0.3, wp 0.45; pull-down wn 0.3; frame height 6.6 |
| delay_pair | two delay cells side by side, the second mirrored about the shared edge | the delay cell |
| delay_stack | two delay cells stacked, the upper one mirrored onto the shared VSS rail | the delay cell |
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
| `lib::pulldown` | wn 0.3, l 0.13, height 0 | G, D, VDD, VSS (nMOS source on its ring, an empty n+ ring above) |

With height 0 the stacked primitives (inverter, tgate, nand2, pulldown) are as small as their devices allow. With a height they fill a frame of that height: the n-well boundary lies on the frame's middle, the rings keep the frame's margins, and the VSS and VDD rails of the frame overlap the ring edges. The nMOS and pMOS sit against the well boundary with their gates facing, so that the Metal2 lines between them stay short however tall the frame is, and their sources reach the outer ring edges on Metal1. Primitives of one height placed side by side can share a ring edge, as in row_pair.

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

A larger cell is built as a row. `top::row` places primitives of one height left to right on shared ring edges over one frame, `top::route` joins named pins on Metal3 tracks (the pulldown test cell is the smallest example), and `top::pin_port` labels a pin as a port. `top::row` also takes a y, an orientation (R0 or MX) and a frame width, so that two rows can share a rail as in the delay cell, and `top::row_width` gives the width of a row before it is placed. `top::route` then routes each row on its own tracks and joins a net that reaches both rows across the rail. Each script also writes a .facts file beside its GDS with the top cell's ports and outline, so that `top::import` can place a built cell in another one, as delay_pair does with the delay cell.

## Building

You run every command from the repository root. The kit must be in $PDK_ROOT/ihp-sg13g2, and PDK_ROOT defaults to /opt/pdk. The Makefile sets PDK to ihp-sg13g2 for the tools it calls, because an environment that carries another kit's name (such as sky130A) makes the kit's xschem setup fail.

| Command | What it does |
|---|---|
| `make` | draws every layout of layout/ into build/gds/, netlists every schematic of xschem/ into build/xschem/ and every bench of bench/ into build/bench/, and runs the sign-off |
| `make check` | builds the same views, runs the project's own tests and the ring check, then runs `signoff run signoff/delay_cell.toml` whole, and prints the wall time of each own test target and of the sign-off run |
| `make check-rings` | the closed guard ring check on every built cell |
| `make test-measure` | the tests of the bench measurement and of the decode table on synthetic waveforms, and its three comparisons with ngspice or a hand calculation |
| `make test-decks` | the tests of bench/run_decks.tcl on small decks in tests/cases/decks/, with two ngspice runs |
| `make test-compare` | the tests of bench/compare_figures.tcl, which compares the figures that two bench runs printed |
| `make solver-check` | runs the delay and swing benches at tt and ss_cold with ngspice's default solver and compares every figure with the last sign-off run, which used KLU |
| `make full-forms` | runs the delay and swing benches at tt and ss_cold with the 5 ps step and compares every figure with the last sign-off run, which used the 10 ps step of CI |
| `make codebook` | measures the code book of all fifteen codes on the extracted cell at tt and rewrites bench/codebook.csv |
| `make check-model` | the model against the ideal ngspice deck and Table I, and the model's tests |
| `make refit` | fits the model to the code book on the extracted cell |
| `make gate-ron` | reads the sizes of the fast and slow gates from the schematic, gives their on-resistance at tt by mean conductance over the common mode, and fails when R1/R0 of a multiplexer is outside the band given in the report Delay cell sizing, section Equations |
| `make test-gate-ron` | the tests of gate-ron's verdicts, its reading of the schematic and of the ngspice output, and one hand comparison with ngspice |
| `make wiring` | extracts the delay cell and checks the wiring capacitance of every delay-path net and of the fast path against the budget, and fails when one is over |
| `make test-wiring` | the tests of the wiring report and its budget check on small netlists in tests/cases/ |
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
| xschem/ | schematics, symbols, the primitive symbols in xschem/prim/ and the netlist script |
| bench/ | testbench schematics, the decode table and its operating-point check, the measurement script, the deck runner of the swing bench, the code book and its generator, the figure comparison, the wiring report and the shared path helper (paths.tcl) |
| model/ | Tcl model of equation system (2) and its ideal ngspice netlist |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table, sizing report and other reports |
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
