// ----------------------------------------------------------------------------
// coverage.rs    Coverage datasheet from sign-off's report
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_while1, take_while_m_n},
    character::complete::{char, digit1, multispace0, one_of},
    combinator::{all_consuming, cut, map, map_opt, map_res, opt, recognize, value},
    multi::{many0, separated_list0},
    sequence::{delimited, preceded, separated_pair, terminated},
};

use crate::liberty::{parse_liberty, Group};
use crate::files::{sha256, write_file};
use crate::preset::PRESETS;

// Sign-off's standing arc allowance: 5 % of ngspice or 2 ps, the larger.
const ARC_ERROR_SHARE: f64 = 0.05;
const ARC_ERROR_PS:    f64 = 2.0;

// Sections of report.json that the datasheet needs.
const CHECKS: [&str; 3] = ["arcs", "reference", "spec"];

// ---------------------------------------------------------------- JSON

#[derive(Debug, Clone, PartialEq)]
pub enum Json {
    Null,
    Bool(bool),
    Number(f64),
    Text(String),
    List(Vec<Json>),
    Object(Vec<(String, Json)>),
}

impl Json {
    pub fn get(&self, key: &str) -> Option<&Json> {
        match self {
            Json::Object(pairs) => pairs.iter().find(|(k, _)| k == key).map(|(_, v)| v),
            _ => None,
        }
    }

    pub fn text(&self) -> Option<&str> {
        match self { Json::Text(s) => Some(s), _ => None }
    }

    pub fn number(&self) -> Option<f64> {
        match self { Json::Number(x) => Some(*x), _ => None }
    }

    pub fn list(&self) -> Option<&[Json]> {
        match self { Json::List(v) => Some(v), _ => None }
    }

    pub fn pairs(&self) -> Option<&[(String, Json)]> {
        match self { Json::Object(v) => Some(v), _ => None }
    }
}

fn space(i: &str) -> IResult<&str, &str> { multispace0(i) }

fn hex4(i: &str) -> IResult<&str, u32> {
    map_res(take_while_m_n(4, 4, |c: char| c.is_ascii_hexdigit()), |h| u32::from_str_radix(h, 16)).parse(i)
}

// A code point above the basic plane comes as two escapes, high then low.
fn unicode(i: &str) -> IResult<&str, char> {
    let (i, high) = preceded(char('u'), hex4).parse(i)?;
    if !(0xD800..0xDC00).contains(&high) {
        return match char::from_u32(high) {
            Some(c) => Ok((i, c)),
            None => Err(nom::Err::Error(nom::error::Error::new(i, nom::error::ErrorKind::Char))),
        };
    }
    map_opt(preceded(tag("\\u"), hex4), move |low| {
        if !(0xDC00..0xE000).contains(&low) { return None }
        char::from_u32(0x10000 + ((high - 0xD800) << 10) + (low - 0xDC00))
    }).parse(i)
}

fn escape(i: &str) -> IResult<&str, char> {
    preceded(char('\\'), alt((
        value('"', char('"')),
        value('\\', char('\\')),
        value('/', char('/')),
        value('\u{8}', char('b')),
        value('\u{c}', char('f')),
        value('\n', char('n')),
        value('\r', char('r')),
        value('\t', char('t')),
        unicode,
    ))).parse(i)
}

enum Piece<'a> { Run(&'a str), One(char) }

fn string(i: &str) -> IResult<&str, String> {
    let plain = take_while1(|c: char| c != '"' && c != '\\' && c >= ' ');
    let pieces = many0(alt((map(plain, Piece::Run), map(escape, Piece::One))));
    map(preceded(char('"'), cut(terminated(pieces, char('"')))), |pieces| {
        let mut s = String::new();
        for p in pieces {
            match p { Piece::Run(r) => s.push_str(r), Piece::One(c) => s.push(c) }
        }
        s
    }).parse(i)
}

// Sign-off writes with Python's json, which gives NaN and Infinity for
// figures that are not finite.
fn number(i: &str) -> IResult<&str, f64> {
    let integer = alt((tag("0"), recognize((one_of("123456789"), opt(digit1)))));
    let fraction = (char('.'), digit1);
    let exponent = (one_of("eE"), opt(one_of("+-")), digit1);
    let plain = map_res(recognize((opt(char('-')), integer, opt(fraction), opt(exponent))), |s: &str| s.parse::<f64>());
    alt((
        plain,
        value(f64::NAN, tag("NaN")),
        value(f64::INFINITY, tag("Infinity")),
        value(f64::NEG_INFINITY, tag("-Infinity")),
    )).parse(i)
}

// After an opening bracket or quote no other reading is possible, so a
// failure inside is cut there and reported where it lies.
fn list(i: &str) -> IResult<&str, Vec<Json>> {
    let items = separated_list0((space, char(','), space), json_value);
    preceded((char('['), space), cut(terminated(items, (space, char(']'))))).parse(i)
}

fn object(i: &str) -> IResult<&str, Vec<(String, Json)>> {
    let pair = separated_pair(string, (space, char(':'), space), json_value);
    let pairs = separated_list0((space, char(','), space), pair);
    preceded((char('{'), space), cut(terminated(pairs, (space, char('}'))))).parse(i)
}

fn json_value(i: &str) -> IResult<&str, Json> {
    alt((
        value(Json::Null, tag("null")),
        value(Json::Bool(true), tag("true")),
        value(Json::Bool(false), tag("false")),
        map(number, Json::Number),
        map(string, Json::Text),
        map(list, Json::List),
        map(object, Json::Object),
    )).parse(i)
}

pub fn parse_json(text: &str, source: &str) -> Result<Json, String> {
    match all_consuming(delimited(space, json_value, space)).parse(text) {
        Ok((_, v)) => Ok(v),
        Err(nom::Err::Error(e)) | Err(nom::Err::Failure(e)) => {
            let offset = text.len() - e.input.len();
            let line = text[..offset].matches('\n').count() + 1;
            if e.input.trim().is_empty() {
                return Err(format!("{}:{}: the JSON ends early", source, line));
            }
            Err(format!("{}:{}: cannot read JSON near '{}'", source, line, e.input.chars().take(30).collect::<String>()))
        }
        Err(nom::Err::Incomplete(_)) => Err(format!("{}: JSON ends early", source)),
    }
}

// ---------------------------------------------------------------- Report

#[derive(Debug, Clone, PartialEq)]
pub struct ArcItem {
    pub cell:   String,
    pub corner: String,
    pub kind:   String,
    pub arc:    String,
    pub ratio:  Option<f64>,
    pub stated: bool,
    pub spread: bool,
}

#[derive(Debug, Clone)]
pub struct Median {
    pub pct:     f64,
    pub netlist: String,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub name:     String,
    pub version:  String,
    pub verdict:  String,
    pub not_run:  Vec<String>,
    pub statuses: Vec<(String, String)>,
    pub arcs:     Vec<ArcItem>,
    pub medians:  BTreeMap<String, Median>,
    pub inputs:   Vec<(String, String)>,
}

