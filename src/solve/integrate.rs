// ----------------------------------------------------------------------------
// solve/integrate.rs    Backward-Euler transient with running peaks
// ----------------------------------------------------------------------------

use crate::factor::{minimum_degree, Ldl, Symmetric};

use super::deck::{Deck, Kind, GROUND};

// Architecture section 8.
pub const HALVINGS:     usize = 8;
pub const SETTLE_SHARE: f64   = 1e-3;
pub const SETTLE_V:     f64   = 1e-4;
pub const START_SHARE:  f64   = 50.0;

// A start step that needs more steps than this over the stop time is an
// error of the deck, never a long silent run.
pub const MAX_START_STEPS: usize = 1_000_000;

// Matrix entries that all passes together may touch. A step costs its
// factor's entries twice, its capacitance entries once and about a hundred
// more for its own bookkeeping. About a minute of one core of this machine.
pub const MAX_WORK:  f64 = 2.4e10;
pub const STEP_WORK: f64 = 100.0;

// How far the solver may go before it fails.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub halvings: usize,
    pub work:     f64,
}

pub const LIMITS: Limits = Limits { halvings: HALVINGS, work: MAX_WORK };

// ---------------------------------------------------------------- Results

// The three bounds of the start step, in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StartStep {
    pub print:      f64,
    pub transition: Option<f64>,
    pub elmore:     Option<f64>,
}

impl StartStep {
    pub fn step(&self) -> f64 {
        let mut h = self.print;
        if let Some(t) = self.transition { h = h.min(t / START_SHARE); }
        if let Some(t) = self.elmore { h = h.min(t / START_SHARE); }
        h
    }
}

// Highest and lowest v(t) − v(0) of one node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Excursion {
    pub high: f64,
    pub low:  f64,
}

impl Excursion {
    pub fn peak(&self) -> f64 { signed_peak(self.high, self.low) }
}

// One pass at one step.
#[derive(Debug, Clone, PartialEq)]
pub struct Pass {
    pub step_ps:    f64,
    pub steps:      usize,
    pub excursions: Vec<Excursion>,
    pub moved_v:    Option<f64>,
    pub settled:    bool,
}

// Peaks of the printed nodes, in deck node numbers, at the last pass.
#[derive(Debug, Clone, PartialEq)]
pub struct Solution {
    pub printed:    Vec<usize>,
    pub v0:         Vec<f64>,
    pub excursions: Vec<Excursion>,
    pub peaks:      Vec<f64>,
    pub start:      StartStep,
    pub passes:     Vec<Pass>,
}

// Largest move of either excursion between two passes, and whether both
// excursions of every node settled.
fn moved(before: &[Excursion], now: &[Excursion]) -> (f64, bool) {
    let pairs = before.iter().zip(now).flat_map(|(a, b)| [(a.high, b.high), (a.low, b.low)]);
    pairs.fold((0.0, true), |(m, all), (a, b)| (m.max((a - b).abs()), all && settled(a, b)))
}

// The peak is the largest |v(t) − v(0)|, kept with its sign.
pub fn signed_peak(highest: f64, lowest: f64) -> f64 {
    if highest >= -lowest { highest } else { lowest }
}

// A peak has settled when it moved less than 0.1 % of itself or 0.1 mV.
pub fn settled(previous: f64, now: f64) -> bool {
    (now - previous).abs() < (SETTLE_SHARE * now.abs()).max(SETTLE_V)
}

// ---------------------------------------------------------------- Equations

// Node voltages fixed by sources: a sum of signed source waveforms.
type Fixed = Vec<(usize, f64)>;

struct System {
    unknown:  Vec<Option<usize>>,
    fixed:    Vec<Option<Fixed>>,
    names:    Vec<String>,
    g:        Symmetric,
    c:        Symmetric,
    g_fixed:  Vec<Vec<(usize, f64)>>,
    c_fixed:  Vec<Vec<(usize, f64)>>,
}

