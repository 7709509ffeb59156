// ----------------------------------------------------------------------------
// nldm/arcs.rs    Timing arcs from a cell's function
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt;

use crate::cells::{eval, CellSpec};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense { Positive, Negative }

impl Sense {
    pub fn liberty(&self) -> &'static str {
        match self { Sense::Positive => "positive_unate", Sense::Negative => "negative_unate" }
    }
}

// An edge of the output, or of the input that causes it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge { Rise, Fall }

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(&self) -> &'static str {
        match self { Edge::Rise => "rise", Edge::Fall => "fall" }
    }

    // The input edge that makes this output edge through an arc of the sense.
    pub fn input_edge(&self, sense: Sense) -> Edge {
        match (self, sense) {
            (e, Sense::Positive) => *e,
            (Edge::Rise, Sense::Negative) => Edge::Fall,
            (Edge::Fall, Sense::Negative) => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result { f.write_str(self.name()) }
}

// One input pin to the output, with every side state under which the pin
// switches the output. Side states list the other inputs in netlist order.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin:   String,
    pub sense: Sense,
    pub sides: Vec<Vec<(String, bool)>>,
}

pub fn side_label(side: &[(String, bool)]) -> String {
    if side.is_empty() { return "none".to_string(); }
    side.iter().map(|(n, v)| format!("{}={}", n, *v as u8)).collect::<Vec<_>>().join(" ")
}

// ---------------------------------------------------------------- Enumeration

// Every arc of a cell, in the order of its inputs. Three-state outputs and
// non-unate arcs need when conditions and enable arcs that char does not
// build yet, so such a cell stops with an error that names what is missing.
pub fn arcs(cell: &CellSpec, inputs: &[String]) -> Result<Vec<Arc>, String> {
    if let Some(enable) = cell.three_state {
        return Err(format!(
            "{}: the three-state output {} (enable {}) needs three_state, enable and disable arcs, which char does not build yet",
            cell.name, cell.output, enable));
    }
    let mut out = Vec::new();
    let mut non_unate = Vec::new();
    for pin in inputs {
        let others: Vec<&String> = inputs.iter().filter(|n| *n != pin).collect();
        let mut positive = Vec::new();
        let mut negative = Vec::new();
        for code in 0..(1u32 << others.len()) {
            let side: Vec<(String, bool)> = others.iter().enumerate()
                .map(|(k, n)| ((*n).clone(), (code >> (others.len() - 1 - k)) & 1 == 1))
                .collect();
            let mut values: BTreeMap<String, bool> = side.iter().cloned().collect();
            values.insert(pin.clone(), false);
            let low = eval(cell.function, &values)?;
            values.insert(pin.clone(), true);
            let high = eval(cell.function, &values)?;
            match (low, high) {
                (false, true) => positive.push(side),
                (true, false) => negative.push(side),
                _ => {}
            }
        }
        match (positive.is_empty(), negative.is_empty()) {
            (true, true) => return Err(format!("{}: input {} never switches output {}", cell.name, pin, cell.output)),
            (false, true) => out.push(Arc { pin: pin.clone(), sense: Sense::Positive, sides: positive }),
            (true, false) => out.push(Arc { pin: pin.clone(), sense: Sense::Negative, sides: negative }),
            (false, false) => non_unate.push(format!("{} -> {}", pin, cell.output)),
        }
    }
    if !non_unate.is_empty() {
        let (noun, verb) = if non_unate.len() == 1 { ("arc", "needs") } else { ("arcs", "need") };
        return Err(format!(
            "{}: non-unate {} {} {} when conditions, which char does not build yet",
            cell.name, noun, non_unate.join(", "), verb));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &str) -> Vec<String> { list.split_whitespace().map(|s| s.to_string()).collect() }

    #[test]
    fn nand3_has_three_negative_arcs() {
        let cell = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let a = arcs(&cell, &names("A B C")).unwrap();
        assert_eq!(a.len(), 3);
        assert!(a.iter().all(|x| x.sense == Sense::Negative && x.sides.len() == 1));
        assert_eq!(side_label(&a[0].sides[0]), "B=1 C=1");
        assert_eq!(side_label(&a[2].sides[0]), "A=1 B=1");
    }

    #[test]
    fn several_side_states_kept() {
        let cell = CellSpec::by_name("sg13g2_a21oi_1").unwrap();
        let a = arcs(&cell, &names("A1 A2 B1")).unwrap();
        let b1 = a.iter().find(|x| x.pin == "B1").unwrap();
        assert_eq!(b1.sense, Sense::Negative);
        let labels: Vec<String> = b1.sides.iter().map(|s| side_label(s)).collect();
        assert_eq!(labels, vec!["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]);
        let buf = CellSpec::by_name("sg13g2_buf_8").unwrap();
        let a = arcs(&buf, &names("A")).unwrap();
        assert_eq!((a[0].sense, side_label(&a[0].sides[0])), (Sense::Positive, "none".to_string()));
    }

    #[test]
    fn unbuilt_arcs_named() {
        let xnor = CellSpec::by_name("sg13g2_xnor2_1").unwrap();
        let e = arcs(&xnor, &names("A B")).unwrap_err();
        assert!(e.contains("non-unate") && e.contains("A -> Y"), "{e}");
        let mux = CellSpec::by_name("sg13g2_mux2_1").unwrap();
        let e = arcs(&mux, &names("A0 A1 S")).unwrap_err();
        assert!(e.contains("S -> X") && !e.contains("A0 -> X"), "{e}");
        let ebufn = CellSpec::by_name("sg13g2_ebufn_2").unwrap();
        let e = arcs(&ebufn, &names("A TE_B")).unwrap_err();
        assert!(e.contains("three-state") && e.contains("TE_B"), "{e}");
    }

    #[test]
    fn edges_follow_sense() {
        assert_eq!(Edge::Rise.input_edge(Sense::Negative), Edge::Fall);
        assert_eq!(Edge::Fall.input_edge(Sense::Negative), Edge::Rise);
        assert_eq!(Edge::Fall.input_edge(Sense::Positive), Edge::Fall);
    }
}
