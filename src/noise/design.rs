// ----------------------------------------------------------------------------
// noise/design.rs    Glitch on every coupled net of a design
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use super::glitch::{self, Choices, Inputs};
use super::sheehan::Form;
use super::{Detail, NodeNoise};
use crate::console;
use crate::context::Context;
use crate::files::write_file;
use crate::hold::{Level, DELTAS};
use crate::liberty::Thresholds;
use crate::network;
use crate::progress::Progress;
use crate::spef::{self, ConnKind, Net};
use crate::spice::peak::{allowance, PEAK_FLOOR_V, PEAK_SHARE};

// ---------------------------------------------------------------- Noise failure

// A peak within the glitch allowance of the receivers' delay threshold
// (architecture 9.2).
pub fn noise_failure(peak_v: f64, threshold_v: f64) -> bool {
    peak_v.abs() >= threshold_v - allowance(peak_v)
}

// Distance from the held rail to the receivers' input delay threshold.
pub fn threshold_v(level: Level, thresholds: &Thresholds, vdd: f64) -> f64 {
    match level {
        Level::High => (1.0 - thresholds.input_fall) * vdd,
        _ => thresholds.input_rise * vdd,
    }
}

// ---------------------------------------------------------------- Rows

// The worst node of one net at one held level. Its peak is the
// three-moment one, or the two-moment one where no form matches.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub net:         String,
    pub level:       Level,
    pub cell:        String,
    pub pin:         String,
    pub driver:      String,
    pub port:        bool,
    pub state:       String,
    pub chord:       f64,
    pub r_kohm:      f64,
    pub node:        String,
    pub devgan_v:    f64,
    pub peak_v:      f64,
    pub form:        Form,
    pub threshold_v: f64,
    pub failure:     bool,
}

impl Row {
    pub fn moments(&self) -> usize { if self.form == Form::None { 2 } else { 3 } }
}

// A net, or one held level of it, that has no row, with its reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Skip {
    pub net:    String,
    pub level:  Option<Level>,
    pub reason: String,
}

#[derive(Debug, Clone)]
pub struct Design {
    pub coupled: usize,
    pub rows:    Vec<Row>,
    pub skipped: Vec<Skip>,
}

impl Design {
    pub fn analysed(&self) -> usize { self.rows.iter().map(|r| &r.net).collect::<BTreeSet<_>>().len() }

    pub fn failures(&self) -> usize { self.rows.iter().filter(|r| r.failure).map(|r| &r.net).collect::<BTreeSet<_>>().len() }
}

fn level_order(level: Level) -> u8 {
    match level { Level::Low => 0, Level::High => 1, Level::Open => 2 }
}

// Largest |peak| first. Ties go by net name, then low before high.
pub fn sort_rows(rows: &mut [Row]) {
    rows.sort_by(|a, b| b.peak_v.abs().total_cmp(&a.peak_v.abs())
        .then_with(|| a.net.cmp(&b.net))
        .then_with(|| level_order(a.level).cmp(&level_order(b.level))));
}

pub fn peak_of(n: &NodeNoise) -> f64 { n.estimates.three.unwrap_or(n.estimates.two) }

// The node of largest |peak|, the first of equal ones.
pub fn worst_node(noise: &[NodeNoise]) -> Option<&NodeNoise> {
    noise.iter().fold(None, |best: Option<&NodeNoise>, n| match best {
        Some(b) if peak_of(b).abs() >= peak_of(n).abs() => Some(b),
        _ => Some(n),
    })
}

// SPEF escapes removed, as --victim takes a name.
pub fn plain(name: &str) -> String { name.replace('\\', "") }

// ---------------------------------------------------------------- One net

