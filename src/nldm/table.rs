// ----------------------------------------------------------------------------
// nldm/table.rs    NLDM tables, interpolation and the refinement rule
// ----------------------------------------------------------------------------

// A point is added where the measured midpoint value differs from the
// table's interpolation by more than the larger of these (architecture 5).
pub const REL_LIMIT:    f64 = 0.04;
pub const ABS_LIMIT_PS: f64 = 1.6;

// Values in ps over input slews (rows, ps) and loads (columns, fF).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews:  Vec<f64>,
    pub loads:  Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis { Slew, Load }

impl Table {
    pub fn new(slews: Vec<f64>, loads: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table, String> {
        for (name, axis) in [("slew", &slews), ("load", &loads)] {
            if axis.len() < 2 {
                return Err(format!("table {} axis has {} points, at least 2 needed", name, axis.len()));
            }
            if axis.windows(2).any(|w| !(w[1] > w[0])) || axis.iter().any(|x| !x.is_finite()) {
                return Err(format!("table {} axis does not increase: {:?}", name, axis));
            }
        }
        if values.len() != slews.len() || values.iter().any(|r| r.len() != loads.len()) {
            return Err(format!("table values are not {} by {}", slews.len(), loads.len()));
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            return Err("table holds a value that is not finite".to_string());
        }
        Ok(Table { slews, loads, values })
    }

    // Bilinear interpolation. A point outside the table is an error, since
    // characterisation never extrapolates.
    pub fn interpolate(&self, slew: f64, load: f64) -> Result<f64, String> {
        let i = bracket(&self.slews, slew).ok_or_else(|| {
            format!("slew {} ps is outside the table, {} to {} ps", slew, self.slews[0], self.slews[self.slews.len() - 1])
        })?;
        let j = bracket(&self.loads, load).ok_or_else(|| {
            format!("load {} fF is outside the table, {} to {} fF", load, self.loads[0], self.loads[self.loads.len() - 1])
        })?;
        let u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i]);
        let w = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j]);
        let v = &self.values;
        Ok((1.0 - u) * (1.0 - w) * v[i][j] + u * (1.0 - w) * v[i + 1][j]
            + (1.0 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])
    }

    // Estimated linear-interpolation error over cell (i, j) along an axis:
    // |f''| h² / 8, with f'' from the second divided differences of the grid
    // at the cell's own nodes and their neighbours on that axis.
    pub fn curvature_error(&self, i: usize, j: usize, axis: Axis) -> f64 {
        let (x, n) = match axis { Axis::Slew => (&self.slews, self.slews.len()), Axis::Load => (&self.loads, self.loads.len()) };
        let k = match axis { Axis::Slew => i, Axis::Load => j };
        let value = |line: usize, at: usize| match axis {
            Axis::Slew => self.values[at][line],
            Axis::Load => self.values[line][at],
        };
        let lines = match axis { Axis::Slew => [j, j + 1], Axis::Load => [i, i + 1] };
        let mut second = 0.0f64;
        for centre in [k, k + 1] {
            if centre == 0 || centre + 1 >= n { continue; }
            for line in lines {
                let (a, b, c) = (centre - 1, centre, centre + 1);
                let left = (value(line, b) - value(line, a)) / (x[b] - x[a]);
                let right = (value(line, c) - value(line, b)) / (x[c] - x[b]);
                second = second.max((2.0 * (right - left) / (x[c] - x[a])).abs());
            }
        }
        let h = x[k + 1] - x[k];
        second * h * h / 8.0
    }
}

// Interval index i with axis[i] <= x <= axis[i + 1]; the last interval
// includes its right end.
fn bracket(axis: &[f64], x: f64) -> Option<usize> {
    let n = axis.len();
    if !(x >= axis[0] && x <= axis[n - 1]) { return None; }
    Some(axis.windows(2).position(|w| x <= w[1]).unwrap_or(n - 2).min(n - 2))
}

// ---------------------------------------------------------------- Refinement rule

// The allowed difference at a measured value: 4 % of it or 1.6 ps, whichever is larger.
pub fn allowance_ps(measured: f64) -> f64 {
    (REL_LIMIT * measured.abs()).max(ABS_LIMIT_PS)
}

// Interpolation error as a share of its allowance. Above 1 is a miss.
pub fn error_ratio(measured: f64, interpolated: f64) -> f64 {
    (measured - interpolated).abs() / allowance_ps(measured)
}

pub fn misses(measured: f64, interpolated: f64) -> bool {
    error_ratio(measured, interpolated) > 1.0
}

