// ----------------------------------------------------------------------------
// spef.rs    SPEF reader with nom
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, HashMap};
use std::path::Path;

use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_till1},
    character::complete::{char, space0, space1},
    combinator::{all_consuming, eof, map, opt, peek, value},
    multi::many0,
    number::complete::double,
    sequence::{preceded, terminated},
};

// ---------------------------------------------------------------- Data

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction { Input, Output, Bidirectional }

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ConnKind { Pin, Port }

// One *CONN entry. The node is a port name or INSTANCE:PIN.
#[derive(Debug, Clone, PartialEq)]
pub struct Conn {
    pub kind:      ConnKind,
    pub node:      String,
    pub direction: Direction,
    pub load_ff:   Option<f64>,
    pub cell:      Option<String>,
    pub line:      usize,
}

// One *CAP entry, to ground when other is None.
#[derive(Debug, Clone, PartialEq)]
pub struct Cap {
    pub node:  String,
    pub other: Option<String>,
    pub ff:    f64,
    pub line:  usize,
}

// One *RES entry.
#[derive(Debug, Clone, PartialEq)]
pub struct Res {
    pub a:    String,
    pub b:    String,
    pub kohm: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name:     String,
    pub total_ff: f64,
    pub conns:    Vec<Conn>,
    pub caps:     Vec<Cap>,
    pub res:      Vec<Res>,
    pub line:     usize,
}

// A file in Ovnix units: kΩ, fF and ps.
#[derive(Debug, Clone, PartialEq)]
pub struct Spef {
    pub source:    String,
    pub design:    String,
    pub delimiter: char,
    pub ports:     Vec<(String, Direction)>,
    pub nets:      Vec<Net>,
    pub index:     BTreeMap<String, usize>,
}

impl Spef {
    pub fn net(&self, name: &str) -> Option<&Net> { self.index.get(name).map(|k| &self.nets[*k]) }

    // A net by its name as written, or with the SPEF's escapes removed.
    pub fn find_net(&self, name: &str) -> Option<&Net> {
        self.net(name).or_else(|| self.nets.iter().find(|n| n.name.replace('\\', "") == name))
    }

    // The net a node belongs to: NET:INDEX nodes by their prefix, others by
    // the *CONN, *RES and ground *CAP entries that name them.
    pub fn owners(&self) -> HashMap<String, String> {
        let mut out = HashMap::new();
        for net in &self.nets {
            let mut add = |node: &str| { out.entry(node.to_string()).or_insert_with(|| net.name.clone()); };
            for c in &net.conns { add(&c.node); }
            for r in &net.res { add(&r.a); add(&r.b); }
            for c in net.caps.iter().filter(|c| c.other.is_none()) { add(&c.node); }
        }
        out
    }

    pub fn owner(&self, owners: &HashMap<String, String>, node: &str) -> Option<String> {
        if let Some(net) = owners.get(node) { return Some(net.clone()); }
        let (prefix, _) = node.rsplit_once(self.delimiter)?;
        self.net(prefix).map(|n| n.name.clone())
    }
}

// ---------------------------------------------------------------- Units

// Factors from the file's units to kΩ, fF and ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub kohm: f64,
    pub ff:   f64,
    pub ps:   f64,
}

fn unit_factor(kind: &str, scale: f64, unit: &str) -> Result<f64, String> {
    let base = match (kind, unit.to_ascii_uppercase().as_str()) {
        ("R", "OHM")  => 1e-3, ("R", "KOHM") => 1.0,
        ("C", "PF")   => 1e3,  ("C", "FF")   => 1.0,
        ("T", "NS")   => 1e3,  ("T", "PS")   => 1.0,
        ("L", "HENRY") | ("L", "MH") | ("L", "UH") => 1.0,
        _ => return Err(format!("unit {} is not a SPEF {} unit", unit, kind)),
    };
    if !scale.is_finite() {
        return Err(format!("unit scale {} is not a finite number", scale));
    }
    if scale <= 0.0 {
        return Err(format!("unit scale {} is not positive", scale));
    }
    Ok(scale * base)
}

