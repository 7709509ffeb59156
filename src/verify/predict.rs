// ----------------------------------------------------------------------------
// verify/predict.rs    Committed glitch tables at their unseen points
// ----------------------------------------------------------------------------

use std::path::Path;

use crate::cells::CellSpec;
use crate::hold::Level;
use crate::predict::{self, canon, table, unseen, Judgement};
use crate::spice::{Models, Runner};
use crate::verify::hold::Signoff;

pub const MODELS: &str = "models";

pub fn run(cell: &CellSpec, models: &Path) -> Result<(), String> {
    let signoff = Signoff::from_env(&|name| std::env::var(name).ok())?;
    let list = unseen::read(Path::new(unseen::UNSEEN))?;
    let (text, judgements) = evaluate(&signoff, cell, models, &list)?;
    print!("{}", text);
    print!("{}", figures(&judgements)?);
    Ok(())
}

// The sign-off figures: the worst table error over its allowance, which
// gates, and the largest transistor peak over the Devgan bound, which is
// listed and not failed (architecture 10.2).
pub fn figures(judgements: &[Judgement]) -> Result<String, String> {
    let mut worst = Vec::new();
    let mut bound = Vec::new();
    for g in judgements {
        worst.push(g.worst()?.abs());
        bound.extend(g.judged.iter().map(|j| j.over_bound()));
    }
    let worst = crate::verify::hold::worst(&worst)?;
    let bound = crate::verify::hold::worst(&bound)?;
    Ok(format!("worst_ratio = {:.4}\nbound_exceedance_ratio = {:.4}\n", worst, bound))
}

// Runs the unseen points of every committed table of the cell at the
// corner on sign-off's netlist and judges them.
pub fn evaluate(signoff: &Signoff, cell: &CellSpec, models: &Path, list: &[unseen::Unseen]) -> Result<(String, Vec<Judgement>), String> {
    let preset = signoff.preset;
    let path = table::path(models, preset.name, cell.name);
    let tables = table::Tables::read(&path)?;
    if tables.preset != preset.name || (tables.vdd - signoff.vdd).abs() > 1e-9 {
        return Err(format!("{}: tables of {} at {} V, sign-off's corner is {} at {} V",
            path.display(), tables.preset, tables.vdd, preset.name, signoff.vdd));
    }

    // Sign-off's netlist and its states
    let text = std::fs::read_to_string(&signoff.netlist).map_err(|e| format!("{}: {}", signoff.netlist.display(), e))?;
    let subckt = crate::kit::find_subckt(&text, cell.name, &signoff.netlist)?
        .ok_or_else(|| format!("cell '{}' is not in {}", cell.name, signoff.netlist.display()))?;
    let states = cell.states(&subckt.ports)?;

    // Copies of every table's unseen points
    let mut copies = Vec::new();
    let mut spans = Vec::new();
    for t in &tables.tables {
        let m = &t.model;
        let state = states.iter().find(|s| s.label() == m.state)
            .ok_or_else(|| format!("{}: state {} is not a state of {}", path.display(), m.state, cell.name))?;
        if m.output != cell.output || Level::of_state(state) != m.level {
            return Err(format!("{}: {} {} {} disagrees with the cell's function", path.display(), m.output, m.state, m.level));
        }
        let fits: Vec<canon::Point> = t.fits.iter().map(|f| f.point).collect();
        let points: Vec<canon::Point> = unseen::of_table(list, preset.name, cell.name, &m.state, &fits)?.iter().map(|u| u.point).collect();
        let start = copies.len();
        copies.extend(predict::copies(state, m.level, &m.r_kohm, m.cout_ff, &points));
        spans.push((start, copies.len()));
    }

    // Transistor runs
    let runner = Runner::new(&signoff.dir.join("runs"), Models::Signoff { header: signoff.header.clone(), netlist: signoff.netlist.clone() });
    let label = format!("verify predict {} at {}", cell.name, preset);
    let peaks = canon::peaks(&runner, &format!("verify-predict-{}", cell.name), cell, &subckt.ports, &copies,
                             signoff.vdd, tables.span, &label)?;

    // Figures
    let mut judgements = Vec::new();
    for (t, (start, end)) in tables.tables.iter().zip(&spans) {
        let fits: Vec<canon::Point> = t.fits.iter().map(|f| f.point).collect();
        let listed = unseen::of_table(list, preset.name, cell.name, &t.model.state, &fits)?;
        let mut judged = Vec::new();
        for (u, k) in listed.iter().zip(*start..*end) {
            judged.push(unseen::judge(&tables, t, u, peaks[k])?);
        }
        judgements.push(Judgement { state: t.model.state.clone(), level: t.model.level, judged });
    }
    let title = format!("verify predict {} at {}: {} of {} on sign-off's netlist", cell.name, preset, tables.tables.len(), path.display());
    let text = predict::report(&title, &tables, &judgements)?;
    let all: Vec<f64> = judgements.iter().flat_map(|g| g.ratios()).collect();
    crate::nldm::write_file(&signoff.dir.join(format!("{}.glitch.histogram.csv", cell.name)), &unseen::histogram_csv(&all))?;
    Ok((text, judgements))
}
