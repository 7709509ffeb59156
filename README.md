# Ovnix

Crosstalk glitch and delta-delay predictor for IHP SG13G2 standard cells.

## 1. What it is

Ovnix predicts the noise that a quiet net picks up from its switching neighbours, and the delay shift of a switching net, for six cells of the IHP SG13G2 library. Its Liberty also holds sg13g2_inv_1 and sg13g2_nand2_1, which Yosys's ABC needs to map a design. Its users must know that noise when the chip runs hot and slow, so `hot-slow` is the default preset. Every number Ovnix reports comes from its own ngspice 45 runs on the kit's transistor netlists and device models. No table is copied from a kit Liberty file.

This release builds the first part of the design.

| Command | What it does |
|---|---|
| `ovnix hold` | holding resistance, DC current curve and output capacitance of every quiet state of every kit cell with an output, combinational, constant, three-state or sequential |
| `ovnix char` | NLDM delay and slew tables, pin capacitance and a Liberty fragment per cell and preset |
| `ovnix pincap` | rise and fall pin capacitance of every input pin of every kit cell outside the library |
| `ovnix lib` | merges the committed Liberty fragments of a preset into one library for the tools, and the pin capacitance files into one file |
| `ovnix glitch` | Devgan bound, one-, two- and three-moment peaks and the moment-matched waveform at every node of a victim net in a SPEF, or the worst node of every coupled net of a design with its noise-failure mark |
| `ovnix predict` | a glitch table for every driven quiet state of each cell and preset, fitted to at most four transistor runs and judged at fixed unseen points |
| `ovnix lookup` | the glitch peak of a cell's committed tables at one point |
| `ovnix check` | the rebuilt glitch tables of the CI sample against the committed ones, a sign-off bench for every committed table, and design-wide `glitch` on a routed design against the pending rows of the nets it cannot analyse |
| `ovnix solve` | integrates a linear deck by its own backward-Euler solver, runs the same deck in ngspice, and compares the peaks of every printed node |
| `ovnix coverage` | writes the coverage datasheet `doc/coverage.md` from sign-off's report and the `verify` output it holds |
| `ovnix verify hold` | plays the holding model of one output back in ngspice against the netlist that sign-off supplies, and compares every published holding resistance with a fresh run. A cell of two outputs takes `--cell CELL:PIN` and a bench for each output. Each copy of a sequential state starts at its stored value and must hold the level of its state |
| `ovnix verify solve` | runs `solve` on every deck of `tests/cases/decks/` and prints the worst peak difference over its allowance |
| `ovnix verify glitch` | runs bus3 and the OpenRCX fixture at transistor level with the kit's cells as drivers, and lists every node whose peak exceeds the Devgan bound |
| `ovnix verify predict` | runs the unseen points of a cell's committed glitch tables on the netlist that sign-off supplies, with the moment estimates and the Devgan bound beside |

What is not built yet stands in `signoff/pending`, one row an item with its reason.

## 2. Commands

Two commands cover a fresh machine. The first sets up, builds, runs `hold` at the three presets, characterises the CI sample, rebuilds the glitch tables of sg13g2_nand3_1 at hot-slow and compares them with the committed ones, merges the Liberty, reads it in OpenSTA and Yosys, maps `synth/map.v` onto every library with Yosys's ABC, and reads the test SPEF `tests/cases/bus3.spef` in OpenSTA. The second runs the tests.

```
make setup all
make test
```

The Makefile takes cargo from PATH, or from rustup's place in `~/.cargo/bin` or `/root/.cargo/bin`, and puts its folder on PATH. It sets `PDK_ROOT` to `/opt/pdk` unless the environment names another folder that holds `ihp-sg13g2`, and sets `PDK=ihp-sg13g2` for ngspice, because the machine's default names another kit. `make setup` stops with a plain message when cargo, ngspice 45, Yosys, OpenSTA, `signoff` or the kit is missing. `JOBS=N` limits every ovnix command of the Makefile to N workers.

`ovnix hold` measures the holding model of every output of the cells it is given, or of every kit cell with `--cells kit`, which `make hold` uses. Each output is forced by a voltage source from the rail of its function to 0.95 of the supply away from it in 48 steps, and the current through the source is the driver's DC current curve. A driven output must draw less than 0.1 µA at its rail, which shows that it holds the level of its function. A disabled three-state output is measured at mid-supply and listed as open. A small-signal `.ac` point gives the output capacitance, and its conductance must lie within a factor of 2 of the curve's first slope, which shows that its own operating point is the held state. The quiet states are these.