// ---------------------------------------------------------------- Tokens

fn keyword<'a>(word: &'static str) -> impl Parser<&'a str, Output = &'a str, Error = nom::error::Error<&'a str>> {
    preceded(space0, tag(word))
}

fn name(i: &str) -> IResult<&str, &str> {
    preceded(space0, take_till1(|c: char| c.is_whitespace())).parse(i)
}

fn number(i: &str) -> IResult<&str, f64> {
    preceded(space0, double).parse(i)
}

fn quoted(i: &str) -> IResult<&str, &str> {
    preceded(space0, alt((
        preceded(char('"'), map((opt(take_till1(|c| c == '"')), char('"')), |(s, _)| s.unwrap_or(""))),
        take_till1(|c: char| c.is_whitespace()),
    ))).parse(i)
}

fn direction(i: &str) -> IResult<&str, Direction> {
    terminated(preceded(space1, alt((
        value(Direction::Input, char('I')),
        value(Direction::Output, char('O')),
        value(Direction::Bidirectional, char('B')),
    ))), peek(alt((space1, eof)))).parse(i)
}

fn end(i: &str) -> IResult<&str, ()> {
    value((), space0).parse(i)
}

// Attributes after a port or connection: *C x y, *L cap, *S r f, *D cell.
#[derive(Debug, Clone, PartialEq)]
enum Attr { Coordinates(f64, f64), Load(f64), Slews(f64, f64), Driver(String) }

fn attr(i: &str) -> IResult<&str, Attr> {
    alt((
        map((keyword("*C"), number, number), |(_, x, y)| Attr::Coordinates(x, y)),
        map(preceded(keyword("*L"), number), Attr::Load),
        map((keyword("*S"), number, number), |(_, r, f)| Attr::Slews(r, f)),
        map(preceded(keyword("*D"), name), |s| Attr::Driver(s.to_string())),
    )).parse(i)
}

// ---------------------------------------------------------------- Lines

#[derive(Debug, Clone, PartialEq)]
enum Line<'a> {
    Header(&'a str, Vec<&'a str>),
    NameMap,
    Ports,
    DNet(&'a str, f64),
    Conn,
    Cap,
    Res,
    Induc,
    End,
    ConnEntry(ConnKind, &'a str, Direction, Vec<Attr>),
    PortEntry(&'a str, Direction),
    Node,
    Entry(&'a str, Vec<&'a str>),
}

fn header(i: &str) -> IResult<&str, Line<'_>> {
    let (i, word) = preceded(space0, alt((
        tag("*SPEF"), tag("*DESIGN_FLOW"), tag("*DESIGN"), tag("*DATE"), tag("*VENDOR"), tag("*PROGRAM"),
        tag("*VERSION"), tag("*DIVIDER"), tag("*DELIMITER"), tag("*BUS_DELIMITER"), tag("*T_UNIT"),
        tag("*C_UNIT"), tag("*R_UNIT"), tag("*L_UNIT"), tag("*POWER_NETS"), tag("*GROUND_NETS"),
    ))).parse(i)?;
    let (i, fields) = many0(quoted).parse(i)?;
    Ok((i, Line::Header(word, fields)))
}

// Entries of the *PORTS section have a grammar of their own.
fn line(i: &str, section: Section) -> IResult<&str, Line<'_>> {
    let entry = |i| -> IResult<&str, Line<'_>> {
        if section == Section::Ports {
            map((name, direction, many0(attr)), |(n, d, _)| Line::PortEntry(n, d)).parse(i)
        } else {
            map((name, many0(name)), |(first, rest)| Line::Entry(first, rest)).parse(i)
        }
    };
    all_consuming((alt((
        header,
        value(Line::NameMap, keyword("*NAME_MAP")),
        value(Line::Ports,   keyword("*PORTS")),
        map((keyword("*D_NET"), name, number), |(_, n, c)| Line::DNet(n, c)),
        value(Line::Conn,    keyword("*CONN")),
        value(Line::Cap,     keyword("*CAP")),
        value(Line::Res,     keyword("*RES")),
        value(Line::Induc,   keyword("*INDUC")),
        value(Line::End,     keyword("*END")),
        map((keyword("*I"), name, direction, many0(attr)), |(_, n, d, a)| Line::ConnEntry(ConnKind::Pin, n, d, a)),
        map((keyword("*P"), name, direction, many0(attr)), |(_, n, d, a)| Line::ConnEntry(ConnKind::Port, n, d, a)),
        map((keyword("*N"), name, keyword("*C"), number, number), |_| Line::Node),
        entry,
    )), end)).map(|(l, _)| l).parse(i)
}