fn field<'a>(j: &'a Json, key: &str, source: &str) -> Result<&'a Json, String> {
    j.get(key).ok_or_else(|| format!("{}: no '{}' field", source, key))
}

fn text_field(j: &Json, key: &str, source: &str) -> Result<String, String> {
    field(j, key, source)?.text().map(str::to_string)
        .ok_or_else(|| format!("{}: '{}' is not a string", source, key))
}

// One check of report.json, with its status, items and figures.
fn section<'a>(report: &'a Json, name: &str, source: &str) -> Result<&'a Json, String> {
    let check = report.get("checks").and_then(|c| c.get(name)).ok_or_else(|| {
        format!("{}: section checks.{} is missing: sign-off did not run its {} check", source, name, name)
    })?;
    let place = format!("{} section checks.{}", source, name);
    text_field(check, "status", &place)?;
    field(check, "items", &place)?.list().ok_or_else(|| format!("{}: items is not a list", place))?;
    field(check, "figures", &place)?.pairs().ok_or_else(|| format!("{}: figures is not an object", place))?;
    Ok(check)
}

// Distance of the table outside the span of ngspice values, over the
// allowance at the nearer end.
pub fn arc_ratio(table_ps: f64, ngspice_ps: &[f64]) -> Option<f64> {
    if ngspice_ps.is_empty() {
        return None;
    }

    // A value that is not a number is the worst, never a pass.
    if !table_ps.is_finite() || ngspice_ps.iter().any(|v| !v.is_finite()) {
        return Some(f64::INFINITY);
    }
    let low = ngspice_ps.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = ngspice_ps.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let allowance = |x: f64| (ARC_ERROR_SHARE * x.abs()).max(ARC_ERROR_PS);
    let below = (low - table_ps).max(0.0) / allowance(low);
    let above = (table_ps - high).max(0.0) / allowance(high);
    Some(below.max(above))
}

// Item names are CELL/CORNER/KIND/ARC, with delay and slew the kinds read.
fn arc_item(item: &Json, source: &str) -> Result<Option<ArcItem>, String> {
    let name = text_field(item, "name", source)?;
    let parts: Vec<&str> = name.splitn(4, '/').collect();
    if parts.len() < 4 || !(parts[2] == "delay" || parts[2] == "slew") {
        return Ok(None);
    }
    let place = format!("{} item {}", source, name);
    let (ratio, stated, spread) = match item.get("ratio").and_then(Json::number) {
        Some(r) => (Some(r), true, false),
        None => {
            let table = field(item, "table_ps", &place)?.number()
                .ok_or_else(|| format!("{}: table_ps is not a number", place))?;
            let values = field(item, "ngspice_ps", &place)?.list()
                .ok_or_else(|| format!("{}: ngspice_ps is not a list", place))?
                .iter().map(|v| v.number().ok_or_else(|| format!("{}: ngspice_ps holds a value that is not a number", place)))
                .collect::<Result<Vec<f64>, String>>()?;
            let spread = values.iter().any(|v| *v != values[0]);
            (arc_ratio(table, &values), false, spread)
        }
    };
    Ok(Some(ArcItem {
        cell: parts[0].into(), corner: parts[1].into(), kind: parts[2].into(), arc: parts[3].into(),
        ratio, stated, spread,
    }))
}

// Reference figures are named kit_median_error_CORNER_NETLIST_pct.
fn medians(reference: &Json) -> BTreeMap<String, Median> {
    let mut found = BTreeMap::new();
    for (key, figure) in reference.get("figures").and_then(Json::pairs).unwrap_or(&[]) {
        let Some(rest) = key.strip_prefix("kit_median_error_").and_then(|k| k.strip_suffix("_pct")) else { continue };
        let Some((corner, netlist)) = rest.rsplit_once('_') else { continue };
        if netlist == "constraints" {
            continue;
        }
        let pct = figure.number().or_else(|| figure.get("value").and_then(Json::number));
        if let Some(pct) = pct {
            found.insert(corner.to_string(), Median { pct, netlist: netlist.to_string() });
        }
    }
    found
}

pub fn read_report(report: &Json, source: &str) -> Result<Report, String> {
    let name = text_field(report, "name", source)?;
    let version = text_field(report, "version", source)?;
    let verdict = text_field(report, "verdict", source)?;
    let not_run = report.get("not_run").and_then(Json::list).unwrap_or(&[])
        .iter().filter_map(|v| v.text().map(str::to_string)).collect();

    // Sections
    let mut checks = Vec::new();
    for name in CHECKS {
        checks.push((name, section(report, name, source)?));
    }
    let statuses = checks.iter().map(|(n, c)| (n.to_string(), c.get("status").and_then(Json::text).unwrap_or("").to_string())).collect();

    // Arcs
    let place = format!("{} section checks.arcs", source);
    let mut arcs = Vec::new();
    for item in checks[0].1.get("items").and_then(Json::list).unwrap_or(&[]) {
        if let Some(a) = arc_item(item, &place)? {
            arcs.push(a);
        }
    }

    // Inputs
    let inputs = field(report, "inputs", source)?.pairs()
        .ok_or_else(|| format!("{}: inputs is not an object", source))?
        .iter().map(|(path, hash)| {
            hash.text().map(|h| (path.clone(), h.to_string()))
                .ok_or_else(|| format!("{}: the hash of input {} is not a string", source, path))
        })
        .collect::<Result<Vec<_>, String>>()?;

    Ok(Report { name, version, verdict, not_run, statuses, arcs, medians: medians(checks[1].1), inputs })
}

// Worst ratio of a set, an arc that never crossed counting worst of all.
pub fn worst<'a>(items: impl Iterator<Item = &'a ArcItem>) -> Option<&'a ArcItem> {
    let mut chosen: Option<&ArcItem> = None;
    for item in items {
        let key = item.ratio.unwrap_or(f64::INFINITY);
        if chosen.is_none_or(|c| key > c.ratio.unwrap_or(f64::INFINITY)) {
            chosen = Some(item);
        }
    }
    chosen
}

// ---------------------------------------------------------------- Verify output

#[derive(Debug, Clone, PartialEq)]
pub struct Hold {
    pub cell:       String,
    pub corner:     String,
    pub playback:   Option<String>,
    pub resistance: Option<String>,
}

// The log of one verify hold run, as sign-off captured it, titled
// "verify hold CELL OUTPUT at PRESET". Figures are kept as printed, since
// sign-off takes them so.
pub fn read_hold_log(text: &str) -> Option<Hold> {
    let head = text.lines().find_map(|l| {
        let (named, rest) = l.strip_prefix("verify hold ")?.split_once(" at ")?;
        let corner = rest.split_whitespace().next()?;
        let cell = named.split_whitespace().next()?;
        (!named.contains(':')).then(|| (cell.to_string(), corner.to_string()))
    })?;
    let figure = |name: &str| text.lines().find_map(|l| {
        let (k, v) = l.split_once('=')?;
        (k.trim() == name).then(|| v.trim().to_string())
    });
    Some(Hold { cell: head.0, corner: head.1, playback: figure("playback_ratio"), resistance: figure("resistance_ratio") })
}

