// ----------------------------------------------------------------------------
// factor.rs    Sparse LDLᵀ factorisation of a conductance matrix
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

// A symmetric matrix as its nonzero entries, row by row.
#[derive(Debug, Clone)]
pub struct Symmetric {
    pub rows: Vec<BTreeMap<usize, f64>>,
}

impl Symmetric {
    pub fn new(n: usize) -> Symmetric { Symmetric { rows: vec![BTreeMap::new(); n] } }

    pub fn len(&self) -> usize { self.rows.len() }

    // Adds a two-terminal element of value y between a and b, or from a to
    // a fixed voltage where b is None.
    pub fn stamp(&mut self, a: usize, b: Option<usize>, y: f64) {
        *self.rows[a].entry(a).or_insert(0.0) += y;
        if let Some(b) = b {
            *self.rows[b].entry(b).or_insert(0.0) += y;
            *self.rows[a].entry(b).or_insert(0.0) -= y;
            *self.rows[b].entry(a).or_insert(0.0) -= y;
        }
    }

    pub fn times(&self, x: &[f64]) -> Vec<f64> {
        self.rows.iter().map(|row| row.iter().map(|(j, v)| v * x[*j]).sum()).collect()
    }
}

// G = P L D Lᵀ Pᵀ, eliminated in a given order. Leaves before their
// parents keeps a tree free of fill.
#[derive(Debug, Clone)]
pub struct Ldl {
    order:    Vec<usize>,
    position: Vec<usize>,
    lower:    Vec<Vec<(usize, f64)>>,
    diagonal: Vec<f64>,
}

// A pivot this small against the largest diagonal entry means a node with
// no resistive path to a rail or a source.
const PIVOT_SHARE: f64 = 1e-13;

impl Ldl {
    pub fn factor(g: &Symmetric, order: &[usize], names: &dyn Fn(usize) -> String) -> Result<Ldl, String> {
        let n = g.len();
        let mut position = vec![usize::MAX; n];
        for (k, &node) in order.iter().enumerate() {
            if node >= n || position[node] != usize::MAX {
                return Err(format!("elimination order names node {} twice or out of range", node));
            }
            position[node] = k;
        }
        if order.len() != n {
            return Err(format!("elimination order holds {} of {} nodes", order.len(), n));
        }

        // Rows in elimination positions
        let mut rows: Vec<BTreeMap<usize, f64>> = vec![BTreeMap::new(); n];
        for (i, row) in g.rows.iter().enumerate() {
            for (j, v) in row {
                rows[position[i]].insert(position[*j], *v);
            }
        }
        let scale = rows.iter().enumerate().map(|(k, r)| r.get(&k).copied().unwrap_or(0.0).abs()).fold(0.0, f64::max);

        let mut lower = vec![Vec::new(); n];
        let mut diagonal = vec![0.0; n];
        for k in 0..n {
            let d = rows[k].get(&k).copied().unwrap_or(0.0);
            if !(d > PIVOT_SHARE * scale) {
                return Err(format!("node {} has no resistive path to a driver or a source", names(order[k])));
            }
            diagonal[k] = d;
            let later: Vec<(usize, f64)> = rows[k].range(k + 1..).map(|(j, v)| (*j, *v / d)).collect();

            // Schur update of the later rows
            for &(i, li) in &later {
                for &(j, lj) in &later {
                    *rows[i].entry(j).or_insert(0.0) -= li * d * lj;
                }
            }
            lower[k] = later;
        }
        Ok(Ldl { order: order.to_vec(), position, lower, diagonal })
    }

    // Entries of L and D.
    pub fn entries(&self) -> usize {
        self.diagonal.len() + self.lower.iter().map(|l| l.len()).sum::<usize>()
    }

