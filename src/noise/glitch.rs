// ----------------------------------------------------------------------------
// noise/glitch.rs    The glitch command
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, OnceLock};

use super::{analyse, analyse_with, sheehan::Form, Detail, NodeNoise};
use crate::cells::CellSpec;
use crate::console;
use crate::context::Context;
use crate::files::write_file;
use crate::hold::{self, HoldRow, Level, DELTAS};
use crate::liberty::Thresholds;
use crate::network::{self, AggressorDrive, Couplings, Drive, Kind, Network, Role, Setup, Terminal};
use crate::nldm::pinfile::pincap_rows;
use crate::preset::Preset;
use crate::spef::{self, Conn, ConnKind, Net, Spef};

// ---------------------------------------------------------------- Arguments

pub struct Request {
    pub spef:        PathBuf,
    pub victim:      String,
    pub driver:      Option<String>,
    pub aggr_slew:   String,
    pub state:       Option<String>,
    pub aggr_driver: Option<String>,
    pub port_driver: Option<String>,
    pub port_load:   Option<String>,
    pub write_deck:  Option<PathBuf>,
}

// Physical ranges of the values on the command line, in ps and fF.
pub const SLEW_RANGE: (f64, f64) = (1.0, 1e5);
pub const CAP_RANGE:  (f64, f64) = (1e-3, 1e5);
pub const SLEW_RANGE_TEXT: &str = "1 ps to 100 ns";
pub const CAP_RANGE_TEXT:  &str = "0.001 fF to 100 pF";

// A number with one of its units, each with its factor to Ovnix units,
// within a range of Ovnix units.
fn with_unit(text: &str, units: &[(&str, f64)], what: &str, range: (f64, f64), range_text: &str) -> Result<f64, String> {
    let t = text.trim().to_ascii_lowercase();
    let example = units.iter().map(|(u, _)| format!("1{}", u)).collect::<Vec<_>>().join(" or ");
    let (number, factor) = units.iter().find_map(|(u, f)| t.strip_suffix(u).map(|n| (n, *f)))
        .ok_or_else(|| format!("{} '{}' has no unit: write it as {}", what, text, example))?;
    let v: f64 = number.trim().parse().map_err(|_| format!("{} '{}' is not a number with its unit", what, text))?;
    if !v.is_finite() { return Err(format!("{} '{}' is not a finite number", what, text)); }
    if v < 0.0 { return Err(format!("{} '{}' is negative", what, text)); }
    let value = v * factor;
    if !(value >= range.0 && value <= range.1) {
        return Err(format!("{} '{}' lies outside {}", what, text, range_text));
    }
    Ok(value)
}

// A slew with its unit: 40ps, 0.04ns.
pub fn parse_time_ps(text: &str) -> Result<f64, String> {
    with_unit(text, &[("ps", 1.0), ("ns", 1e3)], "slew", SLEW_RANGE, SLEW_RANGE_TEXT)
}

// A capacitance with its unit: 5fF, 0.005pF.
pub fn parse_cap_ff(text: &str) -> Result<f64, String> {
    with_unit(text, &[("ff", 1.0), ("pf", 1e3)], "capacitance", CAP_RANGE, CAP_RANGE_TEXT)
}

// CELL:PIN, the pin being an output of the cell.
pub fn parse_cell_pin(text: &str, option: &str) -> Result<CellSpec, String> {
    let (cell, pin) = text.split_once(':').ok_or_else(|| format!("{} '{}': expected CELL:PIN", option, text))?;
    CellSpec::by_pin(cell, pin).map_err(|e| format!("{} '{}': {}", option, text, e))
}

// Input values of a state as NAME=0|1 words, in any order, by space or comma.
pub fn parse_state(text: &str) -> Result<BTreeMap<String, bool>, String> {
    let mut out = BTreeMap::new();
    for word in text.split([' ', ',']).filter(|w| !w.is_empty()) {
        let (pin, value) = word.split_once('=').ok_or_else(|| format!("state '{}': '{}' is not PIN=0 or PIN=1", text, word))?;
        let v = match value { "0" => false, "1" => true, _ => return Err(format!("state '{}': '{}' is not PIN=0 or PIN=1", text, word)) };
        if out.insert(pin.to_string(), v).is_some() { return Err(format!("state '{}' names {} twice", text, pin)); }
    }
    if out.is_empty() { return Err("state is empty".into()); }
    Ok(out)
}

// Drives and loads that the SPEF does not name, and the aggressor slew.
#[derive(Debug, Clone, Copy)]
pub struct Choices {
    pub port_driver: Option<CellSpec>,
    pub aggressor:   Option<AggressorChoice>,
    pub port_load:   Option<f64>,
    pub slew_ps:     f64,
}

#[derive(Debug, Clone, Copy)]
pub enum AggressorChoice { Ideal, Cell(CellSpec) }

impl Choices {
    pub fn of(aggr_driver: Option<&str>, port_driver: Option<&str>, port_load: Option<&str>, slew_ps: f64) -> Result<Choices, String> {
        let aggressor = match aggr_driver {
            None => None,
            Some("ideal") => Some(AggressorChoice::Ideal),
            Some(text) => Some(AggressorChoice::Cell(parse_cell_pin(text, "--aggr-driver")?)),
        };
        Ok(Choices {
            port_driver: port_driver.map(|t| parse_cell_pin(t, "--port-driver")).transpose()?,
            aggressor,
            port_load:   port_load.map(parse_cap_ff).transpose()?,
            slew_ps,
        })
    }
}

// ---------------------------------------------------------------- Inputs

pub type Pincaps = BTreeMap<(String, String), f64>;

// What every victim of a run reads, each read once: the preset and its
// thresholds, the SPEF and its couplings, the holding results, the pin
// capacitance file where a receiver needs it, and the cells.
pub struct Inputs<'a> {
    pub preset:     &'a Preset,
    pub thresholds: &'a Thresholds,
    pub spef:       &'a Spef,
    pub couplings:  Couplings,
    pub rows:       Vec<HoldRow>,
    pub holding:    PathBuf,
    pub pincap:     PathBuf,
    pincaps:        OnceLock<Result<Pincaps, String>>,
    cells:          Mutex<BTreeMap<(String, String), Result<CellSpec, String>>>,
}

impl<'a> Inputs<'a> {
    pub fn read(build: &Path, preset: &'a Preset, thresholds: &'a Thresholds, spef: &'a Spef) -> Result<Inputs<'a>, String> {
        let holding = hold::holding_path(build, preset.name);
        let mut rows = hold::read_holding(&holding)?;
        if let Some(r) = rows.iter().find(|r| r.preset != preset.name) {
            return Err(format!("{}: row of {} names preset {}, not {}", holding.display(), r.cell, r.preset, preset.name));
        }

        // Rows of one output together, each output's in file order
        rows.sort_by(|a, b| (&a.cell, &a.output).cmp(&(&b.cell, &b.output)));
        Ok(Inputs {
            preset, thresholds, spef, couplings: Couplings::of(spef)?, rows, holding,
            pincap: build.join("lib").join(preset.name).join("pincap.csv"),
            pincaps: OnceLock::new(), cells: Mutex::new(BTreeMap::new()),
        })
    }

    // The rows of one output, in file order.
    pub fn rows_of(&self, cell: &str, output: &str) -> &[HoldRow] {
        let key = (cell, output);
        let start = self.rows.partition_point(|r| (r.cell.as_str(), r.output.as_str()) < key);
        let end = self.rows.partition_point(|r| (r.cell.as_str(), r.output.as_str()) <= key);
        &self.rows[start..end]
    }

    pub fn pincaps(&self) -> Result<&Pincaps, String> {
        self.pincaps.get_or_init(|| read_pincaps(&self.pincap, self.preset.name)).as_ref().map_err(|e| e.clone())
    }

    // A cell's output by its pin, looked up once a run, failures included.
    pub fn cell(&self, cell: &str, pin: &str) -> Result<CellSpec, String> {
        let mut cells = self.cells.lock().unwrap();
        cells.entry((cell.to_string(), pin.to_string())).or_insert_with(|| CellSpec::by_pin(cell, pin)).clone()
    }

    // The victim's level and the aggressors' swing toward the other rail.
    pub fn held(&self, row: &HoldRow) -> Held {
        let (swing, span) = match row.level {
            Level::Low => (self.preset.vdd, self.thresholds.slew_span_rise()),
            _ => (-self.preset.vdd, self.thresholds.slew_span_fall()),
        };
        Held { level: row.level, state: row.state.clone(), chords: row.r_kohm, cout_ff: row.cout_ff, swing, slew_span: span, point: 0 }
    }
}

// ---------------------------------------------------------------- Models

// A cell output needs hold rows at the preset.
pub fn has_rows(rows: &[HoldRow], cell: &CellSpec, source: &Path) -> Result<(), String> {
    if !rows.iter().any(|r| r.cell == cell.name && r.output == cell.output) {
        return Err(format!("{}: no holding results for {} output {} (run ovnix hold --cells {})", source.display(), cell.name, cell.output, cell.name));
    }
    Ok(())
}

fn drive_of(row: &HoldRow) -> Drive {
    Drive { r_kohm: row.r_kohm.expect("a held level has a resistance")[0], cout_ff: row.cout_ff }
}

// Input pin capacitance of Ovnix's merged file: cell and pin to fF. Of rise
// and fall the smaller is taken, which errs toward more noise. Rows of an
// open three-state output, with a state, are no receiver's.
pub fn read_pincaps(path: &Path, preset: &str) -> Result<Pincaps, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: cannot read pin capacitance (run ovnix lib): {}", path.display(), e))?;
    let rows = pincap_rows(&path.display().to_string(), &text)?;
    if rows.is_empty() { return Err(format!("{}: no rows", path.display())); }
    let mut out = BTreeMap::new();
    for r in rows {
        let bad = |what: &str| format!("{}: {}: {}", r.place, what, r.line);
        if r.preset != preset { return Err(bad(&format!("row of preset {}, not {}", r.preset, preset))); }
        if !r.state.is_empty() { continue; }
        if out.insert((r.cell.clone(), r.pin.clone()), r.rise_ff.min(r.fall_ff)).is_some() {
            return Err(bad(&format!("{} pin {} is given twice", r.cell, r.pin)));
        }
    }
    Ok(out)
}

