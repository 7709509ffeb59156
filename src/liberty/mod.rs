// ----------------------------------------------------------------------------
// liberty/mod.rs    Liberty reader and kit thresholds
// ----------------------------------------------------------------------------

pub mod parse;
pub mod write;

use std::path::Path;

pub use parse::{parse_liberty, Group};

// ---------------------------------------------------------------- Thresholds

// Delay and slew thresholds as a share of the swing, from a Liberty header.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise:       f64,
    pub input_fall:       f64,
    pub output_rise:      f64,
    pub output_fall:      f64,
    pub slew_lower_rise:  f64,
    pub slew_lower_fall:  f64,
    pub slew_upper_rise:  f64,
    pub slew_upper_fall:  f64,
}

pub const THRESHOLD_NAMES: [&str; 8] = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
];

impl Thresholds {
    // Values are percentages in the file and shares here.
    pub fn from_library(library: &Group, source: &str) -> Result<Thresholds, String> {
        let mut v = [0.0f64; 8];
        for (k, name) in THRESHOLD_NAMES.iter().enumerate() {
            let text = library.attr(name).ok_or_else(|| {
                format!("{}: the Liberty header has no {}", source, name)
            })?;
            let pct: f64 = text.trim_matches('"').parse().map_err(|_| {
                format!("{}: {} is '{}', not a number", source, name, text)
            })?;
            if !(pct > 0.0 && pct < 100.0) {
                return Err(format!("{}: {} is {}, outside 0 to 100", source, name, pct));
            }
            v[k] = pct / 100.0;
        }
        let t = Thresholds {
            input_rise: v[0], input_fall: v[1], output_rise: v[2], output_fall: v[3],
            slew_lower_rise: v[4], slew_lower_fall: v[5], slew_upper_rise: v[6], slew_upper_fall: v[7],
        };
        if t.slew_lower_rise >= t.slew_upper_rise || t.slew_lower_fall >= t.slew_upper_fall {
            return Err(format!("{}: slew lower threshold is not below the upper one", source));
        }
        Ok(t)
    }

    pub fn read(path: &Path) -> Result<Thresholds, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("{}: cannot read Liberty: {}", path.display(), e))?;
        let source = path.display().to_string();
        let library = parse::parse_header(&text, &source)?;
        Thresholds::from_library(&library, &source)
    }

    // Share of the swing between the slew thresholds, for a rising edge.
    pub fn slew_span_rise(&self) -> f64 { self.slew_upper_rise - self.slew_lower_rise }
    pub fn slew_span_fall(&self) -> f64 { self.slew_upper_fall - self.slew_lower_fall }

    // Liberty lines, written unchanged into every Liberty Ovnix produces.
    pub fn liberty_lines(&self) -> Vec<String> {
        let v = [
            self.input_rise, self.input_fall, self.output_rise, self.output_fall,
            self.slew_lower_rise, self.slew_lower_fall, self.slew_upper_rise, self.slew_upper_fall,
        ];
        THRESHOLD_NAMES.iter().zip(v).map(|(n, x)| format!("{} : {};", n, fmt_pct(x * 100.0))).collect()
    }
}

fn fmt_pct(x: f64) -> String {
    let r = (x * 1e6).round() / 1e6;
    if r == r.trunc() { format!("{}", r as i64) } else { format!("{}", r) }
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = r#"
/* kit-like header */
library (demo) {
  time_unit : "1ns";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (x) { area : 1; }
}
"#;

    #[test]
    fn reads_thresholds() {
        let lib = parse::parse_header(HEADER, "demo").unwrap();
        let t = Thresholds::from_library(&lib, "demo").unwrap();
        assert_eq!(t.input_rise, 0.5);
        assert_eq!(t.slew_lower_fall, 0.2);
        assert!((t.slew_span_rise() - 0.6).abs() < 1e-12);
        assert!(t.liberty_lines().contains(&"slew_upper_threshold_pct_rise : 80;".to_string()));
    }

    #[test]
    fn missing_threshold_stops() {
        let text = HEADER.replace("  slew_upper_threshold_pct_rise : 80;\n", "");
        let lib = parse::parse_header(&text, "demo").unwrap();
        let e = Thresholds::from_library(&lib, "demo").unwrap_err();
        assert!(e.contains("slew_upper_threshold_pct_rise"), "{e}");
    }

    #[test]
    fn garbled_threshold_stops() {
        let text = HEADER.replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;");
        let lib = parse::parse_header(&text, "demo").unwrap();
        assert!(Thresholds::from_library(&lib, "demo").is_err());
        let text = HEADER.replace("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 90;");
        let lib = parse::parse_header(&text, "demo").unwrap();
        assert!(Thresholds::from_library(&lib, "demo").is_err());
    }

    #[test]
    fn unreadable_header_stops() {
        let text = HEADER.replace("time_unit : \"1ns\";", "time_unit : \"1ns\" ;; }{");
        assert!(parse::parse_header(&text, "demo").is_err());
        assert!(Thresholds::read(Path::new("/nonexistent/kit.lib")).is_err());
    }
}
