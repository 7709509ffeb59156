// ----------------------------------------------------------------------------
// spice/deck.rs    Deck templates and number formatting
// ----------------------------------------------------------------------------

// Replaces every {{key}} of a template. A key left over or unused is an error,
// so that a template and its caller cannot drift apart silently.
pub fn render(template: &str, name: &str, values: &[(&str, String)]) -> Result<String, String> {
    let mut out = template.to_string();
    for (key, value) in values {
        let mark = format!("{{{{{}}}}}", key);
        if !out.contains(&mark) {
            return Err(format!("template {}: no placeholder {}", name, mark));
        }
        out = out.replace(&mark, value);
    }
    if let Some(start) = out.find("{{") {
        let end = out[start..].find("}}").map(|e| start + e + 2).unwrap_or(out.len());
        return Err(format!("template {}: placeholder {} has no value", name, &out[start..end]));
    }
    Ok(out)
}

// SI number for a deck, exact to 9 significant digits.
pub fn spice_num(x: f64) -> String {
    format!("{:.9e}", x)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn renders_and_refuses_leftovers() {
        let t = "V1 a 0 {{vdd}}\n.temp {{temp}}\n";
        let d = render(t, "t", &[("vdd", "1.08".into()), ("temp", "125".into())]).unwrap();
        assert_eq!(d, "V1 a 0 1.08\n.temp 125\n");
        assert!(render(t, "t", &[("vdd", "1.08".into())]).unwrap_err().contains("{{temp}}"));
        assert!(render(t, "t", &[("vdd", "1".into()), ("temp", "1".into()), ("x", "1".into())]).is_err());
    }

    #[test]
    fn numbers_keep_precision() {
        assert_eq!(spice_num(1.08).parse::<f64>().unwrap(), 1.08);
        assert_eq!(spice_num(2.5e-10).parse::<f64>().unwrap(), 2.5e-10);
    }
}
