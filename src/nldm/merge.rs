// ----------------------------------------------------------------------------
// nldm/merge.rs    Fragments merged into one library a preset
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cells::CellSpec;
use crate::liberty::parse::{numbers, parse_liberty, Group, Item};
use crate::liberty::write::{GENERATOR_CHAR, GENERATOR_LIB};
use crate::preset::Preset;
use crate::context::Context;

use super::pincap::{kit_cells, KitCell, KIT_FILE};
use super::{library_name, PINCAP_HEADER};
use super::pinfile::{pincap_rows, PincapRow};
use crate::files::write_file;

pub fn lib_dir(build: &Path, preset: &str) -> PathBuf { build.join("lib").join(preset) }

// ---------------------------------------------------------------- Command

pub fn run(ctx: &Context, fragments: &Path, fresh: Option<&Path>) -> Result<(), String> {
    let (kit, _) = kit_cells(&ctx.kit)?;
    for preset in &ctx.presets {
        let dir = fragments.join(preset.name);
        let fresh_dir = fresh.map(|f| f.join(preset.name));
        let libs = prefer_fresh(&files(&dir, ".lib")?, fresh_dir.as_deref());
        let pincaps = prefer_fresh(&files(&dir, ".pincap.csv")?, fresh_dir.as_deref());
        if libs.is_empty() {
            return Err(format!("{}: no Liberty fragments for preset {}", dir.display(), preset.name));
        }
        let texts = read_all(&libs)?;
        let (merged, cells) = merge_fragments(preset, &texts)?;
        let (table, pincap_cells, pins) = merge_pincaps(preset, &read_all(&pincaps)?, &cells, &kit)?;

        let out = lib_dir(&ctx.build, preset.name);
        let lib = out.join(format!("{}.lib", library_name(preset.name)));
        write_file(&lib, &merged)?;
        write_file(&out.join("pincap.csv"), &table)?;
        let mut said = String::new();
        writeln!(said, "lib {}: {} cell(s) from {} fragment(s) in {}: {}", preset.name, cells.len(), libs.len(), dir.display(), cells.join(" ")).unwrap();
        writeln!(said, "  written: {}", lib.display()).unwrap();
        writeln!(said, "  written: {}", out.join("pincap.csv").display()).unwrap();
        writeln!(said, "  pin capacitance: {} of the kit's {} input pins, {} of its {} cells with an input",
            pins, kit.iter().map(|c| c.inputs.len()).sum::<usize>(), pincap_cells, kit.len()).unwrap();
        crate::console::out(&said)?;
    }
    Ok(())
}

// A committed file is replaced by the one of the same name just rebuilt in
// the fresh folder, so that the tools read what was built. Sign-off's rebuilt
// check holds the two equal.
fn prefer_fresh(committed: &[PathBuf], fresh: Option<&Path>) -> Vec<PathBuf> {
    committed.iter().map(|c| {
        let candidate = fresh.and_then(|f| c.file_name().map(|n| f.join(n)));
        match candidate {
            Some(p) if p.is_file() => {
                eprintln!("lib: {} taken from {}", c.display(), p.display());
                p
            }
            _ => c.clone(),
        }
    }).collect()
}

fn files(dir: &Path, suffix: &str) -> Result<Vec<PathBuf>, String> {
    let entries = std::fs::read_dir(dir).map_err(|e| format!("{}: cannot read fragments: {}", dir.display(), e))?;
    let mut out = Vec::new();
    for e in entries {
        let path = e.map_err(|e| format!("{}: {}", dir.display(), e))?.path();
        if path.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.ends_with(suffix)) {
            out.push(path);
        }
    }
    out.sort();
    Ok(out)
}

fn read_all(paths: &[PathBuf]) -> Result<Vec<(String, String)>, String> {
    paths.iter().map(|p| {
        std::fs::read_to_string(p).map(|t| (p.display().to_string(), t))
            .map_err(|e| format!("{}: cannot read: {}", p.display(), e))
    }).collect()
}

// ---------------------------------------------------------------- Liberty

// Cell and template groups at the library's top level, by byte range of
// whole lines.
struct Span { kind: String, name: String, start: usize, end: usize }

const SPANNED: [&str; 2] = ["cell", "lu_table_template"];

