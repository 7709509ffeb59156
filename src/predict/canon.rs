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
    // A label such as "(Cc 50 fF, S 20 ps, Cg 2 fF)".
    pub fn text(&self) -> String {
        format!("(Cc {} fF, S {} ps, Cg {} fF)", trim(self.cc_ff), trim(self.slew_ps), trim(self.cg_ff))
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
// constant, so that the glitch has turned back.
const START_PS:    f64 = 20.0;
const AFTER_RAMPS: f64 = 0.5;
const AFTER_TAU:   f64 = 0.1;

// ---------------------------------------------------------------- Step rule

// Every glitch transient (this deck, verify hold and verify glitch) steps
// by ngspice's breakpoints at each PWL corner and its truncation-error
// control, with the maximum step a two-hundredth of the stop time
// (architecture 3). A cap tied to the ramp made a fast ramp over a long run
// the costly case (design review 17).
pub const STEP_SHARE: f64 = 1.0 / 200.0;

// The maximum step of a run, in ps, at a share of its stop time.
pub fn max_step_ps(stop_ps: f64, share: f64) -> f64 { stop_ps * share }

// A step rule holds where halving its cap moves each measured peak by less
// than 0.5 % of the peak or 0.5 mV. The figure is that move over its limit.
// The halving tests of the glitch decks use it.
#[cfg(test)]
pub const HALVING_SHARE:   f64 = 0.005;
#[cfg(test)]
pub const HALVING_FLOOR_V: f64 = 0.0005;

#[cfg(test)]
pub fn halving_ratio(at_rule: f64, at_half: f64) -> f64 {
    (at_rule - at_half).abs() / (HALVING_SHARE * at_half.abs()).max(HALVING_FLOOR_V)
}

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
fn deck(cell: &CellSpec, ports: &[String], copies: &[(usize, &Copy)], header: &str, vdd: f64, delta_ps: f64, waves: &str,
        share: f64) -> Result<(String, Vec<String>), String> {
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
    let stop_ps = START_PS + delta_ps + after;
    let tmax = units::s_from_ps(max_step_ps(stop_ps, share));
    let deck = render(DECK, "playback.sp", &[
        ("models",     header.to_string()),
        ("vdd",        v),
        ("aggressors", aggressors),
        ("copies",     text),
        ("tstep",      spice_num(tmax)),
        ("stop",       spice_num(units::s_from_ps(stop_ps))),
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
    peaks_stepped(runner, job, cell, ports, copies, vdd, span, label, STEP_SHARE)
}

// The same at another share of the stop time as the maximum step.
#[allow(clippy::too_many_arguments)]
pub fn peaks_stepped(runner: &Runner, job: &str, cell: &CellSpec, ports: &[String], copies: &[Copy], vdd: f64, span: f64,
                     label: &str, share: f64) -> Result<Vec<f64>, String> {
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
        let (text, columns) = deck(cell, ports, members, &header, vdd, delta, &waves, share)?;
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Kit, KIT};
    use crate::preset::Preset;
    use crate::spice::Models;

    #[test]
    fn labels_carry_units() {
        let p = Point { cc_ff: 1.75, slew_ps: 19.2, cg_ff: 200.0 };
        assert_eq!(p.text(), "(Cc 1.75 fF, S 19.2 ps, Cg 200 fF)");
    }

    // Just past each limit: 0.5 % of a 400 mV peak, and 0.5 mV of a 50 mV one.
    #[test]
    fn halving_ratio_just_past_each_limit() {
        assert!(halving_ratio(0.40201, 0.4) > 1.0 && halving_ratio(0.40199, 0.4) < 1.0);
        assert!(halving_ratio(-0.39799, -0.4) > 1.0 && halving_ratio(-0.39801, -0.4) < 1.0);
        assert!(halving_ratio(0.05051, 0.05) > 1.0 && halving_ratio(0.05049, 0.05) < 1.0);
        assert!(halving_ratio(0.04949, 0.05) > 1.0);
    }

    // Step rule of playback.sp as predict runs it: every peak of sg13g2_nand3_1
    // at hot-slow at the rule's cap and at half of it. The held-low state is
    // the slowest driver of the eight cells' tables, and (Cc 1 fF, S 8 ps,
    // Cg 200 fF) gives it the fastest slew over the longest run.
    #[test]
    fn step_rule_holds_when_halved() {
        let kit = Kit::open(KIT).expect("kit");
        let preset = Preset::by_name("hot-slow").unwrap();
        let cell = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let ports = kit.cell(cell.name).unwrap().ports;
        let root = std::env::temp_dir().join(format!("ovnix-canon-halving-{}", std::process::id()));
        let runner = Runner::new(&root, Models::Kit { kit: kit.clone(), preset });
        let (rows, _) = hold::measure(&runner, &preset, &[cell], "hold", &|_| {}).unwrap();

        // Held low, and the weakest held-high state
        let mut copies = Vec::new();
        let points = [(1.0, 8.0, 200.0), (1.0, 8.0, 2.0), (50.0, 8.0, 2.0), (16.0, 8.0, 20.0), (50.0, 1000.0, 2.0), (1.0, 1000.0, 200.0)];
        for level in [Level::Low, Level::High] {
            let row = hold::weakest(&rows, cell.name, cell.output, level).unwrap();
            let state = cell.states(&ports).unwrap().into_iter().find(|s| s.label() == row.state).unwrap();
            let r_kohm = row.r_kohm.unwrap()[3];
            for (cc_ff, slew_ps, cg_ff) in points {
                copies.push(Copy { state: state.clone(), level, point: Point { cc_ff, slew_ps, cg_ff }, r_kohm, cout_ff: row.cout_ff });
            }
        }

        let at_rule = peaks_stepped(&runner, "rule", &cell, &ports, &copies, preset.vdd, 0.6, "rule", STEP_SHARE).unwrap();
        let at_half = peaks_stepped(&runner, "half", &cell, &ports, &copies, preset.vdd, 0.6, "half", STEP_SHARE / 2.0).unwrap();
        let mut worst = 0.0f64;
        for ((copy, a), b) in copies.iter().zip(&at_rule).zip(&at_half) {
            let ratio = halving_ratio(*a, *b);
            println!("playback.sp {} {} {}: {:.4} mV at the rule, {:.4} mV at half, {:.4} of the limit",
                     copy.state.label(), copy.level, copy.point.text(), a * 1e3, b * 1e3, ratio);
            worst = worst.max(ratio);
        }
        println!("playback.sp in predict: worst move {:.4} of 0.5 % or 0.5 mV", worst);
        assert!(worst < 1.0, "{worst}");
        let _ = std::fs::remove_dir_all(&root);
    }
}
