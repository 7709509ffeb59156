// ----------------------------------------------------------------------------
// solve/mod.rs    Own solver against ngspice on a linear deck
// ----------------------------------------------------------------------------

pub mod deck;
pub mod integrate;
pub mod reference;

use std::fmt::Write;
use std::path::Path;
use std::time::Instant;

use crate::console;
use deck::Deck;
use integrate::{Excursion, Solution};

// Architecture section 8: 2 % of the ngspice peak or 1 mV.
pub const AGREE_SHARE: f64 = 0.02;
pub const AGREE_V:     f64 = 1e-3;

pub fn allowance(reference: f64) -> f64 { (AGREE_SHARE * reference.abs()).max(AGREE_V) }

// One printed node of one deck. Both excursions are compared, each with
// its own allowance, so that a glitch whose rise and dip are near equal
// cannot fail on its sign alone.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub node:      String,
    pub v0:        f64,
    pub own:       Excursion,
    pub reference: Excursion,
    pub ratio:     f64,
}

impl Row {
    pub fn within(&self) -> bool { self.ratio <= 1.0 }
}

pub fn ratio(own: &Excursion, reference: &Excursion) -> f64 {
    let high = (own.high - reference.high).abs() / allowance(reference.high);
    let low = (own.low - reference.low).abs() / allowance(reference.low);
    if high.is_nan() || low.is_nan() { f64::NAN } else { high.max(low) }
}

pub fn compare(deck: &Deck, solution: &Solution, reference: &[Excursion]) -> Vec<Row> {
    solution.printed.iter().enumerate().map(|(p, &k)| Row {
        node:      deck.nodes[k].clone(),
        v0:        solution.v0[p],
        own:       solution.excursions[p],
        reference: reference[p],
        ratio:     ratio(&solution.excursions[p], &reference[p]),
    }).collect()
}

// Largest ratio, any that is not a number taken as the worst.
pub fn worst(rows: &[Row]) -> Result<f64, String> {
    if rows.is_empty() { return Err("no printed node to compare".into()); }
    Ok(rows.iter().map(|r| if r.ratio.is_nan() { f64::INFINITY } else { r.ratio }).fold(0.0, f64::max))
}

// ---------------------------------------------------------------- One deck

#[derive(Debug, Clone)]
pub struct Outcome {
    pub deck:       Deck,
    pub solution:   Solution,
    pub rows:       Vec<Row>,
    pub own_s:      f64,
    pub ngspice_s:  f64,
}

// Own solver, then ngspice in build/solve/JOB.
pub fn evaluate(path: &Path, build: &Path, job: &str, progress: &dyn Fn(&str)) -> Result<Outcome, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    let deck = deck::parse_deck(&path.display().to_string(), &text)?;
    let clock = Instant::now();
    let solution = integrate::solve(&deck, &integrate::LIMITS, progress)?;
    let own_s = clock.elapsed().as_secs_f64();
    let clock = Instant::now();
    let reference = reference::run(&deck, &text, &build.join("solve"), job)?;
    let ngspice_s = clock.elapsed().as_secs_f64();
    let rows = compare(&deck, &solution, &reference);
    Ok(Outcome { deck, solution, rows, own_s, ngspice_s })
}

// A time in ps, plain down to a thousandth.
pub fn ps(t: f64) -> String {
    if t >= 1e-3 { format!("{:.5}", t) } else { format!("{:.3e}", t) }
}

pub fn steps_text(solution: &Solution) -> String {
    let mut s = String::new();
    let start = &solution.start;
    let part = |v: Option<f64>| v.map(|t| format!("{} ps", ps(t / integrate::START_SHARE))).unwrap_or_else(|| "none".into());
    writeln!(s, "Start step {} ps, the least of the print step {} ps, a fiftieth of the fastest transition {} and a fiftieth of the slowest Elmore constant {}.",
             ps(start.step()), ps(start.print), part(start.transition), part(start.elmore)).unwrap();
    writeln!(s, "Each pass halves the step until every peak moves less than {} % or {} mV, at most {} times.",
             integrate::SETTLE_SHARE * 100.0, integrate::SETTLE_V * 1e3, integrate::HALVINGS).unwrap();
    writeln!(s).unwrap();
    writeln!(s, "{:>5} {:>12} {:>9} {:>14}", "pass", "step ps", "steps", "moved mV").unwrap();
    for (k, p) in solution.passes.iter().enumerate() {
        let moved = p.moved_v.map(|v| format!("{:.4}", v * 1e3)).unwrap_or_else(|| "-".into());
        writeln!(s, "{:>5} {:>12} {:>9} {:>14}", k, ps(p.step_ps), p.steps, moved).unwrap();
    }
    s
}

