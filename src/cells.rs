// ----------------------------------------------------------------------------
// cells.rs    The library's cells, functions and quiet states
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::sync::{Mutex, OnceLock};

use crate::kit::{Kit, KIT};
use crate::liberty::parse::{cell_starts, parse_cell_at, Group};
use crate::preset::Preset;

#[derive(Debug, Clone, Copy)]
pub struct CellSpec {
    pub name:        &'static str,
    pub output:      &'static str,
    pub function:    &'static str,
    pub three_state: Option<&'static str>,
    // The storage of a sequential output
    pub storage:     Option<&'static Storage>,
    // Output pins of the cell other than this one
    pub others:      &'static [&'static str],
}

pub const SUPPLY_PORTS: [&str; 2] = ["VDD", "VSS"];

// The first library: the six cells of the statement of work, and the
// inverter and two-input NAND that ABC needs to map a design
// (architecture section 2.4, design review section 8).
pub const LIBRARY: &str = "sg13g2_a21oi_1,sg13g2_nand3_1,sg13g2_mux2_1,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_buf_8,sg13g2_inv_1,sg13g2_nand2_1";

// Every output of every kit cell, in a cell list of hold.
pub const KIT_CELLS: &str = "kit";

// ---------------------------------------------------------------- Storage

// A flip-flop, latch or state table as the kit's Liberty states it. The
// output's function reads the stored variable and, for ff and latch, its
// inverse. The clock pins are held at the level at which the storage
// keeps its value.
#[derive(Debug, Clone, PartialEq)]
pub struct Storage {
    pub kind:    String,
    pub state:   String,
    pub inverse: Option<String>,
    pub clock:   Vec<(String, bool)>,
    pub clear:   Option<String>,
    pub preset:  Option<String>,
}

fn unquote(text: &str) -> &str { text.trim().trim_matches('"').trim() }

// Names of the inputs that an expression reads, in order of appearance.
fn variables(expr: &str) -> Result<Vec<String>, String> {
    let mut out: Vec<String> = Vec::new();
    for token in tokenize(expr)? {
        if token.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && !out.contains(&token) {
            out.push(token);
        }
    }
    Ok(out)
}

// The one pin of a clock expression, at the level that makes it false.
fn quiet_clock(expr: &str, what: &str) -> Result<(String, bool), String> {
    let names = variables(expr)?;
    let [pin] = names.as_slice() else {
        return Err(format!("{} \"{}\" reads {} pins, and Ovnix serves one clock pin", what, expr, names.len()));
    };
    for level in [false, true] {
        let values: BTreeMap<String, bool> = [(pin.clone(), level)].into_iter().collect();
        if !eval(expr, &values)? { return Ok((pin.clone(), level)); }
    }
    Err(format!("{} \"{}\" is never false", what, expr))
}

impl Storage {
    // The ff, latch or statetable group of a cell, or None.
    pub fn of_cell(cell: &Group, inputs: &[String]) -> Result<Option<Storage>, String> {
        let mut found = Vec::new();
        for kind in ["ff", "latch", "statetable", "ff_bank", "latch_bank"] {
            found.extend(cell.groups(kind));
        }
        let group = match found.as_slice() {
            [] => return Ok(None),
            [one] => *one,
            _ => return Err(format!("{} storage groups, and Ovnix serves one", found.len())),
        };
        match group.kind.as_str() {
            "ff" | "latch" => {
                let [state, inverse] = group.args.as_slice() else {
                    return Err(format!("{} group has {} variables, not two", group.kind, group.args.len()));
                };
                let clock_attr = if group.kind == "ff" { "clocked_on" } else { "enable" };
                let clock_expr = group.attr(clock_attr).map(unquote)
                    .ok_or_else(|| format!("{} group has no {}", group.kind, clock_attr))?;
                let clock = quiet_clock(clock_expr, clock_attr)?;
                Ok(Some(Storage {
                    kind:    group.kind.clone(),
                    state:   state.trim().to_string(),
                    inverse: Some(inverse.trim().to_string()),
                    clock:   vec![clock],
                    clear:   group.attr("clear").map(|s| unquote(s).to_string()),
                    preset:  group.attr("preset").map(|s| unquote(s).to_string()),
                }))
            }
            "statetable" => Storage::of_table(group, inputs).map(Some),
            kind => Err(format!("{} groups are not served", kind)),
        }
    }