// Finds the library keyword and every top-level cell and template group,
// skipping comments and strings. The text has already been parsed, so
// braces match.
fn scan(text: &str) -> Result<(usize, Vec<Span>), String> {
    let b = text.as_bytes();
    let (mut i, mut depth) = (0usize, 0usize);
    let mut library = None;
    let mut open: Option<(String, String, usize)> = None;
    let mut spans = Vec::new();
    let line_start = |at: usize| text[..at].rfind('\n').map(|n| n + 1).unwrap_or(0);
    while i < b.len() {
        if text[i..].starts_with("/*") {
            i = text[i + 2..].find("*/").map(|n| i + 2 + n + 2).ok_or("comment does not end")?;
        } else if text[i..].starts_with("//") {
            i = text[i..].find('\n').map(|n| i + n).unwrap_or(b.len());
        } else if b[i] == b'"' {
            i = text[i + 1..].find('"').map(|n| i + 1 + n + 1).ok_or("string does not end")?;
        } else if b[i] == b'{' {
            depth += 1;
            i += 1;
        } else if b[i] == b'}' {
            depth = depth.checked_sub(1).ok_or("unmatched '}'")?;
            i += 1;
            if depth == 1 {
                if let Some((kind, name, start)) = open.take() {
                    let end = text[i..].find('\n').map(|n| i + n + 1).unwrap_or(b.len());
                    spans.push(Span { kind, name, start, end });
                    i = end;
                }
            }
        } else if b[i].is_ascii_alphabetic() || b[i] == b'_' {
            let s = i;
            while i < b.len() && (b[i].is_ascii_alphanumeric() || b[i] == b'_') { i += 1; }
            let word = &text[s..i];
            if depth == 0 && word == "library" && library.is_none() { library = Some(s); }
            if depth == 1 && SPANNED.contains(&word) && open.is_none() {
                let rest = &text[i..];
                let close = rest.find(')').ok_or_else(|| format!("{} group without ')'", word))?;
                let name = rest[..close].trim_start().trim_start_matches('(').trim().trim_matches('"').to_string();
                open = Some((word.to_string(), name, line_start(s)));
            }
        } else {
            i += 1;
        }
    }
    Ok((library.ok_or("no library group")?, spans))
}

// The library group without its cells and templates.
fn header_of(lib: &Group) -> Group {
    Group { kind: lib.kind.clone(), args: lib.args.clone(),
            items: lib.items.iter().filter(|i| !matches!(i, Item::Group(g) if SPANNED.contains(&g.kind.as_str()))).cloned().collect() }
}

// First item where two headers differ, for the error message.
fn difference(a: &Group, b: &Group) -> String {
    if a.args != b.args { return format!("library name {:?} against {:?}", a.args, b.args); }
    for k in 0..a.items.len().max(b.items.len()) {
        match (a.items.get(k), b.items.get(k)) {
            (Some(x), Some(y)) if x == y => continue,
            (x, y) => return format!("{:?} against {:?}", x, y),
        }
    }
    "no difference".to_string()
}

// Every table of the library names a template of its own, and its size
// and indices are the template's.
fn check_tables(lib: &Group, source: &str) -> Result<(), String> {
    let axis = |g: &Group, name: &str| -> Result<Option<Vec<f64>>, String> {
        g.complex(name).map(numbers).transpose()
    };
    for cell in lib.groups("cell") {
        for pin in cell.groups("pin") {
            for timing in pin.groups("timing") {
                for table in timing.items.iter().filter_map(|i| match i { Item::Group(g) if g.complex("values").is_some() => Some(g), _ => None }) {
                    let at = format!("{}: cell {} pin {} {} of {}", source, cell.name(), pin.name(),
                        table.kind, timing.attr("related_pin").unwrap_or("?"));
                    let template = lib.group("lu_table_template", table.name())
                        .ok_or_else(|| format!("{}: template {} is not in the library", at, table.name()))?;
                    let size = |name: &str| -> Result<Vec<f64>, String> {
                        axis(template, name).map_err(|e| format!("{}: template {} {}: {}", at, template.name(), name, e))?
                            .ok_or_else(|| format!("{}: template {} has no {}", at, template.name(), name))
                    };
                    let (rows, columns) = (size("index_1")?, size("index_2")?);
                    for (name, want) in [("index_1", &rows), ("index_2", &columns)] {
                        if let Some(own) = axis(table, name).map_err(|e| format!("{}: {}: {}", at, name, e))? {
                            if own != *want { return Err(format!("{}: {} differs from template {}", at, name, template.name())); }
                        }
                    }
                    let values = numbers(table.complex("values").unwrap()).map_err(|e| format!("{}: values: {}", at, e))?;
                    if values.len() != rows.len() * columns.len() {
                        return Err(format!("{}: {} values, template {} is {} by {}", at, values.len(), template.name(), rows.len(), columns.len()));
                    }
                }
            }
        }
    }
    Ok(())
}

