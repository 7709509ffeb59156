// ----------------------------------------------------------------------------
// kit.rs    Process kit paths and cell netlists
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::liberty::Thresholds;
use crate::preset::Preset;

pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name:   String,
    pub ports:  Vec<String>,
    pub text:   String,
    pub source: PathBuf,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub root:      PathBuf,
    pub overrides: BTreeMap<String, PathBuf>,
}

impl Kit {
    // Only ihp-sg13g2 is served. Its root is $PDK_ROOT/ihp-sg13g2.
    pub fn open(pdk: &str) -> Result<Kit, String> {
        if pdk != KIT {
            return Err(format!("unknown kit '{}': Ovnix serves {} only", pdk, KIT));
        }
        let pdk_root = std::env::var("PDK_ROOT")
            .map_err(|_| "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2".to_string())?;
        let root = Path::new(&pdk_root).join(KIT);
        let kit = Kit { root, overrides: BTreeMap::new() };
        for p in [kit.cell_spice(), kit.models_dir().join("cornerMOSlv.lib"), kit.spiceinit()] {
            if !p.is_file() {
                return Err(format!("kit {}: missing {}", KIT, p.display()));
            }
        }
        Ok(kit)
    }

    pub fn stdcell(&self) -> PathBuf { self.root.join("libs.ref/sg13g2_stdcell") }
    pub fn cell_spice(&self) -> PathBuf { self.stdcell().join("spice/sg13g2_stdcell.spice") }
    pub fn lef(&self) -> PathBuf { self.stdcell().join("lef/sg13g2_stdcell.lef") }
    pub fn models_dir(&self) -> PathBuf { self.root.join("libs.tech/ngspice/models") }
    pub fn spiceinit(&self) -> PathBuf { self.root.join("libs.tech/ngspice/.spiceinit") }

    pub fn kit_liberty(&self, preset: &Preset) -> PathBuf {
        self.stdcell().join("lib").join(format!("{}.lib", preset.kit_liberty))
    }

    pub fn thresholds(&self, preset: &Preset) -> Result<Thresholds, String> {
        Thresholds::read(&self.kit_liberty(preset))
    }

    // --netlist CELL=FILE
    pub fn add_override(&mut self, spec: &str) -> Result<(), String> {
        let (cell, file) = spec.split_once('=')
            .ok_or_else(|| format!("--netlist '{}': expected CELL=FILE", spec))?;
        let path = PathBuf::from(file);
        if !path.is_file() {
            return Err(format!("--netlist {}: no file {}", cell, file));
        }
        self.overrides.insert(cell.to_string(), path);
        Ok(())
    }

    // The cell's subcircuit, from its override or from the kit. Each file
    // is read once a run.
    pub fn cell(&self, name: &str) -> Result<Subckt, String> {
        let path = self.overrides.get(name).cloned().unwrap_or_else(|| self.cell_spice());
        let text = netlist_text(&path)?;
        find_subckt(&text, name, &path)?.ok_or_else(|| {
            format!("cell '{}' is not in {}", name, path.display())
        })
    }

    // Names of every subcircuit of the kit's cell netlist, in file order.
    pub fn cell_names(&self) -> Result<Vec<String>, String> {
        let path = self.cell_spice();
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read: {}", path.display(), e))?;
        Ok(text.lines().filter_map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            (fields.len() >= 2 && fields[0].eq_ignore_ascii_case(".subckt")).then(|| fields[1].to_string())
        }).collect())
    }

    // Cell area from the kit LEF, in square micrometres.
    pub fn area_um2(&self, name: &str) -> Result<f64, String> {
        let text = std::fs::read_to_string(self.lef())
            .map_err(|e| format!("{}: cannot read: {}", self.lef().display(), e))?;
        lef_area(&text, name).ok_or_else(|| format!("cell '{}' has no SIZE in {}", name, self.lef().display()))
    }
}

// ---------------------------------------------------------------- Netlists

// Netlist files already read in this run, by path, size and time of change,
// so that a file written anew is read anew.
type Stamp = (PathBuf, u64, Option<std::time::SystemTime>);
static NETLISTS: std::sync::Mutex<BTreeMap<Stamp, std::sync::Arc<String>>> = std::sync::Mutex::new(BTreeMap::new());

