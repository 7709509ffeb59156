// ----------------------------------------------------------------------------
// noise/pade.rs    Padé model, Routh test and ramp waveform
// ----------------------------------------------------------------------------
//
// Asymptotic waveform evaluation, The algorithm: from moments m0 .. m(2q−1)
// of a transfer function, Q(s) = 1 + b1 s + ... + bq s^q and P(s) of degree
// q − 1, then poles and residues. Here the moments are scaled by powers of
// a = −m1 / m0, so that the Hankel matrix holds numbers near 1.

use nalgebra::{Complex, DMatrix, DVector};

// Numerical rank: smallest over largest singular value above this.
pub const RANK_RATIO: f64 = 1e-10;

// A pole whose Q′ is this small, scaled, is taken as a repeated pole.
pub const REPEATED: f64 = 1e-8;

pub const MAX_ORDER: usize = 3;

// Fixed step counts of the waveform's peak search.
pub const GOLDEN_STEPS: usize = 80;

#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub q:        usize,
    pub m0:       f64,
    pub scale:    f64,
    pub denom:    Vec<f64>,
    pub numer:    Vec<f64>,
    pub poles:    Vec<Complex<f64>>,
    pub residues: Vec<Complex<f64>>,
    pub notes:    Vec<String>,
}

// Coefficients of Q and P, lowest power first, in the scaled variable.
pub fn coefficients(m: &[f64], q: usize) -> Result<(Vec<f64>, Vec<f64>), String> {
    if m.len() < 2 * q {
        return Err(format!("order {} needs {} moments, {} given", q, 2 * q, m.len()));
    }
    let hankel = DMatrix::from_fn(q, q, |r, c| m[q + r - (c + 1)]);
    let rhs = DVector::from_fn(q, |r, _| -m[q + r]);
    let b = hankel.lu().solve(&rhs).ok_or_else(|| format!("the order-{} Hankel matrix is singular", q))?;
    let mut denom = vec![1.0];
    denom.extend(b.iter());
    let numer = (0..q).map(|k| (0..=k).map(|j| denom[j] * m[k - j]).sum()).collect();
    Ok((denom, numer))
}

// Numerical rank test of the order-q Hankel matrix.
pub fn full_rank(m: &[f64], q: usize) -> bool {
    if m.len() < 2 * q { return false; }
    let hankel = DMatrix::from_fn(q, q, |r, c| m[q + r - (c + 1)]);
    let s = hankel.singular_values();
    let (lo, hi) = (s.min(), s.max());
    hi > 0.0 && lo / hi > RANK_RATIO
}

// Routh criterion: every root of the polynomial, lowest power first, lies
// in the open left half-plane.
pub fn routh_stable(coeffs: &[f64]) -> bool {
    let mut p: Vec<f64> = coeffs.iter().rev().copied().collect();
    while p.first() == Some(&0.0) { p.remove(0); }
    if p.is_empty() || p.iter().any(|c| !c.is_finite()) { return false; }
    if p[0] < 0.0 { p.iter_mut().for_each(|c| *c = -*c); }
    let mut rows: Vec<Vec<f64>> = vec![
        p.iter().step_by(2).copied().collect(),
        p.iter().skip(1).step_by(2).copied().collect(),
    ];
    for k in 2..p.len() {
        let (a, b) = (&rows[k - 2], &rows[k - 1]);
        let lead = *b.first().unwrap_or(&0.0);
        if !(lead > 0.0) { return false; }
        let row: Vec<f64> = (0..a.len().saturating_sub(1))
            .map(|j| (lead * a[j + 1] - a[0] * b.get(j + 1).copied().unwrap_or(0.0)) / lead)
            .collect();
        rows.push(row);
    }
    rows.iter().all(|r| r.first().is_none_or(|&c| c > 0.0))
}

fn polynomial(c: &[f64], s: Complex<f64>) -> Complex<f64> {
    c.iter().rev().fold(Complex::new(0.0, 0.0), |acc, &k| acc * s + k)
}

fn roots(c: &[f64]) -> Vec<Complex<f64>> {
    let q = c.len() - 1;
    let companion = DMatrix::from_fn(q, q, |r, k| {
        if r == 0 { -c[q - 1 - k] / c[q] } else if r == k + 1 { 1.0 } else { 0.0 }
    });
    companion.complex_eigenvalues().iter().copied().collect()
}

