// ----------------------------------------------------------------------------
// noise/devgan.rs    Devgan's bound on the victim's noise
// ----------------------------------------------------------------------------

use crate::factor::{Ldl, Symmetric};
use crate::network::{Kind, Network, Role, Terminal};

// Devgan noise metric, The algorithm: the settled noise of a ramp of this
// swing and full time at every coupling capacitor. Magnitudes in V at each
// victim node, in the order of victim_nodes().
pub fn bound(network: &Network, swing_v: f64, delta_ps: f64) -> Result<Vec<f64>, String> {
    if !(delta_ps > 0.0) {
        return Err(format!("aggressor ramp time {} ps is not positive", delta_ps));
    }
    let slope = swing_v.abs() / delta_ps;

    // Coupling current at each victim node, in mA
    let mut injected = vec![0.0; network.len()];
    for e in network.elements.iter().filter(|e| e.kind == Kind::Capacitor && e.role == Role::Coupling) {
        let ends = [e.a, e.b].map(|t| match t { Terminal::Node(k) if network.is_victim(k) => Some(k), _ => None });
        match ends {
            [Some(k), None] | [None, Some(k)] => injected[k] += e.value * slope,
            _ => {}
        }
    }
    let r0 = holding_resistance(network)?;

    let victims = network.victim_nodes();
    let noise = match network.victim_tree() {
        Some(tree) => {
            let position: std::collections::BTreeMap<usize, usize> = tree.iter().enumerate().map(|(k, (n, _))| (*n, k)).collect();
            let parent: Vec<usize> = tree.iter().map(|(_, p)| p.map(|(q, _)| position[&q]).unwrap_or(0)).collect();
            let r: Vec<f64> = tree.iter().map(|(_, p)| p.map(|(_, r)| r).unwrap_or(r0)).collect();
            let current: Vec<f64> = tree.iter().map(|(n, _)| injected[*n]).collect();
            let v = tree_passes(&parent, &r, &current);
            victims.iter().map(|n| v[position[n]]).collect()
        }
        None => mesh(network, r0, &injected)?,
    };
    Ok(noise)
}

// The two passes, with p(k) < k and node 0 the driver.
pub fn tree_passes(parent: &[usize], r: &[f64], injected: &[f64]) -> Vec<f64> {
    let n = parent.len();
    let mut current = injected.to_vec();

    // Subtree currents, children before parents
    for k in (1..n).rev() {
        current[parent[k]] += current[k];
    }

    // Voltages, parents before children
    let mut v = vec![0.0; n];
    v[0] = r[0] * current[0];
    for k in 1..n {
        v[k] = v[parent[k]] + r[k] * current[k];
    }
    v
}

// A victim whose wires hold a loop: one solve of its own G.
fn mesh(network: &Network, r0: f64, injected: &[f64]) -> Result<Vec<f64>, String> {
    let victims = network.victim_nodes();
    let local: std::collections::BTreeMap<usize, usize> = victims.iter().enumerate().map(|(k, n)| (*n, k)).collect();
    let mut g = Symmetric::new(victims.len());
    g.stamp(local[&network.driver], None, 1.0 / r0);
    for e in network.elements.iter().filter(|e| e.kind == Kind::Resistor && e.role == Role::Wire) {
        if let (Terminal::Node(a), Terminal::Node(b)) = (e.a, e.b) {
            if let (Some(a), Some(b)) = (local.get(&a), local.get(&b)) { g.stamp(*a, Some(*b), 1.0 / e.value); }
        }
    }
    let order: Vec<usize> = network.order()?.into_iter().filter_map(|n| local.get(&n).copied()).collect();
    let factor = Ldl::factor(&g, &order, &|k| network.names[victims[k]].clone())?;
    let current: Vec<f64> = victims.iter().map(|n| injected[*n]).collect();
    Ok(factor.solve(&current))
}

fn holding_resistance(network: &Network) -> Result<f64, String> {
    network.elements.iter()
        .find(|e| e.role == Role::Holding && (e.a == Terminal::Node(network.driver) || e.b == Terminal::Node(network.driver)))
        .map(|e| e.value)
        .ok_or_else(|| format!("victim driver {} has no holding resistance", network.names[network.driver]))
}
