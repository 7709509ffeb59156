// ----------------------------------------------------------------------------
// nldm/mod.rs    NLDM characterisation and Liberty
// ----------------------------------------------------------------------------

pub mod arcs;
pub mod grid;
pub mod merge;
pub mod pincap;
pub mod pinfile;
pub mod session;
pub mod table;
pub mod three_state;

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use rayon::prelude::*;

use crate::cells::{eval, label_values, CellSpec};
use crate::hold::{self, Level};
use crate::kit::Kit;
use crate::liberty::parse::{numbers, parse_header};
use crate::liberty::write::{self, Header};
use crate::preset::Preset;
use crate::progress::Progress;
use crate::spice::{Models, Runner};
use crate::units::{ff_from_pf, ps_from_ns};
use crate::context::Context;
use crate::files::write_file;

use arcs::{Arc, Edge, Role};
use grid::{Kind, Refiner, Value};
use session::Stimulus;
use arcs::ThreeState;
use three_state::ZCap;

// Input pins leave state and bias empty. A three-state output carries,
// with its driver off, one row a data state for the swing from VSS to VDD,
// with no bias, and one row a data state and bias for a small swing.
pub const PINCAP_HEADER: &str = "preset,cell,pin,state,bias_v,rise_ff,fall_ff";
pub const CHECK_HEADER:  &str = "preset,cell,pin,when,edge,table,slews,loads,rounds,points_added,slew_ps,load_ff,measured_ps,table_ps,error_ps,ratio,status";
pub const POINTS_HEADER: &str = "preset,cell,pin,when,edge,slew_ps,load_ff,on_grid,delay_ps,slew_out_ps";

pub fn library_name(preset: &str) -> String { format!("ovnix_sg13g2_{}", preset) }

pub fn char_dir(build: &Path, preset: &str) -> PathBuf { build.join("char").join(preset) }

// ---------------------------------------------------------------- Kit inputs

// The kit's delay-table axes in ps and fF: the one lu_table_template over
// input_net_transition and total_output_net_capacitance.
pub fn kit_grid(kit: &Kit, preset: &Preset) -> Result<(Vec<f64>, Vec<f64>), String> {
    let path = kit.kit_liberty(preset);
    let source = path.display().to_string();
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read Liberty: {}", source, e))?;
    let lib = parse_header(&text, &source)?;
    if lib.attr("time_unit") != Some("1ns") {
        return Err(format!("{}: time_unit is not 1ns", source));
    }
    if lib.complex("capacitive_load_unit").map(|v| v.join(",")) != Some("1,pf".to_string()) {
        return Err(format!("{}: capacitive_load_unit is not (1,pf)", source));
    }
    let found: Vec<_> = lib.groups("lu_table_template").filter(|g| {
        g.attr("variable_1") == Some("input_net_transition") && g.attr("variable_2") == Some("total_output_net_capacitance")
    }).collect();
    if found.len() != 1 {
        return Err(format!("{}: {} delay-table templates over input_net_transition and total_output_net_capacitance, one expected",
            source, found.len()));
    }
    let axis = |name: &str| -> Result<Vec<f64>, String> {
        let v = found[0].complex(name).ok_or_else(|| format!("{}: template {} has no {}", source, found[0].name(), name))?;
        numbers(v).map_err(|e| format!("{}: template {} {}: {}", source, found[0].name(), name, e))
    };
    let slews: Vec<f64> = axis("index_1")?.into_iter().map(ps_from_ns).collect();
    let loads: Vec<f64> = axis("index_2")?.into_iter().map(ff_from_pf).collect();
    for (name, a) in [("index_1", &slews), ("index_2", &loads)] {
        if a.len() < 2 || a.windows(2).any(|w| !(w[1] > w[0])) || !(a[0] > 0.0) {
            return Err(format!("{}: template {} {} does not increase from above zero", source, found[0].name(), name));
        }
    }
    Ok((slews, loads))
}

// ---------------------------------------------------------------- Holding

#[derive(Debug, Clone, PartialEq)]
pub struct Holding {
    // Held high, held low
    pub r_stop_kohm: [f64; 2],
    // Quiet states with a resistance: label, level, R0
    pub states:      Vec<(String, Level, f64)>,
}

impl Holding {
    // The largest R0 at a level over the quiet states that a when allows,
    // or over every state at the level for an arc without when.
    pub fn r0_kohm(&self, level: Level, when: Option<&str>) -> Result<f64, String> {
        let mut largest: Option<f64> = None;
        for (state, at, r0) in &self.states {
            if *at != level { continue; }
            if let Some(when) = when {
                if !eval(when, &label_values(state)?)? { continue; }
            }
            largest = Some(largest.map_or(*r0, |x| x.max(*r0)));
        }
        largest.ok_or_else(|| match when {
            Some(when) => format!("no {} state with a resistance under when {}", level, when),
            None       => format!("no {} state with a resistance", level),
        })
    }
}