// The pin of an INSTANCE:PIN node.
fn pin_of<'n>(node: &'n str, delimiter: char) -> &'n str {
    node.rsplit_once(delimiter).map(|(_, p)| p).unwrap_or("")
}

// The cell that the *D of a connection names. A port's *D names a cell
// alone, so the cell must have one output, unless --port-driver names the
// same cell with its pin.
pub fn named_cell(inputs: &Inputs, choices: &Choices, conn: &Conn, cell: &str) -> Result<CellSpec, String> {
    let place = |e: String| format!("{} (line {}): {}", conn.node, conn.line, e);
    match conn.kind {
        ConnKind::Pin => inputs.cell(cell, pin_of(&conn.node, inputs.spef.delimiter)).map_err(place),
        ConnKind::Port => match choices.port_driver {
            Some(spec) if spec.name == cell => Ok(spec),
            _ => CellSpec::by_name(cell).and_then(|spec| inputs.cell(cell, spec.output)).map_err(place),
        },
    }
}

// The victim driver's cell: --driver, the *D of its connection, or for an
// input port --port-driver. --driver and *D must agree where both are given.
pub fn victim_cell(inputs: &Inputs, choices: &Choices, conn: &Conn, given: Option<&str>) -> Result<CellSpec, String> {
    let from_file = conn.cell.as_deref();
    let spec = match (given, from_file) {
        (Some(g), _) => parse_cell_pin(g, "--driver")?,
        (None, Some(c)) => named_cell(inputs, choices, conn, c)?,
        (None, None) if conn.kind == ConnKind::Port => choices.port_driver.ok_or_else(|| format!(
            "input port {} (line {}) drives the net and the SPEF names no driving cell: give --port-driver CELL:PIN", conn.node, conn.line))?,
        (None, None) => return Err(format!("{} (line {}) names no *D cell: give --driver CELL:PIN", conn.node, conn.line)),
    };
    if let Some(c) = from_file {
        if c != spec.name {
            return Err(format!("--driver {} disagrees with *D {} of {} (line {})", spec.name, c, conn.node, conn.line));
        }
    }
    if conn.kind == ConnKind::Pin {
        let pin = pin_of(&conn.node, inputs.spef.delimiter);
        if pin != spec.output {
            return Err(format!("{} drives from pin {}, but --driver names pin {} of {}", conn.node, pin, spec.output, spec.name));
        }
    }
    Ok(spec)
}

// An aggressor's cell, or None for an ideal ramp: every aggressor ideal
// with --aggr-driver ideal, else the *D of its driving connection, else
// --port-driver for an input port, else --aggr-driver.
pub fn aggressor_cell(inputs: &Inputs, choices: &Choices, net: &Net, conn: &Conn) -> Result<Option<CellSpec>, String> {
    let cell = match (choices.aggressor, &conn.cell, conn.kind, choices.port_driver) {
        (Some(AggressorChoice::Ideal), _, _, _) => return Ok(None),
        (_, Some(c), _, _) => named_cell(inputs, choices, conn, c).map_err(|e| format!("aggressor net {}: {}", net.name, e))?,
        (_, None, ConnKind::Port, Some(spec)) => spec,
        (Some(AggressorChoice::Cell(spec)), None, _, _) => spec,
        (None, None, ConnKind::Port, None) => return Err(format!(
            "aggressor net {} is driven by input port {} (line {}), and the SPEF names no driving cell: give --port-driver CELL:PIN, or --aggr-driver CELL:PIN or ideal",
            net.name, conn.node, conn.line)),
        (None, None, ConnKind::Pin, _) => return Err(format!(
            "aggressor net {} has no *D cell at {}: name one with --aggr-driver CELL:PIN or ideal", net.name, conn.node)),
    };
    Ok(Some(cell))
}

// ---------------------------------------------------------------- Levels

// One held level of the victim: its state, its drive, and the swing of the
// aggressors, which move toward the other rail.
#[derive(Debug, Clone)]
pub struct Held {
    pub level:     Level,
    pub state:     String,
    pub chords:    Option<[f64; 4]>,
    pub cout_ff:   f64,
    pub swing:     f64,
    pub slew_span: f64,
    pub point:     usize,
}

// The chord point of hold for a glitch of this size: the smallest δ at or
// above |peak| / VDD, or the largest δ.
pub fn chord_point(peak_v: f64, vdd: f64) -> usize {
    DELTAS.iter().position(|d| d * vdd >= peak_v.abs()).unwrap_or(DELTAS.len() - 1)
}

// The given state, or the weakest state at each level.
pub fn levels(inputs: &Inputs, cell: &CellSpec, state: Option<&str>) -> Result<Vec<Held>, String> {
    let all = inputs.rows_of(cell.name, cell.output);
    let rows: Vec<&HoldRow> = all.iter().collect();
    if let Some(text) = state {
        // A constant output has one state, with no inputs and an empty label
        let wanted = if text.trim().is_empty() { BTreeMap::new() } else { parse_state(text)? };
        let values = |label: &str| if label.is_empty() { Ok(BTreeMap::new()) } else { parse_state(label) };
        let row = rows.iter().find(|r| values(&r.state).ok().as_ref() == Some(&wanted)).ok_or_else(|| {
            let states: Vec<&str> = rows.iter().map(|r| r.state.as_str()).collect();
            format!("state '{}' is not a state of {}: the states are {}", text, cell.name, states.join(", "))
        })?;
        return Ok(vec![inputs.held(row)]);
    }
    // Each level the output holds: a constant output holds one
    let out: Vec<Held> = [Level::Low, Level::High].into_iter()
        .filter_map(|level| hold::weakest(all, cell.name, cell.output, level))
        .map(|row| inputs.held(row)).collect();
    if out.is_empty() {
        return Err(format!("{} output {} has no state held low or high", cell.name, cell.output));
    }
    Ok(out)
}