    pub fn solve(&self, b: &[f64]) -> Vec<f64> {
        let n = self.diagonal.len();
        let mut y: Vec<f64> = (0..n).map(|k| b[self.order[k]]).collect();

        // Forward, diagonal, backward
        for k in 0..n {
            let yk = y[k];
            for &(i, l) in &self.lower[k] { y[i] -= l * yk; }
        }
        for k in 0..n { y[k] /= self.diagonal[k]; }
        for k in (0..n).rev() {
            let s: f64 = self.lower[k].iter().map(|&(i, l)| l * y[i]).sum();
            y[k] -= s;
        }
        (0..n).map(|node| y[self.position[node]]).collect()
    }
}

// Elimination order by least degree, ties by index, for a matrix whose
// pattern is not a tree. Coupling capacitors join the nets of a transient
// matrix, and a tree order then fills across them.
pub fn minimum_degree(m: &Symmetric) -> Vec<usize> {
    let n = m.len();
    let mut adjacent: Vec<BTreeSet<usize>> = m.rows.iter().enumerate()
        .map(|(i, row)| row.keys().copied().filter(|&j| j != i).collect()).collect();
    let mut queue: BTreeSet<(usize, usize)> = (0..n).map(|k| (adjacent[k].len(), k)).collect();
    let mut order = Vec::with_capacity(n);
    while let Some((_, k)) = queue.pop_first() {
        order.push(k);
        let neighbours: Vec<usize> = std::mem::take(&mut adjacent[k]).into_iter().collect();
        for &a in &neighbours {
            queue.remove(&(adjacent[a].len(), a));
            adjacent[a].remove(&k);
            for &b in &neighbours {
                if b != a { adjacent[a].insert(b); }
            }
            queue.insert((adjacent[a].len(), a));
        }
    }
    order
}

#[cfg(test)]
mod tests {
    use super::*;

    fn name(k: usize) -> String { format!("x{}", k) }

    #[test]
    fn solves_a_mesh_with_fill() {
        // Four nodes in a ring, node 0 to ground
        let mut g = Symmetric::new(4);
        g.stamp(0, None, 1.0);
        g.stamp(0, Some(1), 0.5);
        g.stamp(1, Some(2), 2.0);
        g.stamp(2, Some(3), 1.0);
        g.stamp(3, Some(0), 0.25);
        let x = [0.3, -1.0, 2.0, 0.7];
        let b = g.times(&x);
        for order in [[0, 1, 2, 3], [3, 2, 1, 0], [1, 3, 0, 2]] {
            let f = Ldl::factor(&g, &order, &name).unwrap();
            let back = f.solve(&b);
            for k in 0..4 { assert!((back[k] - x[k]).abs() < 1e-12, "{order:?}: {back:?}"); }
        }
    }

    // A star eliminates its leaves first and fills nothing.
    #[test]
    fn minimum_degree_takes_leaves_first() {
        let mut g = Symmetric::new(5);
        for leaf in 1..5 { g.stamp(0, Some(leaf), 1.0); }
        g.stamp(0, None, 1.0);
        let order = minimum_degree(&g);
        assert_eq!(order, vec![1, 2, 3, 0, 4]);
        let b = g.times(&[1.0, 2.0, 3.0, 4.0, 5.0]);
        let x = Ldl::factor(&g, &order, &name).unwrap().solve(&b);
        for k in 0..5 { assert!((x[k] - (k + 1) as f64).abs() < 1e-12); }
    }

    #[test]
    fn floating_node_named() {
        let mut g = Symmetric::new(3);
        g.stamp(0, None, 1.0);
        g.stamp(0, Some(1), 1.0);
        let e = Ldl::factor(&g, &[2, 1, 0], &name).unwrap_err();
        assert!(e.contains("x2"), "{e}");
    }

    #[test]
    fn bad_order_refused() {
        let mut g = Symmetric::new(2);
        g.stamp(0, None, 1.0);
        g.stamp(0, Some(1), 1.0);
        assert!(Ldl::factor(&g, &[0, 0], &name).is_err());
        assert!(Ldl::factor(&g, &[0], &name).is_err());
    }
}
