// ----------------------------------------------------------------------------
// noise/mod.rs    Noise estimates at every victim node
// ----------------------------------------------------------------------------

pub mod design;
pub mod devgan;
pub mod glitch;
pub mod moments;
pub mod pade;
pub mod sheehan;

use crate::network::Network;

// Moments x0 .. x6, for z1 .. z6 and a Padé model of order 3.
pub const MOMENTS: usize = 7;

// Samples of each waveform.
pub const WAVE_SAMPLES: usize = 101;

// Every estimate at one victim node. Peaks in V, signed as the swing.
#[derive(Debug, Clone)]
pub struct NodeNoise {
    pub node:      usize,
    pub devgan:    f64,
    pub z:         Vec<f64>,
    pub estimates: sheehan::Estimates,
    pub wave:      pade::Waveform,
    pub notes:     Vec<String>,
}

// What an analysis computes: every estimate and the waveform, or the
// estimates alone, which the design-wide mode needs.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Detail { Waveforms, Peaks }

// The aggressors follow one saturated ramp of this swing and full time Δ.
pub fn analyse(network: &Network, swing_v: f64, delta_ps: f64) -> Result<Vec<NodeNoise>, String> {
    analyse_with(network, swing_v, delta_ps, Detail::Waveforms)
}

// With Detail::Peaks no Padé model is fitted, and each node's waveform is
// empty, of order 0, with its peak and time not a number.
pub fn analyse_with(network: &Network, swing_v: f64, delta_ps: f64, detail: Detail) -> Result<Vec<NodeNoise>, String> {
    let sign = swing_v.signum();
    let bound = devgan::bound(network, swing_v, delta_ps)?;
    let moments = moments::Moments::of(network, MOMENTS)?;
    let mut fits = Vec::new();
    for node in network.victim_nodes() {
        let name = &network.names[node];
        let z = moments.at(node)[1..].to_vec();
        let estimates = sheehan::estimates(&z, swing_v, delta_ps).map_err(|e| format!("node {}: {}", name, e))?;
        fits.push((node, z, estimates));
    }
    if detail == Detail::Peaks {
        let none = pade::Waveform { q: 0, samples: Vec::new(), peak: f64::NAN, t_peak: f64::NAN };
        return Ok(fits.into_iter().zip(bound).map(|((node, z, estimates), devgan)| {
            NodeNoise { node, devgan: sign * devgan, z, estimates, wave: none.clone(), notes: Vec::new() }
        }).collect());
    }
    let mut models = Vec::new();
    for (node, z, _) in &fits {
        models.push(pade::model(z, pade::MAX_ORDER).map_err(|e| format!("node {}: {}", network.names[*node], e))?);
    }
    let fits: Vec<_> = fits.into_iter().zip(models).map(|((node, z, estimates), model)| (node, z, estimates, model)).collect();

    // One time axis for every node, long enough for the largest coupling
    // time constant t12. A slow pole of small residue would stretch an axis
    // set by the slowest pole far past the peak.
    let end = delta_ps + pade::TAIL * fits.iter().map(|f| f.2.t12).fold(0.0, f64::max);
    Ok(fits.into_iter().zip(bound).map(|((node, z, estimates, model), devgan)| {
        let wave = pade::ramp_waveform(&model, swing_v, delta_ps, end, WAVE_SAMPLES);
        NodeNoise { node, devgan: sign * devgan, z, estimates, wave, notes: model.notes }
    }).collect())
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::network::{Element, Kind, Role, Terminal};
    use nalgebra::{DMatrix, DVector};

    fn close(a: f64, b: f64, tol: f64) -> bool { (a - b).abs() <= tol * b.abs().max(1e-30) }

    pub fn r(role: Role, a: Terminal, b: Terminal, kohm: f64) -> Element { Element { kind: Kind::Resistor, role, a, b, value: kohm } }
    pub fn c(role: Role, a: Terminal, b: Terminal, ff: f64) -> Element { Element { kind: Kind::Capacitor, role, a, b, value: ff } }
    pub fn n(k: usize) -> Terminal { Terminal::Node(k) }

    // Nodes 0 .. victims − 1 form the victim, the rest one aggressor net.
    pub fn network(count: usize, victims: usize, elements: Vec<Element>) -> Network {
        Network {
            names: (0..count).map(|k| format!("x{}", k)).collect(),
            net_of: (0..count).map(|k| if k < victims { 0 } else { 1 }).collect(),
            nets: vec!["victim".into(), "aggressor".into()],
            driver: 0,
            elements,
            aggressors: Vec::new(),
        }
    }

    // Devgan noise metric, Example: driver r0 = 1 kΩ, c0 = 5 fF; node 1
    // under it by 0.5 kΩ with 10 fF; nodes 2 and 3 under node 1 by 0.5 and
    // 1 kΩ with 10 and 15 fF; 10 fF to the aggressor at nodes 1 and 2. The
    // aggressor is the ideal ramp, or one node behind a driver resistance.
    pub fn worked_tree(aggressor_kohm: Option<f64>) -> Network {
        let mut e = vec![
            r(Role::Holding, n(0), Terminal::Ground, 1.0),
            r(Role::Wire, n(0), n(1), 0.5),
            r(Role::Wire, n(1), n(2), 0.5),
            r(Role::Wire, n(1), n(3), 1.0),
            c(Role::Ground, n(0), Terminal::Ground, 5.0),
            c(Role::Ground, n(1), Terminal::Ground, 10.0),
            c(Role::Ground, n(2), Terminal::Ground, 10.0),
            c(Role::Ground, n(3), Terminal::Ground, 15.0),
        ];
        let aggressor = match aggressor_kohm {
            None => Terminal::Source,
            Some(kohm) => {
                e.push(r(Role::AggressorDriver, n(4), Terminal::Source, kohm));
                n(4)
            }
        };
        e.push(c(Role::Coupling, n(1), aggressor, 10.0));
        e.push(c(Role::Coupling, n(2), aggressor, 10.0));
        network(if aggressor_kohm.is_some() { 5 } else { 4 }, 4, e)
    }

    // Uniform draws in [0, 1) from a fixed seed.
    fn draws(seed: u64) -> impl FnMut() -> f64 {
        let mut state = seed;
        move || { state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407); (state >> 11) as f64 / (1u64 << 53) as f64 }
    }

    // A victim tree of this many nodes, each under one of the twenty before it.
    fn random_victim(victims: usize, next: &mut dyn FnMut() -> f64) -> Vec<Element> {
        let mut e = vec![r(Role::Holding, n(0), Terminal::Ground, 4.586), c(Role::DriverOutput, n(0), Terminal::Ground, 4.6)];
        for k in 1..victims {
            let parent = k - 1 - ((next() * 20.0) as usize).min(k - 1);
            e.push(r(Role::Wire, n(parent), n(k), 0.001 + 0.004 * next()));
            e.push(c(Role::Ground, n(k), Terminal::Ground, 0.05 + 0.15 * next()));
        }
        e
    }

    // The victim tree with aggressor chains coupled to random victim nodes.
    pub fn random_net(victims: usize, chains: usize, length: usize, seed: u64) -> Network {
        let mut next = draws(seed);
        let mut e = random_victim(victims, &mut next);
        let mut count = victims;
        for _ in 0..chains {
            e.push(r(Role::AggressorDriver, n(count), Terminal::Source, 0.849));
            for k in 0..length {
                let node = count + k;
                if k > 0 { e.push(r(Role::Wire, n(node - 1), n(node), 0.001 + 0.004 * next())); }
                e.push(c(Role::Ground, n(node), Terminal::Ground, 0.05 + 0.15 * next()));
                e.push(c(Role::Coupling, n(node), n(((next() * victims as f64) as usize).min(victims - 1)), 0.02 + 0.08 * next()));
            }
            count += length;
        }
        let mut net = network(count, victims, e);
        net.net_of = (0..count).map(|k| if k < victims { 0 } else { 1 + (k - victims) / length }).collect();
        net.nets = (0..=chains).map(|k| format!("net{}", k)).collect();
        net
    }

    // The victim tree with couplings to the ideal ramp and no aggressor wires.
    pub fn random_bare_net(victims: usize, couplings: usize, seed: u64) -> Network {
        let mut next = draws(seed);
        let mut e = random_victim(victims, &mut next);
        for _ in 0..couplings {
            e.push(c(Role::Coupling, n(((next() * victims as f64) as usize).min(victims - 1)), Terminal::Source, 0.02 + 0.08 * next()));
        }
        network(victims, victims, e)
    }

    // ------------------------------------------------------------ Exact response

    // Exact ramp response of C x' + G x = g u + c u' by its modes, with
    // L⁻¹ G L⁻ᵀ = Q Λ Qᵀ for C = L Lᵀ. Every node needs a capacitance. The
    // peak is the best of a dense sampling, refined by golden section.
    pub fn exact_peaks(network: &Network, swing: f64, delta: f64) -> Vec<f64> {
        let dense = |m: &crate::factor::Symmetric| DMatrix::from_fn(m.len(), m.len(), |i, j| m.rows[i].get(&j).copied().unwrap_or(0.0));
        let (g, gs) = network.conductance();
        let (cm, cs) = network.capacitance();
        let (g, cm) = (dense(&g), dense(&cm));
        let l = cm.clone().cholesky().expect("every node has a capacitance").l();
        let li = l.clone().try_inverse().unwrap();
        let s = &li * &g * li.transpose();
        let eig = s.symmetric_eigen();
        let (q, lambda) = (eig.eigenvectors, eig.eigenvalues);
        let back = li.transpose() * &q;
        let slope = swing / delta;
        let alpha = q.transpose() * &li * DVector::from_vec(gs.clone()) * slope;
        let beta = q.transpose() * &li * DVector::from_vec(cs.clone()) * slope;
        let gamma = q.transpose() * &li * DVector::from_vec(gs) * swing;
        let modes = |t: f64| -> DVector<f64> {
            DVector::from_fn(lambda.len(), |i, _| {
                let (lam, a, b) = (lambda[i], alpha[i], beta[i]);
                let ramp = |t: f64| a * t / lam + (b - a / lam) / lam * (1.0 - (-lam * t).exp());
                if t <= delta { ramp(t.max(0.0)) } else {
                    let w = ramp(delta);
                    gamma[i] / lam + (w - gamma[i] / lam) * (-lam * (t - delta)).exp()
                }
            })
        };
        let voltage = |t: f64, node: usize| back.row(node).dot(&modes(t).transpose());
        let end = delta + 12.0 / lambda.min();
        let victims = network.victim_nodes();
        let count = 20_000;
        let h = end / count as f64;
        let mut best = vec![(0.0f64, 0.0f64); network.len()];
        for j in 0..=count {
            let v = &back * modes(j as f64 * h);
            for &node in &victims {
                if v[node].abs() > best[node].1.abs() { best[node] = (j as f64 * h, v[node]); }
            }
        }
        victims.into_iter().map(|node| {
            let (t, v) = best[node];
            let (mut lo, mut hi) = ((t - h).max(0.0), t + h);
            for _ in 0..80 {
                let (m1, m2) = (lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo));
                if voltage(m1, node).abs() < voltage(m2, node).abs() { lo = m1; } else { hi = m2; }
            }
            let refined = voltage(0.5 * (lo + hi), node);
            if refined.abs() > v.abs() { refined } else { v }
        }).collect()
    }

    // ------------------------------------------------------------ Worked results

    #[test]
    fn worked_tree_devgan() {
        let v = devgan::bound(&worked_tree(None), 1.0, 50.0).unwrap();
        for (k, want) in [0.4, 0.6, 0.7, 0.6].iter().enumerate() {
            assert!(close(v[k], *want, 1e-12), "worked tree: node {} gives {} V, expected {} V", k, v[k], want);
        }
    }

    // The exact peaks of the example's table, recomputed.
    #[test]
    fn worked_tree_exact_peaks() {
        let net = worked_tree(None);
        for (delta, want) in [(10.0, [0.223, 0.364, 0.458, 0.233]), (50.0, [0.170, 0.260, 0.318, 0.217]),
                              (200.0, [0.088, 0.133, 0.156, 0.130]), (1000.0, [0.020, 0.030, 0.035, 0.030])] {
            let p = exact_peaks(&net, 1.0, delta);
            for k in 0..4 { assert!((p[k] - want[k]).abs() < 0.0006, "tr {delta}: {p:?}"); }
        }
    }

    // Sheehan 6: VDD z1 / Δ ≥ peak ≥ VDD z1 / Δ (1 − t12 / Δ).
    #[test]
    fn one_moment_brackets_the_exact_peak() {
        for net in [worked_tree(None), worked_tree(Some(1.0))] {
            for delta in [10.0, 50.0, 200.0, 1000.0] {
                let exact = exact_peaks(&net, 1.0, delta);
                for (k, noise) in analyse(&net, 1.0, delta).unwrap().iter().enumerate() {
                    let e = &noise.estimates;
                    assert!(e.one >= exact[k] && exact[k] >= e.bracket, "tr {delta} node {k}: {} {} {}", e.one, exact[k], e.bracket);
                }
            }
        }
    }

    #[test]
    fn devgan_equals_one_moment() {
        let mut mesh = worked_tree(Some(1.0));
        mesh.elements.push(r(Role::Wire, n(2), n(3), 2.0));
        let mut wires = worked_tree(Some(1.0));
        wires.elements.push(r(Role::Wire, n(4), n(5), 0.3));
        wires.elements.push(c(Role::Ground, n(5), Terminal::Ground, 4.0));
        wires.elements.push(c(Role::Coupling, n(3), n(5), 3.0));
        wires.names.push("x5".into());
        wires.net_of.push(1);
        for (name, net) in [("ideal", worked_tree(None)), ("driven", worked_tree(Some(1.0))), ("mesh", mesh), ("wires", wires)] {
            assert!(net.victim_tree().is_some() == (name != "mesh"), "{name}");
            for swing in [1.08, -1.08] {
                for noise in analyse(&net, swing, 66.7).unwrap() {
                    assert!(close(noise.devgan, noise.estimates.one, 1e-9), "{name}: {} against {}", noise.devgan, noise.estimates.one);
                }
            }
        }
    }

    // Design review 6: ρ with ideal ramps, and two-pole rows at all four
    // nodes with a 1 kΩ aggressor driver.
    #[test]
    fn review6_rho_and_aggressor_driver() {
        let rho: Vec<f64> = analyse(&worked_tree(None), 1.0, 50.0).unwrap().iter().map(|n| n.estimates.rho).collect();
        for (k, want) in [1.010, 1.029, 1.057, 0.900].iter().enumerate() {
            assert!((rho[k] - want).abs() < 0.0005, "{rho:?}");
        }
        for noise in analyse(&worked_tree(Some(1.0)), 1.0, 50.0).unwrap() {
            assert!(matches!(noise.estimates.form, sheehan::Form::TwoPole { .. }), "{:?}", noise.estimates);
        }
    }

    // Asymptotic waveform evaluation, Example: moments of the ladder.
    #[test]
    fn ladder_moments() {
        let e = vec![
            r(Role::Wire, Terminal::Source, n(0), 1.0), r(Role::Wire, n(0), n(1), 1.0), r(Role::Wire, n(1), n(2), 1.0),
            c(Role::Ground, n(0), Terminal::Ground, 1.0), c(Role::Ground, n(1), Terminal::Ground, 2.0), c(Role::Ground, n(2), Terminal::Ground, 1.0),
        ];
        let m = moments::Moments::of(&network(3, 3, e), 6).unwrap();
        let far = [1.0, -8.0, 56.0, -386.0, 2656.0, -18272.0];
        let middle = [1.0, -7.0, 48.0, -330.0];
        for k in 0..6 { assert!(close(m.at(2)[k], far[k], 1e-12), "{:?}", m.at(2)); }
        for k in 0..4 { assert!(close(m.at(1)[k], middle[k], 1e-12), "{:?}", m.at(1)); }
    }

    // Devgan noise metric, Correctness: one node peaks at V (1 − exp(−tr / τ)).
    #[test]
    fn one_node_closed_form() {
        let (r0, cg, cc, delta) = (2.0, 3.0, 7.0, 40.0);
        let net = network(1, 1, vec![
            r(Role::Holding, n(0), Terminal::Ground, r0),
            c(Role::Ground, n(0), Terminal::Ground, cg),
            c(Role::Coupling, n(0), Terminal::Source, cc),
        ]);
        let v = r0 * cc / delta;
        let exact = v * (1.0 - (-delta / (r0 * (cg + cc))).exp());
        let noise = &analyse(&net, 1.0, delta).unwrap()[0];
        assert!(close(noise.devgan, v, 1e-12) && close(noise.estimates.one, v, 1e-12));
        assert!(close(noise.estimates.two, exact, 1e-12));
        assert!(close(noise.estimates.three.unwrap(), exact, 1e-9));
        assert!(close(noise.wave.peak, exact, 1e-6) && noise.wave.q == 1);
        assert!(close(exact_peaks(&net, 1.0, delta)[0], exact, 1e-6));
    }

    // Two nodes observed at the driver: the response has two real poles and
    // no zero, which the two-pole form matches exactly.
    #[test]
    fn three_moment_exact_on_two_poles() {
        let net = network(2, 2, vec![
            r(Role::Holding, n(0), Terminal::Ground, 4.0),
            r(Role::Wire, n(0), n(1), 1.5),
            c(Role::Ground, n(0), Terminal::Ground, 6.0),
            c(Role::Ground, n(1), Terminal::Ground, 12.0),
            c(Role::Coupling, n(1), Terminal::Source, 10.0),
        ]);
        for delta in [20.0, 66.7, 300.0] {
            let exact = exact_peaks(&net, 1.08, delta);
            let noise = analyse(&net, 1.08, delta).unwrap();
            assert!(matches!(noise[0].estimates.form, sheehan::Form::TwoPole { .. }));
            assert!(close(noise[0].estimates.three.unwrap(), exact[0], 1e-6), "{} against {}", noise[0].estimates.three.unwrap(), exact[0]);
            for k in 0..2 {
                assert_eq!(noise[k].wave.q, 2);
                assert!(close(noise[k].wave.peak, exact[k], 1e-5), "node {k}: {} against {}", noise[k].wave.peak, exact[k]);
            }
        }
    }

    // Three victim nodes and an ideal ramp: the order-3 model is exact.
    #[test]
    fn waveform_exact_at_full_order() {
        let net = network(3, 3, vec![
            r(Role::Holding, n(0), Terminal::Ground, 3.0),
            r(Role::Wire, n(0), n(1), 0.8),
            r(Role::Wire, n(1), n(2), 1.2),
            c(Role::Ground, n(0), Terminal::Ground, 4.0),
            c(Role::Ground, n(1), Terminal::Ground, 9.0),
            c(Role::Ground, n(2), Terminal::Ground, 14.0),
            c(Role::Coupling, n(1), Terminal::Source, 5.0),
            c(Role::Coupling, n(2), Terminal::Source, 8.0),
        ]);
        let exact = exact_peaks(&net, -1.2, 50.0);
        for (k, noise) in analyse(&net, -1.2, 50.0).unwrap().iter().enumerate() {
            assert_eq!(noise.wave.q, 3, "node {k}: {:?}", noise.notes);
            assert!(close(noise.wave.peak, exact[k], 1e-5), "node {k}: {} against {}", noise.wave.peak, exact[k]);
        }
    }
}

