// ----------------------------------------------------------------------------
// verify/glitch.rs    Devgan bound against transistor-level glitch runs
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use rayon::prelude::*;

use crate::cells::{CellSpec, State, SUPPLY_PORTS};
use crate::hold::{self, HoldRow, Level, DELTAS};
use crate::kit::Kit;
use crate::network::{self, AggressorDrive, Kind, Network, Role, Terminal};
use crate::noise::glitch::{self as linear, Held, Request};
use crate::preset::Preset;
use crate::spef::{self, Spef};
use crate::spice::{render, spice_num, Models, Records, Runner};
use crate::units;
use crate::context::Context;
use crate::predict::canon::{max_step_ps, STEP_SHARE};

// ---------------------------------------------------------------- Cases

// One victim net of a SPEF, run at both held levels.
#[derive(Debug, Clone)]
pub struct Case {
    pub name:      String,
    pub spef:      PathBuf,
    pub victim:    String,
    pub aggr_slew: String,
    pub port_load: Option<String>,
}

pub const BUS3:    &str = "tests/cases/bus3.spef";
pub const OPENRCX: &str = "tests/fixtures/openrcx/xtalk_small.spef";

// The OpenRCX nets that glitch runs today. Each other net, or one of its
// aggressors, is driven from a port with no *D cell or by sg13g2_inv_1,
// or loads a pin whose capacitance pincap.csv does not hold yet.
pub const OPENRCX_NETS: [&str; 5] = ["parity", "y[0]", "y[1]", "y[2]", "y[3]"];

pub fn fixed_cases() -> Vec<Case> {
    let mut out = vec![Case {
        name: "bus3".into(), spef: BUS3.into(), victim: "n7".into(), aggr_slew: "40ps".into(), port_load: None,
    }];
    for net in OPENRCX_NETS {
        out.push(Case {
            name: "openrcx".into(), spef: OPENRCX.into(), victim: net.into(), aggr_slew: "40ps".into(),
            port_load: Some("5fF".into()),
        });
    }
    out
}

// ---------------------------------------------------------------- Timing

// Every ramp starts here, after the operating point.
pub const START_PS: f64 = 20.0;

// The run lasts this many times the linear waveform's axis, which ends
// once the linear glitch has decayed. The aggressor cells' own delay
// comes on top of the linear timing.
pub const STOP_SHARE: f64 = 2.0;


// A glitch still at this share of its peak when the run ends has no peak.
pub const SETTLED_SHARE: f64 = 0.99;

const DECK: &str = include_str!("../../templates/glitch_transistor.sp");

// ---------------------------------------------------------------- Aggressor cells

// The input of an aggressor cell that switches, with the states before and
// after its ramp. The side inputs keep their values.
#[derive(Debug, Clone)]
pub struct Switch {
    pub cell:  CellSpec,
    pub ports: Vec<String>,
    pub input: String,
    pub from:  State,
    pub to:    State,
}

impl Switch {
    fn value(state: &State, input: &str) -> bool {
        state.inputs.iter().find(|(n, _)| n == input).map(|(_, v)| *v).unwrap_or(false)
    }

    pub fn rises(&self) -> bool { !Self::value(&self.from, &self.input) }

    // A line such as "sg13g2_nand3_1 input A ramped 1 to 0, B=1 C=1 held".
    pub fn text(&self) -> String {
        let side: Vec<String> = self.to.inputs.iter().filter(|(n, _)| *n != self.input)
            .map(|(n, v)| format!("{}={}", n, *v as u8)).collect();
        let from = !self.rises() as u8;
        let mut s = format!("{} input {} ramped {} to {}", self.cell.name, self.input, from, 1 - from);
        if !side.is_empty() { s += &format!(", {} held", side.join(" ")); }
        s
    }
}

// The input and side state whose edge moves the output from the other
// level to target. Of every such choice the one whose final state holds
// target with the smallest R0 is taken, as glitch takes the strongest
// state for the aggressor's resistance; ties go to the first input.
pub fn switch_for(cell: &CellSpec, ports: &[String], rows: &[HoldRow], target: Level) -> Result<Switch, String> {
    let final_value = match target {
        Level::High => true,
        Level::Low => false,
        Level::Open => return Err(format!("{}: an aggressor cannot switch to an open output", cell.name)),
    };
    let states = cell.states(ports)?;
    let mut best: Option<(f64, Switch)> = None;
    for input in cell.inputs(ports) {
        for from in states.iter().filter(|s| s.level == Some(!final_value)) {
            let flipped: Vec<(String, bool)> = from.inputs.iter()
                .map(|(n, v)| (n.clone(), if *n == input { !v } else { *v })).collect();
            let Some(to) = states.iter().find(|s| s.inputs == flipped && s.level == Some(final_value)) else { continue };
            let label = to.label();
            let row = rows.iter().find(|r| r.cell == cell.name && r.output == cell.output && r.state == label && r.level == target)
                .ok_or_else(|| format!("no holding row for {} {} state {} held {}", cell.name, cell.output, label, target))?;
            let r0 = row.r_kohm.ok_or_else(|| format!("{} state {} has no resistance", cell.name, label))?[0];
            if best.as_ref().map_or(true, |(b, _)| r0 < *b) {
                best = Some((r0, Switch { cell: *cell, ports: ports.to_vec(), input: input.clone(), from: from.clone(), to: to.clone() }));
            }
        }
    }
    best.map(|(_, s)| s).ok_or_else(|| format!("{}: no single input moves the output {}", cell.name, target))
}

// ---------------------------------------------------------------- Plans

// An aggressor net's driver: its cell at a network node, or the ideal ramp.
#[derive(Debug, Clone)]
pub enum AggressorCell {
    Cell { node: usize, switch: Switch },
    Ideal,
}

