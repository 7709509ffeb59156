// ----------------------------------------------------------------------------
// cells.rs    The library's cells, functions and quiet states
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::sync::Mutex;

use crate::kit::{Kit, KIT};
use crate::liberty::parse::{parse_cell, Group};
use crate::preset::Preset;

#[derive(Debug, Clone, Copy)]
pub struct CellSpec {
    pub name:        &'static str,
    pub output:      &'static str,
    pub function:    &'static str,
    pub three_state: Option<&'static str>,
}

pub const SUPPLY_PORTS: [&str; 2] = ["VDD", "VSS"];

// The first library: the six cells of the statement of work, and the
// inverter and two-input NAND that ABC needs to map a design
// (architecture section 2.4, design review section 8).
pub const LIBRARY: &str = "sg13g2_a21oi_1,sg13g2_nand3_1,sg13g2_mux2_1,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_buf_8,sg13g2_inv_1,sg13g2_nand2_1";

// Cells read once a run. Their strings live as long as the run.
static CATALOGUE: Mutex<BTreeMap<String, CellSpec>> = Mutex::new(BTreeMap::new());

fn lasting(text: &str) -> &'static str { Box::leak(text.to_string().into_boxed_str()) }

impl CellSpec {
    // A cell as the kit states it: ports from its netlist, function and
    // three-state condition from its Liberty, every input state evaluated.
    pub fn from_liberty(name: &str, cell: &Group, ports: &[String], source: &str) -> Result<CellSpec, String> {
        let outputs: Vec<&Group> = cell.groups("pin").filter(|p| p.attr("direction") == Some("output")).collect();
        let [pin] = outputs.as_slice() else {
            return Err(format!("{}: {} has {} output pins, and Ovnix serves cells of one", source, name, outputs.len()));
        };
        let function = pin.attr("function")
            .ok_or_else(|| format!("{}: output {} of {} has no function", source, pin.name(), name))?;
        if !ports.iter().any(|p| p == pin.name()) {
            return Err(format!("{}: output {} of {} is not a port of its netlist", source, pin.name(), name));
        }
        let spec = CellSpec {
            name:        lasting(name),
            output:      lasting(pin.name()),
            function:    lasting(function),
            three_state: pin.attr("three_state").map(lasting),
        };
        spec.states(ports).map_err(|e| format!("{}: {}: {}", source, name, e))?;
        Ok(spec)
    }

    // Logic is the same at every corner, so the typical Liberty serves.
    pub fn from_kit(kit: &Kit, name: &str) -> Result<CellSpec, String> {
        let subckt = kit.cell(name)?;
        let path = kit.kit_liberty(&Preset::by_name("typical")?);
        let source = path.display().to_string();
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read Liberty: {}", source, e))?;
        let group = parse_cell(&text, name, &source)?
            .ok_or_else(|| format!("{}: the kit's Liberty holds no cell {}", source, name))?;
        CellSpec::from_liberty(&subckt.name, &group, &subckt.ports, &source)
            .map_err(|e| format!("{} (ports from {})", e, subckt.source.display()))
    }

    pub fn by_name(name: &str) -> Result<CellSpec, String> {
        if let Some(spec) = CATALOGUE.lock().unwrap().get(name) { return Ok(*spec); }
        let spec = CellSpec::from_kit(&Kit::open(KIT)?, name)?;
        CATALOGUE.lock().unwrap().insert(name.to_string(), spec);
        Ok(spec)
    }

    // The output of a cell by its pin name, as a SPEF connection or
    // CELL:PIN names it.
    pub fn by_pin(name: &str, pin: &str) -> Result<CellSpec, String> {
        let spec = CellSpec::by_name(name)?;
        if spec.output != pin {
            return Err(format!("{} has no output {}: its output is {}", name, pin, spec.output));
        }
        Ok(spec)
    }

    pub fn list(text: &str) -> Result<Vec<CellSpec>, String> {
        text.split(',').map(|s| CellSpec::by_name(s.trim())).collect()
    }

    // Inputs in the order of the netlist's ports.
    pub fn inputs(&self, ports: &[String]) -> Vec<String> {
        ports.iter()
            .filter(|p| p.as_str() != self.output && !SUPPLY_PORTS.contains(&p.as_str()))
            .cloned().collect()
    }

    // Every input vector, with the function's value or None where the output floats.
    pub fn states(&self, ports: &[String]) -> Result<Vec<State>, String> {
        let inputs = self.inputs(ports);
        let mut out = Vec::new();
        for code in 0..(1u32 << inputs.len()) {
            let mut values = BTreeMap::new();
            for (k, name) in inputs.iter().enumerate() {
                values.insert(name.clone(), (code >> (inputs.len() - 1 - k)) & 1 == 1);
            }
            let open = match self.three_state { Some(e) => eval(e, &values)?, None => false };
            let level = if open { None } else { Some(eval(self.function, &values)?) };
            out.push(State { inputs: inputs.iter().map(|n| (n.clone(), values[n])).collect(), level });
        }
        Ok(out)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub inputs: Vec<(String, bool)>,
    pub level:  Option<bool>,
}

impl State {
    // Label such as A=1 B=0 C=1, one word for files.
    pub fn label(&self) -> String {
        self.inputs.iter().map(|(n, v)| format!("{}={}", n, *v as u8)).collect::<Vec<_>>().join(" ")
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
        assert_eq!(good.function, "!A");
        for (pin, says) in [
            ("pin (Y) { direction : \"output\"; function : \"!(A\"; }", "missing ')'"),
            ("pin (Y) { direction : \"output\"; function : \"A % B\"; }", "unexpected"),
            ("pin (Y) { direction : \"output\"; function : \"A&D\"; }", "no input D"),
            ("pin (Y) { direction : \"output\"; }", "has no function"),
            ("pin (Q) { direction : \"output\"; function : \"A\"; }", "not a port"),
            ("pin (Y) { direction : \"input\"; }", "0 output pins"),
        ] {
            let e = CellSpec::from_liberty("c", &cell_group(pin), &ports, "t.lib").unwrap_err();
            assert!(e.contains(says) && e.starts_with("t.lib"), "{pin}: {e}");
        }
    }
}