#[cfg(test)]
mod scale_tests {
    use super::tests::{exact_peaks, random_net};
    use super::*;

    // Against the exact response of a network of 250 nodes.
    #[test]
    fn random_tree_against_exact() {
        let net = random_net(200, 1, 50, 7);
        for delta in [66.7, 200.0] {
            let exact = exact_peaks(&net, 1.08, delta);
            for (k, noise) in analyse(&net, 1.08, delta).unwrap().iter().enumerate() {
                assert!(noise.devgan >= exact[k], "node {k}: bound {} below {}", noise.devgan, exact[k]);
                assert!((noise.wave.peak - exact[k]).abs() < 0.02 * exact[k], "node {k} at {delta} ps: wave {} against {}", noise.wave.peak, exact[k]);
                assert!((noise.estimates.three.unwrap() - exact[k]).abs() < 0.05 * exact[k], "node {k} at {delta} ps: three {:?} against {}", noise.estimates, exact[k]);
            }
        }
    }

    // A victim of 1,000 nodes with three aggressor chains of 200: the time
    // axis ends a few t12 after the ramp and holds every peak.
    #[test]
    fn thousand_node_victim() {
        let net = random_net(1000, 3, 200, 1000);
        let noise = analyse(&net, 1.08, 66.7).unwrap();
        assert_eq!(noise.len(), 1000);
        let t12 = noise.iter().map(|n| n.estimates.t12).fold(0.0, f64::max);
        for n in &noise {
            let end = n.wave.samples.last().unwrap().0;
            assert!((end - (66.7 + pade::TAIL * t12)).abs() < 1e-6 * end);
            assert!(n.wave.t_peak > 0.0 && n.wave.t_peak < 0.5 * end, "{} of {}", n.wave.t_peak, end);
            assert!(n.wave.peak > 0.0 && n.wave.peak <= n.devgan);
            assert!((n.wave.peak - n.estimates.three.unwrap()).abs() < 0.05 * n.wave.peak, "{} against {:?}", n.wave.peak, n.estimates);
        }
    }
}
