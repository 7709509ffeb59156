// ----------------------------------------------------------------------------
// predict/quasi.rs    One-node quasi-static glitch model
// ----------------------------------------------------------------------------
//
// C dv/dt = Cc du/dt − I(v) on the output node, with C = Cout + Cg + Cc, u
// an ideal ramp of the supply over Δ toward the rail opposite the held one,
// and I(v) the driver's DC current curve from hold (architecture 9.1). The
// curve is piecewise linear, so each piece is solved in closed form and the
// result carries no step error.
//
// During the ramp v rises while Cc·VDD/Δ exceeds I(v), and after it v falls,
// so the peak is v(Δ).

use crate::hold::Level;

// One canonical case. Capacitances in fF, ramp in ps, supply in V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Case {
    pub cc_ff:    f64,
    pub cg_ff:    f64,
    pub cout_ff:  f64,
    pub delta_ps: f64,
    pub vdd:      f64,
}

// Driver model: the DC curve as (offset from the held rail in V, current
// toward the rail in mA), and the correction of its capacitance, which
// becomes Cout + c0 + c1·v under a swing v (fF and fF/V).
#[derive(Debug, Clone, Copy)]
pub struct Driver<'a> {
    pub points: &'a [(f64, f64)],
    pub c0_ff:  f64,
    pub c1_ff:  f64,
}

impl<'a> Driver<'a> {
    // The least driver capacitance over the curve, in fF.
    pub fn floor_ff(&self, cout_ff: f64) -> f64 {
        let top = self.points.last().map(|p| p.0).unwrap_or(0.0);
        (cout_ff + self.c0_ff).min(cout_ff + self.c0_ff + self.c1_ff * top)
    }
}

// An incremental conductance below this, in mA/V, is a flat piece.
const FLAT: f64 = 1e-12;

// Bisections of the last piece's end point.
const BISECTIONS: usize = 100;

// The corrected driver capacitance may not fall below this share of Cout.
pub const FLOOR_SHARE: f64 = 0.1;

// Offset from the held rail at the end of the ramp, in V.
pub fn offset(case: &Case, driver: &Driver) -> Result<f64, String> {
    let points = driver.points;
    if points.len() < 2 {
        return Err(format!("a curve of {} points cannot drive the model", points.len()));
    }
    if points[0].0 != 0.0 {
        return Err(format!("the curve starts at {} V, not at the held rail", points[0].0));
    }
    if !(case.delta_ps > 0.0 && case.cc_ff > 0.0 && case.cg_ff >= 0.0 && case.cout_ff >= 0.0) {
        return Err(format!("case {:?} is not a glitch", case));
    }
    if !(driver.floor_ff(case.cout_ff) >= FLOOR_SHARE * case.cout_ff) {
        return Err(format!("correction c0 {} fF, c1 {} fF/V takes the driver below {} of Cout {} fF",
            driver.c0_ff, driver.c1_ff, FLOOR_SHARE, case.cout_ff));
    }
    let fixed = case.cout_ff + case.cg_ff + case.cc_ff + driver.c0_ff;
    let injected = case.cc_ff * case.vdd / case.delta_ps;

    // Pieces in turn until the ramp ends
    let (mut v, mut t) = (0.0f64, 0.0f64);
    for w in points.windows(2) {
        let ((v0, i0), (v1, i1)) = (w[0], w[1]);
        if !(v1 > v0) {
            return Err(format!("curve offsets do not increase at {} V", v1));
        }
        let piece = Piece::new(v0, i0, v1, i1, injected, fixed, driver.c1_ff);
        let left = case.delta_ps - t;
        if piece.net(v1) > 0.0 {
            let time = piece.time(v, v1);
            if time < left { v = v1; t += time; continue; }
        }

        // The ramp ends in this piece, short of its equilibrium
        let mut high = v1;
        if piece.net(v1) <= 0.0 { high = piece.equilibrium().min(v1); }
        let mut low = v;
        for _ in 0..BISECTIONS {
            let mid = 0.5 * (low + high);
            if piece.time(v, mid) < left { low = mid; } else { high = mid; }
        }
        return Ok(0.5 * (low + high));
    }
    Err(format!("the glitch passes the end of the curve at {} V before the ramp ends", points[points.len() - 1].0))
}