| Output | Quiet states |
|---|---|
| combinational | every input vector |
| constant, such as sg13g2_tiehi | the one state, with no inputs |
| three-state | every input vector, open where the `three_state` condition holds |
| sequential, a flip-flop, latch or clock gate | one input vector, clock at the level where the storage keeps its value, clear and preset inactive, data inputs low, and each stored value, labelled with the storage variable as in `CLK=0 D=0 RESET_B=1 IQ=1` |

The storage, its clock and its quiet level come from the `ff`, `latch` or `statetable` group of the kit's Liberty. The stored value is set through the DC solution's starting guess: a `.nodeset` on every inner net that the tied inputs set, found by a switch-level walk of the netlist, and on the nets from the output back to the latch node, each at the level that the stored value gives. The DC result is then checked as for every output, so a copy that settles in the other value stops the run. A cell with two outputs, such as sg13g2_dfrbp_1 with Q and Q_N, has rows for each. A kit cell that cannot be held is listed in `not_held.csv` beside `holding.csv` with its reason: the fill, decap and antenna cells, which have no output pin, and sg13g2_sighold, whose one pin is an inout bus keeper.

All cells of one preset run in one ngspice session, which loads circuits of about 600 transistors one after another, so that no operating point has to settle the whole kit at once. `hold --cells LIST` replaces the rows of the listed cells and keeps every other row of `holding.csv`, `curves.csv`, `netlists.csv` and `not_held.csv`. A garbled earlier file stops the run and is left as it was.

`ovnix glitch` reads a SPEF, the holding results of `ovnix hold` and the merged pin capacitance file of `ovnix lib`. With `--victim NET` it analyses one net and prints every estimate at every node of it. Without `--victim` it analyses every net of the SPEF that has a coupling capacitance and prints the worst node of each. The kit's thresholds, the holding results, the pin capacitance file and the SPEF are read once a run.

Each part of the linear network takes its model from the sources below.

| Part | Model |
|---|---|
| victim driver | the `*D` cell of its driving connection, or `--driver CELL:PIN`, at the weakest state of each level or at `--state`. Its chord resistance from `hold` is taken at the smallest δ at or above the glitch at the driver, with its output capacitance |
| victim driven by an input port | the `*D` cell of the port, or the cell that `--port-driver CELL:PIN` names, in the same way as a cell driver |
| aggressor driver | its own `*D` cell, `--port-driver CELL:PIN` where an input port drives it, or `--aggr-driver CELL:PIN` where neither names a cell. It takes its strongest state toward the other rail, with R0 and its output capacitance. `--aggr-driver ideal` makes every aggressor an ideal ramp |
| receiver | `*L`, or the smaller of the rise and fall pin capacitance of its `*D` cell. Output ports take `--port-load` |
| coupling | each node pair once, to the ideal ramp where the other net has no `*D_NET` |

A victim or aggressor that an input port drives stops a single-net run when neither the port's `*D` nor `--port-driver` names its cell, and the message names the port and the option. An aggressor's port may also take `--aggr-driver`.

The example below runs one net of the test bus at hot-slow.

```
target/release/ovnix glitch --spef tests/cases/bus3.spef --victim n7 --aggr-slew 40ps
```

It prints one row per victim node for each held level, with the columns below. Peaks are in mV and signed as the glitch, positive on a victim held low. Δ is the full time of the aggressor ramp, the slew over the share of the swing between the kit's slew thresholds (0.6).

| Column | Meaning | Reference document |
|---|---|---|
| `Devgan mV` | Devgan's upper bound from the victim tree, the chord as the driver's resistance and the slope VDD / Δ at every coupling | Devgan noise metric, The algorithm |
| `one mV` | one-moment estimate VDD z1 / Δ, equal to the Devgan bound | Sheehan, 6 One Moment Noise Estimate |
| `bracket mV` | lower end of the one-moment bracket, VDD z1 / Δ (1 - t12 / Δ), or `none` where the ramp is shorter than t12 | Sheehan, 6 One Moment Noise Estimate |
| `two mV` | two-moment estimate VDD z1 / Δ (1 - exp(-Δ / t12)), with t12 = -z2 / z1 | Sheehan, 7 Two Moment Noise Estimate |
| `three mV` | three-moment estimate, the peak of the ramp response of the form that ρ admits. Where no form matches, the two-moment value stands here marked `*` | Sheehan, 8 Three Moment Noise Estimate |
| `form` | `two-pole` for ρ in [3/4, 1], `gamma` for ρ in (1/2, 3/4), `none` elsewhere | Sheehan, 8 Three Moment Noise Estimate |
| `rho` | ρ = z3 z1 / z2², which has no unit | Sheehan, 8 Three Moment Noise Estimate |
| `wave mV`, `at ps` | peak of the moment-matched waveform and its time | Asymptotic waveform evaluation, The algorithm |
| `q` | order of the waveform's Padé model, at most 3, lowered where the moments lack rank or the model is unstable | Asymptotic waveform evaluation, The algorithm |

