// ----------------------------------------------------------------------------
// units.rs    Unit conversion at file boundaries
// ----------------------------------------------------------------------------
//
// Inside Ovnix every quantity uses kΩ, fF, ps, V and mA, so that kΩ·fF is ps
// and fF·V/ps is mA. Conversion happens only here, where a file is read or
// written.

// SPICE, SI units
pub fn ps_from_s(seconds: f64) -> f64 { seconds * 1e12 }
pub fn s_from_ps(ps: f64) -> f64 { ps * 1e-12 }
pub fn ff_from_f(farads: f64) -> f64 { farads * 1e15 }
pub fn f_from_ff(ff: f64) -> f64 { ff * 1e-15 }
pub fn ma_from_a(amperes: f64) -> f64 { amperes * 1e3 }
pub fn a_from_ma(ma: f64) -> f64 { ma * 1e-3 }

// Liberty, kit units of 1 ns and 1 pF
pub fn ps_from_ns(ns: f64) -> f64 { ns * 1e3 }
pub fn ns_from_ps(ps: f64) -> f64 { ps * 1e-3 }
pub fn ff_from_pf(pf: f64) -> f64 { pf * 1e3 }
pub fn pf_from_ff(ff: f64) -> f64 { ff * 1e-3 }

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool { (a - b).abs() <= 1e-9 * b.abs().max(1e-30) }

    #[test]
    fn spice_boundary() {
        assert!(close(ps_from_s(2.5e-10), 250.0));
        assert!(close(s_from_ps(250.0), 2.5e-10));
        assert!(close(ff_from_f(3.0e-14), 30.0));
        assert!(close(f_from_ff(30.0), 3.0e-14));
        assert!(close(ma_from_a(5.5e-5), 0.055));
        assert!(close(a_from_ma(0.055), 5.5e-5));
    }

    #[test]
    fn liberty_boundary() {
        assert!(close(ps_from_ns(0.0186), 18.6));
        assert!(close(ns_from_ps(18.6), 0.0186));
        assert!(close(ff_from_pf(0.3), 300.0));
        assert!(close(pf_from_ff(300.0), 0.3));
    }

    #[test]
    fn internal_units_agree() {
        // kΩ times fF is ps, fF times V/ps is mA
        let tau = 4.59 * 30.0;
        assert!(close(tau, ps_from_s(4590.0 * 30e-15)));
        let current = 50.0 * (1.08 / 450.0);
        assert!(close(current, ma_from_a(50e-15 * 1.08 / 450e-12)));
    }
}
