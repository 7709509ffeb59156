// ----------------------------------------------------------------------------
// network.rs    Coupled linear network of a victim net
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, HashMap, VecDeque};

use crate::factor::Symmetric;
use crate::spef::{Conn, ConnKind, Direction, Net, Spef};

// ---------------------------------------------------------------- Elements

// Node voltages are offsets from the victim's held rail. The ramp source
// is the one aggressor waveform that every aggressor follows.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Terminal { Ground, Source, Node(usize) }

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind { Resistor, Capacitor }

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Wire,
    Ground,
    Coupling,
    Receiver,
    Holding,
    DriverOutput,
    AggressorDriver,
}

// Values in kΩ and fF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Element {
    pub kind:  Kind,
    pub role:  Role,
    pub a:     Terminal,
    pub b:     Terminal,
    pub value: f64,
}

// A driving cell reduced to its holding resistance and output capacitance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drive {
    pub r_kohm:  f64,
    pub cout_ff: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum AggressorDrive {
    Driven(Drive),
    Ideal,
    // A net that never switches, such as a tie cell's: its couplings to the
    // victim are ground capacitance of the victim.
    Quiet,
}

// How one aggressor was driven, for the report.
#[derive(Debug, Clone, PartialEq)]
pub struct Aggressor {
    pub net:    String,
    pub driver: String,
    pub drive:  Option<AggressorDrive>,
}

#[derive(Debug, Clone)]
pub struct Network {
    pub names:      Vec<String>,
    pub net_of:     Vec<usize>,
    pub nets:       Vec<String>,
    pub driver:     usize,
    pub elements:   Vec<Element>,
    pub aggressors: Vec<Aggressor>,
}

// ---------------------------------------------------------------- Matrices

impl Network {
    pub fn len(&self) -> usize { self.names.len() }

    pub fn is_victim(&self, node: usize) -> bool { self.net_of[node] == 0 }

    pub fn victim_nodes(&self) -> Vec<usize> { (0..self.len()).filter(|&k| self.is_victim(k)).collect() }

    // Another holding resistance for the victim driver.
    pub fn set_holding(&mut self, r_kohm: f64) {
        for e in self.elements.iter_mut().filter(|e| e.role == Role::Holding) { e.value = r_kohm; }
    }

    // G and g of (G + sC) x = (g + sc) u.
    pub fn conductance(&self) -> (Symmetric, Vec<f64>) {
        let mut g = Symmetric::new(self.len());
        let mut source = vec![0.0; self.len()];
        for e in self.elements.iter().filter(|e| e.kind == Kind::Resistor) {
            stamp(&mut g, &mut source, e.a, e.b, 1.0 / e.value);
        }
        (g, source)
    }

    // C and c of (G + sC) x = (g + sc) u.
    pub fn capacitance(&self) -> (Symmetric, Vec<f64>) {
        let mut c = Symmetric::new(self.len());
        let mut source = vec![0.0; self.len()];
        for e in self.elements.iter().filter(|e| e.kind == Kind::Capacitor) {
            stamp(&mut c, &mut source, e.a, e.b, e.value);
        }
        (c, source)
    }

    // Leaves before parents, net by net, from each net's driving end.
    pub fn order(&self) -> Result<Vec<usize>, String> {
        let adjacent = self.resistor_graph();
        let mut seen = vec![false; self.len()];
        let mut order = Vec::with_capacity(self.len());
        let roots: Vec<usize> = self.elements.iter()
            .filter(|e| e.kind == Kind::Resistor)
            .filter_map(|e| match (e.a, e.b) {
                (Terminal::Node(a), Terminal::Ground | Terminal::Source) => Some(a),
                (Terminal::Ground | Terminal::Source, Terminal::Node(b)) => Some(b),
                _ => None,
            }).collect();
        for root in roots {
            if seen[root] { continue; }
            let tree = breadth_first(&adjacent, root, &mut seen);
            order.extend(tree.iter().rev().map(|(node, _)| *node));
        }
        if let Some(k) = (0..self.len()).find(|&k| !seen[k]) {
            return Err(format!("node {} of net {} has no resistive path to its driver", self.names[k], self.nets[self.net_of[k]]));
        }
        Ok(order)
    }