The waveform of the receivers follows in mV, every fifth of its 101 samples. The rows go to `build/glitch/<preset>/<net>.csv` and the waveforms to `<net>.wave.csv` beside it. `--write-deck FILE` writes the linear network of each level as an ngspice deck that measures the peak of every victim node.

Without `--victim`, every net with a coupling capacitance to another net or to an undescribed node is a victim. The nets run in parallel, each with its own network, and a progress line on standard error marks every tenth of them. `--driver`, `--state` and `--write-deck` belong to the single-net mode. The example below runs every coupled net of the OpenRCX fixture, whose input ports are taken as driven by sg13g2_buf_8 and whose output ports as loaded by 5 fF.

```
target/release/ovnix glitch --spef tests/fixtures/openrcx/xtalk_small.spef --aggr-slew 40ps \
  --port-driver sg13g2_buf_8:X --port-load 5fF
```

It prints one row per net and held level, with the columns below, sorted by |peak| with the largest first. Rows of equal |peak| go by net name, low before high.

| Column | Meaning |
|---|---|
| `net` | the victim, with the SPEF's escapes removed as `--victim` takes it |
| `level` | the held level, `low` or `high` |
| `driver` | the driver's cell and output pin, at its pin or at `port NAME` |
| `state` | the weakest quiet state of the driver at that level |
| `worst node` | the victim node of largest \|peak\| |
| `Devgan mV` | the Devgan bound at that node |
| `peak mV` | the three-moment peak at that node, or the two-moment one marked `*` where no form matches |
| `form` | the three-moment form, as above |
| `threshold mV` | the distance from the held rail to the receivers' delay threshold: `input_threshold_pct_rise` (held low) or 100 % less `input_threshold_pct_fall` (held high) of the kit's Liberty of the preset, 50 %, times VDD |
| `failure` | `yes` for a noise failure, where \|peak\| >= threshold - max(5 % of \|peak\|, 5 mV), the glitch allowance of architecture section 9.2 |

A net or held level that cannot be analysed is listed after the rows with its reason, and never dropped. The reasons are the ones below.

| Reason | Cause |
|---|---|
| no driving connection | the net has none, two or more, or a bidirectional one |
| names no `*D` cell | the driving pin names no cell |
| input port | an input port drives the net, and neither its `*D` nor `--port-driver` names a cell |
| driver cell not held | `hold` has no results for the cell, or the cell is one that `hold` cannot serve, which `not_held.csv` lists |
| receiver | a receiver whose capacitance is known from neither `*L`, the pin capacitance file nor `--port-load` |
| aggressor net | an aggressor whose driver is not named or not held, or whose receivers lack a capacitance |
| floating | level `open`: the disabled states of a three-state driver leave the net with no resistive path to a rail and no bound |

A tie cell holds one level, so a net it drives has one row. A net that a tie cell drives never switches, so as a neighbour of a victim it is quiet: its couplings to the victim count as ground capacitance of the victim, and the report names it. `--state ""` names the one state of a tie cell.

The last line counts the nets: `N nets with a nonzero coupling, M analysed, K not analysed, F noise failures`. A net is analysed when at least one held level has a row, and F counts the nets with a noise failure at either level. Missing or garbled holding results or pin capacitance stop the run. The rows and the reasons are also written to `build/glitch/<preset>/<design>.design.csv`, named after the SPEF's `*DESIGN`, or `design.design.csv` where it names none. The file has the header below, one line per row, then one line per reason with its status `not analysed`. Voltages are in V there.

```
net,level,status,cell,pin,driver,state,chord,r_kohm,node,devgan_v,peak_v,moments,form,threshold_v,noise_failure,reason
```