// Every held level of one net, as rows or as reasons. Nothing here stops
// the run.
pub fn net_rows(inputs: &Inputs, choices: &Choices, net: &Net) -> (Vec<Row>, Vec<Skip>) {
    let name = plain(&net.name);
    let whole = |reason: String| (Vec::new(), vec![Skip { net: name.clone(), level: None, reason }]);

    // Driver and its levels
    let conn = match network::driving(net) {
        Ok(c) => c,
        Err(e) => return whole(e),
    };
    if conn.kind == ConnKind::Pin && conn.cell.is_none() {
        return whole(format!("driver {} (line {}) names no *D cell", conn.node, conn.line));
    }
    let cell = match glitch::victim_cell(inputs, choices, conn, None) {
        Ok(c) => c,
        Err(e) => return whole(format!("driver: {}", e)),
    };
    if let Err(e) = glitch::has_rows(&inputs.rows, &cell, &inputs.holding) {
        return whole(format!("driver cell not held: {}", e));
    }
    let helds = match glitch::levels(inputs, &cell, None) {
        Ok(h) => h,
        Err(e) => return whole(e),
    };

    let mut rows = Vec::new();
    let mut skipped = Vec::new();
    for mut held in helds {
        let level = held.level;
        let skip = |reason: String| Skip { net: name.clone(), level: Some(level), reason };
        let (network, noise) = match glitch::level_noise(inputs, choices, net, &mut held, Detail::Peaks) {
            Ok(x) => x,
            Err(e) => { skipped.push(skip(e)); continue; }
        };
        let Some(worst) = worst_node(&noise) else {
            skipped.push(skip("no coupling capacitance in its network".into()));
            continue;
        };
        let peak = peak_of(worst);
        if !(peak.is_finite() && worst.devgan.is_finite()) {
            skipped.push(skip(format!("node {}: peak {} V or bound {} V is not a finite number", network.names[worst.node], peak, worst.devgan)));
            continue;
        }
        let threshold = threshold_v(level, inputs.thresholds, inputs.preset.vdd);
        rows.push(Row {
            net: name.clone(), level, cell: cell.name.to_string(), pin: cell.output.to_string(), driver: conn.node.clone(),
            port: conn.kind == ConnKind::Port,
            state: held.state.clone(), chord: DELTAS[held.point], r_kohm: held.chords.map(|c| c[held.point]).unwrap_or(f64::NAN),
            node: plain(&network.names[worst.node]), devgan_v: worst.devgan, peak_v: peak, form: worst.estimates.form,
            threshold_v: threshold, failure: noise_failure(peak, threshold),
        });
    }

    // One reason for the net where every level fails alike
    if rows.is_empty() && skipped.len() > 1 && skipped.iter().all(|k| k.reason == skipped[0].reason) {
        skipped = vec![Skip { net: name.clone(), level: None, reason: skipped[0].reason.clone() }];
    }

    // Disabled three-state states
    let open: Vec<&str> = inputs.rows.iter()
        .filter(|r| r.cell == cell.name && r.output == cell.output && r.level == Level::Open)
        .map(|r| r.state.as_str()).collect();
    if !open.is_empty() {
        skipped.push(Skip { net: name.clone(), level: Some(Level::Open), reason: format!(
            "floating behind the disabled three-state output {}:{} in state {}: no resistive path to a rail, no bound",
            cell.name, cell.output, open.join(" and ")) });
    }
    (rows, skipped)
}

// ---------------------------------------------------------------- Design

// Every net with a coupling capacitance, in parallel, each net's work its own.
pub fn design(inputs: &Inputs, choices: &Choices, tick: &(dyn Fn() + Sync)) -> Result<Design, String> {
    let spef = inputs.spef;
    let victims: Vec<&Net> = spef.nets.iter().filter(|n| inputs.couplings.coupled(&n.name)).collect();

    // Driver cells, looked up once before the nets run
    for net in &spef.nets {
        for c in net.conns.iter().filter(|c| network::is_driver(c)) {
            if let Some(cell) = &c.cell { let _ = glitch::named_cell(inputs, choices, c, cell); }
        }
    }

    // Pin capacitance, where a receiver needs it
    let needs = spef.nets.iter().flat_map(|n| &n.conns)
        .any(|c| !network::is_driver(c) && c.kind == ConnKind::Pin && c.load_ff.is_none() && c.cell.is_some());
    if needs { inputs.pincaps()?; }

    let results: Vec<(Vec<Row>, Vec<Skip>)> = victims.par_iter().map(|net| {
        let result = net_rows(inputs, choices, net);
        tick();
        result
    }).collect();
    let mut rows: Vec<Row> = Vec::new();
    let mut skipped: Vec<Skip> = Vec::new();
    for (r, s) in results { rows.extend(r); skipped.extend(s); }
    sort_rows(&mut rows);
    skipped.sort_by(|a, b| a.net.cmp(&b.net).then_with(|| a.level.map(level_order).cmp(&b.level.map(level_order))));
    Ok(Design { coupled: victims.len(), rows, skipped })
}