#[derive(Debug, Clone)]
pub struct PlannedAggressor {
    pub net:    String,
    pub driver: String,
    pub drive:  AggressorCell,
}

// One run: the network of one case at one held level and its drivers.
#[derive(Debug, Clone)]
pub struct Plan {
    pub case:       String,
    pub net:        String,
    pub network:    Network,
    pub held:       Held,
    pub bounds:     Vec<(usize, f64)>,
    pub victim:     CellSpec,
    pub ports:      Vec<String>,
    pub state:      State,
    pub aggressors: Vec<PlannedAggressor>,
    pub slew_ps:    f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub delta_ps:   f64,
    pub stop_ps:    f64,
}

impl Plan {
    pub fn rail(&self, vdd: f64) -> f64 { if self.held.level == Level::High { vdd } else { 0.0 } }

    // Aggressors move away from the victim's rail.
    pub fn aggressors_rise(&self) -> bool { self.held.swing > 0.0 }

    // Run folder session name, one word.
    pub fn session(&self) -> String {
        let net: String = self.net.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
        format!("{}-{}", net, self.held.level)
    }

    pub fn label(&self) -> String { format!("{} {} held {}", self.case, self.net, self.held.level) }
}

fn driving_cell(spef: &Spef, net: &str) -> Result<(CellSpec, String), String> {
    let n = spef.net(net).ok_or_else(|| format!("{}: net {} has no *D_NET", spef.source, net))?;
    let conn = network::driving(n)?;
    let name = conn.cell.as_deref()
        .ok_or_else(|| format!("{}: {} (line {}) names no *D cell", spef.source, conn.node, conn.line))?;
    Ok((CellSpec::by_name(name)?, conn.node.clone()))
}

// The linear glitch of a case, then one plan for each held level.
pub fn plans(build: &Path, kit: &Kit, preset: &Preset, case: &Case, rows: &[HoldRow]) -> Result<Vec<Plan>, String> {
    let spef = spef::read_spef(&case.spef)?;
    let slew_ps = linear::parse_time_ps(&case.aggr_slew)?;
    let thresholds = kit.thresholds(preset)?;
    let request = Request {
        spef: case.spef.clone(), victim: case.victim.clone(), driver: None, aggr_slew: case.aggr_slew.clone(),
        state: None, aggr_driver: None, port_driver: None, port_load: case.port_load.clone(), write_deck: None,
    };
    let report = linear::glitch(build, preset, &thresholds, &spef, &request, slew_ps)?;

    // Victim cell
    let victim_net = spef.find_net(&case.victim).ok_or_else(|| format!("{}: net {} has no *D_NET", spef.source, case.victim))?;
    let (victim, _) = driving_cell(&spef, &victim_net.name)?;
    let ports = kit.cell(victim.name)?.ports;
    let states = victim.states(&ports)?;

    let mut out = Vec::new();
    for (held, network, noise) in report.levels {
        let what = format!("{} net {} held {}", case.name, victim_net.name, held.level);
        let network = network.ok_or_else(|| format!("{}: the victim floats behind state {}", what, held.state))?;
        if noise.is_empty() {
            return Err(format!("{}: the net has no coupling capacitance", what));
        }
        let state = states.iter().find(|s| s.label() == held.state)
            .ok_or_else(|| format!("{}: state {} is not a state of {}", what, held.state, victim.name))?.clone();
        if Level::of_state(&state) != held.level {
            return Err(format!("{}: {} state {} gives {}", what, victim.name, held.state, Level::of_state(&state)));
        }

        // Aggressors toward the other rail
        let target = if held.swing > 0.0 { Level::High } else { Level::Low };
        let mut aggressors = Vec::new();
        for a in &network.aggressors {
            let drive = match a.drive {
                Some(AggressorDrive::Driven(_)) => {
                    let (cell, _) = driving_cell(&spef, &a.net)?;
                    let node = network.names.iter().position(|n| *n == a.driver)
                        .ok_or_else(|| format!("{}: aggressor driver {} is not a node", what, a.driver))?;
                    let ports = kit.cell(cell.name)?.ports;
                    AggressorCell::Cell { node, switch: switch_for(&cell, &ports, rows, target)? }
                }
                Some(AggressorDrive::Ideal) | None => AggressorCell::Ideal,
                Some(AggressorDrive::Quiet) => {
                    return Err(format!("{}: aggressor {} is quiet, which the transistor-level nets of verify glitch do not hold", what, a.net));
                }
            };
            aggressors.push(PlannedAggressor { net: a.net.clone(), driver: a.driver.clone(), drive });
        }

        // Aggressor slew thresholds, shares of the supply
        let (slew_lower, slew_upper) = match target {
            Level::High => (thresholds.slew_lower_rise, thresholds.slew_upper_rise),
            _           => (thresholds.slew_lower_fall, thresholds.slew_upper_fall),
        };

        let delta_ps = slew_ps / held.slew_span;
        let axis = noise[0].wave.samples.last().map(|s| s.0).unwrap_or(delta_ps).max(delta_ps);
        let bounds = noise.iter().map(|n| (n.node, n.devgan)).collect();
        out.push(Plan {
            case: case.name.clone(), net: victim_net.name.clone(), network, held, bounds, victim, ports: ports.clone(),
            state, aggressors, slew_ps, slew_lower, slew_upper, delta_ps, stop_ps: START_PS + STOP_SHARE * axis,
        });
    }
    Ok(out)
}

// ---------------------------------------------------------------- Deck

fn node(t: Terminal) -> String {
    match t { Terminal::Ground => "0".into(), Terminal::Source => "src".into(), Terminal::Node(k) => format!("n{}", k) }
}