// The network and estimates of one held level, the chord following the
// driver's glitch. A victim with no coupling has no estimates.
pub fn level_noise(inputs: &Inputs, choices: &Choices, victim: &Net, held: &mut Held, detail: Detail) -> Result<(Network, Vec<NodeNoise>), String> {
    let chords = held.chords.ok_or_else(|| format!("state {} is open, so the victim floats", held.state))?;
    let spef = inputs.spef;

    // Aggressors toward the other rail, at their strongest state
    let aggressor_level = if held.swing > 0.0 { Level::High } else { Level::Low };
    let aggressor = |net: &Net, conn: &Conn| -> Result<AggressorDrive, String> {
        let Some(spec) = aggressor_cell(inputs, choices, net, conn)? else { return Ok(AggressorDrive::Ideal) };
        has_rows(inputs.rows_of(spec.name, spec.output), &spec, &inputs.holding).map_err(|e| format!("aggressor net {}: {}", net.name, e))?;
        // An output held at one level only, a tie cell's, never switches:
        // its net is a quiet neighbour
        let rows = inputs.rows_of(spec.name, spec.output);
        let holds = |level: Level| hold::strongest(rows, spec.name, spec.output, level).is_some();
        if holds(Level::High) != holds(Level::Low) { return Ok(AggressorDrive::Quiet); }
        let row = hold::strongest(rows, spec.name, spec.output, aggressor_level)
            .ok_or_else(|| format!("aggressor net {}: {} has no state held {}", net.name, spec.name, aggressor_level))?;
        Ok(AggressorDrive::Driven(drive_of(row)))
    };

    // Receivers
    let receiver = |c: &Conn| -> Result<f64, String> {
        if let Some(ff) = c.load_ff { return Ok(ff); }
        if c.kind == ConnKind::Port {
            return choices.port_load.ok_or_else(|| "the output port has no *L: give --port-load".to_string());
        }
        let Some(cell) = &c.cell else {
            return Err("capacitance is known from neither *L nor a *D cell".into());
        };
        let pin = pin_of(&c.node, spef.delimiter);
        inputs.pincaps()?.get(&(cell.clone(), pin.to_string())).copied().ok_or_else(|| {
            format!("{} pin {} is not in {}", cell, pin, inputs.pincap.display())
        })
    };

    // Victim chord for the driver's own glitch, at most one pass a point
    let drive = Drive { r_kohm: chords[held.point], cout_ff: held.cout_ff };
    let setup = Setup { victim: drive, aggressor: &aggressor, receiver: &receiver };
    let mut network = network::assemble(spef, &inputs.couplings, &victim.name, &setup)?;
    let mut noise = Vec::new();
    if coupled(&network) {
        let delta = choices.slew_ps / held.slew_span;
        noise = chord_noise(&mut network, &chords, &mut held.point, held.swing, delta, inputs.preset.vdd, detail)?;
    }
    Ok((network, noise))
}

// ---------------------------------------------------------------- Command

pub fn run(ctx: &Context, request: &Request) -> Result<(), String> {
    let [preset] = ctx.presets.as_slice() else {
        return Err("glitch runs at one preset: give --use with one name".into());
    };
    let spef = spef::read_spef(&request.spef)?;
    let slew_ps = parse_time_ps(&request.aggr_slew)?;
    let thresholds = ctx.kit.thresholds(preset)?;
    let report = glitch(&ctx.build, preset, &thresholds, &spef, request, slew_ps)?;
    console::out(&report.text)?;
    if report.levels.iter().any(|(_, _, noise)| !noise.is_empty()) {
        let dir = ctx.build.join("glitch").join(preset.name);
        let stem = file_stem(&request.victim);
        write_file(&dir.join(format!("{}.csv", stem)), &report.rows)?;
        write_file(&dir.join(format!("{}.wave.csv", stem)), &report.waves)?;
        console::out(&format!("\nWritten: {}/{}.csv and {}.wave.csv\n", dir.display(), stem, stem))?;
    }
    Ok(())
}

#[derive(Debug)]
pub struct Report {
    pub text:   String,
    pub rows:   String,
    pub waves:  String,
    pub levels: Vec<(Held, Option<Network>, Vec<NodeNoise>)>,
}

pub const ROWS_HEADER: &str = "level,state,chord,r_kohm,node,z1_ps,z2_ps2,z3_ps3,devgan_v,one_v,bracket_v,two_v,three_v,form,rho,t12_ps,wave_v,wave_q,wave_t_ps";
pub const WAVES_HEADER: &str = "level,node,t_ps,v";

// Printed wave samples: every fifth of the written ones.
pub const PRINT_EVERY: usize = 5;

pub fn glitch(build: &Path, preset: &Preset, thresholds: &Thresholds, spef: &Spef,
              request: &Request, slew_ps: f64) -> Result<Report, String> {
    let victim = spef.find_net(&request.victim)
        .ok_or_else(|| format!("{}: net {} has no *D_NET", spef.source, request.victim))?;
    let inputs = Inputs::read(build, preset, thresholds, spef)?;
    let choices = Choices::of(request.aggr_driver.as_deref(), request.port_driver.as_deref(), request.port_load.as_deref(), slew_ps)?;
    let driver_conn = network::driving(victim)?;
    let cell = victim_cell(&inputs, &choices, driver_conn, request.driver.as_deref())?;
    has_rows(&inputs.rows, &cell, &inputs.holding)?;

    let mut text = String::new();
    let mut rows = format!("{}\n", ROWS_HEADER);
    let mut waves = format!("{}\n", WAVES_HEADER);
    let mut levels_out = Vec::new();
    writeln!(text, "Glitch on net {} at {}, from {}", victim.name, preset, spef.source).unwrap();
    let port = if driver_conn.kind == ConnKind::Port { ", an input port" } else { "" };
    writeln!(text, "Victim driver {}:{} at {}{}", cell.name, cell.output, driver_conn.node, port).unwrap();

    for mut held in levels(&inputs, &cell, request.state.as_deref())? {
        let delta = slew_ps / held.slew_span;
        let direction = if held.swing > 0.0 { "rise" } else { "fall" };
        writeln!(text).unwrap();
        if held.chords.is_none() {
            writeln!(text, "State {}: the output is open, so the victim floats and has no bound", held.state).unwrap();
            levels_out.push((held, None, Vec::new()));
            continue;
        }
        let (network, noise) = level_noise(&inputs, &choices, victim, &mut held, Detail::Waveforms)?;
        let drive = Drive { r_kohm: held.chords.unwrap()[held.point], cout_ff: held.cout_ff };

        writeln!(text, "Held {}, state {}: chord at {:.2} of the supply {:.3} kOhm, Cout {:.3} fF. Aggressors {}, slew {} ps, ramp {:.2} ps",
                 held.level, held.state, DELTAS[held.point], drive.r_kohm, drive.cout_ff, direction, slew_ps, delta).unwrap();
        for a in &network.aggressors {
            let how = match a.drive {
                Some(AggressorDrive::Driven(d)) => format!("driven through {:.3} kOhm with {:.3} fF", d.r_kohm, d.cout_ff),
                Some(AggressorDrive::Ideal) => "ideal ramp".to_string(),
                Some(AggressorDrive::Quiet) => "quiet, held by a constant output: its coupling is ground capacitance of the victim".to_string(),
                None => "ideal ramp, its net not described".to_string(),
            };
            if a.net.is_empty() {
                writeln!(text, "  coupling node {}: {}", a.driver, how).unwrap();
            } else {
                writeln!(text, "  aggressor {} from {}: {}", a.net, a.driver, how).unwrap();
            }
        }
        if noise.is_empty() {
            writeln!(text, "  net {} has no coupling capacitance, so it picks up no glitch", victim.name).unwrap();
            levels_out.push((held, Some(network), Vec::new()));
            continue;
        }
        if let Some(path) = &request.write_deck {
            let path = deck_path(path, held.level, request.state.is_some());
            let stop = noise[0].wave.samples.last().map(|s| s.0).unwrap_or(delta);
            write_file(&path, &deck(&network, &held, delta, stop, &spef.source, preset))?;
            writeln!(text, "  linear deck written to {}", path.display()).unwrap();
        }
        text += &table(&network, &noise, delta);
        text += &samples(&network, &noise);
        for n in &noise {
            let e = &n.estimates;
            let (form, three) = form_text(e.form, e.three);
            writeln!(rows, "{},{},{},{:.6},{},{:.9e},{:.9e},{:.9e},{:.6e},{:.6e},{:.6e},{:.6e},{},{},{:.9},{:.6e},{:.6e},{},{:.6e}",
                     held.level, held.state, DELTAS[held.point], drive.r_kohm, network.names[n.node], n.z[0], n.z[1], n.z[2],
                     n.devgan, e.one, e.bracket, e.two, three,
                     form, e.rho, e.t12, n.wave.peak, n.wave.q, n.wave.t_peak).unwrap();
            for (t, v) in &n.wave.samples {
                writeln!(waves, "{},{},{:.6e},{:.6e}", held.level, network.names[n.node], t, v).unwrap();
            }
        }
        levels_out.push((held, Some(network), noise));
    }
    Ok(Report { text, rows, waves, levels: levels_out })
}

