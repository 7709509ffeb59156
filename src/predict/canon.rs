// ----------------------------------------------------------------------------
// predict/canon.rs    Canonical glitch case at transistor level
// ----------------------------------------------------------------------------
//
// The cell's output loaded by Cg and coupled by Cc to an ideal ramp toward
// the rail opposite the held one (architecture 9.1). Points of one slew
// share one ngspice session, one copy of the cell each.

use std::collections::BTreeMap;

use rayon::prelude::*;

use crate::cells::{CellSpec, State};
use crate::hold::{self, Level};
use crate::progress::Progress;
use crate::spice::{render, spice_num, Runner, Table};
use crate::units;
use crate::spice::peak::settled_peak;

// A point of a glitch table: coupling and ground capacitance in fF, and
// aggressor slew in ps between the kit's slew thresholds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub cc_ff:   f64,
    pub slew_ps: f64,
    pub cg_ff:   f64,
}

impl Point {
    pub fn text(&self) -> String {
        format!("({}, {}, {})", trim(self.cc_ff), trim(self.slew_ps), trim(self.cg_ff))
    }
}

// A number with no trailing zeros, for labels.
pub fn trim(x: f64) -> String {
    let s = format!("{:.4}", x);
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

// One transistor copy: a quiet state at its level and a point, with the
// slowest decay constant that its driver may give, R(0.35 VDD) in kΩ.
#[derive(Debug, Clone)]
pub struct Copy {
    pub state:   State,
    pub level:   Level,
    pub point:   Point,
    pub r_kohm:  f64,
    pub cout_ff: f64,
}

// The ramp starts after the operating point settles. The run goes on for
// half a ramp past its end, and at least a tenth of the slowest decay
// constant, so that the glitch has turned back. The maximum step is a
// two-hundredth of the ramp (architecture section 3).
const START_PS:    f64 = 20.0;
const AFTER_RAMPS: f64 = 0.5;
const AFTER_TAU:   f64 = 0.1;
const STEP_SHARE:  f64 = 1.0 / 200.0;

const DECK: &str = include_str!("../../templates/playback.sp");

// Full ramp time of a slew between thresholds spanning this share.
pub fn ramp_ps(slew_ps: f64, span: f64) -> f64 { slew_ps / span }

// Ramps from each rail to the other over delta_ps after start_ps: aup for
// outputs held low, adn for outputs held high.
pub fn aggressors(start_ps: f64, delta_ps: f64, vdd: f64) -> String {
    let t0 = spice_num(units::s_from_ps(start_ps));
    let t1 = spice_num(units::s_from_ps(start_ps + delta_ps));
    let v = spice_num(vdd);
    format!("Vaup  aup  0  pwl(0 0 {t0} 0 {t1} {v})\nVadn  adn  0  pwl(0 {v} {t0} {v} {t1} 0)\n")
}

// The session deck of one slew and the waveform column of each copy.
fn deck(cell: &CellSpec, ports: &[String], copies: &[(usize, &Copy)], header: &str, vdd: f64, delta_ps: f64, waves: &str)
        -> Result<(String, Vec<String>), String> {
    let aggressors = aggressors(START_PS, delta_ps, vdd);
    let v = spice_num(vdd);

    // Copies
    let mut text = String::new();
    let mut columns = Vec::new();
    let mut after = AFTER_RAMPS * delta_ps;
    for (k, copy) in copies {
        let agg = match copy.level {
            Level::Low  => "aup",
            Level::High => "adn",
            Level::Open => return Err(format!("{} state {} is open and takes no glitch", cell.name, copy.state.label())),
        };
        let node = format!("t{k}");
        let p = copy.point;
        text += &format!("\n* {} {} {}\n", copy.state.label(), copy.level, p.text());
        text += &format!("X{node}  {}  {}\n", hold::pins(ports, cell, &copy.state, &node)?, cell.name);
        text += &format!("Cg{node}  {node}  0  {}\n", spice_num(units::f_from_ff(p.cg_ff)));
        text += &format!("Cc{node}  {node}  {agg}  {}\n", spice_num(units::f_from_ff(p.cc_ff)));
        columns.push(format!("v({node})"));
        after = after.max(AFTER_TAU * copy.r_kohm * (copy.cout_ff + p.cg_ff + p.cc_ff));
    }

    // Transient
    let tmax = units::s_from_ps(delta_ps * STEP_SHARE);
    let deck = render(DECK, "playback.sp", &[
        ("models",     header.to_string()),
        ("vdd",        v),
        ("aggressors", aggressors),
        ("copies",     text),
        ("tstep",      spice_num(tmax)),
        ("stop",       spice_num(units::s_from_ps(START_PS + delta_ps + after))),
        ("tmax",       spice_num(tmax)),
        ("waves",      waves.to_string()),
        ("nodes",      columns.join(" ")),
    ])?;
    Ok((deck, columns))
}

// Signed peaks of every copy in volts, in the order given. A peak whose sign
// is not the glitch's direction, a zero peak and a peak still rising at the
// end of the run fail.
pub fn peaks(runner: &Runner, job: &str, cell: &CellSpec, ports: &[String], copies: &[Copy], vdd: f64, span: f64,
             label: &str) -> Result<Vec<f64>, String> {
    let header = runner.models.header(&[cell.name])?;

    // Sessions by slew
    let mut sessions: BTreeMap<u64, Vec<(usize, &Copy)>> = BTreeMap::new();
    for (k, copy) in copies.iter().enumerate() {
        if !(copy.point.slew_ps > 0.0) {
            return Err(format!("{}: slew {} ps is not positive", cell.name, copy.point.slew_ps));
        }
        sessions.entry(copy.point.slew_ps.to_bits()).or_default().push((k, copy));
    }
    let sessions: Vec<(f64, Vec<(usize, &Copy)>)> = sessions.into_iter().map(|(bits, c)| (f64::from_bits(bits), c)).collect();

    // Runs in parallel, one run folder a worker
    let progress = Progress::new(label, copies.len());
    let found: Vec<Vec<(usize, f64)>> = sessions.par_iter().map(|(slew, members)| -> Result<Vec<(usize, f64)>, String> {
        let delta = ramp_ps(*slew, span);
        let session = format!("glitch-{}ps", trim(*slew));
        let waves = format!("{}.data", session);
        let (text, columns) = deck(cell, ports, members, &header, vdd, delta, &waves)?;
        runner.run(job, &session, &text, &|_| {})?;
        let data = runner.folder(job).join(&waves);
        let table = Table::read(&data)?;
        let mut out = Vec::new();
        for ((k, copy), column) in members.iter().zip(&columns) {
            let peak = settled_peak(&table.column(column)?)
                .map_err(|e| format!("{}: {}: {}", data.display(), column, e))?;
            let upward = copy.level == Level::Low;
            if peak == 0.0 || (peak > 0.0) != upward {
                return Err(format!("{}: {} {} {} at {}: peak {:.6} V is not a glitch toward the aggressor",
                    data.display(), cell.name, copy.state.label(), copy.level, copy.point.text(), peak));
            }
            out.push((*k, peak));
        }
        progress.add(members.len());
        Ok(out)
    }).collect::<Result<_, String>>()?;

    let mut peaks = vec![f64::NAN; copies.len()];
    for (k, v) in found.into_iter().flatten() { peaks[k] = v; }
    Ok(peaks)
}