// One straight piece of the curve: net current D(v) = J − I(v) = a − g·v
// into a capacitance C(v) = fixed + c1·v, so dt = C(v) / D(v) dv.
struct Piece { a: f64, g: f64, fixed: f64, c1: f64 }

impl Piece {
    fn new(v0: f64, i0: f64, v1: f64, i1: f64, injected: f64, fixed: f64, c1: f64) -> Piece {
        let g = (i1 - i0) / (v1 - v0);
        Piece { a: injected - i0 + g * v0, g, fixed, c1 }
    }

    fn net(&self, v: f64) -> f64 { self.a - self.g * v }

    fn equilibrium(&self) -> f64 { if self.g.abs() < FLAT { f64::INFINITY } else { self.a / self.g } }

    // Time from va to vb, both below any equilibrium.
    fn time(&self, va: f64, vb: f64) -> f64 {
        if vb <= va { return 0.0; }
        if self.g.abs() < FLAT {
            return (self.fixed * (vb - va) + 0.5 * self.c1 * (vb * vb - va * va)) / self.a;
        }
        let (a, g) = (self.a, self.g);
        let whole = self.fixed + self.c1 * a / g;
        -(self.c1 / g) * (vb - va) - whole / g * ((a - g * vb) / (a - g * va)).ln()
    }
}

