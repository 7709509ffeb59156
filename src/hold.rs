// ----------------------------------------------------------------------------
// hold.rs    Holding resistance and DC current curves
// ----------------------------------------------------------------------------

use std::fmt;
use std::path::{Path, PathBuf};

use crate::cells::CellSpec;
use crate::Context;

// Chord points as a share of the supply (architecture section 4).
pub const DELTAS: [f64; 4] = [0.02, 0.10, 0.20, 0.35];

// The DC sweep runs from the held rail to this share of the supply.
pub const SWEEP_SPAN:  f64   = 0.95;
pub const SWEEP_STEPS: usize = 48;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level { High, Low, Open }

impl fmt::Display for Level {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self { Level::High => "high", Level::Low => "low", Level::Open => "open" })
    }
}

impl Level {
    pub fn parse(text: &str) -> Result<Level, String> {
        match text {
            "high" => Ok(Level::High), "low" => Ok(Level::Low), "open" => Ok(Level::Open),
            _ => Err(format!("level '{}': expected high, low or open", text)),
        }
    }
}

// One row of holding.csv. Resistances in kΩ at DELTAS, capacitance in fF.
// An open output has no resistance.
#[derive(Debug, Clone, PartialEq)]
pub struct HoldRow {
    pub preset:  String,
    pub cell:    String,
    pub output:  String,
    pub state:   String,
    pub level:   Level,
    pub r_kohm:  Option<[f64; 4]>,
    pub cout_ff: f64,
}

pub const HOLDING_HEADER: &str = "preset,cell,output,state,level,r002_kohm,r010_kohm,r020_kohm,r035_kohm,cout_ff";

// One row of curves.csv: the driver's DC current at a forced offset from the
// held rail. delta_v is |v - rail| in V, current_ma the magnitude of the
// current that the driver sinks or sources, in mA.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub preset: String,
    pub cell:   String,
    pub output: String,
    pub state:  String,
    pub level:  Level,
    pub points: Vec<(f64, f64)>,
}

pub const CURVES_HEADER: &str = "preset,cell,output,state,level,delta_v,current_ma";

pub fn holding_path(build: &Path, preset: &str) -> PathBuf { build.join("hold").join(preset).join("holding.csv") }
pub fn curves_path(build: &Path, preset: &str) -> PathBuf { build.join("hold").join(preset).join("curves.csv") }

// ---------------------------------------------------------------- Files

pub fn write_holding(path: &Path, rows: &[HoldRow]) -> Result<(), String> {
    let mut s = String::from(HOLDING_HEADER);
    s.push('\n');
    for r in rows {
        let res = match r.r_kohm {
            Some(v) => v.iter().map(|x| format!("{:.6}", x)).collect::<Vec<_>>().join(","),
            None => ",,,".to_string(),
        };
        s += &format!("{},{},{},{},{},{},{:.6}\n", r.preset, r.cell, r.output, r.state, r.level, res, r.cout_ff);
    }
    write_file(path, &s)
}

pub fn read_holding(path: &Path) -> Result<Vec<HoldRow>, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: cannot read holding results: {} (run ovnix hold first)", path.display(), e))?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, h)) if h.trim() == HOLDING_HEADER => {}
        _ => return Err(format!("{}:1: header is not '{}'", path.display(), HOLDING_HEADER)),
    }
    let mut rows = Vec::new();
    for (n, line) in lines {
        if line.trim().is_empty() { continue; }
        let bad = |what: &str| format!("{}:{}: {}: {}", path.display(), n + 1, what, line);
        let f: Vec<&str> = line.split(',').collect();
        if f.len() != 10 { return Err(bad("expected 10 fields")); }
        let level = Level::parse(f[4]).map_err(|e| bad(&e))?;
        let r_kohm = if level == Level::Open {
            if f[5..9].iter().any(|x| !x.is_empty()) { return Err(bad("an open output has no resistance")); }
            None
        } else {
            let mut v = [0.0; 4];
            for k in 0..4 {
                v[k] = f[5 + k].parse::<f64>().map_err(|_| bad("resistance is not a number"))?;
                if !(v[k].is_finite() && v[k] > 0.0) { return Err(bad("resistance is not positive")); }
            }
            Some(v)
        };
        let cout_ff = f[9].parse::<f64>().map_err(|_| bad("capacitance is not a number"))?;
        if !(cout_ff.is_finite() && cout_ff >= 0.0) { return Err(bad("capacitance is negative")); }
        rows.push(HoldRow { preset: f[0].into(), cell: f[1].into(), output: f[2].into(), state: f[3].into(), level, r_kohm, cout_ff });
    }
    if rows.is_empty() { return Err(format!("{}: no rows", path.display())); }
    Ok(rows)
}

pub fn write_curves(path: &Path, curves: &[Curve]) -> Result<(), String> {
    let mut s = String::from(CURVES_HEADER);
    s.push('\n');
    for c in curves {
        for (v, i) in &c.points {
            s += &format!("{},{},{},{},{},{:.9},{:.9e}\n", c.preset, c.cell, c.output, c.state, c.level, v, i);
        }
    }
    write_file(path, &s)
}

