// ----------------------------------------------------------------------------
// spice/peak.rs    Glitch peaks of measured waveforms and their allowance
// ----------------------------------------------------------------------------

// Specification glitch limit: 5 % of the transistor-level peak or 5 mV.
pub const PEAK_SHARE:   f64 = 0.05;
pub const PEAK_FLOOR_V: f64 = 0.005;

// The largest |v(t) - v(0)| kept with its sign.
pub fn peak(wave: &[f64]) -> Result<f64, String> {
    let v0 = *wave.first().ok_or("an empty waveform has no peak")?;
    let (mut high, mut low) = (0.0f64, 0.0f64);
    for v in wave {
        if !v.is_finite() { return Err("the waveform holds a value that is not finite".into()); }
        high = high.max(v - v0);
        low  = low.min(v - v0);
    }
    Ok(if -low > high { low } else { high })
}

// The peak of a glitch that has turned back before the run ends. A wave
// still at its peak on its last point has no peak yet.
pub fn settled_peak(wave: &[f64]) -> Result<f64, String> {
    let top = peak(wave)?;
    let last = wave[wave.len() - 1] - wave[0];
    if top != 0.0 && last.abs() >= 0.99 * top.abs() {
        return Err(format!("the glitch is still at {:.4} V of its {:.4} V peak when the run ends", last, top));
    }
    Ok(top)
}

pub fn allowance(peak_netlist: f64) -> f64 {
    (PEAK_SHARE * peak_netlist.abs()).max(PEAK_FLOOR_V)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn peaks_keep_their_sign() {
        // Held high at 1.08 V, dipping 240 mV with a small overshoot
        let high = [1.08, 1.07, 0.95, 0.84, 0.90, 1.00, 1.09, 1.08];
        assert!((peak(&high).unwrap() + 0.240).abs() < 1e-12);
        // Held low at 6 µV, rising 451 mV with a small undershoot
        let low = [6e-6, 0.1, 0.451006, 0.2, -0.01, 6e-6];
        assert!((peak(&low).unwrap() - 0.451).abs() < 1e-12);
        assert!(peak(&[]).is_err());
        assert!((settled_peak(&high).unwrap() + 0.240).abs() < 1e-12);
        assert!(settled_peak(&[0.0, 0.1, 0.2, 0.3]).unwrap_err().contains("still"));
        assert!(peak(&[0.0, f64::NAN]).is_err());
    }
}