// Every quiet state's R0 of the output, and the largest chord resistance
// held high and held low for the stop-time rule.
pub fn holding(build: &Path, preset: &str, cell: &CellSpec) -> Result<Holding, String> {
    let path = hold::holding_path(build, preset);
    let rows = hold::read_holding(&path)?;
    let mine: Vec<_> = rows.iter().filter(|r| r.cell == cell.name && r.output == cell.output).collect();
    if mine.is_empty() {
        return Err(format!("{}: no rows for {} output {} (run ovnix hold --cells {} --use {} first)",
            path.display(), cell.name, cell.output, cell.name, preset));
    }
    if let Some(r) = mine.iter().find(|r| r.preset != preset) {
        return Err(format!("{}: row of {} names preset {}, not {}", path.display(), cell.name, r.preset, preset));
    }
    let largest = |level: Level| mine.iter().filter(|r| r.level == level).filter_map(|r| r.r_kohm).flatten().fold(0.0f64, f64::max);
    let r_stop_kohm = [largest(Level::High), largest(Level::Low)];
    let states = mine.iter().filter_map(|r| r.r_kohm.map(|v| (r.state.clone(), r.level, v[0]))).collect();
    let holding = Holding { r_stop_kohm, states };
    for level in [Level::High, Level::Low] {
        holding.r0_kohm(level, None)
            .map_err(|e| format!("{}: {} output {}: {}", path.display(), cell.name, cell.output, e))?;
    }
    Ok(holding)
}

// ---------------------------------------------------------------- Plans

// One cell at one preset.
struct Plan {
    preset:   Preset,
    spec:     CellSpec,
    inputs:   Vec<String>,
    arcs:     Vec<Arc>,
    stimulus: Stimulus,
    slews:    Vec<f64>,
    loads:    Vec<f64>,
    holding:  Holding,
    area_um2: f64,
    pincaps:  Vec<(String, f64, f64)>,
    three:    Option<ThreeState>,
    zcaps:    Vec<ZCap>,
    sessions: usize,
}

// One arc and output edge of a plan.
struct Task {
    plan:    usize,
    arc:     usize,
    edge:    Edge,
    refiner: Refiner,
    done:    bool,
}

enum Session {
    Arc    { task: usize, points: Vec<(f64, f64)> },
    Pincap { plan: usize },
    Zcap   { plan: usize },
}

enum Outcome {
    Arc    { task: usize, points: Vec<(f64, f64)>, values: Vec<Value> },
    Pincap { plan: usize, pincaps: Vec<(String, f64, f64)> },
    Zcap   { plan: usize, zcaps: Vec<ZCap> },
}

fn job(plan: &Plan) -> String { format!("char-{}-{}", plan.preset.name, plan.spec.name) }

fn plan(ctx: &Context, preset: Preset, spec: CellSpec) -> Result<Plan, String> {
    let subckt = ctx.kit.cell(spec.name)?;
    let inputs = spec.inputs(&subckt.ports);
    let arcs = arcs::arcs(&spec, &inputs)?;
    let thresholds = ctx.kit.thresholds(&preset)?;
    let (slews, loads) = kit_grid(&ctx.kit, &preset)?;
    hold::check_netlist(&ctx.build, preset.name, &ctx.kit, spec.name)?;
    let holding = holding(&ctx.build, preset.name, &spec)?;
    let area_um2 = ctx.kit.area_um2(spec.name)?;
    let stimulus = Stimulus {
        cell: spec, ports: subckt.ports.clone(), vdd: preset.vdd, thresholds, r_stop_kohm: holding.r_stop_kohm,
    };
    let three = match spec.three_state { Some(_) => Some(ThreeState::of(&spec, &inputs)?), None => None };
    Ok(Plan { preset, spec, inputs, arcs, stimulus, slews, loads, holding, area_um2, pincaps: Vec::new(), three, zcaps: Vec::new(), sessions: 0 })
}

// ---------------------------------------------------------------- Command

