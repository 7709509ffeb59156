// ----------------------------------------------------------------------------
// noise/glitch.rs    The glitch command
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::{analyse, sheehan::Form, NodeNoise};
use crate::cells::CellSpec;
use crate::hold::{self, HoldRow, Level, DELTAS};
use crate::liberty::Thresholds;
use crate::network::{self, AggressorDrive, Drive, Kind, Network, Role, Setup, Terminal};
use crate::files::write_file;
use crate::nldm::PINCAP_HEADER;
use crate::preset::Preset;
use crate::spef::{self, Conn, ConnKind, Spef};
use crate::context::Context;

// ---------------------------------------------------------------- Arguments

pub struct Request {
    pub spef:        PathBuf,
    pub victim:      String,
    pub driver:      Option<String>,
    pub aggr_slew:   String,
    pub state:       Option<String>,
    pub aggr_driver: Option<String>,
    pub port_load:   Option<String>,
    pub write_deck:  Option<PathBuf>,
}

// A number with one of its units, each with its factor to Ovnix units.
fn with_unit(text: &str, units: &[(&str, f64)], what: &str) -> Result<f64, String> {
    let t = text.trim().to_ascii_lowercase();
    let example = units.iter().map(|(u, _)| format!("1{}", u)).collect::<Vec<_>>().join(" or ");
    let (number, factor) = units.iter().find_map(|(u, f)| t.strip_suffix(u).map(|n| (n, *f)))
        .ok_or_else(|| format!("{} '{}' has no unit: write it as {}", what, text, example))?;
    let v: f64 = number.trim().parse().map_err(|_| format!("{} '{}' is not a number with its unit", what, text))?;
    if !(v.is_finite() && v >= 0.0) { return Err(format!("{} '{}' is negative", what, text)); }
    Ok(v * factor)
}

// A time with its unit: 40ps, 0.04ns.
pub fn parse_time_ps(text: &str) -> Result<f64, String> {
    let v = with_unit(text, &[("ps", 1.0), ("ns", 1e3)], "time")?;
    if v == 0.0 { return Err(format!("time '{}' is not positive", text)); }
    Ok(v)
}

// A capacitance with its unit: 5fF, 0.005pF.
pub fn parse_cap_ff(text: &str) -> Result<f64, String> {
    with_unit(text, &[("ff", 1.0), ("pf", 1e3)], "capacitance")
}

