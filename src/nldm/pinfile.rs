// ----------------------------------------------------------------------------
// nldm/pinfile.rs    Rows of a pin capacitance file
// ----------------------------------------------------------------------------

use super::PINCAP_HEADER;

// One row of a pin capacitance file. State and bias stay text, as the key
// of an open three-state output's row.
#[derive(Debug, Clone, PartialEq)]
pub struct PincapRow {
    pub preset:  String,
    pub cell:    String,
    pub pin:     String,
    pub state:   String,
    pub bias:    String,
    pub rise_ff: f64,
    pub fall_ff: f64,
    pub place:   String,
    pub line:    String,
}

// Rows of a pin capacitance file. A first line of # names the file's
// generator. The header, seven fields a row, a state with every bias and
// finite positive capacitances are required.
pub fn pincap_rows(source: &str, text: &str) -> Result<Vec<PincapRow>, String> {
    let mut lines = text.lines().enumerate().peekable();
    if lines.peek().is_some_and(|(_, l)| l.starts_with('#')) { lines.next(); }
    match lines.next() {
        Some((_, h)) if h.trim() == PINCAP_HEADER => {}
        Some((n, _)) => return Err(format!("{}:{}: header is not '{}' (make models writes this form)", source, n + 1, PINCAP_HEADER)),
        None => return Err(format!("{}:1: header is not '{}' (make models writes this form)", source, PINCAP_HEADER)),
    }
    let mut out = Vec::new();
    for (n, line) in lines {
        if line.trim().is_empty() { continue; }
        let bad = |what: &str| format!("{}:{}: {}: {}", source, n + 1, what, line);
        let f: Vec<&str> = line.trim().split(',').collect();
        if f.len() != 7 { return Err(bad("expected 7 fields")); }
        if f[3].is_empty() && !f[4].is_empty() { return Err(bad("a bias needs a state")); }
        if !f[4].is_empty() {
            f[4].parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| bad("bias is not a number"))?;
        }
        let mut values = [0.0; 2];
        for (k, x) in f[5..7].iter().enumerate() {
            let v: f64 = x.parse().map_err(|_| bad("capacitance is not a number"))?;
            if !(v.is_finite() && v > 0.0) { return Err(bad("capacitance is not positive")); }
            values[k] = v;
        }
        out.push(PincapRow {
            preset: f[0].into(), cell: f[1].into(), pin: f[2].into(), state: f[3].into(), bias: f[4].into(),
            rise_ff: values[0], fall_ff: values[1], place: format!("{}:{}", source, n + 1), line: line.trim().to_string(),
        });
    }
    Ok(out)
}