// The log of one verify predict run: its cell, corner and worst table
// error over its allowance.
#[derive(Debug, Clone, PartialEq)]
pub struct Glitch {
    pub cell:   String,
    pub corner: String,
    pub worst:  Option<String>,
}

pub fn read_predict_log(text: &str) -> Option<Glitch> {
    let (cell, corner) = text.lines().find_map(|l| {
        let (cell, rest) = l.strip_prefix("verify predict ")?.split_once(" at ")?;
        let corner = rest.split_whitespace().next()?;
        (!cell.contains(':')).then(|| (cell.trim().to_string(), corner.to_string()))
    })?;
    let worst = text.lines().find_map(|l| {
        let (k, v) = l.split_once('=')?;
        (k.trim() == "worst_ratio").then(|| v.trim().to_string())
    });
    Some(Glitch { cell, corner, worst })
}

fn read_holds(spec: &Path) -> Result<(Vec<Hold>, Vec<Glitch>), String> {
    let sorted = |dir: &Path| -> Result<Vec<PathBuf>, String> {
        let mut v: Vec<PathBuf> = std::fs::read_dir(dir).map_err(|e| format!("{}: {}", dir.display(), e))?
            .filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.is_dir()).collect();
        v.sort();
        Ok(v)
    };
    let mut holds = Vec::new();
    let mut glitches = Vec::new();
    for bench in sorted(spec)? {
        for corner in sorted(&bench)? {
            let log = corner.join("command.log");
            let Ok(text) = std::fs::read_to_string(&log) else { continue };
            let folder = corner.file_name().and_then(|n| n.to_str()).unwrap_or("");
            let (ran, what) = if let Some(hold) = read_hold_log(&text) {
                let ran = hold.corner.clone();
                holds.push(hold);
                (ran, "verify hold")
            } else if let Some(glitch) = read_predict_log(&text) {
                let ran = glitch.corner.clone();
                glitches.push(glitch);
                (ran, "verify predict")
            } else {
                continue;
            };
            if ran != folder {
                return Err(format!("{}: {} ran at {} in the folder of {}", log.display(), what, ran, folder));
            }
        }
    }
    if holds.is_empty() {
        return Err(format!("{}: section spec has no verify hold output", spec.display()));
    }
    if glitches.is_empty() {
        return Err(format!("{}: section spec has no verify predict output", spec.display()));
    }
    Ok((holds, glitches))
}

// ---------------------------------------------------------------- Liberty

// Kinds of timing group of one cell, counted, in order of first sight.
pub fn arc_types(cell: &Group) -> String {
    let mut kinds: Vec<(String, usize)> = Vec::new();
    for pin in cell.groups("pin") {
        for timing in pin.groups("timing") {
            let mut kind = timing.attr("timing_type").unwrap_or("combinational").to_string();
            if let Some(sense) = timing.attr("timing_sense") {
                kind += &format!(" {}", sense);
            }
            if timing.attr("when").is_some() {
                kind += " with when";
            }
            match kinds.iter_mut().find(|(k, _)| *k == kind) {
                Some((_, n)) => *n += 1,
                None => kinds.push((kind, 1)),
            }
        }
    }
    if kinds.is_empty() {
        return "no timing arc".into();
    }
    kinds.iter().map(|(k, n)| format!("{} {}", n, k)).collect::<Vec<_>>().join(", ")
}

// Merged library of each corner, as report.json names it among its inputs.
fn libraries(report: &Report, root: &Path) -> Result<BTreeMap<String, BTreeMap<String, String>>, String> {
    let mut found: BTreeMap<String, BTreeMap<String, String>> = BTreeMap::new();
    for (path, _) in &report.inputs {
        let parts: Vec<&str> = path.split('/').collect();
        if parts.len() != 4 || parts[0] != "build" || parts[1] != "lib" || !parts[3].ends_with(".lib") {
            continue;
        }
        let file = root.join(path);
        let text = std::fs::read_to_string(&file).map_err(|e| format!("{}: {}", file.display(), e))?;
        let library = parse_liberty(&text, path)?;
        let cells = found.entry(parts[2].to_string()).or_default();
        for cell in library.groups("cell") {
            cells.insert(cell.name().to_string(), arc_types(cell));
        }
    }
    for corner in report.arcs.iter().map(|a| &a.corner) {
        if !found.contains_key(corner) {
            return Err(format!("report.json: section inputs names no merged library of {}, where section arcs judged tables", corner));
        }
    }
    Ok(found)
}

// ---------------------------------------------------------------- Pending

#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub cell:   String,
    pub corner: String,
    pub key:    String,
    pub reason: String,
}

// Glob of sign-off keys, where * stands for any run of characters.
fn glob(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, tail)) => {
            text.starts_with(head)
                && (head.len()..=text.len()).any(|k| text.is_char_boundary(k) && glob(tail, &text[k..]))
        }
    }
}

// A row's NAME covers the report's name and each of its variants.
fn names_run(pattern: &str, name: &str) -> bool {
    glob(pattern, name) || name.split_once('-').is_some_and(|(base, _)| glob(pattern, base))
}

pub fn pending_rows(text: &str) -> Vec<(String, String)> {
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .map(|l| match l.split_once(char::is_whitespace) {
            Some((k, r)) => (k.to_string(), r.trim().to_string()),
            None => (l.to_string(), String::new()),
        })
        .collect()
}

// Rows NAME:liberty:CELL/CORNER/present and NAME:liberty:CORNER/present.
// A pattern with * is matched against the cells and corners of this run.
pub fn left_out(rows: &[(String, String)], name: &str, cells: &[String], corners: &[String]) -> Vec<LeftOut> {
    let mut found = Vec::new();
    for (key, reason) in rows {
        let parts: Vec<&str> = key.splitn(3, ':').collect();
        if parts.len() != 3 || parts[1] != "liberty" || !names_run(parts[0], name) {
            continue;
        }
        let Some(item) = parts[2].strip_suffix("/present") else { continue };
        let (cell, corner) = item.split_once('/').unwrap_or(("*", item));
        let named = |pattern: &str, known: &[String]| -> Vec<String> {
            if pattern.contains('*') { known.iter().filter(|k| glob(pattern, k)).cloned().collect() } else { vec![pattern.to_string()] }
        };
        for c in &named(cell, cells) {
            for p in &named(corner, corners) {
                if !found.iter().any(|l: &LeftOut| &l.cell == c && &l.corner == p) {
                    found.push(LeftOut { cell: c.clone(), corner: p.clone(), key: key.clone(), reason: reason.clone() });
                }
            }
        }
    }
    found
}