// CELL:PIN, the pin being the cell's output.
pub fn parse_cell_pin(text: &str) -> Result<CellSpec, String> {
    let (cell, pin) = text.split_once(':').ok_or_else(|| format!("driver '{}': expected CELL:PIN", text))?;
    let spec = CellSpec::by_name(cell)?;
    if pin != spec.output {
        return Err(format!("driver '{}': the output of {} is {}", text, cell, spec.output));
    }
    Ok(spec)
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

// ---------------------------------------------------------------- Models

// A cell output needs hold rows at the preset.
fn has_rows(rows: &[HoldRow], cell: &CellSpec, source: &Path) -> Result<(), String> {
    if !rows.iter().any(|r| r.cell == cell.name && r.output == cell.output) {
        return Err(format!("{}: no holding results for {} (run ovnix hold --cells {})", source.display(), cell.name, cell.name));
    }
    Ok(())
}

fn drive_of(row: &HoldRow) -> Drive {
    Drive { r_kohm: row.r_kohm.expect("a held level has a resistance")[0], cout_ff: row.cout_ff }
}

// Input pin capacitance of Ovnix's merged file: cell and pin to fF. Of rise
// and fall the smaller is taken, which errs toward more noise. Rows of an
// open three-state output, with a state, are no receiver's.
pub fn read_pincaps(path: &Path) -> Result<BTreeMap<(String, String), f64>, String> {
    let mut out = BTreeMap::new();
    for line in hold::csv_lines(path, PINCAP_HEADER, 7, "pin capacitance (run ovnix lib)")? {
        let f = line.fields();
        let value = |text: &str| -> Result<f64, String> {
            let v: f64 = text.parse().map_err(|_| line.bad(path, "capacitance is not a number"))?;
            if !(v.is_finite() && v > 0.0) { return Err(line.bad(path, "capacitance is not positive")); }
            Ok(v)
        };
        let (rise, fall) = (value(f[5])?, value(f[6])?);
        if !f[3].is_empty() { continue; }
        out.insert((f[1].to_string(), f[2].to_string()), rise.min(fall));
    }
    Ok(out)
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

pub fn levels(all: &[HoldRow], cell: &CellSpec, state: Option<&str>, preset: &Preset, thresholds: &Thresholds) -> Result<Vec<Held>, String> {
    let rows: Vec<&HoldRow> = all.iter().filter(|r| r.cell == cell.name && r.output == cell.output).collect();
    let held = |row: &HoldRow| -> Held {
        let (swing, span) = match row.level {
            Level::Low => (preset.vdd, thresholds.slew_span_rise()),
            _ => (-preset.vdd, thresholds.slew_span_fall()),
        };
        Held { level: row.level, state: row.state.clone(), chords: row.r_kohm, cout_ff: row.cout_ff, swing, slew_span: span, point: 0 }
    };
    if let Some(text) = state {
        let wanted = parse_state(text)?;
        let row = rows.iter().find(|r| parse_state(&r.state).ok().as_ref() == Some(&wanted)).ok_or_else(|| {
            let states: Vec<&str> = rows.iter().map(|r| r.state.as_str()).collect();
            format!("state '{}' is not a state of {}: the states are {}", text, cell.name, states.join(", "))
        })?;
        return Ok(vec![held(row)]);
    }
    let mut out = Vec::new();
    for level in [Level::Low, Level::High] {
        let row = hold::weakest(all, cell.name, cell.output, level)
            .ok_or_else(|| format!("{} output {} has no state held {}", cell.name, cell.output, level))?;
        out.push(held(row));
    }
    Ok(out)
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
    print!("{}", report.text);
    if report.levels.iter().any(|(_, _, noise)| !noise.is_empty()) {
        let dir = ctx.build.join("glitch").join(preset.name);
        let stem = file_stem(&request.victim);
        write_file(&dir.join(format!("{}.csv", stem)), &report.rows)?;
        write_file(&dir.join(format!("{}.wave.csv", stem)), &report.waves)?;
        println!("\nWritten: {}/{}.csv and {}.wave.csv", dir.display(), stem, stem);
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
    let driver_conn = network::driving(victim)?;
    let cell = driver_cell(driver_conn, request.driver.as_deref(), spef.delimiter)?;

    // Holding results
    let holding = hold::holding_path(build, preset.name);
    let all_rows = hold::read_holding(&holding)?;
    if let Some(r) = all_rows.iter().find(|r| r.preset != preset.name) {
        return Err(format!("{}: row of {} names preset {}, not {}", holding.display(), r.cell, r.preset, preset.name));
    }
    has_rows(&all_rows, &cell, &holding)?;
    let aggressor_given = match request.aggr_driver.as_deref() {
        None => None,
        Some("ideal") => Some(None),
        Some(text) => Some(Some(parse_cell_pin(text)?)),
    };
    let port_load = request.port_load.as_deref().map(parse_cap_ff).transpose()?;

    // Receivers
    let pincap_path = build.join("lib").join(preset.name).join("pincap.csv");
    let pincaps = std::cell::OnceCell::new();
    let receiver = |c: &Conn| -> Result<f64, String> {
        if let Some(ff) = c.load_ff { return Ok(ff); }
        if c.kind == ConnKind::Port {
            return port_load.ok_or_else(|| "the output port has no *L: give --port-load".to_string());
        }
        let Some(cell) = &c.cell else {
            return Err("capacitance is known from neither *L nor a *D cell".into());
        };
        let pin = c.node.rsplit_once(spef.delimiter).map(|(_, p)| p).unwrap_or("");
        if pincaps.get().is_none() { let _ = pincaps.set(read_pincaps(&pincap_path)?); }
        pincaps.get().unwrap().get(&(cell.clone(), pin.to_string())).copied().ok_or_else(|| {
            format!("{} pin {} is not in {}", cell, pin, pincap_path.display())
        })
    };

    let mut text = String::new();
    let mut rows = format!("{}\n", ROWS_HEADER);
    let mut waves = format!("{}\n", WAVES_HEADER);
    let mut levels_out = Vec::new();
    writeln!(text, "Glitch on net {} at {}, from {}", victim.name, preset, spef.source).unwrap();
    writeln!(text, "Victim driver {}:{} at {}", cell.name, cell.output, driver_conn.node).unwrap();

    for mut held in levels(&all_rows, &cell, request.state.as_deref(), preset, thresholds)? {
        let delta = slew_ps / held.slew_span;
        let direction = if held.swing > 0.0 { "rise" } else { "fall" };
        writeln!(text).unwrap();
        let Some(chords) = held.chords else {
            writeln!(text, "State {}: the output is open, so the victim floats and has no bound", held.state).unwrap();
            levels_out.push((held, None, Vec::new()));
            continue;
        };

        // Aggressors toward the other rail, at their strongest state
        let aggressor_level = if held.swing > 0.0 { Level::High } else { Level::Low };
        let aggressor = |net: &spef::Net, conn: &Conn| -> Result<AggressorDrive, String> {
            let spec = match (&aggressor_given, &conn.cell) {
                (Some(None), _) => return Ok(AggressorDrive::Ideal),
                (_, Some(_)) => driver_cell(conn, None, spef.delimiter).map_err(|e| format!("aggressor net {}: {}", net.name, e))?,
                (Some(Some(spec)), None) => *spec,
                (None, None) => return Err(format!("aggressor net {} has no *D cell at {}: name one with --aggr-driver CELL:PIN or ideal", net.name, conn.node)),
            };
            has_rows(&all_rows, &spec, &holding)?;
            let row = hold::strongest(&all_rows, spec.name, spec.output, aggressor_level)
                .ok_or_else(|| format!("{} has no state held {}", spec.name, aggressor_level))?;
            Ok(AggressorDrive::Driven(drive_of(row)))
        };

        // Victim chord for the driver's own glitch, at most one pass a point
        let drive = Drive { r_kohm: chords[held.point], cout_ff: held.cout_ff };
        let setup = Setup { victim: drive, aggressor: &aggressor, receiver: &receiver };
        let mut network = network::assemble(spef, &victim.name, &setup)?;
        let mut noise = Vec::new();
        if coupled(&network) {
            noise = chord_noise(&mut network, &chords, &mut held.point, held.swing, delta, preset.vdd)?;
        }
        let drive = Drive { r_kohm: chords[held.point], cout_ff: held.cout_ff };

        writeln!(text, "Held {}, state {}: chord at {:.2} of the supply {:.3} kOhm, Cout {:.3} fF. Aggressors {}, slew {} ps, ramp {:.2} ps",
                 held.level, held.state, DELTAS[held.point], drive.r_kohm, drive.cout_ff, direction, slew_ps, delta).unwrap();
        for a in &network.aggressors {
            let how = match a.drive {
                Some(AggressorDrive::Driven(d)) => format!("driven through {:.3} kOhm with {:.3} fF", d.r_kohm, d.cout_ff),
                Some(AggressorDrive::Ideal) => "ideal ramp".to_string(),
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
pub fn chord_noise(network: &mut Network, chords: &[f64; 4], point: &mut usize, swing: f64, delta: f64, vdd: f64)
                   -> Result<Vec<NodeNoise>, String> {
    let mut noise = Vec::new();
    for _ in 0..DELTAS.len() {
        network.set_holding(chords[*point]);
        noise = analyse(network, swing, delta)?;
        let at_driver = noise.iter().find(|n| n.node == network.driver).expect("the driver is a victim node");
        let next = chord_point(at_driver.estimates.three.unwrap_or(at_driver.estimates.two), vdd).max(*point);
        if next == *point { break; }
        *point = next;
    }
    Ok(noise)
}

// Some coupling capacitor joins the victim to another net or the ramp.
fn coupled(network: &Network) -> bool {
    network.elements.iter().any(|e| e.kind == Kind::Capacitor && e.role == Role::Coupling
        && [e.a, e.b].iter().filter(|t| matches!(t, Terminal::Node(k) if network.is_victim(*k))).count() == 1)
}

// The victim driver's cell: --driver, or the *D of its connection, which
// must agree where both are given.
fn driver_cell(conn: &Conn, given: Option<&str>, delimiter: char) -> Result<CellSpec, String> {
    let from_file = conn.cell.as_deref();
    let spec = match (given, from_file) {
        (Some(g), _) => parse_cell_pin(g)?,
        (None, Some(c)) => CellSpec::by_name(c).map_err(|e| format!("{} (line {}): {}", conn.node, conn.line, e))?,
        (None, None) => return Err(format!("{} (line {}) names no *D cell: give --driver CELL:PIN", conn.node, conn.line)),
    };
    if let Some(c) = from_file {
        if c != spec.name {
            return Err(format!("--driver {} disagrees with *D {} of {} (line {})", spec.name, c, conn.node, conn.line));
        }
    }
    if conn.kind == ConnKind::Pin {
        let pin = conn.node.rsplit_once(delimiter).map(|(_, p)| p).unwrap_or("");
        if pin != spec.output {
            return Err(format!("{} drives from pin {}, but the output of {} is {}", conn.node, pin, spec.name, spec.output));
        }
    }
    Ok(spec)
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
    let mut s = format!("\n  {:<w$} {:>9} {:>9} {:>9} {:>9} {:>9} {:<9} {:>6} {:>9} {:>2} {:>9}\n", "node",
        "Devgan mV", "one mV", "bracket", "two mV", "three mV", "form", "rho", "wave mV", "q", "at ps", w = width);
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
        s += &format!("  {:<w$} {:>9} {:>9} {:>9} {:>9} {:>9} {:<9} {:>6.3} {:>9} {:>2} {:>9.1}\n", network.names[n.node],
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

fn file_stem(net: &str) -> String {
    net.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' || c == '.' { c } else { '_' }).collect()
}


#[cfg(test)]
pub mod tests {
    use super::*;

    fn close(a: f64, b: f64, tol: f64) -> bool { (a - b).abs() <= tol * b.abs().max(1e-30) }

    fn preset() -> Preset { Preset::by_name("hot-slow").unwrap() }

    fn thresholds() -> Thresholds {
        Thresholds { input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5,
                     slew_lower_rise: 0.2, slew_lower_fall: 0.2, slew_upper_rise: 0.8, slew_upper_fall: 0.8 }
    }

    fn row(cell: &str, output: &str, state: &str, level: Level, r0: f64, cout: f64) -> HoldRow {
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
                  aggr_driver: None, port_load: None, write_deck: None }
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
        for _ in 0..2 {
            let held = levels(&rows, &CellSpec::by_name("sg13g2_nand3_1").unwrap(), None, &preset(), &thresholds()).unwrap();
            assert_eq!((held[0].level, held[0].state.as_str()), (Level::Low, "A=1 B=1 C=1"));
            assert_eq!((held[1].level, held[1].state.as_str()), (Level::High, "A=0 B=1 C=1"));
            rows.reverse();
        }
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
        assert!(parse_cell_pin("sg13g2_nand3_1:A").is_err() && parse_cell_pin("nokit_inv:Y").is_err());
    }

    #[test]
    fn pin_capacitance_smaller_of_rise_and_fall() {
        let dir = std::env::temp_dir().join(format!("ovnix-pincap-{}", std::process::id()));
        let p = dir.join("pincap.csv");
        write_file(&p, &format!("{}\nhot-slow,c,A,,,2.0,3.0\nhot-slow,c,B,,,3.0,2.5\nhot-slow,c,Z,A=1 E=1,1.026,7.3,7.3\n", PINCAP_HEADER)).unwrap();
        let m = read_pincaps(&p).unwrap();
        assert_eq!((m[&("c".into(), "A".into())], m[&("c".into(), "B".into())]), (2.0, 2.5));
        assert!(!m.contains_key(&("c".into(), "Z".into())));
        for body in ["preset,cell\n".to_string(), format!("{}\nhot-slow,c,A,,,2.0\n", PINCAP_HEADER), format!("{}\nhot-slow,c,A,,,x,2\n", PINCAP_HEADER),
                     format!("{}\nhot-slow,c,A,,,0,2\n", PINCAP_HEADER), format!("{}\nhot-slow,c,Z,A=1,1.0,0,2\n", PINCAP_HEADER)] {
            write_file(&p, &body).unwrap();
            assert!(read_pincaps(&p).is_err(), "{body}");
        }
        assert!(read_pincaps(&dir.join("none.csv")).is_err());
    }
}