// The node that an aggressor drives: its cell's output, or the ideal ramp.
fn aggressor_node(a: &PlannedAggressor) -> String {
    match a.drive { AggressorCell::Cell { node, .. } => format!("n{}", node), AggressorCell::Ideal => "src".into() }
}

// A straight ramp from one level to the other after START_PS.
fn ramp(name: &str, at: &str, from: f64, to: f64, delta_ps: f64) -> String {
    format!("{}  {}  0  pwl(0 {} {} {} {} {})\n", name, at, spice_num(from),
            spice_num(units::s_from_ps(START_PS)), spice_num(from), spice_num(units::s_from_ps(START_PS + delta_ps)), spice_num(to))
}

// Nodes of an aggressor cell: its output, the ramped input, the side
// inputs at their values.
fn aggressor_pins(switch: &Switch, out: &str, input: &str) -> Result<String, String> {
    let mut nodes = Vec::new();
    for port in &switch.ports {
        let n = if port == switch.cell.output {
            out.to_string()
        } else if *port == switch.input {
            input.to_string()
        } else if port == SUPPLY_PORTS[0] {
            "vdd".to_string()
        } else if port == SUPPLY_PORTS[1] {
            "0".to_string()
        } else {
            match switch.to.inputs.iter().find(|(n, _)| n == port) {
                Some((_, true))  => "vdd".to_string(),
                Some((_, false)) => "0".to_string(),
                None => return Err(format!("{}: port {} is neither output, supply nor input", switch.cell.name, port)),
            }
        };
        nodes.push(n);
    }
    Ok(nodes.join(" "))
}

// The transistor-level deck of a plan, with absolute voltages. The victim's
// holding resistor and every driven aggressor's resistor go, and with them
// each driver's output capacitor: the cells bring their own.
pub fn deck(plan: &Plan, models: &Models, vdd: f64) -> Result<String, String> {
    deck_stepped(plan, models, vdd, STEP_SHARE)
}

// The same at another share of the stop time as the maximum step.
pub fn deck_stepped(plan: &Plan, models: &Models, vdd: f64, share: f64) -> Result<String, String> {
    let network = &plan.network;
    let rail = plan.rail(vdd);
    let swing = plan.held.swing;

    // Victim driver
    let victim = format!("* {} at {}, {}\nXvictim  {}  {}\n", plan.victim.name, network.names[network.driver], plan.state.label(),
                         hold::pins(&plan.ports, &plan.victim, &plan.state, &format!("n{}", network.driver))?, plan.victim.name);

    // Aggressor cells
    let mut cells = vec![plan.victim.name];
    let mut aggressors = String::new();
    let mut replaced = vec![network.driver];
    for (j, a) in plan.aggressors.iter().enumerate() {
        if let AggressorCell::Cell { node, switch } = &a.drive {
            let input = format!("in{}", j);
            let (from, to) = if switch.rises() { (0.0, vdd) } else { (vdd, 0.0) };
            aggressors += &format!("* {} from {}: {}\n", a.net, a.driver, switch.text());
            aggressors += &ramp(&format!("Vin{}", j), &input, from, to, plan.delta_ps);
            aggressors += &format!("Xa{}  {}  {}\n", j, aggressor_pins(switch, &format!("n{}", node), &input)?, switch.cell.name);
            if !cells.contains(&switch.cell.name) { cells.push(switch.cell.name); }
            replaced.push(*node);
        }
    }

    // Elements kept
    let mut elements = String::new();
    let mut ideal = false;
    for (k, e) in network.elements.iter().enumerate() {
        let at = match (e.a, e.b) { (Terminal::Node(a), _) => a, (_, Terminal::Node(b)) => b, _ => continue };
        match e.role {
            Role::Holding | Role::AggressorDriver | Role::DriverOutput => {
                if !replaced.contains(&at) {
                    return Err(format!("{}: {:?} element at {} has no cell in its place", plan.label(), e.role, network.names[at]));
                }
                continue;
            }
            _ => {}
        }
        ideal |= e.a == Terminal::Source || e.b == Terminal::Source;
        let (letter, value) = match e.kind {
            Kind::Resistor => ('R', 1e3 * e.value),
            Kind::Capacitor => ('C', units::f_from_ff(e.value)),
        };
        elements += &format!("{}{}  {}  {}  {}\n", letter, k, node(e.a), node(e.b), spice_num(value));
    }
    if ideal {
        aggressors += "* Coupling nodes on the ideal ramp\n";
        aggressors += &ramp("Vsrc", "src", rail, rail + swing, plan.delta_ps);
    }

    // Peaks, the end one step early: the last time point can fall short
    // of the stop time by rounding, and a find there is out of interval.
    // The step follows the rule of every glitch transient.
    let step_ps = max_step_ps(plan.stop_ps, share);
    let stop = spice_num(units::s_from_ps(plan.stop_ps));
    let last = spice_num(units::s_from_ps(plan.stop_ps - step_ps));
    let mut measures = String::new();
    for (k, _) in &plan.bounds {
        measures += &format!("meas tran hi{k} max v(n{k})\nmeas tran lo{k} min v(n{k})\n");
        measures += &format!("meas tran at{k} find v(n{k}) at=0\nmeas tran end{k} find v(n{k}) at={last}\n");
        measures += &format!("echo \"OVX peak k={k} max=$&hi{k} min=$&lo{k} v0=$&at{k} end=$&end{k}\"\n");
    }

    // Aggressor slews, first crossing of each threshold in the edge's
    // direction: an inverting cell's output first steps the other way by
    // its input coupling, and must not trigger the measurement.
    let (edge, first, second) = if plan.aggressors_rise() {
        ("rise", plan.slew_lower, plan.slew_upper)
    } else {
        ("fall", plan.slew_upper, plan.slew_lower)
    };
    let mut slews = String::new();
    for (j, a) in plan.aggressors.iter().enumerate() {
        let at = aggressor_node(a);
        slews += &format!("meas tran slew{j} trig v({at}) val={} {edge}=1 targ v({at}) val={} {edge}=1\n",
                          spice_num(first * vdd), spice_num(second * vdd));
        slews += &format!("echo \"OVX slew k={j} slew=$&slew{j}\"\n");
    }

    let names: Vec<String> = network.names.iter().enumerate().map(|(k, n)| format!("*   n{:<6} {}\n", k, n)).collect();
    let step = spice_num(units::s_from_ps(step_ps));
    render(DECK, "glitch_transistor.sp", &[
        ("models",     models.header(&cells)?),
        ("vdd",        spice_num(vdd)),
        ("victim",     victim),
        ("aggressors", aggressors),
        ("elements",   format!("{}{}", names.concat(), elements)),
        ("tstep",      step.clone()),
        ("stop",       stop),
        ("tmax",       step),
        ("measures",   measures),
        ("slews",      slews),
    ])
}

