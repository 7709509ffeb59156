// ----------------------------------------------------------------------------
// predict/unseen.rs    Unseen points and their error figures
// ----------------------------------------------------------------------------

use std::path::Path;

use super::canon::Point;
use super::table::{Table, Tables};

use crate::hold::DELTAS;
use crate::network::{Drive, Network};
use crate::noise::{glitch::chord_noise, Detail};
use crate::spice::peak::allowance;

pub const UNSEEN: &str = "tests/cases/predict/unseen.csv";

const HEADER: &str = "preset,cell,state,cc_ff,slew_ps,cg_ff,reason";

// One fixed point of the list. Preset, cell and state may be * for all.
#[derive(Debug, Clone, PartialEq)]
pub struct Unseen {
    pub preset: String,
    pub cell:   String,
    pub state:  String,
    pub point:  Point,
    pub reason: String,
}

pub fn read(path: &Path) -> Result<Vec<Unseen>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read the unseen points: {}", path.display(), e))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, source: &str) -> Result<Vec<Unseen>, String> {
    let mut out = Vec::new();
    let mut header = false;
    for (n, line) in text.lines().enumerate() {
        if line.trim().is_empty() || line.starts_with('#') { continue; }
        let bad = |what: &str| format!("{}:{}: {}: {}", source, n + 1, what, line);
        if !header {
            if line != HEADER { return Err(bad(&format!("header is not '{}'", HEADER))); }
            header = true;
            continue;
        }
        let f: Vec<&str> = line.splitn(7, ',').collect();
        if f.len() != 7 || f[6].trim().is_empty() { return Err(bad("expected 7 fields with a reason")); }
        let num = |x: &str| x.trim().parse::<f64>().ok().filter(|v| v.is_finite() && *v > 0.0)
            .ok_or_else(|| bad(&format!("'{}' is not a positive number", x)));
        out.push(Unseen { preset: f[0].into(), cell: f[1].into(), state: f[2].into(),
            point: Point { cc_ff: num(f[3])?, slew_ps: num(f[4])?, cg_ff: num(f[5])? }, reason: f[6].trim().into() });
    }
    if out.is_empty() { return Err(format!("{}: no unseen points", source)); }
    Ok(out)
}

// Every row that names a preset, cell or state must name one that exists,
// so that a misspelt row cannot drop its points unseen. A state needs its
// cell.
pub fn validate(list: &[Unseen], kit: &crate::kit::Kit, source: &str) -> Result<(), String> {
    for u in list {
        let bad = |what: String| format!("{}: row {} {} {} {}: {}", source, u.preset, u.cell, u.state, u.point.text(), what);
        if u.preset != "*" { crate::preset::Preset::by_name(&u.preset).map_err(bad)?; }
        if u.cell == "*" {
            if u.state != "*" { return Err(bad("a state needs its cell".into())); }
            continue;
        }
        let cell = crate::cells::CellSpec::by_name(&u.cell).map_err(bad)?;
        if u.state != "*" {
            let states = cell.states(&kit.cell(cell.name)?.ports)?;
            if !states.iter().any(|s| s.label() == u.state) {
                return Err(bad(format!("{} has no state '{}'", cell.name, u.state)));
            }
        }
    }
    Ok(())
}

// The points of one table, given its fit points. A listed point that is a
// fit point is not unseen, and fails.
pub fn of_table<'a>(all: &'a [Unseen], preset: &str, cell: &str, state: &str, fits: &[Point]) -> Result<Vec<&'a Unseen>, String> {
    let hit = |pattern: &str, name: &str| pattern == "*" || pattern == name;
    let mine: Vec<&Unseen> = all.iter()
        .filter(|u| hit(&u.preset, preset) && hit(&u.cell, cell) && hit(&u.state, state))
        .collect();
    for u in &mine {
        if fits.contains(&u.point) {
            return Err(format!("unseen point {} of {} {} at {} is a fit point", u.point.text(), cell, state, preset));
        }
    }
    if mine.is_empty() {
        return Err(format!("{} {} at {} has no unseen point", cell, state, preset));
    }
    Ok(mine)
}

// ---------------------------------------------------------------- Figures

// One unseen point: the transistor peak, the table's peak and the
// uncorrected moment estimates of the one-node case, peaks in V.
#[derive(Debug, Clone)]
pub struct Judged {
    pub point:      Point,
    pub reason:     String,
    pub transistor: f64,
    pub table:      f64,
    pub chord:      usize,
    pub devgan:     f64,
    pub one:        f64,
    pub two:        f64,
    pub three:      Option<f64>,
}

