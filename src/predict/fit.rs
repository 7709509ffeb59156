// ----------------------------------------------------------------------------
// predict/fit.rs    Fit points and the capacitance correction
// ----------------------------------------------------------------------------
//
// The quasi-static model misses mainly the driver's capacitance under a
// large and fast swing (architecture 9.1). The correction gives the driver
// Cout + c0 + c1·v, fitted to the transistor runs at points where that
// capacitance shows: the fastest slew and the least ground capacitance.

use super::canon::Point;
use super::quasi::{self, Case, Driver};
use super::axes::Axes;
use crate::hold::Level;
use crate::spice::peak::allowance;

pub const MAX_RUNS: usize = 4;

pub const RULE: &str = "fit points by axis index (Cc, slew, Cg): (last, 0, 0) (1, 0, 0) (last - 1, 2, 0) (last, 0, 2)";

// The fit points of a set of axes: the largest glitch, the second least
// coupling at the same slew, the next coupling down at the third slew, and
// the largest coupling over more ground capacitance. The small coupling at
// the fastest slew is where Cout weighs most (design review 9.2.1), and
// moved off it the two-stage cells miss there by up to 1.85 of the
// allowance. The third slew, 20 ps, ties the fit to the slews above the
// fast end, where a fit at 8 and 12 ps alone reads sg13g2_ebufn_2 high
// (design review 10.2, finding 1).
pub fn points(axes: &Axes) -> Result<Vec<Point>, String> {
    axes.check()?;
    let last = axes.cc_ff.len() - 1;
    let mut out: Vec<Point> = Vec::new();
    for (i, j, k) in [(last, 0, 0), (1, 0, 0), (last - 1, 2, 0), (last, 0, 2)] {
        let p = axes.point(i, j, k);
        if !out.contains(&p) { out.push(p); }
    }
    Ok(out)
}

// ---------------------------------------------------------------- Correction

// Levenberg-Marquardt on (c0, c1) from no correction, with a difference
// Jacobian, for a fixed count of rounds. A step that leaves the floor or
// does not lower the sum is refused and the damping raised.
const ROUNDS:      usize = 200;
const LEAST_MOVE:  f64   = 1e-6;
const DIFFERENCE:  f64   = 1e-4;
const START_DAMP:  f64   = 1e-3;
const DAMP_FACTOR: f64   = 4.0;
const MOST_DAMP:   f64   = 1e12;

// How the search ended: its move fell below the least, it used all its
// rounds, or the corrected driver ends within a thousandth of its floor.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum End { Converged, Rounds, Floor }

impl End {
    pub fn text(&self) -> &'static str {
        match self { End::Converged => "converged", End::Rounds => "rounds", End::Floor => "floor" }
    }

    pub fn parse(text: &str) -> Result<End, String> {
        match text {
            "converged" => Ok(End::Converged), "rounds" => Ok(End::Rounds), "floor" => Ok(End::Floor),
            _ => Err(format!("fit end '{}': expected converged, rounds or floor", text)),
        }
    }
}

const AT_FLOOR: f64 = 1e-3;

// One transistor run of the fit: its point and signed peak in V.
#[derive(Debug, Clone, Copy)]
pub struct Run {
    pub point:      Point,
    pub transistor: f64,
}

// What the model needs besides the correction.
#[derive(Debug, Clone, Copy)]
pub struct Setting<'a> {
    pub curve:   &'a [(f64, f64)],
    pub cout_ff: f64,
    pub level:   Level,
    pub vdd:     f64,
    pub span:    f64,
}

impl Setting<'_> {
    pub fn case(&self, p: Point) -> Case {
        Case { cc_ff: p.cc_ff, cg_ff: p.cg_ff, cout_ff: self.cout_ff, delta_ps: p.slew_ps / self.span, vdd: self.vdd }
    }

    pub fn peak(&self, p: Point, c0_ff: f64, c1_ff: f64) -> Result<f64, String> {
        quasi::peak(&self.case(p), &Driver { points: self.curve, c0_ff, c1_ff }, self.level)
    }
}

// Errors over their allowance of a correction at the fit runs, or None
// where the corrected driver leaves its floor.
pub fn residuals(setting: &Setting, runs: &[Run], c0_ff: f64, c1_ff: f64) -> Option<Vec<f64>> {
    runs.iter().map(|r| setting.peak(r.point, c0_ff, c1_ff).ok().map(|v| (v - r.transistor) / allowance(r.transistor))).collect()
}

fn squares(r: &[f64]) -> f64 { r.iter().map(|x| x * x).sum() }