pub fn run(ctx: &Context, cells: &[CellSpec]) -> Result<(), String> {
    let start = Instant::now();

    // Every cell is checked before the first run
    for spec in cells {
        let subckt = ctx.kit.cell(spec.name)?;
        arcs::arcs(spec, &spec.inputs(&subckt.ports))?;
    }
    let mut plans = Vec::new();
    for preset in &ctx.presets {
        for spec in cells {
            plans.push(plan(ctx, *preset, *spec)?);
        }
    }
    let runners: Vec<Runner> = ctx.presets.iter().map(|preset| {
        Runner::new(&ctx.build.join("runs"), Models::Kit { kit: ctx.kit.clone(), preset: *preset })
    }).collect();
    let runner_of = |plan: &Plan| -> &Runner {
        &runners[ctx.presets.iter().position(|preset| preset.name == plan.preset.name).unwrap()]
    };

    // Tasks: every arc and output edge
    let mut tasks = Vec::new();
    for (index, plan) in plans.iter().enumerate() {
        for arc in 0..plan.arcs.len() {
            for edge in Edge::BOTH {
                let refiner = Refiner::new(plan.slews.clone(), plan.loads.clone());
                tasks.push(Task { plan: index, arc, edge, refiner, done: false });
            }
        }
    }
    eprintln!("char: {} cell(s) at {} preset(s), {} arc sessions a round, {} rayon threads",
        cells.len(), ctx.presets.len(), tasks.len(), rayon::current_num_threads());

    // Rounds: the first grid with its centres, then at most MAX_ROUNDS refinements
    let mut round = 0;
    while tasks.iter().any(|task| !task.done) {
        let mut sessions: Vec<Session> = tasks.iter().enumerate()
            .filter(|(_, task)| !task.done)
            .map(|(index, task)| Session::Arc { task: index, points: task.refiner.wanted() })
            .filter(|session| matches!(session, Session::Arc { points, .. } if !points.is_empty()))
            .collect();
        if round == 0 {
            sessions.extend((0..plans.len()).map(|plan| Session::Pincap { plan }));
            sessions.extend((0..plans.len()).filter(|p| plans[*p].three.is_some()).map(|plan| Session::Zcap { plan }));
        }
        let total: usize = sessions.iter().map(|session| match session {
            Session::Arc { points, .. } => points.len(),
            Session::Pincap { .. } => 1,
            Session::Zcap { .. } => 2,
        }).sum();
        let progress = Progress::new(&format!("char round {}", round), total);
        let tick = |_: &str| progress.add(1);

        let outcomes: Vec<Outcome> = sessions.into_par_iter().map(|session| match session {
            Session::Arc { task, points } => {
                let plan = &plans[tasks[task].plan];
                let (arc, edge) = (&plan.arcs[tasks[task].arc], tasks[task].edge);
                let (runner, job) = (runner_of(plan), job(plan));
                let three = || plan.three.as_ref().ok_or_else(|| format!("{}: an enable arc without a three-state output", plan.spec.name));
                let values = match arc.role {
                    Role::Logic   => plan.stimulus.run_arc(runner, &job, arc, edge, &points, &tick, round)?,
                    Role::Enable  => three_state::enable_session(&plan.stimulus, runner, &job, three()?, edge, &points, &tick, round)?,
                    Role::Disable => three_state::disable_session(&plan.stimulus, runner, &job, three()?, edge, &points, &tick, round)?,
                };
                Ok(Outcome::Arc { task, points, values })
            }
            Session::Zcap { plan } => {
                let p = &plans[plan];
                let zcaps = three_state::z_capacitance(&p.stimulus, runner_of(p), &job(p), p.three.as_ref().unwrap(), &tick)?;
                Ok(Outcome::Zcap { plan, zcaps })
            }
            Session::Pincap { plan } => {
                let p = &plans[plan];
                let pincaps = p.stimulus.run_pincap(runner_of(p), &job(p), &arcs::one_per_pin(&p.arcs), &tick)?;
                Ok(Outcome::Pincap { plan, pincaps })
            }
        }).collect::<Result<Vec<_>, String>>()?;

        for outcome in outcomes {
            match outcome {
                Outcome::Arc { task, points, values } => {
                    for ((slew, load), value) in points.iter().zip(values) {
                        tasks[task].refiner.record(*slew, *load, value);
                    }
                    plans[tasks[task].plan].sessions += 1;
                }
                Outcome::Pincap { plan, pincaps } => {
                    plans[plan].pincaps = pincaps;
                    plans[plan].sessions += 1;
                }
                Outcome::Zcap { plan, zcaps } => {
                    plans[plan].zcaps = zcaps;
                    plans[plan].sessions += 1;
                }
            }
        }
        for task in tasks.iter_mut().filter(|task| !task.done) {
            if task.refiner.passes()? || !task.refiner.refine()? { task.done = true; }
        }
        round += 1;
    }

    // Results of each cell and preset
    for (index, plan) in plans.iter().enumerate() {
        let mine: Vec<&Task> = tasks.iter().filter(|task| task.plan == index).collect();
        report(&ctx.build, plan, &mine)?;
    }
    eprintln!("char: {} rounds, {:.0} s", round, start.elapsed().as_secs_f64());
    Ok(())
}

// ---------------------------------------------------------------- Results