    // A state table of one internal node, such as a clock gate's latch:
    // the clock is the input whose one level gives N (no change) in every
    // row.
    fn of_table(group: &Group, inputs: &[String]) -> Result<Storage, String> {
        let [columns, nodes] = group.args.as_slice() else {
            return Err(format!("statetable has {} arguments, not two", group.args.len()));
        };
        let columns: Vec<&str> = columns.split_whitespace().collect();
        let [node] = nodes.split_whitespace().collect::<Vec<_>>()[..] else {
            return Err(format!("statetable of nodes '{}': Ovnix serves one internal node", nodes));
        };
        let table = group.attr("table").ok_or("statetable has no table")?;
        let mut rows = Vec::new();
        for row in table.split(',') {
            let row = row.replace('\\', " ");
            let parts: Vec<&str> = row.split(':').map(|p| p.trim()).collect();
            let [ins, _, next] = parts.as_slice() else { return Err(format!("statetable row '{}' is not IN : NOW : NEXT", row.trim())) };
            let ins: Vec<&str> = ins.split_whitespace().collect();
            if ins.len() != columns.len() { return Err(format!("statetable row '{}' has {} inputs, not {}", row.trim(), ins.len(), columns.len())); }
            rows.push((ins.iter().map(|s| s.to_string()).collect::<Vec<_>>(), next.to_string()));
        }
        for (k, pin) in columns.iter().enumerate() {
            if !inputs.iter().any(|i| i == pin) { return Err(format!("statetable column {} is not an input", pin)); }
            for (level, letter) in [(false, "L"), (true, "H")] {
                let matching: Vec<_> = rows.iter().filter(|(ins, _)| ins[k] == letter).collect();
                let others: Vec<_> = rows.iter().filter(|(ins, _)| ins[k] != letter && ins[k] != "-").collect();
                if !matching.is_empty() && matching.iter().all(|(_, next)| next == "N") && others.iter().all(|(_, next)| next != "N") {
                    return Ok(Storage { kind: "statetable".into(), state: node.to_string(), inverse: None,
                                        clock: vec![(pin.to_string(), level)], clear: None, preset: None });
                }
            }
        }
        Err("statetable has no input whose one level keeps the node".into())
    }

    // The one input vector at which the output is held: the clock quiet,
    // clear and preset inactive, and every data input low. The data inputs
    // reach only the master side while the clock is quiet, so the output
    // stage sees the stored value alone.
    pub fn quiet(&self, inputs: &[String]) -> Result<BTreeMap<String, bool>, String> {
        let mut controls: Vec<String> = Vec::new();
        for expr in self.clear.iter().chain(self.preset.iter()) {
            for name in variables(expr)? { if !controls.contains(&name) { controls.push(name); } }
        }
        let mut values: BTreeMap<String, bool> = inputs.iter().map(|n| (n.clone(), false)).collect();
        for (pin, level) in &self.clock {
            if !inputs.contains(pin) { return Err(format!("clock {} is not an input", pin)); }
            values.insert(pin.clone(), *level);
        }
        for code in 0..(1u32 << controls.len()) {
            for (k, name) in controls.iter().enumerate() {
                values.insert(name.clone(), (code >> k) & 1 == 1);
            }
            let active = |expr: &Option<String>| -> Result<bool, String> {
                match expr { Some(e) => eval(e, &values), None => Ok(false) }
            };
            if !active(&self.clear)? && !active(&self.preset)? { return Ok(values); }
        }
        Err("clear and preset are never both inactive".into())
    }

    // The stored variable and its inverse at a stored value.
    pub fn insert(&self, values: &mut BTreeMap<String, bool>, stored: bool) {
        values.insert(self.state.clone(), stored);
        if let Some(inverse) = &self.inverse { values.insert(inverse.clone(), !stored); }
    }
}