// Merges fragment texts, given as (source, text), into one library with
// one header, every template once and every cell, each in name order.
// Returns the text and the cells.
pub fn merge_fragments(preset: &Preset, fragments: &[(String, String)]) -> Result<(String, Vec<String>), String> {
    let expected = library_name(preset.name);
    let mut first: Option<(String, Group, String)> = None;
    let mut cells: BTreeMap<String, (String, String)> = BTreeMap::new();
    let mut templates: BTreeMap<String, (String, Group, String)> = BTreeMap::new();
    let mut notes: Vec<String> = Vec::new();
    for (source, text) in fragments {
        let lib = parse_liberty(text, source)?;
        if lib.name() != expected {
            return Err(format!("{}: library {} is not {} of preset {}", source, lib.name(), expected, preset.name));
        }
        check_tables(&lib, source)?;
        let header = header_of(&lib);
        let (library_at, spans) = scan(text).map_err(|e| format!("{}: {}", source, e))?;
        let of_kind = |kind: &str| -> Vec<&Span> { spans.iter().filter(|s| s.kind == kind).collect() };
        let (cell_spans, template_spans) = (of_kind("cell"), of_kind("lu_table_template"));
        let parsed: Vec<&str> = lib.groups("cell").map(|g| g.name()).collect();
        let found: Vec<&str> = cell_spans.iter().map(|s| s.name.as_str()).collect();
        if parsed.is_empty() || parsed != found {
            return Err(format!("{}: cell groups {:?} do not match the parsed cells {:?}", source, found, parsed));
        }
        if template_spans.iter().any(|t| t.start > cell_spans[0].start) {
            return Err(format!("{}: templates do not all stand before the first cell", source));
        }
        // Comments of a fragment before its library, such as the disable
        // definition of a three-state cell, go into the merged header once.
        let note = text[..library_at].lines().filter(|l| l.trim() != GENERATOR_CHAR).collect::<Vec<_>>().join("\n");
        if !note.trim().is_empty() && !notes.contains(&note.trim().to_string()) { notes.push(note.trim().to_string()); }

        let header_end = spans[0].start;
        match &first {
            None => first = Some((source.clone(), header, text[library_at..header_end].to_string())),
            Some((first_source, first_header, _)) => {
                if *first_header != header {
                    return Err(format!("{}: header differs from {}: {}", source, first_source, difference(first_header, &header)));
                }
            }
        }
        for span in &template_spans {
            let group = lib.group("lu_table_template", &span.name).unwrap().clone();
            if let Some((other, known, _)) = templates.get(&span.name) {
                if *known != group {
                    return Err(format!("{}: template {} differs from the one of the same name in {}", source, span.name, other));
                }
                continue;
            }
            templates.insert(span.name.clone(), (source.clone(), group, text[span.start..span.end].to_string()));
        }
        for span in &cell_spans {
            CellSpec::by_name(&span.name).map_err(|e| format!("{}: {}", source, e))?;
            if let Some((other, _)) = cells.get(&span.name) {
                return Err(format!("{}: cell {} is also in {}", source, span.name, other));
            }
            cells.insert(span.name.clone(), (source.clone(), text[span.start..span.end].to_string()));
        }
    }
    let (_, header, header_text) = first.ok_or("no fragments to merge")?;

    let mut out = format!("{}\n", GENERATOR_LIB);
    for note in &notes { out += &format!("{}\n\n", note); }
    out += &header_text;
    for (_, _, text) in templates.values() { out += text; }
    for (_, text) in cells.values() { out += text; }
    out += "}\n";

    // The merged library reads back with the same header, templates and cells.
    let merged = parse_liberty(&out, "merged library")?;
    check_tables(&merged, "merged library")?;
    if header_of(&merged) != header || merged.groups("cell").count() != cells.len()
        || merged.groups("lu_table_template").count() != templates.len() {
        return Err("merged library does not read back with its header, templates and cells".to_string());
    }
    Ok((out, cells.keys().cloned().collect()))
}

// ---------------------------------------------------------------- Pin capacitance