// ---------------------------------------------------------------- Peaks

// The largest |v(t) − v(0)| kept with its sign, from the extremes.
pub fn peak_of(max: f64, min: f64, v0: f64) -> f64 {
    let (high, low) = ((max - v0).max(0.0), (min - v0).min(0.0));
    if -low > high { low } else { high }
}

// The signed peak at every victim node of a plan. The victim must start
// at its held rail and have turned back from its peak when the run ends.
pub fn peaks(records: &Records, plan: &Plan, vdd: f64) -> Result<Vec<(usize, f64)>, String> {
    let mut out = Vec::new();
    for (k, _) in &plan.bounds {
        let name = &plan.network.names[*k];
        let v = hold::indexed(records, "peak", &k.to_string(), &["max", "min", "v0", "end"])?;
        let (max, min, v0, end) = (v[0], v[1], v[2], v[3]);
        if hold::level_of(v0, vdd) != Some(plan.held.level) {
            return Err(format!("{}: {}: node {} starts at {:.4} V, not held {}", records.deck.display(), plan.label(), name, v0, plan.held.level));
        }
        let peak = peak_of(max, min, v0);
        if peak != 0.0 && (end - v0).abs() >= SETTLED_SHARE * peak.abs() {
            return Err(format!("{}: {}: node {} is still at {:.4} V of its {:.4} V glitch when the run ends",
                records.deck.display(), plan.label(), name, end - v0, peak));
        }
        out.push((*k, peak));
    }
    Ok(out)
}

// The 20 % to 80 % slew of every aggressor of a plan, in ps, in the order
// of its aggressors. A slew missing, empty or not above zero fails the run.
pub fn slews(records: &Records, plan: &Plan) -> Result<Vec<f64>, String> {
    let mut out = Vec::new();
    for (j, a) in plan.aggressors.iter().enumerate() {
        let slew_ps = units::ps_from_s(hold::indexed(records, "slew", &j.to_string(), &["slew"])?[0]);
        if !(slew_ps > 0.0) {
            return Err(format!("{}: {}: aggressor {} at {} has a slew of {} ps", records.deck.display(), plan.label(), a.net, a.driver, slew_ps));
        }
        out.push(slew_ps);
    }
    Ok(out)
}

// The fastest of a plan's aggressor slews.
pub fn fastest(slews_ps: &[f64]) -> Result<f64, String> {
    slews_ps.iter().copied().reduce(f64::min).ok_or_else(|| "no aggressor slew".to_string())
}

// The Devgan bound at another aggressor slew. The bound sums the slope
// VDD / Δ at every coupling, Δ = slew / 0.6, so it goes as 1 / slew.
// Taken at the fastest measured slew of a case it stays a bound when the
// aggressors differ: every coupling then sees a slope no steeper than the
// fastest. Each edge counts as a straight ramp through its 20 % and 80 %
// points (architecture 2.2); an edge steeper than that ramp in its middle
// is not covered.
pub fn rescaled(bound_v: f64, requested_ps: f64, measured_ps: f64) -> f64 {
    bound_v * requested_ps / measured_ps
}

// ---------------------------------------------------------------- Report

// One victim node at one held level.
#[derive(Debug, Clone)]
pub struct Row {
    pub case:             String,
    pub net:              String,
    pub level:            Level,
    pub node:             String,
    pub bound_v:          f64,
    pub measured_bound_v: f64,
    pub peak_v:           f64,
}

pub fn exceeds(peak_v: f64, bound_v: f64) -> bool { peak_v.abs() > bound_v.abs() }

impl Row {
    pub fn ratio(&self) -> f64 { self.peak_v / self.bound_v }

    pub fn measured_ratio(&self) -> f64 { self.peak_v / self.measured_bound_v }

    pub fn exceeds(&self) -> bool { exceeds(self.peak_v, self.bound_v) }

    pub fn exceeds_measured(&self) -> bool { exceeds(self.peak_v, self.measured_bound_v) }

    fn mark(&self) -> &'static str {
        match (self.exceeds(), self.exceeds_measured()) {
            (true, true)   => "  exceeds both",
            (true, false)  => "  exceeds requested",
            (false, true)  => "  exceeds measured",
            (false, false) => "",
        }
    }
}

#[derive(Debug, Clone)]
pub struct Report {
    pub preset: Preset,
    pub cases:  usize,
    pub notes:  Vec<String>,
    pub rows:   Vec<Row>,
}

impl Report {
    // Counted against the bound at the requested slew.
    pub fn exceedances(&self) -> usize { self.rows.iter().filter(|r| r.exceeds()).count() }