fn netlist_text(path: &Path) -> Result<std::sync::Arc<String>, String> {
    let meta = std::fs::metadata(path).map_err(|e| format!("{}: cannot read: {}", path.display(), e))?;
    let stamp = (path.to_path_buf(), meta.len(), meta.modified().ok());
    if let Some(text) = NETLISTS.lock().unwrap().get(&stamp) { return Ok(text.clone()); }
    let text = std::sync::Arc::new(std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {}", path.display(), e))?);
    NETLISTS.lock().unwrap().insert(stamp, text.clone());
    Ok(text)
}

// The subcircuit of a cell, its continuation lines (+) joined to the
// statement they continue, so that every device and the port list stand on
// one line each. As in ngspice, comment and blank lines between a statement
// and its continuation are passed over.
pub fn find_subckt(text: &str, name: &str, source: &Path) -> Result<Option<Subckt>, String> {
    let header = |line: &str| {
        let mut f = line.split_whitespace();
        f.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && f.next() == Some(name)
    };
    let Some(first) = text.lines().position(|l| l.trim_start().starts_with('.') && header(l)) else { return Ok(None) };
    let mut statements: Vec<(usize, String)> = Vec::new();
    let mut card: Option<usize> = None;
    for (n, line) in text.lines().enumerate().skip(first) {
        if statements.last().is_some_and(|(_, l): &(usize, String)| l.trim_start().to_ascii_lowercase().starts_with(".ends")) { break; }
        let trimmed = line.trim_start();
        match (trimmed.strip_prefix('+'), card) {
            (Some(rest), Some(k)) => { statements[k].1.push(' '); statements[k].1.push_str(rest.trim()); }
            _ => {
                if !(trimmed.is_empty() || trimmed.starts_with('*')) { card = Some(statements.len()); }
                statements.push((n, line.to_string()));
            }
        }
    }
    let mut lines = statements.into_iter();
    while let Some((n, line)) = lines.next() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() < 2 || !fields[0].eq_ignore_ascii_case(".subckt") || fields[1] != name {
            continue;
        }
        let ports: Vec<String> = fields[2..].iter()
            .take_while(|f| !f.contains('='))
            .map(|s| s.to_string()).collect();
        let mut body = vec![line.to_string()];
        loop {
            match lines.next() {
                Some((_, l)) => {
                    let end = l.trim_start().to_ascii_lowercase().starts_with(".ends");
                    body.push(l);
                    if end { break; }
                }
                None => return Err(format!("{}:{}: subckt {} has no .ends", source.display(), n + 1, name)),
            }
        }
        return Ok(Some(Subckt { name: name.to_string(), ports, text: body.join("\n") + "\n", source: source.to_path_buf() }));
    }
    Ok(None)
}

fn lef_area(text: &str, name: &str) -> Option<f64> {
    let mut inside = false;
    for line in text.lines() {
        let f: Vec<&str> = line.split_whitespace().collect();
        if f.len() >= 2 && f[0] == "MACRO" { inside = f[1] == name; continue; }
        if inside && f.len() >= 4 && f[0] == "SIZE" && f[2] == "BY" {
            let w: f64 = f[1].parse().ok()?;
            let h: f64 = f[3].trim_end_matches(';').parse().ok()?;
            return Some(w * h);
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrong_kit_is_refused() {
        let e = Kit::open("nokit").unwrap_err();
        assert!(e.contains("nokit") && e.contains(KIT), "{e}");
    }

    #[test]
    fn subckt_found_with_ports() {
        let text = "* x\n.subckt inv Y A VDD VSS\nXN0 Y A VSS VSS n w=1u\n.ends\n.subckt other Y\n.ends\n";
        let s = find_subckt(text, "inv", Path::new("t.sp")).unwrap().unwrap();
        assert_eq!(s.ports, vec!["Y", "A", "VDD", "VSS"]);
        assert!(s.text.contains("XN0"));
        assert!(find_subckt(text, "nand", Path::new("t.sp")).unwrap().is_none());
        assert!(find_subckt(".subckt inv Y\nXN0\n", "inv", Path::new("t.sp")).is_err());

        // Continuation lines join their statement
        let split = "* x\n.subckt inv Y A\n+ VDD VSS\nXN0 Y A VSS VSS\n* the model\n\n+ nmos w=1u\n.ends\n";
        let s = find_subckt(split, "inv", Path::new("t.sp")).unwrap().unwrap();
        assert_eq!(s.ports, vec!["Y", "A", "VDD", "VSS"]);
        assert!(s.text.contains("XN0 Y A VSS VSS nmos w=1u\n* the model\n"), "{}", s.text);
    }

    #[test]
    fn lef_area_read() {
        let text = "MACRO a\n  SIZE 1 BY 2 ;\nEND a\nMACRO b\n  SIZE 2.4 BY 3.78 ;\nEND b\n";
        assert!((lef_area(text, "b").unwrap() - 9.072).abs() < 1e-9);
        assert!(lef_area(text, "c").is_none());
    }

    // Needs the kit under $PDK_ROOT, as every machine of the project has.
    #[test]
    fn kit_cells_and_unknown_cell() {
        let kit = Kit::open(KIT).expect("kit");
        let s = kit.cell("sg13g2_nand3_1").unwrap();
        assert_eq!(s.ports, vec!["Y", "A", "B", "C", "VDD", "VSS"]);
        let e = kit.cell("sg13g2_nand7_1").unwrap_err();
        assert!(e.contains("sg13g2_nand7_1"), "{e}");
        assert!((kit.area_um2("sg13g2_nand3_1").unwrap() - 9.072).abs() < 1e-6);
    }

    #[test]
    fn kit_thresholds_at_every_preset() {
        let kit = Kit::open(KIT).expect("kit");
        for p in crate::preset::PRESETS {
            let t = kit.thresholds(&p).unwrap();
            assert_eq!((t.input_rise, t.output_fall), (0.5, 0.5));
            assert_eq!((t.slew_lower_rise, t.slew_upper_fall), (0.2, 0.8));
        }
    }

    #[test]
    fn whole_kit_liberty_parses() {
        let kit = Kit::open(KIT).expect("kit");
        let p = kit.kit_liberty(&crate::preset::PRESETS[0]);
        let text = std::fs::read_to_string(&p).unwrap();
        let lib = crate::liberty::parse_liberty(&text, &p.display().to_string()).unwrap();
        assert!(lib.group("cell", "sg13g2_nand3_1").is_some());
    }

    #[test]
    fn override_needs_file() {
        let mut kit = Kit::open(KIT).expect("kit");
        assert!(kit.add_override("sg13g2_nand3_1").is_err());
        assert!(kit.add_override("sg13g2_nand3_1=/nonexistent.sp").is_err());
    }
}