// ---------------------------------------------------------------- Text

fn form_name(form: Form) -> &'static str {
    match form { Form::TwoPole { .. } => "two-pole", Form::Gamma { .. } => "gamma", Form::None => "none" }
}

fn level_text(level: Option<Level>) -> String { level.map(|l| l.to_string()).unwrap_or_else(|| "-".into()) }

pub fn summary(design: &Design) -> String {
    let analysed = design.analysed();
    format!("{} nets with a nonzero coupling, {} analysed, {} not analysed, {} noise failures",
            design.coupled, analysed, design.coupled - analysed, design.failures())
}

pub fn text(design: &Design, inputs: &Inputs, choices: &Choices) -> String {
    let (preset, t) = (inputs.preset, inputs.thresholds);
    let mut s = String::new();
    let name = if inputs.spef.design.is_empty() { "with no *DESIGN name".to_string() } else { inputs.spef.design.clone() };
    writeln!(s, "Glitch on every coupled net of design {} at {}, from {}", name, preset, inputs.spef.source).unwrap();
    writeln!(s, "Aggressor slew {} ps, ramp {:.2} ps rising and {:.2} ps falling.", choices.slew_ps,
             choices.slew_ps / t.slew_span_rise(), choices.slew_ps / t.slew_span_fall()).unwrap();
    writeln!(s, "A net is a noise failure where |peak| >= threshold - max({} % of |peak|, {} mV), the threshold being {:.2} mV above",
             PEAK_SHARE * 100.0, PEAK_FLOOR_V * 1e3, threshold_v(Level::Low, t, preset.vdd) * 1e3).unwrap();
    writeln!(s, "the low rail and {:.2} mV below the high rail, at the kit's input delay thresholds of {} % and {} % of {} V.",
             threshold_v(Level::High, t, preset.vdd) * 1e3, t.input_rise * 100.0, t.input_fall * 100.0, preset.vdd).unwrap();
    writeln!(s, "Rows are sorted by |peak|, the largest first.\n").unwrap();

    // Rows
    let driver = |r: &Row| format!("{}:{} at {}{}", r.cell, r.pin, if r.port { "port " } else { "" }, r.driver);
    let w = |f: &dyn Fn(&Row) -> usize, head: &str| design.rows.iter().map(f).max().unwrap_or(0).max(head.len());
    let (wn, wd, ws, wo) = (w(&|r| r.net.len(), "net"), w(&|r| driver(r).len(), "driver"), w(&|r| r.state.len(), "state"), w(&|r| r.node.len(), "worst node"));
    writeln!(s, "  {:<wn$} {:<5} {:<wd$} {:<ws$} {:<wo$} {:>10} {:>10} {:<9} {:>13} {:<7}",
             "net", "level", "driver", "state", "worst node", "Devgan mV", "peak mV", "form", "threshold mV", "failure").unwrap();
    for r in &design.rows {
        let peak = if r.form == Form::None { format!("{:.2}*", r.peak_v * 1e3) } else { format!("{:.2}", r.peak_v * 1e3) };
        writeln!(s, "  {:<wn$} {:<5} {:<wd$} {:<ws$} {:<wo$} {:>10.2} {:>10} {:<9} {:>13.2} {:<7}",
                 r.net, r.level.to_string(), driver(r), r.state, r.node, r.devgan_v * 1e3, peak, form_name(r.form),
                 r.threshold_v * 1e3, if r.failure { "yes" } else { "no" }).unwrap();
    }
    if design.rows.iter().any(|r| r.form == Form::None) {
        writeln!(s, "  * no admissible three-moment form matches: the two-moment peak is shown").unwrap();
    }

    // Reasons
    if !design.skipped.is_empty() {
        writeln!(s, "\nNets and held levels not analysed, each with its reason.\n").unwrap();
        let wn = design.skipped.iter().map(|k| k.net.len()).max().unwrap_or(0).max(3);
        writeln!(s, "  {:<wn$} {:<5} reason", "net", "level").unwrap();
        for k in &design.skipped {
            writeln!(s, "  {:<wn$} {:<5} {}", k.net, level_text(k.level), k.reason).unwrap();
        }
    }
    let partial = design.skipped.iter().filter(|k| design.rows.iter().any(|r| r.net == k.net)).count();
    writeln!(s).unwrap();
    if partial > 0 {
        writeln!(s, "Held levels of analysed nets without a row: {}, listed above with their reason.", partial).unwrap();
    }
    writeln!(s, "{}", summary(design)).unwrap();
    s
}

