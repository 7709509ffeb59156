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
// A unate arc has no when and takes the slowest of its side states; each
// side state of a non-unate arc is an arc of its own with its when.
// What an arc's sessions measure: an output edge through the logic, or
// the enable pin driving or releasing a three-state output.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role { Logic, Enable, Disable }

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin:   String,
    pub sense: Sense,
    pub when:  Option<String>,
    pub sides: Vec<Vec<(String, bool)>>,
    pub role:  Role,
}

impl Arc {
    // Liberty sdf_cond of the when, in SDF condition syntax.
    pub fn sdf_cond(&self) -> Option<String> {
        let side = self.sides.first().filter(|_| self.when.is_some())?;
        Some(side.iter().map(|(n, v)| format!("{} == 1'b{}", n, *v as u8)).collect::<Vec<_>>().join(" && "))
    }

    // Name part for session decks, such as A or S-A0_1-A1_0.
    pub fn tag(&self) -> String {
        match (&self.when, self.sides.first()) {
            _ if self.role != Role::Logic => format!("{}-{}", self.pin, self.when_label()),
            (Some(_), Some(side)) => {
                let parts: Vec<String> = side.iter().map(|(n, v)| format!("{}_{}", n, *v as u8)).collect();
                format!("{}-{}", self.pin, parts.join("-"))
            }
            _ => self.pin.clone(),
        }
    }

    // The when, or the three-state role, as a label for reports.
    pub fn when_label(&self) -> &str {
        match self.role {
            Role::Enable  => "enable",
            Role::Disable => "disable",
            Role::Logic   => self.when.as_deref().unwrap_or(""),
        }
    }
}

pub fn side_label(side: &[(String, bool)]) -> String {
    if side.is_empty() { return "none".to_string(); }
    side.iter().map(|(n, v)| format!("{}={}", n, *v as u8)).collect::<Vec<_>>().join(" ")
}

// Liberty boolean of a side state, such as !B or A0&!A1.
pub fn when_of(side: &[(String, bool)]) -> String {
    side.iter().map(|(n, v)| if *v { n.clone() } else { format!("!{}", n) }).collect::<Vec<_>>().join("&")
}

// The first arc of each pin, in arc order.
pub fn one_per_pin(arcs: &[Arc]) -> Vec<Arc> {
    let mut out: Vec<Arc> = Vec::new();
    for arc in arcs {
        if !out.iter().any(|a| a.pin == arc.pin) { out.push(arc.clone()); }
    }
    out
}

// ---------------------------------------------------------------- Enable pin

pub type Side = Vec<(String, bool)>;

// The enable pin of a three-state output, its level that opens the output,
// and the data side states that drive the output high and low. Side states
// list the other inputs in netlist order.
#[derive(Debug, Clone, PartialEq)]
pub struct ThreeState {
    pub pin:  String,
    pub off:  bool,
    pub high: Vec<Side>,
    pub low:  Vec<Side>,
}

fn side_of(names: &[&String], code: u32) -> Side {
    names.iter().enumerate()
        .map(|(k, n)| ((*n).clone(), (code >> (names.len() - 1 - k)) & 1 == 1))
        .collect()
}

fn values_of(side: &[(String, bool)], pin: &str, level: bool) -> BTreeMap<String, bool> {
    let mut values: BTreeMap<String, bool> = side.iter().cloned().collect();
    values.insert(pin.to_string(), level);
    values
}