// Error of a peak's size over its allowance of 5 % of the transistor peak
// or 5 mV, positive where the model is pessimistic at either held level.
pub fn ratio(model: f64, transistor: f64) -> f64 { (model.abs() - transistor.abs()) / allowance(transistor) }

impl Judged {
    pub fn ratio(&self) -> f64 { ratio(self.table, self.transistor) }

    // The three-moment estimate where a form matches, else the two-moment.
    pub fn moment(&self) -> f64 { self.three.unwrap_or(self.two) }

    // Transistor peak over the Devgan bound, above 1 where it exceeds it.
    pub fn over_bound(&self) -> f64 { self.transistor / self.devgan }
}

// The table and moment estimates at a point with its transistor peak. The
// moments come from the noise core on the one-node network, with the chord
// chosen as ovnix glitch chooses it.
pub fn judge(tables: &Tables, table: &Table, unseen: &Unseen, transistor: f64) -> Result<Judged, String> {
    if !transistor.is_finite() || transistor == 0.0 {
        return Err(format!("{} {} at {}: no transistor peak", tables.cell, table.model.state, unseen.point.text()));
    }
    let p = unseen.point;
    let predicted = tables.lookup(table, p)?;
    let m = &table.model;
    let mut network = Network::one_node(Drive { r_kohm: m.r_kohm[0], cout_ff: m.cout_ff }, p.cg_ff, p.cc_ff);
    let mut chord = 0;
    let noise = chord_noise(&mut network, &m.r_kohm, &mut chord, m.sign() * tables.vdd, tables.delta_ps(p.slew_ps), tables.vdd, Detail::Waveforms)?;
    let node = noise.first().ok_or("the one-node network gave no estimate")?;
    Ok(Judged { point: p, reason: unseen.reason.clone(), transistor, table: predicted, chord,
                devgan: node.devgan, one: node.estimates.one, two: node.estimates.two, three: node.estimates.three })
}

// The signed error of the largest magnitude.
// Nothing to judge, or a figure that is not a number, fails.
pub fn worst_signed(ratios: &[f64]) -> Result<f64, String> {
    let mut worst: Option<f64> = None;
    for r in ratios {
        if !r.is_finite() { return Err(format!("figure {} is not a ratio", r)); }
        if worst.is_none_or(|w| r.abs() > w.abs()) { worst = Some(*r); }
    }
    worst.ok_or_else(|| "no figure to judge".to_string())
}

// ---------------------------------------------------------------- Histogram

// Bins of the signed error over its allowance, 0.2 wide from −1 to 1, and
// one each side for the misses.
pub const BIN: f64 = 0.2;
pub const BINS: usize = 10;

pub fn histogram(ratios: &[f64]) -> Vec<(f64, f64, usize)> {
    let mut out: Vec<(f64, f64, usize)> = Vec::new();
    out.push((f64::NEG_INFINITY, -1.0, 0));
    for b in 0..BINS { out.push((-1.0 + b as f64 * BIN, -1.0 + (b + 1) as f64 * BIN, 0)); }
    out.push((1.0, f64::INFINITY, 0));
    for r in ratios {
        let slot = if *r < -1.0 { 0 } else if *r > 1.0 { BINS + 1 } else { (((r + 1.0) / BIN).floor() as usize).min(BINS - 1) + 1 };
        out[slot].2 += 1;
    }
    out
}

pub fn histogram_text(title: &str, ratios: &[f64]) -> String {
    let mut s = format!("{}: error over its allowance at {} unseen points, positive where pessimistic\n", title, ratios.len());
    for (low, high, count) in histogram(ratios) {
        let label = match (low.is_finite(), high.is_finite()) {
            (false, _) => "      below -1".to_string(),
            (_, false) => "      above  1".to_string(),
            _ => format!("{:>6.1} to {:>4.1}", low, high),
        };
        s += &format!("  {}  {:>4}  {}\n", label, count, "#".repeat(count));
    }
    s
}

pub fn histogram_csv(ratios: &[f64]) -> String {
    let mut s = String::from("bin_low,bin_high,count\n");
    for (low, high, count) in histogram(ratios) {
        s += &format!("{},{},{}\n", low, high, count);
    }
    s
}

