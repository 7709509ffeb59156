// ----------------------------------------------------------------------------
// cells.rs    The library's cells, functions and quiet states
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy)]
pub struct CellSpec {
    pub name:        &'static str,
    pub output:      &'static str,
    pub function:    &'static str,
    pub three_state: Option<&'static str>,
}

// Architecture section 2.4. Functions are written in Liberty syntax.
pub const CELLS: [CellSpec; 6] = [
    CellSpec { name: "sg13g2_a21oi_1", output: "Y", function: "!((A1&A2)|B1)",     three_state: None          },
    CellSpec { name: "sg13g2_nand3_1", output: "Y", function: "!(A&B&C)",          three_state: None          },
    CellSpec { name: "sg13g2_mux2_1",  output: "X", function: "(A0&!S)|(A1&S)",    three_state: None          },
    CellSpec { name: "sg13g2_xnor2_1", output: "Y", function: "!(A^B)",            three_state: None          },
    CellSpec { name: "sg13g2_ebufn_2", output: "Z", function: "A",                 three_state: Some("TE_B")  },
    CellSpec { name: "sg13g2_buf_8",   output: "X", function: "A",                 three_state: None          },
];

pub const SUPPLY_PORTS: [&str; 2] = ["VDD", "VSS"];

impl CellSpec {
    pub fn by_name(name: &str) -> Result<CellSpec, String> {
        CELLS.iter().copied().find(|c| c.name == name).ok_or_else(|| {
            format!("cell '{}' is not one of the library's six cells", name)
        })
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

    fn or(&mut self) -> Result<bool, String> {
        let mut v = self.xor()?;
        while matches!(self.peek(), Some("|") | Some("+")) { self.pos += 1; v |= self.xor()?; }
        Ok(v)
    }

    fn xor(&mut self) -> Result<bool, String> {
        let mut v = self.and()?;
        while self.peek() == Some("^") { self.pos += 1; v ^= self.and()?; }
        Ok(v)
    }

    fn and(&mut self) -> Result<bool, String> {
        let mut v = self.unary()?;
        loop {
            match self.peek() {
                Some("&") | Some("*") => { self.pos += 1; v &= self.unary()?; }
                Some("!") | Some("(") => { v &= self.unary()?; }
                Some(t) if t.chars().next().is_some_and(|c| c.is_ascii_alphanumeric() || c == '_') => { v &= self.unary()?; }
                _ => return Ok(v),
            }
        }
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
        assert!(CellSpec::by_name("sg13g2_inv_1").is_err());
    }
}