    // The victim's nodes from its driver, each with its parent and the
    // resistance to it, or None where the victim's wires hold a loop.
    pub fn victim_tree(&self) -> Option<Vec<(usize, Option<(usize, f64)>)>> {
        let wires: Vec<&Element> = self.elements.iter()
            .filter(|e| e.kind == Kind::Resistor && e.role == Role::Wire)
            .filter(|e| matches!((e.a, e.b), (Terminal::Node(a), Terminal::Node(b)) if self.is_victim(a) && self.is_victim(b)))
            .collect();
        let count = self.victim_nodes().len();
        if wires.len() + 1 != count { return None; }
        let mut seen = vec![false; self.len()];
        let tree = breadth_first(&self.resistor_graph(), self.driver, &mut seen);
        if tree.len() != count { return None; }
        Some(tree)
    }

    fn resistor_graph(&self) -> Vec<Vec<(usize, f64)>> {
        let mut adjacent = vec![Vec::new(); self.len()];
        for e in self.elements.iter().filter(|e| e.kind == Kind::Resistor) {
            if let (Terminal::Node(a), Terminal::Node(b)) = (e.a, e.b) {
                adjacent[a].push((b, e.value));
                adjacent[b].push((a, e.value));
            }
        }
        adjacent
    }
}

fn stamp(m: &mut Symmetric, source: &mut [f64], a: Terminal, b: Terminal, y: f64) {
    match (a, b) {
        (Terminal::Node(a), Terminal::Node(b)) => m.stamp(a, Some(b), y),
        (Terminal::Node(a), Terminal::Ground) | (Terminal::Ground, Terminal::Node(a)) => m.stamp(a, None, y),
        (Terminal::Node(a), Terminal::Source) | (Terminal::Source, Terminal::Node(a)) => {
            m.stamp(a, None, y);
            source[a] += y;
        }
        _ => {}
    }
}

// Nodes in breadth-first order from a root, each with its parent and the
// resistance to it. A parent always comes before its children.
fn breadth_first(adjacent: &[Vec<(usize, f64)>], root: usize, seen: &mut [bool]) -> Vec<(usize, Option<(usize, f64)>)> {
    let mut out = Vec::new();
    let mut queue = VecDeque::from([(root, None)]);
    seen[root] = true;
    while let Some((node, parent)) = queue.pop_front() {
        out.push((node, parent));
        for &(next, r) in &adjacent[node] {
            if !seen[next] {
                seen[next] = true;
                queue.push_back((next, Some((node, r))));
            }
        }
    }
    out
}

// ---------------------------------------------------------------- One node

impl Network {
    // The canonical glitch case of architecture 9.1 as a network: the
    // driver's output held through its resistance, loaded by Cg and its
    // output capacitance, and coupled by Cc to the ideal ramp.
    pub fn one_node(drive: Drive, cg_ff: f64, cc_ff: f64) -> Network {
        let out = Terminal::Node(0);
        let element = |kind, role, b, value| Element { kind, role, a: out, b, value };
        Network {
            names:    vec!["out".into()],
            net_of:   vec![0],
            nets:     vec!["victim".into()],
            driver:   0,
            elements: vec![
                element(Kind::Resistor,  Role::Holding,      Terminal::Ground, drive.r_kohm),
                element(Kind::Capacitor, Role::DriverOutput, Terminal::Ground, drive.cout_ff),
                element(Kind::Capacitor, Role::Ground,       Terminal::Ground, cg_ff),
                element(Kind::Capacitor, Role::Coupling,     Terminal::Source, cc_ff),
            ],
            aggressors: vec![Aggressor { net: String::new(), driver: "ramp".into(), drive: Some(AggressorDrive::Ideal) }],
        }
    }
}

// ---------------------------------------------------------------- Assembly

// What the network needs beyond the SPEF: the victim driver's model, each
// aggressor's drive given its net and driving connection, and each
// receiver's capacitance in fF.
pub struct Setup<'a> {
    pub victim:    Drive,
    pub aggressor: &'a dyn Fn(&Net, &Conn) -> Result<AggressorDrive, String>,
    pub receiver:  &'a dyn Fn(&Conn) -> Result<f64, String>,
}