// The largest order up to q_max whose scaled Hankel matrix has full
// numerical rank and whose denominator passes the Routh test, with its
// poles and residues in unscaled time.
pub fn model(m: &[f64], q_max: usize) -> Result<Model, String> {
    if m.len() < 2 || !(m[0] != 0.0) || !(m[1] / m[0] < 0.0) {
        return Err(format!("moments {:?} do not describe a decaying response", &m[..m.len().min(2)]));
    }
    let a = -m[1] / m[0];
    let scaled: Vec<f64> = m.iter().enumerate().map(|(k, v)| v / (m[0] * a.powi(k as i32))).collect();
    let mut notes = Vec::new();
    let mut q = q_max.min(scaled.len() / 2).min(MAX_ORDER);
    while q >= 1 {
        if q > 1 && !full_rank(&scaled, q) {
            notes.push(format!("order {} rank-deficient", q));
            q -= 1;
            continue;
        }
        let (denom, numer) = coefficients(&scaled, q)?;
        if !routh_stable(&denom) {
            notes.push(format!("order {} unstable", q));
            q -= 1;
            continue;
        }
        let poles = roots(&denom);
        let derivative: Vec<f64> = (1..denom.len()).map(|k| k as f64 * denom[k]).collect();
        let slopes: Vec<Complex<f64>> = poles.iter().map(|p| polynomial(&derivative, *p)).collect();
        if slopes.iter().any(|d| d.norm() < REPEATED) {
            notes.push(format!("order {} has a repeated pole", q));
            q -= 1;
            continue;
        }
        let residues = poles.iter().zip(&slopes).map(|(p, d)| polynomial(&numer, *p) / d).collect();
        return Ok(Model {
            q, m0: m[0], scale: a, denom, numer,
            poles: poles.iter().map(|p| p / a).collect(),
            residues, notes,
        });
    }
    Err(format!("no stable Padé model of order 1 to {}", q_max))
}

impl Model {
    // Step response of P/(sQ), zero at t = 0 and m0 at the end.
    pub fn step(&self, t_ps: f64) -> f64 {
        if t_ps <= 0.0 { return 0.0; }
        let u = t_ps / self.scale;
        let sum: Complex<f64> = self.poles.iter().zip(&self.residues)
            .map(|(p, k)| {
                let ps = p * self.scale;
                k / ps * (ps * u).exp()
            })
            .sum();
        self.m0 * (1.0 + sum.re)
    }
}

// ---------------------------------------------------------------- Waveform

#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    pub q:       usize,
    pub samples: Vec<(f64, f64)>,
    pub peak:    f64,
    pub t_peak:  f64,
}

// Samples end this many coupling time constants t12 after the ramp.
pub const TAIL: f64 = 5.0;