// ---------------------------------------------------------------- Rows

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell:       String,
    pub corner:     String,
    pub arc_types:  String,
    pub delay:      String,
    pub slew:       String,
    pub median:     String,
    pub playback:   String,
    pub resistance: String,
    pub glitch:     String,
}

fn corner_rank(corner: &str) -> usize {
    PRESETS.iter().position(|p| p.name == corner).unwrap_or(PRESETS.len())
}

fn shown(item: Option<&ArcItem>) -> String {
    match item {
        None => "not judged".into(),
        Some(a) => match a.ratio {
            Some(r) => format!("{:.3} `{}`", r, a.arc),
            None => format!("no crossing `{}`", a.arc),
        },
    }
}

pub fn rows(report: &Report, libraries: &BTreeMap<String, BTreeMap<String, String>>, holds: &[Hold], glitches: &[Glitch], left: &[LeftOut]) -> Vec<Row> {
    // Cells and corners
    let mut cells: Vec<String> = Vec::new();
    let mut corners: Vec<String> = Vec::new();
    let mut add = |cell: &str, corner: &str| {
        if !cells.iter().any(|c| c == cell) { cells.push(cell.to_string()) }
        if !corners.iter().any(|c| c == corner) { corners.push(corner.to_string()) }
    };
    for (corner, lib) in libraries {
        for cell in lib.keys() { add(cell, corner) }
    }
    for a in &report.arcs { add(&a.cell, &a.corner) }
    for h in holds { add(&h.cell, &h.corner) }
    for g in glitches { add(&g.cell, &g.corner) }
    for l in left { add(&l.cell, &l.corner) }
    for corner in report.medians.keys() {
        if !corners.iter().any(|c| c == corner) { corners.push(corner.clone()) }
    }
    cells.sort();
    corners.sort_by_key(|c| (corner_rank(c), c.clone()));

    // One row per cell and corner
    let mut rows = Vec::new();
    for cell in &cells {
        for corner in &corners {
            let hold = holds.iter().find(|h| &h.cell == cell && &h.corner == corner);
            let median = report.medians.get(corner)
                .map(|m| format!("{:.2} % {}", m.pct, m.netlist)).unwrap_or_else(|| "not compared".into());
            let playback = hold.map(|h| h.playback.clone().unwrap_or_else(|| "no figure".into())).unwrap_or_else(|| "no bench".into());
            let resistance = hold.map(|h| h.resistance.clone().unwrap_or_else(|| "no figure".into())).unwrap_or_else(|| "no bench".into());
            let glitch = glitches.iter().find(|g| &g.cell == cell && &g.corner == corner)
                .map(|g| g.worst.clone().unwrap_or_else(|| "no figure".into())).unwrap_or_else(|| "no bench".into());
            let types = libraries.get(corner).and_then(|l| l.get(cell));
            let (arc_types, delay, slew, median) = if left.iter().any(|l| &l.cell == cell && &l.corner == corner) {
                ("left out, section 4".to_string(), "left out".to_string(), "left out".to_string(), "left out".to_string())
            } else if let Some(types) = types {
                let of = |kind: &str| worst(report.arcs.iter().filter(|a| &a.cell == cell && &a.corner == corner && a.kind == kind));
                (types.clone(), shown(of("delay")), shown(of("slew")), median)
            } else {
                ("no Liberty".to_string(), "no Liberty".to_string(), "no Liberty".to_string(), "no Liberty".to_string())
            };
            rows.push(Row { cell: cell.clone(), corner: corner.clone(), arc_types, delay, slew, median, playback, resistance, glitch });
        }
    }
    rows
}

// ---------------------------------------------------------------- Run record


// Seconds since 1970 as a UTC date and time, by the civil calendar.
pub fn utc(seconds: i64) -> String {
    let days = seconds.div_euclid(86_400);
    let rest = seconds.rem_euclid(86_400);
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let day_of_era = z - era * 146_097;
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let shifted = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * shifted + 2) / 5 + 1;
    let month = if shifted < 10 { shifted + 3 } else { shifted - 9 };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{:04}-{:02}-{:02} {:02}:{:02} UTC", year, month, day, rest / 3600, rest % 3600 / 60)
}

#[derive(Debug, Clone)]
pub struct Record {
    pub date:    String,
    pub commit:  String,
    pub changed: bool,
}

fn git(root: &Path, args: &[&str]) -> Result<String, String> {
    let out = Command::new("git").arg("-C").arg(root).args(args).output()
        .map_err(|e| format!("commit: cannot run git: {}", e))?;
    if !out.status.success() {
        return Err(format!("commit: git {} in {}: {}", args.join(" "), root.display(), String::from_utf8_lossy(&out.stderr).trim()));
    }
    Ok(String::from_utf8_lossy(&out.stdout).trim().to_string())
}

// report.json holds no date and no commit. The date is the report's file
// time, the commit the project's HEAD, which may be no newer than the run,
// with every input that the report hashes unchanged.
fn record(report_path: &Path, report: &Report, root: &Path, out: &Path) -> Result<Record, String> {
    // Inputs unchanged
    for (path, hash) in &report.inputs {
        let file = root.join(path);
        let data = std::fs::read(&file).map_err(|e| format!("inputs: {} of the sign-off run cannot be read: {}", file.display(), e))?;
        if sha256(&data) != *hash {
            return Err(format!("inputs: {} has changed since the sign-off run: run sign-off again", file.display()));
        }
    }

    // Date
    let written = std::fs::metadata(report_path).and_then(|m| m.modified())
        .map_err(|e| format!("{}: no file time: {}", report_path.display(), e))?;
    let seconds = written.duration_since(std::time::UNIX_EPOCH).map(|d| d.as_secs() as i64).unwrap_or(0);

    // Commit
    let head = git(root, &["log", "-1", "--format=%h %ct", "HEAD"])?;
    let (commit, committed) = head.split_once(' ').ok_or_else(|| format!("commit: git gives '{}'", head))?;
    let committed: i64 = committed.parse().map_err(|_| format!("commit: git gives '{}'", head))?;
    if committed > seconds {
        return Err(format!("commit: HEAD {} of {} is newer than {} of {}: run sign-off again",
            commit, utc(committed), report_path.display(), utc(seconds)));
    }

    // Changes beside the datasheet itself
    let mut args = vec!["status", "--porcelain", "--untracked-files=no", "--", "."];
    let own = out.parent().and_then(|d| d.canonicalize().ok()).zip(out.file_name())
        .and_then(|(d, n)| root.canonicalize().ok().and_then(|r| d.join(n).strip_prefix(&r).ok().map(|p| format!(":(exclude){}", p.display()))));
    if let Some(own) = own.as_deref() {
        args.push(own);
    }
    let changed = !git(root, &args)?.is_empty();

    Ok(Record { date: utc(seconds), commit: commit.to_string(), changed })
}