// Two listings of one coupling agree within this share.
pub const LISTING_AGREEMENT: f64 = 1e-6;

// The connection that drives a net: an output pin or an input port.
pub fn driving(net: &Net) -> Result<&Conn, String> {
    if let Some(c) = net.conns.iter().find(|c| c.direction == Direction::Bidirectional) {
        return Err(format!("net {}: bidirectional connection {} (line {}) is not modelled", net.name, c.node, c.line));
    }
    let drivers: Vec<&Conn> = net.conns.iter().filter(|c| is_driver(c)).collect();
    match drivers.as_slice() {
        [one] => Ok(one),
        [] => Err(format!("net {} has no driving connection in its *CONN section (line {})", net.name, net.line)),
        _ => Err(format!("net {} has {} driving connections: {}", net.name, drivers.len(),
                         drivers.iter().map(|c| c.node.as_str()).collect::<Vec<_>>().join(", "))),
    }
}

pub fn is_driver(c: &Conn) -> bool {
    matches!((c.kind, c.direction), (ConnKind::Pin, Direction::Output) | (ConnKind::Port, Direction::Input))
}

// ---------------------------------------------------------------- Couplings

// One coupling of the SPEF: an unordered node pair, the parallel
// capacitors of one net summed, with the net of each node where known.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub a:       String,
    pub b:       String,
    pub ff:      f64,
    pub owner_a: Option<String>,
    pub owner_b: Option<String>,
}

// Every coupling of a SPEF and the net of every node, built once for all
// victims of a run. Each net that lists a pair must give the same sum.
#[derive(Debug, Clone)]
pub struct Couplings {
    pub owners: HashMap<String, String>,
    pub pairs:  Vec<Pair>,
    by_net:     BTreeMap<String, Vec<usize>>,
}

impl Couplings {
    pub fn of(spef: &Spef) -> Result<Couplings, String> {
        let owners = spef.owners();

        // Listings of each pair, summed within a net
        let mut listings: BTreeMap<(String, String), Vec<(String, f64, usize)>> = BTreeMap::new();
        for net in &spef.nets {
            for cap in &net.caps {
                let Some(other) = &cap.other else { continue };
                let key = if cap.node < *other { (cap.node.clone(), other.clone()) } else { (other.clone(), cap.node.clone()) };
                let list = listings.entry(key).or_default();
                match list.iter_mut().find(|(n, _, _)| *n == net.name) {
                    Some(entry) => entry.1 += cap.ff,
                    None => list.push((net.name.clone(), cap.ff, cap.line)),
                }
            }
        }

        // Agreement of the listings
        let mut pairs = Vec::new();
        let mut by_net: BTreeMap<String, Vec<usize>> = BTreeMap::new();
        for ((a, b), list) in listings {
            let (first, ff, line) = &list[0];
            for (net, other, other_line) in &list[1..] {
                if (ff - other).abs() > LISTING_AGREEMENT * ff.abs().max(other.abs()) {
                    return Err(format!("{}: coupling {} to {} is {} fF under net {} (line {}) and {} fF under net {} (line {})",
                        spef.source, a, b, ff, first, line, other, net, other_line));
                }
            }
            let (owner_a, owner_b) = (spef.owner(&owners, &a), spef.owner(&owners, &b));
            for owner in [&owner_a, &owner_b].into_iter().flatten() {
                let list = by_net.entry(owner.clone()).or_default();
                if list.last() != Some(&pairs.len()) { list.push(pairs.len()); }
            }
            pairs.push(Pair { a, b, ff: *ff, owner_a, owner_b });
        }
        Ok(Couplings { owners, pairs, by_net })
    }

    // Pairs with a node of the net, in pair order.
    pub fn of_net(&self, net: &str) -> &[usize] {
        self.by_net.get(net).map(|v| v.as_slice()).unwrap_or(&[])
    }

    // Some capacitance joins the net to another net or to a node of no net.
    pub fn coupled(&self, net: &str) -> bool {
        self.of_net(net).iter().map(|&k| &self.pairs[k])
            .any(|p| p.ff > 0.0 && p.owner_a != p.owner_b)
    }
}

// ---------------------------------------------------------------- Assembly