fn report(build: &Path, plan: &Plan, tasks: &[&Task]) -> Result<(), String> {
    let dir = char_dir(build, plan.preset.name);
    let mut said = String::new();
    let (preset, cell) = (plan.preset.name, plan.spec.name);

    // Pin capacitance is written whether or not the arcs pass
    let mut pincap = format!("{}\n", PINCAP_HEADER);
    for (pin, rise, fall) in &plan.pincaps {
        pincap += &format!("{},{},{},,,{:.6},{:.6}\n", preset, cell, pin, rise, fall);
    }
    pincap += &three_state::zcap_lines(preset, cell, plan.spec.output, &plan.zcaps);
    let pincap_path = dir.join(format!("{}.pincap.csv", cell));
    write_file(&pincap_path, &pincap)?;

    // Arcs and side states
    let transients = tasks.iter().map(|task| task.refiner.measured).sum::<usize>() + 1 + 2 * plan.three.is_some() as usize;
    writeln!(said, "char {} {}: {} transients in {} sessions, pin capacitance in {}",
        preset, cell, transients, plan.sessions, pincap_path.display()).unwrap();
    for arc in &plan.arcs {
        let sides: Vec<String> = arc.sides.iter().map(|side| arcs::side_label(side)).collect();
        let when = arc.when.as_ref().map(|w| format!(" when {}", w)).unwrap_or_default();
        writeln!(said, "  arc {} -> {} {}{}, side states: {}", arc.pin, plan.spec.output, arc.sense.liberty(), when, sides.join(", ")).unwrap();
    }

    // Measured points and worst centre check of every table
    let mut points = format!("{}\n", POINTS_HEADER);
    let mut checks = format!("{}\n", CHECK_HEADER);
    let mut missed = Vec::new();
    writeln!(said, "  {:<4} {:<7} {:<4} {:<5} {:>6} {:>6} {:>5} {:>9} {:>9} {:>9} {:>9} {:>6}  {}",
        "pin", "when", "edge", "table", "grid", "rounds", "added", "slew_ps", "load_ff", "error_ps", "allow_ps", "ratio", "status").unwrap();
    for task in tasks {
        let arc = &plan.arcs[task.arc];
        let (pin, when) = (&arc.pin, arc.when_label());
        let refiner = &task.refiner;
        for (slew, load, value) in refiner.points() {
            points += &format!("{},{},{},{},{},{:.6},{:.6},{},{:.6},{:.6}\n", preset, cell, pin, when, task.edge,
                slew, load, refiner.is_grid(slew, load) as u8, value.delay, value.slew);
        }
        for (kind, worst) in Kind::BOTH.iter().zip(refiner.worst()?) {
            let status = if worst.miss { "miss" } else { "pass" };
            if worst.miss { missed.push((arc, task.edge, *kind, worst)); }
            checks += &format!("{},{},{},{},{},{},{},{},{},{},{:.6},{:.6},{:.6},{:.6},{:.6},{:.6},{}\n",
                preset, cell, pin, when, task.edge, kind.name(), refiner.slews.len(), refiner.loads.len(), refiner.rounds,
                refiner.added, worst.slew, worst.load, worst.measured, worst.table, worst.error_ps(), worst.ratio, status);
            writeln!(said, "  {:<4} {:<7} {:<4} {:<5} {:>6} {:>6} {:>5} {:>9.2} {:>9.2} {:>9.3} {:>9.3} {:>6.3}  {}",
                pin, if when.is_empty() { "-" } else { when }, task.edge, kind.name(),
                format!("{}x{}", refiner.slews.len(), refiner.loads.len()),
                refiner.rounds, refiner.added, worst.slew, worst.load, worst.error_ps(),
                table::allowance_ps(worst.measured), worst.ratio, status).unwrap();
        }
    }
    write_file(&dir.join(format!("{}.points.csv", cell)), &points)?;
    write_file(&dir.join(format!("{}.check.csv", cell)), &checks)?;

    // The fragment only when every table meets its limit; a stale one goes
    let lib = dir.join(format!("{}.lib", cell));
    if !missed.is_empty() {
        if lib.exists() {
            std::fs::remove_file(&lib).map_err(|e| format!("{}: {}", lib.display(), e))?;
        }
        for (arc, edge, kind, worst) in &missed {
            let when = arc.when.as_ref().map(|w| format!(" when {}", w)).unwrap_or_default();
            writeln!(said, "  missed: {} {} {} -> {}{} {} {}: worst error {:.3} ps, {:.3} of its allowance, at {:.2} ps and {:.2} fF",
                preset, cell, arc.pin, plan.spec.output, when, edge, kind.name(), worst.error_ps(), worst.ratio, worst.slew, worst.load).unwrap();
        }
        writeln!(said, "  {} at {} is NOT written to Liberty: {} table(s) miss their limit", cell, preset, missed.len()).unwrap();
        return crate::console::out(&said);
    }
    let mut text = write::fragment(&header(plan), &liberty_cell(plan, tasks)?);
    if let Some(three) = &plan.three {
        text = text.replacen('\n', &format!("\n{}\n", three_state::disable_comment(&plan.stimulus.thresholds, three)), 1);
    }
    write_file(&lib, &text)?;
    writeln!(said, "  written: {}", lib.display()).unwrap();
    crate::console::out(&said)
}

