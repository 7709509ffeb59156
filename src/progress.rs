// ----------------------------------------------------------------------------
// progress.rs    Progress lines on the terminal
// ----------------------------------------------------------------------------

use std::sync::Mutex;
use std::time::Instant;

// Prints "label: done/total" on standard error at about every tenth of the
// work and at its end. The count is the only limit; time is only shown.
pub struct Progress {
    label: String,
    total: usize,
    state: Mutex<(usize, usize)>,
    start: Instant,
}

impl Progress {
    pub fn new(label: &str, total: usize) -> Progress {
        eprintln!("{}: 0/{}", label, total);
        Progress { label: label.to_string(), total, state: Mutex::new((0, 0)), start: Instant::now() }
    }

    pub fn add(&self, n: usize) {
        let mut s = self.state.lock().unwrap();
        s.0 += n;
        let tenth = if self.total == 0 { 0 } else { s.0 * 10 / self.total };
        if tenth > s.1 || s.0 == self.total {
            s.1 = tenth;
            eprintln!("{}: {}/{} ({:.0} s)", self.label, s.0, self.total, self.start.elapsed().as_secs_f64());
        }
    }
}
