// ----------------------------------------------------------------------------
// verify/hold.rs    Holding model playback and fresh holding resistance
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::cells::{eval, label_values, CellSpec, State};
use crate::hold::{self, match_rows, Curve, Held, Level, DELTAS, LEVEL_SHARE};
use crate::kit::Subckt;
use crate::liberty::parse_liberty;
use crate::preset::Preset;
use crate::progress::Progress;
use crate::spice::{render, spice_num, Models, Records, Runner, Table};
use crate::spice::peak::{allowance, settled_peak};
use crate::units;
use crate::context::Context;
use crate::predict::canon::STEP_SHARE;

// ---------------------------------------------------------------- Limits

// Holding resistance against a fresh run, as a share of the fresh value.
// Both sides are the same simulator and netlist, so only the sweep
// interpolation of hold and the printed digits separate them.
pub const RESISTANCE_LIMIT: f64 = 0.01;

// ---------------------------------------------------------------- Glitches

// Coupling capacitance of a glitch.
#[derive(Debug, Clone, Copy)]
pub enum Coupling {
    // The same for every state, in fF.
    Fixed(f64),
    // Set per state so that the linear peak bound VDD·R0·Cc/Δ is this share
    // of the supply. Such glitches reach deep into each state's own curve,
    // where a wrong current would show, whatever the driver's strength.
    Share(f64),
}

#[derive(Debug, Clone, Copy)]
pub struct Glitch {
    pub name:    &'static str,
    pub cc:      Coupling,
    pub cg_ff:   f64,
    pub ramp_ps: f64,
}

// The aggressor ramps toward the rail opposite the held one, over ramp_ps
// from rail to rail. The small and large glitches are fixed. The medium and
// deep ones size the coupling by each state's R0, so a strong driver is
// tested above the 5 mV floor too (design review of this change, finding 2:
// a curve cut to 0.6 of its current above 0.15 V passed the fixed glitches).
pub const GLITCHES: [Glitch; 4] = [
    Glitch { name: "small",  cc: Coupling::Fixed(5.0),  cg_ff: 10.0, ramp_ps: 200.0 },
    Glitch { name: "large",  cc: Coupling::Fixed(50.0), cg_ff:  2.0, ramp_ps: 100.0 },
    Glitch { name: "medium", cc: Coupling::Share(0.3),  cg_ff:  2.0, ramp_ps: 200.0 },
    Glitch { name: "deep",   cc: Coupling::Share(0.6),  cg_ff:  2.0, ramp_ps: 200.0 },
];

impl Glitch {
    // Coupling capacitance for a state of small-signal resistance r0.
    pub fn cc_ff(&self, r0_kohm: f64) -> f64 {
        match self.cc {
            Coupling::Fixed(c) => c,
            Coupling::Share(share) => share * self.ramp_ps / r0_kohm,
        }
    }
}

// Each glitch has its own transient. The peak comes by the end of the ramp,
// so the run stops one ramp later. Its step follows the rule of every
// glitch transient, predict::canon::STEP_SHARE of the stop time.
const START_PS:     f64 = 20.0;
const SETTLE_RAMPS: f64 = 1.0;

const FRESH_DECK:    &str = include_str!("../../templates/playback_fresh.sp");
const PLAYBACK_DECK: &str = include_str!("../../templates/playback.sp");

// ---------------------------------------------------------------- Sign-off

pub const SIGNOFF_VARS: [&str; 6] = [
    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
];

#[derive(Debug, Clone)]
pub struct Signoff {
    pub header:  PathBuf,
    pub netlist: PathBuf,
    pub dir:     PathBuf,
    pub preset:  Preset,
    pub vdd:     f64,
}

impl Signoff {
    // Reads the bench's variables through get, which is std::env::var in use.
    pub fn from_env(get: &dyn Fn(&str) -> Option<String>) -> Result<Signoff, String> {
        let var = |name: &str| {
            get(name).filter(|v| !v.trim().is_empty())
                .ok_or_else(|| format!("{} is not set: verify hold runs as a sign-off bench", name))
        };
        for name in SIGNOFF_VARS { var(name)?; }

        // Files
        let header  = PathBuf::from(var("SIGNOFF_HEADER")?);
        let netlist = PathBuf::from(var("SIGNOFF_NETLIST")?);
        let dir     = PathBuf::from(var("SIGNOFF_DIR")?);
        for (name, path) in [("SIGNOFF_HEADER", &header), ("SIGNOFF_NETLIST", &netlist)] {
            if !path.is_file() { return Err(format!("{}: no file {}", name, path.display())); }
        }
        if !dir.is_dir() { return Err(format!("SIGNOFF_DIR: no folder {}", dir.display())); }

        // Corner
        let preset = Preset::by_name(var("SIGNOFF_CORNER")?.trim())?;
        let number = |name: &str| -> Result<f64, String> {
            let text = var(name)?;
            text.trim().parse::<f64>().ok().filter(|x| x.is_finite())
                .ok_or_else(|| format!("{} is '{}', not a number", name, text))
        };
        let vdd  = number("SIGNOFF_VDD")?;
        let temp = number("SIGNOFF_TEMP")?;
        if (vdd - preset.vdd).abs() > 1e-6 {
            return Err(format!("SIGNOFF_VDD {} V differs from preset {}", vdd, preset));
        }
        if (temp - preset.temp).abs() > 1e-6 {
            return Err(format!("SIGNOFF_TEMP {} C differs from preset {}", temp, preset));
        }
        Ok(Signoff { header, netlist, dir, preset, vdd })
    }
}

// ---------------------------------------------------------------- Cell

// The output of a bench: CELL for a cell of one output, CELL:PIN for one
// output of a cell of two. A bench judges one output, so a cell of two
// outputs takes a bench for each.
pub fn cell_of(text: &str) -> Result<CellSpec, String> {
    match text.split_once(':') {
        Some((cell, pin)) => CellSpec::by_pin(cell, pin).map_err(|e| format!("--cell '{}': {}", text, e)),
        None => CellSpec::by_name(text),
    }
}

// ---------------------------------------------------------------- Figures

// The bench prints two figures for sign-off. playback_ratio is the glitch
// peak of the playback model, the measured I(v) curve and output
// capacitance, against the transistor netlist, over the glitch allowance.
// resistance_ratio is every resistance of holding.csv and of the written
// Liberty against δ / |I| with the output forced to rail ± δ·VDD, over
// RESISTANCE_LIMIT.

pub fn playback_ratio(peak_model: f64, peak_netlist: f64) -> f64 {
    (peak_model - peak_netlist).abs() / allowance(peak_netlist)
}

pub fn resistance_ratio(r_kohm: f64, fresh_kohm: f64) -> f64 {
    (r_kohm - fresh_kohm).abs() / fresh_kohm / RESISTANCE_LIMIT
}

// A row that names the other level: the fresh held voltage against the
// row's rail, over the level tolerance of hold.
pub fn level_ratio(v_fresh: f64, row_level: Level, vdd: f64) -> Result<f64, String> {
    let rail = row_level.rail(vdd).ok_or("an open row has no rail")?;
    Ok((v_fresh - rail).abs() / (LEVEL_SHARE * vdd))
}

// The largest ratio. No ratio at all, or one that is not a number, is an error.
pub fn worst(ratios: &[f64]) -> Result<f64, String> {
    if ratios.is_empty() { return Err("no figure to judge".into()); }
    let mut largest = 0.0f64;
    for ratio in ratios {
        if !(ratio.is_finite() && *ratio >= 0.0) { return Err(format!("figure {} is not a ratio", ratio)); }
        largest = largest.max(*ratio);
    }
    Ok(largest)
}

// One printed line and its ratio.
#[derive(Debug, Clone)]
pub struct Figure {
    pub text:  String,
    pub ratio: f64,
}

// The state column is as wide as the cell's labels, which all have one
// length, and at least STATE_COLUMN.
const STATE_COLUMN: usize = 16;

fn state_width(label: &str) -> usize { label.len().max(STATE_COLUMN) }

// Cell, output, state and level columns of a printed line.
fn head(cell: &str, output: &str, state: &str, level: &str) -> String {
    format!("{:<16} {:<6} {:<w$} {:<5}", cell, output, state, level, w = state_width(state))
}