// ---------------------------------------------------------------- Reader

#[derive(Debug, Clone, Copy, PartialEq)]
enum Section { Between, Header, NameMap, Ports, Net, Conn, Cap, Res, Induc }

struct Reader {
    source:    String,
    design:    String,
    delimiter: char,
    units:     [Option<f64>; 3],
    map:       BTreeMap<String, String>,
    ports:     Vec<(String, Direction)>,
    nets:      Vec<Net>,
    index:     BTreeMap<String, usize>,
    section:   Section,
    ids:       BTreeMap<String, usize>,
}

// A value of the file: a finite number, and positive where a load is
// required.
fn finite(what: &str, v: f64) -> Result<f64, String> {
    if !v.is_finite() { return Err(format!("{} {} is not a finite number", what, v)); }
    if v < 0.0 { return Err(format!("{} {} is negative", what, v)); }
    Ok(v)
}

fn positive(what: &str, v: f64) -> Result<f64, String> {
    if finite(what, v)? == 0.0 { return Err(format!("{} is zero", what)); }
    Ok(v)
}

impl Reader {
    fn units(&self) -> Result<Units, String> {
        let [r, c, t] = self.units;
        let missing = |w: &str| format!("{}: the header has no *{}_UNIT", self.source, w);
        Ok(Units { kohm: r.ok_or_else(|| missing("R"))?, ff: c.ok_or_else(|| missing("C"))?, ps: t.ok_or_else(|| missing("T"))? })
    }

    // A name with its *N name-map index replaced.
    fn resolve(&self, text: &str) -> Result<String, String> {
        let (head, tail) = match text.split_once(self.delimiter) {
            Some((h, t)) => (h, Some(t)),
            None => (text, None),
        };
        let head = if let Some(index) = head.strip_prefix('*') {
            self.map.get(index).cloned().ok_or_else(|| format!("name-map index *{} is not defined", index))?
        } else {
            head.to_string()
        };
        Ok(match tail {
            Some(t) => format!("{}{}{}", head, self.delimiter, t),
            None => head,
        })
    }

    fn net(&mut self) -> Result<&mut Net, String> {
        self.nets.last_mut().ok_or_else(|| "entry outside a *D_NET".to_string())
    }