Values on the command line carry their unit and must lie in a physical range. A value outside it, one without a unit and one that is not a finite number are refused with a message that states the range.

| Value | Options | Range |
|---|---|---|
| slew | `--aggr-slew`, and `--slew` of `lookup` | 1 ps to 100 ns |
| capacitance | `--port-load`, and `--cc` and `--cg` of `lookup` | 0.001 fF to 100 pF |

The SPEF reader stops the run with the file and line at a `*L` that is negative, zero or not a finite number, at a `*D_NET` total or capacitor value that is negative or not a finite number, at a resistance that is not positive, and at two entries with one index in one `*CAP` or `*RES` section.

`--jobs N` is an option of every command. It sets the number of worker threads, and without it rayon takes `RAYON_NUM_THREADS` or every core. The Makefile passes `--jobs $(JOBS)` to every command it runs, with `JOBS` from `RAYON_NUM_THREADS` where that is set and `nproc` otherwise. Every command writes its standard output through one writer, so that a closed pipe or a full disk ends it with an error rather than a panic. Progress lines go to standard error.

`ovnix solve DECK` reads a linear deck of R, C and V elements with DC, PULSE or PWL sources and one `.tran` line. Its printed nodes are those of `.print tran` and `.meas tran NAME max|min` lines, or every node where the deck names none. The solver starts from the deck's operating point and halves its step until every peak moves less than 0.1 % or 0.1 mV. ngspice then runs the same deck with three measurements added per printed node. A peak is the largest |v(t) - v(0)| with its sign, the larger of the highest and the lowest excursion. Each excursion must agree with ngspice's within 2 % of the ngspice value or 1 mV, so that a node whose rise and dip are near equal is not judged by its sign. The command fails on a node outside its allowance, on a peak that has not settled after eight halvings, on work past about a minute of one core, and on any line it cannot read. `--own` runs the own solver alone.

The solver takes a narrower set of decks than ngspice, and refuses the rest with the line that it cannot take. Every voltage source must reach ground through other sources, every node must have a resistive path to ground or a source, and no line may follow `.end`. A node may not be named `time`, which ngspice reads as the time axis. A PULSE whose period is shorter than its rise, width and fall is refused, because it jumps from mid-edge to its first value. The example below checks the deck that `glitch` writes for bus3 held low.

```
target/release/ovnix glitch --spef tests/cases/bus3.spef --victim n7 --aggr-slew 40ps --write-deck build/bus3.sp
target/release/ovnix solve build/bus3.low.sp
```

The decks of `tests/cases/decks/` are hand-written cases of the reference documents and decks that `scripts/decks.sh` writes with `glitch --write-deck`.

`ovnix char` reads each cell from the kit: its ports from the kit's netlist, and its logic function and three-state condition from the kit's Liberty. It measures every arc by the same method, a 7 by 7 start grid over the kit's index range refined at the midpoints until the tables hold 4 % or 1.6 ps. The maximum step of each transient is a two-hundredth of the longer of the input ramp and R (C + 20 fF), with R the largest chord resistance from `hold` at the output's final level, and at most a fiftieth of R (C + 20 fF), so that the output edge after a slow ramp has steps of its own. The arcs take the forms below.

| Arc | Liberty |
|---|---|
| unate, one or more side states | one timing group, the slowest side state at each point |
| non-unate, such as sg13g2_xnor2_1 A to Y and sg13g2_mux2_1 S to X | one timing group per side state, with its `when`, `sdf_cond` and own sense |
| three-state data, sg13g2_ebufn_2 A to Z | measured enabled |
| enable pin of sg13g2_ebufn_2 | `three_state_enable` from a driven history: the cell drives its level, is disabled, and another driver pulls Z to the other rail through 1 kΩ and lets go 200 ps before the enable ramp. A driver whose inner nodes have settled while disabled enables later than these tables. `three_state_disable` follows the definition in the fragment's header comment |