// ---------------------------------------------------------------- Datasheet

fn table(head: &[&str], body: &[Vec<String>]) -> String {
    let mut widths: Vec<usize> = head.iter().map(|h| h.chars().count()).collect();
    for row in body {
        for (w, cell) in widths.iter_mut().zip(row) {
            *w = (*w).max(cell.chars().count());
        }
    }
    let line = |cells: Vec<String>| {
        let padded: Vec<String> = cells.iter().zip(&widths).map(|(c, w)| format!("{}{}", c, " ".repeat(w - c.chars().count()))).collect();
        format!("| {} |\n", padded.join(" | "))
    };
    let mut s = line(head.iter().map(|h| h.to_string()).collect());
    s += &line(widths.iter().map(|w| "-".repeat(*w)).collect());
    for row in body {
        s += &line(row.clone());
    }
    s
}

pub fn render(report: &Report, record: &Record, report_shown: &str, rows: &[Row], left: &[LeftOut], unbuilt: &[(String, String)]) -> String {
    let mut s = String::new();

    // Banner
    s += "<!-- ---------------------------------------------------------------------------\n";
    s += "     coverage.md    Generated by ovnix coverage from sign-off's report\n";
    s += "     --------------------------------------------------------------------------- -->\n\n";
    s += "# Coverage\n\n";
    s += "Accuracy of the Ovnix models of each cell and preset, as sign-off judged them.\n\n";
    s += &format!("This file is generated by `ovnix coverage --report {} --out doc/coverage.md`. ", report_shown);
    s += "It is written again on each run, so edits to it are lost.\n\n";

    // Run
    s += "## 1. Sign-off run\n\n";
    s += "The figures of this datasheet come from the sign-off run below.\n\n";
    let commit = if record.changed { format!("{} with changes not committed", record.commit) } else { record.commit.clone() };
    let statuses: Vec<String> = report.statuses.iter().map(|(n, st)| format!("{} {}", n, st)).collect();
    let mut run = vec![
        vec!["Date".to_string(), record.date.clone()],
        vec!["Commit".to_string(), commit],
        vec!["Sign-off version".to_string(), report.version.clone()],
        vec!["Verdict".to_string(), format!("SIGNOFF {}", report.verdict)],
        vec!["Checks read".to_string(), statuses.join(", ")],
    ];
    if !report.not_run.is_empty() {
        run.push(vec!["Checks not run".to_string(), report.not_run.join(", ")]);
    }
    s += &table(&["Item", "Value"], &run);
    s += "\nThe report records no date and no commit. The date is the time at which sign-off wrote the report. ";
    s += "The commit is the project's HEAD when this file was generated. ";
    s += "The generator stops if that commit is newer than the report, or if any input that the report hashes has changed since.\n\n";

    // Figures
    s += "## 2. Figures\n\n";
    s += "Each column of the table in section 3 holds the figure below.\n\n";
    let figures = vec![
        vec!["Arc types".to_string(), "timing groups of the cell, counted by timing_type and timing_sense, with when where the group has a condition".to_string(), "merged library of the preset that the report names".to_string()],
        vec!["Delay".to_string(), "worst delay error against ngspice over its allowance, with its arc".to_string(), "items of the arcs check".to_string()],
        vec!["Slew".to_string(), "worst slew error against ngspice over its allowance, with its arc".to_string(), "items of the arcs check".to_string()],
        vec!["Kit median".to_string(), "median error of delays and slews against the kit's tables of that corner, over every cell of the library, and the netlist compared".to_string(), "figures of the reference check".to_string()],
        vec!["Playback".to_string(), "playback_ratio of `verify hold`, glitch peak error over 5 % or 5 mV, worst state".to_string(), "bench output of the spec check".to_string()],
        vec!["Resistance".to_string(), "resistance_ratio of `verify hold`, holding resistance against a fresh run over 1 %".to_string(), "bench output of the spec check".to_string()],
        vec!["Glitch table".to_string(), "worst_ratio of `verify predict`, glitch table error at its unseen points over 5 % or 5 mV, worst table".to_string(), "bench output of the spec check".to_string()],
    ];
    s += &table(&["Column", "Figure", "Source"], &figures);
    s += "\n";
    let stated = report.arcs.iter().filter(|a| a.stated).count();
    let computed = report.arcs.len() - stated;
    if computed == 0 {
        s += "Every arc ratio is the one that sign-off gives in its item. ";
    } else {
        if stated == 0 {
            s += "The report gives no ratio for an arc, so each is computed from table_ps and ngspice_ps of its item. ";
        } else {
            s += &format!("Sign-off gives the ratio of {} arcs. The other {} are computed from table_ps and ngspice_ps of their items. ", stated, computed);
        }
        s += &format!("The ratio is the distance of the table value outside the span of ngspice values, over {} % of the nearer end or {} ps, whichever is larger. ",
            ARC_ERROR_SHARE * 100.0, ARC_ERROR_PS);
        s += "That is sign-off's standing allowance. ";
        s += "Two rules of sign-off are not in the report. It adds 1 % of the input slew at a sharp bend, so a ratio at a bend may read high. ";
        s += "It bounds a delay from below by its slowest side state, so a delay whose side states differ may read low. ";
        let spread = report.arcs.iter().filter(|a| a.spread).count();
        if spread == 0 {
            s += "In this run every arc has one ngspice value.";
        } else {
            s += &format!("In this run {} arcs have side states that differ in ngspice.", spread);
        }
        s += "\n";
    }
    s += "\nA ratio of 1 is the edge of its allowance. Playback, resistance and glitch table ratios are taken as `verify hold` and `verify predict` printed them, as sign-off takes them. ";
    s += "A plain netlist is the kit's SPICE netlist without extraction.\n\n";

    // Cells
    s += "## 3. Cells\n\n";
    s += "The table gives one row per cell and preset.\n\n";
    let body: Vec<Vec<String>> = rows.iter().map(|r| vec![
        format!("`{}`", r.cell), r.corner.clone(), r.arc_types.clone(), r.delay.clone(), r.slew.clone(),
        r.median.clone(), r.playback.clone(), r.resistance.clone(), r.glitch.clone(),
    ]).collect();
    s += &table(&["Cell", "Preset", "Arc types", "Delay", "Slew", "Kit median", "Playback", "Resistance", "Glitch table"], &body);
    s += "\n";

    // Left out
    s += "## 4. Cells left out and cells without Liberty\n\n";
    if left.is_empty() {
        s += &format!("No row of `signoff/pending` leaves a cell out of sign-off's Liberty checks under the key {}:liberty:CELL/CORNER/present.\n\n", report.name);
    } else {
        s += "The rows of `signoff/pending` below leave a cell out of sign-off's Liberty checks at a preset, for the reason given.\n\n";
        let body: Vec<Vec<String>> = left.iter().map(|l| vec![format!("`{}`", l.cell), l.corner.clone(), format!("`{}`", l.key), l.reason.clone()]).collect();
        s += &table(&["Cell", "Preset", "Row", "Reason"], &body);
        s += "\n";
    }
    if !unbuilt.is_empty() {
        s += "The cells below have a `verify hold` bench and no Liberty yet. Their rows in `signoff/pending` give what is still to be built.\n\n";
        let body: Vec<Vec<String>> = unbuilt.iter().map(|(c, k)| vec![format!("`{}`", c), k.clone()]).collect();
        s += &table(&["Cell", "Row"], &body);
        s += "\n";
    }
    s.truncate(s.trim_end().len());
    s += "\n";
    s
}