// ---------------------------------------------------------------- Fresh run

// A driven state of sign-off's netlist: held voltage and δ / |I| at DELTAS.
#[derive(Debug, Clone)]
pub struct Fresh {
    pub state:  String,
    pub level:  Level,
    pub held_v: f64,
    pub r_kohm: [f64; 4],
}

// Every holding row against the fresh run of its state.
pub fn resistance_figures(held: &[Held], fresh: &[Fresh], vdd: f64) -> Result<Vec<Figure>, String> {
    let mut out = Vec::new();
    for entry in held {
        let row = &entry.row;
        if row.level == Level::Open { continue; }
        let head = head(&row.cell, &row.output, &row.state, &row.level.to_string());
        let run = fresh.iter().find(|f| f.state == row.state)
            .ok_or_else(|| format!("no fresh run for {} state {}", row.cell, row.state))?;

        // Level
        if run.level != row.level {
            let ratio = level_ratio(run.held_v, row.level, vdd)?;
            out.push(Figure { ratio, text: format!("{} holding.csv  {:<18} {:>10} {:>10} {:>10.2}",
                head, "level", row.level.to_string(), format!("{:.4} V", run.held_v), ratio) });
            continue;
        }

        // Resistances
        let written = row.r_kohm.ok_or_else(|| format!("{} state {} has no resistance", row.cell, row.state))?;
        for point in 0..DELTAS.len() {
            let ratio = resistance_ratio(written[point], run.r_kohm[point]);
            out.push(Figure { ratio, text: format!("{} holding.csv  {:<18} {:>10.4} {:>10.4} {:>10.2}",
                head, format!("d={}", DELTAS[point]), written[point], run.r_kohm[point], ratio) });
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------- Liberty

#[derive(Debug, Clone)]
pub struct LibertyValue {
    pub timing: String,
    pub when:   Option<String>,
    pub level:  Level,
    pub r_kohm: f64,
}

// steady_state_resistance_high and _low of the output pin's timing groups.
pub fn liberty_resistances(text: &str, source: &str, cell: &CellSpec) -> Result<Vec<LibertyValue>, String> {
    let lib = parse_liberty(text, source)?;
    if let Some(unit) = lib.attr("pulling_resistance_unit") {
        if unit != "1kohm" {
            return Err(format!("{}: pulling_resistance_unit is {}, expected 1kohm", source, unit));
        }
    }
    let group = lib.group("cell", cell.name).ok_or_else(|| format!("{}: no cell {}", source, cell.name))?;
    let pin = group.group("pin", cell.output).ok_or_else(|| format!("{}: cell {} has no pin {}", source, cell.name, cell.output))?;
    let mut out = Vec::new();
    for timing in pin.groups("timing") {
        let when = timing.attr("when").map(String::from);
        let label = match &when {
            Some(w) => format!("{} when {}", timing.attr("related_pin").unwrap_or("?"), w),
            None    => format!("{} {}", timing.attr("related_pin").unwrap_or("?"), timing.attr("timing_type").unwrap_or("combinational")),
        };
        for (name, level) in [("steady_state_resistance_high", Level::High), ("steady_state_resistance_low", Level::Low)] {
            if let Some(text) = timing.attr(name) {
                let r: f64 = text.parse().ok().filter(|x: &f64| x.is_finite() && *x > 0.0)
                    .ok_or_else(|| format!("{}: {} {} is '{}', not a resistance", source, label, name, text))?;
                out.push(LibertyValue { timing: label.clone(), when: when.clone(), level, r_kohm: r });
            }
        }
    }
    for (name, level) in [("steady_state_resistance_high", Level::High), ("steady_state_resistance_low", Level::Low)] {
        if !out.iter().any(|v| v.level == level) {
            return Err(format!("{}: pin {} of {} carries no {}", source, cell.output, cell.name, name));
        }
    }
    Ok(out)
}

// Each Liberty value against the fresh R0 of the weakest state at its
// level among the states that its timing group's when allows.
pub fn liberty_figures(cell: &CellSpec, values: &[LibertyValue], fresh: &[Fresh]) -> Result<Vec<Figure>, String> {
    let mut out = Vec::new();
    for value in values {
        let mut allowed = Vec::new();
        for f in fresh.iter().filter(|f| f.level == value.level) {
            let allows = match &value.when {
                Some(when) => eval(when, &label_values(&f.state)?).map_err(|e| format!("{} {}: {}", cell.name, value.timing, e))?,
                None       => true,
            };
            if allows { allowed.push(f); }
        }
        let weakest = allowed.into_iter().max_by(|a, b| a.r_kohm[0].total_cmp(&b.r_kohm[0]))
            .ok_or_else(|| format!("{} has no {} state for {} in the fresh run", cell.name, value.level, value.timing))?;
        let ratio = resistance_ratio(value.r_kohm, weakest.r_kohm[0]);
        let head = head(cell.name, cell.output, &weakest.state, &value.level.to_string());
        out.push(Figure { ratio, text: format!("{} Liberty      {:<18} {:>10.4} {:>10.4} {:>10.2}",
            head, value.timing, value.r_kohm, weakest.r_kohm[0], ratio) });
    }
    Ok(out)
}

// ---------------------------------------------------------------- Decks

// Current source of the playback model between the output and the held rail.
fn model_source(name: &str, node: &str, level: Level, curve: &Curve) -> Result<String, String> {
    let (plus, minus, delta) = match level {
        Level::Low  => (node.to_string(), "0".to_string(), format!("v({})", node)),
        Level::High => ("vdd".to_string(), node.to_string(), format!("v(vdd,{})", node)),
        Level::Open => return Err("an open output has no playback model".into()),
    };
    let mut s = format!("{}  {}  {}  I = pwl({}", name, plus, minus, delta);
    for (k, (dv, ma)) in curve.points.iter().enumerate() {
        if k % 4 == 0 { s += "\n+ "; }
        s += &format!(", {}, {}", spice_num(*dv), spice_num(units::a_from_ma(*ma)));
    }
    s += ")\n";
    Ok(s)
}

// The fresh DC deck: held levels and currents at rail ± δ·VDD. Every copy
// starts its operating point at the nets that hold::nodesets gives, which
// for a sequential state hold its stored value.
fn fresh_deck(cell: &CellSpec, subckt: &Subckt, held: &[Held], models: &Models, vdd: f64) -> Result<String, String> {
    let mut copies = String::new();
    let mut levels = String::new();
    for (k, entry) in held.iter().enumerate() {
        let level = Level::of_state(&entry.state);
        let rail = match level.rail(vdd) { Some(r) => r, None => continue };
        let sign = if level == Level::Low { 1.0 } else { -1.0 };

        // Unforced copy
        let node = format!("u{k}");
        copies += &format!("\n* {} {}\n", entry.state.label(), level);
        copies += &format!("Xu{k}  {}  {}\n", hold::pins(&subckt.ports, cell, &entry.state, &node)?, cell.name);
        copies += &hold::nodesets(subckt, cell, &entry.state, &format!("Xu{k}"), Some(&node), vdd);
        levels += &format!("echo \"OVX level k={k} v=$&v(u{k})\"\n");

        // Forced copies
        for (j, share) in DELTAS.iter().enumerate() {
            let node = format!("r{k}_{j}");
            copies += &format!("X{node}  {}  {}\n", hold::pins(&subckt.ports, cell, &entry.state, &node)?, cell.name);
            copies += &hold::nodesets(subckt, cell, &entry.state, &format!("X{node}"), None, vdd);
            copies += &format!("V{node}  {node}  0  dc {}\n", spice_num(rail + sign * share * vdd));
            levels += &format!("echo \"OVX force k={k}_{j} i=$&i(v{node})\"\n");
        }
    }
    render(FRESH_DECK, "playback_fresh.sp", &[
        ("models", models.header(&[cell.name])?),
        ("vdd",    spice_num(vdd)),
        ("copies", copies),
        ("levels", levels),
    ])
}

// Waveform columns of one state: transistor copy and playback copy.
struct Columns {
    k:       usize,
    netlist: String,
    model:   String,
}

// The glitch deck of one glitch over every driven state. Each transistor
// copy starts at the nets that hold::nodesets gives, as in the fresh deck.
fn glitch_deck(cell: &CellSpec, subckt: &Subckt, held: &[Held], glitch: &Glitch, models: &Models, vdd: f64, share: f64)
               -> Result<(String, Vec<Columns>), String> {
    let aggressors = crate::predict::canon::aggressors(START_PS, glitch.ramp_ps, vdd);

    let cg = spice_num(units::f_from_ff(glitch.cg_ff));
    let mut copies = String::new();
    let mut columns = Vec::new();
    for (k, entry) in held.iter().enumerate() {
        let level = Level::of_state(&entry.state);
        if level == Level::Open { continue; }
        let curve = entry.curve.as_ref().ok_or_else(|| format!("{} state {} has no curve", cell.name, entry.row.state))?;
        let agg = if level == Level::Low { "aup" } else { "adn" };

        // Coupling of this state
        let r0 = entry.row.r_kohm.ok_or_else(|| format!("{} state {} has no resistance", cell.name, entry.row.state))?[0];
        let cc = spice_num(units::f_from_ff(glitch.cc_ff(r0)));

        // Copies
        let (t, m) = (format!("t{k}"), format!("m{k}"));
        copies += &format!("\n* {} {}\n", entry.state.label(), level);
        copies += &format!("X{t}  {}  {}\n", hold::pins(&subckt.ports, cell, &entry.state, &t)?, cell.name);
        copies += &hold::nodesets(subckt, cell, &entry.state, &format!("X{t}"), Some(&t), vdd);
        copies += &format!("Cg{t}  {t}  0  {cg}\nCc{t}  {t}  {agg}  {cc}\n");
        copies += &model_source(&format!("B{m}"), &m, entry.row.level, curve)?;
        copies += &format!("Co{m}  {m}  0  {}\n", spice_num(units::f_from_ff(entry.row.cout_ff)));
        copies += &format!("Cg{m}  {m}  0  {cg}\nCc{m}  {m}  {agg}  {cc}\n");
        columns.push(Columns { k, netlist: format!("v({t})"), model: format!("v({m})") });
    }

    // Transient
    if columns.is_empty() {
        return Err(format!("{}: no driven state to play back", cell.name));
    }
    let stop_ps = START_PS + glitch.ramp_ps * (1.0 + SETTLE_RAMPS);
    let tmax = units::s_from_ps(crate::predict::canon::max_step_ps(stop_ps, share));
    let stop = units::s_from_ps(stop_ps);
    let nodes: Vec<String> = columns.iter().flat_map(|c| [c.netlist.clone(), c.model.clone()]).collect();
    let deck = render(PLAYBACK_DECK, "playback.sp", &[
        ("models",     models.header(&[cell.name])?),
        ("vdd",        spice_num(vdd)),
        ("aggressors", aggressors),
        ("copies",     copies),
        ("tstep",      spice_num(tmax)),
        ("stop",       spice_num(stop)),
        ("tmax",       spice_num(tmax)),
        ("waves",      waves_data(glitch)),
        ("nodes",      nodes.join(" ")),
    ])?;
    Ok((deck, columns))
}

fn waves_data(glitch: &Glitch) -> String { format!("playback-{}.data", glitch.name) }

fn other_level(level: Level) -> Level {
    match level { Level::Low => Level::High, Level::High => Level::Low, Level::Open => Level::Open }
}

// A sequential copy found at the other driven level settled in the other
// stored value, and the message says so.
fn wrong_level(state: &State, found: Option<Level>) -> String {
    match &state.stored {
        Some((variable, value)) if found == Some(other_level(Level::of_state(state))) =>
            format!(": the copy settled in the other stored value, {}={}", variable, !*value as u8),
        _ => String::new(),
    }
}

// Held levels and resistances of the fresh run.
fn fresh_results(records: &Records, cell: &CellSpec, held: &[Held], vdd: f64) -> Result<Vec<Fresh>, String> {
    let mut out = Vec::new();
    for (k, entry) in held.iter().enumerate() {
        let level = Level::of_state(&entry.state);
        if level == Level::Open { continue; }
        let label = entry.state.label();

        // Held level
        let v = hold::indexed(records, "level", &k.to_string(), &["v"])?[0];
        if hold::level_of(v, vdd) != Some(level) {
            return Err(format!("{} {} state {}: sign-off's netlist holds the output at {:.4} V, the function gives {}{}",
                cell.name, cell.output, label, v, level, wrong_level(&entry.state, hold::level_of(v, vdd))));
        }

        // Forced currents
        let sign = if level == Level::Low { -1.0 } else { 1.0 };
        let mut r_kohm = [0.0; 4];
        for (j, share) in DELTAS.iter().enumerate() {
            let i = hold::indexed(records, "force", &format!("{k}_{j}"), &["i"])?[0];
            let pull = units::ma_from_a(sign * i);
            if !(pull > 0.0) {
                let pulls_to = if pull < 0.0 { Some(other_level(level)) } else { None };
                return Err(format!("{} {} state {}: current {} mA at d={} does not pull toward the {} rail{}",
                    cell.name, cell.output, label, units::ma_from_a(i), share, level, wrong_level(&entry.state, pulls_to)));
            }
            r_kohm[j] = share * vdd / pull;
        }
        out.push(Fresh { state: label, level, held_v: v, r_kohm });
    }
    Ok(out)
}

// Playback figures of one glitch run. A transistor copy must start at the
// level of its state before its peak is taken.
fn glitch_figures(cell: &CellSpec, held: &[Held], columns: &[Columns], glitch: &Glitch, data: &Path, vdd: f64)
                  -> Result<Vec<(usize, Figure)>, String> {
    let waves = Table::read(data)?;
    let mut figures = Vec::new();
    for pair in columns {
        let entry = &held[pair.k];
        let level = Level::of_state(&entry.state);

        // Starting level
        let netlist = waves.column(&pair.netlist)?;
        let start = *netlist.first().ok_or_else(|| format!("{}: {} holds no point", data.display(), pair.netlist))?;
        if hold::level_of(start, vdd) != Some(level) {
            return Err(format!("{}: {} {} state {}: the transistor copy starts at {:.4} V, the function gives {}{}",
                data.display(), cell.name, cell.output, entry.row.state, start, level, wrong_level(&entry.state, hold::level_of(start, vdd))));
        }

        // Peaks
        let settled = |name: &str, wave: &[f64]| -> Result<f64, String> {
            settled_peak(wave).map_err(|e| format!("{}: {}: {}", data.display(), name, e))
        };
        let peak_netlist = settled(&pair.netlist, &netlist)?;
        let peak_model   = settled(&pair.model, &waves.column(&pair.model)?)?;
        let ratio = playback_ratio(peak_model, peak_netlist);
        figures.push((pair.k, Figure { ratio, text: format!("{} {:<6} {:>10.2} {:>10.2} {:>8.2}",
            head(cell.name, cell.output, &entry.row.state, &level.to_string()), glitch.name,
            peak_netlist * 1e3, peak_model * 1e3, ratio) }));
    }
    Ok(figures)
}

// ---------------------------------------------------------------- Command

// Sessions of one bench: the fresh DC run, then one transient a glitch.
enum Session { Fresh, Glitch(usize) }

enum Outcome { Fresh(Vec<Fresh>), Glitch(usize, Vec<(usize, Figure)>) }

pub fn run(ctx: &Context, cell: &CellSpec, library: Option<&Path>) -> Result<(), String> {
    let signoff = Signoff::from_env(&|name| std::env::var(name).ok())?;
    let report = evaluate(&ctx.build, &signoff, cell, library)?;
    crate::console::out(&report.text()?)?;
    Ok(())
}

// Both figures of one cell with their printed lines.
pub struct Report {
    pub title:        String,
    pub cell:         String,
    pub playback:     Vec<Figure>,
    pub resistance:   Vec<Figure>,
    pub library:      PathBuf,
    pub liberty:      bool,
    pub open:         Vec<String>,
    pub state_column: usize,
}

impl Report {
    pub fn playback_ratio(&self) -> Result<f64, String> {
        worst(&self.playback.iter().map(|f| f.ratio).collect::<Vec<_>>())
    }

    pub fn resistance_ratio(&self) -> Result<f64, String> {
        worst(&self.resistance.iter().map(|f| f.ratio).collect::<Vec<_>>())
    }

    // Per-row lines, then the two sign-off figures as name = number.
    pub fn text(&self) -> Result<String, String> {
        let mut s = format!("{}\n\n", self.title);
        s += "Glitch peaks in mV on sign-off's netlist and on the playback model, and their ratio to the allowance.\n\n";
        s += &format!("{:<16} {:<6} {:<w$} {:<5} {:<6} {:>10} {:>10} {:>8}\n",
                      "cell", "output", "state", "level", "glitch", "netlist", "model", "ratio", w = self.state_column);
        for f in &self.playback { s += &format!("{}\n", f.text); }
        s += &format!("playback_ratio = {:.4}\n\n", self.playback_ratio()?);
        s += &format!("Holding resistance in kOhm against a fresh run on sign-off's netlist, and its ratio to the {} % limit.\n",
                      RESISTANCE_LIMIT * 100.0);
        s += &if self.liberty {
            format!("Liberty {} compared as well.\n\n", self.library.display())
        } else {
            format!("Liberty {} does not hold {}: holding.csv compared alone.\n\n", self.library.display(), self.cell)
        };
        s += &format!("{:<16} {:<6} {:<w$} {:<5} {:<12} {:<18} {:>10} {:>10} {:>10}\n",
                      "cell", "output", "state", "level", "source", "point", "written", "fresh", "ratio", w = self.state_column);
        for f in &self.resistance { s += &format!("{}\n", f.text); }
        for line in &self.open { s += &format!("{}\n", line); }
        s += &format!("resistance_ratio = {:.4}\n", self.resistance_ratio()?);
        Ok(s)
    }
}

// Runs the bench's sessions and computes every figure.
pub fn evaluate(build: &Path, signoff: &Signoff, cell: &CellSpec, library: Option<&Path>) -> Result<Report, String> {
    evaluate_with(build, signoff, cell, library, &GLITCHES)
}

// The same with a given set of glitches.
pub fn evaluate_with(build: &Path, signoff: &Signoff, cell: &CellSpec, library: Option<&Path>, glitches: &[Glitch])
                     -> Result<Report, String> {
    let preset = signoff.preset;
    let vdd = signoff.vdd;

    // Sign-off's netlist
    let text = std::fs::read_to_string(&signoff.netlist)
        .map_err(|e| format!("{}: {}", signoff.netlist.display(), e))?;
    let subckt = crate::kit::find_subckt(&text, cell.name, &signoff.netlist)?
        .ok_or_else(|| format!("cell '{}' is not in {}", cell.name, signoff.netlist.display()))?;
    let states = cell.states(&subckt.ports)?;

    // Holding results
    let holding = hold::holding_path(build, preset.name);
    let rows = hold::read_holding(&holding)?;
    if let Some(r) = rows.iter().find(|r| r.preset != preset.name) {
        return Err(format!("{}: row of preset {} in the file of {}", holding.display(), r.preset, preset.name));
    }
    let curves = hold::read_curves(&hold::curves_path(build, preset.name))?;

    let held = match_rows(cell, &states, &rows, &curves, &holding)?;

    // Written Liberty, as the tools read it
    let library = match library {
        Some(p) => p.to_path_buf(),
        None => crate::nldm::merge::lib_dir(build, preset.name).join(format!("{}.lib", crate::nldm::library_name(preset.name))),
    };
    let text = std::fs::read_to_string(&library)
        .map_err(|e| format!("{}: cannot read the written Liberty: {} (run ovnix lib first)", library.display(), e))?;
    let written = parse_liberty(&text, &library.display().to_string())?;
    let liberty = if written.group("cell", cell.name).is_some() {
        Some(liberty_resistances(&text, &library.display().to_string(), cell)?)
    } else {
        None
    };

    // Sessions in parallel, one run folder a worker
    let models = Models::Signoff { header: signoff.header.clone(), netlist: signoff.netlist.clone() };
    let runner = Runner::new(&signoff.dir.join("runs"), models.clone());
    let job = format!("verify-hold-{}-{}", cell.name, cell.output);
    let sessions: Vec<Session> = std::iter::once(Session::Fresh).chain((0..glitches.len()).map(Session::Glitch)).collect();
    let progress = Progress::new(&format!("verify hold {} {}", cell.name, cell.output), sessions.len());
    let outcomes: Vec<Outcome> = sessions.par_iter().map(|session| -> Result<Outcome, String> {
        match session {
            Session::Fresh => {
                let deck = fresh_deck(cell, &subckt, &held, &models, vdd)?;
                let records = runner.run(&job, "fresh", &deck, &|_| progress.add(1))?;
                let param = records.all("param").next()
                    .ok_or_else(|| format!("{}: no header supply", records.deck.display()))?;
                let v_param = records.values(param, &["vdd"])?[0];
                if (v_param - vdd).abs() > 1e-6 {
                    return Err(format!("{}: .param vdd is {} V, SIGNOFF_VDD {} V", signoff.header.display(), v_param, vdd));
                }
                Ok(Outcome::Fresh(fresh_results(&records, cell, &held, vdd)?))
            }
            Session::Glitch(g) => {
                let glitch = &glitches[*g];
                let (deck, columns) = glitch_deck(cell, &subckt, &held, glitch, &models, vdd, STEP_SHARE)?;
                runner.run(&job, glitch.name, &deck, &|_| progress.add(1))?;
                let data = runner.folder(&job).join(waves_data(glitch));
                Ok(Outcome::Glitch(*g, glitch_figures(cell, &held, &columns, glitch, &data, vdd)?))
            }
        }
    }).collect::<Result<_, String>>()?;

    // Figures
    let mut fresh = Vec::new();
    let mut ordered = Vec::new();
    for o in outcomes {
        match o {
            Outcome::Fresh(f) => fresh = f,
            Outcome::Glitch(g, f) => ordered.extend(f.into_iter().map(|(k, figure)| (k, g, figure))),
        }
    }
    ordered.sort_by_key(|(k, g, _)| (*k, *g));
    let playback: Vec<Figure> = ordered.into_iter().map(|(_, _, f)| f).collect();
    let mut resistance = resistance_figures(&held, &fresh, vdd)?;
    if let Some(values) = &liberty {
        resistance.extend(liberty_figures(cell, values, &fresh)?);
    }

    // Report
    let open = held.iter().filter(|h| h.row.level == Level::Open).map(|h| {
        format!("{} holding.csv  open, no resistance", head(cell.name, cell.output, &h.row.state, "open"))
    }).collect();
    Ok(Report { title: format!("verify hold {} {} at {}", cell.name, cell.output, preset), cell: cell.name.to_string(), playback, resistance,
                library, liberty: liberty.is_some(), open,
                state_column: held.first().map_or(STATE_COLUMN, |h| state_width(&h.row.state)) })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;
    use crate::cells::State;
    use crate::hold::HoldRow;

    fn nand3() -> (CellSpec, Vec<State>) {
        let cell = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let ports: Vec<String> = ["Y", "A", "B", "C", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
        let states = cell.states(&ports).unwrap();
        (cell, states)
    }

    fn row(state: &State, level: Level, r0: f64) -> HoldRow {
        HoldRow { preset: "hot-slow".into(), cell: "sg13g2_nand3_1".into(), output: "Y".into(), state: state.label(),
                  level, r_kohm: Some([r0, r0 * 1.1, r0 * 1.3, r0 * 1.7]), cout_ff: 4.6 }
    }

    fn curve(r: &HoldRow) -> Curve {
        Curve { preset: r.preset.clone(), cell: r.cell.clone(), output: r.output.clone(), state: r.state.clone(),
                level: r.level, points: vec![(0.0, 0.0), (0.1, 0.02), (1.0, 0.05)] }
    }

    // Rows of hot-slow: low 4.59 kΩ, high 2.55 kΩ, with fresh runs that agree.
    fn case() -> (CellSpec, Vec<State>, Vec<HoldRow>, Vec<Fresh>) {
        let (cell, states) = nand3();
        let mut rows = Vec::new();
        let mut fresh = Vec::new();
        for s in &states {
            let level = Level::of_state(s);
            let r0 = if level == Level::Low { 4.59 } else { 2.55 };
            let r = row(s, level, r0);
            fresh.push(Fresh { state: s.label(), level, held_v: level.rail(1.08).unwrap(), r_kohm: r.r_kohm.unwrap() });
            rows.push(r);
        }
        (cell, states, rows, fresh)
    }

    // ------------------------------------------------------------ Figures

    #[test]
    fn ratio_just_past_and_under_one() {
        // 5 mV floor below 100 mV, 5 % above it
        assert!((allowance(0.02) - 0.005).abs() < 1e-15);
        assert!((allowance(-0.4) - 0.02).abs() < 1e-15);
        let past  = playback_ratio(0.0251, 0.02);
        let under = playback_ratio(0.0249, 0.02);
        assert!(past > 1.0 && past < 1.03, "{past}");
        assert!(under < 1.0 && under > 0.97, "{under}");
        // A held-high peak of the wrong sign is far off
        assert!(playback_ratio(0.24, -0.24) > 20.0);
        assert!(resistance_ratio(4.64, 4.59) > 1.0);
        assert!(resistance_ratio(4.63, 4.59) < 1.0);
    }

    #[test]
    fn worst_in_both_orders() {
        assert_eq!(worst(&[0.4, 1.02, 0.7]).unwrap(), 1.02);
        assert_eq!(worst(&[0.7, 1.02, 0.4]).unwrap(), 1.02);
        assert_eq!(worst(&[0.98, 0.3]).unwrap(), 0.98);
        assert_eq!(worst(&[0.3, 0.98]).unwrap(), 0.98);
        assert!(worst(&[]).is_err());
        assert!(worst(&[0.5, f64::NAN]).is_err());
    }

    #[test]
    fn worst_resistance_figure_in_both_orders() {
        let (cell, states, rows, fresh) = case();
        let curves: Vec<Curve> = rows.iter().map(curve).collect();
        let mut a = rows.clone();
        a[1].r_kohm.as_mut().unwrap()[2] *= 1.02;
        a[7].r_kohm.as_mut().unwrap()[0] *= 1.005;
        let mut b = a.clone();
        b.reverse();
        for rows in [a, b] {
            let held = match_rows(&cell, &states, &rows, &curves, Path::new("h.csv")).unwrap();
            let figures = resistance_figures(&held, &fresh, 1.08).unwrap();
            assert_eq!(figures.len(), 32);
            let w = worst(&figures.iter().map(|f| f.ratio).collect::<Vec<_>>()).unwrap();
            assert!((w - 2.0).abs() < 1e-9, "{w}");
        }
    }

    // ------------------------------------------------------------ Faults

    // Case 5 of the second review: high and low resistances swapped on
    // sg13g2_nand3_1 while the curves stay right.
    #[test]
    fn swapped_resistances_fail() {
        let (cell, states, mut rows, fresh) = case();
        let curves: Vec<Curve> = rows.iter().map(curve).collect();
        for r in rows.iter_mut() {
            let r0 = if r.level == Level::Low { 2.55 } else { 4.59 };
            r.r_kohm = Some([r0, r0 * 1.1, r0 * 1.3, r0 * 1.7]);
        }
        let held = match_rows(&cell, &states, &rows, &curves, Path::new("h.csv")).unwrap();
        let figures = resistance_figures(&held, &fresh, 1.08).unwrap();
        assert!(worst(&figures.iter().map(|f| f.ratio).collect::<Vec<_>>()).unwrap() > 40.0);
    }

    #[test]
    fn row_at_the_other_level_is_a_failing_figure() {
        let (cell, states, mut rows, fresh) = case();
        rows[7].level = Level::High;
        let curves: Vec<Curve> = rows.iter().map(curve).collect();
        let held = match_rows(&cell, &states, &rows, &curves, Path::new("h.csv")).unwrap();
        let figures = resistance_figures(&held, &fresh, 1.08).unwrap();
        let level = figures.iter().find(|f| f.text.contains("A=1 B=1 C=1")).unwrap();
        assert!(level.ratio > 9.0 && level.text.contains("level"), "{:?}", level);
    }

    #[test]
    fn garbled_holding_inputs_fail() {
        let (cell, states, rows, _) = case();
        let curves: Vec<Curve> = rows.iter().map(curve).collect();
        let h = Path::new("h.csv");

        // Missing row, doubled row, unknown state, no rows, missing curve
        assert!(match_rows(&cell, &states, &rows[1..], &curves, h).unwrap_err().contains("no row"));
        let mut doubled = rows.clone();
        doubled.push(rows[3].clone());
        assert!(match_rows(&cell, &states, &doubled, &curves, h).is_err());
        let mut unknown = rows.clone();
        unknown[0].state = "A=1 B=1".into();
        assert!(match_rows(&cell, &states, &unknown, &curves, h).is_err());
        assert!(match_rows(&cell, &states, &[], &curves, h).is_err());
        assert!(match_rows(&cell, &states, &rows, &curves[1..], h).unwrap_err().contains("no curve"));

        // An open row on a driven state
        let mut open = rows.clone();
        open[0].level = Level::Open;
        open[0].r_kohm = None;
        assert!(match_rows(&cell, &states, &open, &curves, h).is_err());

        // A missing holding.csv
        let e = hold::read_holding(Path::new("/nonexistent/build/hold/hot-slow/holding.csv")).unwrap_err();
        assert!(e.contains("holding.csv"), "{e}");
    }

    #[test]
    fn missing_signoff_variable_fails() {
        let dir = std::env::temp_dir().join(format!("ovnix-signoff-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let header = dir.join("header.sp");
        let netlist = dir.join("netlist.sp");
        std::fs::write(&header, ".temp 125\n").unwrap();
        std::fs::write(&netlist, ".subckt x\n.ends\n").unwrap();
        let full: BTreeMap<&str, String> = [
            ("SIGNOFF_HEADER",  header.display().to_string()),
            ("SIGNOFF_NETLIST", netlist.display().to_string()),
            ("SIGNOFF_DIR",     dir.display().to_string()),
            ("SIGNOFF_CORNER",  "hot-slow".to_string()),
            ("SIGNOFF_VDD",     "1.08".to_string()),
            ("SIGNOFF_TEMP",    "125".to_string()),
        ].into_iter().collect();
        let s = Signoff::from_env(&|k| full.get(k).cloned()).unwrap();
        assert_eq!((s.preset.name, s.vdd), ("hot-slow", 1.08));

        for name in SIGNOFF_VARS {
            let mut less = full.clone();
            less.remove(name);
            let e = Signoff::from_env(&|k| less.get(k).cloned()).unwrap_err();
            assert!(e.contains(name), "{e}");
        }
        for (name, bad) in [("SIGNOFF_NETLIST", "/nonexistent.sp"), ("SIGNOFF_CORNER", "slow"),
                            ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VDD", "x"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_DIR", "/nonexistent")] {
            let mut wrong = full.clone();
            wrong.insert(name, bad.to_string());
            assert!(Signoff::from_env(&|k| wrong.get(k).cloned()).is_err(), "{name}={bad}");
        }
    }

    // ------------------------------------------------------------ Liberty

    const FRAGMENT: &str = "library (f) {\n  pulling_resistance_unit : \"1kohm\";\n  cell (sg13g2_nand3_1) {\n    pin (Y) {\n      direction : output;\n      timing () {\n        related_pin : \"A\";\n        steady_state_resistance_high : 2.55;\n        steady_state_resistance_low : 4.59;\n      }\n    }\n  }\n}\n";

    #[test]
    fn liberty_values_against_weakest_fresh_state() {
        let (cell, _, _, fresh) = case();
        let values = liberty_resistances(FRAGMENT, "f.lib", &cell).unwrap();
        assert_eq!(values.len(), 2);
        let figures = liberty_figures(&cell, &values, &fresh).unwrap();
        assert!(figures.iter().all(|f| f.ratio < 1e-9));

        // Swapped in the Liberty
        let swapped = FRAGMENT.replace("high : 2.55", "high : 4.59").replace("low : 4.59", "low : 2.55");
        let figures = liberty_figures(&cell, &liberty_resistances(&swapped, "f.lib", &cell).unwrap(), &fresh).unwrap();
        assert!(figures.iter().all(|f| f.ratio > 40.0));

        // Missing attribute, wrong unit, garbled value
        assert!(liberty_resistances(&FRAGMENT.replace("        steady_state_resistance_low : 4.59;\n", ""), "f.lib", &cell).is_err());
        assert!(liberty_resistances(&FRAGMENT.replace("1kohm", "1ohm"), "f.lib", &cell).is_err());
        assert!(liberty_resistances(&FRAGMENT.replace("4.59", "x"), "f.lib", &cell).is_err());

        // A when holds the group to its own states: under C=0 the weakest
        // high state is 1.8 kΩ, not the 2.55 kΩ of the others.
        let mut fresh = fresh;
        for f in fresh.iter_mut().filter(|f| f.state.ends_with("C=0") && f.level == Level::High) { f.r_kohm[0] = 1.8; }
        let when = FRAGMENT.replace("related_pin : \"A\";", "related_pin : \"A\";\n        when : \"!C\";")
            .replace("high : 2.55", "high : 1.8");
        let values = liberty_resistances(&when, "f.lib", &cell).unwrap();
        assert_eq!(values[0].when.as_deref(), Some("!C"));
        let figures = liberty_figures(&cell, &values[..1], &fresh).unwrap();
        assert!(figures[0].ratio < 1e-9 && figures[0].text.contains("A when !C"), "{}", figures[0].text);
        let figures = liberty_figures(&cell, &liberty_resistances(FRAGMENT, "f.lib", &cell).unwrap()[..1], &fresh).unwrap();
        assert!(figures[0].ratio < 1e-9, "{}", figures[0].text);
        // The one held-low state, A=1 B=1 C=1, is not allowed under C=0.
        assert!(liberty_figures(&cell, &values[1..], &fresh).unwrap_err().contains("no low state"));
    }

    // ------------------------------------------------------------ Playback model

    #[test]
    fn model_source_pulls_toward_its_rail() {
        let (_, states, rows, _) = case();
        let c = curve(&rows[7]);
        let low = model_source("Bm", "m", Level::Low, &c).unwrap();
        assert!(low.starts_with("Bm  m  0  I = pwl(v(m)"), "{low}");
        assert!(low.contains("1.000000000e0, 5.000000000e-5"), "{low}");
        let high = model_source("Bm", "m", Level::High, &c).unwrap();
        assert!(high.starts_with("Bm  vdd  m  I = pwl(v(vdd,m)"), "{high}");
        assert!(model_source("Bm", "m", Level::Open, &c).is_err());
        assert_eq!(states.len(), 8);
    }

    // The playback source in ngspice against the curve's own interpolation,
    // off the points and in the last interval, on a curve whose every
    // interval has its own slope.
    #[test]
    fn playback_source_interpolates_as_the_curve() {
        let kit = crate::kit::Kit::open(crate::kit::KIT).expect("kit");
        let preset = Preset::by_name("hot-slow").unwrap();
        let points = vec![(0.0, 0.0), (0.1, 0.021), (0.25, 0.043), (0.45, 0.052), (0.7, 0.0561)];
        let c = hold::Curve { preset: preset.name.into(), cell: "c".into(), output: "Y".into(), state: "A=1".into(),
                              level: Level::Low, points: points.clone() };
        let probes = [0.05, 0.17, 0.31, 0.6, 0.69];
        let mut deck = format!("* playback source\n{}Vm m 0 0\n{}", String::new(), model_source("Bm", "m", Level::Low, &c).unwrap());
        deck += ".control\nset num_threads=1\n";
        for (k, v) in probes.iter().enumerate() {
            deck += &format!("alter vm dc = {}\nop\necho \"OVX probe k={} i=$&i(vm)\"\ndestroy all\n", v, k);
        }
        deck += "echo \"OVX done\"\n.endc\n.end\n";
        let root = std::env::temp_dir().join(format!("ovnix-playback-source-{}", std::process::id()));
        let runner = Runner::new(&root, Models::Kit { kit, preset });
        let records = runner.run("test", "source", &deck, &|_| {}).unwrap();
        for (k, v) in probes.iter().enumerate() {
            let got = -units::ma_from_a(hold::indexed(&records, "probe", &k.to_string(), &["i"]).unwrap()[0]);
            let want = hold::interpolate(&points, *v).unwrap();
            // ngspice echoes six significant digits
            assert!((got - want).abs() <= 1e-5 * want, "at {v} V: ngspice {got} mA, curve {want} mA");
        }
        let _ = std::fs::remove_dir_all(&root);
    }

    // ------------------------------------------------------------ Bench

    // Holding results and emulated sign-off files for one cell at hot-slow.
    struct Bench { dir: PathBuf, build: PathBuf, signoff: Signoff, rows: Vec<HoldRow>, curves: Vec<hold::Curve> }

    fn bench(cell: &CellSpec, tag: &str) -> Bench {
        bench_of(&[*cell], tag)
    }

    // The same with the holding results of several outputs of one cell.
    fn bench_of(outputs: &[CellSpec], tag: &str) -> Bench {
        let cell = &outputs[0];
        let kit = crate::kit::Kit::open(crate::kit::KIT).expect("kit");
        let preset = Preset::by_name("hot-slow").unwrap();
        let dir = std::env::temp_dir().join(format!("ovnix-verify-{}-{}", tag, std::process::id()));
        let build = dir.join("build");
        std::fs::create_dir_all(&dir).unwrap();

        // Holding results
        let runner = Runner::new(&build.join("runs"), Models::Kit { kit: kit.clone(), preset });
        let (rows, curves) = hold::measure(&runner, &preset, outputs, "hold", &|_| {}).unwrap();
        hold::write_holding(&hold::holding_path(&build, preset.name), &rows).unwrap();
        hold::write_curves(&hold::curves_path(&build, preset.name), &curves).unwrap();

        // Sign-off files
        let header = dir.join("header.sp");
        let netlist = dir.join("netlist.sp");
        std::fs::write(&header, format!(".lib '{}' {}\n.temp {}\n.param vdd={}\n",
            kit.models_dir().join("cornerMOSlv.lib").display(), preset.mos_section, preset.temp, preset.vdd)).unwrap();
        std::fs::write(&netlist, kit.cell(cell.name).unwrap().text).unwrap();
        let vars: BTreeMap<&str, String> = [
            ("SIGNOFF_HEADER",  header.display().to_string()),
            ("SIGNOFF_NETLIST", netlist.display().to_string()),
            ("SIGNOFF_DIR",     dir.display().to_string()),
            ("SIGNOFF_CORNER",  preset.name.to_string()),
            ("SIGNOFF_VDD",     preset.vdd.to_string()),
            ("SIGNOFF_TEMP",    preset.temp.to_string()),
        ].into_iter().collect();
        let signoff = Signoff::from_env(&|k| vars.get(k).cloned()).unwrap();
        Bench { dir, build, signoff, rows, curves }
    }

    // A written library without the cell.
    fn empty_library(dir: &Path) -> PathBuf {
        let p = dir.join("empty.lib");
        std::fs::write(&p, "library (e) {\n  cell (other) {\n    area : 1;\n  }\n}\n").unwrap();
        p
    }

    // The whole bench on sg13g2_buf_8 at hot-slow with sign-off emulated from
    // the kit, then with its high and low resistances swapped in holding.csv
    // while its curves stay right (case 5 of the second review).
    #[test]
    fn buf8_bench_and_swapped_resistances() {
        let buf8 = CellSpec::by_name("sg13g2_buf_8").unwrap();
        let Bench { dir, build, signoff, mut rows, .. } = bench(&buf8, "buf8");

        // Written Liberty from the weakest states
        let high = hold::weakest(&rows, buf8.name, "X", Level::High).unwrap().r_kohm.unwrap()[0];
        let low  = hold::weakest(&rows, buf8.name, "X", Level::Low).unwrap().r_kohm.unwrap()[0];
        let library = dir.join("written.lib");
        std::fs::write(&library, format!(
            "library (f) {{\n  cell (sg13g2_buf_8) {{\n    pin (X) {{\n      timing () {{\n        related_pin : \"A\";\n        steady_state_resistance_high : {:.6};\n        steady_state_resistance_low : {:.6};\n      }}\n    }}\n  }}\n}}\n",
            high, low)).unwrap();

        // Right files pass
        let report = evaluate(&build, &signoff, &buf8, Some(&library)).unwrap();
        assert!(report.liberty);
        assert_eq!((report.playback.len(), report.resistance.len()), (2 * GLITCHES.len(), 10));
        assert!(report.playback_ratio().unwrap() < 1.0, "{}", report.text().unwrap());
        assert!(report.resistance_ratio().unwrap() < 1.0, "{}", report.text().unwrap());
        let text = report.text().unwrap();
        assert_eq!(text.lines().filter(|l| l.contains(" = ")).count(), 2);

        // Swapped resistances: the playback still passes, the resistance fails
        let (a, b) = (rows[0].r_kohm, rows[1].r_kohm);
        rows[0].r_kohm = b;
        rows[1].r_kohm = a;
        hold::write_holding(&hold::holding_path(&build, "hot-slow"), &rows).unwrap();
        let report = evaluate(&build, &signoff, &buf8, Some(&library)).unwrap();
        assert!(report.playback_ratio().unwrap() < 1.0);
        assert!(report.resistance_ratio().unwrap() > 1.0);

        // A missing written Liberty stops the bench, a library without the cell is said
        assert!(evaluate(&build, &signoff, &buf8, Some(&dir.join("none.lib"))).is_err());
        let report = evaluate(&build, &signoff, &buf8, Some(&empty_library(&dir))).unwrap();
        assert!(!report.liberty);
        assert!(report.text().unwrap().contains("does not hold sg13g2_buf_8"));
    }

    // Design review of this change, finding 2: the nand3 held-low curve cut
    // to 0.6 of its current above 0.15 V passed the two fixed glitches.
    #[test]
    fn cut_curve_fails_playback() {
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let Bench { dir, build, signoff, mut curves, .. } = bench(&nand3, "nand3");
        let library = empty_library(&dir);
        let report = evaluate(&build, &signoff, &nand3, Some(&library)).unwrap();
        assert!(report.playback_ratio().unwrap() < 1.0, "{}", report.text().unwrap());

        // Cut the held-low curve
        let low = curves.iter_mut().find(|c| c.level == Level::Low).unwrap();
        for p in low.points.iter_mut() {
            if p.0 > 0.15 { p.1 *= 0.6; }
        }
        hold::write_curves(&hold::curves_path(&build, "hot-slow"), &curves).unwrap();
        let report = evaluate(&build, &signoff, &nand3, Some(&library)).unwrap();
        assert!(report.playback_ratio().unwrap() > 1.0, "{}", report.text().unwrap());
        assert!(report.resistance_ratio().unwrap() < 1.0);
    }

    // Step rule of playback.sp as verify hold runs it: both copies of every
    // sg13g2_nand3_1 state at hot-slow, at the rule's cap and at half of it,
    // for the bench's glitches, an 8 ps slew and a 1000 ps slew. The held-low
    // three-NMOS stack is the slow driver, and the 1000 ps slew the long run.
    #[test]
    fn step_rule_holds_when_halved() {
        use crate::predict::canon::halving_ratio;
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let Bench { dir, build, signoff, rows, curves } = bench(&nand3, "halving");
        let text = std::fs::read_to_string(&signoff.netlist).unwrap();
        let subckt = crate::kit::find_subckt(&text, nand3.name, &signoff.netlist).unwrap().unwrap();
        let states = nand3.states(&subckt.ports).unwrap();
        let held = match_rows(&nand3, &states, &rows, &curves, &hold::holding_path(&build, "hot-slow")).unwrap();
        let models = Models::Signoff { header: signoff.header.clone(), netlist: signoff.netlist.clone() };
        let runner = Runner::new(&dir.join("runs"), models.clone());

        let mut glitches = GLITCHES.to_vec();
        glitches.push(Glitch { name: "fast", cc: Coupling::Fixed(50.0), cg_ff: 2.0, ramp_ps: 8.0 / 0.6 });
        glitches.push(Glitch { name: "long", cc: Coupling::Fixed(50.0), cg_ff: 2.0, ramp_ps: 1000.0 / 0.6 });
        let mut worst = 0.0f64;
        for glitch in &glitches {
            let mut peaks = Vec::new();
            for (job, share) in [("rule", STEP_SHARE), ("half", STEP_SHARE / 2.0)] {
                let (deck, columns) = glitch_deck(&nand3, &subckt, &held, glitch, &models, signoff.vdd, share).unwrap();
                runner.run(job, glitch.name, &deck, &|_| {}).unwrap();
                let waves = Table::read(&runner.folder(job).join(waves_data(glitch))).unwrap();
                let mut found = Vec::new();
                for c in &columns {
                    for name in [&c.netlist, &c.model] {
                        found.push((held[c.k].row.state.clone(), name.clone(), settled_peak(&waves.column(name).unwrap()).unwrap()));
                    }
                }
                peaks.push(found);
            }
            for ((state, name, a), (_, _, b)) in peaks[0].iter().zip(&peaks[1]) {
                let ratio = halving_ratio(*a, *b);
                println!("playback.sp {} {} {}: {:.4} mV at the rule, {:.4} mV at half, {:.4} of the limit",
                         glitch.name, state, name, a * 1e3, b * 1e3, ratio);
                worst = worst.max(ratio);
            }
        }
        println!("playback.sp in verify hold: worst move {:.4} of 0.5 % or 0.5 mV", worst);
        assert!(worst < 1.0, "{worst}");
        let _ = std::fs::remove_dir_all(&dir);
    }

    // ------------------------------------------------------------ Sequential, tie and two-output cells

    // The flip-flop of the routed design in both stored values, with the
    // kit netlist standing in for sign-off's. It is outside the written
    // Liberty, so holding.csv is compared alone.
    #[test]
    fn flip_flop_in_both_stored_values() {
        let dff = CellSpec::by_name("sg13g2_dfrbpq_1").unwrap();
        let Bench { dir, build, signoff, .. } = bench(&dff, "dfrbpq");
        let report = evaluate(&build, &signoff, &dff, Some(&empty_library(&dir))).unwrap();
        let text = report.text().unwrap();
        assert_eq!((report.playback.len(), report.resistance.len()), (2 * GLITCHES.len(), 8), "{text}");
        assert!(report.playback_ratio().unwrap() < 1.0, "{text}");
        assert!(report.resistance_ratio().unwrap() < 1.0, "{text}");
        assert!(!report.liberty && text.contains("does not hold sg13g2_dfrbpq_1"), "{text}");
        for (stored, level) in [("IQ=0", "low"), ("IQ=1", "high")] {
            let lines: Vec<&str> = text.lines().filter(|l| l.contains(&format!("RESET_B=1 {stored} {level}"))).collect();
            assert_eq!(lines.len(), GLITCHES.len() + DELTAS.len(), "{stored}: {text}");
        }
        let _ = std::fs::remove_dir_all(&dir);
    }

    // Both stored values of the flip-flop: held entries, decks and runner.
    fn flip_flop_decks(tag: &str) -> (PathBuf, CellSpec, Subckt, Vec<Held>, Models, Runner, f64) {
        let dff = CellSpec::by_name("sg13g2_dfrbpq_1").unwrap();
        let Bench { dir, build, signoff, rows, curves } = bench(&dff, tag);
        let text = std::fs::read_to_string(&signoff.netlist).unwrap();
        let subckt = crate::kit::find_subckt(&text, dff.name, &signoff.netlist).unwrap().unwrap();
        let states = dff.states(&subckt.ports).unwrap();
        let held = match_rows(&dff, &states, &rows, &curves, &hold::holding_path(&build, "hot-slow")).unwrap();
        assert_eq!((held[0].state.label().as_str(), held[1].state.label().as_str()),
                   ("CLK=0 D=0 RESET_B=1 IQ=0", "CLK=0 D=0 RESET_B=1 IQ=1"));
        let models = Models::Signoff { header: signoff.header.clone(), netlist: signoff.netlist.clone() };
        let runner = Runner::new(&dir.join("runs"), models.clone());
        (dir, dff, subckt, held, models, runner, signoff.vdd)
    }

    // The deck with the copies of state IQ=1 given the nodesets of IQ=0.
    fn other_value(deck: &str, dff: &CellSpec, subckt: &Subckt, held: &[Held], copies: &[(&str, Option<&str>)], vdd: f64) -> String {
        let mut out = deck.to_string();
        for (instance, node) in copies {
            let right = hold::nodesets(subckt, dff, &held[1].state, instance, *node, vdd);
            let wrong = hold::nodesets(subckt, dff, &held[0].state, instance, *node, vdd);
            assert!(out.contains(&right) && right != wrong, "{instance}: {right}");
            out = out.replace(&right, &wrong);
        }
        out
    }

    // The stored-value message only where a sequential copy sits at the
    // other driven level.
    #[test]
    fn other_stored_value_named_at_the_other_level_only() {
        let dff = CellSpec::by_name("sg13g2_dfrbpq_1").unwrap();
        let ports: Vec<String> = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
        let states = dff.states(&ports).unwrap();
        assert_eq!(wrong_level(&states[1], Some(Level::Low)), ": the copy settled in the other stored value, IQ=0");
        assert_eq!(wrong_level(&states[0], Some(Level::High)), ": the copy settled in the other stored value, IQ=1");
        assert_eq!(wrong_level(&states[1], None), "");
        assert_eq!(wrong_level(&states[1], Some(Level::High)), "");
        let (_, nand3) = nand3();
        assert_eq!(wrong_level(&nand3[7], Some(Level::High)), "");
    }

    // A copy forced into the other stored value by the nodesets of the
    // other state fails the bench with its message: the unforced copy of
    // the fresh deck, its forced copies, and the transistor copy of a glitch.
    #[test]
    fn copy_in_the_other_stored_value_fails() {
        let (dir, dff, subckt, held, models, runner, vdd) = flip_flop_decks("dfrbpq-other");
        let fresh = fresh_deck(&dff, &subckt, &held, &models, vdd).unwrap();

        // Unedited deck
        let records = runner.run("right", "fresh", &fresh, &|_| {}).unwrap();
        assert_eq!(fresh_results(&records, &dff, &held, vdd).unwrap().len(), 2);

        // Unforced copy
        let deck = other_value(&fresh, &dff, &subckt, &held, &[("Xu1", Some("u1"))], vdd);
        let records = runner.run("unforced", "fresh", &deck, &|_| {}).unwrap();
        let e = fresh_results(&records, &dff, &held, vdd).unwrap_err();
        assert!(e.contains("holds the output at") && e.contains("other stored value, IQ=0"), "{e}");

        // Forced copies
        let forced: Vec<String> = (0..DELTAS.len()).map(|j| format!("Xr1_{j}")).collect();
        let copies: Vec<(&str, Option<&str>)> = forced.iter().map(|x| (x.as_str(), None)).collect();
        let deck = other_value(&fresh, &dff, &subckt, &held, &copies, vdd);
        let records = runner.run("forced", "fresh", &deck, &|_| {}).unwrap();
        let e = fresh_results(&records, &dff, &held, vdd).unwrap_err();
        assert!(e.contains("does not pull toward the high rail") && e.contains("other stored value, IQ=0"), "{e}");

        // Transistor copy of a glitch
        let glitch = &GLITCHES[0];
        let (deck, columns) = glitch_deck(&dff, &subckt, &held, glitch, &models, vdd, STEP_SHARE).unwrap();
        runner.run("glitch", glitch.name, &deck, &|_| {}).unwrap();
        let data = runner.folder("glitch").join(waves_data(glitch));
        assert_eq!(glitch_figures(&dff, &held, &columns, glitch, &data, vdd).unwrap().len(), 2);
        let deck = other_value(&deck, &dff, &subckt, &held, &[("Xt1", Some("t1"))], vdd);
        runner.run("glitch", glitch.name, &deck, &|_| {}).unwrap();
        let e = glitch_figures(&dff, &held, &columns, glitch, &data, vdd).unwrap_err();
        assert!(e.contains("the transistor copy starts at") && e.contains("other stored value, IQ=0"), "{e}");
        let _ = std::fs::remove_dir_all(&dir);
    }

    // A tie cell: one state, no inputs, outside the written Liberty.
    #[test]
    fn tie_cell_one_state() {
        let tie = CellSpec::by_name("sg13g2_tiehi").unwrap();
        let Bench { dir, build, signoff, rows, .. } = bench(&tie, "tiehi");
        assert_eq!(rows.len(), 1);
        assert_eq!((rows[0].state.as_str(), rows[0].level), ("", Level::High));
        let report = evaluate(&build, &signoff, &tie, Some(&empty_library(&dir))).unwrap();
        let text = report.text().unwrap();
        assert_eq!((report.playback.len(), report.resistance.len()), (GLITCHES.len(), DELTAS.len()), "{text}");
        assert!(report.playback_ratio().unwrap() < 1.0, "{text}");
        assert!(report.resistance_ratio().unwrap() < 1.0, "{text}");
        assert!(!report.liberty && text.contains("does not hold sg13g2_tiehi"), "{text}");
        let _ = std::fs::remove_dir_all(&dir);
    }

    // A bench judges one output: CELL for a cell of one output, CELL:PIN
    // for either output of a cell of two.
    #[test]
    fn two_output_cell_named_by_pin() {
        assert_eq!(cell_of("sg13g2_nand3_1").unwrap().output, "Y");
        assert_eq!(cell_of("sg13g2_nand3_1:Y").unwrap().output, "Y");
        assert_eq!(cell_of("sg13g2_dfrbp_1:Q_N").unwrap().function, "IQN");
        let e = cell_of("sg13g2_dfrbp_1").unwrap_err();
        assert!(e.contains("Q and Q_N") && e.contains("CELL:PIN"), "{e}");
        for bad in ["sg13g2_dfrbp_1:X", "sg13g2_dfrbp_1:", ":Q", "sg13g2_nand3_1:Q", "sg13g2_nocell_1:Q"] {
            assert!(cell_of(bad).is_err(), "{bad}");
        }
    }

    // Each output of sg13g2_dfrbp_1 from holding results of both outputs:
    // the rows of the other output are set aside, and the levels are the
    // inverse of each other.
    #[test]
    fn two_output_cell_bench_for_each_output() {
        let q  = cell_of("sg13g2_dfrbp_1:Q").unwrap();
        let qn = cell_of("sg13g2_dfrbp_1:Q_N").unwrap();
        let Bench { dir, build, signoff, rows, .. } = bench_of(&[q, qn], "dfrbp");
        assert_eq!(rows.len(), 4);
        let library = empty_library(&dir);
        for (cell, low) in [(q, "IQ=0 low"), (qn, "IQ=1 low")] {
            let report = evaluate(&build, &signoff, &cell, Some(&library)).unwrap();
            let text = report.text().unwrap();
            assert_eq!(report.playback.len(), 2 * GLITCHES.len(), "{text}");
            assert!(report.playback.iter().all(|f| f.text.contains(&format!(" {:<6} ", cell.output))), "{text}");
            assert!(report.playback.iter().filter(|f| f.text.contains(low)).count() == GLITCHES.len(), "{text}");
            assert!(report.playback_ratio().unwrap() < 1.0, "{text}");
            assert!(report.resistance_ratio().unwrap() < 1.0, "{text}");
        }
        let _ = std::fs::remove_dir_all(&dir);
    }

    // Listed miss plan:case/hold-fast-buf8. The quasi-static holding model of
    // sg13g2_buf_8 over-predicts a glitch from a fast aggressor, since its
    // output stage's gate moves with the output through the Miller
    // capacitance. Run by make misses, which does not gate CI.
    #[test]
    #[ignore = "listed miss plan:case/hold-fast-buf8"]
    fn fast_aggressor_on_buf8() {
        let buf8 = CellSpec::by_name("sg13g2_buf_8").unwrap();
        let Bench { dir, build, signoff, .. } = bench(&buf8, "buf8-fast");
        let fast = [Glitch { name: "fast", cc: Coupling::Fixed(50.0), cg_ff: 2.0, ramp_ps: 32.0 }];
        let report = evaluate_with(&build, &signoff, &buf8, Some(&empty_library(&dir)), &fast).unwrap();
        let text = report.text().unwrap();
        println!("{}", text);
        assert!(report.playback_ratio().unwrap() <= 1.0, "{}", text);
    }
}