fn header(plan: &Plan) -> Header {
    Header {
        library:           library_name(plan.preset.name),
        conditions:        plan.preset.name.replace('-', "_"),
        temperature:       plan.preset.temp,
        voltage:           plan.preset.vdd,
        thresholds:        plan.stimulus.thresholds,
        max_transition_ps: *plan.slews.last().unwrap(),
    }
}

fn timing_table(refiner: &Refiner, kind: Kind) -> Result<Option<write::TimingTable>, String> {
    let table = refiner.table(kind)?;
    Ok(Some(write::TimingTable { slews_ps: table.slews, loads_ff: table.loads, values_ps: table.values }))
}

fn liberty_cell(plan: &Plan, tasks: &[&Task]) -> Result<write::Cell, String> {
    let mut inputs = Vec::new();
    for name in &plan.inputs {
        let (_, rise, fall) = plan.pincaps.iter().find(|(pin, _, _)| pin == name)
            .ok_or_else(|| format!("{}: no pin capacitance for {}", plan.spec.name, name))?;
        inputs.push(write::InputPin { name: name.clone(), rise_ff: *rise, fall_ff: *fall });
    }
    let mut timings = Vec::new();
    for (index, arc) in plan.arcs.iter().enumerate() {
        let find = |edge: Edge| tasks.iter().find(|task| task.arc == index && task.edge == edge).map(|task| &task.refiner)
            .ok_or_else(|| format!("{}: arc {} {} has no {} tables", plan.spec.name, arc.pin, arc.when_label(), edge));
        let (rise, fall) = (find(Edge::Rise)?, find(Edge::Fall)?);
        // A released output holds no level, so a disable arc has no resistance.
        let r0 = |level: Level| -> Result<Option<f64>, String> {
            if arc.role == Role::Disable { return Ok(None); }
            plan.holding.r0_kohm(level, arc.when.as_deref()).map(Some)
                .map_err(|e| format!("{}: arc {} {}: {}", plan.spec.name, arc.pin, arc.when_label(), e))
        };
        timings.push(write::Timing {
            related_pin:          arc.pin.clone(),
            sense:                arc.sense.liberty().to_string(),
            timing_type:          match arc.role {
                Role::Logic   => write::TimingType::Combinational,
                Role::Enable  => write::TimingType::ThreeStateEnable,
                Role::Disable => write::TimingType::ThreeStateDisable,
            },
            when:                 arc.when.clone(),
            sdf_cond:             arc.sdf_cond(),
            resistance_high_kohm: r0(Level::High)?,
            resistance_low_kohm:  r0(Level::Low)?,
            cell_rise:            timing_table(rise, Kind::Delay)?,
            rise_transition:      timing_table(rise, Kind::Slew)?,
            cell_fall:            timing_table(fall, Kind::Delay)?,
            fall_transition:      timing_table(fall, Kind::Slew)?,
        });
    }
    // Max capacitance is the top of the kit's load axis. A three-state
    // output carries its driver-off capacitance, and its tables hold the
    // external load alone, as sign-off's arcs check simulates them.
    let open_ff = match plan.three {
        Some(_) => Some(three_state::open_capacitance(&plan.zcaps).map_err(|e| format!("{}: {}", plan.spec.name, e))?),
        None => None,
    };
    Ok(write::Cell {
        name:     plan.spec.name.to_string(),
        area_um2: plan.area_um2,
        inputs,
        output:   write::OutputPin {
            name:               plan.spec.output.to_string(),
            function:           plan.spec.function.to_string(),
            three_state:        plan.spec.three_state.map(String::from),
            open_ff,
            max_capacitance_ff: *plan.loads.last().unwrap(),
            timings,
        },
    })
}

// ---------------------------------------------------------------- Lib command