Every table has a template of its own shape that carries its indices. Every timing group that drives a level carries `steady_state_resistance_high` and `_low`, the largest R0 from `hold` over the quiet states its `when` allows. The pin capacitance file holds one row per input pin. A three-state output has, with its driver off, one row per data state for the swing from VSS to VDD, with no bias, and one row per data state and bias for a swing of a tenth of the supply at both rails and mid-supply. The Liberty gives the open output its driver-off capacitance: for each edge the largest full-swing value over the data states, because the data levels of the other drivers on a bus are not known. The load index of every Z table is the external capacitor on Z, as sign-off's arcs check simulates it. OpenSTA adds Z's capacitance to the load of its own driver as well, so the delays it computes for an sg13g2_ebufn_2 are those of the external load plus that capacitance, up to 185.1 ps high at 1 fF. That figure is the enable rise at 2507.4 ps input slew. A to Z reads up to 29.7 ps high. Both come from one run of `sta/ebufn_z_load.tcl` on the typical library against char's ngspice runs at typical, of 2026-12-21, at the 40 grid points of 1 fF. A cell or preset whose tables miss their limit is not written, and stands in `signoff/pending` with its error: sg13g2_ebufn_2 at hot-slow is the one such case.

Pin capacitance is measured as charge over swing. Each input pin has a cell copy of its own with its other inputs tied to the rails, and every output of the copy carries 1 fF. The pin's source ramps from VSS to VDD at 100 ps slew between the kit's slew thresholds, holds, and ramps back. Its current is integrated over each ramp, and the charge over the supply gives the rise and the fall capacitance. The hold between the ramps and after the second follows the stop rule of an arc at 1 fF with no ramp, 5 R (1 fF + 20 fF) + 200 ps, with R the largest chord resistance from `hold` of the cell's outputs. All pins of a cell run in one ngspice session. The side state of a pin is that of its first arc: the first state, counting up in binary over the other inputs in port order, at which the pin switches the output. The open output of a three-state cell takes the same deck with its enable pin off, Z on the ramp and no load, one copy a data state. An inner net of its stack keeps charge from the rise past the hold, so its fall depends on the rise before it: at hot-slow with A=0 a fall from the operating point at VDD reads 4.57 fF against 4.12 fF after the rise.

`ovnix pincap` measures every input pin of every kit cell outside the library by the same deck, one session a cell and preset. The sessions of a preset run side by side, the presets one after another, and a progress line on standard error marks every tenth of them. `--cells kit` takes every subcircuit of the kit's `sg13g2_stdcell.spice` that has an input pin in the kit's Liberty, less the library's eight cells, whose rows come from `char`. That is 67 cells with 182 input pins. The kit's other nine cells have no input pin: the four fill and two decap cells, sg13g2_tiehi, sg13g2_tielo, and sg13g2_sighold, whose one pin is inout. The example below builds the kit file at every preset. It reads the holding results of `ovnix hold --cells kit` at the same presets.

```
target/release/ovnix pincap --cells kit --use hot-slow,typical,cold-fast
```

The other inputs of each copy follow the rule of its cell in the table below. The command prints the rule and the side state of every pin before the first run.

| Cell | Other inputs | Kit cells | Pins |
|---|---|---|---|
| combinational outputs | the side state of the pin's first arc to the first output it switches, as `char` takes it. The enable pin of a three-state output takes its first state that drives the output low | 50 | 124 |
| sequential outputs | the quiet state of the cell's storage (`Storage::quiet`): clock at its quiet level, clear and preset inactive, data inputs low. A clock pin swings itself. The inner nets of the stored value start at a stored 0 by `.nodeset` | 16 | 57 |
| no output | none to tie, sg13g2_antennanp | 1 | 1 |

The rows go to `build/pincap/<preset>/kit.pincap.csv` in the form of `char`'s files, after a first line that names the generator. A list of cells, such as `--cells sg13g2_buf_1,sg13g2_dfrbpq_1`, writes `cells.pincap.csv` instead. `make models` copies the kit file to `lib/<preset>/kit.pincap.csv`, where it is committed beside the fragments. `--against DIR` holds every rebuilt row to the row of `DIR/<preset>/kit.pincap.csv` within 0.5 %. A rebuilt pin without a committed row and a committed pin of a rebuilt cell that was not rebuilt fail it. `make sample` ends with `make pincap-sample`, which rebuilds six cells at hot-slow against `lib/`, each rule and the cells of two outputs among them: sg13g2_a21o_1, sg13g2_mux4_1, sg13g2_einvn_2, sg13g2_dfrbp_1, sg13g2_sdfbbp_1 and sg13g2_lgcp_1.