// The correction (c0 in fF, c1 in fF/V) of least squares.
pub fn correct(setting: &Setting, runs: &[Run]) -> Result<(f64, f64, End), String> {
    if runs.is_empty() || runs.len() > MAX_RUNS {
        return Err(format!("{} fit runs, from 1 to {} expected", runs.len(), MAX_RUNS));
    }
    let mut at = [0.0, 0.0];
    let mut r = residuals(setting, runs, at[0], at[1]).ok_or("the uncorrected model fails at the fit points")?;
    let mut damp = START_DAMP;
    let mut end = End::Rounds;
    for _ in 0..ROUNDS {
        // Jacobian by differences
        let mut jacobian = [vec![0.0; runs.len()], vec![0.0; runs.len()]];
        for (k, column) in jacobian.iter_mut().enumerate() {
            let mut moved = at;
            moved[k] += DIFFERENCE;
            let shifted = match residuals(setting, runs, moved[0], moved[1]) {
                Some(v) => v,
                None => { moved[k] = at[k] - DIFFERENCE; residuals(setting, runs, moved[0], moved[1]).ok_or("no difference fits the floor")? }
            };
            let h = moved[k] - at[k];
            for i in 0..runs.len() { column[i] = (shifted[i] - r[i]) / h; }
        }

        // Damped normal equations
        let dot = |a: &[f64], b: &[f64]| a.iter().zip(b).map(|(x, y)| x * y).sum::<f64>();
        let a = [[dot(&jacobian[0], &jacobian[0]), dot(&jacobian[0], &jacobian[1])],
                 [dot(&jacobian[1], &jacobian[0]), dot(&jacobian[1], &jacobian[1])]];
        let g = [dot(&jacobian[0], &r), dot(&jacobian[1], &r)];
        let mut accepted = false;
        while damp <= MOST_DAMP {
            let m = [[a[0][0] * (1.0 + damp), a[0][1]], [a[1][0], a[1][1] * (1.0 + damp)]];
            let det = m[0][0] * m[1][1] - m[0][1] * m[1][0];
            let step = [(-g[0] * m[1][1] + g[1] * m[0][1]) / det, (-g[1] * m[0][0] + g[0] * m[1][0]) / det];
            let next = [at[0] + step[0], at[1] + step[1]];
            match residuals(setting, runs, next[0], next[1]) {
                Some(v) if det.is_finite() && det != 0.0 && squares(&v) < squares(&r) => {
                    let size = step[0].abs().max(step[1].abs());
                    at = next;
                    r = v;
                    damp /= DAMP_FACTOR;
                    accepted = true;
                    if size < LEAST_MOVE { end = End::Converged; }
                    break;
                }
                _ => damp *= DAMP_FACTOR,
            }
        }
        if !accepted { end = End::Converged; }
        if end == End::Converged { break; }
    }
    let floor = Driver { points: setting.curve, c0_ff: at[0], c1_ff: at[1] }.floor_ff(setting.cout_ff);
    if floor <= quasi::FLOOR_SHARE * setting.cout_ff * (1.0 + AT_FLOOR) { end = End::Floor; }
    Ok((at[0], at[1], end))
}

#[cfg(test)]
mod tests {
    use super::*;

    // The worst error over its allowance at the fit runs.
    fn worst(setting: &Setting, runs: &[Run], c0_ff: f64, c1_ff: f64) -> Result<f64, String> {
        let mut worst = 0.0f64;
        for r in runs {
            worst = worst.max((setting.peak(r.point, c0_ff, c1_ff)? - r.transistor).abs() / allowance(r.transistor));
        }
        Ok(worst)
    }

    #[test]
    fn rule_is_fixed_and_at_most_four() {
        let axes = Axes::standard();
        let a = points(&axes).unwrap();
        let b = points(&axes.clone()).unwrap();
        assert_eq!(a, b);
        assert_eq!(a.len(), 4);
        assert!(a.len() <= MAX_RUNS);
        let texts: Vec<String> = a.iter().map(|p| p.text()).collect();
        assert_eq!(texts, ["(Cc 50 fF, S 8 ps, Cg 2 fF)", "(Cc 1.75 fF, S 8 ps, Cg 2 fF)",
                           "(Cc 28 fF, S 20 ps, Cg 2 fF)", "(Cc 50 fF, S 8 ps, Cg 10 fF)"]);

        // The smallest axes the lookup takes
        let small = Axes { cc_ff: vec![1.0, 2.0, 3.0, 4.0], slew_ps: vec![10.0, 20.0, 30.0, 40.0], cg_ff: vec![1.0, 2.0, 3.0, 4.0] };
        let p = points(&small).unwrap();
        assert_eq!(p.len(), MAX_RUNS);
        assert!(points(&Axes { cc_ff: vec![1.0, 2.0, 3.0], ..small }).is_err());
    }

    // A straight curve against transistor peaks made by the same model with
    // a known correction: the search finds peaks within a hair of them.
    #[test]
    fn correction_recovers_known_capacitance() {
        let curve = vec![(0.0, 0.0), (0.2, 0.04), (0.6, 0.07), (1.03, 0.08)];
        let setting = Setting { curve: &curve, cout_ff: 4.6, level: Level::Low, vdd: 1.08, span: 0.6 };
        let runs: Vec<Run> = points(&Axes::standard()).unwrap().into_iter()
            .map(|p| Run { point: p, transistor: setting.peak(p, -0.8, 0.9).unwrap() }).collect();
        let (c0, c1, end) = correct(&setting, &runs).unwrap();
        assert_eq!(end, End::Converged);
        assert!(worst(&setting, &runs, c0, c1).unwrap() < 0.01, "{c0} {c1}");
        assert!((c0 + 0.8).abs() < 0.05 && (c1 - 0.9).abs() < 0.05, "{c0} {c1}");
        assert!(worst(&setting, &runs, 0.0, 0.0).unwrap() > 0.1);

        // A known correction below the floor ends on it, marked
        let deep: Vec<Run> = runs.iter().map(|r| Run { point: r.point, transistor: setting.peak(r.point, 0.0, -3.5).unwrap() * 1.3 }).collect();
        let (_, _, end) = correct(&setting, &deep).unwrap();
        assert_eq!(end, End::Floor);

        // No runs, or more than four, fail
        assert!(correct(&setting, &[]).is_err());
        let five = [runs[0], runs[1], runs[2], runs[3], runs[0]];
        assert!(correct(&setting, &five).is_err());
    }
}