pub fn merge(ctx: &Context, fragments: &Path, fresh: Option<&Path>) -> Result<(), String> {
    merge::run(ctx, fragments, fresh)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::hold::{write_holding, HoldRow, HOLDING_HEADER};

    fn temp(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("ovnix-nldm-{}-{}", tag, std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }

    fn row(state: &str, level: Level, r0: f64) -> HoldRow {
        HoldRow { preset: "hot-slow".into(), cell: "sg13g2_nand3_1".into(), output: "Y".into(), state: state.into(),
                  level, r_kohm: Some([r0, r0 * 1.2, r0 * 1.5, r0 * 2.0]), cout_ff: 2.0 }
    }

    fn xnor2_row(state: &str, level: Level, r0: f64) -> HoldRow {
        HoldRow { cell: "sg13g2_xnor2_1".into(), ..row(state, level, r0) }
    }

    #[test]
    fn holding_from_weakest_states() {
        let build = temp("hold");
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        write_holding(&hold::holding_path(&build, "hot-slow"), &[
            row("A=0 B=0 C=0", Level::High, 2.0), row("A=0 B=1 C=1", Level::High, 6.5), row("A=1 B=1 C=1", Level::Low, 4.59),
        ]).unwrap();
        let h = holding(&build, "hot-slow", &nand3).unwrap();
        assert_eq!((h.r0_kohm(Level::High, None).unwrap(), h.r0_kohm(Level::Low, None).unwrap(), h.r_stop_kohm), (6.5, 4.59, [13.0, 9.18]));
        // A preset whose rows name another preset is refused.
        std::fs::create_dir_all(hold::holding_path(&build, "typical").parent().unwrap()).unwrap();
        std::fs::copy(hold::holding_path(&build, "hot-slow"), hold::holding_path(&build, "typical")).unwrap();
        assert!(holding(&build, "typical", &nand3).unwrap_err().contains("hot-slow"));
        let _ = std::fs::remove_dir_all(&build);
    }

    // The largest R0 over the states that the when allows, in both orders.
    #[test]
    fn steady_state_resistance_under_when() {
        let build = temp("when");
        let xnor = CellSpec::by_name("sg13g2_xnor2_1").unwrap();
        let rows = vec![
            xnor2_row("A=0 B=0", Level::High, 5.09), xnor2_row("A=0 B=1", Level::Low, 3.06),
            xnor2_row("A=1 B=0", Level::Low, 3.41),  xnor2_row("A=1 B=1", Level::High, 2.55),
        ];
        for order in [rows.clone(), rows.iter().rev().cloned().collect()] {
            write_holding(&hold::holding_path(&build, "hot-slow"), &order).unwrap();
            let h = holding(&build, "hot-slow", &xnor).unwrap();
            assert_eq!((h.r0_kohm(Level::High, None).unwrap(), h.r0_kohm(Level::Low, None).unwrap()), (5.09, 3.41));
            // B=1 leaves out the larger R0 of both levels.
            assert_eq!((h.r0_kohm(Level::High, Some("B")).unwrap(), h.r0_kohm(Level::Low, Some("B")).unwrap()), (2.55, 3.06));
            assert_eq!((h.r0_kohm(Level::High, Some("!B")).unwrap(), h.r0_kohm(Level::Low, Some("!B")).unwrap()), (5.09, 3.41));
            assert_eq!((h.r0_kohm(Level::High, Some("!A")).unwrap(), h.r0_kohm(Level::Low, Some("A")).unwrap()), (5.09, 3.41));
            assert!(h.r0_kohm(Level::Low, Some("A&B")).unwrap_err().contains("A&B"));
        }
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn missing_holding_stops() {
        let build = temp("nohold");
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let e = holding(&build, "hot-slow", &nand3).unwrap_err();
        assert!(e.contains("holding.csv") && e.contains("ovnix hold"), "{e}");
        // A file with no row for the cell, or no held-low state, stops too.
        let path = hold::holding_path(&build, "hot-slow");
        let mut other = row("A=0", Level::High, 1.0);
        other.cell = "sg13g2_buf_8".into();
        other.output = "X".into();
        write_holding(&path, &[other]).unwrap();
        assert!(holding(&build, "hot-slow", &nand3).unwrap_err().contains("no rows"));
        write_holding(&path, &[row("A=0 B=0 C=0", Level::High, 2.0)]).unwrap();
        assert!(holding(&build, "hot-slow", &nand3).unwrap_err().contains("low"));
        std::fs::write(&path, format!("{}\nhot-slow,sg13g2_nand3_1,Y,A=1,low,1,2\n", HOLDING_HEADER)).unwrap();
        assert!(holding(&build, "hot-slow", &nand3).is_err());
        let _ = std::fs::remove_dir_all(&build);
    }

    // Char refuses holding results of another netlist, as predict does.
    #[test]
    fn char_refuses_holding_of_another_netlist() {
        let build = temp("netlist");
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let ctx = Context::open(crate::kit::KIT, &[], "hot-slow", &build).unwrap();
        let preset = Preset::by_name("hot-slow").unwrap();
        write_holding(&hold::holding_path(&build, "hot-slow"), &[row("A=1 B=1 C=1", Level::Low, 4.59), row("A=0 B=0 C=0", Level::High, 2.0)]).unwrap();
        assert!(plan(&ctx, preset, nand3).err().unwrap().contains("netlists.csv"));
        hold::write_netlists(&hold::netlists_path(&build, "hot-slow"), &ctx.kit, &[nand3]).unwrap();
        plan(&ctx, preset, nand3).unwrap();
        let copy = build.join("nand3.sp");
        std::fs::write(&copy, ctx.kit.cell("sg13g2_nand3_1").unwrap().text.replacen("l=130.00n", "l=260.00n", 1)).unwrap();
        let other = Context::open(crate::kit::KIT, &[format!("sg13g2_nand3_1={}", copy.display())], "hot-slow", &build).unwrap();
        assert!(plan(&other, preset, nand3).err().unwrap().contains("same --netlist"));
        let _ = std::fs::remove_dir_all(&build);
    }

    // A plan on a small grid, with tables from a formula instead of ngspice.
    // The delay grows with the arc's index so that arcs differ.
    fn synthetic(name: &str, ports: &str, slow_miss: bool, states: Vec<(String, Level, f64)>) -> (Plan, Vec<Task>) {
        let spec = CellSpec::by_name(name).unwrap();
        let ports: Vec<String> = ports.split_whitespace().map(|s| s.to_string()).collect();
        let inputs = spec.inputs(&ports);
        let thresholds = crate::liberty::Thresholds {
            input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5,
            slew_lower_rise: 0.2, slew_lower_fall: 0.2, slew_upper_rise: 0.8, slew_upper_fall: 0.8,
        };
        let pincaps = inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), 2.75 + 0.13 * k as f64, 3.24 - 0.23 * k as f64)).collect();
        let plan = Plan {
            preset: Preset::by_name("hot-slow").unwrap(), spec, arcs: arcs::arcs(&spec, &inputs).unwrap(), inputs,
            stimulus: Stimulus { cell: spec, ports, vdd: 1.08, thresholds, r_stop_kohm: [4.0, 8.0] },
            slews: vec![18.6, 96.6, 2507.4], loads: vec![1.0, 23.4, 300.0],
            holding: Holding { r_stop_kohm: [4.0, 8.0], states },
            area_um2: 9.072, pincaps, three: None, zcaps: Vec::new(), sessions: 7,
        };
        let mut tasks = Vec::new();
        for arc in 0..plan.arcs.len() {
            for edge in Edge::BOTH {
                let mut refiner = Refiner::new(plan.slews.clone(), plan.loads.clone());
                let hopeless = slow_miss && arc == 1 && edge == Edge::Fall;
                loop {
                    for (slew, load) in refiner.wanted() {
                        let step = if hopeless && (slew * 3.0).sin() > 0.0 { 400.0 } else { 0.0 };
                        let base = 20.0 + 10.0 * arc as f64;
                        refiner.record(slew, load, Value { delay: base + 0.2 * slew + 5.0 * load + step, slew: 15.0 + 0.4 * slew + 9.0 * load });
                    }
                    if refiner.passes().unwrap() || !refiner.refine().unwrap() { break; }
                }
                tasks.push(Task { plan: 0, arc, edge, refiner, done: true });
            }
        }
        (plan, tasks)
    }

    fn nand3(slow_miss: bool) -> (Plan, Vec<Task>) {
        let states = vec![("A=0 B=1 C=1".to_string(), Level::High, 2.547659), ("A=0 B=0 C=0".to_string(), Level::High, 0.849222),
                          ("A=1 B=1 C=1".to_string(), Level::Low, 4.586391)];
        synthetic("sg13g2_nand3_1", "Y A B C VDD VSS", slow_miss, states)
    }

    #[test]
    fn passing_cell_written() {
        let build = temp("written");
        let (plan, tasks) = nand3(false);
        let mine: Vec<&Task> = tasks.iter().collect();
        report(&build, &plan, &mine).unwrap();
        let path = char_dir(&build, "hot-slow").join("sg13g2_nand3_1.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        let lib = crate::liberty::parse_liberty(&text, "fragment").unwrap();
        assert_eq!(lib.name(), "ovnix_sg13g2_hot-slow");
        assert_eq!(lib.attr("nom_voltage"), Some("1.08"));
        let y = lib.group("cell", "sg13g2_nand3_1").unwrap().group("pin", "Y").unwrap();
        let timing: Vec<_> = y.groups("timing").collect();
        assert_eq!(timing.len(), 3);
        assert_eq!(timing[1].attr("related_pin"), Some("B"));
        assert_eq!(timing[1].attr("steady_state_resistance_low"), Some("4.58639"));
        assert_eq!(timing[1].attr("steady_state_resistance_high"), Some("2.54766"));
        // 20 + 0.2 × 18.6 + 5 × 1 = 28.72 ps is 0.02872 ns.
        let fall = timing[0].groups("cell_fall").next().unwrap();
        assert_eq!(numbers(fall.complex("values").unwrap()).unwrap()[0], 0.02872);
        let checks = std::fs::read_to_string(char_dir(&build, "hot-slow").join("sg13g2_nand3_1.check.csv")).unwrap();
        assert_eq!(checks.lines().count(), 1 + 12);
        assert!(!checks.contains("miss"));
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn missed_table_leaves_cell_out() {
        let build = temp("missed");
        let dir = char_dir(&build, "hot-slow");
        write_file(&dir.join("sg13g2_nand3_1.lib"), "stale").unwrap();
        let (plan, tasks) = nand3(true);
        let mine: Vec<&Task> = tasks.iter().collect();
        report(&build, &plan, &mine).unwrap();
        assert!(!dir.join("sg13g2_nand3_1.lib").exists());
        let pincap = std::fs::read_to_string(dir.join("sg13g2_nand3_1.pincap.csv")).unwrap();
        assert_eq!(pincap.lines().next(), Some(PINCAP_HEADER));
        assert!(pincap.contains("hot-slow,sg13g2_nand3_1,B,,,2.880000,3.010000"), "{pincap}");
        let checks = std::fs::read_to_string(dir.join("sg13g2_nand3_1.check.csv")).unwrap();
        let miss: Vec<&str> = checks.lines().filter(|l| l.ends_with(",miss")).collect();
        assert_eq!(miss.len(), 1, "{checks}");
        assert!(miss[0].starts_with("hot-slow,sg13g2_nand3_1,B,,fall,delay,"), "{}", miss[0]);
        let error: f64 = miss[0].split(',').nth(14).unwrap().parse().unwrap();
        assert!(error > 1.6, "{}", miss[0]);
        let _ = std::fs::remove_dir_all(&build);
    }

    // One timing group per when, each with its sense, tables and resistances.
    #[test]
    fn non_unate_cell_written_per_when() {
        let build = temp("xnor2");
        let states = vec![
            ("A=0 B=0".to_string(), Level::High, 5.09), ("A=0 B=1".to_string(), Level::Low, 3.06),
            ("A=1 B=0".to_string(), Level::Low, 3.41),  ("A=1 B=1".to_string(), Level::High, 2.55),
        ];
        let (plan, tasks) = synthetic("sg13g2_xnor2_1", "Y A B VDD VSS", false, states);
        let mine: Vec<&Task> = tasks.iter().collect();
        report(&build, &plan, &mine).unwrap();
        let dir = char_dir(&build, "hot-slow");
        let text = std::fs::read_to_string(dir.join("sg13g2_xnor2_1.lib")).unwrap();
        let lib = crate::liberty::parse_liberty(&text, "fragment").unwrap();
        let timing: Vec<_> = lib.group("cell", "sg13g2_xnor2_1").unwrap().group("pin", "Y").unwrap().groups("timing").collect();
        let got: Vec<(&str, &str, &str, &str, &str, &str)> = timing.iter().map(|t| (
            t.attr("related_pin").unwrap(), t.attr("when").unwrap(), t.attr("timing_sense").unwrap(), t.attr("sdf_cond").unwrap(),
            t.attr("steady_state_resistance_high").unwrap(), t.attr("steady_state_resistance_low").unwrap())).collect();
        assert_eq!(got, vec![
            ("A", "!B", "negative_unate", "B == 1'b0", "5.09", "3.41"),
            ("A", "B",  "positive_unate", "B == 1'b1", "2.55", "3.06"),
            ("B", "!A", "negative_unate", "A == 1'b0", "5.09", "3.06"),
            ("B", "A",  "positive_unate", "A == 1'b1", "2.55", "3.41"),
        ]);
        // Each group's own tables: 20 + 10 k + 0.2 × 18.6 + 5 × 1 ps at its first point.
        for (k, t) in timing.iter().enumerate() {
            let rise = t.groups("cell_rise").next().unwrap();
            let first = numbers(rise.complex("values").unwrap()).unwrap()[0];
            assert!((first - (28.72 + 10.0 * k as f64) / 1000.0).abs() < 1e-9, "group {k}: {first}");
        }
        let checks = std::fs::read_to_string(dir.join("sg13g2_xnor2_1.check.csv")).unwrap();
        assert_eq!(checks.lines().count(), 1 + 4 * 2 * 2);
        assert!(checks.lines().any(|l| l.starts_with("hot-slow,sg13g2_xnor2_1,A,!B,rise,delay,")), "{checks}");
        assert!(checks.lines().any(|l| l.starts_with("hot-slow,sg13g2_xnor2_1,B,A,fall,slew,")), "{checks}");
        let points = std::fs::read_to_string(dir.join("sg13g2_xnor2_1.points.csv")).unwrap();
        assert!(points.lines().nth(1).unwrap().starts_with("hot-slow,sg13g2_xnor2_1,A,!B,rise,"), "{points}");
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn unknown_cell_refused() {
        let e = CellSpec::list("sg13g2_nand3_1,sg13g2_nocell_1").unwrap_err();
        assert!(e.contains("sg13g2_nocell_1"), "{e}");
    }

    #[test]
    fn kit_grid_is_7_by_7() {
        let kit = Kit::open(crate::kit::KIT).expect("kit");
        for p in crate::preset::PRESETS {
            let (s, c) = kit_grid(&kit, &p).unwrap();
            assert_eq!((s.len(), c.len()), (7, 7));
            assert!((s[0] - 18.6).abs() < 1e-9 && (s[6] - 2507.4).abs() < 1e-9, "{s:?}");
            assert!((c[0] - 1.0).abs() < 1e-9 && (c[6] - 300.0).abs() < 1e-9, "{c:?}");
        }
    }
}
