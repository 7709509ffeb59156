// ----------------------------------------------------------------------------
// verify/solve.rs    Own solver against ngspice on the committed decks
// ----------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::solve::{self, Outcome};

pub const DECKS: &str = "tests/cases/decks";

pub fn decks(folder: &Path) -> Result<Vec<PathBuf>, String> {
    let mut out: Vec<PathBuf> = std::fs::read_dir(folder)
        .map_err(|e| format!("{}: {}", folder.display(), e))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "sp"))
        .collect();
    out.sort();
    if out.is_empty() { return Err(format!("{}: no deck", folder.display())); }
    Ok(out)
}

pub fn run(build: &Path, folder: &Path) -> Result<(), String> {
    let paths = decks(folder)?;
    let quiet = |_: &str| {};
    let outcomes: Vec<(PathBuf, Result<Outcome, String>)> = paths.par_iter().map(|p| {
        let job = p.file_stem().unwrap().to_string_lossy().to_string();
        let o = solve::evaluate(p, build, &format!("verify/{}", job), &quiet);
        eprintln!("verify solve: {} {}", p.display(), if o.is_ok() { "done" } else { "failed" });
        (p.clone(), o)
    }).collect();

    let mut s = format!("Own backward-Euler solver against ngspice on {} decks of {}.\n", paths.len(), folder.display());
    writeln!(s, "Ratio: peak difference over {} % of the ngspice peak or {} mV, worst node of each deck.\n",
             solve::AGREE_SHARE * 100.0, solve::AGREE_V * 1e3).unwrap();
    writeln!(s, "{:<36} {:>6} {:>8} {:>12} {:>12} {:>7} {:>9} {:>10} {:>8}",
             "deck", "nodes", "printed", "start ps", "last ps", "passes", "own s", "ngspice s", "ratio").unwrap();
    let mut worst = 0.0f64;
    let mut failed = Vec::new();
    let mut misses = Vec::new();
    for (path, outcome) in &outcomes {
        let name = path.file_name().unwrap().to_string_lossy().to_string();
        match outcome {
            Err(e) => { writeln!(s, "{:<36} failed: {}", name, e).unwrap(); failed.push(name); }
            Ok(o) => {
                let w = solve::worst(&o.rows)?;
                worst = worst.max(w);
                let last = o.solution.passes.last().unwrap();
                writeln!(s, "{:<36} {:>6} {:>8} {:>12} {:>12} {:>7} {:>9.3} {:>10.3} {:>8.4}",
                         name, o.deck.nodes.len() - 1, o.deck.printed.len(), solve::ps(o.solution.start.step()), solve::ps(last.step_ps),
                         o.solution.passes.len(), o.own_s, o.ngspice_s, w).unwrap();
                misses.extend(o.rows.iter().filter(|r| !r.within()).map(|r| (name.clone(), r.clone())));
            }
        }
    }
    if !misses.is_empty() {
        s += "\nNodes outside their allowance:\n\n";
        s += &solve::rows_text(&misses.iter().map(|(d, r)| solve::Row { node: format!("{}:{}", d, r.node), ..r.clone() }).collect::<Vec<_>>());
    }
    if !failed.is_empty() {
        crate::console::out(&s)?;
        return Err(format!("{} of {} decks failed: {}", failed.len(), paths.len(), failed.join(", ")));
    }
    writeln!(s, "\ndecks = {}", paths.len()).unwrap();
    writeln!(s, "worst_ratio = {:.4}", worst).unwrap();
    crate::console::out(&s)
}