`ovnix lib` merges the committed files of each preset under `--fragments` into `build/lib/<preset>/`: the Liberty fragments into `ovnix_sg13g2_<preset>.lib`, and the pin capacitance files into `pincap.csv`. A file of the same name just rebuilt in the `--fresh` folder replaces the committed one. The merge stops on a pin capacitance row that is garbled, names another preset, a cell that is not a kit cell with an input pin, or a pin that is not an input of its cell. It stops on a capacitance that is not a finite positive number, and on a cell given in two files, such as a fragment of `char` and the kit file. Where the kit file is among the files, every input pin of every kit cell must have its row, and the merge prints the count against the kit's. `make lib` merges `lib/` at the three presets, 199 input pins of 75 cells each.

A test holds the charge over swing to a second simulation, `nldm::pincap::tests::charge_over_swing_against_ac_points`. It measures Im(Y) / ω of the same pin at 10 MHz on one cell copy a bias, at 55 biases from VSS to VDD at hot-slow. The mean of those points over the swing is the charge of a swing slow enough for the cell to follow, and the charge over swing must lie within 25 % of it. The test's transients hold 620 ps between the ramps, from a stop resistance of 4 kΩ. The table below gives its figures in fF, from `cargo test --release -- --nocapture charge_over_swing_against_ac_points` on commit 3de58a6.

| Pin at hot-slow | Rise | Fall | .ac at VSS | .ac at mid-supply | .ac at VDD | .ac mean over the swing |
|---|---|---|---|---|---|---|
| sg13g2_buf_1 A | 2.4427 | 2.3678 | 1.9866 | 13.5510 | 1.8626 | 2.6439 |
| sg13g2_dfrbpq_1 D, CLK 0 and RESET_B 1 | 1.2407 | 1.2806 | 1.1648 | 7.9900 | 1.2083 | 1.6251 |

The two methods differ for two reasons. The transient's window ends with its ramp, before the cell's inner nodes have finished, so it reads 8 to 24 % less than the mean. An .ac point holds one bias. At mid-supply the first stage sits at its switching point, where its gain multiplies its gate-drain capacitance, and the point is about seven times the rails'. At a rail the cell is at rest and takes no such charge, so each rail's point lies 3 to 24 % below the charge over swing. `glitch` takes the smaller of rise and fall for a receiver. That value holds the charge of the receiver's first stage switching, which a receiver at rest under a small glitch does not take: for sg13g2_buf_1 A at hot-slow it is 2.3678 fF, against 1.8626 and 1.9866 fF at the rails.

sg13g2_antennanp is two diodes from A to the rails. Its netlist names the kit's dantenna and dpantenna, which `cornerMOSlv.lib` does not hold, so its deck also loads the kit's `cornerDIO.lib` of the preset's process section. The dantenna model charges its reverse current with a transit time of 700 ns. Under the trapezoidal rule its cold-fast run stops on a time step too small, so its deck integrates by Gear's method, which gives the trapezoidal charge within 0.002 % at hot-slow. Its fall reads less than half its rise at every preset, where a junction takes the same charge both ways. With no output, its hold between the ramps is the stop rule's 200 ps alone, short against the series resistance of its diode models, 0.12 and 0.36 MΩ. In a run of its hot-slow deck with the hold lengthened to 2 ns, its fall rises from 0.3495 to 0.4554 fF, still below its rise of 0.7958 fF, and the rest of the difference is not explained here. Its session takes minutes, so the sample leaves it out.

`ovnix predict` builds one glitch table for each cell, driven quiet state and preset. The canonical case is the cell's output loaded by Cg and coupled by Cc to an ideal ramp toward the other rail. The table's axes follow the steps below.

| Axis | Points |
|---|---|
| coupling capacitance Cc | 1, 1.75, 3, 5, 9, 16, 28 and 50 fF |
| aggressor slew S, 20 % to 80 %, a straight ramp of full time S / 0.6 | 8, 12, 20, 35, 60, 100, 175, 300, 550 and 1000 ps |
| victim ground capacitance Cg | 2, 5, 10, 20, 50, 100 and 200 fF |

The slew axis starts at 8 ps, below the fastest output slew of the written library. sg13g2_buf_8 at light load gives 10 to 14 ps at typical and cold-fast, and a table that started at 20 ps read a nand3_1 glitch 9 % low at cold-fast (design review 20).

Each table is built in three steps.