impl ThreeState {
    // The enable pin is the one input that the three_state condition
    // depends on. Under every data state it must open the output at one
    // level and drive it at the other.
    pub fn of(cell: &CellSpec, inputs: &[String]) -> Result<ThreeState, String> {
        let condition = cell.three_state
            .ok_or_else(|| format!("{}: output {} is not three-state", cell.name, cell.output))?;

        // Inputs of the condition
        let mut pins = Vec::new();
        for pin in inputs {
            let others: Vec<&String> = inputs.iter().filter(|n| *n != pin).collect();
            for code in 0..(1u32 << others.len()) {
                let side = side_of(&others, code);
                if eval(condition, &values_of(&side, pin, false))? != eval(condition, &values_of(&side, pin, true))? {
                    pins.push(pin.clone());
                    break;
                }
            }
        }
        let [pin] = pins.as_slice() else {
            return Err(format!("{}: three_state \"{}\" depends on {} inputs ({}), and char serves one enable pin",
                cell.name, condition, pins.len(), pins.join(", ")));
        };

        // Open level and driven level of every data state
        let others: Vec<&String> = inputs.iter().filter(|n| *n != pin).collect();
        let mut off = None;
        let (mut high, mut low) = (Vec::new(), Vec::new());
        for code in 0..(1u32 << others.len()) {
            let side = side_of(&others, code);
            let open = [eval(condition, &values_of(&side, pin, false))?, eval(condition, &values_of(&side, pin, true))?];
            let opening = match open {
                [false, true] => true,
                [true, false] => false,
                _ => return Err(format!("{}: {} does not open output {} under {}",
                    cell.name, pin, cell.output, side_label(&side))),
            };
            if off.is_some_and(|level| level != opening) {
                return Err(format!("{}: {} opens output {} at either level, by data state", cell.name, pin, cell.output));
            }
            off = Some(opening);
            if eval(cell.function, &values_of(&side, pin, !opening))? { high.push(side) } else { low.push(side) }
        }
        if high.is_empty() || low.is_empty() {
            return Err(format!("{}: enabled output {} never drives {}", cell.name, cell.output,
                if high.is_empty() { "high" } else { "low" }));
        }
        Ok(ThreeState { pin: pin.clone(), off: off.unwrap(), high, low })
    }

    // Liberty senses: three_state_enable is negative_unate when the pin's
    // fall drives the output, three_state_disable positive_unate when its
    // rise releases it.
    pub fn enable_sense(&self)  -> Sense { if self.off { Sense::Negative } else { Sense::Positive } }
    pub fn disable_sense(&self) -> Sense { if self.off { Sense::Positive } else { Sense::Negative } }

    // Enable pin edges that drive and that release the output
    pub fn enable_edge(&self)  -> Edge { if self.off { Edge::Fall } else { Edge::Rise } }
    pub fn disable_edge(&self) -> Edge { if self.off { Edge::Rise } else { Edge::Fall } }

    // Data side states that drive the output to a level
    pub fn sides(&self, high: bool) -> &[Side] { if high { &self.high } else { &self.low } }
}

// ---------------------------------------------------------------- Enumeration

// The side states at which a pin switches the output, each with its sense,
// counting up in binary over the other inputs in port order. The open
// states of a three-state output are left out.
pub fn switching_sides(cell: &CellSpec, inputs: &[String], pin: &str) -> Result<Vec<(Sense, Side)>, String> {
    let others: Vec<&String> = inputs.iter().filter(|n| *n != pin).collect();
    let mut out = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let side: Side = others.iter().enumerate()
            .map(|(k, n)| ((*n).clone(), (code >> (others.len() - 1 - k)) & 1 == 1))
            .collect();
        let mut values: BTreeMap<String, bool> = side.iter().cloned().collect();
        if let Some(condition) = cell.three_state {
            if eval(condition, &values)? { continue; }
        }
        values.insert(pin.to_string(), false);
        let low = eval(cell.function, &values)?;
        values.insert(pin.to_string(), true);
        let high = eval(cell.function, &values)?;
        match (low, high) {
            (false, true) => out.push((Sense::Positive, side)),
            (true, false) => out.push((Sense::Negative, side)),
            _ => {}
        }
    }
    Ok(out)
}