    fn take(&mut self, number: usize, parsed: Line) -> Result<(), String> {
        match parsed {
            Line::Header(word, fields) => {
                if self.section != Section::Header {
                    return Err(format!("{} after the header", word));
                }
                let first = fields.first().copied().unwrap_or("");
                match word {
                    "*DESIGN" => self.design = first.to_string(),
                    "*DELIMITER" => {
                        let mut c = first.chars();
                        self.delimiter = c.next().ok_or("*DELIMITER names no character")?;
                        if c.next().is_some() { return Err("*DELIMITER is not one character".into()); }
                    }
                    "*R_UNIT" | "*C_UNIT" | "*T_UNIT" | "*L_UNIT" => {
                        if fields.len() != 2 { return Err(format!("{} needs a scale and a unit", word)); }
                        let scale: f64 = fields[0].parse().map_err(|_| format!("{} scale '{}' is not a number", word, fields[0]))?;
                        let kind = &word[1..2];
                        let f = unit_factor(kind, scale, fields[1])?;
                        match kind { "R" => self.units[0] = Some(f), "C" => self.units[1] = Some(f), "T" => self.units[2] = Some(f), _ => {} }
                    }
                    _ => {}
                }
            }
            Line::NameMap => self.section = Section::NameMap,
            Line::Ports => self.section = Section::Ports,
            Line::DNet(n, total) => {
                if matches!(self.section, Section::Net | Section::Conn | Section::Cap | Section::Res | Section::Induc) {
                    return Err("*D_NET before the *END of the previous net".into());
                }
                let units = self.units()?;
                let name = self.resolve(n)?;
                if self.index.insert(name.clone(), self.nets.len()).is_some() {
                    return Err(format!("net {} is described twice", name));
                }
                let total = finite("*D_NET total capacitance", total)?;
                self.nets.push(Net { name, total_ff: total * units.ff, conns: Vec::new(), caps: Vec::new(), res: Vec::new(), line: number });
                self.section = Section::Net;
            }
            Line::Conn => self.enter(Section::Conn)?,
            Line::Cap => self.enter(Section::Cap)?,
            Line::Res => self.enter(Section::Res)?,
            Line::Induc => self.enter(Section::Induc)?,
            Line::End => {
                if !matches!(self.section, Section::Net | Section::Conn | Section::Cap | Section::Res | Section::Induc) {
                    return Err("*END outside a *D_NET".into());
                }
                self.section = Section::Between;
            }
            Line::ConnEntry(kind, node, dir, attrs) => {
                let node = self.resolve(node)?;
                match self.section {
                    Section::Ports if kind == ConnKind::Port => self.ports.push((node, dir)),
                    Section::Conn => {
                        let ff = self.units()?.ff;
                        let mut conn = Conn { kind, node, direction: dir, load_ff: None, cell: None, line: number };
                        for a in attrs {
                            match a {
                                Attr::Load(v) => conn.load_ff = Some(positive("*L load", v)? * ff),
                                Attr::Driver(c) => conn.cell = Some(c),
                                Attr::Coordinates(a, b) | Attr::Slews(a, b) if !(a.is_finite() && b.is_finite()) => {
                                    return Err(format!("*C or *S value {} {} is not a finite number", a, b));
                                }
                                Attr::Coordinates(..) | Attr::Slews(..) => {}
                            }
                        }
                        if kind == ConnKind::Pin && !conn.node.contains(self.delimiter) {
                            return Err(format!("pin {} has no instance{}pin form", conn.node, self.delimiter));
                        }
                        self.net()?.conns.push(conn);
                    }
                    _ => return Err("connection outside *PORTS or *CONN".into()),
                }
            }
            Line::PortEntry(node, dir) => {
                if self.section != Section::Ports { return Err("port entry outside *PORTS".into()); }
                let node = self.resolve(node)?;
                self.ports.push((node, dir));
            }
            Line::Node => {
                if self.section != Section::Conn { return Err("*N outside *CONN".into()); }
            }
            Line::Entry(first, rest) => match self.section {
                Section::NameMap => {
                    let index = first.strip_prefix('*').ok_or("name-map entry does not start with *")?;
                    if rest.len() != 1 || index.is_empty() || !index.chars().all(|c| c.is_ascii_digit()) {
                        return Err("name-map entry is not '*INDEX NAME'".into());
                    }
                    if self.map.insert(index.to_string(), rest[0].to_string()).is_some() {
                        return Err(format!("name-map index *{} is defined twice", index));
                    }
                }
                Section::Cap => {
                    let units = self.units()?;
                    let (node, other, value) = match rest.as_slice() {
                        [a, v] => (a, None, v),
                        [a, b, v] => (a, Some(b), v),
                        _ => return Err("capacitor is not 'ID NODE [NODE] VALUE'".into()),
                    };
                    let v: f64 = value.parse().map_err(|_| format!("capacitance '{}' is not a number", value))?;
                    let v = finite("capacitance", v)?;
                    self.first_use(first, number, "capacitor")?;
                    let cap = Cap { node: self.resolve(node)?, other: other.map(|o| self.resolve(o)).transpose()?, ff: v * units.ff, line: number };
                    if cap.other.as_ref() == Some(&cap.node) { return Err("capacitor joins a node to itself".into()); }
                    self.net()?.caps.push(cap);
                }
                Section::Res => {
                    let units = self.units()?;
                    let [a, b, value] = rest.as_slice() else {
                        return Err("resistor is not 'ID NODE NODE VALUE'".into());
                    };
                    let v: f64 = value.parse().map_err(|_| format!("resistance '{}' is not a number", value))?;
                    let v = positive("resistance", v)?;
                    self.first_use(first, number, "resistor")?;
                    let res = Res { a: self.resolve(a)?, b: self.resolve(b)?, kohm: v * units.kohm, line: number };
                    if res.a == res.b { return Err("resistor joins a node to itself".into()); }
                    self.net()?.res.push(res);
                }
                Section::Induc => return Err("inductance is not modelled".into()),
                _ => return Err("entry outside a section".into()),
            },
        }
        Ok(())
    }