// The chord of a judged point, for the report.
pub fn chord_text(chord: usize) -> String { format!("R({})", DELTAS[chord]) }

#[cfg(test)]
mod tests {
    use super::*;

    const LIST: &str = "# ----\n# unseen.csv\npreset,cell,state,cc_ff,slew_ps,cg_ff,reason\n*,*,*,7,20,2,off the grid in Cc\nhot-slow,c,A=1,50,450,2,design review 1, its case\n";

    #[test]
    fn list_reads_and_garbles_fail() {
        let list = parse(LIST, "u.csv").unwrap();
        assert_eq!(list.len(), 2);
        assert_eq!(list[1].reason, "design review 1, its case");
        assert!(parse(&LIST.replace("cg_ff,reason", "cg_ff"), "u.csv").is_err());
        assert!(parse(&LIST.replace(",7,", ",x,"), "u.csv").is_err());
        assert!(parse(&LIST.replace(",7,", ",-7,"), "u.csv").is_err());
        assert!(parse(&LIST.replace(",off the grid in Cc", ","), "u.csv").is_err());
        assert!(parse("preset,cell,state,cc_ff,slew_ps,cg_ff,reason\n", "u.csv").is_err());
        assert!(read(Path::new("/nonexistent/unseen.csv")).is_err());
    }

    // Design review 9.2.4: a misspelt preset, cell or state fails.
    #[test]
    fn rows_naming_nothing_fail() {
        let kit = crate::kit::Kit::open(crate::kit::KIT).expect("kit");
        let good = "preset,cell,state,cc_ff,slew_ps,cg_ff,reason\n*,*,*,7,20,2,a\nhot-slow,sg13g2_nand3_1,A=1 B=1 C=1,50,450,2,b\n";
        validate(&parse(good, "u").unwrap(), &kit, "u").unwrap();
        for (from, to) in [("hot-slow,", "hot_slow,"), ("A=1 B=1 C=1", "A=1 B=1  C=1"), ("sg13g2_nand3_1", "sg13g2_nand4_1"), ("*,*,*,7", "*,*,A=1,7")] {
            let bad = parse(&good.replace(from, to), "u").unwrap();
            assert!(validate(&bad, &kit, "u").is_err(), "{to}");
        }
    }

    // The worst of unequal values in both orders, and a bad figure.
    #[test]
    fn worst_signed_either_order() {
        assert_eq!(worst_signed(&[0.3, -0.9, 0.5]).unwrap(), -0.9);
        assert_eq!(worst_signed(&[-0.9, 0.3, 0.5]).unwrap(), -0.9);
        assert_eq!(worst_signed(&[0.5, 1.2]).unwrap(), 1.2);
        assert_eq!(worst_signed(&[1.2, 0.5]).unwrap(), 1.2);
        assert!(worst_signed(&[]).is_err());
        assert!(worst_signed(&[0.1, f64::NAN]).is_err());
    }

    // Just past each limit: 5 % of a 200 mV peak, and 5 mV of a 50 mV one.
    #[test]
    fn ratio_just_past_each_limit() {
        assert!(ratio(0.2101, 0.2) > 1.0 && ratio(0.2099, 0.2) < 1.0);
        assert!(ratio(-0.2101, -0.2) > 1.0 && ratio(-0.2099, -0.2) < 1.0);
        assert!(ratio(-0.1899, -0.2) < -1.0 && ratio(0.1899, 0.2) < -1.0);
        assert!(ratio(0.0551, 0.05) > 1.0 && ratio(0.0549, 0.05) < 1.0);
        assert!(ratio(0.0449, 0.05) < -1.0);
    }

    #[test]
    fn histogram_bins_every_ratio() {
        let h = histogram(&[-1.5, -1.0, -0.05, 0.0, 0.19, 0.25, 0.99, 1.0, 1.01]);
        assert_eq!(h.len(), BINS + 2);
        assert_eq!(h.iter().map(|b| b.2).sum::<usize>(), 9);
        assert_eq!((h[0].2, h[BINS + 1].2), (1, 1));
        assert_eq!(h[1].2, 1);
        assert_eq!(h[5].2, 1);
        assert_eq!(h[6].2, 2);
        assert_eq!(h[7].2, 1);
        assert_eq!(h[BINS].2, 2);
        assert!(histogram_text("t", &[0.1]).contains("0.0 to  0.2     1  #"));
    }
}