    pub fn exceedance_ratio(&self) -> Result<f64, String> { self.largest_ratio(|r| r.bound_v) }

    // Counted against the bound at the fastest measured aggressor slew.
    pub fn measured_exceedances(&self) -> usize { self.rows.iter().filter(|r| r.exceeds_measured()).count() }

    pub fn measured_exceedance_ratio(&self) -> Result<f64, String> { self.largest_ratio(|r| r.measured_bound_v) }

    // The largest |peak| / bound over every node. No node, a bound of
    // nothing or a value that is not a number is an error.
    fn largest_ratio(&self, bound: fn(&Row) -> f64) -> Result<f64, String> {
        if self.rows.is_empty() { return Err("no node to compare".into()); }
        let mut largest = 0.0f64;
        for r in &self.rows {
            let bound_v = bound(r);
            let ratio = r.peak_v.abs() / bound_v.abs();
            if !(ratio.is_finite() && bound_v != 0.0) {
                return Err(format!("{} {} held {} node {}: peak {} V against bound {} V is no ratio", r.case, r.net, r.level, r.node, r.peak_v, bound_v));
            }
            largest = largest.max(ratio);
        }
        Ok(largest)
    }

    pub fn text(&self) -> Result<String, String> {
        let mut s = format!("Devgan bound against transistor-level glitch runs at {}\n\n", self.preset);
        for note in &self.notes { s += note; }
        let width = self.rows.iter().map(|r| r.node.len()).max().unwrap_or(4).max(4);
        s += "\nDevgan bound at the requested aggressor slew, and at the fastest measured aggressor slew of each case and level\n";
        s += &format!("\n{:<8} {:<7} {:<5} {:<w$} {:>12} {:>11} {:>13} {:>7} {:>14}\n",
                      "case", "net", "level", "node", "requested mV", "measured mV", "transistor mV", "ratio", "measured ratio", w = width);
        for r in &self.rows {
            s += &format!("{:<8} {:<7} {:<5} {:<w$} {:>12.2} {:>11.2} {:>13.2} {:>7.3} {:>14.3}{}\n", r.case, r.net, r.level.to_string(), r.node,
                          r.bound_v * 1e3, r.measured_bound_v * 1e3, r.peak_v * 1e3, r.ratio(), r.measured_ratio(), r.mark(), w = width);
        }
        let ratio = self.exceedance_ratio()?;
        let measured_ratio = self.measured_exceedance_ratio()?;
        s += "\n";
        s += &format!("cases = {}\n", self.cases);
        s += &format!("nodes = {}\n", self.rows.len());
        s += &format!("exceedances = {}\n", self.exceedances());
        s += &format!("exceedance_ratio = {:.4}\n", ratio);
        s += &format!("measured_exceedances = {}\n", self.measured_exceedances());
        s += &format!("measured_exceedance_ratio = {:.4}\n", measured_ratio);
        Ok(s)
    }
}

// How a plan's drivers were set up and how fast its aggressors switched,
// for the report.
fn note(plan: &Plan, vdd: f64, slews_ps: &[f64]) -> String {
    let network = &plan.network;
    let r = plan.held.chords.map(|c| c[plan.held.point]).unwrap_or(f64::NAN);
    let mut s = format!("{}: victim {} at {} with {}, Devgan chord at {:.2} of the supply {:.3} kOhm; ramps of {:.2} ps from {} ps, run to {:.0} ps\n",
        plan.label(), plan.victim.name, network.names[network.driver], plan.state.label(), DELTAS[plan.held.point], r,
        plan.delta_ps, START_PS, plan.stop_ps);
    let rail = plan.rail(vdd);
    let mut lines = Vec::new();
    for a in &plan.aggressors {
        let how = match &a.drive {
            AggressorCell::Cell { switch, .. } => switch.text(),
            AggressorCell::Ideal => format!("ideal ramp {:.2} V to {:.2} V", rail, rail + plan.held.swing),
        };
        if a.net.is_empty() {
            lines.push(format!("  coupling node {}: {}", a.driver, how));
        } else {
            lines.push(format!("  aggressor {} from {}: {}", a.net, a.driver, how));
        }
    }

    // Measured slews in one column
    let width = lines.iter().map(|l| l.chars().count()).max().unwrap_or(0);
    for (line, slew_ps) in lines.iter().zip(slews_ps) {
        s += &format!("{:<w$}   slew {:>6.2} ps\n", line, slew_ps, w = width);
    }
    if let Ok(fastest_ps) = fastest(slews_ps) {
        s += &format!("  fastest aggressor slew {:.2} ps against {:.2} ps requested, bound scaled by {:.3}\n",
                      fastest_ps, plan.slew_ps, plan.slew_ps / fastest_ps);
    }
    s
}

// ---------------------------------------------------------------- Command

// One plan's rows and its aggressor slews in ps.
fn simulate(runner: &Runner, plan: &Plan, vdd: f64) -> Result<(Vec<Row>, Vec<f64>), String> {
    let text = deck(plan, &runner.models, vdd)?;
    let records = runner.run(&plan.case, &plan.session(), &text, &|_| {})?;
    let peaks = peaks(&records, plan, vdd)?;
    let slews_ps = slews(&records, plan)?;
    let fastest_ps = fastest(&slews_ps).map_err(|e| format!("{}: {}: {}", records.deck.display(), plan.label(), e))?;
    let rows = plan.bounds.iter().zip(peaks).map(|((node, bound), (_, peak))| Row {
        case: plan.case.clone(), net: plan.net.clone(), level: plan.held.level,
        node: plan.network.names[*node].clone(), bound_v: *bound,
        measured_bound_v: rescaled(*bound, plan.slew_ps, fastest_ps), peak_v: peak,
    }).collect();
    Ok((rows, slews_ps))
}