struct Builder<'s> {
    spef:     &'s Spef,
    owners:   &'s HashMap<String, String>,
    nets:     Vec<String>,
    index:    HashMap<String, usize>,
    alias:    HashMap<String, Terminal>,
    names:    Vec<String>,
    net_of:   Vec<usize>,
    elements: Vec<Element>,
}

impl Builder<'_> {
    fn owner(&self, node: &str) -> Option<String> { self.spef.owner(self.owners, node) }

    // The terminal of a node of a network net, created on first use.
    fn node(&mut self, net: usize, name: &str) -> Terminal {
        if let Some(t) = self.alias.get(name) { return *t; }
        if let Some(k) = self.index.get(name) { return Terminal::Node(*k); }
        let k = self.names.len();
        self.names.push(name.to_string());
        self.net_of.push(net);
        self.index.insert(name.to_string(), k);
        Terminal::Node(k)
    }

    // Capacitors of no value and elements that join no unknown node are
    // left out.
    fn add(&mut self, kind: Kind, role: Role, a: Terminal, b: Terminal, value: f64) {
        if a == b || !matches!(a, Terminal::Node(_)) && !matches!(b, Terminal::Node(_)) || kind == Kind::Capacitor && value == 0.0 {
            return;
        }
        self.elements.push(Element { kind, role, a, b, value });
    }
}