// Cells with no Liberty at any preset and not left out, with their
// project rows in signoff/pending.
fn unbuilt(rows: &[Row], pending: &[(String, String)]) -> Vec<(String, String)> {
    let mut found: Vec<(String, String)> = Vec::new();
    for row in rows {
        if found.iter().any(|(c, _)| *c == row.cell) || rows.iter().any(|r| r.cell == row.cell && r.arc_types != "no Liberty") {
            continue;
        }
        let keys: Vec<String> = pending.iter().filter(|(k, _)| k.ends_with(&format!("/{}", row.cell))).map(|(k, _)| format!("`{}`", k)).collect();
        found.push((row.cell.clone(), if keys.is_empty() { "none".into() } else { keys.join(", ") }));
    }
    found
}

// ---------------------------------------------------------------- Command

// Project root of a report at build/signoff/NAME/report.json.
fn project_root(report: &Path) -> Result<PathBuf, String> {
    let name = |p: Option<&Path>| p.and_then(|p| p.file_name()).and_then(|n| n.to_str()).map(str::to_string);
    let run = report.parent();
    let signoff = run.and_then(Path::parent);
    let build = signoff.and_then(Path::parent);
    if name(signoff).as_deref() != Some("signoff") || name(build).as_deref() != Some("build") {
        return Err(format!("{}: a sign-off report lies in build/signoff/NAME/ of its project", report.display()));
    }
    let root = build.and_then(Path::parent).unwrap_or(Path::new(""));
    Ok(if root.as_os_str().is_empty() { PathBuf::from(".") } else { root.to_path_buf() })
}