// The axis to split a missed cell on. Slew and load have different units,
// so the second differences are compared as the interpolation error that
// they predict over the cell, |f''| h² / 8. A tie splits the slew axis.
pub fn split_axis(table: &Table, i: usize, j: usize) -> Axis {
    if table.curvature_error(i, j, Axis::Load) > table.curvature_error(i, j, Axis::Slew) { Axis::Load } else { Axis::Slew }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn from_fn(slews: &[f64], loads: &[f64], f: impl Fn(f64, f64) -> f64) -> Table {
        let values = slews.iter().map(|&s| loads.iter().map(|&c| f(s, c)).collect()).collect();
        Table::new(slews.to_vec(), loads.to_vec(), values).unwrap()
    }

    // Every cell has four different corners and is not planar.
    fn corners() -> Table {
        Table::new(vec![0.0, 10.0, 30.0], vec![0.0, 100.0, 300.0],
            vec![vec![10.0, 25.0, 40.0], vec![20.0, 32.0, 60.0], vec![40.0, 50.0, 110.0]]).unwrap()
    }

    #[test]
    fn bilinear_off_grid_and_last_interval() {
        let t = corners();
        // First cell, off the grid in both axes: u = 0.3, w = 0.6 over corners 10, 20, 25, 32.
        let v = t.interpolate(3.0, 60.0).unwrap();
        assert!((v - 21.46).abs() < 1e-12, "{v}");
        // Last interval of each axis: u = 0.75, w = 0.25 over corners 32, 50, 60, 110.
        let v = t.interpolate(25.0, 150.0).unwrap();
        let want = 32.0 * 0.25 * 0.75 + 50.0 * 0.75 * 0.75 + 60.0 * 0.25 * 0.25 + 110.0 * 0.75 * 0.25;
        assert!((v - want).abs() < 1e-12, "{v} {want}");
        // Corners and the far end exactly.
        assert_eq!(t.interpolate(30.0, 300.0).unwrap(), 110.0);
        assert_eq!(t.interpolate(0.0, 0.0).unwrap(), 10.0);
    }

    #[test]
    fn outside_is_an_error() {
        let t = corners();
        assert!(t.interpolate(-0.1, 10.0).is_err());
        assert!(t.interpolate(30.1, 10.0).is_err());
        assert!(t.interpolate(5.0, 300.5).is_err());
        assert!(t.interpolate(f64::NAN, 10.0).is_err());
    }

    #[test]
    fn bad_tables_refused() {
        assert!(Table::new(vec![1.0, 1.0], vec![1.0, 2.0], vec![vec![0.0; 2]; 2]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![0.0; 2]; 3]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![0.0, f64::NAN], vec![0.0; 2]]).is_err());
    }

    #[test]
    fn percentage_limit_above_40_ps() {
        // At 100 ps the allowance is 4 ps.
        assert!(!misses(100.0, 96.01));
        assert!(misses(100.0, 95.99));
        assert!(!misses(100.0, 103.99));
        assert!(misses(100.0, 104.01));
        // 3 ps passes only because the 4 % limit is the larger.
        assert!(!misses(100.0, 97.0));
    }

    #[test]
    fn absolute_limit_below_40_ps() {
        // At 20 ps the allowance is 1.6 ps, not 0.8 ps.
        assert!(!misses(20.0, 18.41));
        assert!(misses(20.0, 18.39));
        assert!(!misses(20.0, 21.2));
        assert!(misses(-20.0, -21.61));
        // Where both limits meet.
        assert!((allowance_ps(40.0) - 1.6).abs() < 1e-12);
        assert!((allowance_ps(50.0) - 2.0).abs() < 1e-12);
        assert!((allowance_ps(30.0) - 1.6).abs() < 1e-12);
    }

    #[test]
    fn axis_choice_follows_curvature() {
        let slews = [10.0, 20.0, 40.0, 80.0];
        let loads = [1.0, 10.0, 30.0, 60.0];
        let curved_in_slew = from_fn(&slews, &loads, |s, c| 0.05 * s * s + 2.0 * c);
        assert_eq!(split_axis(&curved_in_slew, 1, 1), Axis::Slew);
        let curved_in_load = from_fn(&slews, &loads, |s, c| 2.0 * s + 0.05 * c * c);
        assert_eq!(split_axis(&curved_in_load, 1, 1), Axis::Load);
        // Edge cells use the one stencil they have.
        assert_eq!(split_axis(&curved_in_slew, 0, 2), Axis::Slew);
        assert_eq!(split_axis(&curved_in_load, 2, 0), Axis::Load);
    }

    #[test]
    fn axis_choice_weighs_interval_width() {
        // Equal f'' on both axes, but the load interval is three times wider.
        let slews = [0.0, 10.0, 20.0, 30.0];
        let loads = [0.0, 30.0, 60.0, 90.0];
        let t = from_fn(&slews, &loads, |s, c| s * s + c * c);
        assert_eq!(split_axis(&t, 1, 1), Axis::Load);
        let t = from_fn(&loads, &slews, |s, c| s * s + c * c);
        assert_eq!(split_axis(&t, 1, 1), Axis::Slew);
    }
}