// Every case at both held levels, one ngspice run each.
pub fn evaluate(build: &Path, kit: &Kit, preset: &Preset, models: &Models, cases: &[Case]) -> Result<Report, String> {
    let rows = hold::read_holding(&hold::holding_path(build, preset.name))?;
    let mut plan_list = Vec::new();
    for case in cases {
        let list = plans(build, kit, preset, case, &rows).map_err(|e| format!("case {} net {}: {}", case.name, case.victim, e))?;
        plan_list.extend(list);
    }
    // Runs
    let runner = Runner::new(&build.join("verify").join("glitch").join(preset.name), models.clone());
    let start = Instant::now();
    let done = Mutex::new(0usize);
    let results: Vec<(Vec<Row>, Vec<f64>)> = plan_list.par_iter().map(|plan| {
        let result = simulate(&runner, plan, preset.vdd)?;
        let mut n = done.lock().unwrap();
        *n += 1;
        eprintln!("verify glitch {}: {} done, {}/{} ({:.0} s)", preset.name, plan.label(), *n, plan_list.len(), start.elapsed().as_secs_f64());
        Ok(result)
    }).collect::<Result<_, String>>()?;

    // Notes and rows in plan order
    let notes = plan_list.iter().zip(&results).map(|(plan, (_, slews_ps))| note(plan, preset.vdd, slews_ps)).collect();
    let rows = results.into_iter().flat_map(|(rows, _)| rows).collect();
    Ok(Report { preset: *preset, cases: cases.len(), notes, rows })
}