// The reason of a refusal without the file names around it: the words
// after the cell's name, up to the netlist's note.
fn short_reason(error: &str, name: &str) -> String {
    let after = error.find(&format!("{} ", name)).map(|k| &error[k + name.len() + 1..]).unwrap_or(error);
    after.split(" (ports from").next().unwrap_or(after).to_string()
}

// ---------------------------------------------------------------- Catalogue

// Cells read once a run. Their strings live as long as the run.
static CATALOGUE: Mutex<BTreeMap<String, Vec<CellSpec>>> = Mutex::new(BTreeMap::new());

// The kit's typical Liberty, read once a run.
static KIT_LIBERTY: OnceLock<Result<KitLiberty, String>> = OnceLock::new();

struct KitLiberty {
    text:   String,
    source: String,
    cells:  std::collections::HashMap<String, usize>,
}

fn lasting(text: &str) -> &'static str { Box::leak(text.to_string().into_boxed_str()) }

fn kit_liberty(kit: &Kit) -> Result<&'static KitLiberty, String> {
    KIT_LIBERTY.get_or_init(|| {
        let path = kit.kit_liberty(&Preset::by_name("typical")?);
        let source = path.display().to_string();
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read Liberty: {}", source, e))?;
        let cells = cell_starts(&text);
        Ok(KitLiberty { text, source, cells })
    }).as_ref().map_err(|e| e.clone())
}

impl CellSpec {
    // Every output of a cell as the kit states it: ports from its netlist,
    // function, three-state condition and storage from its Liberty, every
    // input state evaluated.
    pub fn from_liberty(name: &str, cell: &Group, ports: &[String], source: &str) -> Result<Vec<CellSpec>, String> {
        let outputs: Vec<&Group> = cell.groups("pin").filter(|p| p.attr("direction") == Some("output")).collect();
        if outputs.is_empty() {
            let inout: Vec<&str> = cell.groups("pin").filter(|p| p.attr("direction") == Some("inout")).map(|p| p.name()).collect();
            return Err(match inout.as_slice() {
                [] => format!("{}: {} has no output pin", source, name),
                _  => format!("{}: {} has no output pin, and its inout pin {} is not served", source, name, inout.join(", ")),
            });
        }
        let names: Vec<&'static str> = outputs.iter().map(|p| lasting(p.name())).collect();
        let inputs: Vec<String> = ports.iter()
            .filter(|p| !names.contains(&p.as_str()) && !SUPPLY_PORTS.contains(&p.as_str())).cloned().collect();
        let storage = Storage::of_cell(cell, &inputs).map_err(|e| format!("{}: {}: {}", source, name, e))?
            .map(|s| &*Box::leak(Box::new(s)));
        let mut out = Vec::new();
        for pin in outputs {
            let function = pin.attr("function").or_else(|| pin.attr("state_function"))
                .ok_or_else(|| format!("{}: output {} of {} has no function", source, pin.name(), name))?;
            if !ports.iter().any(|p| p == pin.name()) {
                return Err(format!("{}: output {} of {} is not a port of its netlist", source, pin.name(), name));
            }
            let others: Vec<&'static str> = names.iter().copied().filter(|n| *n != pin.name()).collect();
            let spec = CellSpec {
                name:        lasting(name),
                output:      lasting(pin.name()),
                function:    lasting(function),
                three_state: pin.attr("three_state").map(lasting),
                storage,
                others:      Box::leak(others.into_boxed_slice()),
            };
            spec.states(ports).map_err(|e| format!("{}: {}: {}", source, name, e))?;
            out.push(spec);
        }
        Ok(out)
    }

    // Logic is the same at every corner, so the typical Liberty serves.
    pub fn outputs_from_kit(kit: &Kit, name: &str) -> Result<Vec<CellSpec>, String> {
        let subckt = kit.cell(name)?;
        let liberty = kit_liberty(kit)?;
        let source = &liberty.source;
        let start = *liberty.cells.get(name)
            .ok_or_else(|| format!("{}: the kit's Liberty holds no cell {}", source, name))?;
        let group = parse_cell_at(&liberty.text, start, name, source)?;
        CellSpec::from_liberty(&subckt.name, &group, &subckt.ports, source)
            .map_err(|e| format!("{} (ports from {})", e, subckt.source.display()))
    }

