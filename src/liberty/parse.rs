// ----------------------------------------------------------------------------
// liberty/parse.rs    Liberty syntax reader with nom
// ----------------------------------------------------------------------------

use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{is_not, tag, take_until, take_while1},
    character::complete::{char, multispace1},
    combinator::{map, opt, recognize, value},
    multi::{many0, separated_list0},
    sequence::{delimited, preceded},
};

#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Attr(String, String),
    Complex(String, Vec<String>),
    Group(Group),
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Group {
    pub kind:  String,
    pub args:  Vec<String>,
    pub items: Vec<Item>,
}

impl Group {
    pub fn name(&self) -> &str { self.args.first().map(|s| s.as_str()).unwrap_or("") }

    pub fn attr(&self, name: &str) -> Option<&str> {
        self.items.iter().find_map(|i| match i {
            Item::Attr(n, v) if n == name => Some(v.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.items.iter().find_map(|i| match i {
            Item::Complex(n, v) if n == name => Some(v.as_slice()),
            _ => None,
        })
    }

    pub fn groups<'a, 'k>(&'a self, kind: &'k str) -> impl Iterator<Item = &'a Group> + use<'a, 'k> {
        self.items.iter().filter_map(move |i| match i {
            Item::Group(g) if g.kind == kind => Some(g),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups(kind).find(|g| g.name() == name)
    }
}

// ---------------------------------------------------------------- Lexical

fn comment(i: &str) -> IResult<&str, ()> {
    alt((
        value((), (tag("/*"), take_until("*/"), tag("*/"))),
        value((), (tag("//"), opt(is_not("\n")))),
        value((), (char('\\'), opt(is_not("\n\r").and_then(multispace_only)), alt((tag("\r\n"), tag("\n"))))),
    )).parse(i)
}

fn multispace_only(i: &str) -> IResult<&str, &str> {
    if i.chars().all(|c| c == ' ' || c == '\t') { Ok(("", i)) } else {
        Err(nom::Err::Error(nom::error::Error::new(i, nom::error::ErrorKind::Space)))
    }
}

fn sp(i: &str) -> IResult<&str, ()> {
    value((), many0(alt((value((), multispace1), comment)))).parse(i)
}

fn ident(i: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '-' || c == '+' || c == '!' || c == '*' || c == '&' || c == '|' || c == '\'' || c == '^' || c == '[' || c == ']').parse(i)
}

fn quoted(i: &str) -> IResult<&str, &str> {
    recognize((char('"'), opt(is_not("\"")), char('"'))).parse(i)
}

// ---------------------------------------------------------------- Grammar

fn arg(i: &str) -> IResult<&str, String> {
    map(preceded(sp, alt((quoted, ident))), |s: &str| s.trim_matches('"').to_string()).parse(i)
}

fn args(i: &str) -> IResult<&str, Vec<String>> {
    delimited((sp, char('(')), separated_list0((sp, char(',')), arg), (sp, char(')'))).parse(i)
}

fn simple_value(i: &str) -> IResult<&str, String> {
    let (i, _) = sp(i)?;
    let (i, v) = alt((quoted, is_not(";\n{}"))).parse(i)?;
    Ok((i, v.trim().trim_matches('"').to_string()))
}

fn item(i: &str) -> IResult<&str, Item> {
    let (i, _) = sp(i)?;
    let (i, name) = ident(i)?;
    let (i, _) = sp(i)?;
    if let Ok((rest, _)) = char::<&str, nom::error::Error<&str>>(':').parse(i) {
        let (rest, v) = simple_value(rest)?;
        let (rest, _) = (sp, char(';')).parse(rest)?;
        return Ok((rest, Item::Attr(name.to_string(), v)));
    }
    let (i, a) = args(i)?;
    let (i, _) = sp(i)?;
    if let Ok((rest, _)) = char::<&str, nom::error::Error<&str>>('{').parse(i) {
        let (rest, items) = many0(item).parse(rest)?;
        let (rest, _) = (sp, char('}')).parse(rest)?;
        let (rest, _) = opt((sp, char(';'))).parse(rest)?;
        return Ok((rest, Item::Group(Group { kind: name.to_string(), args: a, items })));
    }
    let (i, _) = char(';').parse(i)?;
    Ok((i, Item::Complex(name.to_string(), a)))
}

// ---------------------------------------------------------------- Entry

fn position(text: &str, rest: &str) -> (usize, String) {
    let offset = text.len() - rest.len();
    let line = text[..offset].matches('\n').count() + 1;
    let line_text = text.lines().nth(line - 1).unwrap_or("").trim().to_string();
    (line, line_text)
}

fn failure(text: &str, source: &str, rest: &str) -> String {
    let (line, line_text) = position(text, rest);
    format!("{}:{}: cannot parse Liberty: {}", source, line, line_text)
}

// The whole file: one library group and nothing after it.
pub fn parse_liberty(text: &str, source: &str) -> Result<Group, String> {
    let (rest, it) = item(text).map_err(|e| match e {
        nom::Err::Error(e) | nom::Err::Failure(e) => failure(text, source, e.input),
        nom::Err::Incomplete(_) => format!("{}: Liberty ends early", source),
    })?;
    let (rest, _) = sp(rest).map_err(|_| failure(text, source, rest))?;
    if !rest.is_empty() {
        return Err(failure(text, source, rest));
    }
    match it {
        Item::Group(g) if g.kind == "library" => Ok(g),
        _ => Err(format!("{}: the file is not a Liberty library group", source)),
    }
}

// The library group with its attributes only, stopping at the first cell.
pub fn parse_header(text: &str, source: &str) -> Result<Group, String> {
    let start = text.find("library").ok_or_else(|| format!("{}: no library group", source))?;
    let body = &text[start..];
    let end = body.find("\n  cell (").or_else(|| body.find("\ncell (")).or_else(|| body.find("cell ("));
    let cut = match end { Some(e) => format!("{}\n}}\n", &body[..e]), None => body.to_string() };
    let g = parse_liberty(&cut, source)?;
    Ok(g)
}

// One cell group of a library, found by its header line and read alone,
// or None where the text holds no such cell.
pub fn parse_cell(text: &str, name: &str, source: &str) -> Result<Option<Group>, String> {
    let start = [format!("cell ({})", name), format!("cell (\"{}\")", name)].iter()
        .filter_map(|head| text.match_indices(head.as_str()).map(|(k, _)| k)
            .find(|&k| text[k + head.len()..].trim_start().starts_with('{')))
        .min();
    let Some(start) = start else { return Ok(None) };
    parse_cell_at(text, start, name, source).map(Some)
}

// Where each cell group of a library starts, by cell name, from one pass
// over the text.
pub fn cell_starts(text: &str) -> std::collections::HashMap<String, usize> {
    let mut out = std::collections::HashMap::new();
    for (k, _) in text.match_indices("cell (") {
        let rest = &text[k + "cell (".len()..];
        let Some(close) = rest.find(')') else { continue };
        let name = rest[..close].trim().trim_matches('"');
        if !rest[close + 1..].trim_start().starts_with('{') { continue; }
        out.entry(name.to_string()).or_insert(k);
    }
    out
}

// The cell group that starts at a known place of the text.
pub fn parse_cell_at(text: &str, start: usize, name: &str, source: &str) -> Result<Group, String> {
    let (_, it) = item(&text[start..]).map_err(|e| match e {
        nom::Err::Error(e) | nom::Err::Failure(e) => failure(text, source, e.input),
        nom::Err::Incomplete(_) => format!("{}: Liberty ends early", source),
    })?;
    match it {
        Item::Group(g) if g.kind == "cell" && g.name() == name => Ok(g),
        _ => Err(format!("{}: cell {} is not a group", source, name)),
    }
}

// Numbers of a values or index string: "0.1, 0.2" and its rows.
pub fn numbers(fields: &[String]) -> Result<Vec<f64>, String> {
    let mut out = Vec::new();
    for f in fields {
        for t in f.split(',') {
            let t = t.trim();
            if t.is_empty() { continue; }
            out.push(t.parse::<f64>().map_err(|_| format!("'{}' is not a number", t))?);
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_groups_attributes_and_tables() {
        let text = "library (l) {\n  a : 1;\n  b : \"x y\";\n  capacitive_load_unit (1,pf);\n  cell (c) {\n    pin (Y) {\n      function : \"!(A*B)\";\n      timing () {\n        cell_rise (t) {\n          index_1 (\"0.1, 0.2\");\n          values ( \\\n            \"1, 2\", \\\n            \"3, 4\" \\\n          );\n        }\n      }\n    }\n  }\n}\n";
        let lib = parse_liberty(text, "t").unwrap();
        assert_eq!(lib.attr("a"), Some("1"));
        assert_eq!(lib.attr("b"), Some("x y"));
        assert_eq!(lib.complex("capacitive_load_unit").unwrap(), &["1".to_string(), "pf".to_string()]);
        let cell = lib.group("cell", "c").unwrap();
        let pin = cell.group("pin", "Y").unwrap();
        assert_eq!(pin.attr("function"), Some("!(A*B)"));
        let timing = pin.groups("timing").next().unwrap();
        let rise = timing.groups("cell_rise").next().unwrap();
        assert_eq!(numbers(rise.complex("values").unwrap()).unwrap(), vec![1.0, 2.0, 3.0, 4.0]);
    }

    #[test]
    fn one_cell_read_alone() {
        let text = "library (l) {\n  cell (sg13g2_inv_10) {\n    area : 9;\n  }\n  cell (\"sg13g2_inv_1\") {\n    area : 5;\n    pin (Y) { function : \"!A\"; }\n  }\n}\n";
        let cell = parse_cell(text, "sg13g2_inv_1", "t").unwrap().unwrap();
        assert_eq!(cell.attr("area"), Some("5"));
        assert_eq!(cell.group("pin", "Y").unwrap().attr("function"), Some("!A"));
        assert!(parse_cell(text, "sg13g2_inv_2", "t").unwrap().is_none());
        let e = parse_cell("library (l) {\n  cell (c) {\n    a b c;\n  }\n}\n", "c", "t.lib").unwrap_err();
        assert!(e.contains("t.lib:3"), "{e}");
    }

    #[test]
    fn garbled_line_named() {
        let text = "library (l) {\n  a : 1;\n  b c d;\n}\n";
        let e = parse_liberty(text, "t.lib").unwrap_err();
        assert!(e.contains("t.lib:3"), "{e}");
        let e = parse_liberty("library (l) {\n  a : 1;\n", "t.lib").unwrap_err();
        assert!(e.contains("t.lib"), "{e}");
        assert!(numbers(&["1, x".to_string()]).is_err());
    }
}