// ---------------------------------------------------------------- CSV

pub const DESIGN_HEADER: &str = "net,level,status,cell,pin,driver,state,chord,r_kohm,node,devgan_v,peak_v,moments,form,threshold_v,noise_failure,reason";

// A field quoted where it holds a comma or a quote.
fn field(text: &str) -> String {
    if text.contains([',', '"', '\n']) { format!("\"{}\"", text.replace('"', "\"\"")) } else { text.to_string() }
}

pub fn csv(design: &Design) -> String {
    let mut s = format!("{}\n", DESIGN_HEADER);
    for r in &design.rows {
        writeln!(s, "{},{},analysed,{},{},{},{},{},{:.6},{},{:.6e},{:.6e},{},{},{:.6e},{},",
                 field(&r.net), r.level, r.cell, r.pin, field(&r.driver), field(&r.state), r.chord, r.r_kohm, field(&r.node),
                 r.devgan_v, r.peak_v, r.moments(), form_name(r.form), r.threshold_v, if r.failure { "yes" } else { "no" }).unwrap();
    }
    for k in &design.skipped {
        writeln!(s, "{},{},not analysed,,,,,,,,,,,,,,{}", field(&k.net), level_text(k.level), field(&k.reason)).unwrap();
    }
    s
}

// build/glitch/<preset>/<design>.design.csv, or design.design.csv where
// the SPEF names no design.
pub fn csv_path(build: &Path, preset: &str, design: &str) -> PathBuf {
    let stem = if design.is_empty() { "design".to_string() } else { glitch::file_stem(design) };
    build.join("glitch").join(preset).join(format!("{}.design.csv", stem))
}

// ---------------------------------------------------------------- Command

pub struct Request {
    pub spef:        PathBuf,
    pub aggr_slew:   String,
    pub aggr_driver: Option<String>,
    pub port_driver: Option<String>,
    pub port_load:   Option<String>,
}

// ---------------------------------------------------------------- Check

// Key of the pending row of a net that design-wide glitch cannot analyse.
pub fn pending_key(design: &str, net: &str) -> String { format!("plan:glitch-net/{}/{}", design, net) }

// Nets not analysed whole against the pending rows of the design: a net
// with no row, or with a driven level without its row, must be listed, and
// a listed net that is analysed whole must leave the list. The open level of
// a disabled three-state driver is no miss.
pub fn compare(design: &Design, name: &str, rows: &[(String, String)]) -> Result<String, String> {
    let missed: BTreeSet<&str> = design.skipped.iter().filter(|k| k.level != Some(Level::Open)).map(|k| k.net.as_str()).collect();
    let prefix = pending_key(name, "");
    let listed: BTreeSet<&str> = rows.iter().filter_map(|(k, _)| k.strip_prefix(&prefix)).collect();
    let unlisted: Vec<String> = missed.iter().filter(|n| !listed.contains(*n)).map(|n| {
        let reason = design.skipped.iter().find(|k| k.net == *n).map(|k| k.reason.as_str()).unwrap_or("");
        format!("  {} {}", pending_key(name, n), reason)
    }).collect();
    let stale: Vec<&str> = listed.iter().copied().filter(|n| !missed.contains(n)).collect();
    let mut errors = Vec::new();
    if !unlisted.is_empty() {
        errors.push(format!("{} nets not analysed and not in the pending list:\n{}", unlisted.len(), unlisted.join("\n")));
    }
    if !stale.is_empty() {
        errors.push(format!("pending rows of nets that are analysed or have no coupling, to be removed: {}", stale.join(", ")));
    }
    if !errors.is_empty() { return Err(errors.join("\n")); }
    Ok(format!("check nets: design {}: {}, {} listed in the pending list", name, summary(design), missed.len()))
}