// Every arc of a cell, in the order of its inputs. A non-unate pin gives
// one arc per side state, in side-state order. A three-state output's data
// arcs take only the side states that drive it, and its enable pin gives an
// enable and a disable arc.
pub fn arcs(cell: &CellSpec, inputs: &[String]) -> Result<Vec<Arc>, String> {
    let three_state = match cell.three_state {
        Some(_) => Some(ThreeState::of(cell, inputs)?),
        None => None,
    };
    let mut out = Vec::new();
    for pin in inputs {
        if three_state.as_ref().is_some_and(|t| &t.pin == pin) { continue; }
        let switching = switching_sides(cell, inputs, pin)?;
        let of = |sense: Sense| -> Vec<Side> { switching.iter().filter(|(s, _)| *s == sense).map(|(_, side)| side.clone()).collect() };
        let (positive, negative) = (of(Sense::Positive), of(Sense::Negative));
        match (positive.is_empty(), negative.is_empty()) {
            (true, true) => return Err(format!("{}: input {} never switches output {}", cell.name, pin, cell.output)),
            (false, true) => out.push(Arc { pin: pin.clone(), sense: Sense::Positive, when: None, sides: positive, role: Role::Logic }),
            (true, false) => out.push(Arc { pin: pin.clone(), sense: Sense::Negative, when: None, sides: negative, role: Role::Logic }),
            (false, false) => {
                for (sense, side) in switching {
                    out.push(Arc { pin: pin.clone(), sense, when: Some(when_of(&side)), sides: vec![side], role: Role::Logic });
                }
            }
        }
    }
    if let Some(t) = &three_state {
        let sides = [t.low.clone(), t.high.clone()].concat();
        out.push(Arc { pin: t.pin.clone(), sense: t.enable_sense(), when: None, sides: sides.clone(), role: Role::Enable });
        out.push(Arc { pin: t.pin.clone(), sense: t.disable_sense(), when: None, sides, role: Role::Disable });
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
    fn unate_arcs_have_no_when() {
        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        let a = arcs(&nand3, &names("A B C")).unwrap();
        assert!(a.iter().all(|x| x.when.is_none() && x.sdf_cond().is_none()));
        assert_eq!(a[1].tag(), "B");
        let mux = CellSpec::by_name("sg13g2_mux2_1").unwrap();
        let a = arcs(&mux, &names("A0 A1 S")).unwrap();
        let a0 = a.iter().find(|x| x.pin == "A0").unwrap();
        assert_eq!((a0.sense, a0.when.clone(), a0.sides.len()), (Sense::Positive, None, 2));
    }

    // One arc per side state, each with its own sense and when.
    #[test]
    fn non_unate_arcs_split_by_when() {
        let xnor = CellSpec::by_name("sg13g2_xnor2_1").unwrap();
        let a = arcs(&xnor, &names("A B")).unwrap();
        let got: Vec<(&str, Sense, &str)> = a.iter().map(|x| (x.pin.as_str(), x.sense, x.when_label())).collect();
        assert_eq!(got, vec![
            ("A", Sense::Negative, "!B"), ("A", Sense::Positive, "B"),
            ("B", Sense::Negative, "!A"), ("B", Sense::Positive, "A"),
        ]);
        assert!(a.iter().all(|x| x.sides.len() == 1));
        assert_eq!(a[0].sdf_cond().unwrap(), "B == 1'b0");
        assert_eq!(a[0].tag(), "A-B_0");

        let mux = CellSpec::by_name("sg13g2_mux2_1").unwrap();
        let a = arcs(&mux, &names("A0 A1 S")).unwrap();
        let s: Vec<&Arc> = a.iter().filter(|x| x.pin == "S").collect();
        assert_eq!(s.len(), 2);
        assert_eq!((s[0].sense, s[0].when_label()), (Sense::Positive, "!A0&A1"));
        assert_eq!((s[1].sense, s[1].when_label()), (Sense::Negative, "A0&!A1"));
        assert_eq!(side_label(&s[1].sides[0]), "A0=1 A1=0");
        assert_eq!(s[1].sdf_cond().unwrap(), "A0 == 1'b1 && A1 == 1'b0");
        assert_eq!(s[1].tag(), "S-A0_1-A1_0");
        assert_eq!(one_per_pin(&a).iter().map(|x| x.pin.as_str()).collect::<Vec<_>>(), vec!["A0", "A1", "S"]);
    }

    #[test]
    fn three_state_data_enable_and_disable() {
        let ebufn = CellSpec::by_name("sg13g2_ebufn_2").unwrap();
        let a = arcs(&ebufn, &names("A TE_B")).unwrap();
        let got: Vec<(&str, Sense, Role, usize)> = a.iter().map(|x| (x.pin.as_str(), x.sense, x.role, x.sides.len())).collect();
        assert_eq!(got, vec![
            ("A", Sense::Positive, Role::Logic, 1),
            ("TE_B", Sense::Negative, Role::Enable, 2),
            ("TE_B", Sense::Positive, Role::Disable, 2),
        ]);
        assert_eq!(side_label(&a[0].sides[0]), "TE_B=0");
        assert_eq!((a[1].when_label(), a[2].tag()), ("enable", "TE_B-disable".to_string()));
    }

    #[test]
    fn edges_follow_sense() {
        assert_eq!(Edge::Rise.input_edge(Sense::Negative), Edge::Fall);
        assert_eq!(Edge::Fall.input_edge(Sense::Negative), Edge::Rise);
        assert_eq!(Edge::Fall.input_edge(Sense::Positive), Edge::Fall);
    }
}
