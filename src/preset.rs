// ----------------------------------------------------------------------------
// preset.rs    Process, temperature and supply presets
// ----------------------------------------------------------------------------

use std::fmt;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Preset {
    pub name:        &'static str,
    pub mos_section: &'static str,
    pub temp:        f64,
    pub vdd:         f64,
    pub kit_liberty: &'static str,
}

// Architecture section 2.3. The supply follows the kit Liberty of the section.
pub const PRESETS: [Preset; 3] = [
    Preset { name: "hot-slow",  mos_section: "mos_ss", temp: 125.0, vdd: 1.08, kit_liberty: "sg13g2_stdcell_slow_1p08V_125C" },
    Preset { name: "typical",   mos_section: "mos_tt", temp:  27.0, vdd: 1.20, kit_liberty: "sg13g2_stdcell_typ_1p20V_25C"   },
    Preset { name: "cold-fast", mos_section: "mos_ff", temp: -40.0, vdd: 1.32, kit_liberty: "sg13g2_stdcell_fast_1p32V_m40C" },
];

pub const DEFAULT_PRESET: &str = "hot-slow";

impl Preset {
    pub fn by_name(name: &str) -> Result<Preset, String> {
        PRESETS.iter().copied().find(|p| p.name == name).ok_or_else(|| {
            let names: Vec<&str> = PRESETS.iter().map(|p| p.name).collect();
            format!("unknown preset '{}': the presets are {}", name, names.join(", "))
        })
    }

    pub fn list(text: &str) -> Result<Vec<Preset>, String> {
        text.split(',').map(|s| Preset::by_name(s.trim())).collect()
    }
}

impl fmt::Display for Preset {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} ({}, {} C, {} V)", self.name, self.mos_section, self.temp, self.vdd)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn table_as_specified() {
        let hs = Preset::by_name("hot-slow").unwrap();
        assert_eq!((hs.mos_section, hs.temp, hs.vdd), ("mos_ss", 125.0, 1.08));
        let tt = Preset::by_name("typical").unwrap();
        assert_eq!((tt.mos_section, tt.temp, tt.vdd), ("mos_tt", 27.0, 1.20));
        let cf = Preset::by_name("cold-fast").unwrap();
        assert_eq!((cf.mos_section, cf.temp, cf.vdd), ("mos_ff", -40.0, 1.32));
        assert_eq!(DEFAULT_PRESET, "hot-slow");
    }

    #[test]
    fn unknown_preset_named() {
        let e = Preset::by_name("hot-slow-150").unwrap_err();
        assert!(e.contains("hot-slow-150"), "{e}");
        assert!(Preset::list("typical, nope").is_err());
    }
}