pub fn run(report_path: &Path, out: &Path) -> Result<(), String> {
    // Report
    let root = project_root(report_path)?;
    let shown = report_path.display().to_string();
    let text = std::fs::read_to_string(report_path).map_err(|e| format!("{}: cannot read the sign-off report: {}", shown, e))?;
    let json = parse_json(&text, &shown)?;
    let report = read_report(&json, &shown)?;

    // Verify output and Liberty
    let (holds, glitches) = read_holds(&report_path.with_file_name("spec"))?;
    let libraries = libraries(&report, &root)?;

    // Pending
    let pending_path = root.join("signoff/pending");
    let pending = match std::fs::read_to_string(&pending_path) {
        Ok(t) => pending_rows(&t),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Vec::new(),
        Err(e) => return Err(format!("{}: {}", pending_path.display(), e)),
    };
    let mut cells: Vec<String> = libraries.values().flat_map(|l| l.keys().cloned()).collect();
    cells.extend(report.arcs.iter().map(|a| a.cell.clone()));
    cells.extend(holds.iter().map(|h| h.cell.clone()));
    cells.sort();
    cells.dedup();
    let mut corners: Vec<String> = libraries.keys().cloned().collect();
    corners.extend(report.medians.keys().cloned());
    corners.extend(holds.iter().map(|h| h.corner.clone()));
    corners.sort();
    corners.dedup();
    let left = left_out(&pending, &report.name, &cells, &corners);

    // Datasheet
    let record = record(report_path, &report, &root, out)?;
    let rows = rows(&report, &libraries, &holds, &glitches, &left);
    let unbuilt = unbuilt(&rows, &pending);
    let sheet = render(&report, &record, &shown, &rows, &left, &unbuilt);

    // Written whole or not at all
    let part = PathBuf::from(format!("{}.part", out.display()));
    write_file(&part, &sheet)?;
    std::fs::rename(&part, out).map_err(|e| format!("{}: {}", out.display(), e))?;
    crate::console::out(&format!("coverage: {} rows from {}\n  written: {}\n", rows.len(), shown, out.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn temp(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("ovnix-coverage-{}-{}", tag, std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }

    fn close(a: f64, b: f64) -> bool { (a - b).abs() <= 1e-9 * b.abs().max(1.0) }

    fn arc(name: &str, ratio: Option<f64>) -> ArcItem {
        ArcItem { cell: "c".into(), corner: "hot-slow".into(), kind: "delay".into(), arc: name.into(), ratio, stated: false, spread: false }
    }

    // Small report: two delay items, one slew item, a capacitance item
    // that is not read, medians at two corners.
    const SYNTHETIC: &str = r#"{
 "version": "1.6c", "name": "ovnix", "top": null, "verdict": "PASS", "release": false, "not_run": [],
 "figures": {"kit_median_error_hot-slow_plain_pct": 3.5},
 "checks": {
  "arcs": {"status": "pass", "seconds": 1.0, "figures": {}, "notes": [], "items": [
   {"name": "sg13g2_nand3_1/hot-slow/capacitance/A", "status": "pass", "text": "capacitance is 3 fF"},
   {"name": "sg13g2_nand3_1/hot-slow/delay/A-Y/fall", "status": "pass", "text": "", "gate": true, "table_ps": 51.5, "ngspice_ps": [50.0, 50.0]},
   {"name": "sg13g2_nand3_1/hot-slow/delay/B-Y/rise/between", "status": "pass", "text": "", "gate": true, "table_ps": 300.0, "ngspice_ps": [310.0, 310.0]},
   {"name": "sg13g2_nand3_1/hot-slow/slew/A-Y/fall", "status": "pass", "text": "", "gate": true, "table_ps": 20.0, "ngspice_ps": [21.0, 21.0]}
  ]},
  "reference": {"status": "pass", "seconds": 1.0, "notes": [], "items": [],
   "figures": {"kit_median_error_hot-slow_plain_pct": {"value": 3.4734, "recorded": false, "scale": null},
               "kit_median_error_typical_plain_pct": {"value": 3.9044, "recorded": false, "scale": null}}},
  "spec": {"status": "pass", "seconds": 1.0, "figures": {}, "notes": [], "items": []}
 },
 "inputs": {"build/lib/hot-slow/ovnix_sg13g2_hot-slow.lib": "00"}
}"#;

    #[test]
    fn json_reads_values() {
        let j = parse_json(r#" {"a": [1, -2.5e3, 0.125], "b": {"c": null, "d": true, "e": false}, "f": "x", "g": []} "#, "t").unwrap();
        let a = j.get("a").unwrap().list().unwrap();
        assert_eq!(a.iter().map(|v| v.number().unwrap()).collect::<Vec<_>>(), vec![1.0, -2500.0, 0.125]);
        assert_eq!(j.get("b").unwrap().get("c"), Some(&Json::Null));
        assert_eq!(j.get("b").unwrap().get("d"), Some(&Json::Bool(true)));
        assert_eq!(j.get("b").unwrap().get("e"), Some(&Json::Bool(false)));
        assert_eq!(j.get("f").unwrap().text(), Some("x"));
        assert_eq!(j.get("g").unwrap().list().unwrap().len(), 0);
        assert!(parse_json(r#"{"x": NaN}"#, "t").unwrap().get("x").unwrap().number().unwrap().is_nan());
    }

    #[test]
    fn json_reads_escapes() {
        let j = parse_json(r#"["q\"b\\s\/n\nt\tr\r", "\u00b5s \u03a9", "\ud83d\ude00", "\b\f"]"#, "t").unwrap();
        let v: Vec<&str> = j.list().unwrap().iter().map(|x| x.text().unwrap()).collect();
        assert_eq!(v, vec!["q\"b\\s/n\nt\tr\r", "µs Ω", "\u{1F600}", "\u{8}\u{c}"]);
    }

    #[test]
    fn json_garbled_fails() {
        for bad in [
            r#"{"a": [1, 2,]}"#,
            r#"{"a": 1} x"#,
            r#"{"a": "open}"#,
            r#"{"a": 01}"#,
            r#"{"a": "\x"}"#,
            r#"{"a": "\ud83d"}"#,
            "{\"a\": \"raw\ttab\"}",
            r#"{a: 1}"#,
            "",
        ] {
            assert!(parse_json(bad, "t").is_err(), "{bad}");
        }
        let e = parse_json("{\n \"a\": [1,\n 2,,\n 3]}", "report.json").unwrap_err();
        assert!(e.starts_with("report.json:3:"), "{e}");
    }

    #[test]
    fn worst_ratio_either_order() {
        let (low, high) = (arc("A-Y/fall", Some(0.3)), arc("B-Y/rise", Some(0.7)));
        assert_eq!(worst([&low, &high].into_iter()).unwrap().arc, "B-Y/rise");
        assert_eq!(worst([&high, &low].into_iter()).unwrap().arc, "B-Y/rise");
        let never = arc("C-Y/rise", None);
        assert_eq!(worst([&never, &high].into_iter()).unwrap().arc, "C-Y/rise");
        assert_eq!(worst([&high, &never].into_iter()).unwrap().arc, "C-Y/rise");
        assert!(worst(std::iter::empty()).is_none());
    }

    #[test]
    fn arc_ratio_allowance() {
        // 5 % of 50 ps is 2.5 ps, above the 2 ps floor
        assert!(close(arc_ratio(51.5, &[50.0, 50.0]).unwrap(), 0.6));
        // 5 % of 21 ps is 1.05 ps, so the 2 ps floor holds
        assert!(close(arc_ratio(20.0, &[21.0]).unwrap(), 0.5));
        // Inside a span of side states, and at each end
        assert_eq!(arc_ratio(105.0, &[100.0, 110.0]), Some(0.0));
        assert!(close(arc_ratio(99.0, &[100.0, 110.0]).unwrap(), 0.2));
        assert!(close(arc_ratio(121.0, &[110.0, 100.0]).unwrap(), 2.0));
        assert_eq!(arc_ratio(10.0, &[]), None);
        assert_eq!(arc_ratio(f64::NAN, &[100.0]), Some(f64::INFINITY));
        assert_eq!(arc_ratio(100.0, &[f64::NAN]), Some(f64::INFINITY));
    }

    #[test]
    fn missing_section_fails() {
        let json = parse_json(SYNTHETIC, "report.json").unwrap();
        for name in CHECKS {
            let Json::Object(mut top) = json.clone() else { panic!() };
            for (k, v) in top.iter_mut() {
                if k == "checks" {
                    let Json::Object(checks) = v else { panic!() };
                    checks.retain(|(n, _)| n != name);
                }
            }
            let e = read_report(&Json::Object(top), "report.json").unwrap_err();
            assert!(e.contains(&format!("checks.{}", name)), "{e}");
        }
        let garbled = SYNTHETIC.replace(r#""items": [],
   "figures""#, r#""items": 3,
   "figures""#);
        let e = read_report(&parse_json(&garbled, "report.json").unwrap(), "report.json").unwrap_err();
        assert!(e.contains("checks.reference"), "{e}");
        let unread = SYNTHETIC.replace(r#""table_ps": 300.0, "#, "");
        let e = read_report(&parse_json(&unread, "report.json").unwrap(), "report.json").unwrap_err();
        assert!(e.contains("B-Y/rise/between") && e.contains("table_ps"), "{e}");
    }

    #[test]
    fn missing_report_writes_nothing() {
        let root = temp("missing");
        let run_dir = root.join("build/signoff/ovnix");
        std::fs::create_dir_all(&run_dir).unwrap();
        let out = root.join("doc/coverage.md");
        let report = run_dir.join("report.json");
        assert!(run(&report, &out).unwrap_err().contains("cannot read the sign-off report"));
        std::fs::write(&report, SYNTHETIC.replace("\"spec\":", "\"specs\":")).unwrap();
        assert!(run(&report, &out).unwrap_err().contains("checks.spec"));
        std::fs::write(&report, &SYNTHETIC[..200]).unwrap();
        assert!(run(&report, &out).unwrap_err().contains("ends early"));
        assert!(!out.exists() && !root.join("doc/coverage.md.part").exists());
        assert!(run(&root.join("report.json"), &out).unwrap_err().contains("build/signoff/NAME"));
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn changed_input_writes_nothing() {
        let root = temp("changed");
        let run_dir = root.join("build/signoff/ovnix");
        let bench = run_dir.join("spec/hold_nand3_1/hot-slow");
        std::fs::create_dir_all(&bench).unwrap();
        std::fs::create_dir_all(root.join("build/lib/hot-slow")).unwrap();
        std::fs::write(bench.join("command.log"), "verify hold sg13g2_nand3_1 at hot-slow (mos_ss, 125 C, 1.08 V)\nplayback_ratio = 0.3508\n").unwrap();
        let predict = run_dir.join("spec/predict_nand3_1/hot-slow");
        std::fs::create_dir_all(&predict).unwrap();
        std::fs::write(predict.join("command.log"), "verify predict sg13g2_nand3_1 at hot-slow (mos_ss, 125 C, 1.08 V): 8 of x\nworst_ratio = 0.1292\n").unwrap();
        std::fs::write(root.join("build/lib/hot-slow/ovnix_sg13g2_hot-slow.lib"), "library (x) {\n  cell (sg13g2_nand3_1) { area : 1; }\n}\n").unwrap();
        std::fs::write(run_dir.join("report.json"), SYNTHETIC).unwrap();
        let out = root.join("doc/coverage.md");
        let e = run(&run_dir.join("report.json"), &out).unwrap_err();
        assert!(e.contains("ovnix_sg13g2_hot-slow.lib has changed since the sign-off run"), "{e}");
        assert!(!out.exists());
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn row_against_hand_value() {
        let report = read_report(&parse_json(SYNTHETIC, "report.json").unwrap(), "report.json").unwrap();
        let mut libraries = BTreeMap::new();
        libraries.insert("hot-slow".to_string(), BTreeMap::from([("sg13g2_nand3_1".to_string(), "3 combinational negative_unate".to_string())]));
        let holds = vec![Hold { cell: "sg13g2_nand3_1".into(), corner: "hot-slow".into(), playback: Some("0.3508".into()), resistance: Some("0.0310".into()) }];
        let glitches = vec![Glitch { cell: "sg13g2_nand3_1".into(), corner: "hot-slow".into(), worst: Some("0.1292".into()) }];
        let rows = rows(&report, &libraries, &holds, &glitches, &[]);

        // Hand values: B-Y delay 10 ps over 5 % of 310 ps is 0.645,
        // above A-Y at 1.5 ps over 2.5 ps. Slew 1 ps over the 2 ps floor.
        let row = &rows[0];
        assert_eq!((row.cell.as_str(), row.corner.as_str()), ("sg13g2_nand3_1", "hot-slow"));
        assert_eq!(row.arc_types, "3 combinational negative_unate");
        assert_eq!(row.delay, "0.645 `B-Y/rise/between`");
        assert_eq!(row.slew, "0.500 `A-Y/fall`");
        assert_eq!(row.median, "3.47 % plain");
        assert_eq!((row.playback.as_str(), row.resistance.as_str(), row.glitch.as_str()), ("0.3508", "0.0310", "0.1292"));

        // The second corner has a reference figure and no Liberty
        assert_eq!(rows.len(), 2);
        assert_eq!((rows[1].corner.as_str(), rows[1].arc_types.as_str(), rows[1].playback.as_str()), ("typical", "no Liberty", "no bench"));
        assert_eq!(rows[1].median, "no Liberty");
        assert_eq!(rows[1].glitch, "no bench");

        // A pending row leaves the first out
        let left = vec![LeftOut { cell: "sg13g2_nand3_1".into(), corner: "hot-slow".into(), key: "k".into(), reason: "r".into() }];
        let rows = super::rows(&report, &libraries, &holds, &glitches, &left);
        assert_eq!((rows[0].arc_types.as_str(), rows[0].delay.as_str(), rows[0].playback.as_str()), ("left out, section 4", "left out", "0.3508"));
    }

    #[test]
    fn hold_log_figures() {
        let log = "verify hold sg13g2_nand3_1: 0/5\nverify hold sg13g2_nand3_1 at hot-slow (mos_ss, 125 C, 1.08 V)\n\n\
                   cell  ratio\nplayback_ratio = 0.3508\n\nresistance_ratio = 0.0310\n";
        let h = read_hold_log(log).unwrap();
        assert_eq!(h, Hold { cell: "sg13g2_nand3_1".into(), corner: "hot-slow".into(), playback: Some("0.3508".into()), resistance: Some("0.0310".into()) });
        assert_eq!(read_hold_log("verify glitch hot-slow: bus3 n7 held low done, 1/12\nexceedance_ratio = 1.5\n"), None);
        let cut = read_hold_log("verify hold sg13g2_buf_8 at typical (mos_tt, 27 C, 1.2 V)\nplayback_ratio = 0.3\n").unwrap();
        let titled = read_hold_log("verify hold sg13g2_buf_8 X at typical (mos_tt, 27 C, 1.2 V)\nplayback_ratio = 0.3\n").unwrap();
        assert_eq!((titled.cell.as_str(), titled.corner.as_str()), ("sg13g2_buf_8", "typical"));
        assert_eq!(cut.resistance, None);

        // verify predict
        let g = read_predict_log("verify predict sg13g2_buf_8: 0/15\nverify predict sg13g2_buf_8 at cold-fast (mos_ff, -40 C, 1.32 V): 2 of models\nworst_ratio = 0.0724\n").unwrap();
        assert_eq!(g, Glitch { cell: "sg13g2_buf_8".into(), corner: "cold-fast".into(), worst: Some("0.0724".into()) });
        assert_eq!(read_predict_log(log), None);
        assert_eq!(read_predict_log("verify predict sg13g2_inv_1 at hot-slow (x)\n").unwrap().worst, None);
    }

    #[test]
    fn arc_types_of_cell() {
        let lib = parse_liberty(r#"library (x) {
  cell (m) {
    pin (X) {
      direction : output;
      timing () { related_pin : "A0"; timing_sense : positive_unate; }
      timing () { related_pin : "S"; timing_sense : non_unate; when : "A0&!A1"; }
      timing () { related_pin : "S"; timing_sense : non_unate; when : "!A0&A1"; }
      timing () { related_pin : "E"; timing_type : three_state_enable; timing_sense : positive_unate; }
    }
  }
}"#, "t").unwrap();
        let cell = lib.group("cell", "m").unwrap();
        assert_eq!(arc_types(cell), "1 combinational positive_unate, 2 combinational non_unate with when, 1 three_state_enable positive_unate");
    }

    #[test]
    fn pending_left_out() {
        let text = "# head\n\novnix:liberty:sg13g2_buf_8/typical/present   slew misses at 8 points\n\
                    ovnix:liberty:cold-fast/present   corner not built\nplan:liberty/sg13g2_a21oi_1  not built yet\n\
                    other:liberty:sg13g2_nand3_1/hot-slow/present  another run\n\
                    ovnix:liberty:sg13g2_o21ai_1/hot-slow/present  not in this run\n";
        let rows = pending_rows(text);
        let cells = vec!["sg13g2_buf_8".to_string(), "sg13g2_nand3_1".to_string()];
        let corners = vec!["hot-slow".to_string(), "typical".to_string(), "cold-fast".to_string()];
        let left = left_out(&rows, "ovnix", &cells, &corners);
        let pairs: Vec<(&str, &str)> = left.iter().map(|l| (l.cell.as_str(), l.corner.as_str())).collect();
        assert_eq!(pairs, vec![("sg13g2_buf_8", "typical"), ("sg13g2_buf_8", "cold-fast"), ("sg13g2_nand3_1", "cold-fast"), ("sg13g2_o21ai_1", "hot-slow")]);
        assert_eq!(left[0].reason, "slew misses at 8 points");
        assert!(glob("ovn*", "ovnix") && !glob("ovn*x1", "ovnix"));
    }

    #[test]
    fn date_of_seconds() {
        assert_eq!(utc(0), "1970-01-01 00:00 UTC");
        assert_eq!(utc(951_868_740), "2000-02-29 23:59 UTC");
        assert_eq!(utc(1_797_788_580), "2026-12-20 17:43 UTC");
    }
}