    fn enter(&mut self, section: Section) -> Result<(), String> {
        if !matches!(self.section, Section::Net | Section::Conn | Section::Cap | Section::Res | Section::Induc) {
            return Err("section outside a *D_NET".into());
        }
        self.section = section;
        self.ids.clear();
        Ok(())
    }

    // Two entries with one index in one section would be summed by the
    // network without a word, so the second is an error.
    fn first_use(&mut self, id: &str, number: usize, what: &str) -> Result<(), String> {
        if let Some(first) = self.ids.insert(id.to_string(), number) {
            return Err(format!("{} index {} is given twice in this section, at lines {} and {}", what, id, first, number));
        }
        Ok(())
    }
}

// Comments run from // to the end of the line.
fn strip_comment(line: &str) -> &str {
    match line.find("//") { Some(k) => &line[..k], None => line }
}

pub fn parse_spef(text: &str, source: &str) -> Result<Spef, String> {
    let mut r = Reader {
        source: source.to_string(), design: String::new(), delimiter: ':', units: [None; 3],
        map: BTreeMap::new(), ports: Vec::new(), nets: Vec::new(), index: BTreeMap::new(), section: Section::Header,
        ids: BTreeMap::new(),
    };
    let mut saw_spef = false;
    for (k, raw) in text.lines().enumerate() {
        let number = k + 1;
        let body = strip_comment(raw);
        if body.trim().is_empty() { continue; }
        let bad = |what: &str| format!("{}:{}: {}: {}", source, number, what, raw.trim());
        let parsed = match line(body, r.section) {
            Ok((_, l)) => l,
            Err(_) => return Err(bad("cannot parse SPEF")),
        };
        if !saw_spef {
            match &parsed {
                Line::Header("*SPEF", _) => saw_spef = true,
                _ => return Err(bad("the file does not start with *SPEF")),
            }
        }
        r.take(number, parsed).map_err(|e| bad(&e))?;
    }
    if !saw_spef { return Err(format!("{}: empty SPEF", source)); }
    if matches!(r.section, Section::Net | Section::Conn | Section::Cap | Section::Res | Section::Induc) {
        return Err(format!("{}: the last *D_NET has no *END", source));
    }
    r.units()?;
    let spef = Spef { source: source.to_string(), design: r.design, delimiter: r.delimiter, ports: r.ports, nets: r.nets, index: r.index };
    check_ownership(&spef)?;
    Ok(spef)
}