// Sources tie nodes to ground one after another. A source between two
// tied nodes closes a loop, and a source that never reaches ground floats.
fn tie(deck: &Deck) -> Result<Vec<Option<Fixed>>, String> {
    let mut fixed: Vec<Option<Fixed>> = vec![None; deck.nodes.len()];
    fixed[GROUND] = Some(Vec::new());
    let mut used = vec![false; deck.sources.len()];
    loop {
        let mut progress = false;
        for (k, s) in deck.sources.iter().enumerate() {
            if used[k] { continue; }
            let (plus, minus) = (fixed[s.plus].clone(), fixed[s.minus].clone());
            match (plus, minus) {
                (Some(_), Some(_)) => return Err(format!("{}:{}: source {} closes a loop of sources", deck.source, s.line, s.name)),
                (Some(mut p), None) => { p.push((k, -1.0)); fixed[s.minus] = Some(p); }
                (None, Some(mut m)) => { m.push((k, 1.0)); fixed[s.plus] = Some(m); }
                (None, None) => continue,
            }
            used[k] = true;
            progress = true;
        }
        if !progress { break; }
    }
    if let Some(k) = used.iter().position(|u| !u) {
        let s = &deck.sources[k];
        return Err(format!("{}:{}: source {} floats: no chain of sources ties it to ground", deck.source, s.line, s.name));
    }
    Ok(fixed)
}

fn system(deck: &Deck) -> Result<System, String> {
    let fixed = tie(deck)?;
    let mut unknown = vec![None; deck.nodes.len()];
    let mut names = Vec::new();
    for k in 0..deck.nodes.len() {
        if fixed[k].is_none() {
            unknown[k] = Some(names.len());
            names.push(deck.nodes[k].clone());
        }
    }
    let m = names.len();
    let (mut g, mut c) = (Symmetric::new(m), Symmetric::new(m));
    let (mut g_fixed, mut c_fixed) = (vec![Vec::new(); m], vec![Vec::new(); m]);
    for e in &deck.elements {
        let (matrix, cross, y) = match e.kind {
            Kind::Resistor => (&mut g, &mut g_fixed, 1.0 / e.value),
            Kind::Capacitor => (&mut c, &mut c_fixed, e.value),
        };
        match (unknown[e.a], unknown[e.b]) {
            (Some(a), Some(b)) => matrix.stamp(a, Some(b), y),
            (Some(a), None) => { matrix.stamp(a, None, y); if e.b != GROUND { cross[a].push((e.b, y)); } }
            (None, Some(b)) => { matrix.stamp(b, None, y); if e.a != GROUND { cross[b].push((e.a, y)); } }
            (None, None) => {}
        }
    }
    Ok(System { unknown, fixed, names, g, c, g_fixed, c_fixed })
}

impl System {
    // Voltages of the fixed nodes at t; others read 0.
    fn fixed_values(&self, deck: &Deck, t: f64, out: &mut [f64]) {
        for (k, f) in self.fixed.iter().enumerate() {
            if let Some(terms) = f {
                out[k] = terms.iter().map(|(s, sign)| sign * deck.sources[*s].wave.at(t)).sum();
            }
        }
    }

    fn len(&self) -> usize { self.names.len() }
}

fn rows(m: &Symmetric) -> Vec<Vec<(usize, f64)>> {
    m.rows.iter().map(|r| r.iter().map(|(j, v)| (*j, *v)).collect()).collect()
}

// ---------------------------------------------------------------- Solver