pub fn read_curves(path: &Path) -> Result<Vec<Curve>, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: cannot read curves: {} (run ovnix hold first)", path.display(), e))?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, h)) if h.trim() == CURVES_HEADER => {}
        _ => return Err(format!("{}:1: header is not '{}'", path.display(), CURVES_HEADER)),
    }
    let mut out: Vec<Curve> = Vec::new();
    for (n, line) in lines {
        if line.trim().is_empty() { continue; }
        let bad = |what: &str| format!("{}:{}: {}: {}", path.display(), n + 1, what, line);
        let f: Vec<&str> = line.split(',').collect();
        if f.len() != 7 { return Err(bad("expected 7 fields")); }
        let level = Level::parse(f[4]).map_err(|e| bad(&e))?;
        let v: f64 = f[5].parse().map_err(|_| bad("delta_v is not a number"))?;
        let i: f64 = f[6].parse().map_err(|_| bad("current_ma is not a number"))?;
        if !(v.is_finite() && i.is_finite()) { return Err(bad("value is not finite")); }
        let same = out.last().is_some_and(|c| c.preset == f[0] && c.cell == f[1] && c.output == f[2] && c.state == f[3] && c.level == level);
        if !same {
            out.push(Curve { preset: f[0].into(), cell: f[1].into(), output: f[2].into(), state: f[3].into(), level, points: Vec::new() });
        }
        let c = out.last_mut().unwrap();
        if c.points.last().is_some_and(|(pv, _)| *pv >= v) { return Err(bad("delta_v does not increase")); }
        c.points.push((v, i));
    }
    if out.is_empty() { return Err(format!("{}: no curves", path.display())); }
    Ok(out)
}

fn write_file(path: &Path, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {}", dir.display(), e))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {}", path.display(), e))
}

// ---------------------------------------------------------------- Selection

// The state with the largest small-signal holding resistance R0 at a level.
pub fn weakest<'a>(rows: &'a [HoldRow], cell: &str, output: &str, level: Level) -> Option<&'a HoldRow> {
    rows.iter()
        .filter(|r| r.cell == cell && r.output == output && r.level == level && r.r_kohm.is_some())
        .max_by(|a, b| a.r_kohm.unwrap()[0].total_cmp(&b.r_kohm.unwrap()[0]))
}

// ---------------------------------------------------------------- Command

pub fn run(_ctx: &Context, _cells: &[CellSpec]) -> Result<(), String> {
    Err("hold is not built yet".into())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(state: &str, level: Level, r0: f64) -> HoldRow {
        HoldRow { preset: "hot-slow".into(), cell: "sg13g2_nand3_1".into(), output: "Y".into(), state: state.into(),
                  level, r_kohm: Some([r0, r0 * 1.1, r0 * 1.3, r0 * 1.7]), cout_ff: 2.5 }
    }

    #[test]
    fn holding_round_trip() {
        let dir = std::env::temp_dir().join(format!("ovnix-hold-{}", std::process::id()));
        let p = dir.join("holding.csv");
        let mut open = row("A=0 TE_B=1", Level::Open, 1.0);
        open.r_kohm = None;
        let rows = vec![row("A=1 B=1 C=1", Level::Low, 4.59), open];
        write_holding(&p, &rows).unwrap();
        let back = read_holding(&p).unwrap();
        assert_eq!(back.len(), 2);
        assert!((back[0].r_kohm.unwrap()[0] - 4.59).abs() < 1e-9);
        assert_eq!(back[1].level, Level::Open);
    }

    #[test]
    fn garbled_holding_fails() {
        let dir = std::env::temp_dir().join(format!("ovnix-hold-bad-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("holding.csv");
        for body in [
            "preset,cell\n",
            &format!("{}\nhot-slow,c,Y,A=1,low,1,2,3\n", HOLDING_HEADER),
            &format!("{}\nhot-slow,c,Y,A=1,middle,1,2,3,4,1\n", HOLDING_HEADER),
            &format!("{}\nhot-slow,c,Y,A=1,low,1,x,3,4,1\n", HOLDING_HEADER),
            &format!("{}\nhot-slow,c,Y,A=1,low,1,-2,3,4,1\n", HOLDING_HEADER),
            &format!("{}\n", HOLDING_HEADER),
        ] {
            std::fs::write(&p, body).unwrap();
            assert!(read_holding(&p).is_err(), "accepted: {body}");
        }
        assert!(read_holding(&dir.join("missing.csv")).is_err());
    }

    #[test]
    fn curves_round_trip_and_order() {
        let dir = std::env::temp_dir().join(format!("ovnix-curves-{}", std::process::id()));
        let p = dir.join("curves.csv");
        let c = Curve { preset: "hot-slow".into(), cell: "c".into(), output: "Y".into(), state: "A=1".into(),
                        level: Level::Low, points: vec![(0.0, 0.0), (0.1, 0.02), (0.2, 0.035)] };
        write_curves(&p, &[c.clone()]).unwrap();
        assert_eq!(read_curves(&p).unwrap(), vec![c]);
        std::fs::write(&p, format!("{}\nhot-slow,c,Y,A=1,low,0.1,1\nhot-slow,c,Y,A=1,low,0.1,2\n", CURVES_HEADER)).unwrap();
        assert!(read_curves(&p).is_err());
    }

    #[test]
    fn weakest_in_both_orders() {
        let a = row("A=1 B=0", Level::High, 3.0);
        let b = row("A=0 B=1", Level::High, 5.0);
        let c = row("A=1 B=1", Level::Low, 9.0);
        for rows in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()]] {
            assert_eq!(weakest(&rows, "sg13g2_nand3_1", "Y", Level::High).unwrap().state, "A=0 B=1");
            assert_eq!(weakest(&rows, "sg13g2_nand3_1", "Y", Level::Low).unwrap().state, "A=1 B=1");
        }
        assert!(weakest(&[a], "sg13g2_nand3_1", "Y", Level::Low).is_none());
    }
}
