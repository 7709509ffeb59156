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
pub const PENDING: &str = "signoff/pending";

pub fn run(cell: &CellSpec, models: &Path) -> Result<(), String> {
    let signoff = Signoff::from_env(&|name| std::env::var(name).ok())?;
    let list = unseen::read(Path::new(unseen::UNSEEN))?;
    unseen::validate(&list, &crate::kit::Kit::open(crate::kit::KIT)?, unseen::UNSEEN)?;
    let pending = std::fs::read_to_string(PENDING).map_err(|e| format!("{}: {}", PENDING, e))?;
    let (text, judgements) = evaluate(&signoff, cell, models, &list, &pending)?;
    crate::console::out(&text)?;
    if judgements.is_empty() {
        return crate::console::line(&format!("No table of {} at {} is written, as signoff/pending lists: no figure.", cell.name, signoff.preset.name));
    }
    crate::console::out(&figures(&judgements)?)
}

// The pending row of the tables of a cell left out at a preset, and the
// driven states it must name.
pub fn pending_key(cell: &str, preset: &str) -> String { format!("plan:glitch-table/{}/{}", cell, preset) }

pub fn unlisted(pending: &str, cell: &str, preset: &str, missing: &[String]) -> Vec<String> {
    let key = pending_key(cell, preset);
    let reason = crate::coverage::pending_rows(pending).into_iter().find(|(k, _)| *k == key).map(|(_, r)| r);
    missing.iter().filter(|state| !reason.as_deref().is_some_and(|r| r.contains(state.as_str()))).cloned().collect()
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
pub fn evaluate(signoff: &Signoff, cell: &CellSpec, models: &Path, list: &[unseen::Unseen], pending: &str)
                -> Result<(String, Vec<Judgement>), String> {
    let preset = signoff.preset;
    let path = table::path(models, preset.name, cell.name);

    // Sign-off's netlist and its driven states
    let text = std::fs::read_to_string(&signoff.netlist).map_err(|e| format!("{}: {}", signoff.netlist.display(), e))?;
    let subckt = crate::kit::find_subckt(&text, cell.name, &signoff.netlist)?
        .ok_or_else(|| format!("cell '{}' is not in {}", cell.name, signoff.netlist.display()))?;
    let states = cell.states(&subckt.ports)?;
    let driven: Vec<String> = states.iter().filter(|s| s.level.is_some()).map(|s| s.label()).collect();

    // Tables, and the states left out
    if !path.exists() {
        let unlisted = unlisted(pending, cell.name, preset.name, &driven);
        if !unlisted.is_empty() {
            return Err(format!("{}: no tables, and row {} of {} does not name {}", path.display(),
                pending_key(cell.name, preset.name), PENDING, unlisted.join(", ")));
        }
        return Ok((format!("verify predict {} at {}: every table left out, listed in {}\n", cell.name, preset, PENDING), Vec::new()));
    }
    let tables = table::Tables::read(&path)?;
    if tables.preset != preset.name || (tables.vdd - signoff.vdd).abs() > 1e-9 {
        return Err(format!("{}: tables of {} at {} V, sign-off's corner is {} at {} V",
            path.display(), tables.preset, tables.vdd, preset.name, signoff.vdd));
    }
    let missing: Vec<String> = driven.iter().filter(|s| !tables.tables.iter().any(|t| &t.model.state == *s)).cloned().collect();
    let unlisted = unlisted(pending, cell.name, preset.name, &missing);
    if !unlisted.is_empty() {
        return Err(format!("{}: no table of {} {}, and row {} of {} does not name it", path.display(), cell.name,
            unlisted.join(", "), pending_key(cell.name, preset.name), PENDING));
    }

    // Copies of every table's unseen points
    let mut copies = Vec::new();
    let mut firsts = Vec::new();
    let mut listed = Vec::new();
    for t in &tables.tables {
        let m = &t.model;
        let state = states.iter().find(|s| s.label() == m.state)
            .ok_or_else(|| format!("{}: state {} is not a state of {}", path.display(), m.state, cell.name))?;
        if m.output != cell.output || Level::of_state(state) != m.level {
            return Err(format!("{}: {} {} {} disagrees with the cell's function", path.display(), m.output, m.state, m.level));
        }
        let fits: Vec<canon::Point> = t.fits.iter().map(|f| f.point).collect();
        let mine = unseen::of_table(list, preset.name, cell.name, &m.state, &fits)?;
        let points: Vec<canon::Point> = mine.iter().map(|u| u.point).collect();
        firsts.push(copies.len());
        copies.extend(predict::copies(state, m.level, &m.r_kohm, m.cout_ff, &points));
        listed.push(mine);
    }

    // Transistor runs
    let runner = Runner::new(&signoff.dir.join("runs"), Models::Signoff { header: signoff.header.clone(), netlist: signoff.netlist.clone() });
    let label = format!("verify predict {} at {}", cell.name, preset);
    let peaks = canon::peaks(&runner, &format!("verify-predict-{}", cell.name), cell, &subckt.ports, &copies,
                             signoff.vdd, tables.span, &label)?;

    // Figures
    let judgements = predict::judge_tables(&tables, &listed, &peaks, &firsts)?;
    let title = format!("verify predict {} at {}: {} of {} on sign-off's netlist", cell.name, preset, tables.tables.len(), path.display());
    let mut text = predict::report(&title, &tables, &judgements)?;
    for state in &missing {
        text += &format!("{} {} left out, listed in {}\n", cell.name, state, PENDING);
    }
    let all: Vec<f64> = judgements.iter().flat_map(|g| g.ratios()).collect();
    crate::files::write_file(&signoff.dir.join(format!("{}.glitch.histogram.csv", cell.name)), &unseen::histogram_csv(&all))?;
    Ok((text, judgements))
}

#[cfg(test)]
mod tests {
    use super::*;

    const PENDING_TEXT: &str = "# rows\nplan:glitch-table/sg13g2_nand3_1/hot-slow   left out: A=1 B=1 C=1 low at 1.2 of its allowance\n";

    // Design review 9.2.3: a state without a table must be listed.
    #[test]
    fn left_out_states_must_be_listed() {
        let listed = vec!["A=1 B=1 C=1".to_string()];
        assert!(unlisted(PENDING_TEXT, "sg13g2_nand3_1", "hot-slow", &listed).is_empty());
        assert_eq!(unlisted(PENDING_TEXT, "sg13g2_nand3_1", "typical", &listed), listed);
        let other = vec!["A=0 B=1 C=1".to_string(), "A=1 B=1 C=1".to_string()];
        assert_eq!(unlisted(PENDING_TEXT, "sg13g2_nand3_1", "hot-slow", &other), ["A=0 B=1 C=1"]);
        assert!(unlisted("", "sg13g2_nand3_1", "hot-slow", &[]).is_empty());
    }
}