// Every connection stands in one *CONN section, and the resistors and
// ground capacitors of a net join only its own nodes: its connections and
// its NET:INDEX nodes, never another net's.
fn check_ownership(spef: &Spef) -> Result<(), String> {
    let mut conns: BTreeMap<&str, (&str, usize)> = BTreeMap::new();
    for net in &spef.nets {
        for c in &net.conns {
            if let Some((other, line)) = conns.insert(&c.node, (&net.name, c.line)) {
                return Err(format!("{}:{}: connection {} of net {} is in the *CONN of net {} as well (line {})",
                    spef.source, c.line, c.node, net.name, other, line));
            }
        }
    }
    for net in &spef.nets {
        let foreign = |node: &str| -> Option<String> {
            if let Some((owner, _)) = conns.get(node) { return (*owner != net.name).then(|| owner.to_string()); }
            let (prefix, _) = node.rsplit_once(spef.delimiter)?;
            (prefix != net.name && spef.index.contains_key(prefix)).then(|| prefix.to_string())
        };
        let entries = net.res.iter().flat_map(|r| [(&r.a, r.line, "*RES"), (&r.b, r.line, "*RES")])
            .chain(net.caps.iter().filter(|c| c.other.is_none()).map(|c| (&c.node, c.line, "ground *CAP")));
        for (node, line, section) in entries {
            if let Some(other) = foreign(node) {
                return Err(format!("{}:{}: {} node {} of net {} belongs to net {}", spef.source, line, section, node, net.name, other));
            }
        }
    }
    Ok(())
}