1. The base value is the one-node quasi-static model C dv/dt = Cc du/dt − I(v) on the whole DC current curve of `hold`, solved exactly on each straight piece of the curve. Its peak is the offset at the end of the ramp.
2. The correction is fitted by least squares, in Levenberg-Marquardt steps, to four transistor runs at fixed points of the axes: (Cc 50 fF, S 8 ps, Cg 2 fF), (Cc 1.75 fF, S 8 ps, Cg 2 fF), (Cc 28 fF, S 20 ps, Cg 2 fF) and (Cc 50 fF, S 8 ps, Cg 10 fF). Its form follows the driver's stage, in the table below. The rule, the runs, the stage, the fitted values and how the fit ended (converged, on its round count, on the floor of a tenth of Cout, or on a bound of the gate kick) are written in the table's file.
3. The table is judged at the unseen points of `tests/cases/predict/unseen.csv`: one off the grid in each axis, one in the last interval of each axis, one off the grid in every axis, the corner of least Cc and Cg at the fastest slew on and off the grid, three points at 10 ps (off the grid in Cc and Cg, at the least Cc and Cg, and at the largest Cc and least Cg), and the design review's cases. A row that names a preset, cell or state that does not exist stops the run. A table whose worst error exceeds 5 % of the transistor peak or 5 mV is not written, and must be listed in `signoff/pending` under `plan:glitch-table/CELL/PRESET` with each state and its error.

The stage of a driver comes from the kit's netlist, as the table below gives it.

| Stage | Cells | Correction |
|---|---|---|
| one | every output that a transistor gated by an input pin drives, or that a stack of transistors drives: sg13g2_a21oi_1, sg13g2_nand3_1, sg13g2_xnor2_1, sg13g2_ebufn_2, sg13g2_inv_1 and sg13g2_nand2_1 | the capacitance Cout + c0 + c1·v under a swing v, with c0 and c1 fitted |
| two | every output that an inverter gated by an inner net drives: sg13g2_buf_8 and sg13g2_mux2_1 | c0, and the gate kick of the inverter's gate net: the output's edge pushes it through its Miller capacitance and the inner stage pulls it back. With y the kick over the output stage's overdrive, the driver conducts I(v)(1 + y), y' = a v' − y / τ, and the node loses b y' of its charge. c0, a, τ and b are fitted |

The two-stage model has no closed form and is integrated by fourth-order Runge-Kutta, in at least 400 steps a ramp, 8 a τ and 4 a time constant of the node. At a rail I(v) is zero, so the output capacitance of `hold`, an .ac point at its held level, holds the Miller capacitance whole, and the kick adds no current there. `predict::quasi::tests::kick_against_ngspice` holds the model to ngspice on the circuit it stands for within 0.2 %. Its four parameters meet the four fit runs exactly, so the unseen points alone judge a two-stage table, and the fitted a and b are held to wide bounds, not to those of a Miller capacitance smaller than Cout.

Every glitch transient follows one step rule: the transistor runs of `predict` and `verify predict` and the playback runs of `verify hold` through `templates/playback.sp`, and the runs of `verify glitch` through `templates/glitch_transistor.sp`. ngspice takes its breakpoints at every PWL corner and its truncation-error control, with the maximum step a two-hundredth of the run's stop time. No run takes a fixed fine step over its whole length. Each use of a template proves the rule once by a test that runs a representative deck at the rule's cap and at half of it. The table below gives the largest move of a peak over its limit of 0.5 % of the peak or 0.5 mV, from `cargo test --release step_rule_holds_when_halved` on commit 96be47a.

| Test | Deck | Largest move |
|---|---|---|
| `predict::canon::tests::step_rule_holds_when_halved` | sg13g2_nand3_1 at hot-slow, its held-low state and weakest held-high state, S 8 ps and 1000 ps, Cc 1 to 50 fF, Cg 2 to 200 fF | 0.023 |
| `verify::hold::tests::step_rule_holds_when_halved` | every state of sg13g2_nand3_1 at hot-slow, transistor and playback copies, the four bench glitches and ramps of 8 ps and 1000 ps slew | 0.013 |
| `verify::glitch::tests::step_rule_holds_when_halved` | bus3 at hot-slow at both held levels, aggressor inputs at 8 ps and 40 ps, runs of 1.6 to 2.2 ns | 0.080 |

`templates/playback_fresh.sp` holds one operating point and no transient, so it has no step rule.

`predict` refuses holding results that `hold` measured on another netlist than its own, so `--netlist` must be given to both.