// Response of a model of H(s)/s to a saturated ramp of this swing and full
// time: swing / Δ (w(t) − w(t − Δ)), with w the model's step response,
// sampled evenly from 0 to end.
pub fn ramp_waveform(model: &Model, swing_v: f64, delta_ps: f64, end: f64, count: usize) -> Waveform {
    let v = |t: f64| swing_v / delta_ps * (model.step(t) - model.step(t - delta_ps));
    let samples: Vec<(f64, f64)> = (0..count).map(|k| {
        let t = end * k as f64 / (count - 1) as f64;
        (t, v(t))
    }).collect();

    // Earliest best sample, then golden section around it
    let mut best = 0;
    for k in 1..count {
        if samples[k].1.abs() > samples[best].1.abs() { best = k; }
    }
    let (mut lo, mut hi) = (samples[best.saturating_sub(1)].0, samples[(best + 1).min(count - 1)].0);
    let phi = 0.5 * (5f64.sqrt() - 1.0);
    for _ in 0..GOLDEN_STEPS {
        let (m1, m2) = (hi - phi * (hi - lo), lo + phi * (hi - lo));
        if v(m1).abs() < v(m2).abs() { lo = m1; } else { hi = m2; }
    }
    let t = 0.5 * (lo + hi);
    let (t_peak, peak) = if v(t).abs() >= samples[best].1.abs() { (t, v(t)) } else { samples[best] };
    Waveform { q: model.q, samples, peak, t_peak }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tol: f64) -> bool { (a - b).abs() <= tol * b.abs().max(1e-30) }

    // Asymptotic waveform evaluation, Example: far end of the ladder.
    #[test]
    fn ladder_far_end_two_poles() {
        let m = [1.0, -8.0, 56.0, -386.0];
        let (denom, numer) = coefficients(&m, 2).unwrap();
        assert!(close(denom[1], 31.0 / 4.0, 1e-12) && close(denom[2], 6.0, 1e-12), "{denom:?}");
        assert!(close(numer[0], 1.0, 1e-12) && close(numer[1], -0.25, 1e-12), "{numer:?}");
        let model = model(&m, 2).unwrap();
        assert_eq!(model.q, 2);
        let mut p: Vec<f64> = model.poles.iter().map(|p| p.re).collect();
        p.sort_by(f64::total_cmp);
        assert!(close(p[0], -1.1463, 1e-4) && close(p[1], -0.1454, 1e-3), "{p:?}");
        assert!(model.step(0.0).abs() < 1e-12);
        assert!(close(model.step(1e4), 1.0, 1e-9));
    }

    // Same ladder, middle node: Q = 1 + 6 s − 6 s² is unstable.
    #[test]
    fn ladder_middle_node_rejected() {
        let m = [1.0, -7.0, 48.0, -330.0];
        let (denom, _) = coefficients(&m, 2).unwrap();
        assert!(close(denom[1], 6.0, 1e-12) && close(denom[2], -6.0, 1e-12), "{denom:?}");
        assert!(!routh_stable(&denom));
        let model = model(&m, 2).unwrap();
        assert_eq!(model.q, 1);
        assert!(model.notes.iter().any(|n| n.contains("unstable")));
    }

    #[test]
    fn routh_on_known_polynomials() {
        assert!(routh_stable(&[1.0, 8.0, 8.0, 2.0]));
        assert!(!routh_stable(&[1.0, 1.0, 1.0, 2.0]));
        assert!(!routh_stable(&[1.0, 6.0, -6.0]));
        assert!(routh_stable(&[1.0, 3.0, 2.0]));
        assert!(!routh_stable(&[1.0, -1.0]));
        assert!(routh_stable(&[1.0, 1.0]));
    }

    // One capacitor: m_k = (−τ)^k, so orders 2 and 3 are rank-deficient.
    #[test]
    fn one_pole_moments_give_order_one() {
        let tau = 37.5;
        let m: Vec<f64> = (0..6).map(|k| (-tau as f64).powi(k)).collect();
        let model = model(&m, 3).unwrap();
        assert_eq!(model.q, 1);
        assert!(close(model.poles[0].re, -1.0 / tau, 1e-9));
        assert!(model.notes.iter().any(|n| n.contains("rank")));
    }

    // One node of R Cc with Cg: the ramp waveform peaks at Δ with
    // V (1 − exp(−Δ / τ)).
    #[test]
    fn one_node_ramp_waveform() {
        let (r, cc, cg, vdd, delta) = (4.59, 10.0, 20.0, 1.08, 66.7);
        let tau = r * (cc + cg);
        let z: Vec<f64> = (1..=6).map(|k| r * cc * (-tau as f64).powi(k - 1)).collect();
        let w = ramp_waveform(&model(&z, 3).unwrap(), vdd, delta, delta + TAIL * tau, 101);
        let exact = vdd * r * cc / delta * (1.0 - (-delta / tau).exp());
        assert_eq!(w.q, 1);
        assert!(close(w.peak, exact, 1e-6), "{} against {}", w.peak, exact);
        assert!(close(w.t_peak, delta, 1e-3), "{}", w.t_peak);
        let low = ramp_waveform(&model(&z, 3).unwrap(), -vdd, delta, delta + TAIL * tau, 101);
        assert!(close(low.peak, -exact, 1e-6));
    }

    #[test]
    fn bad_moments_refused() {
        assert!(model(&[1.0, 2.0, 3.0, 4.0], 2).is_err());
        assert!(model(&[0.0, -1.0], 1).is_err());
        assert!(coefficients(&[1.0, -1.0, 1.0], 2).is_err());
    }
}