    // Every output of a cell.
    pub fn outputs(name: &str) -> Result<Vec<CellSpec>, String> {
        if let Some(specs) = CATALOGUE.lock().unwrap().get(name) { return Ok(specs.clone()); }
        let specs = CellSpec::outputs_from_kit(&Kit::open(KIT)?, name)?;
        CATALOGUE.lock().unwrap().insert(name.to_string(), specs.clone());
        Ok(specs)
    }

    // A cell of one output.
    pub fn by_name(name: &str) -> Result<CellSpec, String> {
        let specs = CellSpec::outputs(name)?;
        match specs.as_slice() {
            [one] => Ok(*one),
            _ => Err(format!("{} has outputs {}: name one as CELL:PIN", name,
                specs.iter().map(|s| s.output).collect::<Vec<_>>().join(" and "))),
        }
    }

    // The output of a cell by its pin name, as a SPEF connection or
    // CELL:PIN names it.
    pub fn by_pin(name: &str, pin: &str) -> Result<CellSpec, String> {
        let specs = CellSpec::outputs(name)?;
        specs.iter().find(|s| s.output == pin).copied().ok_or_else(|| {
            format!("{} has no output {}: its outputs are {}", name, pin,
                specs.iter().map(|s| s.output).collect::<Vec<_>>().join(", "))
        })
    }

    pub fn list(text: &str) -> Result<Vec<CellSpec>, String> {
        text.split(',').map(|s| CellSpec::by_name(s.trim())).collect()
    }

    // Every output of the listed cells, or of every kit cell for "kit".
    // Kit cells that cannot be held come back by name with their reason.
    pub fn list_outputs(kit: &Kit, text: &str) -> Result<(Vec<CellSpec>, Vec<(String, String)>), String> {
        let mut specs = Vec::new();
        let mut refused = Vec::new();
        if text.trim() == KIT_CELLS {
            for name in kit.cell_names()? {
                match CellSpec::outputs(&name) {
                    Ok(found) => specs.extend(found),
                    Err(e) => refused.push((name.clone(), short_reason(&e, &name))),
                }
            }
            return Ok((specs, refused));
        }
        for name in text.split(',').map(|s| s.trim()) {
            specs.extend(CellSpec::outputs(name)?);
        }
        Ok((specs, refused))
    }

    // Inputs in the order of the netlist's ports.
    pub fn inputs(&self, ports: &[String]) -> Vec<String> {
        ports.iter()
            .filter(|p| p.as_str() != self.output && !self.others.contains(&p.as_str()) && !SUPPLY_PORTS.contains(&p.as_str()))
            .cloned().collect()
    }