pub fn read_spef(path: &Path) -> Result<Spef, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read SPEF: {}", path.display(), e))?;
    parse_spef(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"small\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n7
*2 u7
*3 n6

*PORTS
in1 I

*D_NET *1 0.0123
*CONN
*I *2:Y O *C 1.0 2.0 *D sg13g2_nand3_1
*I r7:A I *L 0.0031
*N *1:1 *C 3.0 4.0
*CAP
1 *1:1 0.002
2 *1:1 *3:1 0.0015 // coupling
*RES
1 *2:Y *1:1 25.5
2 *1:1 r7:A 30
*END
";

    #[test]
    fn reads_units_names_and_sections() {
        let s = parse_spef(SMALL, "small.spef").unwrap();
        assert_eq!(s.design, "small");
        assert_eq!(s.ports, vec![("in1".to_string(), Direction::Input)]);
        let n = s.net("n7").unwrap();
        assert!((n.total_ff - 12.3).abs() < 1e-9);
        assert_eq!(n.conns[0].node, "u7:Y");
        assert_eq!(n.conns[0].cell.as_deref(), Some("sg13g2_nand3_1"));
        assert!((n.conns[1].load_ff.unwrap() - 3.1).abs() < 1e-9);
        assert_eq!(n.caps[1].other.as_deref(), Some("n6:1"));
        assert!((n.caps[1].ff - 1.5).abs() < 1e-9);
        assert!((n.res[0].kohm - 0.0255).abs() < 1e-12);
        assert_eq!(n.res[1].b, "r7:A");
    }

    #[test]
    fn unit_factors_catch_a_thousand() {
        assert_eq!(unit_factor("R", 1.0, "OHM").unwrap(), 1e-3);
        assert_eq!(unit_factor("R", 1.0, "KOHM").unwrap(), 1.0);
        assert_eq!(unit_factor("C", 1.0, "PF").unwrap(), 1e3);
        assert_eq!(unit_factor("C", 1.0, "FF").unwrap(), 1.0);
        assert_eq!(unit_factor("T", 1.0, "NS").unwrap(), 1e3);
        assert_eq!(unit_factor("T", 1.0, "PS").unwrap(), 1.0);
        assert!(unit_factor("C", 1.0, "NF").is_err());
        let kohm = SMALL.replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF");
        let s = parse_spef(&kohm, "k.spef").unwrap();
        assert!((s.net("n7").unwrap().res[0].kohm - 25.5).abs() < 1e-12);
        assert!((s.net("n7").unwrap().caps[0].ff - 0.002).abs() < 1e-12);
    }

    #[test]
    fn garbled_lines_fail_with_place() {
        for (bad, line) in [
            ("1 *1:1 0.002", "1 *1:1 0.00x2"),
            ("2 *1:1 r7:A 30", "2 *1:1 r7:A"),
            ("*I r7:A I *L 0.0031", "*I r7:A X *L 0.0031"),
            ("*I r7:A I *L 0.0031", "*I r7:A I *Q 1"),
            ("*3 n6", "*3 n6 extra"),
            ("*1 n7", "1 n7"),
            ("*C_UNIT 1 PF", "*C_UNIT 1 NF"),
            ("2 *1:1 *3:1 0.0015", "2 *1:1 *9:1 0.0015"),
            ("1 *2:Y *1:1 25.5", "1 *2:Y *1:1 -25.5"),
            ("*R_UNIT 1 OHM", "*R_UNIT OHM"),
            ("*L_UNIT 1 HENRY", "*L_UNIT nan HENRY"),
            ("*L_UNIT 1 HENRY", "*L_UNIT 0 HENRY"),
            ("*I *2:Y O *C 1.0 2.0", "*I *2:Y O *C nan 2.0"),
            ("*I r7:A I *L 0.0031", "*I r7:A I *S 1 inf *L 0.0031"),
        ] {
            let text = SMALL.replacen(bad, line, 1);
            let e = parse_spef(&text, "g.spef").unwrap_err();
            let number = text.lines().position(|l| l.starts_with(line)).unwrap() + 1;
            assert!(e.starts_with(&format!("g.spef:{}:", number)), "{line}: {e}");
        }
    }

    // A resistor or ground capacitor on another net's node, and a pin in two
    // *CONN sections, are refused with their line.
    #[test]
    fn nodes_of_another_net_refused() {
        let two = format!("{}\n*D_NET *3 0.001\n*CONN\n*I *4:Y O\n*CAP\n1 *3:1 0.001\n*RES\n1 *4:Y *3:1 10\n*END\n",
                          SMALL.replace("*3 n6\n", "*3 n6\n*4 u6\n"));
        parse_spef(&two, "o.spef").unwrap();
        for (from, to, says) in [
            ("2 *1:1 r7:A 30", "2 *1:1 *3:1 30", "*RES node n6:1 of net n7 belongs to net n6"),
            ("1 *1:1 0.002", "1 *3:1 0.002", "ground *CAP node n6:1 of net n7 belongs to net n6"),
            ("*I *4:Y O", "*I r7:A I", "connection r7:A of net n6 is in the *CONN of net n7"),
            ("1 *4:Y *3:1 10", "1 r7:A *3:1 10", "*RES node r7:A of net n6 belongs to net n7"),
        ] {
            let text = two.replacen(from, to, 1);
            let e = parse_spef(&text, "o.spef").unwrap_err();
            assert!(e.contains(says) && e.starts_with("o.spef:"), "{to}: {e}");
        }
    }

    #[test]
    fn structure_errors_fail() {
        assert!(parse_spef("", "e.spef").is_err());
        assert!(parse_spef("*DESIGN \"x\"\n", "e.spef").is_err());
        assert!(parse_spef(&SMALL.replace("*END\n", ""), "e.spef").is_err());
        assert!(parse_spef(&SMALL.replace("*C_UNIT 1 PF\n", ""), "e.spef").unwrap_err().contains("C_UNIT"));
        let twice = format!("{}{}", SMALL, &SMALL[SMALL.find("*D_NET").unwrap()..]);
        assert!(parse_spef(&twice, "e.spef").unwrap_err().contains("twice"));
        let induc = SMALL.replace("*END", "*INDUC\n1 *1:1 r7:A 1e-9\n*END");
        assert!(parse_spef(&induc, "e.spef").unwrap_err().contains("inductance"));
    }

    #[test]
    fn escaped_names_found_plain() {
        let text = SMALL.replace("*1 n7", "*1 a_n\\[0\\]");
        let s = parse_spef(&text, "e.spef").unwrap();
        assert!(s.find_net("a_n[0]").is_some() && s.find_net("a_n\\[0\\]").is_some());
        assert!(s.find_net("a_n[1]").is_none());
    }

    #[test]
    fn owners_by_entry_and_prefix() {
        let s = parse_spef(SMALL, "small.spef").unwrap();
        let owners = s.owners();
        assert_eq!(s.owner(&owners, "u7:Y").as_deref(), Some("n7"));
        assert_eq!(s.owner(&owners, "n7:9").as_deref(), Some("n7"));
        assert_eq!(s.owner(&owners, "n6:1"), None);
    }
}