// Estimates with the victim chord for the driver's own glitch: the chord
// point rises from its start until the three-moment peak at the driver, or
// the two-moment one where no form matches, lies within it. At most one
// pass a point.
pub fn chord_noise(network: &mut Network, chords: &[f64; 4], point: &mut usize, swing: f64, delta: f64, vdd: f64, detail: Detail)
                   -> Result<Vec<NodeNoise>, String> {
    let mut noise = Vec::new();
    for _ in 0..DELTAS.len() {
        network.set_holding(chords[*point]);
        noise = analyse_with(network, swing, delta, Detail::Peaks)?;
        let at_driver = noise.iter().find(|n| n.node == network.driver).expect("the driver is a victim node");
        let next = chord_point(at_driver.estimates.three.unwrap_or(at_driver.estimates.two), vdd).max(*point);
        if next == *point { break; }
        *point = next;
    }
    if detail == Detail::Waveforms && !noise.is_empty() {
        noise = analyse(network, swing, delta)?;
    }
    Ok(noise)
}

// Some coupling capacitor joins the victim to another net or the ramp.
fn coupled(network: &Network) -> bool {
    network.elements.iter().any(|e| e.kind == Kind::Capacitor && e.role == Role::Coupling
        && [e.a, e.b].iter().filter(|t| matches!(t, Terminal::Node(k) if network.is_victim(*k))).count() == 1)
}

// ---------------------------------------------------------------- Deck

// FILE itself for one level, FILE with the level before its extension for two.
pub fn deck_path(path: &Path, level: Level, single: bool) -> PathBuf {
    if single { return path.to_path_buf(); }
    let stem = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
    let ext = path.extension().map(|s| format!(".{}", s.to_string_lossy())).unwrap_or_default();
    path.with_file_name(format!("{}.{}{}", stem, level, ext))
}

// The linear network as an ngspice deck in SI units, with the peak of
// every victim node measured. Nodes are n<k>, named in comments.
pub fn deck(network: &Network, held: &Held, delta_ps: f64, stop_ps: f64, source: &str, preset: &Preset) -> String {
    let title = format!("* Linear network of net {} held {}, state {}, at {}\n* from {} by ovnix glitch\n",
                        network.nets[0], held.level, held.state, preset.name, source);
    linear_deck(network, &title, held.swing, delta_ps, stop_ps)
}

// Any network as a deck under a title of comment lines.
pub fn linear_deck(network: &Network, title: &str, swing: f64, delta_ps: f64, stop_ps: f64) -> String {
    use crate::spice::spice_num;
    use crate::units;
    let node = |t: Terminal| match t { Terminal::Ground => "0".to_string(), Terminal::Source => "src".to_string(), Terminal::Node(k) => format!("n{}", k) };
    let mut s = title.to_string();
    s += "\n* Nodes\n";
    for (k, name) in network.names.iter().enumerate() {
        s += &format!("*   n{:<6} {} (net {})\n", k, name, network.nets[network.net_of[k]]);
    }
    s += &format!("\n* Aggressor ramp\nVsrc src 0 pwl(0 0 {} {})\n\n* Elements\n", spice_num(units::s_from_ps(delta_ps)), spice_num(swing));
    for (k, e) in network.elements.iter().enumerate() {
        let (letter, value) = match e.kind {
            Kind::Resistor => ('R', 1e3 * e.value),
            Kind::Capacitor => ('C', units::f_from_ff(e.value)),
        };
        s += &format!("{}{} {} {} {}\n", letter, k, node(e.a), node(e.b), spice_num(value));
    }
    s += &format!("\n.tran {} {}\n", spice_num(units::s_from_ps(delta_ps / 50.0)), spice_num(units::s_from_ps(stop_ps)));
    let extreme = if swing > 0.0 { "max" } else { "min" };
    for k in network.victim_nodes() {
        s += &format!(".meas tran peak_n{} {} v(n{})\n", k, extreme, k);
    }
    s += ".end\n";
    s
}

// ---------------------------------------------------------------- Text

fn form_text(form: Form, three: Option<f64>) -> (String, String) {
    match (form, three) {
        (Form::TwoPole { .. }, Some(v)) => ("two-pole".into(), format!("{:.6e}", v)),
        (Form::Gamma { .. }, Some(v)) => ("gamma".into(), format!("{:.6e}", v)),
        _ => ("none".into(), String::new()),
    }
}

fn mv(v: f64) -> String { format!("{:.2}", v * 1e3) }

fn table(network: &Network, noise: &[NodeNoise], delta_ps: f64) -> String {
    let width = noise.iter().map(|n| network.names[n.node].len()).max().unwrap_or(4).max(4);
    let mut s = format!("\n  {:<w$} {:>10} {:>10} {:>10} {:>10} {:>10} {:<9} {:>6} {:>10} {:>2} {:>9}\n", "node",
        "Devgan mV", "one mV", "bracket mV", "two mV", "three mV", "form", "rho", "wave mV", "q", "at ps", w = width);
    let mut notes = Vec::new();
    for n in noise {
        let e = &n.estimates;
        let (form, three) = match (e.form, e.three) {
            (Form::TwoPole { .. }, Some(v)) => ("two-pole", mv(v)),
            (Form::Gamma { .. }, Some(v)) => ("gamma", mv(v)),
            _ => ("none", format!("{}*", mv(e.two))),
        };
        if e.three.is_none() { notes.push(network.names[n.node].clone()); }
        let bracket = if e.bracket * e.one > 0.0 { mv(e.bracket) } else { "none".to_string() };
        s += &format!("  {:<w$} {:>10} {:>10} {:>10} {:>10} {:>10} {:<9} {:>6.3} {:>10} {:>2} {:>9.1}\n", network.names[n.node],
            mv(n.devgan), mv(e.one), bracket, mv(e.two), three, form, e.rho, mv(n.wave.peak), n.wave.q, n.wave.t_peak, w = width);
    }
    if !notes.is_empty() {
        s += &format!("  * no admissible three-moment form matches at {}: the two-moment value is shown\n", notes.join(", "));
    }
    let fallen: Vec<String> = noise.iter().filter(|n| n.notes.iter().any(|x| !x.contains("rank")))
        .map(|n| format!("{} ({})", network.names[n.node], n.notes.join(", "))).collect();
    if !fallen.is_empty() {
        s += &format!("  The waveform fell back to a lower order at {}\n", fallen.join(", "));
    }
    let fast = noise.iter().filter(|n| n.estimates.t12 > delta_ps).count();
    if fast > 0 {
        s += &format!("  The ramp of {:.2} ps is shorter than t12 at {} of {} nodes, where the one-moment bracket gives no lower bound\n  and the moment-matched forms may read low (Asymptotic waveform evaluation, Properties).\n",
            delta_ps, fast, noise.len());
    }
    s
}

// Waveform samples at the victim's receivers, or at every node where it
// has none.
fn samples(network: &Network, noise: &[NodeNoise]) -> String {
    let loaded: std::collections::BTreeSet<Terminal> = network.elements.iter()
        .filter(|e| e.role == Role::Receiver).flat_map(|e| [e.a, e.b]).collect();
    let receivers: Vec<&NodeNoise> = noise.iter().filter(|n| loaded.contains(&Terminal::Node(n.node))).collect();
    let shown: Vec<&NodeNoise> = if receivers.is_empty() { noise.iter().collect() } else { receivers };
    let mut s = format!("\n  Moment-matched waveform in mV, order q of each node: {}\n  {:>9}",
        shown.iter().map(|n| format!("{} q={}", network.names[n.node], n.wave.q)).collect::<Vec<_>>().join(", "), "t ps");
    for n in &shown { s += &format!(" {:>12}", network.names[n.node]); }
    s.push('\n');
    for k in (0..super::WAVE_SAMPLES).step_by(PRINT_EVERY) {
        s += &format!("  {:>9.1}", shown[0].wave.samples[k].0);
        for n in &shown { s += &format!(" {:>12}", mv(n.wave.samples[k].1)); }
        s.push('\n');
    }
    s
}

pub fn file_stem(net: &str) -> String {
    net.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' || c == '.' { c } else { '_' }).collect()
}