// The network of one victim. Its cost is that of the victim and its
// aggressors, whatever the size of the SPEF.
pub fn assemble(spef: &Spef, couplings: &Couplings, victim: &str, setup: &Setup) -> Result<Network, String> {
    let victim_net = spef.find_net(victim)
        .ok_or_else(|| format!("{}: net {} has no *D_NET", spef.source, victim))?;
    let victim = victim_net.name.as_str();
    let mut b = Builder {
        spef, owners: &couplings.owners, nets: vec![victim.to_string()], index: HashMap::new(), alias: HashMap::new(),
        names: Vec::new(), net_of: Vec::new(), elements: Vec::new(),
    };

    // Aggressor nets, coupled by more than nothing
    let mut aggressor_nets = BTreeSet::new();
    for &k in couplings.of_net(victim) {
        let p = &couplings.pairs[k];
        if p.ff <= 0.0 { continue; }
        for (mine, theirs) in [(&p.owner_a, &p.owner_b), (&p.owner_b, &p.owner_a)] {
            if mine.as_deref() == Some(victim) {
                if let Some(t) = theirs.as_deref().filter(|t| *t != victim) { aggressor_nets.insert(t.to_string()); }
            }
        }
    }
    // Each aggressor's drive, and quiet neighbours out of the network
    let mut drives = BTreeMap::new();
    for name in &aggressor_nets {
        let net = spef.net(name).unwrap();
        drives.insert(name.clone(), (setup.aggressor)(net, driving(net)?)?);
    }
    let quiet: BTreeSet<String> = drives.iter().filter(|(_, d)| **d == AggressorDrive::Quiet).map(|(n, _)| n.clone()).collect();
    b.nets.extend(aggressor_nets.iter().filter(|n| !quiet.contains(*n)).cloned());

    // Drivers, held rail for the victim and a drive for each aggressor.
    // A net without resistors is one node, named after its driver.
    let mut aggressors = Vec::new();
    let victim_driver = driving(victim_net)?.node.clone();
    for (k, name) in b.nets.clone().iter().enumerate() {
        let net = spef.net(name).unwrap();
        let conn = driving(net)?;
        let drive = if k == 0 { None } else { Some(drives[name]) };
        let t = match drive {
            Some(AggressorDrive::Ideal) => Terminal::Source,
            _ => b.node(k, &conn.node),
        };
        b.alias.insert(conn.node.clone(), t);
        if net.res.is_empty() {
            let own: Vec<String> = net_nodes(net).into_iter().filter(|n| b.owner(n).as_deref() == Some(name.as_str())).collect();
            for n in own { b.alias.insert(n, t); }
        }
        match drive {
            None => {
                b.add(Kind::Resistor, Role::Holding, t, Terminal::Ground, setup.victim.r_kohm);
                b.add(Kind::Capacitor, Role::DriverOutput, t, Terminal::Ground, setup.victim.cout_ff);
            }
            Some(AggressorDrive::Driven(d)) => {
                b.add(Kind::Resistor, Role::AggressorDriver, t, Terminal::Source, d.r_kohm);
                b.add(Kind::Capacitor, Role::DriverOutput, t, Terminal::Ground, d.cout_ff);
            }
            Some(AggressorDrive::Ideal) | Some(AggressorDrive::Quiet) => {}
        }
        if let Some(drive) = drive {
            aggressors.push(Aggressor { net: name.clone(), driver: conn.node.clone(), drive: Some(drive) });
        }
    }
    let driver = match b.node(0, &victim_driver) {
        Terminal::Node(k) => k,
        _ => return Err(format!("victim driver {} is not a node", victim_driver)),
    };

    // Wires, ground capacitors and receivers
    for (k, name) in b.nets.clone().iter().enumerate() {
        let net = spef.net(name).unwrap();
        for r in &net.res {
            let (ta, tb) = (b.node(k, &r.a), b.node(k, &r.b));
            b.add(Kind::Resistor, Role::Wire, ta, tb, r.kohm);
        }
        for c in net.caps.iter().filter(|c| c.other.is_none()) {
            let t = b.node(k, &c.node);
            b.add(Kind::Capacitor, Role::Ground, t, Terminal::Ground, c.ff);
        }
        for c in net.conns.iter().filter(|c| !is_driver(c)) {
            let ff = (setup.receiver)(c).map_err(|e| format!("net {}: receiver {} (line {}): {}", name, c.node, c.line, e))?;
            let t = b.node(k, &c.node);
            b.add(Kind::Capacitor, Role::Receiver, t, Terminal::Ground, ff);
        }
    }

    // Coupling capacitors of the network's nets, each pair once
    let mut touched: Vec<usize> = b.nets.iter().flat_map(|n| couplings.of_net(n).iter().copied()).collect();
    touched.sort_unstable();
    touched.dedup();
    let mut undescribed = BTreeSet::new();
    for k in touched {
        let p = &couplings.pairs[k];
        if p.ff == 0.0 { continue; }
        let position = |owner: &Option<String>| owner.as_ref().and_then(|o| b.nets.iter().position(|x| x == o));
        let terminals = [(position(&p.owner_a), p.owner_a.is_some()), (position(&p.owner_b), p.owner_b.is_some())];
        let (ta, tb) = match terminals {
            [(None, _), (None, _)] => continue,
            [(Some(i), _), (Some(j), _)] => (b.node(i, &p.a), b.node(j, &p.b)),
            [(Some(i), _), (None, described)] | [(None, described), (Some(i), _)] => {
                let (mine, theirs) = if terminals[0].0.is_some() { (&p.a, &p.b) } else { (&p.b, &p.a) };
                let t = b.node(i, mine);
                let owner = if terminals[0].0.is_some() { &p.owner_b } else { &p.owner_a };
                if i == 0 && !described {
                    undescribed.insert(theirs.clone());
                    (t, Terminal::Source)
                } else if i == 0 && owner.as_ref().is_some_and(|o| quiet.contains(o)) {
                    b.add(Kind::Capacitor, Role::Ground, t, Terminal::Ground, p.ff);
                    continue;
                } else {
                    (t, Terminal::Ground)
                }
            }
        };
        b.add(Kind::Capacitor, Role::Coupling, ta, tb, p.ff);
    }
    for node in undescribed {
        aggressors.push(Aggressor { net: String::new(), driver: node, drive: None });
    }
    for name in quiet {
        let conn = driving(spef.net(&name).unwrap())?;
        aggressors.push(Aggressor { net: name, driver: conn.node.clone(), drive: Some(AggressorDrive::Quiet) });
    }

    let network = Network { names: b.names, net_of: b.net_of, nets: b.nets, driver, elements: b.elements, aggressors };
    network.order()?;
    Ok(network)
}

// Every node that a net's own entries name.
fn net_nodes(net: &Net) -> Vec<String> {
    let mut out: Vec<String> = net.conns.iter().map(|c| c.node.clone()).collect();
    for c in &net.caps { out.push(c.node.clone()); out.extend(c.other.clone()); }
    for r in &net.res { out.push(r.a.clone()); out.push(r.b.clone()); }
    out.sort();
    out.dedup();
    out
}