pub fn check(ctx: &Context, request: &Request, pending: &Path) -> Result<(), String> {
    let [preset] = ctx.presets.as_slice() else {
        return Err("check nets runs at one preset: give --use with one name".into());
    };
    let text = std::fs::read_to_string(pending).map_err(|e| format!("{}: cannot read the pending list: {}", pending.display(), e))?;
    let slew_ps = glitch::parse_time_ps(&request.aggr_slew)?;
    let choices = Choices::of(request.aggr_driver.as_deref(), request.port_driver.as_deref(), request.port_load.as_deref(), slew_ps)?;
    let spef = spef::read_spef(&request.spef)?;
    if spef.design.is_empty() { return Err(format!("{}: the SPEF names no *DESIGN, which keys its pending rows", spef.source)); }
    let thresholds = ctx.kit.thresholds(preset)?;
    let inputs = Inputs::read(&ctx.build, preset, &thresholds, &spef)?;
    let design = design(&inputs, &choices, &|| {})?;
    let line = compare(&design, &spef.design, &crate::coverage::pending_rows(&text))?;
    console::line(&line)
}

pub fn run(ctx: &Context, request: &Request) -> Result<(), String> {
    let [preset] = ctx.presets.as_slice() else {
        return Err("glitch runs at one preset: give --use with one name".into());
    };
    let slew_ps = glitch::parse_time_ps(&request.aggr_slew)?;
    let choices = Choices::of(request.aggr_driver.as_deref(), request.port_driver.as_deref(), request.port_load.as_deref(), slew_ps)?;
    let spef = spef::read_spef(&request.spef)?;
    let thresholds = ctx.kit.thresholds(preset)?;
    let inputs = Inputs::read(&ctx.build, preset, &thresholds, &spef)?;
    let count = spef.nets.iter().filter(|n| inputs.couplings.coupled(&n.name)).count();
    let progress = Progress::new("glitch", count);
    let design = design(&inputs, &choices, &|| progress.add(1))?;
    let path = csv_path(&ctx.build, preset.name, &spef.design);
    write_file(&path, &csv(&design))?;
    console::out(&text(&design, &inputs, &choices))?;
    console::line(&format!("Written: {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::glitch::tests::{build, nand3_rows, preset, read, request, row, run as single, thresholds};
    use crate::hold::HoldRow;
    use crate::nldm::PINCAP_HEADER;

    fn quiet() {}

    fn choices(port_driver: Option<&str>, port_load: Option<&str>) -> Choices {
        Choices::of(None, port_driver, port_load, 40.0).unwrap()
    }

    fn on(dir: &Path, text: &str, source: &str, c: &Choices) -> Result<Design, String> {
        let spef = spef::parse_spef(text, source)?;
        let (p, t) = (preset(), thresholds());
        let inputs = Inputs::read(dir, &p, &t, &spef)?;
        design(&inputs, c, &quiet)
    }

    fn fixture_rows() -> Vec<HoldRow> {
        let mut rows = nand3_rows();
        for (cell, out, low, high) in [("sg13g2_inv_1", "Y", "A=1", "A=0"), ("sg13g2_buf_8", "X", "A=0", "A=1")] {
            rows.push(row(cell, out, low, Level::Low, 0.8, 2.0));
            rows.push(row(cell, out, high, Level::High, 1.2, 2.0));
        }
        for (cell, out, low, high) in [("sg13g2_xnor2_1", "Y", "A=0 B=1", "A=1 B=1"), ("sg13g2_a21oi_1", "Y", "A1=1 A2=1 B1=0", "A1=0 A2=0 B1=0"),
                                       ("sg13g2_mux2_1", "X", "A0=0 A1=0 S=0", "A0=1 A1=1 S=0"), ("sg13g2_ebufn_2", "Z", "A=0 TE_B=0", "A=1 TE_B=0")] {
            rows.push(row(cell, out, low, Level::Low, 1.5, 2.0));
            rows.push(row(cell, out, high, Level::High, 2.5, 2.0));
        }
        rows.push(row("sg13g2_ebufn_2", "Z", "A=0 TE_B=1", Level::Open, 0.0, 5.0));
        rows
    }

    // Pin capacitance of every input pin the fixture loads.
    fn fixture_pincaps(dir: &Path) {
        let mut s = format!("{}\n", PINCAP_HEADER);
        for (cell, pins) in [("sg13g2_inv_1", "A"), ("sg13g2_nand3_1", "A B C"), ("sg13g2_xnor2_1", "A B"), ("sg13g2_a21oi_1", "A1 A2 B1"),
                             ("sg13g2_mux2_1", "A0 A1 S"), ("sg13g2_buf_8", "A"), ("sg13g2_ebufn_2", "A TE_B")] {
            for pin in pins.split(' ') { s += &format!("hot-slow,{},{},,,3.0,2.5\n", cell, pin); }
        }
        write_file(&dir.join("lib/hot-slow/pincap.csv"), &s).unwrap();
    }

    fn made(net: &str, level: Level, peak: f64) -> Row {
        Row { net: net.into(), level, cell: "c".into(), pin: "Y".into(), driver: "u:Y".into(), state: "A=1".into(), chord: 0.02,
              r_kohm: 1.0, port: false, node: "u:Y".into(), devgan_v: peak * 1.1, peak_v: peak, form: Form::Gamma { y: 2.0 }, threshold_v: 0.54, failure: false }
    }

    // ------------------------------------------------------------ Order and mark

    #[test]
    fn sorted_by_peak_in_both_orders() {
        let rows = vec![made("a", Level::Low, 0.010), made("b", Level::High, -0.030), made("c", Level::Low, 0.020),
                        made("d", Level::Low, 0.020), made("d", Level::High, -0.020)];
        let mut forward = rows.clone();
        let mut backward: Vec<Row> = rows.into_iter().rev().collect();
        sort_rows(&mut forward);
        sort_rows(&mut backward);
        assert_eq!(forward, backward);
        let order: Vec<(&str, Level)> = forward.iter().map(|r| (r.net.as_str(), r.level)).collect();
        assert_eq!(order, [("b", Level::High), ("c", Level::Low), ("d", Level::Low), ("d", Level::High), ("a", Level::Low)]);
    }

    #[test]
    fn worst_node_in_both_orders() {
        let dir = build("design-worst", &nand3_rows());
        let report = single(&dir, &read("tests/cases/bus3.spef"), &request("tests/cases/bus3.spef", "n7")).unwrap();
        let mut noise = report.levels[0].2.clone();
        let largest = noise.iter().map(|n| peak_of(n).abs()).fold(0.0, f64::max);
        assert_eq!(peak_of(worst_node(&noise).unwrap()).abs(), largest);
        let first = worst_node(&noise).unwrap().node;
        noise.reverse();
        assert_eq!(worst_node(&noise).unwrap().node, first);
    }

    // 540 mV threshold: the allowance is 5 % of the peak above 100 mV.
    #[test]
    fn noise_failure_at_its_threshold() {
        let threshold = 0.54;
        let edge = threshold / (1.0 + PEAK_SHARE);
        assert!(noise_failure(edge * 1.0001, threshold) && noise_failure(-edge * 1.0001, threshold));
        assert!(!noise_failure(edge * 0.9999, threshold) && !noise_failure(-edge * 0.9999, threshold));

        // Below 100 mV the 5 mV floor rules
        assert!(noise_failure(0.0451, 0.05) && !noise_failure(0.0449, 0.05));
        assert!((threshold_v(Level::Low, &thresholds(), 1.08) - 0.54).abs() < 1e-12);
        assert!((threshold_v(Level::High, &thresholds(), 1.08) - 0.54).abs() < 1e-12);
    }

    // ------------------------------------------------------------ Designs

    // Hand check: the Devgan column equals the single-victim run of each net.
    #[test]
    fn bus3_devgan_equals_single_victim() {
        let dir = build("design-bus3", &nand3_rows());
        let text = read("tests/cases/bus3.spef");
        let d = on(&dir, &text, "bus3.spef", &choices(None, None)).unwrap();
        assert_eq!((d.coupled, d.analysed(), d.rows.len()), (3, 3, 6));
        assert!(d.skipped.is_empty());
        for r in &d.rows {
            let report = single(&dir, &text, &request("bus3.spef", &r.net)).unwrap();
            let (held, network, noise) = report.levels.iter().find(|(h, _, _)| h.level == r.level).unwrap();
            let network = network.as_ref().unwrap();
            let n = noise.iter().find(|n| network.names[n.node] == r.node).unwrap();
            assert_eq!((n.devgan, peak_of(n), held.state.as_str()), (r.devgan_v, r.peak_v, r.state.as_str()), "{} {}", r.net, r.level);
        }
        assert!(d.rows.windows(2).all(|w| w[0].peak_v.abs() >= w[1].peak_v.abs()));
        assert_eq!(summary(&d), "3 nets with a nonzero coupling, 3 analysed, 0 not analysed, 0 noise failures");
    }

    // Every net of the OpenRCX fixture with a coupling: 36 of its 39 nets.
    #[test]
    fn openrcx_fixture_every_coupled_net() {
        let dir = build("design-openrcx", &fixture_rows());
        fixture_pincaps(&dir);
        let text = read("tests/fixtures/openrcx/xtalk_small.spef");
        let d = on(&dir, &text, "xtalk_small.spef", &choices(Some("sg13g2_buf_8:X"), Some("5fF"))).unwrap();
        assert_eq!(d.coupled, 36);
        assert_eq!(d.analysed(), 36, "{:?}", d.skipped);
        assert_eq!(d.rows.len(), 72);
        let open: Vec<&Skip> = d.skipped.iter().collect();
        assert_eq!(open.len(), 1, "{:?}", open);
        assert!(open[0].net == "bus" && open[0].level == Some(Level::Open) && open[0].reason.contains("floating"), "{:?}", open[0]);
        assert!(d.rows.iter().any(|r| r.net == "a[0]" && r.driver == "a[0]" && r.cell == "sg13g2_buf_8"));
        assert!(d.rows.iter().any(|r| r.net == "equal[0]"));
        let csv = csv(&d);
        assert_eq!(csv.lines().count(), 1 + 72 + 1);
        assert!(csv.starts_with(DESIGN_HEADER));

        // Without --port-driver the ten port-driven nets have their reason
        let bare = on(&dir, &text, "xtalk_small.spef", &choices(None, Some("5fF"))).unwrap();
        let whole: Vec<&Skip> = bare.skipped.iter().filter(|k| k.level.is_none()).collect();
        assert!(whole.iter().all(|k| k.reason.contains("input port") && k.reason.contains("--port-driver")), "{:?}", whole);
        let ports = whole.iter().filter(|k| k.reason.starts_with(&format!("driver: input port {} ", k.net))).count();
        assert_eq!(ports, 10);
        assert_eq!(bare.coupled, 36);
        assert_eq!(summary(&bare), format!("36 nets with a nonzero coupling, {} analysed, {} not analysed, 0 noise failures", bare.analysed(), 36 - bare.analysed()));
        let without: BTreeSet<&String> = bare.skipped.iter().filter(|k| k.level.is_none()).map(|k| &k.net).collect();
        assert_eq!(bare.analysed() + without.len(), 36);
    }

    // A net whose driver cell is not held, and one whose receiver has no
    // pin capacitance, are listed with their reason and counted.
    #[test]
    fn nets_not_analysed_listed() {
        let dir = build("design-reasons", &nand3_rows());
        let text = read("tests/cases/bus3.spef")
            .replace("*I u8:Y O *D sg13g2_nand3_1", "*I u8:Y O *D sg13g2_inv_1")
            .replace("*I r6:A I *L 3.000", "*I r6:A I *D sg13g2_buf_8");
        let d = on(&dir, &text, "bus3.spef", &choices(None, None)).unwrap();
        let reasons: Vec<(&str, Option<Level>, &str)> = d.skipped.iter().map(|k| (k.net.as_str(), k.level, k.reason.as_str())).collect();
        assert_eq!(reasons.len(), 3, "{reasons:?}");
        assert!(reasons[0].0 == "n6" && reasons[0].1.is_none() && reasons[0].2.contains("sg13g2_buf_8 pin A is not in"), "{reasons:?}");
        assert!(reasons[1].0 == "n7" && reasons[1].1.is_none() && reasons[1].2.contains("aggressor net n8"), "{reasons:?}");
        assert!(reasons[2].0 == "n8" && reasons[2].2.starts_with("driver cell not held") && reasons[2].2.contains("sg13g2_inv_1"), "{reasons:?}");
        assert_eq!(summary(&d), "3 nets with a nonzero coupling, 0 analysed, 3 not analysed, 0 noise failures");
        assert!(csv(&d).contains("n8,-,not analysed,"));

        // With n6's receiver loaded by *L, n6 alone is analysed
        let loaded = text.replace("*I r6:A I *D sg13g2_buf_8", "*I r6:A I *L 3.000");
        let d = on(&dir, &loaded, "bus3.spef", &choices(None, None)).unwrap();
        assert_eq!(summary(&d), "3 nets with a nonzero coupling, 1 analysed, 2 not analysed, 0 noise failures");
        assert!(d.rows.iter().all(|r| r.net == "n6") && d.rows.len() == 2);
    }

    // A cell that Ovnix cannot hold today gives a reason, not a crash.
    #[test]
    fn unheld_kit_cell_is_a_reason() {
        let dir = build("design-dff", &nand3_rows());
        let text = read("tests/cases/bus3.spef").replace("*I u6:Y O *D sg13g2_nand3_1", "*I u6:Q O *D sg13g2_dfrbpq_1").replace("u6:Y", "u6:Q");
        let d = on(&dir, &text, "bus3.spef", &choices(None, None)).unwrap();
        let k = d.skipped.iter().find(|k| k.net == "n6").unwrap();
        assert!(k.reason.contains("sg13g2_dfrbpq_1"), "{}", k.reason);
        assert!(d.skipped.iter().any(|k| k.net == "n7" && k.reason.contains("aggressor net n6")), "{:?}", d.skipped);
    }

    #[test]
    fn pin_capacitance_missing_or_garbled_stops() {
        let dir = build("design-pincap", &nand3_rows());
        let text = read("tests/cases/bus3.spef").replace("*I r6:A I *L 3.000", "*I r6:A I *D sg13g2_nand3_1");
        assert!(on(&dir, &text, "bus3.spef", &choices(None, None)).is_ok());
        let path = dir.join("lib/hot-slow/pincap.csv");
        write_file(&path, &format!("{}\nhot-slow,sg13g2_nand3_1,A,,,2.7x,3.2\n", PINCAP_HEADER)).unwrap();
        let e = on(&dir, &text, "bus3.spef", &choices(None, None)).unwrap_err();
        assert!(e.contains("pincap.csv:2") && e.contains("not a number"), "{e}");
        std::fs::remove_file(&path).unwrap();
        let e = on(&dir, &text, "bus3.spef", &choices(None, None)).unwrap_err();
        assert!(e.contains("pincap.csv") && e.contains("cannot read"), "{e}");
    }

    // Fields of a CSV line, a quoted comma inside its field.
    fn fields(line: &str) -> usize {
        let mut quoted = false;
        1 + line.chars().filter(|&c| { if c == '"' { quoted = !quoted; } c == ',' && !quoted }).count()
    }

    #[test]
    fn csv_fields_quoted() {
        let d = Design { coupled: 2, rows: vec![made("a", Level::Low, 0.01)],
                         skipped: vec![Skip { net: "b".into(), level: None, reason: "one, two \"three\"".into() }] };
        let text = csv(&d);
        assert!(text.lines().nth(2).unwrap().ends_with(",\"one, two \"\"three\"\"\""), "{text}");
        for line in text.lines() { assert_eq!(fields(line), 17, "{line}"); }
        assert_eq!(csv_path(Path::new("b"), "hot-slow", "x y"), PathBuf::from("b/glitch/hot-slow/x_y.design.csv"));
        assert_eq!(csv_path(Path::new("b"), "hot-slow", ""), PathBuf::from("b/glitch/hot-slow/design.design.csv"));
    }

    // Every net not analysed must be listed, and a listed net that is
    // analysed must leave the list.
    #[test]
    fn nets_not_analysed_against_the_pending_list() {
        let skip = |net: &str, level: Option<Level>| Skip { net: net.into(), level, reason: "driver cell not held".into() };
        let d = Design { coupled: 3, rows: vec![made("a", Level::Low, 0.1), made("c", Level::Low, 0.1)],
                         skipped: vec![skip("b", None), skip("c", Some(Level::Open))] };
        let row = |net: &str| (pending_key("top", net), "reason".to_string());
        assert!(compare(&d, "top", &[row("b")]).unwrap().contains("1 listed"));
        let e = compare(&d, "top", &[]).unwrap_err();
        assert!(e.contains("plan:glitch-net/top/b driver cell not held") && !e.contains("top/c"), "{e}");
        assert!(compare(&d, "top", &[row("b"), row("a")]).unwrap_err().contains("to be removed: a"));
        assert!(compare(&d, "other", &[row("b")]).is_err());

        // A net with one driven level skipped is a miss too
        let half = Design { coupled: 1, rows: vec![made("e", Level::Low, 0.1)], skipped: vec![skip("e", Some(Level::High))] };
        assert!(compare(&half, "top", &[]).unwrap_err().contains("top/e"));
        compare(&half, "top", &[row("e")]).unwrap();
    }
}