pub fn rows_text(rows: &[Row]) -> String {
    let mut s = format!("{:<24} {:>10} {:>11} {:>11} {:>11} {:>11} {:>11} {:>11} {:>8}  {}\n",
                        "node", "v(0) V", "own peak", "ngspice", "own high", "ngspice", "own low", "ngspice", "ratio", "within");
    for r in rows {
        s += &format!("{:<24} {:>10.4} {:>11.4} {:>11.4} {:>11.4} {:>11.4} {:>11.4} {:>11.4} {:>8.4}  {}\n",
                      r.node, r.v0, r.own.peak() * 1e3, r.reference.peak() * 1e3, r.own.high * 1e3, r.reference.high * 1e3,
                      r.own.low * 1e3, r.reference.low * 1e3, r.ratio, if r.within() { "yes" } else { "no" });
    }
    s
}

// ---------------------------------------------------------------- Command

pub fn run(build: &Path, path: &Path, own_only: bool) -> Result<(), String> {
    let progress = |line: &str| eprintln!("solve: {}", line);
    if own_only {
        let deck = deck::read_deck(path)?;
        let clock = Instant::now();
        let solution = integrate::solve(&deck, &integrate::LIMITS, &progress)?;
        let mut s = format!("Deck {}: {} nodes, {} printed, stop {:.3} ps. Own solver only, in {:.3} s.\n\n",
                            deck.source, deck.nodes.len() - 1, deck.printed.len(), deck.stop_ps, clock.elapsed().as_secs_f64());
        s += &format!("{}\n", steps_text(&solution));
        writeln!(s, "{:<24} {:>10} {:>11} {:>11} {:>11}", "node", "v(0) V", "peak mV", "high mV", "low mV").unwrap();
        for (p, &k) in solution.printed.iter().enumerate() {
            let e = &solution.excursions[p];
            writeln!(s, "{:<24} {:>10.4} {:>11.4} {:>11.4} {:>11.4}", deck.nodes[k], solution.v0[p], e.peak() * 1e3, e.high * 1e3, e.low * 1e3).unwrap();
        }
        return console::out(&s);
    }

    let job = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_else(|| "deck".into());
    let o = evaluate(path, build, &job, &progress)?;
    let mut s = format!("Deck {}: {} nodes, {} printed, stop {:.3} ps. Own solver {:.3} s, ngspice {:.3} s.\n\n",
                        o.deck.source, o.deck.nodes.len() - 1, o.deck.printed.len(), o.deck.stop_ps, o.own_s, o.ngspice_s);
    s += &format!("{}\n", steps_text(&o.solution));
    writeln!(s, "Values in mV. The peak is the largest |v(t) - v(0)| with its sign, the larger of the highest and").unwrap();
    writeln!(s, "the lowest excursion. Each excursion is allowed {} % of its ngspice value or {} mV, and the ratio is", AGREE_SHARE * 100.0, AGREE_V * 1e3).unwrap();
    writeln!(s, "the larger of their differences over their allowances.\n").unwrap();
    s += &rows_text(&o.rows);
    let worst = worst(&o.rows)?;
    let outside = o.rows.iter().filter(|r| !r.within()).count();
    writeln!(s, "\nworst_ratio = {:.4}", worst).unwrap();
    console::out(&s)?;
    if outside > 0 {
        return Err(format!("{}: {} of {} nodes disagree with ngspice by more than their allowance", path.display(), outside, o.rows.len()));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(own: f64, reference: f64) -> Row {
        let (own, reference) = (Excursion { high: own, low: 0.0 }, Excursion { high: reference, low: 0.0 });
        Row { node: "n".into(), v0: 0.0, own, reference, ratio: ratio(&own, &reference) }
    }

    // A rise and a dip of near equal size: the signs of the peaks differ,
    // both excursions agree.
    #[test]
    fn near_equal_excursions_compare_apart() {
        let own = Excursion { high: 0.26395, low: -0.26390 };
        let reference = Excursion { high: 0.26400, low: -0.26430 };
        assert!(own.peak() > 0.0 && reference.peak() < 0.0);
        assert!(ratio(&own, &reference) < 0.1);
        let lower = Excursion { high: 0.26395, low: -0.2530 };
        assert!(ratio(&lower, &reference) > 1.0);
        assert!(ratio(&Excursion { high: 0.0, low: -0.0011 }, &Excursion { high: 0.0, low: 0.0 }) > 1.0);
    }

    #[test]
    fn allowance_just_past_each_limit() {
        assert!(row(0.1019, 0.1).within());
        assert!(!row(0.1021, 0.1).within());
        assert!(row(0.0199, 0.0190).within());
        assert!(!row(0.0201, 0.0190).within());
        assert!(!row(-0.1, 0.1).within());
    }

    #[test]
    fn worst_in_both_orders() {
        let (a, b) = (row(0.1, 0.1), row(0.103, 0.1));
        assert!((worst(&[a.clone(), b.clone()]).unwrap() - 1.5).abs() < 1e-9);
        assert!((worst(&[b, a]).unwrap() - 1.5).abs() < 1e-9);
        assert!(worst(&[]).is_err());
        assert_eq!(worst(&[row(f64::NAN, 0.1)]).unwrap(), f64::INFINITY);
    }
}

#[cfg(test)]
mod cases;
