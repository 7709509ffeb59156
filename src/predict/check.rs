// ----------------------------------------------------------------------------
// predict/check.rs    Rebuilt tables and their sign-off benches
// ----------------------------------------------------------------------------

use std::path::Path;

use super::table::Tables;

// A rebuilt entry agrees with the committed one within 0.5 % or 0.5 mV.
pub const SAMPLE_SHARE:   f64 = 0.005;
pub const SAMPLE_FLOOR_V: f64 = 0.0005;

pub fn entry_ratio(committed: f64, built: f64) -> f64 {
    (built - committed).abs() / (SAMPLE_SHARE * committed.abs()).max(SAMPLE_FLOOR_V)
}

// The worst entry of a rebuilt file over its allowance, with its place.
// Other axes, another set of tables or another supply fail outright.
pub fn compare(committed: &Tables, built: &Tables) -> Result<(f64, String), String> {
    if committed.axes != built.axes || committed.preset != built.preset || committed.vdd != built.vdd || committed.span != built.span {
        return Err(format!("{} at {}: the rebuilt tables have other axes or another supply", committed.cell, committed.preset));
    }
    let names = |t: &Tables| t.tables.iter().map(|x| x.model.state.clone()).collect::<Vec<_>>();
    if names(committed) != names(built) {
        return Err(format!("{} at {}: committed states {:?}, rebuilt {:?}", committed.cell, committed.preset, names(committed), names(built)));
    }
    let mut worst = (-1.0f64, String::new());
    for (c, b) in committed.tables.iter().zip(&built.tables) {
        for (k, p) in committed.axes.points().iter().enumerate() {
            let ratio = entry_ratio(c.peaks[k], b.peaks[k]);
            if !ratio.is_finite() { return Err(format!("{} {} at {}: no number", committed.cell, c.model.state, p.text())); }
            if ratio > worst.0 {
                worst = (ratio, format!("{} {} at {}: {:.4} mV committed, {:.4} mV rebuilt",
                                        committed.cell, c.model.state, p.text(), c.peaks[k] * 1e3, b.peaks[k] * 1e3));
            }
        }
    }
    Ok(worst)
}

// Sign-off benches of the configuration: the cell and command of each.
pub fn benches(text: &str, source: &str) -> Result<Vec<(Option<String>, String, bool)>, String> {
    let mut out: Vec<(Option<String>, String, bool)> = Vec::new();
    let mut inside = false;
    for (n, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.starts_with('[') {
            inside = line == "[[bench]]";
            if inside { out.push((None, String::new(), false)); }
            continue;
        }
        if !inside || line.is_empty() || line.starts_with('#') { continue; }
        let (key, value) = line.split_once('=').ok_or_else(|| format!("{}:{}: not key = value: {}", source, n + 1, line))?;
        let value = value.trim().trim_matches('"').to_string();
        let bench = out.last_mut().unwrap();
        match key.trim() {
            "cell" => bench.0 = Some(value),
            "command" => bench.1 = value,
            "no_corners" => bench.2 = true,
            _ => {}
        }
    }
    Ok(out)
}

// Every committed glitch table needs a bench that runs verify predict on
// its cell at every corner (second review, case 2).
pub fn unbenched(config: &str, source: &str, committed: &[String]) -> Result<Vec<String>, String> {
    let benches = benches(config, source)?;
    Ok(committed.iter().filter(|cell| {
        !benches.iter().any(|(c, command, no_corners)| {
            c.as_deref() == Some(cell.as_str()) && !*no_corners
                && command.split_whitespace().collect::<Vec<_>>().windows(4).any(|w| w == ["verify", "predict", "--cell", cell.as_str()])
        })
    }).cloned().collect())
}

// Cells with a committed table under a models folder, at any preset.
pub fn committed_cells(models: &Path) -> Result<Vec<String>, String> {
    let mut cells = Vec::new();
    let presets = std::fs::read_dir(models).map_err(|e| format!("{}: {}", models.display(), e))?;
    for preset in presets {
        let preset = preset.map_err(|e| e.to_string())?.path();
        if !preset.is_dir() { continue; }
        for entry in std::fs::read_dir(&preset).map_err(|e| format!("{}: {}", preset.display(), e))? {
            let name = entry.map_err(|e| e.to_string())?.file_name().to_string_lossy().to_string();
            if let Some(cell) = name.strip_suffix(".glitch.csv") {
                if !cells.iter().any(|c| c == cell) { cells.push(cell.to_string()); }
            }
        }
    }
    cells.sort();
    Ok(cells)
}

// ---------------------------------------------------------------- Commands

pub fn run_tables(ctx: &crate::context::Context, cells: &[crate::cells::CellSpec], committed: &Path, built: &Path) -> Result<(), String> {
    let mut failed = Vec::new();
    for preset in &ctx.presets {
        for cell in cells {
            let c = Tables::read(&super::table::path(committed, preset.name, cell.name))?;
            let b = Tables::read(&super::table::path(built, preset.name, cell.name))?;
            let (ratio, place) = compare(&c, &b)?;
            crate::console::line(&format!("check tables: {} at {}: worst entry {:.4} of 0.5 % or 0.5 mV, {}", cell.name, preset, ratio, place))?;
            if ratio > 1.0 { failed.push(format!("{} at {}", cell.name, preset)); }
        }
    }
    if !failed.is_empty() {
        return Err(format!("rebuilt glitch tables differ from the committed ones: {}", failed.join(", ")));
    }
    Ok(())
}

pub fn run_benches(config: &Path, models: &Path) -> Result<(), String> {
    let text = std::fs::read_to_string(config).map_err(|e| format!("{}: {}", config.display(), e))?;
    let cells = committed_cells(models)?;
    if cells.is_empty() {
        return Err(format!("{}: no committed glitch table", models.display()));
    }
    let missing = unbenched(&text, &config.display().to_string(), &cells)?;
    if !missing.is_empty() {
        return Err(format!("{}: committed glitch tables with no verify predict bench: {}", config.display(), missing.join(", ")));
    }
    crate::console::line(&format!("check benches: {} cells with committed glitch tables, each with its verify predict bench", cells.len()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CONFIG: &str = "[[bench]]\nname = \"p\"\ncell = \"sg13g2_nand3_1\"\ncommand = \"target/release/ovnix verify predict --cell sg13g2_nand3_1\"\n\n[[spec]]\nname = \"x\"\n\n[[bench]]\nname = \"q\"\ncell = \"sg13g2_inv_1\"\ncommand = \"target/release/ovnix verify hold --cell sg13g2_inv_1\"\n";

    #[test]
    fn a_table_without_its_bench_is_found() {
        let cells = vec!["sg13g2_nand3_1".to_string(), "sg13g2_inv_1".to_string()];
        assert_eq!(unbenched(CONFIG, "c", &cells).unwrap(), ["sg13g2_inv_1"]);
        assert!(unbenched(CONFIG, "c", &cells[..1]).unwrap().is_empty());
        let no_corners = CONFIG.replace("[[spec]]", "no_corners = \"x\"\n[[spec]]");
        assert_eq!(unbenched(&no_corners, "c", &cells[..1]).unwrap().len(), 1);
        assert!(benches("[[bench]]\ngarbled\n", "c").is_err());
    }

    #[test]
    fn entry_just_past_each_limit() {
        assert!(entry_ratio(0.2, 0.2011) > 1.0 && entry_ratio(0.2, 0.2009) < 1.0);
        assert!(entry_ratio(-0.05, -0.0506) > 1.0 && entry_ratio(-0.05, -0.0504) < 1.0);
    }
}
