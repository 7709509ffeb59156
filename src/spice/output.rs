// ----------------------------------------------------------------------------
// spice/output.rs    Result lines and data tables from ngspice
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

// Decks print results as lines "OVX key field ...". A field left empty by a
// failed measurement makes the record unusable, never a default.
pub const MARK: &str = "OVX";

#[derive(Debug, Clone)]
pub struct Record {
    pub key:    String,
    pub fields: Vec<String>,
    pub line:   String,
}

#[derive(Debug, Clone)]
pub struct Records {
    pub deck:    PathBuf,
    pub records: Vec<Record>,
}

impl Records {
    pub fn parse(deck: &Path, log: &str) -> Records {
        let records = log.lines().filter_map(|l| {
            let mut f = l.split_whitespace();
            if f.next() != Some(MARK) { return None; }
            let key = f.next()?.to_string();
            Some(Record { key, fields: f.map(|s| s.to_string()).collect(), line: l.to_string() })
        }).collect();
        Records { deck: deck.to_path_buf(), records }
    }

    pub fn all<'a>(&'a self, key: &'a str) -> impl Iterator<Item = &'a Record> + 'a {
        self.records.iter().filter(move |r| r.key == key)
    }

    // Fields named name=value, every one a number.
    pub fn values(&self, record: &Record, names: &[&str]) -> Result<Vec<f64>, String> {
        names.iter().map(|n| {
            let text = record.fields.iter().find_map(|f| f.strip_prefix(&format!("{}=", n)))
                .ok_or_else(|| format!("{}: measurement {} missing in '{}'", self.deck.display(), n, record.line))?;
            if text.is_empty() {
                return Err(format!("{}: measurement {} empty in '{}'", self.deck.display(), n, record.line));
            }
            let v: f64 = text.parse().map_err(|_| {
                format!("{}: measurement {} is '{}' in '{}'", self.deck.display(), n, text, record.line)
            })?;
            if !v.is_finite() {
                return Err(format!("{}: measurement {} is not finite in '{}'", self.deck.display(), n, record.line));
            }
            Ok(v)
        }).collect()
    }
}

// A wrdata file written with wr_vecnames and wr_singlescale: a header of
// vector names, then one row of numbers per point.
#[derive(Debug, Clone)]
pub struct Table {
    pub names: Vec<String>,
    pub rows:  Vec<Vec<f64>>,
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("{}: cannot read ngspice data: {}", path.display(), e))?;
        let mut lines = text.lines().filter(|l| !l.trim().is_empty());
        let names: Vec<String> = lines.next()
            .ok_or_else(|| format!("{}: empty ngspice data", path.display()))?
            .split_whitespace().map(|s| s.to_string()).collect();
        let mut rows = Vec::new();
        for (n, l) in lines.enumerate() {
            let row: Result<Vec<f64>, _> = l.split_whitespace().map(|s| s.parse::<f64>()).collect();
            let row = row.map_err(|_| format!("{}:{}: not a row of numbers: {}", path.display(), n + 2, l))?;
            if row.len() != names.len() {
                return Err(format!("{}:{}: {} values for {} names", path.display(), n + 2, row.len(), names.len()));
            }
            rows.push(row);
        }
        if rows.is_empty() {
            return Err(format!("{}: no data rows", path.display()));
        }
        Ok(Table { names, rows })
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let k = self.names.iter().position(|n| n.eq_ignore_ascii_case(name))
            .ok_or_else(|| format!("ngspice data has no vector {}", name))?;
        Ok(self.rows.iter().map(|r| r[k]).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn records_and_empty_measurement() {
        let log = "noise\nOVX point k=0 tpd=3.7e-10 tf=4.1e-10\nOVX point k=1 tpd= tf=1e-10\nOVX done\n";
        let r = Records::parse(Path::new("d.sp"), log);
        assert_eq!(r.all("point").count(), 2);
        let recs: Vec<_> = r.all("point").collect();
        assert_eq!(r.values(recs[0], &["tpd", "tf"]).unwrap(), vec![3.7e-10, 4.1e-10]);
        let e = r.values(recs[1], &["tpd"]).unwrap_err();
        assert!(e.contains("empty") && e.contains("d.sp"), "{e}");
        assert!(r.values(recs[0], &["slew"]).is_err());
    }

    #[test]
    fn table_reads_and_refuses_garble() {
        let dir = std::env::temp_dir().join(format!("ovnix-table-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("t.data");
        std::fs::write(&p, " v-sweep i(vm1) \n 0 1e-6\n 0.1 2e-6\n").unwrap();
        let t = Table::read(&p).unwrap();
        assert_eq!(t.column("I(VM1)").unwrap(), vec![1e-6, 2e-6]);
        std::fs::write(&p, " a b\n 0 1\n 0.1 x\n").unwrap();
        assert!(Table::read(&p).is_err());
        std::fs::write(&p, " a b\n").unwrap();
        assert!(Table::read(&p).is_err());
        assert!(Table::read(&dir.join("none")).is_err());
    }
}