// The pin capacitance files of a preset merged into one, with the number
// of cells and input pins it holds. Every cell comes from one file, every
// row names a kit cell and one of its inputs, or an output with a state
// for an open three-state output. Where a kit file is among the files, every
// input pin of every kit cell must be there.
pub fn merge_pincaps(preset: &Preset, files: &[(String, String)], cells: &[String], kit: &[KitCell])
                     -> Result<(String, usize, usize), String> {
    let mut rows: BTreeMap<String, Vec<PincapRow>> = BTreeMap::new();
    let mut owner: BTreeMap<String, String> = BTreeMap::new();
    let mut seen = std::collections::BTreeSet::new();
    for (source, text) in files {
        for row in pincap_rows(source, text)? {
            let bad = |what: &str| format!("{}: {}", row.place, what);
            if row.preset != preset.name { return Err(bad(&format!("preset {} is not {}", row.preset, preset.name))); }
            let cell = kit.iter().find(|c| c.name == row.cell)
                .ok_or_else(|| bad(&format!("{} is not a kit cell with an input pin", row.cell)))?;
            if row.state.is_empty() && !cell.inputs.contains(&row.pin) {
                return Err(bad(&format!("{} is not an input of {}", row.pin, row.cell)));
            }
            if !row.state.is_empty() && !cell.outputs.iter().any(|o| o.output == row.pin && o.three_state.is_some()) {
                return Err(bad(&format!("{} is not a three-state output of {}", row.pin, row.cell)));
            }
            match owner.get(&row.cell) {
                Some(other) if other != source => return Err(bad(&format!("cell {} is also given in {}", row.cell, other))),
                _ => { owner.insert(row.cell.clone(), source.clone()); }
            }
            if !seen.insert((row.cell.clone(), row.pin.clone(), row.state.clone(), row.bias.clone())) {
                return Err(bad("pin listed twice"));
            }
            rows.entry(row.cell.clone()).or_default().push(row);
        }
    }
    for c in cells {
        if !rows.contains_key(c) {
            return Err(format!("cell {} has a Liberty fragment but no pin capacitance file", c));
        }
    }

    // Every input pin of the kit where a kit file is given
    let pins = seen.iter().filter(|(_, _, state, _)| state.is_empty()).count();
    if let Some((source, _)) = files.iter().find(|(source, _)| Path::new(source).file_name().is_some_and(|n| n == KIT_FILE)) {
        let missing: Vec<String> = kit.iter()
            .flat_map(|c| c.inputs.iter().map(move |pin| (c.name.clone(), pin.clone())))
            .filter(|(cell, pin)| !seen.contains(&(cell.clone(), pin.clone(), String::new(), String::new())))
            .map(|(cell, pin)| format!("{} {}", cell, pin)).collect();
        if !missing.is_empty() {
            return Err(format!("{} is given, and {} input pins of the kit have no row: {}", source, missing.len(), missing.join(", ")));
        }
    }
    let mut out = format!("{}\n", PINCAP_HEADER);
    for r in rows.values().flatten() {
        out += &format!("{}\n", r.line);
    }
    Ok((out, rows.len(), pins))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::write::{cell_group, fragment, header_open, Cell, Header, InputPin, OutputPin, Timing, TimingTable, TimingType};

    fn header() -> Header {
        Header {
            library: "ovnix_sg13g2_hot-slow".into(), conditions: "hot_slow".into(), temperature: 125.0, voltage: 1.08,
            thresholds: crate::liberty::Thresholds {
                input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5,
                slew_lower_rise: 0.2, slew_lower_fall: 0.2, slew_upper_rise: 0.8, slew_upper_fall: 0.8,
            },
            max_transition_ps: 2507.4,
        }
    }

    fn table(slews: &[f64], loads: &[f64]) -> TimingTable {
        let values_ps = slews.iter().map(|s| loads.iter().map(|c| 50.0 + 0.5 * s + 4.0 * c).collect()).collect();
        TimingTable { slews_ps: slews.to_vec(), loads_ff: loads.to_vec(), values_ps }
    }

    fn timing(pin: &str, when: Option<&str>, sense: &str, t: &TimingTable) -> Timing {
        Timing {
            related_pin: pin.into(), sense: sense.into(), timing_type: TimingType::Combinational,
            when: when.map(String::from), sdf_cond: None, resistance_high_kohm: Some(6.0), resistance_low_kohm: Some(4.6),
            cell_rise: Some(t.clone()), rise_transition: Some(t.clone()), cell_fall: Some(t.clone()), fall_transition: Some(t.clone()),
        }
    }

    fn cell(name: &str, pin: &str) -> Cell {
        let t = table(&[18.6, 2507.4], &[1.0, 300.0]);
        Cell {
            name: name.into(), area_um2: 9.072,
            inputs: vec![InputPin { name: pin.into(), rise_ff: 3.0, fall_ff: 3.5 }],
            output: OutputPin {
                name: "Y".into(), function: format!("!{}", pin), three_state: None, open_ff: None, max_capacitance_ff: 300.0,
                timings: vec![timing(pin, None, "negative_unate", &t)],
            },
        }
    }

    fn preset() -> Preset { Preset::by_name("hot-slow").unwrap() }

    fn frag(name: &str) -> (String, String) {
        (format!("{}.lib", name), fragment(&header(), &cell(name, "A")))
    }

    #[test]
    fn fresh_file_replaces_committed_one() {
        let root = std::env::temp_dir().join(format!("ovnix-fresh-{}", std::process::id()));
        let (lib, fresh) = (root.join("lib"), root.join("fresh"));
        std::fs::create_dir_all(&lib).unwrap();
        std::fs::create_dir_all(&fresh).unwrap();
        for n in ["a.lib", "b.lib"] { std::fs::write(lib.join(n), "x").unwrap(); }
        std::fs::write(fresh.join("b.lib"), "y").unwrap();
        std::fs::write(fresh.join("c.lib"), "z").unwrap();
        let chosen = prefer_fresh(&files(&lib, ".lib").unwrap(), Some(&fresh));
        assert_eq!(chosen, vec![lib.join("a.lib"), fresh.join("b.lib")]);
        assert_eq!(prefer_fresh(&[lib.join("a.lib")], None), vec![lib.join("a.lib")]);
    }

    #[test]
    fn merges_in_name_order_with_one_header() {
        let (text, cells) = merge_fragments(&preset(), &[frag("sg13g2_nand3_1"), frag("sg13g2_buf_8")]).unwrap();
        assert_eq!(cells, vec!["sg13g2_buf_8", "sg13g2_nand3_1"]);
        assert!(text.starts_with(GENERATOR_LIB));
        assert_eq!(text.matches("library (").count(), 1);
        assert_eq!(text.matches("lu_table_template").count(), 1);
        assert!(text.find("cell (sg13g2_buf_8)").unwrap() < text.find("cell (sg13g2_nand3_1)").unwrap());
        let lib = parse_liberty(&text, "merged").unwrap();
        assert_eq!(lib.groups("cell").count(), 2);
        // A second merge of the same fragments is the same text.
        assert_eq!(merge_fragments(&preset(), &[frag("sg13g2_buf_8"), frag("sg13g2_nand3_1")]).unwrap().0, text);
    }

    #[test]
    fn garbled_fragment_stops() {
        let mut bad = frag("sg13g2_buf_8");
        bad.1 = bad.1.replace("area : 9.072;", "area 9.072;");
        let e = merge_fragments(&preset(), &[frag("sg13g2_nand3_1"), bad]).unwrap_err();
        assert!(e.contains("sg13g2_buf_8.lib"), "{e}");
    }

    #[test]
    fn different_headers_stop() {
        let mut other = header();
        other.temperature = 27.0;
        let odd = ("sg13g2_buf_8.lib".to_string(), fragment(&other, &cell("sg13g2_buf_8", "A")));
        let e = merge_fragments(&preset(), &[frag("sg13g2_nand3_1"), odd]).unwrap_err();
        assert!(e.contains("header differs") && e.contains("sg13g2_nand3_1.lib"), "{e}");
        let mut renamed = header();
        renamed.library = "ovnix_sg13g2_typical".into();
        let odd = ("x.lib".to_string(), fragment(&renamed, &cell("sg13g2_buf_8", "A")));
        assert!(merge_fragments(&preset(), &[odd]).unwrap_err().contains("ovnix_sg13g2_typical"));
    }

    // A fragment's definition comment reaches the merged header once.
    #[test]
    fn fragment_notes_kept_once() {
        let note = "/*\n   Three-state disable: defined here.\n*/\n";
        let with = |name: &str| -> (String, String) {
            let (source, text) = frag(name);
            (source, text.replacen('\n', &format!("\n{}\n", note), 1))
        };
        let (text, _) = merge_fragments(&preset(), &[with("sg13g2_buf_8"), with("sg13g2_inv_1"), frag("sg13g2_nand3_1")]).unwrap();
        assert_eq!(text.matches("Three-state disable: defined here.").count(), 1, "{text}");
        assert!(text.starts_with(&format!("{}\n/*", GENERATOR_LIB)));
    }

    #[test]
    fn foreign_or_repeated_cell_stops() {
        let e = merge_fragments(&preset(), &[frag("sg13g2_nocell_1")]).unwrap_err();
        assert!(e.contains("sg13g2_nocell_1"), "{e}");
        let e = merge_fragments(&preset(), &[frag("sg13g2_buf_8"), ("again.lib".into(), frag("sg13g2_buf_8").1)]).unwrap_err();
        assert!(e.contains("also in"), "{e}");
        // A library with no cell is not a fragment.
        let empty = format!("{}}}\n", header_open(&header()));
        assert!(merge_fragments(&preset(), &[("empty.lib".into(), empty)]).is_err());
        assert!(cell_group(&cell("sg13g2_buf_8", "A")).starts_with("  cell (sg13g2_buf_8)"));
    }

    // An xnor2 fragment whose arcs have tables of two other shapes.
    fn xnor2() -> (String, String) {
        let mut c = cell("sg13g2_xnor2_1", "A");
        c.inputs.push(InputPin { name: "B".into(), rise_ff: 3.1, fall_ff: 3.3 });
        c.output.function = "!(A^B)".into();
        let (small, large) = (table(&[18.6, 2507.4], &[1.0, 300.0]), table(&[18.6, 57.6, 96.6, 2507.4], &[1.0, 23.4, 300.0]));
        c.output.timings = vec![
            timing("A", Some("!B"), "negative_unate", &large), timing("A", Some("B"), "positive_unate", &small),
            timing("B", Some("!A"), "negative_unate", &table(&[18.6, 2507.4], &[1.0, 161.7, 300.0])),
            timing("B", Some("A"), "positive_unate", &small),
        ];
        ("sg13g2_xnor2_1.lib".into(), fragment(&header(), &c))
    }

    #[test]
    fn templates_merged_once_each() {
        let (text, _) = merge_fragments(&preset(), &[frag("sg13g2_nand3_1"), xnor2(), frag("sg13g2_buf_8")]).unwrap();
        let lib = parse_liberty(&text, "merged").unwrap();
        let names: Vec<&str> = lib.groups("lu_table_template").map(|g| g.name()).collect();
        assert_eq!(names.len(), 3, "{names:?}");
        assert!(names.windows(2).all(|w| w[0] < w[1]));
        assert!(names.iter().any(|n| n.starts_with("ovnix_4x3_")) && names.iter().any(|n| n.starts_with("ovnix_2x3_")));
        assert!(text.rfind("lu_table_template").unwrap() < text.find("cell (").unwrap());
        check_tables(&lib, "merged").unwrap();
        let timing: Vec<_> = lib.group("cell", "sg13g2_xnor2_1").unwrap().group("pin", "Y").unwrap().groups("timing").collect();
        assert_eq!(timing.iter().map(|t| t.attr("when").unwrap()).collect::<Vec<_>>(), vec!["!B", "B", "!A", "A"]);
    }

    #[test]
    fn one_template_name_two_contents_stops() {
        let (_, good) = frag("sg13g2_buf_8");
        let name = parse_liberty(&good, "f").unwrap().groups("lu_table_template").next().unwrap().name().to_string();
        // The same name over other indices, with its tables to match.
        let bad = good.replace("0.0186, 2.5074", "0.0186, 2.5075");
        let e = merge_fragments(&preset(), &[frag("sg13g2_nand3_1"), ("sg13g2_buf_8.lib".into(), bad)]).unwrap_err();
        assert!(e.contains(&name) && e.contains("sg13g2_nand3_1.lib"), "{e}");
    }

    #[test]
    fn table_off_its_template_stops() {
        let (_, good) = frag("sg13g2_buf_8");
        let lost = good.replace("  lu_table_template", "  lu_table_templat_x");
        assert!(merge_fragments(&preset(), &[("a.lib".into(), lost)]).is_err());
        let wide = good.replacen("index_2 (\"0.001, 0.3\");\n  }", "index_2 (\"0.001, 0.1, 0.3\");\n  }", 1);
        assert_ne!(wide, good);
        let e = merge_fragments(&preset(), &[("b.lib".into(), wide)]).unwrap_err();
        assert!(e.contains("index_2 differs"), "{e}");
        let bare = good.replacen("    index_2 (\"0.001, 0.3\");\n  }", "  }", 1);
        assert_ne!(bare, good);
        assert!(merge_fragments(&preset(), &[("c.lib".into(), bare)]).unwrap_err().contains("has no index_2"));
    }

    // OpenSTA reads a merged library with templates of several shapes and
    // when conditions, with no warning.
    #[test]
    fn opensta_reads_merged_library() {
        let (text, _) = merge_fragments(&preset(), &[frag("sg13g2_nand3_1"), xnor2()]).unwrap();
        let dir = std::env::temp_dir().join(format!("ovnix-merge-sta-{}", std::process::id()));
        let lib = dir.join("ovnix_sg13g2_hot-slow.lib");
        write_file(&lib, &text).unwrap();
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("sta/read_liberty.tcl");
        let out = std::process::Command::new("sta").arg("-no_init").arg("-exit").arg(&script)
            .env("OVNIX_LIBS", &lib).output().expect("sta");
        let said = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success() && said.contains("read_liberty.tcl: PASS"), "{said}");
        assert!(said.contains("sg13g2_xnor2_1, 3 pins"), "{said}");
        let _ = std::fs::remove_dir_all(&dir);
    }

    // ------------------------------------------------------------ Pin capacitance

    fn kit() -> Vec<KitCell> { kit_cells(&crate::kit::Kit::open(crate::kit::KIT).unwrap()).unwrap().0 }

    fn csv(name: &str, rows: &str) -> (String, String) { (name.to_string(), format!("{}\n{}", PINCAP_HEADER, rows)) }

    // A kit file of every input pin of every kit cell outside the listed ones.
    fn kit_file(kit: &[KitCell], without: &[&str]) -> (String, String) {
        let mut rows = String::new();
        for c in kit.iter().filter(|c| !without.contains(&c.name.as_str())) {
            for pin in &c.inputs { rows += &format!("hot-slow,{},{},,,2.5,2.4\n", c.name, pin); }
        }
        (format!("lib/hot-slow/{}", KIT_FILE), format!("{}\n{}\n{}", super::super::pincap::GENERATOR_PINCAP, PINCAP_HEADER, rows))
    }

    #[test]
    fn pincaps_merge_and_refuse_garble() {
        let kit = kit();
        let a = csv("a.pincap.csv", "hot-slow,sg13g2_nand3_1,A,,,3.5,3.2\nhot-slow,sg13g2_nand3_1,B,,,3.4,3.1\n");
        let b = csv("b.pincap.csv", "hot-slow,sg13g2_buf_8,A,,,2.0,2.1\n");
        let cells = vec!["sg13g2_nand3_1".to_string()];
        let (out, count, pins) = merge_pincaps(&preset(), &[a.clone(), b.clone()], &cells, &kit).unwrap();
        assert_eq!((out.lines().count(), count, pins), (4, 2, 3));
        assert!(out.lines().nth(1).unwrap().contains("sg13g2_buf_8"));
        for body in [
            "preset,cell\n".to_string(),
            format!("{}\ntypical,sg13g2_buf_8,A,,,2.0,2.1\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_buf_8,A,2.0,2.1\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_buf_8,A,,,x,2.1\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_buf_8,A,,,-2,2.1\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_buf_8,A,,,0,2.1\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_buf_8,A,,,2.0,inf\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_buf_8,A,,,2.0\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_buf_8,A,A=1,,2.0,2.1\n", PINCAP_HEADER),
            format!("{}\nhot-slow,sg13g2_ebufn_2,Z,,0.054,5.9,5.9\n", PINCAP_HEADER),
            format!("{}\n# note\nhot-slow,sg13g2_buf_8,A,,,2.0,2.1\n", PINCAP_HEADER),
        ] {
            assert!(merge_pincaps(&preset(), &[("x.csv".into(), body.clone())], &[], &kit).is_err(), "accepted {body}");
        }
        assert!(merge_pincaps(&preset(), &[a.clone(), a], &cells, &kit).unwrap_err().contains("listed twice"));
        assert!(merge_pincaps(&preset(), &[b], &cells, &kit).unwrap_err().contains("sg13g2_nand3_1"));
    }

    #[test]
    fn pincap_cell_outside_the_kit_refused() {
        let kit = kit();
        for (row, says) in [
            ("hot-slow,sg13g2_nocell_1,A,,,2.0,2.1", "not a kit cell"),
            ("hot-slow,sg13g2_fill_1,A,,,2.0,2.1",   "not a kit cell"),
            ("hot-slow,sg13g2_nand3_1,D,,,2.0,2.1",  "not an input"),
            ("hot-slow,sg13g2_nand3_1,Y,,,2.0,2.1",  "not an input"),
            ("hot-slow,sg13g2_nand3_1,Y,A=1,0.5,2.0,2.1", "not a three-state output"),
        ] {
            let e = merge_pincaps(&preset(), &[csv("x.csv", &format!("{}\n", row))], &[], &kit).unwrap_err();
            assert!(e.contains(says) && e.starts_with("x.csv:2"), "{row}: {e}");
        }
        let open = "hot-slow,sg13g2_ebufn_2,A,,,2.7,2.6\nhot-slow,sg13g2_ebufn_2,Z,A=0 TE_B=1,0.054000,5.9,5.9\n\
                    hot-slow,sg13g2_ebufn_2,Z,A=0 TE_B=1,,4.1,4.1\n";
        assert_eq!(merge_pincaps(&preset(), &[csv("e.csv", open)], &[], &kit).unwrap().0.lines().count(), 4);
    }

    // A cell in a fragment and in the kit file, in both orders.
    #[test]
    fn pincap_cell_given_twice_refused() {
        let kit = kit();
        let fragment = csv("lib/hot-slow/sg13g2_buf_1.pincap.csv", "hot-slow,sg13g2_buf_1,A,,,2.0,2.1\n");
        let whole = kit_file(&kit, &[]);
        for files in [[fragment.clone(), whole.clone()], [whole, fragment]] {
            let e = merge_pincaps(&preset(), &files, &[], &kit).unwrap_err();
            assert!(e.contains("sg13g2_buf_1 is also given in"), "{e}");
        }
    }

    #[test]
    fn two_output_cells_accepted() {
        let kit = kit();
        let rows = "hot-slow,sg13g2_dfrbp_1,CLK,,,2.0,2.1\nhot-slow,sg13g2_dfrbp_1,D,,,2.0,2.1\nhot-slow,sg13g2_dfrbp_1,RESET_B,,,2.0,2.1\n";
        let (out, count, pins) = merge_pincaps(&preset(), &[csv("d.csv", rows)], &[], &kit).unwrap();
        assert_eq!((out.lines().count(), count, pins), (4, 1, 3));
    }

    // A kit file with every pin, with every pin but one, and with the
    // library's pins left to their fragments.
    #[test]
    fn kit_file_covers_every_input_pin() {
        let kit = kit();
        let total: usize = kit.iter().map(|c| c.inputs.len()).sum();
        let (_, count, pins) = merge_pincaps(&preset(), &[kit_file(&kit, &[])], &[], &kit).unwrap();
        assert_eq!((count, pins), (kit.len(), total));

        let mut short = kit_file(&kit, &[]);
        short.1 = short.1.replace("hot-slow,sg13g2_dfrbpq_1,D,,,2.5,2.4\n", "");
        let e = merge_pincaps(&preset(), &[short], &[], &kit).unwrap_err();
        assert!(e.contains("1 input pins") && e.contains("sg13g2_dfrbpq_1 D"), "{e}");

        let split = [kit_file(&kit, &["sg13g2_buf_8"]), csv("lib/hot-slow/sg13g2_buf_8.pincap.csv", "hot-slow,sg13g2_buf_8,A,,,8.1,7.8\n")];
        assert_eq!(merge_pincaps(&preset(), &split, &[], &kit).unwrap().2, total);
        assert!(merge_pincaps(&preset(), &split[..1], &[], &kit).unwrap_err().contains("sg13g2_buf_8 A"));
    }

    // The committed files of every preset give every input pin of every
    // kit cell once.
    #[test]
    fn committed_files_cover_the_kit() {
        let kit = kit();
        let total: usize = kit.iter().map(|c| c.inputs.len()).sum();
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib");
        for p in crate::preset::PRESETS {
            let paths = files(&root.join(p.name), ".pincap.csv").unwrap();
            assert!(paths.iter().any(|f| f.ends_with(KIT_FILE)), "{}: no {}", p.name, KIT_FILE);
            let (_, count, pins) = merge_pincaps(&p, &read_all(&paths).unwrap(), &[], &kit).unwrap();
            assert_eq!((count, pins), (kit.len(), total), "{}", p.name);
        }
    }

    // The statement of work asks for a three-state pin's capacitance,
    // measured with the driver off, in every written Liberty. Each
    // committed fragment's three-state pin must carry it, within the span
    // of its driver-off rows in the cell's pin capacitance file.
    #[test]
    fn committed_three_state_pins_carry_driver_off_capacitance() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib");
        let mut pins = 0;
        let mut misses = Vec::new();
        for preset in crate::preset::PRESETS.iter().map(|p| p.name) {
            for entry in std::fs::read_dir(root.join(preset)).unwrap() {
                let path = entry.unwrap().path();
                if path.extension().and_then(|e| e.to_str()) != Some("lib") { continue; }
                let lib = parse_liberty(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string()).unwrap();
                for cell in lib.groups("cell") {
                    for pin in cell.groups("pin").filter(|p| p.attr("three_state").is_some()) {
                        pins += 1;
                        let file = root.join(preset).join(format!("{}.pincap.csv", cell.name()));
                        let rows = super::super::pinfile::pincap_rows(&file.display().to_string(), &std::fs::read_to_string(&file).unwrap()).unwrap();
                        let off: Vec<f64> = rows.iter().filter(|r| r.pin == pin.name() && !r.state.is_empty())
                            .flat_map(|r| [r.rise_ff, r.fall_ff]).collect();
                        assert!(!off.is_empty(), "{}: no driver-off rows of {}", file.display(), pin.name());
                        let (least, most) = off.iter().fold((f64::INFINITY, 0.0f64), |(a, b), v| (a.min(*v), b.max(*v)));
                        match pin.attr("capacitance").and_then(|v| v.parse::<f64>().ok()) {
                            Some(pf) if 1e3 * pf >= least && 1e3 * pf <= most => {}
                            Some(pf) => misses.push(format!("{} {} {}: capacitance {} fF outside its driver-off rows, {} to {} fF", preset, cell.name(), pin.name(), 1e3 * pf, least, most)),
                            None => misses.push(format!("{} {} {}: no capacitance, driver-off rows {} to {} fF", preset, cell.name(), pin.name(), least, most)),
                        }
                    }
                }
            }
        }
        assert!(pins > 0, "no committed fragment has a three-state pin");
        assert!(misses.is_empty(), "{}", misses.join("\n"));
    }
}
