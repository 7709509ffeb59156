// ----------------------------------------------------------------------------
// predict/axes.rs    Axes of the glitch tables
// ----------------------------------------------------------------------------

use super::canon::Point;

// Coupling capacitance, aggressor slew and victim ground capacitance
// (architecture 9.1). Each axis needs four points for the cubic lookup.
// The slew axis starts at 8 ps, below the 10 to 14 ps output slew of
// sg13g2_buf_8 at light load at typical and cold-fast (design review 20).
#[derive(Debug, Clone, PartialEq)]
pub struct Axes {
    pub cc_ff:   Vec<f64>,
    pub slew_ps: Vec<f64>,
    pub cg_ff:   Vec<f64>,
}

pub const CC_FF:   [f64; 8]  = [1.0, 1.75, 3.0, 5.0, 9.0, 16.0, 28.0, 50.0];
pub const SLEW_PS: [f64; 10] = [8.0, 12.0, 20.0, 35.0, 60.0, 100.0, 175.0, 300.0, 550.0, 1000.0];
pub const CG_FF:   [f64; 7]  = [2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0];

pub const STENCIL: usize = 4;

impl Axes {
    pub fn standard() -> Axes {
        Axes { cc_ff: CC_FF.to_vec(), slew_ps: SLEW_PS.to_vec(), cg_ff: CG_FF.to_vec() }
    }

    pub fn len(&self) -> usize { self.cc_ff.len() * self.slew_ps.len() * self.cg_ff.len() }

    pub fn index(&self, i: usize, j: usize, k: usize) -> usize { (i * self.slew_ps.len() + j) * self.cg_ff.len() + k }

    pub fn point(&self, i: usize, j: usize, k: usize) -> Point {
        Point { cc_ff: self.cc_ff[i], slew_ps: self.slew_ps[j], cg_ff: self.cg_ff[k] }
    }

    // Every grid point in file order.
    pub fn points(&self) -> Vec<Point> {
        let mut out = Vec::with_capacity(self.len());
        for i in 0..self.cc_ff.len() {
            for j in 0..self.slew_ps.len() {
                for k in 0..self.cg_ff.len() { out.push(self.point(i, j, k)); }
            }
        }
        out
    }

    pub fn check(&self) -> Result<(), String> {
        for (name, axis) in [("cc_ff", &self.cc_ff), ("slew_ps", &self.slew_ps), ("cg_ff", &self.cg_ff)] {
            if axis.len() < STENCIL {
                return Err(format!("axis {} has {} points, the lookup needs {}", name, axis.len(), STENCIL));
            }
            if !(axis[0] > 0.0 && axis.windows(2).all(|w| w[1] > w[0])) {
                return Err(format!("axis {} does not rise from a positive value: {:?}", name, axis));
            }
        }
        Ok(())
    }
}