#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::nldm::PINCAP_HEADER;

    fn close(a: f64, b: f64, tol: f64) -> bool { (a - b).abs() <= tol * b.abs().max(1e-30) }

    pub fn preset() -> Preset { Preset::by_name("hot-slow").unwrap() }

    pub fn thresholds() -> Thresholds {
        Thresholds { input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5,
                     slew_lower_rise: 0.2, slew_lower_fall: 0.2, slew_upper_rise: 0.8, slew_upper_fall: 0.8 }
    }

    pub fn row(cell: &str, output: &str, state: &str, level: Level, r0: f64, cout: f64) -> HoldRow {
        HoldRow { preset: "hot-slow".into(), cell: cell.into(), output: output.into(), state: state.into(), level,
                  r_kohm: if level == Level::Open { None } else { Some([r0, r0 * 1.1, r0 * 1.3, r0 * 1.7]) }, cout_ff: cout }
    }

    // A build folder with holding results and pin capacitance of its own.
    pub fn build(tag: &str, rows: &[HoldRow]) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("ovnix-glitch-{}-{}", tag, std::process::id()));
        hold::write_holding(&hold::holding_path(&dir, "hot-slow"), rows).unwrap();
        write_file(&dir.join("lib/hot-slow/pincap.csv"), &format!("{}\nhot-slow,sg13g2_nand3_1,A,,,2.754,3.243\n", PINCAP_HEADER)).unwrap();
        dir
    }

    pub fn nand3_rows() -> Vec<HoldRow> {
        vec![
            row("sg13g2_nand3_1", "Y", "A=1 B=1 C=1", Level::Low, 4.586, 4.623),
            row("sg13g2_nand3_1", "Y", "A=0 B=1 C=1", Level::High, 2.548, 3.988),
            row("sg13g2_nand3_1", "Y", "A=0 B=0 C=0", Level::High, 0.849, 4.558),
        ]
    }

    pub fn request(spef: &str, victim: &str) -> Request {
        Request { spef: PathBuf::from(spef), victim: victim.into(), driver: None, aggr_slew: "40ps".into(), state: None,
                  aggr_driver: None, port_driver: None, port_load: None, write_deck: None }
    }

    pub fn run(dir: &Path, text: &str, r: &Request) -> Result<Report, String> {
        let spef = spef::parse_spef(text, r.spef.to_str().unwrap())?;
        glitch(dir, &preset(), &thresholds(), &spef, r, parse_time_ps(&r.aggr_slew)?)
    }

    pub fn read(path: &str) -> String { std::fs::read_to_string(path).unwrap() }

    fn node<'a>(report: &'a Report, level: Level, name: &str) -> &'a NodeNoise {
        let (_, network, noise) = report.levels.iter().find(|(h, _, _)| h.level == level).unwrap();
        let network = network.as_ref().unwrap();
        noise.iter().find(|n| network.names[n.node] == name).unwrap()
    }

    // ------------------------------------------------------------ Design review

    // Design review 4: z1 at r7:A is Σ R·Cc over the four coupled nodes of
    // n7, each coupling taken once although bus3 lists it under both nets.
    // R is R0 plus the wire shared with the path to r7:A.
    #[test]
    fn bus3_z1_hand_value() {
        let dir = build("bus3", &nand3_rows());
        let text = read("tests/cases/bus3.spef");
        let r = request("tests/cases/bus3.spef", "n7");
        let report = run(&dir, &text, &r).unwrap();
        let held = &report.levels[0].0;
        let r0 = held.chords.unwrap()[held.point];
        let hand = (r0 + 0.012) * (1.0 + 0.8) + (r0 + 0.037) * (1.2 + 1.0) + (r0 + 0.062) * (1.2 + 1.0) + (r0 + 0.087) * (1.0 + 0.8);
        let far = node(&report, Level::Low, "r7:A");
        assert!(close(far.z[0], hand, 1e-9), "z1 {} against {}", far.z[0], hand);
        assert!(close(far.devgan, 1.08 * hand / (40.0 / 0.6), 1e-9));

        // One listing per coupling gives the same z1
        let once: String = text.split_inclusive('\n')
            .filter(|l| !(l.starts_with(|c: char| c.is_ascii_digit()) && (l.contains(" n6:") || l.contains(" n8:")) && l.contains(" n7:")
                          && !l.split_whitespace().nth(1).unwrap().starts_with("n7")))
            .collect();
        assert!(once.len() < text.len());
        let again = run(&dir, &once, &r).unwrap();
        assert_eq!(again.levels[0].0.point, held.point);
        assert!(close(node(&again, Level::Low, "r7:A").z[0], hand, 1e-9));

        // Two listings that disagree stop the run
        let bad = text.replacen("5 n6:1 n7:1 1.000", "5 n6:1 n7:1 1.500", 1);
        let e = run(&dir, &bad, &r).unwrap_err();
        assert!(e.contains("n6:1") && e.contains("n7:1"), "{e}");
    }

    // Every column at both held levels, each with its state and sign.
    #[test]
    fn bus3_both_levels_every_column() {
        let dir = build("bus3-levels", &nand3_rows());
        let report = run(&dir, &read("tests/cases/bus3.spef"), &request("tests/cases/bus3.spef", "n7")).unwrap();
        assert_eq!(report.levels.len(), 2);
        for (held, _, noise) in &report.levels {
            assert_eq!(noise.len(), 8);
            let sign = if held.level == Level::Low { 1.0 } else { -1.0 };
            for n in noise {
                let e = &n.estimates;
                for v in [n.devgan, e.one, e.two, e.three.unwrap(), n.wave.peak] { assert!(v * sign > 0.0, "{:?}", n); }
            }
        }
        assert_eq!(report.levels[0].0.state, "A=1 B=1 C=1");
        assert_eq!(report.levels[1].0.state, "A=0 B=1 C=1");
        for word in ["Devgan mV", "one mV", "bracket", "two mV", "three mV", "wave mV", "Held low", "Held high", "shorter than t12 at 8 of 8 nodes"] {
            assert!(report.text.contains(word), "{word}");
        }
        assert_eq!(report.rows.lines().count(), 1 + 16);
    }

    // Design review 9: q = 1 on one node, q = 2 on two.
    #[test]
    fn pade_order_follows_nodes() {
        let dir = build("order", &nand3_rows());
        let one = run(&dir, &read("tests/cases/one_node.spef"), &request("tests/cases/one_node.spef", "v")).unwrap();
        let two = run(&dir, &read("tests/cases/two_node.spef"), &request("tests/cases/two_node.spef", "v")).unwrap();
        for (_, _, noise) in &one.levels { assert!(noise.len() == 1 && noise[0].wave.q == 1); }
        for (_, _, noise) in &two.levels { assert!(noise.len() == 2 && noise.iter().all(|n| n.wave.q == 2)); }
        assert!(one.text.contains("q=1") && two.text.contains("q=2"));
    }

    // Design review 10: 2.55 kΩ held high, Cg 20 fF, Cc 10 fF and a falling
    // ramp of 66.7 ps dip the victim by 0.240 V, to 0.840 V.
    #[test]
    fn held_high_dips_below_the_rail() {
        let mut high = row("sg13g2_nand3_1", "Y", "A=0 B=1 C=1", Level::High, 2.55, 0.0);
        high.r_kohm = Some([2.55; 4]);
        let rows = vec![high, row("sg13g2_nand3_1", "Y", "A=1 B=1 C=1", Level::Low, 4.586, 0.0)];
        let dir = build("high", &rows);
        let mut r = request("tests/cases/one_node.spef", "v");
        r.aggr_slew = format!("{}ps", 66.7 * 0.6);
        r.state = Some("A=0,B=1,C=1".into());
        let report = run(&dir, &read("tests/cases/one_node.spef"), &r).unwrap();
        assert_eq!(report.levels.len(), 1);
        let n = node(&report, Level::High, "d:Y");
        let exact = -(1.08 * 2.55 * 10.0 / 66.7) * (1.0 - (-66.7f64 / (2.55 * 30.0)).exp());
        assert!((exact + 0.2402).abs() < 5e-4, "{exact}");
        for v in [n.estimates.two, n.estimates.three.unwrap(), n.wave.peak] {
            assert!(close(v, exact, 1e-6), "{v} against {exact}");
        }
    }

    // ------------------------------------------------------------ Second simulation

    // The written deck in ngspice gives the waveform's peaks at every node.
    #[test]
    fn deck_in_ngspice_agrees_with_waveform() {
        let dir = build("deck", &nand3_rows());
        let mut r = request("tests/cases/bus3.spef", "n7");
        r.write_deck = Some(dir.join("bus3.sp"));
        let report = run(&dir, &read("tests/cases/bus3.spef"), &r).unwrap();
        for level in [Level::Low, Level::High] {
            let path = deck_path(&dir.join("bus3.sp"), level, false);
            let out = std::process::Command::new("ngspice").arg("-b").arg(&path).env("PDK", crate::kit::KIT)
                .current_dir(&dir).output().expect("ngspice runs");
            let text = String::from_utf8_lossy(&out.stdout);
            let (_, network, noise) = report.levels.iter().find(|(h, _, _)| h.level == level).unwrap();
            let network = network.as_ref().unwrap();
            for n in noise {
                let key = format!("peak_n{}", n.node);
                let line = text.lines().find(|l| l.split_whitespace().next() == Some(key.as_str()))
                    .unwrap_or_else(|| panic!("{} has no {}: {}", path.display(), key, text));
                let v: f64 = line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
                assert!(close(n.wave.peak, v, 0.005), "{} held {}: {} against ngspice {}", network.names[n.node], level, n.wave.peak, v);
            }
        }
    }

    // ------------------------------------------------------------ Inputs

    #[test]
    fn floating_behind_a_disabled_driver() {
        let rows = vec![row("sg13g2_ebufn_2", "Z", "A=0 TE_B=1", Level::Open, 0.0, 5.1),
                        row("sg13g2_ebufn_2", "Z", "A=1 TE_B=0", Level::High, 1.2, 6.0),
                        row("sg13g2_ebufn_2", "Z", "A=0 TE_B=0", Level::Low, 1.0, 6.0)];
        let dir = build("float", &rows);
        let text = read("tests/cases/one_node.spef").replace("*2:Y O *D sg13g2_nand3_1", "*2:Z O *D sg13g2_ebufn_2").replace("*2:Y", "*2:Z");
        let mut r = request("one_node.spef", "v");
        r.state = Some("A=0 TE_B=1".into());
        let report = run(&dir, &text, &r).unwrap();
        assert!(report.text.contains("floats") && report.levels[0].2.is_empty(), "{}", report.text);
        r.state = None;
        assert_eq!(run(&dir, &text, &r).unwrap().levels.len(), 2);
    }

    #[test]
    fn bad_inputs_stop_with_their_reason() {
        let dir = build("bad", &nand3_rows());
        let text = read("tests/cases/one_node.spef");
        let r = request("one_node.spef", "v");
        let cases: Vec<(String, Request, &str)> = vec![
            (text.replace("*I *3:A I *L 0.003", "*I *3:A I"), request("one_node.spef", "v"), "r:A"),
            (text.replace("*I *3:A I *L 0.003", "*I *3:A I *D sg13g2_buf_8"), request("one_node.spef", "v"), "sg13g2_buf_8 pin A"),
            (text.replace(" *D sg13g2_nand3_1", ""), request("one_node.spef", "v"), "--driver"),
            (text.clone(), Request { driver: Some("sg13g2_buf_8:X".into()), ..request("one_node.spef", "v") }, "disagrees"),
            (text.clone(), Request { state: Some("A=1 B=1".into()), ..request("one_node.spef", "v") }, "not a state"),
            (text.clone(), request("one_node.spef", "w"), "net w"),
            (text.clone(), Request { aggr_slew: "40".into(), ..request("one_node.spef", "v") }, "unit"),
            (text.replace("2 *2:Y a:1 0.010", "2 *2:Y a:1 0.0x10"), request("one_node.spef", "v"), "one_node.spef:"),
        ];
        for (t, req, word) in cases {
            let e = run(&dir, &t, &req).unwrap_err();
            assert!(e.contains(word), "{word}: {e}");
        }
        let missing = build("missing", &[row("sg13g2_buf_8", "X", "A=1", Level::High, 0.1, 10.0)]);
        assert!(run(&missing, &text, &r).unwrap_err().contains("no holding results"));
    }

    // An aggressor net without a *D cell needs --aggr-driver.
    #[test]
    fn aggressor_drive_named() {
        let mut rows = nand3_rows();
        rows.push(row("sg13g2_buf_8", "X", "A=1", Level::High, 0.145, 10.8));
        rows.push(row("sg13g2_buf_8", "X", "A=0", Level::Low, 0.125, 10.8));
        let dir = build("aggressor", &rows);
        let text = read("tests/cases/bus3.spef").replace("*I u6:Y O *D sg13g2_nand3_1", "*I u6:Y O");
        let e = run(&dir, &text, &request("bus3.spef", "n7")).unwrap_err();
        assert!(e.contains("n6") && e.contains("--aggr-driver"), "{e}");
        let r = Request { aggr_driver: Some("sg13g2_buf_8:X".into()), ..request("bus3.spef", "n7") };
        let report = run(&dir, &text, &r).unwrap();
        assert!(report.text.contains("aggressor n6 from u6:Y: driven through 0.145 kOhm"), "{}", report.text);
        assert!(report.text.contains("aggressor n8 from u8:Y: driven through 0.849 kOhm"), "{}", report.text);
        let ideal = run(&dir, &text, &Request { aggr_driver: Some("ideal".into()), ..request("bus3.spef", "n7") }).unwrap();
        assert!(ideal.text.contains("aggressor n6 from u6:Y: ideal ramp"));
        let low = node(&ideal, Level::Low, "r7:A");
        assert!(close(low.devgan, node(&report, Level::Low, "r7:A").devgan, 1e-12));
    }

    #[test]
    fn receivers_from_pin_capacitance_and_ports() {
        let dir = build("pincap", &nand3_rows());
        let text = read("tests/cases/bus3.spef").replace("*I r7:A I *L 3.000", "*I r7:A I *D sg13g2_nand3_1");
        let base = run(&dir, &read("tests/cases/bus3.spef"), &request("bus3.spef", "n7")).unwrap();
        let pin = run(&dir, &text, &request("bus3.spef", "n7")).unwrap();
        let (a, b) = (node(&base, Level::Low, "r7:A"), node(&pin, Level::Low, "r7:A"));
        assert!(b.z[1].abs() < a.z[1].abs(), "2.754 fF replaces 3.0 fF");

        let port = read("tests/cases/bus3.spef").replace("*I r7:A I *L 3.000", "*P o7 O").replace("r7:A", "o7");
        assert!(run(&dir, &port, &request("bus3.spef", "n7")).unwrap_err().contains("--port-load"));
        let loaded = run(&dir, &port, &Request { port_load: Some("0.003pF".into()), ..request("bus3.spef", "n7") }).unwrap();
        assert!(close(node(&loaded, Level::Low, "o7").z[1], node(&base, Level::Low, "r7:A").z[1], 1e-3));
    }

    #[test]
    fn weakest_state_in_both_orders() {
        let mut rows = nand3_rows();
        let spef = spef::parse_spef(&read("tests/cases/bus3.spef"), "bus3.spef").unwrap();
        let (p, t) = (preset(), thresholds());
        for _ in 0..2 {
            let dir = build("weakest", &rows);
            let inputs = Inputs::read(&dir, &p, &t, &spef).unwrap();
            let held = levels(&inputs, &CellSpec::by_name("sg13g2_nand3_1").unwrap(), None).unwrap();
            assert_eq!((held[0].level, held[0].state.as_str()), (Level::Low, "A=1 B=1 C=1"));
            assert_eq!((held[1].level, held[1].state.as_str()), (Level::High, "A=0 B=1 C=1"));
            rows.reverse();
        }
    }

    // ------------------------------------------------------------ Input ports

    // n7 driven by input port i7: with --port-driver it takes the holding
    // model of that cell, and gives the values of the cell-driven net.
    #[test]
    fn port_driven_victim() {
        let dir = build("port-victim", &nand3_rows());
        let base = run(&dir, &read("tests/cases/bus3.spef"), &request("bus3.spef", "n7")).unwrap();
        let text = read("tests/cases/bus3.spef").replace("*I u7:Y O *D sg13g2_nand3_1", "*P i7 I").replace("u7:Y", "i7");
        let e = run(&dir, &text, &request("bus3.spef", "n7")).unwrap_err();
        assert!(e.contains("input port i7") && e.contains("--port-driver"), "{e}");
        let r = Request { port_driver: Some("sg13g2_nand3_1:Y".into()), ..request("bus3.spef", "n7") };
        let port = run(&dir, &text, &r).unwrap();
        assert!(port.text.contains("Victim driver sg13g2_nand3_1:Y at i7, an input port"), "{}", port.text);
        for level in [Level::Low, Level::High] {
            let (a, b) = (node(&base, level, "r7:A"), node(&port, level, "r7:A"));
            assert!(close(b.devgan, a.devgan, 1e-12) && close(b.estimates.two, a.estimates.two, 1e-12), "{level}");
        }
        let input = Request { port_driver: Some("sg13g2_nand3_1:A".into()), ..request("bus3.spef", "n7") };
        assert!(run(&dir, &text, &input).unwrap_err().contains("--port-driver"));
    }

    // Aggressor n6 driven by input port i6: --port-driver or --aggr-driver
    // gives it the strongest state toward the other rail.
    #[test]
    fn port_driven_aggressor() {
        let dir = build("port-aggressor", &nand3_rows());
        let base = run(&dir, &read("tests/cases/bus3.spef"), &request("bus3.spef", "n7")).unwrap();
        let text = read("tests/cases/bus3.spef").replace("*I u6:Y O *D sg13g2_nand3_1", "*P i6 I").replace("u6:Y", "i6");
        let e = run(&dir, &text, &request("bus3.spef", "n7")).unwrap_err();
        assert!(e.contains("aggressor net n6") && e.contains("input port i6") && e.contains("--port-driver") && e.contains("--aggr-driver"), "{e}");
        for r in [Request { port_driver: Some("sg13g2_nand3_1:Y".into()), ..request("bus3.spef", "n7") },
                  Request { aggr_driver: Some("sg13g2_nand3_1:Y".into()), ..request("bus3.spef", "n7") }] {
            let port = run(&dir, &text, &r).unwrap();
            assert!(port.text.contains("aggressor n6 from i6: driven through 0.849 kOhm"), "{}", port.text);
            let (a, b) = (node(&base, Level::Low, "r7:A"), node(&port, Level::Low, "r7:A"));
            assert!(close(b.estimates.two, a.estimates.two, 1e-12));
        }
    }

    // ------------------------------------------------------------ SPEF values

    // A negative, zero or not finite *L, and a negative or not finite
    // *D_NET total or capacitor, stop the run with the file and line.
    #[test]
    fn bad_spef_values_stop_with_their_line() {
        let dir = build("spef-values", &nand3_rows());
        let text = read("tests/cases/bus3.spef");
        let line_of = |t: &str, l: &str| t.lines().position(|x| x == l).unwrap() + 1;
        for (good, bad, says) in [
            ("*I r7:A I *L 3.000", "*I r7:A I *L -3.000", "negative"),
            ("*I r7:A I *L 3.000", "*I r7:A I *L 0", "zero"),
            ("*I r7:A I *L 3.000", "*I r7:A I *L nan", "not a finite number"),
            ("*I r7:A I *L 3.000", "*I r7:A I *L inf", "not a finite number"),
            ("*D_NET n7 14.200", "*D_NET n7 -14.200", "negative"),
            ("*D_NET n7 14.200", "*D_NET n7 nan", "not a finite number"),
            ("*D_NET n7 14.200", "*D_NET n7 inf", "not a finite number"),
            ("5 n7:5 0.800", "5 n7:5 -0.800", "negative"),
            ("5 n7:5 0.800", "5 n7:5 nan", "not a finite number"),
            ("5 n7:5 0.800", "5 n7:5 1e309", "not a finite number"),
            ("5 n7:4 r7:A 10", "5 n7:4 r7:A nan", "not a finite number"),
            ("5 n7:4 r7:A 10", "5 n7:4 r7:A 0", "zero"),
        ] {
            let t = text.replacen(good, bad, 1);
            let e = run(&dir, &t, &request("bus3.spef", "n7")).unwrap_err();
            assert!(e.starts_with(&format!("bus3.spef:{}:", line_of(&t, bad))) && e.contains(says), "{bad}: {e}");
        }
    }

    // Two lines with one index in one section name both lines. One index
    // in two sections, or in two nets, is no error.
    #[test]
    fn one_index_twice_in_a_section() {
        let dir = build("spef-index", &nand3_rows());
        let text = read("tests/cases/bus3.spef");
        let line_of = |t: &str, l: &str| t.lines().position(|x| x == l).unwrap() + 1;
        for (after, twice) in [("5 n7:5 0.800", "5 n7:5 0.100"), ("7 n7:5 s7:A 8", "7 n7:5 s7:A 8")] {
            let t = text.replacen(after, &format!("{}\n{}", after, twice), 1);
            let e = run(&dir, &t, &request("bus3.spef", "n7")).unwrap_err();
            let (first, second) = (line_of(&t, after), line_of(&t, after) + 1);
            assert!(e.starts_with(&format!("bus3.spef:{}:", second)) && e.contains(&format!("lines {} and {}", first, second)), "{e}");
        }
        assert!(run(&dir, &text, &request("bus3.spef", "n7")).is_ok());
    }

    // ------------------------------------------------------------ OpenRCX fixture

    // What OpenRCX writes: mapped names, pins and ports, couplings under
    // both nets with either node first, zero values and trailing blanks.
    #[test]
    fn openrcx_fixture_reads() {
        let path = "tests/fixtures/openrcx/xtalk_small.spef";
        let spef = spef::read_spef(Path::new(path)).unwrap();
        assert_eq!(spef.nets.len(), 39);
        let mut pairs: BTreeMap<(String, String), usize> = BTreeMap::new();
        for net in &spef.nets {
            for cap in net.caps.iter().filter(|c| c.other.is_some()) {
                let (a, b) = (cap.node.clone(), cap.other.clone().unwrap());
                *pairs.entry(if a < b { (a, b) } else { (b, a) }).or_default() += 1;
            }
        }
        assert_eq!(pairs.len(), 204);
        assert!(pairs.values().all(|&n| n == 2));
        let owners = spef.owners();
        for (a, b) in pairs.keys() {
            assert!(spef.owner(&owners, a).is_some() && spef.owner(&owners, b).is_some(), "{a} {b}");
        }
        let equal = spef.find_net("equal[3]").unwrap();
        assert_eq!(network::driving(equal).unwrap().node, "compare_3:Y");
        assert_eq!(equal.conns.iter().filter(|c| c.cell.as_deref() == Some("sg13g2_mux2_1")).count(), 1);

        // y[0] and its aggressors are driven by sg13g2_buf_8 into output ports
        let mut rows = nand3_rows();
        rows.push(row("sg13g2_buf_8", "X", "A=1", Level::High, 0.145, 10.8));
        rows.push(row("sg13g2_buf_8", "X", "A=0", Level::Low, 0.191, 9.9));
        let dir = build("openrcx", &rows);
        let r = Request { port_load: Some("5fF".into()), ..request(path, "y[0]") };
        let report = glitch(&dir, &preset(), &thresholds(), &spef, &r, 40.0).unwrap();
        assert!(report.text.contains("aggressor parity from drive_parity:X") && report.text.contains("aggressor y[1] from drive_1:X"), "{}", report.text);
        for (_, network, noise) in &report.levels {
            assert_eq!(network.as_ref().unwrap().victim_nodes().len(), 3);
            assert!(noise.iter().all(|n| n.wave.peak.abs() > 0.005));
        }
        assert!(glitch(&dir, &preset(), &thresholds(), &spef, &request(path, "y[0]"), 40.0).unwrap_err().contains("--port-load"));
        assert!(glitch(&dir, &preset(), &thresholds(), &spef, &request(path, "a_n[0]"), 40.0).unwrap_err().contains("sg13g2_inv_1"));
    }

    // Parallel capacitors of one pair add up before the listings are
    // compared.
    #[test]
    fn parallel_couplings_add_up() {
        let dir = build("parallel", &nand3_rows());
        let text = read("tests/cases/bus3.spef");
        let split = text.replacen("5 n6:1 n7:1 1.000", "5 n6:1 n7:1 0.600\n5b n6:1 n7:1 0.400", 1)
                        .replacen("6 n7:1 n6:1 1.000", "6 n7:1 n6:1 0.300\n6b n7:1 n6:1 0.700", 1);
        let r = request("bus3.spef", "n7");
        let (a, b) = (run(&dir, &text, &r).unwrap(), run(&dir, &split, &r).unwrap());
        assert!(close(node(&b, Level::Low, "r7:A").z[0], node(&a, Level::Low, "r7:A").z[0], 1e-12));
        let short = split.replacen("6b n7:1 n6:1 0.700", "6b n7:1 n6:1 0.200", 1);
        assert!(run(&dir, &short, &r).unwrap_err().contains("under net"));
    }

    // Just past each chord point, and beyond the last.
    #[test]
    fn chord_point_by_glitch_size() {
        let vdd = 1.08;
        for (k, d) in DELTAS.iter().enumerate() {
            assert_eq!(chord_point(d * vdd * 0.999, vdd), k);
            assert_eq!(chord_point(-d * vdd * 0.999, vdd), k);
            assert_eq!(chord_point(d * vdd * 1.001, vdd), (k + 1).min(DELTAS.len() - 1));
        }
        assert_eq!(chord_point(0.9, vdd), DELTAS.len() - 1);
    }

    // The chord follows the driver's glitch: bus3 held low glitches by a
    // quarter of the supply at the driver, so the 0.35 chord is taken.
    #[test]
    fn chord_follows_the_glitch() {
        let dir = build("chord", &nand3_rows());
        let report = run(&dir, &read("tests/cases/bus3.spef"), &request("tests/cases/bus3.spef", "n7")).unwrap();
        for (held, _, noise) in &report.levels {
            let driver = noise.iter().find(|n| n.node == report.levels[0].1.as_ref().unwrap().driver).unwrap();
            let peak = driver.estimates.three.unwrap();
            assert_eq!(held.point, chord_point(peak, 1.08), "{} held {}", peak, held.level);
            if held.point > 0 { assert!(peak.abs() > DELTAS[held.point - 1] * 1.08); }
        }
        assert_eq!(report.levels[0].0.point, 3);
        assert!(report.text.contains("chord at 0.35 of the supply"));
    }

    #[test]
    fn values_with_units() {
        assert_eq!(parse_time_ps("40ps").unwrap(), 40.0);
        assert_eq!(parse_time_ps("0.04ns").unwrap(), 40.0);
        assert!(parse_time_ps("40").is_err() && parse_time_ps("-1ps").is_err() && parse_time_ps("xps").is_err());
        assert_eq!(parse_cap_ff("5fF").unwrap(), 5.0);
        assert_eq!(parse_cap_ff("0.005pF").unwrap(), 5.0);
        assert!(parse_cap_ff("5").is_err());
        assert!(parse_state("A=1 B=2").is_err() && parse_state("A=1 A=0").is_err() && parse_state("").is_err());
        assert!(parse_cell_pin("sg13g2_nand3_1:A", "--driver").is_err() && parse_cell_pin("nokit_inv:Y", "--driver").is_err());
        assert_eq!(parse_cell_pin("sg13g2_nand3_1:Y", "--driver").unwrap().output, "Y");
    }

    // Values not finite are named so, not as negative.
    #[test]
    fn values_not_finite() {
        for text in ["nanps", "infps", "1e309ps", "-infps"] {
            let e = parse_time_ps(text).unwrap_err();
            assert!(e.contains("not a finite number"), "{text}: {e}");
        }
        assert!(parse_cap_ff("nanfF").unwrap_err().contains("not a finite number"));
        assert!(parse_time_ps("-1ps").unwrap_err().contains("negative"));
    }

    // Just past each end of the slew and capacitance ranges.
    #[test]
    fn ranges_just_past_each_end() {
        assert_eq!(parse_time_ps("1ps").unwrap(), 1.0);
        assert_eq!(parse_time_ps("100ns").unwrap(), 1e5);
        for text in ["0.999ps", "100.001ns", "1e-300ps", "1e300ps", "0ps"] {
            let e = parse_time_ps(text).unwrap_err();
            assert!(e.contains(SLEW_RANGE_TEXT), "{text}: {e}");
        }
        assert_eq!(parse_cap_ff("0.001fF").unwrap(), 1e-3);
        assert_eq!(parse_cap_ff("100pF").unwrap(), 1e5);
        for text in ["0.000999fF", "100.001pF", "0fF"] {
            let e = parse_cap_ff(text).unwrap_err();
            assert!(e.contains(CAP_RANGE_TEXT), "{text}: {e}");
        }
    }

    #[test]
    fn pin_capacitance_smaller_of_rise_and_fall() {
        let dir = std::env::temp_dir().join(format!("ovnix-pincap-{}", std::process::id()));
        let p = dir.join("pincap.csv");
        write_file(&p, &format!("{}\nhot-slow,c,A,,,2.0,3.0\nhot-slow,c,B,,,3.0,2.5\nhot-slow,c,Z,A=1 E=1,1.026,7.3,7.3\n", PINCAP_HEADER)).unwrap();
        let m = read_pincaps(&p, "hot-slow").unwrap();
        assert_eq!((m[&("c".into(), "A".into())], m[&("c".into(), "B".into())]), (2.0, 2.5));
        assert!(!m.contains_key(&("c".into(), "Z".into())));
        for body in ["preset,cell\n".to_string(), format!("{}\nhot-slow,c,A,,,2.0\n", PINCAP_HEADER), format!("{}\nhot-slow,c,A,,,x,2\n", PINCAP_HEADER),
                     format!("{}\nhot-slow,c,A,,,0,2\n", PINCAP_HEADER), format!("{}\nhot-slow,c,Z,A=1,1.0,0,2\n", PINCAP_HEADER),
                     format!("{}\nhot-slow,c,A,,,nan,2\n", PINCAP_HEADER), format!("{}\ntypical,c,A,,,2.0,2.0\n", PINCAP_HEADER),
                     format!("{}\nhot-slow,c,A,,,2.0,2.0\nhot-slow,c,A,,,2.5,2.5\n", PINCAP_HEADER)] {
            write_file(&p, &body).unwrap();
            assert!(read_pincaps(&p, "hot-slow").is_err(), "{body}");
        }
        assert!(read_pincaps(&dir.join("none.csv"), "hot-slow").is_err());
    }

    // ------------------------------------------------------------ Tie cells

    // A tie cell holds one level, so its net has one row, and a net it
    // drives never switches: its couplings are ground capacitance of the
    // victim, as the same SPEF with them moved to ground gives.
    #[test]
    fn tie_cell_victim_and_quiet_aggressor() {
        let mut rows = nand3_rows();
        rows.push(row("sg13g2_tiehi", "L_HI", "", Level::High, 1.9, 1.2));
        rows.push(row("sg13g2_tielo", "L_LO", "", Level::Low, 1.4, 1.1));
        let dir = build("tie", &rows);
        let text = read("tests/cases/bus3.spef");

        let victim = text.replace("*I u7:Y O *D sg13g2_nand3_1", "*I u7:L_HI O *D sg13g2_tiehi").replace("u7:Y", "u7:L_HI");
        let report = run(&dir, &victim, &request("bus3.spef", "n7")).unwrap();
        assert_eq!(report.levels.iter().map(|(h, _, _)| h.level).collect::<Vec<_>>(), [Level::High]);
        let one = run(&dir, &victim, &Request { state: Some(String::new()), ..request("bus3.spef", "n7") }).unwrap();
        assert_eq!(one.levels.len(), 1);

        let tie = text.replace("*I u6:Y O *D sg13g2_nand3_1", "*I u6:L_LO O *D sg13g2_tielo").replace("u6:Y", "u6:L_LO");
        let mut moved = text.clone();
        for (coupling, ground) in [("6 n7:1 n6:1 1.000", "6 n7:1 1.000"), ("7 n7:2 n6:2 1.200", "7 n7:2 1.200"),
                                   ("8 n7:3 n6:3 1.200", "8 n7:3 1.200"), ("9 n7:4 n6:4 1.000", "9 n7:4 1.000")] {
            moved = moved.replacen(coupling, ground, 1);
        }
        for line in ["5 n6:1 n7:1 1.000\n", "6 n6:2 n7:2 1.200\n", "7 n6:3 n7:3 1.200\n", "8 n6:4 n7:4 1.000\n"] {
            moved = moved.replacen(line, "", 1);
        }
        let quiet = run(&dir, &tie, &request("bus3.spef", "n7")).unwrap();
        let grounded = run(&dir, &moved, &request("bus3.spef", "n7")).unwrap();
        assert!(quiet.text.contains("aggressor n6 from u6:L_LO: quiet"), "{}", quiet.text);
        for level in [Level::Low, Level::High] {
            let (a, b) = (node(&quiet, level, "r7:A"), node(&grounded, level, "r7:A"));
            assert!(close(a.devgan, b.devgan, 1e-12) && close(a.estimates.two, b.estimates.two, 1e-12), "{level}: {} {}", a.devgan, b.devgan);
        }
        let driven = run(&dir, &text, &request("bus3.spef", "n7")).unwrap();
        assert!(node(&driven, Level::Low, "r7:A").devgan > 1.5 * node(&quiet, Level::Low, "r7:A").devgan);
    }
}