// Signed peak of a held level: upward from the low rail, downward from the high.
pub fn peak(case: &Case, driver: &Driver, level: Level) -> Result<f64, String> {
    let v = offset(case, driver)?;
    match level {
        Level::Low  => Ok(v),
        Level::High => Ok(-v),
        Level::Open => Err("an open output has no holding model".into()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    impl<'a> Driver<'a> {
        fn plain(points: &'a [(f64, f64)]) -> Driver<'a> { Driver { points, c0_ff: 0.0, c1_ff: 0.0 } }
    }

// The linear one-node peak R0 Cc VDD / Δ (1 − exp(−Δ / τ)), τ = R0 C.
    fn linear_peak(r0_kohm: f64, case: &Case) -> f64 {
        let c = case.cout_ff + case.cg_ff + case.cc_ff;
        let tau = r0_kohm * c;
        r0_kohm * case.cc_ff * case.vdd / case.delta_ps * (1.0 - (-case.delta_ps / tau).exp())
    }

    // A curve straight at 4.59 kΩ up to 0.02 VDD, then saturating.
    fn nand3_like(vdd: f64) -> Vec<(f64, f64)> {
        let knee = 0.02 * vdd;
        let mut p = vec![(0.0, 0.0), (knee, knee / 4.59)];
        for k in 1..=20 {
            let v = knee + (0.95 * vdd - knee) * k as f64 / 20.0;
            p.push((v, knee / 4.59 + 0.03 * (1.0 - (-(v - knee) / 0.2).exp())));
        }
        p
    }

    fn case(cc: f64) -> Case {
        Case { cc_ff: cc, cg_ff: 10.0, cout_ff: 4.6, delta_ps: 300.0, vdd: 1.08 }
    }

    // Hand value: a tiny Cc keeps the glitch on the straight part.
    #[test]
    fn tiny_coupling_matches_hand_value() {
        let points = nand3_like(1.08);
        let driver = Driver::plain(&points);
        let c = case(0.2);
        let tau: f64 = 4.59 * (0.2 + 10.0 + 4.6);
        let hand = 4.59 * 0.2 * 1.08 / 300.0 * (1.0 - (-300.0 / tau).exp());
        assert!((hand - 3.26488e-3).abs() < 1e-8, "{hand}");
        let low = peak(&c, &driver, Level::Low).unwrap();
        assert!((low - hand).abs() <= 0.01 * hand, "{low} against {hand}");
        assert!((linear_peak(4.59, &c) - hand).abs() < 1e-12);

        // Twice the coupling, or the other held level, fails the hand value
        let double = peak(&case(0.4), &driver, Level::Low).unwrap();
        assert!((double - hand).abs() > 0.01 * hand);
        let high = peak(&c, &driver, Level::High).unwrap();
        assert!((high - hand).abs() > 0.01 * hand && (high + low).abs() < 1e-15);
    }

    // A straight curve gives the linear peak at any size.
    #[test]
    fn straight_curve_is_linear() {
        let points = vec![(0.0, 0.0), (0.5, 0.1), (1.03, 0.206)];
        let driver = Driver::plain(&points);
        for (cc, delta) in [(1.0, 33.3), (50.0, 33.3), (10.0, 1667.0)] {
            let c = Case { cc_ff: cc, cg_ff: 2.0, cout_ff: 4.0, delta_ps: delta, vdd: 1.08 };
            let got = offset(&c, &driver).unwrap();
            assert!((got - linear_peak(5.0, &c)).abs() < 1e-12, "{cc} {delta}: {got}");
        }
    }

    // A saturating driver lets the glitch grow past the linear value, and
    // more driver capacitance shrinks a fast one.
    #[test]
    fn saturation_and_capacitance() {
        let points = nand3_like(1.08);
        let c = Case { cc_ff: 50.0, cg_ff: 2.0, cout_ff: 4.6, delta_ps: 750.0, vdd: 1.08 };
        let plain = offset(&c, &Driver::plain(&points)).unwrap();
        assert!(plain > linear_peak(4.59, &c), "{plain}");
        let fast = Case { delta_ps: 33.3, ..c };
        let plain = offset(&fast, &Driver::plain(&points)).unwrap();
        let more = offset(&fast, &Driver { points: &points, c0_ff: 2.0, c1_ff: 0.0 }).unwrap();
        let less = offset(&fast, &Driver { points: &points, c0_ff: 0.0, c1_ff: -2.0 }).unwrap();
        assert!(more < plain && less > plain, "{more} {plain} {less}");
    }

    // A corrected capacitance against a second calculation: fourth-order
    // Runge-Kutta in 20,000 steps on the same equation.
    #[test]
    fn corrected_capacitance_against_runge_kutta() {
        let points = nand3_like(1.08);
        let driver = Driver { points: &points, c0_ff: 1.5, c1_ff: -2.0 };
        let c = Case { cc_ff: 28.0, cg_ff: 5.0, cout_ff: 4.6, delta_ps: 100.0, vdd: 1.08 };
        let slope = |v: f64| {
            let i = crate::hold::interpolate(&points, v).unwrap();
            (c.cc_ff * c.vdd / c.delta_ps - i) / (c.cout_ff + c.cg_ff + c.cc_ff + 1.5 - 2.0 * v)
        };
        let steps = 20_000;
        let h = c.delta_ps / steps as f64;
        let mut v = 0.0;
        for _ in 0..steps {
            let k1 = slope(v);
            let k2 = slope(v + 0.5 * h * k1);
            let k3 = slope(v + 0.5 * h * k2);
            let k4 = slope(v + h * k3);
            v += h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
        }
        let got = offset(&c, &driver).unwrap();
        assert!((got - v).abs() < 1e-6, "{got} against {v}");
        assert!(got > 0.2, "{got}");
    }

    // A flat piece and a falling piece are solved as well.
    #[test]
    fn flat_and_falling_pieces() {
        let flat = vec![(0.0, 0.0), (0.1, 0.02), (0.6, 0.02), (1.0, 0.05)];
        let c = Case { cc_ff: 20.0, cg_ff: 2.0, cout_ff: 4.0, delta_ps: 200.0, vdd: 1.08 };
        let v = offset(&c, &Driver::plain(&flat)).unwrap();
        assert!(v > 0.1 && v < 1.0, "{v}");
        let falling = vec![(0.0, 0.0), (0.1, 0.02), (0.6, 0.015), (1.0, 0.05)];
        let w = offset(&c, &Driver::plain(&falling)).unwrap();
        assert!(w > v, "{w} {v}");
    }

    #[test]
    fn bad_inputs_fail() {
        let points = nand3_like(1.08);
        let d = Driver::plain(&points);
        assert!(offset(&Case { delta_ps: 0.0, ..case(1.0) }, &d).is_err());
        assert!(offset(&Case { cc_ff: -1.0, ..case(1.0) }, &d).is_err());
        assert!(offset(&case(1.0), &Driver::plain(&points[..1])).is_err());
        assert!(offset(&case(1.0), &Driver::plain(&points[1..])).is_err());
        let short = vec![(0.0, 0.0), (0.1, 1e-4)];
        assert!(offset(&case(50.0), &Driver::plain(&short)).unwrap_err().contains("end of the curve"));
        assert!(peak(&case(1.0), &d, Level::Open).is_err());

        // A correction that takes the driver capacitance below its floor
        let low = Driver { points: &points, c0_ff: 0.0, c1_ff: -5.0 };
        assert!(offset(&case(1.0), &low).unwrap_err().contains("below"));
    }
}