// Device models from sign-off's header where a bench runs, else the kit's
// section of the preset. Cells come from the kit either way.
pub fn run(ctx: &Context) -> Result<(), String> {
    let header = std::env::var("SIGNOFF_HEADER").ok().filter(|h| !h.is_empty());
    if header.is_some() && ctx.presets.len() != 1 {
        return Err("under sign-off, verify glitch runs at one preset: give --use with the corner's name".into());
    }
    for preset in &ctx.presets {
        let models = match &header {
            Some(h) => Models::Header { header: PathBuf::from(h), kit: ctx.kit.clone() },
            None => Models::Kit { kit: ctx.kit.clone(), preset: *preset },
        };
        let report = evaluate(&ctx.build, &ctx.kit, preset, &models, &fixed_cases())?;
        crate::console::out(&report.text()?)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT;

    fn preset() -> Preset { Preset::by_name("hot-slow").unwrap() }

    fn kit() -> Kit { Kit::open(KIT).expect("kit") }

    // Holding rows of every nand3 state, the fully parallel pull-up strongest.
    fn nand3_rows() -> Vec<HoldRow> {
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let ports: Vec<String> = ["Y", "A", "B", "C", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
        nand3.states(&ports).unwrap().iter().map(|s| {
            let ones = s.inputs.iter().filter(|(_, v)| *v).count() as f64;
            let level = Level::of_state(s);
            let r0 = if level == Level::Low { 4.586 } else { 0.849 + 0.85 * ones };
            HoldRow { preset: "hot-slow".into(), cell: nand3.name.into(), output: "Y".into(), state: s.label(), level,
                      r_kohm: Some([r0, r0 * 1.1, r0 * 1.3, r0 * 1.7]), cout_ff: 4.0 }
        }).collect()
    }

    // A build folder with holding rows of its own.
    fn build(tag: &str, rows: &[HoldRow]) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("ovnix-verify-glitch-{}-{}", tag, std::process::id()));
        hold::write_holding(&hold::holding_path(&dir, "hot-slow"), rows).unwrap();
        dir
    }

    fn row(peak_v: f64, bound_v: f64) -> Row {
        Row { case: "bus3".into(), net: "n7".into(), level: Level::Low, node: "r7:A".into(), bound_v, measured_bound_v: bound_v, peak_v }
    }

    fn report(rows: Vec<Row>) -> Report { Report { preset: preset(), cases: 1, notes: Vec::new(), rows } }

    // ------------------------------------------------------------ Deck

    #[test]
    fn bus3_deck_has_driver_cells_and_no_holding_resistor() {
        let rows = nand3_rows();
        let dir = build("deck", &rows);
        let kit = kit();
        let plans = plans(&dir, &kit, &preset(), &fixed_cases()[0], &rows).unwrap();
        assert_eq!(plans.len(), 2);
        let models = Models::Kit { kit: kit.clone(), preset: preset() };
        for plan in &plans {
            let text = deck(plan, &models, 1.08).unwrap();
            let driver = plan.network.driver;
            let victim = text.lines().find(|l| l.starts_with("Xvictim")).unwrap();
            let fields: Vec<&str> = victim.split_whitespace().collect();
            assert_eq!(fields[1], format!("n{}", driver));
            assert_eq!(*fields.last().unwrap(), "sg13g2_nand3_1");
            let holding = plan.network.elements.iter().position(|e| e.role == Role::Holding).unwrap();
            assert!(!text.lines().any(|l| l.starts_with(&format!("R{} ", holding))), "{text}");
            assert!(!text.contains(" src "), "{text}");
            assert_eq!(text.lines().filter(|l| l.starts_with("Xa")).count(), 2);
            assert_eq!(text.lines().filter(|l| l.starts_with("echo \"OVX peak")).count(), 8);
            assert_eq!(text.lines().filter(|l| l.starts_with("echo \"OVX slew")).count(), 2);
        }

        // Held low: rising aggressor outputs from 20 % to 80 % of 1.08 V
        let slew = plans[0].aggressors.iter().enumerate().map(|(j, a)| {
            format!("meas tran slew{j} trig v({at}) val=2.160000000e-1 rise=1 targ v({at}) val=8.640000000e-1 rise=1", at = aggressor_node(a))
        }).collect::<Vec<_>>();
        let text = deck(&plans[0], &models, 1.08).unwrap();
        assert!(slew.iter().all(|l| text.lines().any(|t| t == l)), "{text}");
        assert!(deck(&plans[1], &models, 1.08).unwrap().contains("val=8.640000000e-1 fall=1 targ"));

        // Held low: aggressors rise from input A, the first of three equal choices
        assert_eq!((plans[0].held.level, plans[0].state.label().as_str()), (Level::Low, "A=1 B=1 C=1"));
        let AggressorCell::Cell { switch, .. } = &plans[0].aggressors[0].drive else { panic!("n6 has its cell") };
        assert_eq!(switch.text(), "sg13g2_nand3_1 input A ramped 1 to 0, B=1 C=1 held");
    }

    #[test]
    fn switch_moves_the_output_toward_its_target() {
        let rows = nand3_rows();
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let ports = kit().cell(nand3.name).unwrap().ports;
        let fall = switch_for(&nand3, &ports, &rows, Level::Low).unwrap();
        assert_eq!((fall.from.level, fall.to.level, fall.rises()), (Some(true), Some(false), true));
        assert!(switch_for(&nand3, &ports, &rows[1..], Level::Low).is_ok());
        assert!(switch_for(&nand3, &ports, &rows[..7], Level::Low).unwrap_err().contains("no holding row"));
        assert!(switch_for(&nand3, &ports, &rows, Level::Open).is_err());
    }

    // ------------------------------------------------------------ Peaks

    fn records(log: &str) -> Records { Records::parse(Path::new("bus3.sp"), log) }

    #[test]
    fn garbled_or_empty_measurement_fails() {
        let rows = nand3_rows();
        let dir = build("meas", &rows);
        let plan = plans(&dir, &kit(), &preset(), &fixed_cases()[0], &rows).unwrap().remove(0);
        let line = |k: usize, max: &str| format!("OVX peak k={k} max={max} min=-0.001 v0=0.0001 end=0.002\n");
        let good: String = plan.bounds.iter().map(|(k, _)| line(*k, "0.25")).collect();
        let got = peaks(&records(&good), &plan, 1.08).unwrap();
        assert!(got.iter().all(|(_, p)| (p - 0.2499).abs() < 1e-12), "{got:?}");

        let k = plan.bounds[3].0;
        for bad in ["", "0.2x5", "nan"] {
            let log = good.replace(&line(k, "0.25"), &line(k, bad));
            assert!(peaks(&records(&log), &plan, 1.08).is_err(), "max={bad}");
        }
        let missing = good.replace(&line(k, "0.25"), "");
        assert!(peaks(&records(&missing), &plan, 1.08).is_err());
        assert!(peaks(&records(""), &plan, 1.08).is_err());

        // Not yet turned back, or starting off the held rail
        let late = good.replace(&line(k, "0.25"), &format!("OVX peak k={k} max=0.25 min=0 v0=0 end=0.249\n"));
        assert!(peaks(&records(&late), &plan, 1.08).unwrap_err().contains("still at"));
        let off = good.replace(&line(k, "0.25"), &format!("OVX peak k={k} max=0.6 min=0.5 v0=0.5 end=0.5\n"));
        assert!(peaks(&records(&off), &plan, 1.08).unwrap_err().contains("starts at"));
    }

    #[test]
    fn missing_or_empty_slew_fails() {
        let rows = nand3_rows();
        let dir = build("slew", &rows);
        let plan = plans(&dir, &kit(), &preset(), &fixed_cases()[0], &rows).unwrap().remove(0);
        let good = "OVX slew k=0 slew=3.1e-11\nOVX slew k=1 slew=2.9e-11\n";
        let got = slews(&records(good), &plan).unwrap();
        assert!((got[0] - 31.0).abs() < 1e-9 && (got[1] - 29.0).abs() < 1e-9, "{got:?}");

        for bad in ["OVX slew k=0 slew=3.1e-11\n", "OVX slew k=0 slew=3.1e-11\nOVX slew k=1 slew=\n",
                    "OVX slew k=0 slew=3.1e-11\nOVX slew k=1 slew=0\n", ""] {
            assert!(slews(&records(bad), &plan).is_err(), "{bad}");
        }
        assert!(fastest(&[]).is_err());
    }

    #[test]
    fn fastest_slew_in_both_orders() {
        assert_eq!(fastest(&[29.1, 31.4]).unwrap(), 29.1);
        assert_eq!(fastest(&[31.4, 29.1]).unwrap(), 29.1);
    }

    // Hand values: 0.12 V at 40 ps is 0.16 V at 30 ps and 0.06 V at 80 ps.
    #[test]
    fn bound_rescaled_to_measured_slew() {
        assert!((rescaled(0.12, 40.0, 30.0) - 0.16).abs() < 1e-12);
        assert!((rescaled(0.12, 40.0, 80.0) - 0.06).abs() < 1e-12);
        assert!((rescaled(-0.12, 40.0, 80.0) + 0.06).abs() < 1e-12);
    }

    #[test]
    fn peak_keeps_its_sign() {
        assert_eq!(peak_of(0.3, -0.01, 0.0), 0.3);
        assert_eq!(peak_of(1.09, 0.8, 1.08), 0.8 - 1.08);
        assert_eq!(peak_of(0.0, 0.0, 0.0), 0.0);
    }

    // ------------------------------------------------------------ Exceedances

    #[test]
    fn exceedance_in_both_orders() {
        let mut rows = vec![row(0.30, 0.25), row(-0.20, -0.40)];
        for _ in 0..2 {
            let r = report(rows.clone());
            assert_eq!(r.exceedances(), 1);
            assert!((r.exceedance_ratio().unwrap() - 1.2).abs() < 1e-12);
            let text = r.text().unwrap();
            assert_eq!(text.lines().filter(|l| l.ends_with("exceeds both")).count(), 1);
            assert!(text.lines().any(|l| l.contains("300.00") && l.ends_with("exceeds both")), "{text}");
            rows.reverse();
        }
    }

    // Against the requested bound, the measured one, then neither.
    #[test]
    fn measured_exceedance_counted_apart() {
        let rows = vec![
            Row { measured_bound_v: 0.40, ..row(0.30, 0.25) },
            Row { measured_bound_v: 0.20, ..row(0.24, 0.25) },
            Row { measured_bound_v: -0.50, ..row(-0.20, -0.40) },
        ];
        let r = report(rows);
        assert_eq!((r.exceedances(), r.measured_exceedances()), (1, 1));
        assert!((r.exceedance_ratio().unwrap() - 1.2).abs() < 1e-12);
        assert!((r.measured_exceedance_ratio().unwrap() - 1.2).abs() < 1e-12);
        let text = r.text().unwrap();
        assert!(text.lines().any(|l| l.contains("300.00") && l.ends_with("exceeds requested")), "{text}");
        assert!(text.lines().any(|l| l.contains("240.00") && l.ends_with("exceeds measured")), "{text}");
        for figure in ["measured_exceedances = 1", "measured_exceedance_ratio = 1.2000"] {
            assert!(text.lines().any(|l| l == figure), "{figure}: {text}");
        }
    }

    #[test]
    fn just_past_and_just_under_one() {
        let past = row(0.25 * (1.0 + 1e-9), 0.25);
        let under = row(-0.25 * (1.0 - 1e-9), -0.25);
        assert!(past.exceeds() && !under.exceeds());
        let r = report(vec![under.clone()]);
        assert_eq!(r.exceedances(), 0);
        assert!(r.exceedance_ratio().unwrap() < 1.0);
        let text = r.text().unwrap();
        for figure in ["cases = 1", "nodes = 1", "exceedances = 0", "exceedance_ratio = 1.0000", "measured_exceedances = 0"] {
            assert!(text.lines().any(|l| l == figure), "{figure}: {text}");
        }
        assert_eq!(report(vec![under, past]).exceedances(), 1);
        assert!(report(Vec::new()).exceedance_ratio().is_err());
        assert!(report(vec![row(0.1, 0.0)]).exceedance_ratio().is_err());
    }

    // ------------------------------------------------------------ ngspice

    // Step rule of glitch_transistor.sp: every victim node of bus3 at
    // hot-slow at both held levels, at the rule's cap and at half of it, with
    // the aggressor inputs ramped at 8 ps and at the fixed case's 40 ps. The
    // victim's nand3_1 held low is the slow driver, and the run lasts twice
    // the linear glitch's waveform.
    #[test]
    fn step_rule_holds_when_halved() {
        use crate::predict::canon::halving_ratio;
        let rows = nand3_rows();
        let dir = build("halving", &rows);
        let kit = kit();
        let models = Models::Kit { kit: kit.clone(), preset: preset() };
        let runner = Runner::new(&dir.join("runs"), models.clone());
        let mut worst = 0.0f64;
        for slew in ["8ps", "40ps"] {
            let case = Case { aggr_slew: slew.into(), ..fixed_cases()[0].clone() };
            for plan in plans(&dir, &kit, &preset(), &case, &rows).unwrap() {
                let mut found = Vec::new();
                for (job, share) in [("rule", STEP_SHARE), ("half", STEP_SHARE / 2.0)] {
                    let text = deck_stepped(&plan, &models, 1.08, share).unwrap();
                    let records = runner.run(job, &format!("{}-{}", plan.session(), slew), &text, &|_| {}).unwrap();
                    found.push(peaks(&records, &plan, 1.08).unwrap());
                }
                for ((k, a), (_, b)) in found[0].iter().zip(&found[1]) {
                    let ratio = halving_ratio(*a, *b);
                    println!("glitch_transistor.sp {} {} run to {:.0} ps, node {}: {:.4} mV at the rule, {:.4} mV at half, {:.4} of the limit",
                             slew, plan.label(), plan.stop_ps, plan.network.names[*k], a * 1e3, b * 1e3, ratio);
                    worst = worst.max(ratio);
                }
            }
        }
        println!("glitch_transistor.sp: worst move {:.4} of 0.5 % or 0.5 mV", worst);
        assert!(worst < 1.0, "{worst}");
    }

    // bus3 at hot-slow from holding rows of the test's own, with the kit's
    // cells in ngspice.
    #[test]
    fn bus3_at_hot_slow_in_ngspice() {
        let build = build("ngspice", &nand3_rows());
        let models = Models::Kit { kit: kit(), preset: preset() };
        let report = evaluate(&build, &kit(), &preset(), &models, &fixed_cases()[..1]).unwrap();
        let text = report.text().unwrap();
        println!("{}", text);
        assert_eq!(report.rows.len(), 16);
        for r in &report.rows {
            let sign = if r.level == Level::Low { 1.0 } else { -1.0 };
            assert!(r.peak_v * sign > 0.005 && r.bound_v * sign > 0.0 && r.measured_bound_v * sign > 0.0, "{:?}", r);
        }
        assert!(text.contains("aggressor n6 from u6:Y: sg13g2_nand3_1 input"), "{text}");
        assert_eq!(text.lines().filter(|l| l.contains("fastest aggressor slew")).count(), 2);
        assert_eq!(text.lines().filter(|l| l.contains(" = ")).count(), 6);
    }
}
