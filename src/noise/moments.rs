// ----------------------------------------------------------------------------
// noise/moments.rs    Moments of the coupled network
// ----------------------------------------------------------------------------

use crate::factor::Ldl;
use crate::network::Network;

// x0 = G⁻¹ g, x1 = G⁻¹ (c − C x0), xk = G⁻¹ (−C x(k−1)), every solve on
// one factorisation of G.
#[derive(Debug, Clone)]
pub struct Moments {
    pub x: Vec<Vec<f64>>,
}

impl Moments {
    pub fn of(network: &Network, count: usize) -> Result<Moments, String> {
        let (g, g_source) = network.conductance();
        let (c, c_source) = network.capacitance();
        let order = network.order()?;
        let factor = Ldl::factor(&g, &order, &|k| network.names[k].clone())?;

        let mut x = vec![factor.solve(&g_source)];
        for k in 1..count {
            let cx = c.times(&x[k - 1]);
            let rhs: Vec<f64> = (0..network.len())
                .map(|i| if k == 1 { c_source[i] - cx[i] } else { -cx[i] })
                .collect();
            x.push(factor.solve(&rhs));
        }
        Ok(Moments { x })
    }

    // m0, m1, ... at one node.
    pub fn at(&self, node: usize) -> Vec<f64> { self.x.iter().map(|x| x[node]).collect() }
}