pub fn solve(deck: &Deck, limits: &Limits, progress: &dyn Fn(&str)) -> Result<Solution, String> {
    let sys = system(deck)?;
    let m = sys.len();
    let n = deck.nodes.len();
    let name = |k: usize| sys.names[k].clone();

    // Operating point at time 0
    let mut u0 = vec![0.0; n];
    sys.fixed_values(deck, 0.0, &mut u0);
    let order = minimum_degree(&sys.g);
    let (x0, dc) = if m > 0 {
        let dc = Ldl::factor(&sys.g, &order, &name)
            .map_err(|e| format!("{}: operating point: {}", deck.source, e.replace("resistive path to a driver or a source", "resistive path to ground or a source")))?;
        let b: Vec<f64> = (0..m).map(|i| sys.g_fixed[i].iter().map(|(k, y)| y * u0[*k]).sum()).collect();
        (dc.solve(&b), Some(dc))
    } else {
        (Vec::new(), None)
    };
    let value = |x: &[f64], u: &[f64], k: usize| match sys.unknown[k] { Some(i) => x[i], None => u[k] };
    let v0: Vec<f64> = deck.printed.iter().map(|&k| value(&x0, &u0, k)).collect();

    // Start step
    let total: Vec<f64> = (0..m).map(|i| sys.c.rows[i].get(&i).copied().unwrap_or(0.0)).collect();
    let elmore = dc.as_ref().map(|f| f.solve(&total)).unwrap_or_default();
    let slowest = deck.printed.iter().filter_map(|&k| sys.unknown[k]).map(|i| elmore[i]).fold(0.0, f64::max);
    let start = StartStep {
        print:      deck.step_ps,
        transition: deck.sources.iter().filter_map(|s| s.wave.fastest_ps(deck.stop_ps)).reduce(f64::min),
        elmore:     if slowest > 0.0 { Some(slowest) } else { None },
    };
    let first = (deck.stop_ps / start.step()).ceil();
    if !(first <= MAX_START_STEPS as f64) {
        return Err(format!("{}: a start step of {:.3e} ps needs {:.0} steps to {} ps, more than {}",
                           deck.source, start.step(), first, deck.stop_ps, MAX_START_STEPS));
    }
    let first = (first as usize).max(1);

    // Passes, halving the step
    let pattern = {
        let mut p = sys.g.clone();
        for (i, row) in sys.c.rows.iter().enumerate() {
            for (j, v) in row { *p.rows[i].entry(*j).or_insert(0.0) += v; }
        }
        p
    };
    let order = minimum_degree(&pattern);
    let c_rows = rows(&sys.c);
    let mut passes: Vec<Pass> = Vec::new();
    let mut work = 0.0;
    for level in 0..=limits.halvings {
        let steps = first << level;
        let h = deck.stop_ps / steps as f64;
        let factor = step_factor(deck, &sys, &order, h)?;
        let per_step = 2.0 * factor.as_ref().map_or(0, |f| f.entries()) as f64
            + c_rows.iter().map(|r| r.len()).sum::<usize>() as f64 + (m + deck.printed.len()) as f64 + STEP_WORK;
        if work + per_step * steps as f64 > limits.work {
            return Err(format!("{}: pass {} of {} steps of {} ps would bring the work to {:.2e} matrix entries, over the limit of {:.1e}",
                               deck.source, level, steps, super::ps(h), work + per_step * steps as f64, limits.work));
        }
        work += per_step * steps as f64;
        let excursions = march(deck, &sys, factor.as_ref(), &c_rows, &x0, &u0, &v0, h, steps)?;
        let (moved_v, done) = match passes.last() {
            Some(p) => { let (v, d) = moved(&p.excursions, &excursions); (Some(v), d) }
            None => (None, false),
        };
        progress(&format!("step {} ps, {} steps{}", super::ps(h), steps,
                          moved_v.map(|v| format!(", peaks moved at most {:.4} mV", v * 1e3)).unwrap_or_default()));
        passes.push(Pass { step_ps: h, steps, excursions, moved_v, settled: done });
        if done { break; }
    }

    let last = passes.last().expect("one pass at least");
    if !last.settled {
        let previous = &passes[passes.len().saturating_sub(2)].excursions;
        let nodes: Vec<String> = deck.printed.iter().enumerate()
            .filter(|(i, _)| passes.len() < 2 || !moved(&previous[*i..*i + 1], &last.excursions[*i..*i + 1]).1)
            .take(5)
            .map(|(i, &k)| format!("{} ({:.4} then {:.4} mV)", deck.nodes[k], previous[i].peak() * 1e3, last.excursions[i].peak() * 1e3))
            .collect();
        return Err(format!("{}: peaks unsettled after {} halvings of the step, at {} ps: {}",
                           deck.source, passes.len() - 1, super::ps(last.step_ps), nodes.join(", ")));
    }
    let excursions = last.excursions.clone();
    let peaks = excursions.iter().map(|e| e.peak()).collect();
    Ok(Solution { printed: deck.printed.clone(), v0, excursions, peaks, start, passes })
}