The report prints every unseen point, such as (Cc 50 fF, S 20 ps, Cg 2 fF), with the transistor peak, the table's peak and the uncorrected moment estimate of the same one-node case with the chord that `glitch` chooses, and per table the worst error of the table and of the one-, two- and three-moment forms, with a histogram. Each error is that of the peak's size over its allowance, positive where the estimate is pessimistic at either held level. Tables go to `build/predict/<preset>/<cell>.glitch.csv` with the histogram and the report beside them. A table is looked up by cubic interpolation in the logarithm of each axis of the effective resistance that gives each grid peak through the linear one-node formula. A point outside the axes stops the lookup with the axis and its range, such as `slew 7.99 ps lies outside the table's slew axis, 8 to 1000 ps`. The example below reads the committed tables.

```
target/release/ovnix lookup --cell sg13g2_nand3_1 --cc 50fF --slew 450ps --cg 2fF --state "A=1 B=1 C=1"
```

A full characterisation of the Liberty cells and glitch tables at every preset, committed under `lib/` and `models/`, is `make models`. `make validate` builds the tables again under `build/validate/` and judges them at the wider list `tests/cases/predict/validate.csv`, which decides nothing that is written. Known failing cases are ignored tests, each with its row in `signoff/pending`. `make misses` runs and prints them, and never gates.

## 3. Presets

The presets follow section 2.3 of the architecture. Each names a process section of the kit's `cornerMOSlv.lib`, a temperature and a supply.

| Preset | MOS section | Temperature | Supply |
|---|---|---|---|
| `hot-slow` | `mos_ss` | 125 C | 1.08 V |
| `typical` | `mos_tt` | 27 C | 1.20 V |
| `cold-fast` | `mos_ff` | -40 C | 1.32 V |

## 4. Tools it needs

Ovnix needs Rust, ngspice 45, OpenSTA (`sta`), Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `scripts/setup.sh` installs the Debian packages it uses and stops with a plain message when another tool is missing.

`signoff run signoff/ovnix.toml` is the project's sign-off. It simulates the written Liberty again in ngspice, compares it with the kit's tables, runs the `verify` benches and plants the faults under `tests/faults/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. Each cell has a `verify predict` bench at every corner. Its figure `worst_ratio` must be at most 1, and `bound_exceedance_ratio`, the transistor peak over the Devgan bound of the one-node case at the same points, is listed and not failed. The Devgan bound meets the canonical cases there, on the runs of `verify predict`, and meets whole nets in `verify glitch`. `ovnix check benches` fails when a committed glitch table has no bench.

## 5. Results

The files below are written on each run. Liberty fragments and pin capacitance files, the kit file among them, are committed under `lib/<preset>/`, and glitch tables with their histograms under `models/<preset>/`.

| File | Holds |
|---|---|
| `build/hold/<preset>/holding.csv` | chord resistance at 0.02, 0.10, 0.20 and 0.35 of the supply, and output capacitance |
| `build/hold/<preset>/curves.csv` | DC current curve of every quiet state, 49 points |
| `build/hold/<preset>/netlists.csv` | the SHA-256 of the netlist each cell was held on |
| `build/hold/<preset>/not_held.csv` | kit cells that `hold` cannot serve, each with its reason |
| `build/char/<preset>/<cell>.lib` | Liberty fragment just built |
| `build/predict/<preset>/<cell>.glitch.csv` | glitch tables just built, with `.glitch.histogram.csv` and `.glitch.report.txt` beside |
| `build/glitch/<preset>/<net>.csv` | every estimate at every victim node and held level |
| `build/glitch/<preset>/<net>.wave.csv` | moment-matched waveform of every victim node, 101 samples |
| `build/glitch/<preset>/<design>.design.csv` | worst node of every coupled net and held level of a design, and the reasons of those not analysed |
| `build/lib/<preset>/ovnix_sg13g2_<preset>.lib` | merged library that the tools read |
| `build/lib/<preset>/pincap.csv` | merged pin capacitance of every input pin of every kit cell |
| `build/pincap/<preset>/kit.pincap.csv` | pin capacitance of the kit cells outside the library, just built |
| `build/solve/<deck>/` | the deck with its added measurements and the ngspice log of `solve` |
| `build/verify/glitch/<preset>/` | transistor-level decks and logs of `verify glitch` |
| `build/runs/<job>/<worker>/` | ngspice decks and logs, one folder a worker |

## 6. Documents

| Document | Holds |
|---|---|
| `doc/design_review.rst` | known faults of the design, their fixes and the tests that cover them |
| `doc/budget.md` | measured run counts and times |
| `doc/coverage.md` | accuracy of every cell and preset as sign-off judged it, generated by `ovnix coverage` |
