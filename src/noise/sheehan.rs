// ----------------------------------------------------------------------------
// noise/sheehan.rs    One-, two- and three-moment noise estimates
// ----------------------------------------------------------------------------
//
// Predicting Coupled Noise in RC Circuits By Matching 1, 2, and 3 Moments
// (Sheehan), sections 6 to 8. The aggressor is a saturated ramp of the given
// swing and full time Δ, and z1, z2, z3 are the moments of the transfer
// function from the ramp to the node, so g_d V_DD of the paper is the swing.

// A ρ this close to 1 is taken as 1, and a two-pole x this small as a
// double pole, where the two-pole formulas lose their digits.
pub const RHO_ONE:     f64 = 1e-9;
pub const DOUBLE_POLE: f64 = 1e-4;

// Fixed step counts of the numerical searches.
pub const BISECTIONS:   usize = 200;
pub const SERIES_TERMS: usize = 100_000;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Form {
    TwoPole { x: f64 },
    Gamma { y: f64 },
    None,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Estimates {
    pub t12:     f64,
    pub rho:     f64,
    pub one:     f64,
    pub bracket: f64,
    pub two:     f64,
    pub form:    Form,
    pub three:   Option<f64>,
}

pub fn estimates(z: &[f64], swing_v: f64, delta_ps: f64) -> Result<Estimates, String> {
    if z.len() < 3 {
        return Err(format!("three moments are needed, {} given", z.len()));
    }
    let (z1, z2, z3) = (z[0], z[1], z[2]);
    if !(z1 > 0.0 && z2 < 0.0 && z3.is_finite()) {
        return Err(format!("moments z1 = {:e}, z2 = {:e} do not describe a coupled RC response", z1, z2));
    }
    if !(delta_ps > 0.0) {
        return Err(format!("aggressor ramp time {} ps is not positive", delta_ps));
    }

    // Sections 6 and 7
    let t12 = -z2 / z1;
    let one = swing_v * z1 / delta_ps;
    let bracket = one * (1.0 - t12 / delta_ps);
    let two = one * (1.0 - (-delta_ps / t12).exp());

    // Section 8
    let mut rho = z3 * z1 / (z2 * z2);
    if (rho - 1.0).abs() <= RHO_ONE { rho = 1.0; }
    let form = if (0.75..=1.0).contains(&rho) {
        Form::TwoPole { x: (4.0 * rho - 3.0).max(0.0).sqrt() }
    } else if rho > 0.5 && rho < 0.75 {
        Form::Gamma { y: 1.0 / (2.0 * rho - 1.0) }
    } else {
        Form::None
    };
    let three = match form {
        Form::None => None,
        _ => Some(one * ramp_peak(form, delta_ps / t12)?),
    };
    Ok(Estimates { t12, rho, one, bracket, two, form, three })
}

// ---------------------------------------------------------------- Forms

// Admissible impulse response f and its integral F in time scaled by t12.
fn density(form: Form, u: f64) -> Result<f64, String> {
    if u <= 0.0 { return Ok(if u == 0.0 && matches!(form, Form::TwoPole { x } if x >= 1.0) { 1.0 } else { 0.0 }); }
    match form {
        Form::TwoPole { x } if x < DOUBLE_POLE => Ok(4.0 * u * (-2.0 * u).exp()),
        Form::TwoPole { x } => {
            let (tp, tm) = ((1.0 + x) / 2.0, (1.0 - x) / 2.0);
            let fast = if tm > 0.0 { (-u / tm).exp() } else { 0.0 };
            Ok(((-u / tp).exp() - fast) / (tp - tm))
        }
        Form::Gamma { y } => Ok((y * y.ln() + (y - 1.0) * u.ln() - y * u - ln_gamma(y)).exp()),
        Form::None => Err("no admissible form".into()),
    }
}

fn integral(form: Form, u: f64) -> Result<f64, String> {
    if u <= 0.0 { return Ok(0.0); }
    match form {
        Form::TwoPole { x } if x < DOUBLE_POLE => Ok(1.0 - (1.0 + 2.0 * u) * (-2.0 * u).exp()),
        Form::TwoPole { x } => {
            let (tp, tm) = ((1.0 + x) / 2.0, (1.0 - x) / 2.0);
            let fast = if tm > 0.0 { tm * (-u / tm).exp() } else { 0.0 };
            Ok(1.0 - (tp * (-u / tp).exp() - fast) / (tp - tm))
        }
        Form::Gamma { y } => lower_gamma_share(y, y * u),
        Form::None => Err("no admissible form".into()),
    }
}

fn mode(form: Form) -> f64 {
    match form {
        Form::TwoPole { x } if x < DOUBLE_POLE => 0.5,
        Form::TwoPole { x } if x >= 1.0 => 0.0,
        Form::TwoPole { x } => {
            let (tp, tm) = ((1.0 + x) / 2.0, (1.0 - x) / 2.0);
            (tp / tm).ln() * tp * tm / (tp - tm)
        }
        Form::Gamma { y } => (y - 1.0) / y,
        Form::None => 0.0,
    }
}

// Peak of F(u) − F(u − d) over u, the ramp response of section 6 over its
// one-moment value. The density is unimodal, so the peak lies where
// f(u) = f(u − d), between the later of d and the mode, and mode + d.
pub fn ramp_peak(form: Form, d: f64) -> Result<f64, String> {
    let m = mode(form);
    let rise = |u: f64| -> Result<f64, String> { Ok(density(form, u)? - density(form, u - d)?) };
    let (mut lo, mut hi) = (d.max(m), m + d);
    if rise(lo)? > 0.0 {
        for _ in 0..BISECTIONS {
            let mid = 0.5 * (lo + hi);
            // Adjacent numbers: no later step moves either end
            if mid <= lo || mid >= hi { break; }
            if rise(mid)? > 0.0 { lo = mid; } else { hi = mid; }
        }
    } else {
        hi = lo;
    }
    let u = 0.5 * (lo + hi);
    Ok(integral(form, u)? - integral(form, u - d)?)
}

// ---------------------------------------------------------------- Gamma function

// Lanczos approximation, g = 7, nine terms.
pub fn ln_gamma(x: f64) -> f64 {
    const C: [f64; 9] = [
        0.999_999_999_999_809_93, 676.520_368_121_885_1, -1_259.139_216_722_402_8,
        771.323_428_777_653_13, -176.615_029_162_140_59, 12.507_343_278_686_905,
        -0.138_571_095_265_720_12, 9.984_369_578_019_571_6e-6, 1.505_632_735_149_311_6e-7,
    ];
    if x < 0.5 {
        return (std::f64::consts::PI / (std::f64::consts::PI * x).sin()).ln() - ln_gamma(1.0 - x);
    }
    let x = x - 1.0;
    let mut a = C[0];
    let t = x + 7.5;
    for (k, c) in C.iter().enumerate().skip(1) {
        a += c / (x + k as f64);
    }
    0.5 * (2.0 * std::f64::consts::PI).ln() + (x + 0.5) * t.ln() - t + a.ln()
}

// Above this shape the Wilson and Hilferty form replaces the series, which
// needs terms in proportion to its square root.
pub const LARGE_SHAPE: f64 = 1e5;

// Regularised lower incomplete gamma P(a, x), by its series below a + 1
// and its continued fraction above.
pub fn lower_gamma_share(a: f64, x: f64) -> Result<f64, String> {
    if x <= 0.0 { return Ok(0.0); }
    if a > LARGE_SHAPE {
        let z = ((x / a).cbrt() - (1.0 - 1.0 / (9.0 * a))) / (1.0 / (9.0 * a)).sqrt();
        return Ok(normal_share(z));
    }
    let front = (-x + a * x.ln() - ln_gamma(a)).exp();
    if x < a + 1.0 {
        let (mut term, mut sum, mut ap) = (1.0 / a, 1.0 / a, a);
        for _ in 0..SERIES_TERMS {
            ap += 1.0;
            term *= x / ap;
            sum += term;
            if term.abs() < sum.abs() * 1e-16 { return Ok(sum * front); }
        }
    } else {
        let tiny = 1e-300;
        let mut b = x + 1.0 - a;
        let mut c = 1.0 / tiny;
        let mut d = 1.0 / b;
        let mut h = d;
        for i in 1..SERIES_TERMS {
            let an = -(i as f64) * (i as f64 - a);
            b += 2.0;
            d = an * d + b;
            if d.abs() < tiny { d = tiny; }
            c = b + an / c;
            if c.abs() < tiny { c = tiny; }
            d = 1.0 / d;
            let step = d * c;
            h *= step;
            if (step - 1.0).abs() < 1e-16 { return Ok(1.0 - front * h); }
        }
    }
    Err(format!("incomplete gamma P({}, {}) did not converge in {} terms", a, x, SERIES_TERMS))
}

// Standard normal distribution function, from erfc of Numerical Recipes,
// 1.2e-7 relative.
pub fn normal_share(z: f64) -> f64 {
    let x = -z / std::f64::consts::SQRT_2;
    let t = 1.0 / (1.0 + 0.5 * x.abs());
    let poly = -x * x - 1.265_512_23 + t * (1.000_023_68 + t * (0.374_091_96 + t * (0.096_784_18 + t * (-0.186_288_06
        + t * (0.278_868_07 + t * (-1.135_203_98 + t * (1.488_515_87 + t * (-0.822_152_23 + t * 0.170_872_77))))))));
    let erfc = t * poly.exp();
    0.5 * if x >= 0.0 { erfc } else { 2.0 - erfc }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tol: f64) -> bool { (a - b).abs() <= tol * b.abs().max(1e-30) }

    #[test]
    fn gamma_function_values() {
        assert!(close(ln_gamma(1.0).exp(), 1.0, 1e-13));
        assert!(close(ln_gamma(5.0).exp(), 24.0, 1e-13));
        assert!(close(ln_gamma(0.5).exp(), std::f64::consts::PI.sqrt(), 1e-13));
        // P(1, x) = 1 − exp(−x), P(2, x) = 1 − (1 + x) exp(−x)
        for x in [0.1, 1.0, 2.5, 8.0, 40.0] {
            assert!(close(lower_gamma_share(1.0, x).unwrap(), 1.0 - (-x as f64).exp(), 1e-12), "{x}");
            assert!(close(lower_gamma_share(2.0, x).unwrap(), 1.0 - (1.0 + x) * (-x as f64).exp(), 1e-12), "{x}");
        }
    }

    // The large-shape form against the series just below its limit, and a
    // shape near ρ = 1/2 that the series cannot reach.
    #[test]
    fn large_gamma_shapes() {
        let a = 0.99 * LARGE_SHAPE;
        for u in [0.995, 0.999, 1.0, 1.002, 1.006] {
            let z = ((u as f64).cbrt() - (1.0 - 1.0 / (9.0 * a))) / (1.0 / (9.0 * a)).sqrt();
            let series = lower_gamma_share(a, a * u).unwrap();
            assert!((normal_share(z) - series).abs() < 1e-5, "{u}: {} against {}", normal_share(z), series);
        }
        assert!((normal_share(0.0) - 0.5).abs() < 1e-7 && (normal_share(1.96) - 0.975).abs() < 1e-4);
        let e = estimates(&[1.0, -1.0, 0.500000001], 1.0, 1e-6).unwrap();
        assert!(matches!(e.form, Form::Gamma { y } if y > 1e8) && e.three.unwrap() > 0.0, "{e:?}");
    }

    #[test]
    fn forms_integrate_to_one_with_mean_one() {
        for form in [Form::TwoPole { x: 0.0 }, Form::TwoPole { x: 0.5 }, Form::TwoPole { x: 1.0 }, Form::Gamma { y: 3.0 }, Form::Gamma { y: 20.0 }] {
            let (mut area, mut mean, h) = (0.0, 0.0, 1e-3);
            for k in 0..60_000 {
                let u = (k as f64 + 0.5) * h;
                let f = density(form, u).unwrap();
                area += f * h;
                mean += u * f * h;
            }
            assert!(close(area, 1.0, 1e-5), "{form:?} area {area}");
            assert!(close(mean, 1.0, 1e-5), "{form:?} mean {mean}");
            assert!(close(integral(form, 2.0).unwrap(), {
                let mut s = 0.0;
                for k in 0..20_000 { s += density(form, (k as f64 + 0.5) * 1e-4).unwrap() * 1e-4; }
                s
            }, 1e-6), "{form:?}");
        }
    }

    // Step limits of sections 8.5 and 8.10: a very short ramp gives the
    // step peak over VDD z1² / (−z2), which is d times the ramp peak.
    #[test]
    fn step_peaks_of_the_paper() {
        let d = 1e-6;
        for x in [0.2f64, 0.5, 0.9] {
            let r = (1.0 - x) / (1.0 + x);
            let paper = (r.powf((1.0 - x) / (2.0 * x)) - r.powf((1.0 + x) / (2.0 * x))) / x;
            let ours = ramp_peak(Form::TwoPole { x }, d).unwrap() / d;
            assert!(close(ours, paper, 1e-5), "x {x}: {ours} against {paper}");
        }
        assert!(close(ramp_peak(Form::TwoPole { x: 0.0 }, d).unwrap() / d, 2.0 / std::f64::consts::E, 1e-5));
        for y in [2.5f64, 4.0, 12.0] {
            let paper = y / ln_gamma(y).exp() * ((y - 1.0) / std::f64::consts::E).powf(y - 1.0);
            let ours = ramp_peak(Form::Gamma { y }, d).unwrap() / d;
            assert!(close(ours, paper, 1e-5), "y {y}: {ours} against {paper}");
        }
    }

    // One node: z_k = R Cc (−τ)^(k−1), so ρ = 1 and every estimate but the
    // one-moment value equals V (1 − exp(−Δ / τ)) with V = VDD R Cc / Δ.
    #[test]
    fn one_node_exact_and_bracketed() {
        let (r, cc, cg, vdd, delta) = (4.59, 10.0, 20.0, 1.08, 66.7);
        let tau = r * (cc + cg);
        let z = [r * cc, -r * cc * tau, r * cc * tau * tau];
        let e = estimates(&z, vdd, delta).unwrap();
        let exact = vdd * r * cc / delta * (1.0 - (-delta / tau).exp());
        assert_eq!(e.rho, 1.0);
        assert!(close(e.two, exact, 1e-12));
        assert!(close(e.three.unwrap(), exact, 1e-9), "{:?}", e);
        assert!(e.one >= exact && exact >= e.bracket);
        assert!(close(e.one, vdd * r * cc / delta, 1e-12));

        // Held high: a falling ramp gives the same peak below the rail
        let low = estimates(&z, -vdd, delta).unwrap();
        assert!(close(low.two, -exact, 1e-12) && close(low.three.unwrap(), -exact, 1e-9));
    }

    #[test]
    fn forms_chosen_by_rho() {
        let z = |rho: f64| [1.0, -1.0, rho];
        assert!(matches!(estimates(&z(0.75), 1.0, 1.0).unwrap().form, Form::TwoPole { x } if x == 0.0));
        assert!(matches!(estimates(&z(1.0 + 5e-10), 1.0, 1.0).unwrap().form, Form::TwoPole { x } if x == 1.0));
        assert!(matches!(estimates(&z(0.7), 1.0, 1.0).unwrap().form, Form::Gamma { y } if close(y, 2.5, 1e-12)));
        assert_eq!(estimates(&z(1.0 + 2e-9), 1.0, 1.0).unwrap().form, Form::None);
        assert_eq!(estimates(&z(0.5), 1.0, 1.0).unwrap().form, Form::None);
        assert_eq!(estimates(&z(1.2), 1.0, 1.0).unwrap().three, None);
        assert!(estimates(&[1.0, 1.0, 1.0], 1.0, 1.0).is_err());
        assert!(estimates(&[1.0, -1.0], 1.0, 1.0).is_err());
        assert!(estimates(&z(0.9), 1.0, 0.0).is_err());
    }
}