// G + C/h, factored in the given order.
fn step_factor(deck: &Deck, sys: &System, order: &[usize], h: f64) -> Result<Option<Ldl>, String> {
    if sys.len() == 0 { return Ok(None); }
    let mut a = sys.g.clone();
    for (i, row) in sys.c.rows.iter().enumerate() {
        for (j, v) in row { *a.rows[i].entry(*j).or_insert(0.0) += v / h; }
    }
    let name = |k: usize| sys.names[k].clone();
    Ldl::factor(&a, order, &name).map(Some).map_err(|e| format!("{}: {}", deck.source, e))
}

// One backward-Euler pass: (G + C/h) x1 = C/h x0 + g u1 + c (u1 − u0)/h.
#[allow(clippy::too_many_arguments)]
fn march(deck: &Deck, sys: &System, factor: Option<&Ldl>, c_rows: &[Vec<(usize, f64)>], x0: &[f64], u0: &[f64],
         v0: &[f64], h: f64, steps: usize) -> Result<Vec<Excursion>, String> {
    let m = sys.len();

    let mut x = x0.to_vec();
    let mut u_old = u0.to_vec();
    let mut u = u0.to_vec();
    let mut highest = vec![0.0f64; v0.len()];
    let mut lowest = vec![0.0f64; v0.len()];
    let mut b = vec![0.0; m];
    for step in 1..=steps {
        let t = deck.stop_ps * step as f64 / steps as f64;
        sys.fixed_values(deck, t, &mut u);
        for i in 0..m {
            let mut s: f64 = c_rows[i].iter().map(|(j, v)| v * x[*j]).sum::<f64>() / h;
            for (k, y) in &sys.g_fixed[i] { s += y * u[*k]; }
            for (k, y) in &sys.c_fixed[i] { s += y * (u[*k] - u_old[*k]) / h; }
            b[i] = s;
        }
        if let Some(f) = factor { x = f.solve(&b); }
        for (p, &k) in deck.printed.iter().enumerate() {
            let dv = match sys.unknown[k] { Some(i) => x[i], None => u[k] } - v0[p];
            highest[p] = highest[p].max(dv);
            lowest[p] = lowest[p].min(dv);
        }
        std::mem::swap(&mut u_old, &mut u);
    }
    if let Some(p) = highest.iter().chain(&lowest).position(|v| !v.is_finite()) {
        return Err(format!("{}: node {} has no finite value", deck.source, deck.nodes[deck.printed[p % v0.len()]]));
    }
    Ok(highest.iter().zip(&lowest).map(|(h, l)| Excursion { high: *h, low: *l }).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::solve::deck::parse_deck;

    fn quiet(_: &str) {}

    fn solve_text(text: &str) -> Result<Solution, String> {
        solve(&parse_deck("t.sp", text).unwrap(), &LIMITS, &quiet)
    }

    // Devgan noise metric, Correctness: one node, peak V (1 − exp(−tr/τ)) τ/tr.
    #[test]
    fn one_node_against_the_closed_form() {
        let text = "one node\nV1 agg 0 pwl(0 0 50p 1)\nCc agg v 10f\nR0 v 0 2k\nCg v 0 20f\n.tran 1p 400p\n.print tran v(v)\n";
        let s = solve_text(text).unwrap();
        let tau = 2.0 * 30.0;
        let want = 2.0 * 10.0 / 50.0 * (1.0 - (-50.0 / tau as f64).exp());
        assert!((s.peaks[0] - want).abs() < 0.002 * want, "{} against {}", s.peaks[0], want);
        assert!(s.passes.len() >= 2 && s.passes.last().unwrap().settled);
    }

    // Design review 10: held high, the dip is a negative peak.
    #[test]
    fn held_high_dips_with_its_sign() {
        let text = "held high\nVdd vdd 0 1.08\nVa agg 0 pwl(0 1.08 66.7p 0)\nR0 vdd v 2.55k\nCg v 0 20f\nCc v agg 10f\n.tran 1p 600p\n.print tran v(v)\n";
        let s = solve_text(text).unwrap();
        assert!((s.v0[0] - 1.08).abs() < 1e-12);
        assert!(s.peaks[0] < -0.2 && s.peaks[0] > -0.26, "{}", s.peaks[0]);
    }

    #[test]
    fn signed_peak_in_both_orders() {
        assert_eq!(signed_peak(0.3, -0.2), 0.3);
        assert_eq!(signed_peak(0.2, -0.3), -0.3);
        assert_eq!(signed_peak(0.0, -0.0), 0.0);
    }

    #[test]
    fn settling_just_past_each_limit() {
        assert!(settled(1.0, 1.0009));
        assert!(!settled(1.0, 1.0011));
        assert!(settled(0.0, 0.000099));
        assert!(!settled(0.0, 0.000101));
    }

    // Design review 8: the start step follows the slow constant, not the
    // 0.52 Ω, 0.1 fF piece.
    #[test]
    fn start_step_ignores_a_tiny_segment() {
        let text = "tiny\nV1 agg 0 pwl(0 0 100p 1)\nCc agg a 10f\nR0 a 0 2k\nRt a b 0.52\nCt b 0 0.1f\nRn b c 1k\nCg c 0 20f\n.tran 10p 1n\n";
        let s = solve_text(text).unwrap();
        assert!(s.start.step() > 1.0, "{:?}", s.start);
        assert_eq!(s.start.transition, Some(100.0));
    }

    #[test]
    fn unsettled_peak_fails() {
        let text = "coarse\nV1 agg 0 pwl(0 0 50p 1)\nCc agg v 10f\nR0 v 0 2k\nCg v 0 20f\n.tran 1p 400p\n";
        let e = solve(&parse_deck("t.sp", text).unwrap(), &Limits { halvings: 1, ..LIMITS }, &quiet).unwrap_err();
        assert!(e.contains("unsettled after 1 halvings") && e.contains(" v ("), "{e}");
    }

    // The same deck costs 106 entries a step, so its passes of 400 and 800
    // steps reach 1.3e5 entries.
    #[test]
    fn work_past_its_limit_fails() {
        let text = "coarse\nV1 agg 0 pwl(0 0 50p 1)\nCc agg v 10f\nR0 v 0 2k\nCg v 0 20f\n.tran 1p 400p\n";
        let deck = parse_deck("t.sp", text).unwrap();
        let e = solve(&deck, &Limits { work: 127_199.0, ..LIMITS }, &quiet).unwrap_err();
        assert!(e.contains("pass 1 of 800 steps") && e.contains("1.27e5 matrix entries"), "{e}");
        let e = solve(&deck, &Limits { work: 127_200.0, ..LIMITS }, &quiet).unwrap_err();
        assert!(e.contains("pass 2 of 1600 steps"), "{e}");
        assert!(solve(&deck, &Limits { work: 1e6, ..LIMITS }, &quiet).is_ok());
    }

    #[test]
    fn bad_circuits_fail() {
        for (text, says) in [
            ("t\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.tran 1p 1n\n", "closes a loop"),
            ("t\nV1 a b 1\nR1 a 0 1k\nR2 b 0 1k\n.tran 1p 1n\n", "floats"),
            ("t\nV1 a 0 pwl(0 0 1n 1)\nC1 a b 1f\nC2 b 0 1f\n.tran 1p 1n\n", "node b has no resistive path to ground"),
            ("t\nV1 a 0 pwl(0 0 1a 1)\nR1 a b 1k\nC2 b 0 1f\n.tran 1p 1n\n", "more than"),
        ] {
            let e = solve_text(text).unwrap_err();
            assert!(e.contains(says), "{text:?}: {e}");
        }
    }

    // Sources in series: the upper node follows both.
    #[test]
    fn stacked_sources() {
        let text = "t\nV1 a 0 1\nV2 b a pwl(0 0 10p 0.5)\nR1 b c 1k\nC1 c 0 1f\n.tran 1p 200p\n.print tran v(b) v(c)\n";
        let s = solve_text(text).unwrap();
        assert!((s.v0[0] - 1.0).abs() < 1e-12 && (s.peaks[0] - 0.5).abs() < 1e-12);
        assert!((s.peaks[1] - 0.5).abs() < 1e-3, "{:?}", s.peaks);
    }
}