    // Every input vector, with the function's value or None where the
    // output floats. A sequential output is held in each stored value at
    // its one quiet input vector.
    pub fn states(&self, ports: &[String]) -> Result<Vec<State>, String> {
        let inputs = self.inputs(ports);
        let mut out = Vec::new();
        if let Some(storage) = self.storage {
            let values = storage.quiet(&inputs)?;
            let listed: Vec<(String, bool)> = inputs.iter().map(|n| (n.clone(), values[n])).collect();
            for stored in [false, true] {
                let mut with = values.clone();
                storage.insert(&mut with, stored);
                let level = Some(eval(self.function, &with)?);
                out.push(State { inputs: listed.clone(), level, stored: Some((storage.state.clone(), stored)) });
            }
            return Ok(out);
        }
        for code in 0..(1u32 << inputs.len()) {
            let mut values = BTreeMap::new();
            for (k, name) in inputs.iter().enumerate() {
                values.insert(name.clone(), (code >> (inputs.len() - 1 - k)) & 1 == 1);
            }
            let listed: Vec<(String, bool)> = inputs.iter().map(|n| (n.clone(), values[n])).collect();
            let open = match self.three_state { Some(e) => eval(e, &values)?, None => false };
            let level = if open { None } else { Some(eval(self.function, &values)?) };
            out.push(State { inputs: listed, level, stored: None });
        }
        Ok(out)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub inputs: Vec<(String, bool)>,
    pub level:  Option<bool>,
    // The stored variable of a sequential output and its value
    pub stored: Option<(String, bool)>,
}

impl State {
    // Label such as A=1 B=0 C=1, or CLK=0 D=1 RESET_B=1 IQ=1 with the
    // stored value last, one word for files.
    pub fn label(&self) -> String {
        self.inputs.iter().chain(self.stored.iter())
            .map(|(n, v)| format!("{}={}", n, *v as u8)).collect::<Vec<_>>().join(" ")
    }
}

// Input values of a state label such as A=1 B=0 C=1.
pub fn label_values(label: &str) -> Result<BTreeMap<String, bool>, String> {
    let mut out = BTreeMap::new();
    for word in label.split_whitespace() {
        let value = match word.split_once('=') {
            Some((name, "0")) if !name.is_empty() => (name, false),
            Some((name, "1")) if !name.is_empty() => (name, true),
            _ => return Err(format!("state '{}': '{}' is not NAME=0 or NAME=1", label, word)),
        };
        if out.insert(value.0.to_string(), value.1).is_some() {
            return Err(format!("state '{}': {} is given twice", label, value.0));
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------- Functions

// Liberty boolean expression: ! and ' negate, & * and juxtaposition AND, | + OR, ^ XOR.
pub fn eval(expr: &str, values: &BTreeMap<String, bool>) -> Result<bool, String> {
    let tokens = tokenize(expr)?;
    let mut p = Expr { tokens: &tokens, pos: 0, values, text: expr };
    let v = p.or()?;
    if p.pos != tokens.len() {
        return Err(format!("function '{}': unexpected '{}'", expr, tokens[p.pos]));
    }
    Ok(v)
}

fn tokenize(expr: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let chars: Vec<char> = expr.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() { i += 1; continue; }
        if "!'&*|+^()".contains(c) { out.push(c.to_string()); i += 1; continue; }
        if c.is_ascii_alphanumeric() || c == '_' {
            let s = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') { i += 1; }
            out.push(chars[s..i].iter().collect());
            continue;
        }
        return Err(format!("function '{}': unexpected '{}'", expr, c));
    }
    Ok(out)
}

struct Expr<'a> {
    tokens: &'a [String],
    pos:    usize,
    values: &'a BTreeMap<String, bool>,
    text:   &'a str,
}

impl Expr<'_> {
    fn peek(&self) -> Option<&str> { self.tokens.get(self.pos).map(|s| s.as_str()) }

    // Liberty binds XOR tighter than AND, and AND tighter than OR.
    fn or(&mut self) -> Result<bool, String> {
        let mut v = self.and()?;
        while matches!(self.peek(), Some("|") | Some("+")) { self.pos += 1; v |= self.and()?; }
        Ok(v)
    }

    fn and(&mut self) -> Result<bool, String> {
        let mut v = self.xor()?;
        loop {
            match self.peek() {
                Some("&") | Some("*") => { self.pos += 1; v &= self.xor()?; }
                Some("!") | Some("(") => { v &= self.xor()?; }
                Some(t) if t.chars().next().is_some_and(|c| c.is_ascii_alphanumeric() || c == '_') => { v &= self.xor()?; }
                _ => return Ok(v),
            }
        }
    }

    fn xor(&mut self) -> Result<bool, String> {
        let mut v = self.unary()?;
        while self.peek() == Some("^") { self.pos += 1; v ^= self.unary()?; }
        Ok(v)
    }

    fn unary(&mut self) -> Result<bool, String> {
        let mut v = match self.peek() {
            Some("!") => { self.pos += 1; !self.unary()? }
            Some("(") => {
                self.pos += 1;
                let v = self.or()?;
                if self.peek() != Some(")") { return Err(format!("function '{}': missing ')'", self.text)); }
                self.pos += 1;
                v
            }
            Some("0") => { self.pos += 1; false }
            Some("1") => { self.pos += 1; true }
            Some(name) => {
                let v = *self.values.get(name).ok_or_else(|| format!("function '{}': no input {}", self.text, name))?;
                self.pos += 1;
                v
            }
            None => return Err(format!("function '{}' ends early", self.text)),
        };
        while self.peek() == Some("'") { self.pos += 1; v = !v; }
        Ok(v)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_cell;

    fn ports(list: &str) -> Vec<String> { list.split_whitespace().map(|s| s.to_string()).collect() }

    #[test]
    fn functions_evaluate() {
        let v: BTreeMap<String, bool> = [("A", true), ("B", false), ("C", true)].iter()
            .map(|(n, b)| (n.to_string(), *b)).collect();
        assert!(eval("!(A&B&C)", &v).unwrap());
        assert!(!eval("A B C", &v).unwrap());
        assert!(eval("A*C", &v).unwrap());
        assert!(eval("(A^B)", &v).unwrap());
        assert!(!eval("A'", &v).unwrap());
        assert!(eval("B|C", &v).unwrap());
        assert!(eval("A & (B + C)", &v).unwrap());

        // XOR before AND: with A=0 B=1 C=1, A&B^C is A&(B^C) = 0, where AND
        // first would give 1. With A=1 B=0 C=1, C^A&B is (C^A)&B = 0.
        let w: BTreeMap<String, bool> = [("A", false), ("B", true), ("C", true)].iter().map(|(n, b)| (n.to_string(), *b)).collect();
        assert!(!eval("A&B^C", &w).unwrap());
        assert!(eval("(A&B)^C", &w).unwrap());
        assert!(!eval("C^A&B", &v).unwrap());
        assert!(eval("!(A&", &v).is_err());
        assert!(eval("D", &v).is_err());
        assert!(eval("A % B", &v).is_err());
    }

    #[test]
    fn state_counts_as_specified() {
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let s = nand3.states(&ports("Y A B C VDD VSS")).unwrap();
        assert_eq!(s.len(), 8);
        assert_eq!(s.iter().filter(|x| x.level == Some(false)).count(), 1);
        assert_eq!(s[7].label(), "A=1 B=1 C=1");
        let xnor = CellSpec::by_name("sg13g2_xnor2_1").unwrap();
        assert_eq!(xnor.states(&ports("Y A B VDD VSS")).unwrap().len(), 4);
        let ebufn = CellSpec::by_name("sg13g2_ebufn_2").unwrap();
        let e = ebufn.states(&ports("Z A TE_B VDD VSS")).unwrap();
        assert_eq!(e.iter().filter(|x| x.level.is_some()).count(), 2);
        assert_eq!(e.iter().filter(|x| x.level.is_none()).count(), 2);
        let inv = CellSpec::by_name("sg13g2_inv_1").unwrap();
        assert_eq!((inv.output, inv.function), ("Y", "!(A)"));
        assert_eq!(inv.states(&ports("Y A VDD VSS")).unwrap().len(), 2);
    }

    #[test]
    fn state_labels_read_back() {
        let v = label_values("A0=1 A1=0 S=1").unwrap();
        assert_eq!((v["A0"], v["A1"], v["S"], v.len()), (true, false, true, 3));
        assert!(eval("A0&!A1", &v).unwrap());
        for bad in ["A=2", "A", "=1", "A=1 A=0"] {
            assert!(label_values(bad).is_err(), "{bad}");
        }
    }

    // The seven cells of the first library, from the kit.
    #[test]
    fn library_from_the_kit() {
        for name in LIBRARY.split(',') {
            let spec = CellSpec::by_name(name).unwrap();
            assert_eq!(spec.three_state.is_some(), name == "sg13g2_ebufn_2", "{name}");
        }
        assert_eq!(CellSpec::by_name("sg13g2_mux2_1").unwrap().function, "(!S*A0)+(S*A1)");
        let e = CellSpec::by_name("sg13g2_nocell_1").unwrap_err();
        assert!(e.contains("sg13g2_nocell_1"), "{e}");
        assert!(Kit::open("nokit").is_err());
    }

    fn cell_group(pin: &str) -> Group {
        let text = format!("library (l) {{\n  cell (c) {{\n    pin (A) {{ direction : \"input\"; }}\n    {}\n  }}\n}}\n", pin);
        parse_cell(&text, "c", "t.lib").unwrap().unwrap()
    }

    #[test]
    fn function_garbled_or_missing_fails() {
        let ports = ports("A Y VDD VSS");
        let good = CellSpec::from_liberty("c", &cell_group("pin (Y) { direction : \"output\"; function : \"!A\"; }"), &ports, "t.lib").unwrap();
        assert_eq!((good.len(), good[0].function), (1, "!A"));
        for (pin, says) in [
            ("pin (Y) { direction : \"output\"; function : \"!(A\"; }", "missing ')'"),
            ("pin (Y) { direction : \"output\"; function : \"A % B\"; }", "unexpected"),
            ("pin (Y) { direction : \"output\"; function : \"A&D\"; }", "no input D"),
            ("pin (Y) { direction : \"output\"; }", "has no function"),
            ("pin (Q) { direction : \"output\"; function : \"A\"; }", "not a port"),
            ("pin (Y) { direction : \"input\"; }", "has no output pin"),
            ("pin (Y) { direction : \"inout\"; }", "inout pin Y is not served"),
        ] {
            let e = CellSpec::from_liberty("c", &cell_group(pin), &ports, "t.lib").unwrap_err();
            assert!(e.contains(says) && e.starts_with("t.lib"), "{pin}: {e}");
        }
    }

    // ------------------------------------------------------------ Sequential and kit-wide

    fn storage_cell(storage: &str, pins: &str) -> Group {
        let text = format!("library (l) {{\n  cell (c) {{\n    {}\n    {}\n  }}\n}}\n", storage, pins);
        parse_cell(&text, "c", "t.lib").unwrap().unwrap()
    }

    // A flip-flop with clear: the clock quiet, clear inactive, data low,
    // and each stored value.
    #[test]
    fn flip_flop_held_in_both_stored_values() {
        let group = storage_cell("ff (IQ, IQN) { clocked_on : \"CLK\"; next_state : \"D\"; clear : \"!RESET_B\"; }",
            "pin (CLK) { direction : input; }\n pin (D) { direction : input; }\n pin (RESET_B) { direction : input; }\n \
             pin (Q) { direction : output; function : \"IQ\"; }\n pin (Q_N) { direction : output; function : \"IQN\"; }");
        let specs = CellSpec::from_liberty("c", &group, &ports("Q Q_N CLK D RESET_B VDD VSS"), "t.lib").unwrap();
        assert_eq!(specs.iter().map(|s| s.output).collect::<Vec<_>>(), ["Q", "Q_N"]);
        assert_eq!(specs[0].others, ["Q_N"]);
        let storage = specs[0].storage.unwrap();
        assert_eq!((storage.clock.clone(), storage.state.as_str()), (vec![("CLK".to_string(), false)], "IQ"));
        let q = specs[0].states(&ports("Q Q_N CLK D RESET_B VDD VSS")).unwrap();
        let labels: Vec<(String, Option<bool>)> = q.iter().map(|s| (s.label(), s.level)).collect();
        assert_eq!(labels, [("CLK=0 D=0 RESET_B=1 IQ=0".to_string(), Some(false)), ("CLK=0 D=0 RESET_B=1 IQ=1".to_string(), Some(true))]);
        let qn = specs[1].states(&ports("Q Q_N CLK D RESET_B VDD VSS")).unwrap();
        assert_eq!((qn[0].level, qn[1].level), (Some(true), Some(false)));
    }

    #[test]
    fn latch_quiet_at_its_closed_level() {
        for (enable, level) in [("GATE", false), ("!GATE", true)] {
            let group = storage_cell(&format!("latch (IQ, IQN) {{ enable : \"{}\"; data_in : \"D\"; }}", enable),
                "pin (D) { direction : input; }\n pin (GATE) { direction : input; }\n pin (Q) { direction : output; function : \"IQ\"; }");
            let spec = CellSpec::from_liberty("c", &group, &ports("Q D GATE VDD VSS"), "t.lib").unwrap()[0];
            assert_eq!(spec.storage.unwrap().clock, vec![("GATE".to_string(), level)], "{enable}");
            assert_eq!(spec.states(&ports("Q D GATE VDD VSS")).unwrap().len(), 2);
        }
        let two = storage_cell("latch (IQ, IQN) { enable : \"G1&G2\"; data_in : \"D\"; }",
            "pin (D) { direction : input; }\n pin (G1) { direction : input; }\n pin (G2) { direction : input; }\n pin (Q) { direction : output; function : \"IQ\"; }");
        assert!(CellSpec::from_liberty("c", &two, &ports("Q D G1 G2 VDD VSS"), "t.lib").unwrap_err().contains("one clock pin"));
    }

    // Clear and preset both inactive: R and S high.
    #[test]
    fn clear_and_preset_inactive() {
        let pins = "pin (CLK) { direction : input; }\n pin (R) { direction : input; }\n pin (S) { direction : input; }\n \
                    pin (Q) { direction : output; function : \"IQ\"; }";
        let ports = ports("Q CLK R S VDD VSS");
        let both = storage_cell("ff (IQ, IQN) { clocked_on : \"CLK\"; next_state : \"1\"; clear : \"!R\"; preset : \"!S\"; \
                                 clear_preset_var1 : H; clear_preset_var2 : L; }", pins);
        let spec = CellSpec::from_liberty("c", &both, &ports, "t.lib").unwrap()[0];
        let labels: Vec<String> = spec.states(&ports).unwrap().iter().map(|s| s.label()).collect();
        assert_eq!(labels, ["CLK=0 R=1 S=1 IQ=0", "CLK=0 R=1 S=1 IQ=1"]);
        let stuck = storage_cell("ff (IQ, IQN) { clocked_on : \"CLK\"; next_state : \"1\"; clear : \"R|!R\"; }", pins);
        assert!(CellSpec::from_liberty("c", &stuck, &ports, "t.lib").unwrap_err().contains("never both inactive"));
    }

    // The kit's clock gate: its latch keeps int_GATE while CLK is high.
    #[test]
    fn clock_gate_from_its_state_table() {
        let spec = CellSpec::by_name("sg13g2_lgcp_1").unwrap();
        let storage = spec.storage.unwrap();
        assert_eq!((storage.state.as_str(), storage.clock.clone()), ("int_GATE", vec![("CLK".to_string(), true)]));
        let states = spec.states(&Kit::open(KIT).unwrap().cell("sg13g2_lgcp_1").unwrap().ports).unwrap();
        assert_eq!(states.iter().map(|s| (s.label(), s.level)).collect::<Vec<_>>(),
                   [("CLK=1 GATE=0 int_GATE=0".to_string(), Some(false)), ("CLK=1 GATE=0 int_GATE=1".to_string(), Some(true))]);
    }

    // Every kit cell with an output is served. The rest are named with
    // their reason.
    #[test]
    fn every_kit_cell_served_or_named() {
        let kit = Kit::open(KIT).unwrap();
        let (specs, refused) = CellSpec::list_outputs(&kit, KIT_CELLS).unwrap();
        let names: Vec<&str> = refused.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["sg13g2_antennanp", "sg13g2_decap_4", "sg13g2_decap_8", "sg13g2_sighold",
                           "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"]);
        assert!(refused.iter().all(|(_, why)| why.starts_with("has no output pin")), "{refused:?}");
        assert_eq!(refused[3].1, "has no output pin, and its inout pin SH is not served");
        let dfrbp = specs.iter().filter(|s| s.name == "sg13g2_dfrbp_1").count();
        let tie = specs.iter().find(|s| s.name == "sg13g2_tiehi").unwrap();
        assert_eq!((dfrbp, tie.output, tie.function), (2, "L_HI", "1"));
        assert_eq!(tie.states(&kit.cell("sg13g2_tiehi").unwrap().ports).unwrap()[0].level, Some(true));
        assert!(CellSpec::by_name("sg13g2_dfrbp_1").unwrap_err().contains("Q and Q_N"));
        assert_eq!(CellSpec::by_pin("sg13g2_dfrbp_1", "Q_N").unwrap().function, "IQN");
        assert!(CellSpec::by_pin("sg13g2_dfrbp_1", "X").is_err());
        for s in &specs {
            assert!(!s.states(&kit.cell(s.name).unwrap().ports).unwrap().is_empty(), "{}", s.name);
        }
    }
}
